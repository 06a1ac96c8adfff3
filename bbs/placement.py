"""Rows of a transistor netlist. Contact slots are even and gate slots odd, and
bbs.layout gives the slots their lengths."""

import heapq
import itertools
import math
import random
from dataclasses import dataclass, field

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


def options(devices, ports, most=None):
    """Every pair of rows from the groups in every order, with each group's
    arrangements in both rows. A pair and its mirror image come once. Where there are
    more than most, most of them drawn with a fixed seed, as folded chains of one
    stage give millions."""
    gathered = groups(devices, ports)
    per_group = [{kind: arrangements(group[kind]) or [[]] for kind in KINDS} for group in gathered]
    seen = set()

    def fresh(row_n, row_p):
        key = (tuple(row_n), tuple(row_p))
        if key in seen:
            return False
        seen.add(key)
        seen.add((tuple(reversed(row_n)), tuple(reversed(row_p))))
        return True

    total = math.factorial(len(gathered)) * math.prod(
        len(group[kind]) for group in per_group for kind in KINDS)
    if most is None or total <= most:
        for order in itertools.permutations(range(len(gathered))):
            for nmos in itertools.product(*(per_group[g]["nmos"] for g in order)):
                row_n = join(nmos)
                for pmos in itertools.product(*(per_group[g]["pmos"] for g in order)):
                    row_p = join(pmos)
                    if fresh(row_n, row_p):
                        yield row_n, row_p
        return

    draw = random.Random(SEED)
    found = 0
    for _ in range(DRAWS * most):
        order = draw.sample(range(len(gathered)), len(gathered))
        row_n = join([draw.choice(per_group[g]["nmos"]) for g in order])
        row_p = join([draw.choice(per_group[g]["pmos"]) for g in order])
        if fresh(row_n, row_p):
            yield row_n, row_p
            found += 1
            if found == most:
                return


# Seed and tries of the drawn pairs of rows, where there are too many to take them all.
SEED = 1
DRAWS = 4


ANCHORS = ("rail", "band")

# Slots within which two split columns that swap their nets count as a crossing.
CROSSING_REACH = 4


@dataclass
class Plan:
    """Two rows on common slots. anchor says for each row whether its diffusion is
    held to the rail's edge of the row or to the band's."""
    nmos: list
    pmos: list
    anchor: dict = field(default_factory=lambda: {kind: "rail" for kind in KINDS})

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


def cost(nmos, pmos, shift, widths=None, room=None):
    """Slots, skewed joins, split columns, near crossings of split columns and the
    summed span of every net over the slots, of two rows at a shift, without building
    the plan. None
    where a split column's two devices together are wider than room, as then their
    stubs leave no room between them for the poly that joins either gate."""
    left_n, left_p = max(-2 * shift, 0), max(2 * shift, 0)
    slots = max(len(nmos) + left_n, len(pmos) + left_p)
    split = []
    for slot in range(1, slots, 2):
        a = nmos[slot - left_n] if 0 <= slot - left_n < len(nmos) else None
        b = pmos[slot - left_p] if 0 <= slot - left_p < len(pmos) else None
        if isinstance(a, Gate) and isinstance(b, Gate) and a.net != b.net:
            if room is not None and widths[a.device] + widths[b.device] > room:
                return None
            split.append((slot, a.net, b.net))
    # Two split columns near each other whose nets swap rows must cross between them.
    crossings = sum(1 for (i, a, b), (j, c, d) in itertools.combinations(split, 2)
                    if (a, b) == (d, c) and j - i <= CROSSING_REACH)
    ends, contacts = {}, ({}, {})
    for side, (row, left) in enumerate(((nmos, left_n), (pmos, left_p))):
        for index, token in enumerate(row):
            if isinstance(token, (Contact, Gate)) and token.net not in RAILS.values():
                low, high = ends.get(token.net, (index + left, index + left))
                ends[token.net] = (min(low, index + left), max(high, index + left))
            if isinstance(token, Contact):
                contacts[side].setdefault(token.net, set()).add(index + left)
    # A join whose two rows' contacts share no column must run sideways across the band.
    skewed = sum(1 for net, slots_n in contacts[0].items()
                 if net in contacts[1] and not slots_n & contacts[1][net])
    return slots, skewed, len(split), crossings, sum(high - low for low, high in ends.values())


