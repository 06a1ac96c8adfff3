"""Contact slots are even and gate slots odd. bbs.layout gives the slots their
lengths."""

import heapq
import itertools
from dataclasses import dataclass, field

from bbs.logic import RAILS

KINDS = ("nmos", "pmos")

# Metal1 levels from the NMOS row up: below the pads, the pads, and two above them in
# the PMOS row, which is the taller. Poly runs in the band on a low and a high track,
# and a gate that lies in one row only reaches just the track on its side.
LOW, PADS, HIGH, TOP, POLY_LOW, POLY_HIGH = 0, 1, 2, 3, 4, 5
METAL = (LOW, PADS, HIGH, TOP)
POLY = (POLY_LOW, POLY_HIGH)
LEVELS = 6
CONTACT_LEVEL = {"nmos": LOW, "pmos": TOP}


@dataclass(frozen=True)
class Node:
    role: str        # "rail", "out" or "inner"
    net: str


@dataclass(frozen=True)
class Gate:
    net: str
    device: tuple    # (stage, kind, chain, position)
    finger: int


@dataclass
class Row:
    """Per slot: a Node at a contact slot, a Gate at a gate slot, "diffusion" where a
    node's diffusion runs on without a gate, or None."""
    slots: list


@dataclass
class Plan:
    nmos: Row
    pmos: Row
    metal: list = field(default_factory=list)      # [level][slot] -> net or None
    pads: dict = field(default_factory=dict)       # slot -> (net, side)
    stretches: int = 0

    @property
    def slots(self):
        return len(self.nmos.slots)

    def row(self, kind):
        return self.nmos if kind == "nmos" else self.pmos


class PlacementError(ValueError):
    pass


def strip(stage, kind, order, start):
    """One stage's chains in one strip: rail and output contacts alternate, starting
    with start, and each chain faces its output end to an output contact. order lists
    (chain, finger) pairs."""
    chains = stage.chains(kind)
    node = start
    tokens = [Node(node, RAILS[kind] if node == "rail" else stage.output)]
    for chain, finger in order:
        gates = list(enumerate(chains[chain]))
        if node == "rail":
            gates.reverse()
        for index, (position, net) in enumerate(gates):
            tokens.append(Gate(net, (stage.output, kind, chain, position), finger))
            if index < len(gates) - 1:
                inner = position + 1 if node == "out" else position
                tokens.append(Node("inner", f"{stage.output}_{kind[0]}{chain}_{inner}_{finger}"))
        node = "out" if node == "rail" else "rail"
        tokens.append(Node(node, RAILS[kind] if node == "rail" else stage.output))
    return tokens


def arrangements(stage, kind, fingers):
    """Every strip of a stage's chains, fingers of one chain taken as interchangeable."""
    copies = [(chain, finger) for chain in range(len(stage.chains(kind)))
              for finger in range(fingers.get((stage.output, kind, chain), 1))]
    seen = set()
    for order in itertools.permutations(copies):
        shape = tuple(chain for chain, _ in order)
        for start in ("rail", "out"):
            if (shape, start) in seen:
                continue
            seen.add((shape, start))
            # Number the fingers of each chain from the left.
            count = {}
            numbered = []
            for chain in shape:
                numbered.append((chain, count.get(chain, 0)))
                count[chain] = count.get(chain, 0) + 1
            yield strip(stage, kind, numbered, start)


def join(strips):
    """Strips of one row side by side. Touching rail contacts merge into one."""
    joined = []
    for tokens in strips:
        if joined and joined[-1][-1].role == "rail" and tokens[0].role == "rail":
            joined[-1] = joined[-1] + tokens[1:]
        else:
            joined.append(list(tokens))
    return joined


