"""Rows of a transistor netlist. Contact slots are even and gate slots odd, and
bbs.layout gives the slots their lengths."""

import heapq
import itertools
from dataclasses import dataclass

KINDS = ("nmos", "pmos")
RAILS = {"nmos": "VSS", "pmos": "VDD"}
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    gate: str
    drain: str
    source: str
    width: int


@dataclass(frozen=True)
class Contact:
    net: str


@dataclass(frozen=True)
class Shared:
    """Diffusion of a node that joins two neighbouring gates and nothing else."""
    net: str


@dataclass(frozen=True)
class Gate:
    device: str
    net: str


# A gate slot where a shared node's diffusion runs on without a gate.
STRETCH = "~"


class PlacementError(ValueError):
    pass


def transistors(rows):
    """The drawer's devices from the schematic's rows, as bbs.views writes them."""
    found = []
    for name, drain, gate, source, _, model, width, _ in rows:
        if model not in MODELS:
            raise PlacementError(f"device {name} has model {model}, not one of {sorted(MODELS)}")
        found.append(Transistor(name, MODELS[model], gate, drain, source, width))
    return found


def contacted(devices, ports):
    """Nets that need a contact wherever they meet diffusion: rails, ports, gate nets,
    nets of both rows, and nets that join other than two devices of one row."""
    nets = set(RAILS.values()) | set(ports) | {d.gate for d in devices}
    ends = {}
    for device in devices:
        for net in (device.drain, device.source):
            ends.setdefault(net, []).append(device.kind)
    for net, kinds in ends.items():
        if len(kinds) != 2 or len(set(kinds)) != 1:
            nets.add(net)
    return nets


def chains(devices, kind, joined):
    """Each row's devices as chains between contacted nets, as token lists from one end
    to the other."""
    row = [d for d in devices if d.kind == kind]
    by_net = {}
    for device in row:
        for net in (device.drain, device.source):
            by_net.setdefault(net, []).append(device)
    found, used = [], set()
    for first in row:
        if first.name in used or not ({first.drain, first.source} & joined):
            continue
        net = first.drain if first.drain in joined else first.source
        tokens = [Contact(net)]
        device = first
        while True:
            used.add(device.name)
            tokens.append(Gate(device.name, device.gate))
            net = device.source if net == device.drain else device.drain
            if net in joined:
                tokens.append(Contact(net))
                break
            tokens.append(Shared(net))
            device = next(d for d in by_net[net] if d.name != device.name)
        found.append(tokens)
    left = sorted(d.name for d in row if d.name not in used)
    if left:
        raise PlacementError(f"{kind} devices {', '.join(left)} form a loop with no contacted net")
    return found


def groups(devices, ports):
    """Chains of both rows gathered by the nets that they share, rails aside, in the
    order of the netlist. Each group is a dict of kind to its chains."""
    joined = contacted(devices, ports)
    everything = [(kind, tokens) for kind in KINDS for tokens in chains(devices, kind, joined)]
    parent = list(range(len(everything)))

    def root(i):
        while parent[i] != i:
            i = parent[i]
        return i

    def nets(tokens):
        return {t.net for t in (tokens[0], tokens[-1])} - set(RAILS.values())

    for i, (_, a) in enumerate(everything):
        for j in range(i):
            if nets(a) & nets(everything[j][1]):
                parent[root(i)] = root(j)
    found = {}
    for i, (kind, tokens) in enumerate(everything):
        found.setdefault(root(i), {k: [] for k in KINDS})[kind].append(tokens)
    return list(found.values())


def reverse(tokens):
    return list(reversed(tokens))


def join(parts):
    """Token lists side by side. Touching contacts of one net merge, and other
    neighbours keep an empty gate slot between."""
    row = []
    for tokens in parts:
        if not tokens:
            continue
        if row and row[-1] == tokens[0]:
            row += tokens[1:]
        elif row:
            row += [None] + tokens
        else:
            row = list(tokens)
    return row