def candidates(devices, ports, shifts, limit, room=None, most=None):
    """Placed rows in order of slots, then of skewed joins, then of split columns, then
    of near crossings, then of the nets' summed span, then of shift, at most limit of
    them. A split column whose devices together are wider than room is left out."""
    kept, counter = [], itertools.count()
    widths = {d.name: d.width for d in devices}
    for nmos, pmos in options(devices, ports, most):
        for shift in range(-shifts, shifts + 1):
            found = cost(nmos, pmos, shift, widths, room)
            if found is None:
                continue
            key = (*found, abs(shift), next(counter))
            item = (tuple(-v for v in key), nmos, pmos, shift)
            if len(kept) < limit:
                heapq.heappush(kept, item)
            elif key < tuple(-v for v in kept[0][0]):
                heapq.heapreplace(kept, item)
    for _, nmos, pmos, shift in sorted(kept, key=lambda k: tuple(-v for v in k[0])):
        yield aligned(nmos, pmos, shift)


def opened(plan, count):
    """Plans with count empty columns added, so that poly and Metal1 cross freely there.
    A column goes where both rows break or at the ends, taking two slots, or splits a
    contact column of both rows into two copies of its contacts with the empty column
    between, taking four."""
    # Splits of joins come first, those of one net in both rows between gates before the
    # rest, as such a join is what other nets cannot cross. Then breaks, then the ends.
    def walled(slot):
        tokens = [row[slot] for row in (plan.nmos, plan.pmos)]
        gates = [0 <= side < plan.slots and isinstance(row[side], Gate)
                 for row in (plan.nmos, plan.pmos) for side in (slot - 1, slot + 1)]
        return not (tokens[0] == tokens[1] and all(gates))

    def beside(row, slot, step):
        return 0 <= slot + step < plan.slots and isinstance(row[slot + step], Gate)

    def copies(row, slot):
        """A split contact's copies, one on each side that has a gate, as a copy with
        no gate beside it would be a lone piece of diffusion under Act.d."""
        token = row[slot]
        return [token if beside(row, slot, -1) else None, None, None, None,
                token if beside(row, slot, 1) else None]

    places = sorted([(slot, "split") for slot in range(0, plan.slots, 2)
                     if all(isinstance(row[slot], Contact) or row[slot] is None
                            for row in (plan.nmos, plan.pmos))
                     and any(isinstance(row[slot], Contact) and row[slot].net not in RAILS.values()
                             for row in (plan.nmos, plan.pmos))], key=lambda place: walled(place[0]))
    places += [(slot, "break") for slot in range(1, plan.slots, 2)
               if plan.nmos[slot] is None and plan.pmos[slot] is None]
    places += [(0, "break"), (plan.slots, "break")]
    for chosen in itertools.combinations(places, count):
        nmos, pmos = list(plan.nmos), list(plan.pmos)
        for slot, kind in sorted(chosen, reverse=True):
            for row in (nmos, pmos):
                if kind == "break":
                    row[slot:slot] = [None, None]
                else:
                    row[slot:slot + 1] = copies(row, slot)
        yield Plan(nmos, pmos, dict(plan.anchor))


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
    found = {kind: " ".join(token(item) for item in plan.row(kind)) for kind in KINDS}
    found["anchor"] = " ".join(plan.anchor[kind] for kind in KINDS)
    return found