def align(nmos, pmos, limit):
    """Lay two rows of strips on common slots, so that a gate slot with gates in both
    rows holds one net. Yields (stretches, nmos slots, pmos slots) in order of width,
    then of stretched diffusion, at most limit of them. An inner node may stretch over
    empty gate slots, and strips of one row are one empty gate slot apart or more."""

    def moves(strips, state):
        if state[0] == "idle":
            index = state[1]
            yield ("idle", index), None
            if index < len(strips):
                yield (index, 0), None
            return
        index, node = state
        tokens = strips[index]
        if 2 * node + 1 < len(tokens):
            yield (index, node + 1), tokens[2 * node + 1]
            if tokens[2 * node].role == "inner":
                yield (index, node), "diffusion"
        else:
            yield ("idle", index + 1), None
            if index + 1 < len(strips):
                yield (index + 1, 0), None

    def node_at(strips, state):
        return None if state[0] == "idle" else strips[state[0]][2 * state[1]]

    def finished(strips, state):
        return state == ("idle", len(strips)) or (
            state[0] == len(strips) - 1 and 2 * state[1] == len(strips[-1]) - 1)

    heap = []
    counter = itertools.count()
    for a, b in (((0, 0), (0, 0)), ((0, 0), ("idle", 0)), (("idle", 0), (0, 0))):
        heapq.heappush(heap, (1, 0, next(counter), a, b, (node_at(nmos, a),), (node_at(pmos, b),)))
    seen = {}
    found = 0
    while heap and found < limit:
        slots, stretches, _, a, b, row_n, row_p = heapq.heappop(heap)
        if finished(nmos, a) and finished(pmos, b):
            found += 1
            yield stretches, list(row_n), list(row_p)
            continue
        seen[(a, b)] = seen.get((a, b), 0) + 1
        if seen[(a, b)] > limit:
            continue
        for next_a, gate_a in moves(nmos, a):
            for next_b, gate_b in moves(pmos, b):
                node_a, node_b = node_at(nmos, next_a), node_at(pmos, next_b)
                if node_a is None and node_b is None:
                    continue
                if isinstance(gate_a, Gate) and isinstance(gate_b, Gate) and gate_a.net != gate_b.net:
                    continue
                cost = stretches + (gate_a == "diffusion") + (gate_b == "diffusion")
                heapq.heappush(heap, (slots + 2, cost, next(counter), next_a, next_b,
                                      row_n + (gate_a, node_a), row_p + (gate_b, node_b)))


def gate_groups(plan):
    """Gate slots of each net, joined where the same net holds neighbouring gate slots."""
    nets = {}
    for slot in range(1, plan.slots, 2):
        found = {t.net for t in (plan.nmos.slots[slot], plan.pmos.slots[slot]) if isinstance(t, Gate)}
        if len(found) > 1:
            raise PlacementError(f"gate slot {slot} holds {sorted(found)}")
        if found:
            nets[slot] = found.pop()
    groups = []
    for slot in sorted(nets):
        if groups and groups[-1][0] == nets[slot] and groups[-1][1][-1] == slot - 2:
            groups[-1][1].append(slot)
        else:
            groups.append((nets[slot], [slot]))
    return nets, groups


def stubs(plan):
    """The poly tracks that each gate slot's gate reaches, by slot."""
    found = {}
    for slot in range(1, plan.slots, 2):
        levels = []
        if isinstance(plan.nmos.slots[slot], Gate):
            levels.append(POLY_LOW)
        if isinstance(plan.pmos.slots[slot], Gate):
            levels.append(POLY_HIGH)
        if levels:
            levels = list(POLY) if len(levels) == 2 else levels
            found[slot] = levels
    return found


def terminals(plan, gates):
    """Per net, the sets of band cells of which its wiring must reach one each. Every
    gate is a terminal of its own, and a net with no output contact needs a pad for
    its pin."""
    found = {}
    for kind in KINDS:
        for slot, token in enumerate(plan.row(kind).slots):
            if isinstance(token, Node) and token.role == "out" and slot % 2 == 0:
                found.setdefault(token.net, []).append({(CONTACT_LEVEL[kind], slot)})
    for slot, levels in sorted(stubs(plan).items()):
        found.setdefault(gates[slot], []).append({(levels[0], slot)})
    # A pin reaches a pad on one of its gates and the level above or below it, which
    # gives its Metal1 the area of M1.d.
    for net, wanted in found.items():
        if all(cell[0] in POLY for group in wanted for cell in group):
            wanted.append({(level, slot) for slot, gate in gates.items() if gate == net
                           for level in (LOW, HIGH)})
    return found


STEP = {LOW: 1, PADS: 3, HIGH: 1, TOP: 1, POLY_LOW: 3, POLY_HIGH: 3}
VIA = 2


