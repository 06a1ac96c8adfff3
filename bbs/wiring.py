"""Metal1 and poly wiring of a placed cell on a grid over the whole cell. Every grid
node, segment, poly contact and pin landing is an element with its own boxes, and an
element is free for a net while none of its boxes comes within the kit's spacing of
another net's boxes."""

import bisect
import functools
import itertools
from collections.abc import Mapping
from dataclasses import dataclass, field

import gdstk
import numpy
from scipy.sparse import coo_matrix, csr_matrix
from scipy.sparse.csgraph import connected_components, dijkstra

from bbs.template import NM_PER_UM

METAL, POLY, CONT = "Metal1", "GatPoly", "Cont"
LAYERS = (METAL, POLY, CONT)
SPACING = {METAL: "M1.b", POLY: "Gat.b", CONT: "Cnt.b"}
WIDTH = {METAL: "M1.a", POLY: "Gat.a"}

# Relative costs of the search. Poly is the more resistive layer.
COST = {METAL: 1, POLY: 3}
CONTACT_COST = 600
CROWD_COST = 400
TIDY_PASSES = 8
POLISH_PASSES = 2


class WiringError(ValueError):
    pass


class Unreachable(WiringError):
    """A terminal, or every landing of a pin, that no path on the fixed shapes joins to
    the rest of its net."""


@dataclass
class Element:
    key: str
    boxes: dict                      # layer -> list of (x0, y0, x1, y1)
    nodes: tuple = ()                # grid nodes that the element joins


@dataclass
class Terminal:
    """A fixed shape of a net and how the grid reaches it: each entry is a node and
    the element that joins the node to the shape, or None where the node lies on it."""
    name: str
    net: str
    entries: list = field(default_factory=list)


def gaps(boxes, others):
    """Gap along x and along y between every box and every other box, negative where
    they overlap."""
    a = numpy.asarray(boxes, dtype=numpy.int64).reshape(-1, 4)
    b = numpy.asarray(others, dtype=numpy.int64).reshape(-1, 4)
    gap_x = numpy.maximum(b[None, :, 0] - a[:, None, 2], a[:, None, 0] - b[None, :, 2])
    gap_y = numpy.maximum(b[None, :, 1] - a[:, None, 3], a[:, None, 1] - b[None, :, 3])
    return gap_x, gap_y


def too_near(boxes, others, space):
    """Per box, whether any other box comes closer than space. At a space of 0 only
    overlap counts, not a shared edge."""
    if not len(boxes):
        return numpy.zeros(0, dtype=bool)
    if not len(others):
        return numpy.zeros(len(boxes), dtype=bool)
    gap_x, gap_y = gaps(boxes, others)
    return ((gap_x < space) & (gap_y < space)).any(axis=1)


# Candidate pairs per block of the conflict table's sweep, which bounds its memory.
SWEEP_BLOCK = 1 << 22


def conflicts(layers, count):
    """Per owner, the owners whose boxes on some layer come within that layer's space
    of its boxes there, in the sense of too_near, as CSR arrays (starts, members) over
    count owners. layers holds (owners, boxes, space) for each layer. The boxes are
    swept in order of their left edge, so each box meets only those to its right that
    start within space of its right edge."""
    found = []
    for owners, boxes, space in layers:
        owners = numpy.asarray(owners, dtype=numpy.int64).reshape(-1)
        boxes = numpy.asarray(boxes, dtype=numpy.int64)
        if boxes.ndim != 2 or boxes.shape[1] != 4 or len(boxes) != len(owners):
            raise ValueError(f"conflicts need one box of four edges per owner, got "
                             f"{boxes.shape} boxes for {len(owners)} owners")
        if len(boxes) and ((boxes[:, 2] < boxes[:, 0]) | (boxes[:, 3] < boxes[:, 1])).any():
            raise ValueError("conflicts need boxes whose edges are in order")
        if space <= 0:
            raise ValueError(f"conflicts need a positive space, got {space}")
        if len(owners) and (owners.min() < 0 or owners.max() >= count):
            raise ValueError(f"conflicts need owners in 0..{count - 1}")
        found.append(pairs(owners, boxes, space, count))
    return table(numpy.concatenate(found) if found else numpy.zeros(0, dtype=numpy.int64), count)


def pairs(owners, boxes, space, count):
    """Codes first << shift | second of the owners whose boxes come within space, in
    both orders and unsorted, where shift is the bit length of count."""
    shift = numpy.int64(max(1, int(count).bit_length()))
    order = numpy.argsort(boxes[:, 0], kind="stable")
    owners = owners[order]
    left, bottom, right, top = (numpy.ascontiguousarray(boxes[order, k]) for k in range(4))
    sizes = numpy.searchsorted(left, right + space, side="left") - numpy.arange(len(left))
    found = []
    start = 0
    while start < len(left):
        stop = min(len(left), start + max(1, int(numpy.searchsorted(
            numpy.cumsum(sizes[start:]), SWEEP_BLOCK))))
        block = sizes[start:stop]
        first = numpy.repeat(numpy.arange(start, stop), block)
        second = numpy.arange(len(first)) + numpy.repeat(
            numpy.arange(start, stop) - (numpy.cumsum(block) - block), block)
        near = numpy.maximum(bottom[second] - top[first], bottom[first] - top[second]) < space
        first, second = owners[first[near]], owners[second[near]]
        found += [(first << shift) | second, (second << shift) | first]
        start = stop
    return numpy.concatenate(found) if found else numpy.zeros(0, dtype=numpy.int64)


def table(codes, count):
    """CSR arrays (starts, members) of codes row << shift | member, each pair once."""
    shift = numpy.int64(max(1, int(count).bit_length()))
    codes = numpy.sort(codes)
    if len(codes):
        codes = codes[numpy.concatenate([[True], codes[1:] != codes[:-1]])]
    rows, members = codes >> shift, codes & ((numpy.int64(1) << shift) - 1)
    starts = numpy.zeros(count + 1, dtype=numpy.int64)
    starts[1:] = numpy.cumsum(numpy.bincount(rows, minlength=count))
    return starts, members