def decode(rows, devices, ports):
    """The plan that encode wrote, checked against the netlist: every device once, in
    its own row, between diffusion of its own two nets."""
    if not isinstance(rows, dict) or set(rows) - {"anchor"} != set(KINDS):
        raise PlacementError(f"a placement gives rows nmos and pmos, not {rows!r}")
    anchor = str(rows.get("anchor", "rail rail")).split()
    if len(anchor) != len(KINDS) or not set(anchor) <= set(ANCHORS):
        raise PlacementError(f"a placement's anchor gives {' or '.join(ANCHORS)} for each row, "
                             f"not {rows.get('anchor')!r}")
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
    return Plan(decoded["nmos"], decoded["pmos"], dict(zip(KINDS, anchor)))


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


def folded(rows, devices):
    """A one-finger placement's rows with every chain whose devices now come in two
    fingers doubled: the chain's run is the first finger, and its mirrored copy, the
    second, shares the contact at one end of it. The other row takes filler of the same
    length. Runs of both rows over the same slots fold together."""
    names = {device.name for device in devices}
    nets = {device.drain for device in devices} | {device.source for device in devices}
    tokens = {kind: str(rows[kind]).split() for kind in KINDS}

    def doubled(token):
        if token.startswith("S:"):
            return f"{token[2:]}_f0" in nets
        return f"{token}_f0" in names

    def finger(token, number):
        if token.startswith("S:"):
            return f"S:{token[2:]}_f{number}"
        return f"{token}_f{number}"

    def run_at(items, start):
        """The end of the chain run that begins with a contact at start, or None."""
        end = start + 1
        while end < len(items) and end % 2 and doubled(items[end]):
            if end + 1 < len(items) and items[end + 1].startswith("C:"):
                return end + 1
            if end + 1 >= len(items) or not doubled(items[end + 1]):
                return None
            end += 2
        return None

    def free(items, at):
        return at < 0 or at >= len(items) or items[at] == "."

    def filler(items, at, count, left):
        item = items[at]
        if free(items, at - 1 if left else at + 1):
            return ["."] * count
        if item.startswith("C:"):
            return [item] + ["."] * (count - 1) if left else ["."] * (count - 1) + [item]
        if item.startswith("S:"):
            pair = [item, STRETCH] if left else [STRETCH, item]
            return pair * (count // 2)
        return ["."] * count

    while True:
        runs = {}
        for kind in KINDS:
            items = tokens[kind]
            for start in range(0, len(items), 2):
                if items[start].startswith("C:"):
                    end = run_at(items, start)
                    if end is not None:
                        runs[kind] = (start, end)
                        break
        if not runs:
            break
        # The first run of either row, with the other row's run where it spans the same slots.
        kind = min(runs, key=lambda k: runs[k])
        start, end = runs[kind]
        other = KINDS[1 - KINDS.index(kind)]
        together = [kind] + ([other] if runs.get(other) == (start, end) else [])
        if all(free(tokens[k], end + 1) for k in together):
            side, breaking = "right", False
        elif all(free(tokens[k], start - 1) for k in together):
            side, breaking = "left", False
        else:
            side, breaking = "right", True
        length = end - start + (2 if breaking else 0)
        for k in KINDS:
            items = tokens[k]
            if k in together:
                run = items[start:end + 1]
                first = [finger(t, 0) if doubled(t) else t for t in run]
                second = [finger(t, 1) if doubled(t) else t for t in reversed(run)]
                if side == "right":
                    added = second[1:] + ([".", run[-1]] if breaking else [])
                    tokens[k] = items[:start] + first + added + items[end + 1:]
                else:
                    tokens[k] = items[:start] + second[:-1] + first + items[end + 1:]
            else:
                at = end if side == "right" else start
                added = filler(items, at, length, side == "left")
                tokens[k] = items[:at + 1] + added + items[at + 1:] if side == "right" \
                    else items[:at] + added + items[at:]
    found = {kind: " ".join(tokens[kind]) for kind in KINDS}
    found["anchor"] = rows.get("anchor", "rail rail")
    return found
