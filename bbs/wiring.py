"""Metal1 and poly wiring of a placed cell on a grid over the whole cell. Every grid
node, segment, poly contact and pin landing is an element with its own boxes, and an
element is free for a net while none of its boxes comes within the kit's spacing of
another net's boxes."""

import heapq
import itertools
from dataclasses import dataclass, field

import gdstk
import numpy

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


class Grid:
    """Nodes on columns xs and levels ys in both layers, with the cell's fixed
    shapes: boxes by net and layer, and the diffusion that poly keeps clear of."""

    def __init__(self, template, xs, ys, width, fixed, diffusion, terminals, landings):
        self.template = template
        r = template.rules
        self.xs, self.ys, self.width = list(xs), list(ys), width
        self.half = {METAL: r["M1.a"] // 2, POLY: r["Gat.a"] // 2}
        self.space = {layer: r[rule] for layer, rule in SPACING.items()}
        self.nets = sorted({net for net in fixed} | {t.net for t in terminals} | set(landings))
        self.bit = {net: 1 << index for index, net in enumerate(self.nets)}
        self.elements = {}
        self.terminals = terminals
        self._build_nodes()
        for terminal in terminals:
            for _, element in terminal.entries:
                if element is not None:
                    self.elements[element.key] = element
        self.landings = {}
        for net, spots in landings.items():
            for node, element in spots:
                self.elements[element.key] = element
                self.landings.setdefault(net, []).append((node, element))
        self._index()
        self._adjacency()
        self.strict = False
        self.diffusion = list(diffusion)
        self._forbid(diffusion)
        self.fixed = {net: {layer: list(boxes) for layer, boxes in layers.items()}
                      for net, layers in fixed.items()}
        for net, layers in fixed.items():
            self.claim(net, layers)
        self.reset()

    def reset(self):
        self.count = numpy.zeros(len(self.keys), dtype=numpy.int64)
        self.history = numpy.zeros(len(self.keys))
        self.pressure = 1
        self.strict = False

    # Elements
    def node(self, layer, i, j):
        return (layer, i, j)

    def _box(self, layer, x0, y0, x1, y1):
        h = self.half[layer]
        return (min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)

    def _build_nodes(self):
        t = self.template
        r = t.rules
        cont = r["Cnt.a"] // 2
        pad = cont + r["Cnt.d"]
        cap = cont + r["M1.c1"]
        nx, ny = len(self.xs), len(self.ys)
        for layer in (METAL, POLY):
            for i in range(nx):
                for j in range(ny):
                    x, y = self.xs[i], self.ys[j]
                    self._add(Element(f"n{layer[0]}.{i}.{j}", {layer: [self._box(layer, x, y, x, y)]},
                                      ((layer, i, j),)))
                    if i + 1 < nx:
                        self._add(Element(f"h{layer[0]}.{i}.{j}",
                                          {layer: [self._box(layer, x, y, self.xs[i + 1], y)]},
                                          ((layer, i, j), (layer, i + 1, j))))
                    if j + 1 < ny:
                        self._add(Element(f"v{layer[0]}.{i}.{j}",
                                          {layer: [self._box(layer, x, y, x, self.ys[j + 1])]},
                                          ((layer, i, j), (layer, i, j + 1))))
        for i in range(nx):
            for j in range(ny):
                x, y = self.xs[i], self.ys[j]
                self._add(Element(f"c.{i}.{j}", {CONT: [(x - cont, y - cont, x + cont, y + cont)],
                                                 POLY: [(x - pad, y - pad, x + pad, y + pad)],
                                                 METAL: [(x - cont, y - cap, x + cont, y + cap)]},
                                  ((METAL, i, j), (POLY, i, j))))

    def _add(self, element):
        self.elements[element.key] = element

    def _index(self):
        self.keys = list(self.elements)
        self.position = {key: index for index, key in enumerate(self.keys)}
        self.mask = numpy.zeros(len(self.keys), dtype=numpy.int64)
        self.forbidden = numpy.zeros(len(self.keys), dtype=bool)
        self.boxes = {}
        for layer in LAYERS:
            owners, boxes = [], []
            for index, key in enumerate(self.keys):
                for box in self.elements[key].boxes.get(layer, []):
                    owners.append(index)
                    boxes.append(box)
            self.boxes[layer] = (numpy.asarray(owners, dtype=numpy.int64),
                                 numpy.asarray(boxes, dtype=numpy.int64).reshape(-1, 4))

    def _forbid(self, diffusion):
        """Poly keeps Gat.d from diffusion, and every layer keeps half its spacing
        from the cell's sides. Poly ends keep half of Gat.b from its top and bottom."""
        t = self.template
        r = t.rules
        owners, boxes = self.boxes[POLY]
        if len(boxes):
            near = too_near(boxes, diffusion, r["Gat.d"])
            self.forbidden[owners[near]] = True
            margin = r["Gat.b"] // 2
            outside = ((boxes[:, 0] < margin) | (boxes[:, 2] > self.width - margin)
                       | (boxes[:, 1] < margin) | (boxes[:, 3] > t.height - margin))
            self.forbidden[owners[outside]] = True
        owners, boxes = self.boxes[METAL]
        if len(boxes):
            margin = r["M1.b"] // 2
            outside = (boxes[:, 0] < margin) | (boxes[:, 2] > self.width - margin)
            self.forbidden[owners[outside]] = True

    def near(self, layers):
        """Indices of the elements that these boxes come too near."""
        found = []
        for layer, boxes in layers.items():
            if not boxes or layer not in self.boxes:
                continue
            owners, candidates = self.boxes[layer]
            if len(candidates):
                found.append(owners[too_near(candidates, boxes, self.space[layer])])
        if not found:
            return numpy.zeros(0, dtype=numpy.int64)
        return numpy.unique(numpy.concatenate(found))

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
    def moves(self, node):
        layer, i, j = node
        code = layer[0]
        if i + 1 < len(self.xs):
            yield f"h{code}.{i}.{j}", (layer, i + 1, j), self.xs[i + 1] - self.xs[i]
        if i > 0:
            yield f"h{code}.{i - 1}.{j}", (layer, i - 1, j), self.xs[i] - self.xs[i - 1]
        if j + 1 < len(self.ys):
            yield f"v{code}.{i}.{j}", (layer, i, j + 1), self.ys[j + 1] - self.ys[j]
        if j > 0:
            yield f"v{code}.{i}.{j - 1}", (layer, i, j - 1), self.ys[j] - self.ys[j - 1]
        other = POLY if layer == METAL else METAL
        yield f"c.{i}.{j}", (other, i, j), None

    def node_key(self, node):
        layer, i, j = node
        return f"n{layer[0]}.{i}.{j}"

    def _adjacency(self):
        """For each node, its moves as (element, next node, its element, base cost)."""
        self.node_index = {}
        for layer in (METAL, POLY):
            for i in range(len(self.xs)):
                for j in range(len(self.ys)):
                    node = (layer, i, j)
                    self.node_index[node] = self.position[self.node_key(node)]
        self.adjacent = {}
        for node in self.node_index:
            found = []
            for key, following, length in self.moves(node):
                step = CONTACT_COST if length is None else length * COST[node[0]]
                found.append((self.position[key], following, self.node_index[following], step))
            self.adjacent[node] = found

    def usable(self, net):
        """Per element, whether net may use it."""
        allowed = ~self.forbidden & ((self.mask & ~numpy.int64(self.bit[net])) == 0)
        if self.strict:
            allowed &= self.count == 0
        return allowed.tolist()

    def connect(self, net, sources, targets):
        """The cheapest path for net from any source to any target. sources and targets
        map a node to the list of (cost, elements) by which it joins. Returns (target
        node, elements) or None."""
        usable = self.usable(net)
        extra = (CROWD_COST * ((self.history + 1) * (1 + self.pressure * self.count) - 1)).tolist()
        cost, back, heap = {}, {}, []
        counter = itertools.count()
        for node, ways in sources.items():
            for spent, elements in ways:
                if spent < cost.get(node, float("inf")) and usable[self.node_index[node]]:
                    cost[node] = spent
                    back[node] = (None, elements)
                    heapq.heappush(heap, (spent, next(counter), node))
        while heap:
            spent, _, node = heapq.heappop(heap)
            if spent > cost[node]:
                continue
            if node in targets:
                path = []
                at = node
                while at is not None:
                    previous, elements = back[at]
                    path += elements + [self.node_key(at)]
                    at = previous
                return node, path
            for edge, following, target, step in self.adjacent[node]:
                if not usable[edge] or not usable[target]:
                    continue
                total = spent + step + extra[edge] + extra[target]
                if total < cost.get(following, float("inf")):
                    cost[following] = total
                    back[following] = (node, [self.keys[edge]])
                    heapq.heappush(heap, (total, next(counter), following))
        return None

    def route(self, net, terminals, landing):
        """Every terminal of net joined into one tree, with a pin landing where landing
        is set. Returns the list of element keys, or None."""
        if not terminals:
            return []

        def ways(entries):
            found = {}
            for node, element in entries:
                if element is None:
                    found.setdefault(node, []).append((0, []))
                elif self.free(element.key, net):
                    found.setdefault(node, []).append((self._length(element), [element.key]))
            return found

        groups = [ways(t.entries) for t in terminals]
        if landing:
            spots = {}
            for node, element in self.landings.get(net, []):
                if self.free(element.key, net):
                    spots.setdefault(node, []).append((0, [element.key]))
            groups.append(spots)
        if any(not group for group in groups):
            return None

        used = []
        tree = dict(groups[0])
        waiting = groups[1:]
        while waiting:
            targets = {}
            for index, group in enumerate(waiting):
                for node, options in group.items():
                    targets.setdefault(node, []).append((index, options))
            found = self.connect(net, tree, targets)
            if found is None:
                return None
            node, path = found
            index, options = min(targets[node], key=lambda item: min(c for c, _ in item[1]))
            _, extra = min(options, key=lambda option: option[0])
            used += path + extra
            for key in path:
                for joined in self.elements[key].nodes:
                    tree[joined] = [(0, [])]
            # A terminal's other entries join through its own shape, and a landing's
            # other spots are only alternatives.
            if landing and waiting[index] is groups[-1]:
                pass
            else:
                tree.update({n: o for n, o in waiting[index].items() if n not in tree})
            tree[node] = [(0, [])]
            del waiting[index]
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
            grid.count[claims[net]] -= 1
            keys = grid.route(net, nets[net], net in pins)
            if keys is not None:
                routes[net] = sorted(set(keys))
                claims[net] = grid.near(grid.boxes_of(routes[net]))
            grid.count[claims[net]] += 1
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
    routes, claims = {}, {}
    for _ in range(rounds):
        for net in order:
            if net in claims:
                grid.count[claims[net]] -= 1
            keys = grid.route(net, nets[net], net in pins)
            if keys is None:
                return None
            routes[net] = sorted(set(keys))
            claims[net] = grid.near(grid.boxes_of(routes[net]))
            grid.count[claims[net]] += 1
        crowded = []
        for net, keys in routes.items():
            own = numpy.zeros(len(grid.keys), dtype=numpy.int64)
            own[claims[net]] = 1
            used = numpy.asarray([grid.position[k] for k in keys], dtype=numpy.int64)
            crowded += list(used[(grid.count - own)[used] > 0])
        if not crowded:
            return polish(grid, order, nets, pins, routes, claims)
        grid.history[numpy.asarray(crowded)] += 1
        grid.pressure = grid.pressure * 3 // 2 + 1
    return None