def bit_rows(starts, members):
    """The CSR rows as rows of bits, 64 members to a word, so that a union of rows is
    an or of words."""
    count = len(starts) - 1
    width = (count + 63) // 64
    rows = numpy.repeat(numpy.arange(count), numpy.diff(starts))
    words = rows * width + members // 64
    values = numpy.left_shift(numpy.uint64(1), (members % 64).astype(numpy.uint64))
    bits = numpy.zeros(count * width, dtype=numpy.uint64)
    if len(words):
        first = numpy.flatnonzero(numpy.concatenate([[True], words[1:] != words[:-1]]))
        bits[words[first]] = numpy.bitwise_or.reduceat(values, first)
    return bits.reshape(count, width)


def rows_of(bits, indices):
    """Per member, whether it is in the union of the rows indices of bit_rows."""
    words = numpy.bitwise_or.reduce(bits[numpy.asarray(indices, dtype=numpy.int64)], axis=0)
    return numpy.unpackbits(words.view(numpy.uint8), bitorder="little")[:len(bits)].view(bool)


@dataclass
class Search:
    """A net's graph: its nodes by grid number, the grid's node and edge numbers mapped
    to its own (-1 where it has none), per edge its element, reached node's element
    and base cost, the graph as CSR, and per element whether the fixed shapes leave it
    to the net."""
    nodes: numpy.ndarray
    local: numpy.ndarray
    edges: numpy.ndarray
    element: numpy.ndarray
    end_element: numpy.ndarray
    step: numpy.ndarray
    graph: object
    allowed: numpy.ndarray

    def __post_init__(self):
        self.node_list = self.nodes.tolist()


class Elements(Mapping):
    """A grid's elements by key. Those of nodes, segments and poly contacts are made
    from the grid's arrays when first asked for, as a route reads few of them."""

    def __init__(self, grid, extra):
        self.grid = grid
        self.made = dict(extra)

    def __getitem__(self, key):
        found = self.made.get(key)
        if found is None:
            found = self.made[key] = self.grid.element(self.grid.position[key])
        return found

    def __contains__(self, key):
        return key in self.grid.position

    def __iter__(self):
        return iter(self.grid.keys)

    def __len__(self):
        return len(self.grid.keys)


# The options of a node on the tree
JOINED = [(0, [])]
# The largest finite cost
REACH = numpy.finfo(float).max


@dataclass(frozen=True)
class Lattice:
    """What a grid takes from its counts of columns and levels alone: the order and
    keys of its nodes, segments and poly contacts, and its moves between nodes. Grids
    of equal counts share one, whatever their positions."""
    columns: int
    levels: int
    kind: numpy.ndarray              # per node and segment: 0 node, 1 right, 2 up
    at_x: numpy.ndarray
    at_y: numpy.ndarray
    place: numpy.ndarray             # per kind, column and level, the number, -1 for none
    keys: tuple                      # of nodes and segments in Metal1, in poly, then contacts
    position: dict
    node_element: numpy.ndarray
    moves: numpy.ndarray             # per node and direction, the element, -1 for none
    ends: numpy.ndarray              # per node and direction, the node reached
    kept: numpy.ndarray              # per node and direction, whether the move exists
    edge_begin: numpy.ndarray
    edge_end: numpy.ndarray
    edge_element: numpy.ndarray
    node_keys: list
    node_number: dict
    node_names: list
    move: dict
    element_keys: list

    @property
    def block(self):
        return len(self.kind)


# Lattices kept, by counts of columns and levels
LATTICES = 8


@functools.lru_cache(maxsize=LATTICES)
def lattice(nx, ny):
    """The lattice of nx columns and ny levels. Each place holds a node, a segment to
    the right where a column follows and one upward where a level follows, in both
    layers, and every place then a poly contact."""
    column, level = (axis.reshape(-1) for axis in numpy.indices((nx, ny)))
    present = numpy.stack([numpy.ones(nx * ny, dtype=bool), column + 1 < nx, level + 1 < ny],
                          axis=1).reshape(-1)
    kind = numpy.tile(numpy.arange(3), nx * ny)[present]
    at_x = numpy.repeat(column, 3)[present]
    at_y = numpy.repeat(level, 3)[present]
    block = len(kind)
    places = list(zip(kind.tolist(), at_x.tolist(), at_y.tolist()))
    keys = [f"{'nhv'[k]}{code}.{a}.{b}" for code in "MG" for k, a, b in places]
    keys += [f"c.{a}.{b}" for a, b in zip(column.tolist(), level.tolist())]
    place = numpy.full((3, nx, ny), -1, dtype=numpy.int64)
    place[kind, at_x, at_y] = numpy.arange(block)
    offset = numpy.asarray([0, block])[:, None, None]

    def elements(which):
        found = place[which]
        return numpy.where(found >= 0, found[None] + offset, -1)

    # Moves of each node right, left, up, down and to the other layer, in that order
    shape = (2, nx, ny)
    number = numpy.arange(2 * nx * ny).reshape(shape)
    across, upward = elements(1), elements(2)
    contact = 2 * block + numpy.arange(nx * ny).reshape(nx, ny)
    moves = numpy.full(shape + (5,), -1, dtype=numpy.int64)
    ends = numpy.full(shape + (5,), -1, dtype=numpy.int64)
    moves[:, :-1, :, 0], ends[:, :-1, :, 0] = across[:, :-1, :], number[:, 1:, :]
    moves[:, 1:, :, 1], ends[:, 1:, :, 1] = across[:, :-1, :], number[:, :-1, :]
    moves[:, :, :-1, 2], ends[:, :, :-1, 2] = upward[:, :, :-1], number[:, :, 1:]
    moves[:, :, 1:, 3], ends[:, :, 1:, 3] = upward[:, :, :-1], number[:, :, :-1]
    moves[:, :, :, 4], ends[:, :, :, 4] = contact[None], number[::-1]
    kept = moves.reshape(-1) >= 0
    edge_begin = numpy.repeat(number.reshape(-1), 5)[kept]
    edge_end = ends.reshape(-1)[kept]
    edge_element = moves.reshape(-1)[kept]

    node_keys = [(layer, i, j) for layer in (METAL, POLY) for i in range(nx) for j in range(ny)]
    found = Lattice(
        nx, ny, kind, at_x, at_y, place, tuple(keys), {key: index for index, key in enumerate(keys)},
        elements(0).reshape(-1), moves, ends, kept, edge_begin, edge_end, edge_element,
        node_keys, {node: index for index, node in enumerate(node_keys)},
        [f"n{layer[0]}.{i}.{j}" for layer, i, j in node_keys],
        dict(zip(zip(edge_begin.tolist(), edge_end.tolist()), range(len(edge_end)))),
        [keys[index] for index in edge_element.tolist()])
    for value in vars(found).values():
        if isinstance(value, numpy.ndarray):
            value.flags.writeable = False
    return found


