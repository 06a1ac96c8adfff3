import itertools
import re
from dataclasses import dataclass

OPERATORS = ("+", "^", "*")
INVERTED = "_n"


@dataclass(frozen=True)
class Device:
    stage: str
    kind: str
    chain: int
    position: int
    gate: str
    drain: str
    source: str

    @property
    def key(self):
        return (self.stage, self.kind, self.chain, self.position)

    @property
    def name(self):
        return f"{self.stage}_{self.kind[0].upper()}{self.chain}{self.position}"


@dataclass(frozen=True)
class Stage:
    """Chains of gates from their top net towards their bottom net. A branch chain runs
    from the output to the rail. A conventional stage's chains may end on a node that
    joins other chains, which ends gives for each kind."""
    output: str
    inputs: tuple
    nmos: tuple
    pmos: tuple
    nmos_ends: tuple = ()
    pmos_ends: tuple = ()

    def chains(self, kind):
        return self.nmos if kind == "nmos" else self.pmos

    def ends(self, kind):
        given = self.nmos_ends if kind == "nmos" else self.pmos_ends
        return given or tuple((self.output, RAILS[kind]) for _ in self.chains(kind))


RAILS = {"nmos": "VSS", "pmos": "VDD"}
STYLES = ("branch", "conventional")


def parse(expression, names):
    """A function as a tree of tuples: ("pin", name), ("not", a) or (operator, a, b).
    Operators are ! * ^ + from the tightest, with brackets."""
    if not isinstance(expression, str):
        raise ValueError(f"function {expression!r} is not a string")
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|\S", expression)
    for token in tokens:
        if not re.fullmatch(r"[A-Za-z_]\w*|[!()]", token) and token not in OPERATORS:
            raise ValueError(f"unknown operator {token!r} in function {expression!r}")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        token = peek()
        if token is None:
            raise ValueError(f"function {expression!r} ends too early")
        position += 1
        return token

    def operand():
        token = take()
        if token == "!":
            return ("not", operand())
        if token == "(":
            inner = binary(OPERATORS)
            if take() != ")":
                raise ValueError(f"unbalanced brackets in function {expression!r}")
            return inner
        if token in "()" or token in OPERATORS:
            raise ValueError(f"unexpected {token!r} in function {expression!r}")
        if token not in names:
            raise ValueError(f"unknown pin {token} in function {expression!r}, "
                             f"we expect one of {', '.join(names)}")
        return ("pin", token)

    def binary(levels):
        if not levels:
            return operand()
        tree = binary(levels[1:])
        while peek() == levels[0]:
            take()
            tree = (levels[0], tree, binary(levels[1:]))
        return tree

    tree = binary(OPERATORS)
    if peek() is not None:
        raise ValueError(f"unexpected {peek()!r} in function {expression!r}")
    return tree


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "not":
        return not evaluate(tree[1], values)
    a, b = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"+": a or b, "*": a and b, "^": a != b}[kind]


def used(tree):
    if tree[0] == "pin":
        return {tree[1]}
    return set().union(*(used(branch) for branch in tree[1:]))


def minterms(tree, variables):
    found = []
    for index, bits in enumerate(itertools.product((False, True), repeat=len(variables))):
        if evaluate(tree, dict(zip(variables, bits))):
            found.append(index)
    return found


def minimal_products(ones, count):
    """A minimal sum of products of the minterms ones over count variables: the fewest
    products, then the fewest literals. A product is a tuple of count entries, each
    True, False or None for a variable that it leaves out."""
    if not ones:
        return []

    def cube(index):
        return tuple(bool(index >> (count - 1 - bit) & 1) for bit in range(count))

    # Prime implicants by merging
    current = {cube(index) for index in ones}
    primes = set()
    while current:
        merged, used_cubes = set(), set()
        for a, b in itertools.combinations(sorted(current, key=str), 2):
            differ = [i for i in range(count) if a[i] != b[i]]
            if len(differ) == 1 and None not in (a[differ[0]], b[differ[0]]):
                joined = list(a)
                joined[differ[0]] = None
                merged.add(tuple(joined))
                used_cubes.update((a, b))
        primes |= current - used_cubes
        current = merged

    def covers(product, index):
        return all(value is None or value == wanted
                   for value, wanted in zip(product, cube(index)))

    def literals(product):
        return sum(value is not None for value in product)

    ordered = sorted(primes, key=lambda p: (literals(p), [(v is None, v is False) for v in p]))
    for size in range(1, len(ordered) + 1):
        best = None
        for choice in itertools.combinations(ordered, size):
            if all(any(covers(p, index) for p in choice) for index in ones):
                weight = sum(literals(p) for p in choice)
                if best is None or weight < best[0]:
                    best = (weight, choice)
        if best:
            return list(best[1])
    raise AssertionError("the primes always cover the minterms")