def route(plan, gates, wanted, rounds):
    """Wire every net by negotiated congestion: each round routes every net again
    from its first terminal to the nearest of the rest in turn, cells that two nets
    want grow dearer, and the first round with no conflict wins. Returns the
    occupancy by [level][slot] and the slots where Metal1 meets poly, or None after
    rounds rounds. A pad joins Metal1 to both poly tracks."""
    width = plan.slots
    fixed = {}
    for slot, levels in stubs(plan).items():
        for level in levels:
            fixed[(level, slot)] = gates[slot]
    for net, groups in wanted.items():
        for group in groups:
            if len(group) == 1:
                fixed[next(iter(group))] = net
    nets = sorted(wanted, key=lambda n: (-len(wanted[n]), n))
    history = {}
    trees = {net: set() for net in nets}
    vias = {net: set() for net in nets}
    owners = {}

    def pad_cell(level, slot, net):
        return level == PADS and gates.get(slot) == net

    def clash(level, slot, net, a, b):
        """Whether net at (level, slot) and another net a slot away conflict."""
        return level in POLY or not (pad_cell(level, slot, net) or pad_cell(level, b, a))

    def penalty(cell, net, pressure):
        """Extra cost of a cell for net, None where a fixed cell forbids it. Cells
        that others use cost more each round, and cells that were fought over cost
        more for good."""
        level, slot = cell
        if fixed.get(cell, net) != net:
            return None
        crowd = len(owners.get(cell, set()) - {net})
        for side in (slot - 1, slot + 1):
            if not 0 <= side < width:
                continue
            others = set(owners.get((level, side), set()))
            if fixed.get((level, side), net) != net:
                others.add(fixed[(level, side)])
            for other in others - {net}:
                if clash(level, slot, net, other, side):
                    if fixed.get((level, side)) == other:
                        return None
                    crowd += 1
        return (STEP[level] + history.get(cell, 0)) * (1 + pressure * crowd) - STEP[level]

    def neighbours(cell):
        level, slot = cell
        for other in (slot - 1, slot + 1):
            if 0 <= other < width:
                yield (level, other), STEP[level], ()
        if level in METAL:
            for other in (level - 1, level + 1):
                if other in METAL:
                    yield (other, slot), 1, ()
        if level in POLY:
            yield (POLY_HIGH if level == POLY_LOW else POLY_LOW, slot), VIA, ()
        # A pad covers both poly tracks.
        if level == PADS:
            yield (POLY_HIGH, slot), VIA, ((POLY_LOW, slot),)
        if level == POLY_HIGH:
            yield (PADS, slot), VIA, ((POLY_LOW, slot),)

    def connect(net, pressure):
        groups = [frozenset(cells) for cells in wanted[net]]
        start = min(groups[0], key=lambda c: (penalty(c, net, pressure) is None, c))
        if penalty(start, net, pressure) is None:
            return None
        tree, pads = {start}, set()
        groups = [g for g in groups if not g & tree]
        while groups:
            targets = {cell for group in groups for cell in group}
            cost = {cell: 0 for cell in tree}
            back = {}
            heap = [(0, cell) for cell in sorted(tree)]
            reached = None
            while heap:
                spent, cell = heapq.heappop(heap)
                if spent > cost.get(cell, spent):
                    continue
                if cell in targets and cell not in tree:
                    reached = cell
                    break
                for other, step, extra in neighbours(cell):
                    charges = [penalty(c, net, pressure) for c in (other,) + extra]
                    if None in charges:
                        continue
                    total = spent + step + sum(charges)
                    if total < cost.get(other, 1 << 30):
                        cost[other] = total
                        back[other] = cell
                        heapq.heappush(heap, (total, other))
            if reached is None:
                return None
            cell = reached
            while cell not in tree:
                tree.add(cell)
                previous = back[cell]
                if {cell[0], previous[0]} == {PADS, POLY_HIGH}:
                    pads.add(cell[1])
                    tree.add((POLY_LOW, cell[1]))
                cell = previous
            groups = [g for g in groups if not g & tree]
        return tree, pads

    def conflicts():
        found = set()
        for cell, users in owners.items():
            if len(users) > 1:
                found.add(cell)
        for (level, slot), users in owners.items():
            for net in users:
                side = (level, slot + 1)
                others = set(owners.get(side, set()))
                if side in fixed:
                    others.add(fixed[side])
                for other in others - {net}:
                    if clash(level, slot, net, other, slot + 1):
                        found.update({(level, slot), side})
        return found

    pressure = 1
    for _ in range(rounds):
        for net in nets:
            for cell in trees[net]:
                owners[cell].discard(net)
            result = connect(net, pressure)
            if result is None:
                return None
            trees[net], vias[net] = result
            for cell in trees[net]:
                owners.setdefault(cell, set()).add(net)
        found = conflicts()
        if not found:
            metal = [[None] * width for _ in range(LEVELS)]
            for (level, slot), net in fixed.items():
                metal[level][slot] = net
            for net, tree in trees.items():
                for level, slot in tree:
                    metal[level][slot] = net
            return metal, {slot: net for net, slots in vias.items() for slot in slots}
        for cell in found:
            history[cell] = history.get(cell, 0) + 1
        pressure = pressure * 3 // 2 + 1
    return None