class Grid:
    """Nodes on columns xs and levels ys in both layers, with the cell's fixed
    shapes: boxes by net and layer, and the diffusion that poly keeps clear of."""

    def __init__(self, template, xs, ys, width, fixed, diffusion, terminals, landings,
                 refuse=False):
        self.template = template
        r = template.rules
        self.xs, self.ys, self.width = list(xs), list(ys), width
        self.half = {METAL: r["M1.a"] // 2, POLY: r["Gat.a"] // 2}
        self.space = {layer: r[rule] for layer, rule in SPACING.items()}
        self.nets = sorted({net for net in fixed} | {t.net for t in terminals} | set(landings))
        self.bit = {net: 1 << index for index, net in enumerate(self.nets)}
        self.terminals = terminals
        extra = {}
        for terminal in terminals:
            for _, element in terminal.entries:
                if element is not None:
                    extra[element.key] = element
        self.landings = {}
        for net, spots in landings.items():
            for node, element in spots:
                extra[element.key] = element
                self.landings.setdefault(net, []).append((node, element))
        self._build_nodes(extra)
        self.strict = False
        self.diffusion = list(diffusion)
        self._forbid(diffusion)
        self.fixed = {net: {layer: list(boxes) for layer, boxes in layers.items()}
                      for net, layers in fixed.items()}
        for net, layers in fixed.items():
            self.claim(net, layers)
        self._moves()
        if refuse:
            self.reachable()
        self._conflicts()
        self._graphs()
        self.reset()

    def reset(self):
        self.count = numpy.zeros(len(self.keys), dtype=numpy.int64)
        self.history = numpy.zeros(len(self.keys))
        self.pressure = 1
        self.strict = False
        self.previous = {}
        self.kept_groups = {}

    # Elements
    def node(self, layer, i, j):
        return (layer, i, j)

    def number(self, node):
        """The number of a node of the grid, in the order of node_keys."""
        layer, i, j = node
        return ((layer == POLY) * len(self.xs) + i) * len(self.ys) + j

    def _build_nodes(self, extra):
        """Boxes by layer of every node, segment and poly contact, then of the
        elements of terminals and landings, each layer's in the order of its owners."""
        t = self.template
        r = t.rules
        cont = r["Cnt.a"] // 2
        pad = cont + r["Cnt.d"]
        cap = cont + r["M1.c1"]
        nx, ny = len(self.xs), len(self.ys)
        shared = self.lattice = lattice(nx, ny)
        block = shared.block
        self.contact_start = 2 * block
        self.keys = list(shared.keys) + list(extra)
        self.position = dict(shared.position)
        self.position.update((key, index) for index, key in enumerate(extra, len(shared.keys)))
        if len(self.position) != len(self.keys):
            raise ValueError("the grid has two elements of one key")
        self.mask = numpy.zeros(len(self.keys), dtype=numpy.int64)
        self.forbidden = numpy.zeros(len(self.keys), dtype=bool)

        xs = numpy.asarray(self.xs, dtype=numpy.int64)
        ys = numpy.asarray(self.ys, dtype=numpy.int64)
        kind, at_x, at_y = shared.kind, shared.at_x, shared.at_y
        x0, y0 = xs[at_x], ys[at_y]
        x1 = numpy.where(kind == 1, xs[numpy.minimum(at_x + 1, nx - 1)], x0)
        y1 = numpy.where(kind == 2, ys[numpy.minimum(at_y + 1, ny - 1)], y0)
        cx, cy = numpy.repeat(xs, ny), numpy.tile(ys, nx)
        regular = numpy.arange(block)
        contacts = numpy.arange(nx * ny) + 2 * block
        found = {
            METAL: [(regular, self._boxes(x0, y0, x1, y1, self.half[METAL], self.half[METAL])),
                    (contacts, self._boxes(cx, cy, cx, cy, cont, cap))],
            POLY: [(regular + block, self._boxes(x0, y0, x1, y1, self.half[POLY], self.half[POLY])),
                   (contacts, self._boxes(cx, cy, cx, cy, pad, pad))],
            CONT: [(contacts, self._boxes(cx, cy, cx, cy, cont, cont))]}
        owners, boxes = {layer: [] for layer in LAYERS}, {layer: [] for layer in LAYERS}
        for index, element in enumerate(extra.values(), len(shared.keys)):
            for layer, kept in element.boxes.items():
                owners[layer] += [index] * len(kept)
                boxes[layer] += kept
        for layer in LAYERS:
            found[layer].append((numpy.asarray(owners[layer], dtype=numpy.int64),
                                 numpy.asarray(boxes[layer], dtype=numpy.int64).reshape(-1, 4)))
        self.boxes = {layer: (numpy.concatenate([owners for owners, _ in parts]),
                              numpy.concatenate([boxes for _, boxes in parts]))
                      for layer, parts in found.items()}
        self.extra_boxes = {layer: parts[-1] for layer, parts in found.items()}
        self.contact_number = contacts.reshape(nx, ny)
        self.families = {METAL: [(0, self.half[METAL], self.half[METAL]), (None, cont, cap)],
                         POLY: [(block, self.half[POLY], self.half[POLY]), (None, pad, pad)],
                         CONT: [(None, cont, cont)]}
        self.elements = Elements(self, extra)

    @staticmethod
    def _boxes(x0, y0, x1, y1, across, along):
        return numpy.stack([x0 - across, y0 - along, x1 + across, y1 + along], axis=1)

    def element(self, index):
        """The element of a node, segment or poly contact, from the grid's arrays."""
        ny = len(self.ys)
        block = self.contact_start // 2
        if index >= self.contact_start:
            i, j = divmod(index - self.contact_start, ny)
            layers, nodes = (CONT, POLY, METAL), ((METAL, i, j), (POLY, i, j))
        else:
            layer = METAL if index < block else POLY
            shared = self.lattice
            kind, i, j = (int(values[index % block]) for values in (shared.kind, shared.at_x, shared.at_y))
            layers = (layer,)
            ends = {0: (), 1: ((layer, i + 1, j),), 2: ((layer, i, j + 1),)}
            nodes = ((layer, i, j),) + ends[kind]
        boxes = {}
        for layer in layers:
            owners, kept = self.boxes[layer]
            low, high = numpy.searchsorted(owners, [index, index + 1])
            boxes[layer] = [tuple(box) for box in kept[low:high].tolist()]
        return Element(self.keys[index], boxes, nodes)

    def _conflicts(self):
        """The conflict table of the elements that some net may use. An element that
        is forbidden or taken by two nets' fixed shapes is in no route, so no count of
        it is ever read."""
        taken = numpy.zeros(len(self.keys), dtype=numpy.int64)
        for bit in self.bit.values():
            taken += (self.mask & bit) != 0
        self.open = ~self.forbidden & (taken <= 1)
        layers = [(owners[self.open[owners]], boxes[self.open[owners]], self.space[layer])
                  for layer, (owners, boxes) in self.boxes.items()]
        self.conflict_starts, self.conflict_members = conflicts(layers, len(self.keys))
        self.conflict_bits = bit_rows(self.conflict_starts, self.conflict_members)

    def _forbid(self, diffusion):
        """Poly keeps Gat.d from diffusion, and every layer keeps half its spacing
        from the cell's sides. Poly ends keep half of Gat.b from its top and bottom."""
        t = self.template
        r = t.rules
        owners, boxes = self.boxes[POLY]
        if len(boxes):
            self.forbidden[self.near({POLY: diffusion}, r["Gat.d"])] = True
            margin = r["Gat.b"] // 2
            outside = ((boxes[:, 0] < margin) | (boxes[:, 2] > self.width - margin)
                       | (boxes[:, 1] < margin) | (boxes[:, 3] > t.height - margin))
            self.forbidden[owners[outside]] = True
        owners, boxes = self.boxes[METAL]
        if len(boxes):
            margin = r["M1.b"] // 2
            outside = (boxes[:, 0] < margin) | (boxes[:, 2] > self.width - margin)
            self.forbidden[owners[outside]] = True

    def near(self, layers, space=None):
        """Indices of the elements that these boxes come too near, within each layer's
        spacing or within space where it is given, as too_near finds them. The nodes,
        segments and poly contacts near a box lie in a range of columns and levels,
        found by bisection, and only the elements of terminals and landings are tested
        box by box."""
        found = []
        for layer, boxes in layers.items():
            boxes = numpy.asarray(boxes, dtype=numpy.int64).reshape(-1, 4)
            if not len(boxes) or layer not in self.boxes:
                continue
            apart = self.space[layer] if space is None else space
            for first, half_x, half_y in self.families[layer]:
                for box in boxes.tolist():
                    found += self._in_reach(first, half_x, half_y, box, apart)
            owners, candidates = self.extra_boxes[layer]
            if len(candidates):
                found.append(owners[too_near(candidates, boxes, apart)])
        hit = numpy.zeros(len(self.keys), dtype=bool)
        if found:
            hit[numpy.concatenate(found)] = True
        return numpy.flatnonzero(hit)

    def _in_reach(self, first, half_x, half_y, box, apart):
        """The elements of one family that a box comes within apart of. A family is the
        nodes and segments of a layer, first the number of its first element, or the
        poly contacts where first is None. A segment right of column i reaches from
        column i to i + 1, and one upward from level j to j + 1."""
        left, bottom, right, top = box
        low_x = bisect.bisect_right(self.xs, left - apart - half_x)
        high_x = bisect.bisect_left(self.xs, right + apart + half_x)
        low_y = bisect.bisect_right(self.ys, bottom - apart - half_y)
        high_y = bisect.bisect_left(self.ys, top + apart + half_y)
        if first is None:
            return [self.contact_number[low_x:high_x, low_y:high_y].reshape(-1)]
        place = self.lattice.place
        found = [place[0, low_x:high_x, low_y:high_y].reshape(-1),
                 place[1, max(low_x - 1, 0):high_x, low_y:high_y].reshape(-1),
                 place[2, low_x:high_x, max(low_y - 1, 0):high_y].reshape(-1)]
        return [part[part >= 0] + first for part in found]

    def neighbours(self, keys):
        """Indices of the elements that some net may use and that the boxes of these
        elements come too near, from the conflict table. Joining touching boxes of one
        width, as boxes_of does, changes nothing here, since a box too near a union is
        too near one of its parts."""
        return numpy.flatnonzero(self.claims([self.position[key] for key in keys]))

    def claims(self, indices):
        """Per element, whether some net may use it and the elements indices come too
        near it."""
        return rows_of(self.conflict_bits, indices)

    def claim(self, net, layers):
        """Mark every element that the fixed boxes of net come too near as taken by net."""
        self.mask[self.near(layers)] |= self.bit[net]

    def free(self, key, net):
        """Whether net may use an element: nothing fixed forbids it, and while strict,
        no other net's wiring comes near it."""
        index = self.position[key]
        if self.strict and self.count[index]:
            return False
        return not self.forbidden[index] and not (int(self.mask[index]) & ~self.bit[net])

    def penalty(self, key):
        """Extra cost of an element that other nets' wiring comes near now, growing
        with the history of such use."""
        index = self.position[key]
        return (self.history[index] + 1) * (1 + self.pressure * self.count[index]) - 1

    # Search
    def node_key(self, node):
        layer, i, j = node
        return f"n{layer[0]}.{i}.{j}"

    def _moves(self):
        """The moves between nodes as directed edges, each with its element and base
        cost, ordered by the node that it leaves.

        Every cost of the search is whole, so a tie-break that adds up to less than one
        over any path changes no choice between paths of unequal cost. Among equal ones
        it takes the vertical steps at the highest column and the horizontal steps at
        the highest level that it can. That gives one bend where a path could also run
        as a staircase of one-level jogs, each a notch that tidy must fill."""
        shared = self.lattice
        nx, ny = len(self.xs), len(self.ys)
        shape = (2, nx, ny)
        layer, i, j = numpy.indices(shape)
        xs, ys = numpy.asarray(self.xs), numpy.asarray(self.ys)
        gap_x = numpy.diff(xs)[:, None]
        gap_y = numpy.diff(ys)[None, :]
        layer_cost = numpy.asarray([COST[METAL], COST[POLY]])[:, None, None]
        bend = 0.5 / (2 * nx * ny * (2 * nx + ny))
        steps = numpy.zeros(shape + (5,))
        steps[:, :-1, :, 0] = gap_x * layer_cost + bend * (ny - j[:, :-1, :])
        steps[:, 1:, :, 1] = gap_x * layer_cost + bend * (ny - j[:, 1:, :])
        steps[:, :, :-1, 2] = gap_y * layer_cost + bend * 2 * (nx - i[:, :, :-1])
        steps[:, :, 1:, 3] = gap_y * layer_cost + bend * 2 * (nx - i[:, :, 1:])
        steps[:, :, :, 4] = CONTACT_COST
        self.node_element = shared.node_element
        self.edge_begin, self.edge_end = shared.edge_begin, shared.edge_end
        self.edge_element = shared.edge_element
        self.edge_step = steps.reshape(-1)[shared.kept]

        # names of the nodes and moves, by which a path is read back
        self.node_keys, self.node_number = shared.node_keys, shared.node_number
        self.node_names, self.move = shared.node_names, shared.move
        self.element_keys = shared.element_keys

    def allowed(self, net):
        """Per element, whether the fixed shapes leave it to net."""
        return ~self.forbidden & ((self.mask & ~numpy.int64(self.bit[net])) == 0)

    def reachable(self):
        """Refuse the grid, before its conflict table is built, where a terminal of some
        net, or every landing of a pin, has no path to the net's first terminal on what
        the fixed shapes leave to the net. A terminal's shape joins its entries, so each
        terminal is one more node joined to them, and a landing is only one spot. The
        first round of the wiring fails on such a grid in every order."""
        count = 2 * len(self.xs) * len(self.ys)
        by_net = {}
        for terminal in self.terminals:
            by_net.setdefault(terminal.net, []).append(terminal)
        for net, terminals in sorted(by_net.items()):
            allowed = self.allowed(net)
            kept = allowed[self.node_element]
            moves = allowed[self.edge_element] & kept[self.edge_begin] & kept[self.edge_end]
            begin, end = [self.edge_begin[moves]], [self.edge_end[moves]]
            for number, terminal in enumerate(terminals, count):
                entries = [self.number(node) for node, element in terminal.entries
                           if element is None or allowed[self.position[element.key]]]
                entries = [entry for entry in entries if kept[entry]]
                if not entries:
                    raise Unreachable(f"terminal {terminal.name} of {net} has no free entry")
                begin.append(numpy.full(len(entries), number))
                end.append(numpy.asarray(entries, dtype=numpy.int64))
            begin, end = numpy.concatenate(begin), numpy.concatenate(end)
            size = count + len(terminals)
            graph = coo_matrix((numpy.ones(len(begin), dtype=numpy.int8), (begin, end)),
                               shape=(size, size))
            _, label = connected_components(graph, directed=False)
            first = label[count]
            apart = [t.name for t, part in zip(terminals, label[count:].tolist()) if part != first]
            if apart:
                raise Unreachable(f"terminal {apart[0]} of {net} has no path to "
                                  f"{terminals[0].name} on the fixed shapes")
            if net in self.landings:
                spots = [self.number(node) for node, element in self.landings[net]
                         if allowed[self.position[element.key]]]
                spots = numpy.asarray([spot for spot in spots if kept[spot]], dtype=numpy.int64)
                if not (label[spots] == first).any():
                    raise Unreachable(f"no landing of pin {net} has a path to its terminals "
                                      f"on the fixed shapes")

    def _graphs(self):
        """For each net, the graph of the nodes and moves that its fixed shapes leave it,
        as CSR over its own numbering of those nodes. Its last node has an edge to every
        node, by which a search starts from its sources. The search runs on this smaller
        graph, as the time of a search grows with the nodes of its graph."""
        self.graphs = {}
        for net in self.nets:
            allowed = self.allowed(net)
            kept = allowed[self.node_element]
            nodes = numpy.flatnonzero(kept)
            local = numpy.full(len(self.node_keys), -1, dtype=numpy.int64)
            local[nodes] = numpy.arange(len(nodes))
            edges = numpy.flatnonzero(allowed[self.edge_element] & kept[self.edge_begin]
                                      & kept[self.edge_end])
            count = len(nodes)
            pointers = numpy.zeros(count + 2, dtype=numpy.int32)
            pointers[1:count + 1] = numpy.cumsum(numpy.bincount(local[self.edge_begin[edges]],
                                                                minlength=count))
            pointers[count + 1] = pointers[count] + count
            ends = numpy.concatenate([local[self.edge_end[edges]],
                                      numpy.arange(count)]).astype(numpy.int32)
            graph = csr_matrix((numpy.zeros(len(ends)), ends, pointers),
                               shape=(count + 1, count + 1))
            numbering = numpy.full(len(self.edge_element), -1, dtype=numpy.int64)
            numbering[edges] = numpy.arange(len(edges))
            self.graphs[net] = Search(nodes, local, numbering, self.edge_element[edges],
                                      self.node_element[self.edge_end[edges]],
                                      self.edge_step[edges], graph, allowed)

    def usable(self, net):
        """Per element, whether net may use it."""
        allowed = self.allowed(net)
        if self.strict:
            allowed &= self.count == 0
        return allowed

    def weights(self, net):
        """Per element whether net may use it now, and per edge of its graph the cost
        for net now: the base cost and the penalties of its element and of the node that
        it reaches, infinite where either is taken while strict. What the fixed shapes
        forbid is left out of the graph when the grid is built. The costs are written
        into the graph, so they hold until the next call for net."""
        search = self.graphs[net]
        # (history + 1) * (1 + pressure * count) - 1, in fewer steps and exact in whole numbers
        extra = self.count * float(self.pressure)
        extra *= self.history + 1
        extra += self.history
        extra *= CROWD_COST
        costs = search.graph.data[:len(search.step)]
        numpy.add(search.step, extra[search.element], out=costs)
        costs += extra[search.end_element]
        if not self.strict:
            return search.allowed, costs
        busy = self.count > 0
        costs[busy[search.element] | busy[search.end_element]] = numpy.inf
        return search.allowed & ~busy, costs

    def connect(self, net, sources, targets, weights=None, limit=numpy.inf):
        """The cheapest path for net from any source to any target. sources and targets
        map a node to the list of (cost, elements) by which it joins. Returns (target
        node, elements) or None. Equal costs go to the target that comes first. weights
        are those of net as weights() gives them now, found again where not given. The
        search stops at limit, which must be no less than the cost of some path to a
        target."""
        number = self.node_number
        try:
            starts = {number[node]: options for node, options in sources.items()}
            ends = {number[node]: options for node, options in targets.items()}
        except KeyError as error:
            raise WiringError(f"node {error.args[0]} is not on the grid") from None
        weights = self.weights(net) if weights is None else weights
        self._start(net, weights, {node: min(cost for cost, _ in options)
                                   for node, options in starts.items()}, True)
        found = self._search(net, starts, ends, limit)
        return None if found is None else (self.node_keys[found[0]], found[1])

    def _start(self, net, weights, spent, fresh):
        """Set the edges of net's graph to weights, where fresh, and the edges of its last
        node to the nodes spent with their start costs and one more, so that none weighs
        zero. A node that net may not use is left out of reach."""
        usable, costs = weights
        search = self.graphs[net]
        data = search.graph.data
        if fresh:
            if not numpy.shares_memory(costs, data):
                data[:len(costs)] = costs
            data[len(costs):] = numpy.inf
        starts = numpy.fromiter(spent, dtype=numpy.int64, count=len(spent))
        local = search.local[starts]
        kept = local >= 0
        kept[kept] = usable[self.node_element[starts[kept]]]
        data[len(costs) + local[kept]] = numpy.fromiter(spent.values(), dtype=float,
                                                        count=len(spent))[kept] + 1.0

    def _search(self, net, sources, targets, limit=numpy.inf):
        """connect() on node numbers, from the start costs that _start set. Returns
        (target, elements, nodes of the path) or None. The costs that it reached stay
        in reached, and the path's first node, target and edges in found."""
        search = self.graphs[net]
        count = len(search.nodes)
        self.reached = None
        data = search.graph.data
        if numpy.isinf(data[len(data) - count:]).all():
            return None
        # Under an infinite limit the search would also queue every node that an
        # infinite edge reaches, and then scan them all.
        distance, previous = dijkstra(search.graph, directed=True, indices=count,
                                      return_predecessors=True, limit=min(limit, REACH))

        # Nearest target and its path. A node outside the graph reads the last entry,
        # the start, which is set out of reach.
        distance[count] = numpy.inf
        ends = numpy.fromiter(targets, dtype=numpy.int64, count=len(targets))
        cost = distance[search.local[ends]]
        best = int(numpy.argmin(cost))
        if not numpy.isfinite(cost[best]):
            # A bound summed in another order may fall just short.
            return None if limit == numpy.inf else self._search(net, sources, targets)
        self.reached = (search, distance)
        nodes, move = search.node_list, self.move
        at = int(search.local[ends[best]])
        node = nodes[at]
        chain, edges = [], []
        while True:
            chain.append(node)
            before = int(previous[at])
            if before == count:
                break
            edges.append(move[nodes[before], node])
            at, node = before, nodes[before]
        path = [self.node_names[n] for n in chain] + [self.element_keys[e] for e in edges]
        path += min(sources[node], key=lambda option: option[0])[1]
        end = int(ends[best])
        self.found = (node, end, edges)
        return end, path, chain

    def _bound(self, net, groups, sources, spent, targets, weights):
        """The least cost now of the paths by which net's last route joined these
        groups, each where it still starts on the tree and ends on a target, which
        bounds a search for them now, or infinity."""
        usable, costs = weights
        least = numpy.inf
        for group in groups:
            if (net, group) not in self.previous:
                continue
            start, end, edges = self.previous[net, group]
            if start in sources and end in targets and usable[self.node_element[start]]:
                least = min(least, spent[start] + 1.0 + costs[self.graphs[net].edges[edges]].sum())
        # A margin keeps a cost summed in another order inside.
        return least * (1 + 1e-9) + 1 if numpy.isfinite(least) else numpy.inf

    def _groups(self, net, terminals, landing, usable):
        """Per terminal, and for the landing where landing is set, the nodes by which a
        route reaches it with their options and least costs. They change only while
        strict, so they are kept for each net otherwise."""
        kept = self.kept_groups.get((net, landing))
        if not self.strict and kept is not None and kept[0] is terminals:
            return kept[1]
        number = self.node_number

        def ways(entries):
            found = {}
            for node, element in entries:
                if element is None:
                    found.setdefault(number[node], []).append((0, []))
                elif usable[self.position[element.key]]:
                    found.setdefault(number[node], []).append((self._length(element), [element.key]))
            return found

        groups = [ways(t.entries) for t in terminals]
        if landing:
            spots = {}
            for node, element in self.landings.get(net, []):
                if usable[self.position[element.key]]:
                    spots.setdefault(number[node], []).append((0, [element.key]))
            groups.append(spots)
        groups = [(group, {n: min(c for c, _ in o) for n, o in group.items()}) for group in groups]
        if not self.strict:
            self.kept_groups[(net, landing)] = (terminals, groups)
        return groups

    def route(self, net, terminals, landing):
        """Every terminal of net joined into one tree, with a pin landing where landing
        is set. Returns the list of element keys, or None."""
        if not terminals:
            return []
        weights = self.weights(net)
        groups = self._groups(net, terminals, landing, weights[0])
        if any(not group for group, _ in groups):
            return None

        used = []
        tree, spent = dict(groups[0][0]), dict(groups[0][1])
        self._start(net, weights, spent, True)
        waiting = [group for group, _ in groups[1:]]
        costs = [least for _, least in groups[1:]]
        numbers = list(range(1, len(groups)))
        limit = numpy.inf
        while waiting:
            targets = {}
            for index, group in enumerate(waiting):
                for node, options in group.items():
                    targets.setdefault(node, []).append((index, options))
            limit = min(limit, self._bound(net, numbers, tree, spent, targets, weights))
            found = self._search(net, tree, targets, limit)
            if found is None:
                return None
            node, path, joined = found
            index, options = min(targets[node], key=lambda item: min(c for c, _ in item[1]))
            self.previous[net, numbers[index]] = self.found
            _, extra = min(options, key=lambda option: option[0])
            used += path + extra
            added = {}
            for joint in joined:
                tree[joint] = JOINED
                added[joint] = 0
            # A terminal's other entries join through its own shape, and a landing's
            # other spots are only alternatives.
            if not (landing and waiting[index] is groups[-1][0]):
                for n, o in waiting[index].items():
                    if n not in tree:
                        tree[n] = o
                        added[n] = costs[index][n]
            tree[node] = JOINED
            added[node] = 0
            spent.update(added)
            self._start(net, weights, added, False)
            del waiting[index]
            del costs[index]
            del numbers[index]

            # The tree only grew, so the cost that reached a waiting target bounds the
            # next search. A margin keeps a cost summed in another order inside.
            search, distance = self.reached
            remaining = [n for group in waiting for n in group]
            nearest = distance[search.local[remaining]].min() if remaining else numpy.inf
            limit = nearest * (1 + 1e-9) + 1 if numpy.isfinite(nearest) else numpy.inf
        return used

    def _length(self, element):
        x0, y0, x1, y1 = next(iter(element.boxes.values()))[0]
        return max(x1 - x0, y1 - y0)

    def boxes_of(self, keys):
        layers = {}
        for key in keys:
            for layer, boxes in self.elements[key].boxes.items():
                layers.setdefault(layer, []).extend(boxes)
        return {layer: joined(boxes) for layer, boxes in layers.items()}


def joined(boxes):
    """Boxes with every run of boxes of one width that touch end to end made one, which
    covers the same area with fewer boxes."""
    found = []
    for across in (False, True):
        runs = {}
        for box in sorted(set(map(tuple, boxes))) if not across else found:
            x0, y0, x1, y1 = box
            key = (y0, y1) if not across else (x0, x1)
            runs.setdefault(key, []).append((x0, x1) if not across else (y0, y1))
        found = []
        for key, spans in runs.items():
            spans.sort()
            start, end = spans[0]
            for low, high in spans[1:]:
                if low <= end:
                    end = max(end, high)
                    continue
                found.append((start, key[0], end, key[1]) if not across else (key[0], start, key[1], end))
                start, end = low, high
            found.append((start, key[0], end, key[1]) if not across else (key[0], start, key[1], end))
    return found


def pieces(boxes):
    """Boxes joined by touch, as lists of tuples."""
    boxes = [tuple(box) for box in boxes]
    parent = list(range(len(boxes)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    if len(boxes) > 1:
        gap_x, gap_y = gaps(boxes, boxes)
        for a, b in numpy.argwhere(numpy.triu((gap_x <= 0) & (gap_y <= 0), 1)):
            parent[root(a)] = root(b)
    found = {}
    for index, box in enumerate(boxes):
        found.setdefault(root(index), []).append(box)
    return list(found.values())


def merged(boxes):
    """The union of boxes as polygons, each a list of corner points."""
    if not boxes:
        return []
    polygons = gdstk.boolean([gdstk.rectangle((b[0], b[1]), (b[2], b[3])) for b in boxes], [],
                             "or", precision=1)
    return [[(round(x), round(y)) for x, y in polygon.points] for polygon in polygons]


def signed_area(points):
    return sum(a[0] * b[1] - b[0] * a[1] for a, b in zip(points, points[1:] + points[:1])) // 2


def sides(points):
    """The edges of a polygon, sorted by the side on which it has no interior: "top"
    and "bottom" as (y, x0, x1), "left" and "right" as (x, y0, y1)."""
    found = {"top": [], "bottom": [], "left": [], "right": []}
    turn = 1 if signed_area(points) > 0 else -1
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        if y0 == y1 and x0 != x1:
            # The interior lies left of an edge that runs anticlockwise.
            found["bottom" if (x1 - x0) * turn > 0 else "top"].append((y0, min(x0, x1), max(x0, x1)))
        elif x0 == x1 and y0 != y1:
            found["right" if (y1 - y0) * turn > 0 else "left"].append((x0, min(y0, y1), max(y0, y1)))
    return found


def facing(boxes, space, inside):
    """Pairs of edges of one net's merged shapes that face each other across less
    than space, across empty room (a gap or a notch) or, where inside is set, across
    the shape itself (a neck under the least width)."""
    found = []
    edges = {"top": [], "bottom": [], "left": [], "right": []}
    polygons = merged(boxes)
    for polygon in polygons:
        for side, items in sides(polygon).items():
            edges[side] += items
    pairs = (("bottom", "top"), ("left", "right")) if inside else (("top", "bottom"), ("right", "left"))
    for low, high in pairs:
        for at, a0, a1 in edges[low]:
            for other, b0, b1 in edges[high]:
                if at < other < at + space and min(a1, b1) > max(a0, b0):
                    found.append((at, other))
    if not inside:
        # Corners of two pieces nearer than space, which no edge pair shows.
        for a, b in itertools.combinations(range(len(polygons)), 2):
            for x0, y0 in polygons[a]:
                for x1, y1 in polygons[b]:
                    if (x1 - x0) ** 2 + (y1 - y0) ** 2 < space ** 2:
                        found.append(((x0, y0), (x1, y1)))
    return found


def notches(boxes, space):
    return facing(boxes, space, False)


def necks(boxes, least):
    return facing(boxes, least, True)


def fills(boxes, space, least, grid):
    """A box on the grid for each notch or gap under space between edges of one
    net's shapes, across the gap and at least least wide along it."""
    found = []
    edges = {"top": [], "bottom": [], "left": [], "right": []}
    for polygon in merged(boxes):
        for side, items in sides(polygon).items():
            edges[side] += items
    for low, high, across in (("top", "bottom", False), ("right", "left", True)):
        for at, a0, a1 in edges[low]:
            for other, b0, b1 in edges[high]:
                start, end = max(a0, b0), min(a1, b1)
                if at < other < at + space and end > start:
                    if end - start < least:
                        middle = (start + end) // 2
                        start, end = middle - least // 2, middle - least // 2 + least
                    start, end = start // grid * grid, -(-end // grid) * grid
                    found.append((at, start, other, end) if across else (start, at, end, other))
    return found


def tidy(template, shapes, diffusion, width, limit):
    """Shapes with every notch and gap within a net filled and every Metal1 piece
    grown to M1.d, each only where it keeps spacing from the other nets, the cell's
    sides and, for poly, diffusion. Returns the new shapes, or None where a fix has
    no room or limit passes do not end them."""
    r = template.rules
    least = {METAL: r["M1.a"], POLY: r["Gat.a"]}
    smallest = r["M1.d"] * NM_PER_UM
    shapes = {net: {layer: [tuple(b) for b in boxes] for layer, boxes in layers.items()}
              for net, layers in shapes.items()}

    def clear(net, layer, box):
        others = [b for other, layers in shapes.items() if other != net
                  for b in layers.get(layer, [])]
        if too_near([box], others, r[SPACING[layer]]).any():
            return False
        margin = r[SPACING[layer]] // 2
        if box[0] < margin or box[2] > width - margin:
            return False
        if layer == POLY:
            return not too_near([box], diffusion, r["Gat.d"]).any() and \
                box[1] >= margin and box[3] <= template.height - margin
        return True

    for _ in range(limit):
        changed = False
        for net in sorted(shapes):
            for layer in (METAL, POLY):
                boxes = shapes[net].get(layer, [])
                for fill in fills(boxes, r[SPACING[layer]], least[layer], template.grid):
                    if not clear(net, layer, fill):
                        return None
                    boxes.append(fill)
                    changed = True
                    break
            for piece in merged(shapes[net].get(METAL, [])):
                if abs(signed_area(piece)) >= smallest:
                    continue
                x0, y0 = min(p[0] for p in piece), min(p[1] for p in piece)
                x1, y1 = max(p[0] for p in piece), max(p[1] for p in piece)
                grow_y = -(-(smallest - abs(signed_area(piece))) // (x1 - x0))
                grow_x = -(-(smallest - abs(signed_area(piece))) // (y1 - y0))
                grow_y += -grow_y % template.grid
                grow_x += -grow_x % template.grid
                options = [(x0, y1, x1, y1 + grow_y), (x0, y0 - grow_y, x1, y0),
                           (x1, y0, x1 + grow_x, y1), (x0 - grow_x, y0, x0, y1)]
                box = next((b for b in options if clear(net, METAL, b)), None)
                if box is None:
                    return None
                shapes[net].setdefault(METAL, []).append(box)
                changed = True
        if not changed:
            return shapes
    return None


def areas(boxes):
    """Area of each merged piece, in nm squared."""
    return [abs(signed_area(polygon)) for polygon in merged(boxes)]


def faults(template, shapes):
    """What the deck would find in a net's own shapes or in the contacts of all nets:
    notches and gaps within one net, contacts too near, and Metal1 under its least
    area."""
    r = template.rules
    found = []
    contacts = []
    # The rule table holds M1.d in um squared, which nm() took as um.
    least = r["M1.d"] * NM_PER_UM
    for net, layers in sorted(shapes.items()):
        for layer, boxes in sorted(layers.items()):
            if layer == CONT:
                contacts += [tuple(b) for b in boxes]
            elif layer in SPACING and notches(boxes, r[SPACING[layer]]):
                found.append(f"{net} {layer} notch")
            elif layer in WIDTH and necks(boxes, r[WIDTH[layer]]):
                found.append(f"{net} {layer} neck")
        if any(value < least for value in areas(layers.get(METAL, []))):
            found.append(f"{net} Metal1 piece under M1.d")
    unique = sorted(set(contacts))
    if len(unique) > 1:
        gap_x, gap_y = gaps(unique, unique)
        close = (gap_x < r["Cnt.b"]) & (gap_y < r["Cnt.b"])
        numpy.fill_diagonal(close, False)
        if close.any():
            found.append("contacts under Cnt.b")
    return found


def wire(grid, nets, pins, orders, rounds):
    """Route nets, a dict of net to terminals, by negotiated congestion: each round
    routes every net again, elements near another net's wiring grow dearer, and the
    first round in which no two nets come too near ends it. At most rounds rounds in
    each of at most orders orders of the nets. Returns the element keys by net of the
    first wiring with no fault, with the count of orders tried, or raises WiringError."""
    names = sorted(nets, key=lambda n: (-len(nets[n]) - (n in pins), n))
    tried = 0
    for order in itertools.islice(itertools.permutations(names), orders):
        tried += 1
        routes = negotiate(grid, order, nets, pins, rounds)
        if routes is None:
            continue
        if finish(grid, routes) is not None:
            return routes, tried
    raise WiringError(f"no order of the first {tried} wires every net")


def polish(grid, order, nets, pins, routes, claims):
    """Each net routed once more by its shortest path around the others as they now
    lie, which takes out the detours that the negotiation left."""
    grid.strict = True
    grid.history[:] = 0
    for _ in range(POLISH_PASSES):
        for net in order:
            grid.count -= claims[net]
            keys = grid.route(net, nets[net], net in pins)
            if keys is not None:
                routes[net] = sorted(set(keys))
                claims[net] = grid.claims([grid.position[key] for key in routes[net]])
            grid.count += claims[net]
    grid.strict = False
    return routes


def finish(grid, routes):
    """Every net's shapes, fixed and routed, tidied, or None where faults remain."""
    shapes = {net: {layer: list(boxes) for layer, boxes in layers.items()}
              for net, layers in grid.fixed.items()}
    for net, keys in routes.items():
        for layer, boxes in grid.boxes_of(keys).items():
            shapes.setdefault(net, {}).setdefault(layer, []).extend(boxes)
    shapes = tidy(grid.template, shapes, grid.diffusion, grid.width, TIDY_PASSES)
    if shapes is None or faults(grid.template, shapes):
        return None
    return shapes


def negotiate(grid, order, nets, pins, rounds):
    """The element keys by net of the first round with no crowding, or None."""
    grid.reset()
    routes, claims, used = {}, {}, {}
    for _ in range(rounds):
        for net in order:
            if net in claims:
                grid.count -= claims[net]
            keys = grid.route(net, nets[net], net in pins)
            if keys is None:
                return None
            keys = sorted(set(keys))
            if keys != routes.get(net):
                routes[net] = keys
                used[net] = numpy.asarray([grid.position[key] for key in keys], dtype=numpy.int64)
                claims[net] = grid.claims(used[net])
            grid.count += claims[net]

        # Every element that a route uses is in its own claims, so it is crowded where
        # the count of claims on it passes one.
        crowded = [used[net][grid.count[used[net]] > 1] for net in routes]
        crowded = numpy.concatenate(crowded) if crowded else numpy.zeros(0, dtype=numpy.int64)
        if not len(crowded):
            return polish(grid, order, nets, pins, routes, claims)
        grid.history[crowded] += 1
        grid.pressure = grid.pressure * 3 // 2 + 1
    return None