def arrangements(chain_list):
    """The shortest orders and directions of a group's chains in one row, each once."""
    seen, found = set(), []
    for order in itertools.permutations(chain_list):
        for flips in itertools.product((False, True), repeat=len(order)):
            row = join([reverse(c) if flip else c for c, flip in zip(order, flips)])
            if tuple(row) not in seen:
                seen.add(tuple(row))
                found.append(row)
    shortest = min((len(row) for row in found), default=0)
    return [row for row in found if len(row) == shortest]


def options(devices, ports):
    """Every pair of rows from the groups in every order, with each group's
    arrangements in both rows. A pair and its mirror image come once."""
    gathered = groups(devices, ports)
    per_group = [{kind: arrangements(group[kind]) or [[]] for kind in KINDS} for group in gathered]
    seen = set()
    for order in itertools.permutations(range(len(gathered))):
        for nmos in itertools.product(*(per_group[g]["nmos"] for g in order)):
            row_n = join(nmos)
            for pmos in itertools.product(*(per_group[g]["pmos"] for g in order)):
                row_p = join(pmos)
                key = (tuple(row_n), tuple(row_p))
                if key in seen:
                    continue
                seen.add(key)
                seen.add((tuple(reversed(row_n)), tuple(reversed(row_p))))
                yield row_n, row_p


@dataclass
class Plan:
    nmos: list
    pmos: list

    @property
    def slots(self):
        return len(self.nmos)

    def row(self, kind):
        return self.nmos if kind == "nmos" else self.pmos

    def splits(self):
        return sum(isinstance(a, Gate) and isinstance(b, Gate) and a.net != b.net
                   for a, b in zip(self.nmos, self.pmos))

    def gates(self):
        """(slot, nmos net, pmos net) of every gate slot that holds a gate."""
        found = []
        for slot in range(1, self.slots, 2):
            nets = [t.net if isinstance(t, Gate) else None for t in (self.nmos[slot], self.pmos[slot])]
            if any(nets):
                found.append((slot, *nets))
        return found


def aligned(nmos, pmos, shift):
    """Two rows on common slots, the PMOS row shift gate pitches to the right (left
    where negative)."""
    nmos, pmos = list(nmos), list(pmos)
    if shift > 0:
        pmos = [None] * (2 * shift) + pmos
    elif shift < 0:
        nmos = [None] * (-2 * shift) + nmos
    length = max(len(nmos), len(pmos))
    return Plan(nmos + [None] * (length - len(nmos)), pmos + [None] * (length - len(pmos)))


def cost(nmos, pmos, shift):
    """Slots and split columns of two rows at a shift, without building the plan."""
    left_n, left_p = max(-2 * shift, 0), max(2 * shift, 0)
    slots = max(len(nmos) + left_n, len(pmos) + left_p)
    splits = 0
    for slot in range(1, slots, 2):
        a = nmos[slot - left_n] if 0 <= slot - left_n < len(nmos) else None
        b = pmos[slot - left_p] if 0 <= slot - left_p < len(pmos) else None
        if isinstance(a, Gate) and isinstance(b, Gate) and a.net != b.net:
            splits += 1
    return slots, splits


def candidates(devices, ports, shifts, limit):
    """Placed rows in order of slots, then of split columns, then of shift, at most
    limit of them."""
    kept, counter = [], itertools.count()
    for nmos, pmos in options(devices, ports):
        for shift in range(-shifts, shifts + 1):
            item = (*cost(nmos, pmos, shift), abs(shift), next(counter), nmos, pmos, shift)
            if len(kept) < limit:
                heapq.heappush(kept, tuple(-v if i < 4 else v for i, v in enumerate(item)))
            elif item[:4] < tuple(-v for v in kept[0][:4]):
                heapq.heapreplace(kept, tuple(-v if i < 4 else v for i, v in enumerate(item)))
    for item in sorted(kept, key=lambda k: tuple(-v for v in k[:4])):
        yield aligned(item[4], item[5], item[6])