def offsets(plan, metal, vias, gates):
    """Each pad's side, -1, 0 or 1, so that it keeps its spacing from a foreign wire
    beside it and from the pads beside it. None where no choice fits. A pad off its
    own gate stays centred."""
    width = plan.slots
    allowed = {}
    for slot, net in vias.items():
        choices = {-1, 0, 1} if gates.get(slot) == net else {0}
        if slot > 0 and metal[PADS][slot - 1] not in (None, net):
            choices &= {1}
        if slot + 1 < width and metal[PADS][slot + 1] not in (None, net):
            choices &= {-1}
        if not choices:
            return None
        allowed[slot] = sorted(choices, key=abs)

    # Two pads two slots apart must not lean towards each other, of one net or not.
    def fits(left, right):
        return not (left == 1 and right != 1 or right == -1 and left != -1)

    pads = sorted(allowed)
    chosen = {}

    def assign(index):
        if index == len(pads):
            return True
        slot = pads[index]
        for choice in allowed[slot]:
            left = chosen.get(slot - 2)
            if left is not None and not fits(left, choice):
                continue
            chosen[slot] = choice
            if assign(index + 1):
                return True
            del chosen[slot]
        return False

    return chosen if assign(0) else None


def wire(plan, rounds):
    """Route a placed plan in at most rounds rounds of negotiation. Returns the plan
    with its metal and pads, or None."""
    gates, _ = gate_groups(plan)
    routed = route(plan, gates, terminals(plan, gates), rounds)
    if routed is None:
        return None
    metal, vias = routed

    # Metal1 of every net reaches a second level or runs three slots, for M1.d.
    for net in set(gates.values()):
        levels = [level for level in METAL if net in metal[level]]
        if levels == [PADS] and metal[PADS].count(net) < 3:
            return None
    sides = offsets(plan, metal, vias, gates)
    if sides is None:
        return None
    plan.metal = metal
    plan.pads = {slot: (vias[slot], side) for slot, side in sides.items()}
    return plan


def candidates(stages, fingers, alignments):
    """Placed plans in order of slots, then stretched diffusion, then the order in
    which the arrangements come, with at most alignments from each arrangement."""
    heap = []
    for index, (order, nmos, pmos) in enumerate(options(stages, fingers)):
        found = align(join(nmos), join(pmos), alignments)
        first = next(found, None)
        if first is not None:
            stretches, row_n, row_p = first
            heap.append((len(row_n), stretches, index, 0, row_n, row_p, found))
    heapq.heapify(heap)
    while heap:
        slots, stretches, index, rank, row_n, row_p, found = heapq.heappop(heap)
        yield Plan(Row(row_n), Row(row_p), stretches=stretches)
        following = next(found, None)
        if following is not None:
            more, next_n, next_p = following
            heapq.heappush(heap, (len(next_n), more, index, rank + 1, next_n, next_p, found))


def options(stages, fingers):
    """Every (stage order, strips) of a cell."""
    for order in itertools.permutations(stages):
        per_stage = [[list(arrangements(stage, kind, fingers)) for kind in KINDS]
                     for stage in order]
        for nmos in itertools.product(*(kinds[0] for kinds in per_stage)):
            for pmos in itertools.product(*(kinds[1] for kinds in per_stage)):
                yield order, nmos, pmos


def place(stages, fingers, alignments, rounds, tries, accept=None):
    """The narrowest plan that wires and that accept takes, then the one with the
    least stretched diffusion. alignments bounds the alignments taken from each
    arrangement, rounds the rounds of negotiation for each plan and tries the plans
    tried."""
    for plan in itertools.islice(candidates(stages, fingers, alignments), tries):
        if wire(plan, rounds) is not None and (accept is None or accept(plan)):
            return plan
    raise PlacementError(f"none of the first {tries} placements of the chains could be "
                         f"wired in the band")