def chains(tree, variables, kind):
    """Gates of each chain from the output towards the rail. NMOS chains are the
    products of the function that pulls the output low, PMOS chains those of the
    function itself, and a literal takes the inverted signal where its transistor
    conducts on the other level."""
    low = ("not", tree)
    source = low if kind == "nmos" else tree
    products = minimal_products(minterms(source, variables), len(variables))
    found = []
    for product in products:
        gates = []
        for variable, value in zip(variables, product):
            if value is None:
                continue
            # NMOS conducts on a high gate, PMOS on a low one.
            direct = value if kind == "nmos" else not value
            gates.append(variable if direct else variable + INVERTED)
        found.append(tuple(gates))
    order = {name: index for index, name in enumerate(variables)}
    return tuple(sorted(found, key=lambda gates: (-len(gates),
                                                  [order[g.removesuffix(INVERTED)] for g in gates])))


def network(tree, kind):
    """The series-parallel network of a conventional stage's kind, from the AND-OR tree
    of the function that its NMOS network pulls low: ("device", net), ("series",
    children) from the top down, or ("parallel", children). The PMOS network is the
    dual."""
    if tree[0] == "pin":
        return ("device", tree[1])
    if tree[0] not in ("*", "+"):
        raise ValueError("a conventional stage is the complement of an AND-OR of nets")
    series = "*" if kind == "nmos" else "+"
    shape = "series" if tree[0] == series else "parallel"
    children = []
    for branch in tree[1:]:
        child = network(branch, kind)
        children += child[1] if child[0] == shape else [child]
    return (shape, children)


def network_chains(output, kind, tree):
    """The chains of a series-parallel network with their top and bottom nets. Devices
    in series with nothing else joined between them form one chain, and a node that
    joins more than two devices is named OUTPUT_k_N."""
    pieces = []
    count = itertools.count(1)

    def walk(part, top, bottom):
        if part[0] == "device":
            pieces.append([[part[1]], top, bottom])
        elif part[0] == "parallel":
            for child in part[1]:
                walk(child, top, bottom)
        else:
            nodes = [top] + [("node", next(count)) for _ in part[1][1:]] + [bottom]
            for index, child in enumerate(part[1]):
                walk(child, nodes[index], nodes[index + 1])

    walk(network(tree, kind), output, RAILS[kind])

    # Chains that meet at a node of their own run on as one.
    merged = True
    while merged:
        merged = False
        for upper in pieces:
            lower = [piece for piece in pieces if piece[1] == upper[2]]
            joining = [piece for piece in pieces if upper[2] in (piece[1], piece[2])]
            if isinstance(upper[2], tuple) and len(lower) == 1 and len(joining) == 2:
                upper[0] += lower[0][0]
                upper[2] = lower[0][2]
                pieces.remove(lower[0])
                merged = True
                break

    names = {}
    for piece in pieces:
        for end in (1, 2):
            if isinstance(piece[end], tuple):
                piece[end] = names.setdefault(piece[end], f"{output}_{kind[0]}_{len(names) + 1}")
    return tuple(tuple(piece[0]) for piece in pieces), tuple((piece[1], piece[2]) for piece in pieces)


def conventional_stage(output, tree, variables):
    if tree[0] != "not":
        raise ValueError("a conventional stage is the complement of an AND-OR of nets")
    nmos, nmos_ends = network_chains(output, "nmos", tree[1])
    pmos, pmos_ends = network_chains(output, "pmos", tree[1])
    return Stage(output, tuple(variables), nmos, pmos, nmos_ends, pmos_ends)