def opened(plan, count):
    """Plans with count empty columns of two slots added where both rows break or at
    the ends, so that poly and Metal1 cross freely there."""
    places = [slot for slot in range(1, plan.slots, 2)
              if plan.nmos[slot] is None and plan.pmos[slot] is None] + [0, plan.slots]
    for chosen in itertools.combinations_with_replacement(sorted(set(places)), count):
        nmos, pmos = list(plan.nmos), list(plan.pmos)
        for slot in sorted(chosen, reverse=True):
            nmos[slot:slot] = [None, None]
            pmos[slot:slot] = [None, None]
        yield Plan(nmos, pmos)


def encode(plan):
    """A plan's rows as text for a sizing record: "." for an empty slot, "~" for a
    stretch, C:NET for a contact, S:NET for a shared node and the device's name for
    a gate."""
    def token(item):
        if item is None:
            return "."
        if item == STRETCH:
            return "~"
        if isinstance(item, Contact):
            return f"C:{item.net}"
        if isinstance(item, Shared):
            return f"S:{item.net}"
        return item.device
    return {kind: " ".join(token(item) for item in plan.row(kind)) for kind in KINDS}


def decode(rows, devices, ports):
    """The plan that encode wrote, checked against the netlist: every device once, in
    its own row, between diffusion of its own two nets."""
    if not isinstance(rows, dict) or set(rows) != set(KINDS):
        raise PlacementError(f"a placement gives rows nmos and pmos, not {rows!r}")
    by_name = {d.name: d for d in devices}
    joined = contacted(devices, ports)
    decoded = {}
    for kind in KINDS:
        if not isinstance(rows[kind], str):
            raise PlacementError(f"the {kind} row of the placement is not text")
        items = []
        for slot, text in enumerate(rows[kind].split()):
            if text == ".":
                items.append(None)
            elif text == "~" and slot % 2:
                items.append(STRETCH)
            elif text.startswith("C:") and not slot % 2:
                items.append(Contact(text[2:]))
            elif text.startswith("S:") and not slot % 2:
                if text[2:] in joined:
                    raise PlacementError(f"net {text[2:]} at slot {slot} of the {kind} "
                                         f"placement needs a contact")
                items.append(Shared(text[2:]))
            elif text in by_name and slot % 2:
                items.append(Gate(text, by_name[text].gate))
            else:
                raise PlacementError(f"cannot read {text!r} at slot {slot} of the {kind} placement")
        decoded[kind] = items
    if len(decoded["nmos"]) != len(decoded["pmos"]) or not len(decoded["nmos"]) % 2:
        raise PlacementError("the placement's rows differ in length or end on a gate slot")

    for kind in KINDS:
        items = decoded[kind]
        seen = set()
        for slot, item in enumerate(items):
            if not isinstance(item, Gate):
                continue
            device = by_name[item.device]
            if device.kind != kind or item.device in seen:
                raise PlacementError(f"{item.device} at slot {slot} is placed twice or in "
                                     f"the wrong row")
            seen.add(item.device)
            sides = {beside(items, slot, -1), beside(items, slot, 1)}
            if sides != {device.drain, device.source}:
                raise PlacementError(f"{kind} device {item.device} at slot {slot} is not "
                                     f"between diffusion of {device.drain} and {device.source}")
        wanted = {d.name for d in devices if d.kind == kind}
        if seen != wanted:
            raise PlacementError(f"the {kind} placement leaves out {sorted(wanted - seen)}")
    return Plan(decoded["nmos"], decoded["pmos"])


def beside(items, slot, step):
    """The net of the diffusion that a gate meets on one side, across stretches."""
    at = slot + step
    while 0 <= at < len(items):
        item = items[at]
        if isinstance(item, (Contact, Shared)):
            return item.net
        if item != STRETCH:
            return None
        at += step
    return None