def encode(plan):
    """A plan's rows as text for a sizing record: "." for an empty slot, "~" for
    diffusion without a gate, R, O:NET and I for rail, output and inner contacts
    slots, and STAGE.CHAIN.POSITION.FINGER for a gate."""
    def token(item):
        if item is None:
            return "."
        if item == "diffusion":
            return "~"
        if isinstance(item, Gate):
            stage, _, chain, position = item.device
            return f"{stage}.{chain}.{position}.{item.finger}"
        return {"rail": "R", "inner": "I"}.get(item.role) or f"O:{item.net}"
    return {kind: " ".join(token(item) for item in plan.row(kind).slots) for kind in KINDS}


def decode(rows, stages, fingers):
    """The plan that encode wrote, checked against the chains of the stages: every
    finger of every device once, each beside the contacts or devices of its chain."""
    by_name = {stage.output: stage for stage in stages}
    if not isinstance(rows, dict) or set(rows) != set(KINDS):
        raise PlacementError(f"a placement gives rows nmos and pmos, not {rows!r}")
    decoded = {}
    for kind in KINDS:
        if not isinstance(rows[kind], str):
            raise PlacementError(f"the {kind} row of the placement is not text")
        items = []
        for slot, text in enumerate(rows[kind].split()):
            if text == ".":
                items.append(None)
            elif text == "~" and slot % 2:
                items.append("diffusion")
            elif text in ("R", "I") and not slot % 2:
                role = "rail" if text == "R" else "inner"
                items.append(Node(role, RAILS[kind] if role == "rail" else f"{kind}_{slot}"))
            elif text.startswith("O:") and text[2:] in by_name and not slot % 2:
                items.append(Node("out", text[2:]))
            else:
                parts = text.split(".")
                if len(parts) != 4 or parts[0] not in by_name or not slot % 2 \
                        or not all(p.isdigit() for p in parts[1:]):
                    raise PlacementError(f"cannot read {text!r} at slot {slot} of the "
                                         f"{kind} placement")
                stage = by_name[parts[0]]
                chain, position, finger = map(int, parts[1:])
                chains = stage.chains(kind)
                if chain >= len(chains) or position >= len(chains[chain]):
                    raise PlacementError(f"{text} at slot {slot} of the {kind} placement "
                                         f"is no device of stage {stage.output}")
                items.append(Gate(chains[chain][position], (stage.output, kind, chain, position),
                                  finger))
        decoded[kind] = items
    if len(decoded["nmos"]) != len(decoded["pmos"]) or not len(decoded["nmos"]) % 2:
        raise PlacementError("the placement's rows differ in length or end on a gate slot")

    for kind in KINDS:
        items = decoded[kind]
        wanted = {(stage.output, kind, chain, position, finger)
                  for stage in stages for chain, gates in enumerate(stage.chains(kind))
                  for position in range(len(gates))
                  for finger in range(fingers.get((stage.output, kind, chain), 1))}
        seen = set()
        for slot, item in enumerate(items):
            if not isinstance(item, Gate):
                continue
            key = item.device + (item.finger,)
            if key in seen or key not in wanted:
                raise PlacementError(f"{kind} device {key} at slot {slot} is placed twice "
                                     f"or folds into fewer fingers")
            seen.add(key)
            stage, _, chain, position = item.device
            last = len(by_name[stage].chains(kind)[chain]) - 1
            toward_output = (("out", stage) if position == 0
                             else (stage, chain, position - 1, item.finger))
            toward_rail = ("rail",) if position == last else (stage, chain, position + 1, item.finger)
            sides = {beside(items, slot, -1), beside(items, slot, 1)}
            if sides != {toward_output, toward_rail}:
                raise PlacementError(f"{kind} device {key} at slot {slot} is not between "
                                     f"the contacts or devices of its chain")
        if seen != wanted:
            raise PlacementError(f"the {kind} placement leaves out {sorted(wanted - seen)}")
    return Plan(Row(decoded["nmos"]), Row(decoded["pmos"]))


def beside(items, slot, step):
    """What a gate meets on one side: its output or rail contact, or the next gate of
    its chain across an inner node and any diffusion without a gate."""
    at = slot + step
    if not 0 <= at < len(items) or not isinstance(items[at], Node):
        return None
    node = items[at]
    if node.role == "rail":
        return ("rail",)
    if node.role == "out":
        return ("out", node.net)
    while 0 <= at < len(items):
        item = items[at]
        if isinstance(item, Gate):
            return (item.device[0], item.device[2], item.device[3], item.finger)
        if not (item == "diffusion" or isinstance(item, Node) and item.role == "inner"):
            return None
        at += step
    return None