def stages(description):
    """The stages of a cell in the order drawn. A branch cell's inverters for inverted
    literals come first, and a conventional cell's stages are as written."""
    name = description["name"]
    style = description.get("style", "branch")
    if style not in STYLES:
        raise ValueError(f"{name}: style {style!r} is not one of {', '.join(STYLES)}")
    pins = description.get("pins") or {}
    inputs = [pin for pin, direction in pins.items() if direction == "input"]
    outputs = [pin for pin, direction in pins.items() if direction == "output"]
    if not isinstance(description.get("stages"), list) or not description["stages"]:
        raise ValueError(f"{name}: no stages")

    known = list(inputs)
    built = []
    for entry in description["stages"]:
        if not isinstance(entry, dict) or set(entry) != {"output", "function"}:
            raise ValueError(f"{name}: a stage has an output and a function, not {entry!r}")
        output = entry["output"]
        if output in known or output in ("VDD", "VSS") or not re.fullmatch(r"[A-Za-z_]\w*", str(output)):
            raise ValueError(f"{name}: stage output {output!r} is not a new net name")
        try:
            tree = parse(entry["function"], known)
            variables = [v for v in known if v in used(tree)]
            if style == "conventional":
                built.append(conventional_stage(output, tree, variables))
            else:
                built.append(Stage(output, tuple(variables), chains(tree, variables, "nmos"),
                                   chains(tree, variables, "pmos")))
        except ValueError as error:
            raise ValueError(f"{name}: stage {output}: {error}") from None
        known.append(output)

    missing = [pin for pin in outputs if pin not in known[len(inputs):]]
    if missing:
        raise ValueError(f"{name}: no stage drives output {', '.join(missing)}")
    if style == "conventional":
        return built

    inverted = []
    for stage in built:
        for kind in ("nmos", "pmos"):
            for gates in stage.chains(kind):
                inverted += [g for g in gates if g.endswith(INVERTED) and g not in inverted]
    for net in inverted:
        if net in known:
            raise ValueError(f"{name}: inverted net {net} clashes with a net of the same name")

    # An inverter follows the stage that drives its input, or leads for a pin.
    ordered = []
    for source in [None] + built:
        if source is not None:
            ordered.append(source)
        base_names = inputs if source is None else [source.output]
        for base in base_names:
            if base + INVERTED in inverted:
                ordered.append(Stage(base + INVERTED, (base,), ((base,),), ((base,),)))
    return ordered


def devices(stage_list):
    found = []
    for stage in stage_list:
        for kind in ("nmos", "pmos"):
            for chain, (gates, (top_net, bottom_net)) in enumerate(zip(stage.chains(kind), stage.ends(kind))):
                for position, gate in enumerate(gates):
                    top = top_net if position == 0 else node(stage, kind, chain, position)
                    last = position == len(gates) - 1
                    bottom = bottom_net if last else node(stage, kind, chain, position + 1)
                    found.append(Device(stage.output, kind, chain, position, gate, top, bottom))
    return found


def node(stage, kind, chain, position):
    """Net between positions - 1 and position of a chain."""
    return f"{stage.output}_{kind[0]}{chain}_{position}"


def conducts(stage, kind, nets):
    """Whether the stage's network of kind joins its output to the rail, through chains
    whose every device is on."""
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for gates, (top, bottom) in zip(stage.chains(kind), stage.ends(kind)):
        # NMOS conducts on a high gate, PMOS on a low one.
        if all(nets[gate] == (kind == "nmos") for gate in gates):
            parent[root(top)] = root(bottom)
    return root(stage.output) == root(RAILS[kind])


def level(stage, nets):
    """The output of a stage whose networks do not fight, from its pull-down."""
    return not conducts(stage, "nmos", nets)


def simulate(stage_list, inputs, values):
    """Every net's level for one input vector, stage by stage from the chains. A stage
    whose networks both conduct or neither conducts is reported."""
    nets = dict(zip(inputs, values))
    for stage in stage_list:
        low = conducts(stage, "nmos", nets)
        high = conducts(stage, "pmos", nets)
        if low == high:
            state = "fights" if low else "floats"
            raise ValueError(f"stage {stage.output} {state} for {dict(zip(inputs, map(int, values)))}")
        nets[stage.output] = high
    return nets


def check(description, stage_list):
    """The chains of every stage give the cell's function on every input vector."""
    name = description["name"]
    pins = description["pins"]
    inputs = [pin for pin, direction in pins.items() if direction == "input"]
    functions = {}
    for output, expression in description["function"].items():
        try:
            functions[output] = parse(expression, inputs)
        except ValueError as error:
            raise ValueError(f"{name}: output {output}: {error}") from None
    for values in itertools.product((False, True), repeat=len(inputs)):
        try:
            nets = simulate(stage_list, inputs, values)
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from None
        for output, tree in functions.items():
            if nets[output] != evaluate(tree, dict(zip(inputs, values))):
                raise ValueError(f"{name}: the chains give {output} = {int(nets[output])} "
                                 f"for {dict(zip(inputs, map(int, values)))}, "
                                 f"the function does not")
