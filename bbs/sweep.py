import copy
import hashlib
import itertools
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from decimal import Decimal

import yaml

from bbs import bench, build, layout, liberty, logic, placement, sizing, views
from bbs.template import NM_PER_UM, ROOT

RATIOS = (1.25, 1.5, 1.75, 2.0)
SCALES = (0.5, 0.75, 1.0)
FINGERS = (1, 2)
COARSE = (Decimal(1), Decimal("0.75"), Decimal("0.5"))
STAGE_STEP = Decimal(20)         # nm of a group's greatest top width
# Levels at which an arrangement's top is searched on wiring alone where its widest
# candidate does not wire. Each is a placement search, which takes minutes where it finds
# no wiring, so they run side by side.
TOP_LEVELS = 8
INVERTERS = "inverters"
# A sweep whose own cost per candidate puts its limit past two hours on eight cores is
# cut at the stated count.
CUT_AFTER = 2 * 3600
CUT_CORES = 8
CUT = 200
LOOP = ROOT / "signoff" / "loop.toml"


class SweepError(RuntimeError):
    pass


@dataclass
class Candidate:
    ratio: float                 # None where no chain has more than one device
    scale: float                 # None where no stage has two chains of a kind
    level: dict                  # group -> share of its stages' widest tops, 0 to 1
    widths: dict                 # (stage, kind, chain, position) -> nm, all fingers
    delays: dict = field(default=None)   # figure -> ns, a figure as the bound names it
    sites: int = None            # of its own drawing
    fingers: dict = None         # stage -> finger count, one where None

    @property
    def total(self):
        return sum(self.widths.values())

    def worst(self, bound=None):
        """The greatest delay, or with a bound the greatest share of it."""
        if bound is None:
            return max(self.delays.values())
        return max(self.delays[figure] / bound[figure] for figure in bound)

    def key(self):
        return tuple(sorted(self.widths.items())), tuple(sorted((self.fingers or {}).items()))


def used(stages):
    """Whether a cell's sizing uses the taper ratio, where a chain has more than one
    device, and the scale, where a stage has more than one chain of a kind."""
    chains = [stage.chains(kind) for stage in stages for kind in placement.KINDS]
    return any(len(gates) > 1 for found in chains for gates in found), \
        any(len(found) > 1 for found in chains)


def pairs_of(stages):
    """The pairs of ratio and scale to walk, None for a parameter the cell does not use."""
    tapers, scales = used(stages)
    return list(itertools.product(RATIOS if tapers else (None,), SCALES if scales else (None,)))


def widest_pair(pairs):
    """The least ratio and the greatest scale of the pairs, which give every
    arrangement its widest candidate."""
    return (min((r for r, _ in pairs), key=lambda r: r or 1),
            max((s for _, s in pairs), key=lambda s: s or 1))


def widest_candidates(stages, template, folds):
    """The widest candidate of each arrangement, at level 1 of the widest pair."""
    ratio, scale = widest_pair(pairs_of(stages))
    return [at_level(stages, ratio, scale, Decimal(1), template, fingers) for fingers in folds]


def arrangements(stages):
    """Finger counts by stage, every combination of FINGERS, one finger first."""
    return [dict(zip([stage.output for stage in stages], counts))
            for counts in itertools.product(FINGERS, repeat=len(stages))]


def group_of(stage):
    """The level group of a stage. The inverters that logic.stages adds for inverted
    literals share one, and every other stage is a group of its own."""
    base = stage.output.removesuffix(logic.INVERTED)
    if stage.output.endswith(logic.INVERTED) and stage.inputs == (base,):
        return INVERTERS
    if stage.output == INVERTERS:
        raise SweepError(f"stage {INVERTERS} takes the name of the inverters' level group")
    return stage.output


def groups(stages):
    """The level groups in the order of the stage pass: the stages from the output back
    to the inputs, and the inverters last."""
    order = []
    for stage in reversed(stages):
        group = group_of(stage)
        if group != INVERTERS:
            order.append(group)
    if any(group_of(stage) == INVERTERS for stage in stages):
        order.append(INVERTERS)
    return order


def is_level(value):
    """Whether a value is a level, a Decimal or an integer from 0 to 1."""
    if isinstance(value, bool) or not isinstance(value, (Decimal, int)):
        return False
    return Decimal(value).is_finite() and 0 <= value <= 1


def levels_of(stages, level):
    """A level for each group, from a dict by group or from one level that every group
    shares."""
    names = groups(stages)
    if not isinstance(level, dict):
        level = dict.fromkeys(names, level)
    if sorted(level) != sorted(names):
        raise SweepError(f"levels are given for {sorted(level)}, and the groups are {sorted(names)}")
    for group, value in level.items():
        if not is_level(value):
            raise SweepError(f"the level {value!r} of group {group} is no number from 0 to 1")
    return {group: Decimal(level[group]) for group in names}


def shared(candidate):
    """The level that every group of a candidate shares."""
    values = set(candidate.level.values())
    if len(values) != 1:
        raise SweepError(f"the groups of the candidate have levels {candidate.level}, not one")
    return values.pop()


def widths(stages, ratio, scale, tops, template, fingers=None):
    """Every device's width in nm over all its fingers: each kind's longest chain of a
    stage tapers by ratio from that stage's top width, tops[stage][kind], the other
    chains are scaled by scale, and each finger's width is snapped to the grid and
    clamped to Act.a. None where a finger passes its row."""
    grid, least = template.grid, template.rules["Act.a"]
    most = {"nmos": template.nmos_max, "pmos": template.pmos_max}
    found = {}
    for stage in stages:
        count = (fingers or {}).get(stage.output, 1)
        for kind in ("nmos", "pmos"):
            chains = stage.chains(kind)
            main = sizing.longest(chains)
            for chain, gates in enumerate(chains):
                factor = Decimal(1) if chain == main else Decimal(str(scale or 1))
                for position in range(len(gates)):
                    width = Decimal(tops[stage.output][kind]) * factor * Decimal(str(ratio or 1)) ** position
                    width = max(sizing.snap(width, grid), least)
                    if width > most[kind]:
                        return None
                    found[(stage.output, kind, chain, position)] = width * count
    return found


def widest_tops(stages, ratio, template):
    """The greatest top widths of each stage, by stage and kind, at which every finger
    of its chains fits its row, from its longest chain of each kind."""
    most = {"nmos": template.nmos_max, "pmos": template.pmos_max}
    tops = {}
    for stage in stages:
        tops[stage.output] = {}
        for kind in placement.KINDS:
            length = max(len(gates) for gates in stage.chains(kind))
            tops[stage.output][kind] = Decimal(most[kind]) / Decimal(str(ratio or 1)) ** (length - 1)
    return tops


def at_level(stages, ratio, scale, level, template, fingers=None):
    """The candidate at a level for each group, or at one level that every group
    shares."""
    level = levels_of(stages, level)
    widest = widest_tops(stages, ratio, template)
    tops = {stage.output: {kind: top * level[group_of(stage)] for kind, top in widest[stage.output].items()}
            for stage in stages}
    found = widths(stages, ratio, scale, tops, template, fingers)
    if found is None:
        raise SweepError(f"the candidate at r = {ratio}, s = {scale} and levels {level} passes its row")
    return Candidate(ratio, scale, level, found, fingers=dict(fingers) if fingers else None)


def least_level(stages, ratio, template, group=None):
    """The level at which the smaller top width of a group reaches Act.a, or without a
    group the shared level at which the smallest top width of the cell does."""
    widest = widest_tops(stages, ratio, template)
    tops = [widest[stage.output][kind] for stage in stages if group is None or group_of(stage) == group
            for kind in placement.KINDS]
    if not tops:
        raise SweepError(f"the cell has no level group {group}")
    return Decimal(template.rules["Act.a"]) / min(tops)


def meets(candidate, bound):
    return all(candidate.delays[figure] <= bound[figure] for figure in bound)


def select(candidates, bound):
    """The candidate with the fewest sites that meets the bound, then the least total
    width, then the least worst delay, or None."""
    best = None
    for candidate in candidates:
        if candidate.delays is None or not meets(candidate, bound):
            continue
        if best is None or select_key(candidate) < select_key(best):
            best = candidate
    return best


def select_key(candidate):
    return (candidate.sites or 0, candidate.total, candidate.worst())


def fastest(candidates, bound=None):
    """The candidate of the least worst delay, or with a bound of the least worst share
    of it. Ties keep the first."""
    best = None
    for candidate in candidates:
        if candidate.delays is not None and (best is None or candidate.worst(bound) < best.worst(bound)):
            best = candidate
    return best


class Budget:
    """Evaluations by count, the widest candidates of the arrangements apart from the
    limit, which None leaves open. Identical widths are evaluated once."""

    def __init__(self, evaluate, limit):
        self.evaluate, self.limit = evaluate, limit
        self.count = 0
        self.widest = 0
        self.known = {}
        self.reached = False

    @property
    def spent(self):
        """Whether the limit is reached, or a candidate was left out by it."""
        return self.reached or (self.limit is not None and self.count >= self.limit)

    def run(self, candidates, widest=False):
        """Delays of each candidate, in batches that evaluate may run side by side. A
        candidate past the limit keeps no delays, and widest candidates pass it."""
        fresh = []
        for candidate in candidates:
            key = candidate.key()
            if key not in self.known and key not in [k for k, _ in fresh]:
                if not widest and self.limit is not None and self.count + len(fresh) >= self.limit:
                    self.reached = True
                    continue
                fresh.append((key, candidate))
        if fresh:
            results = list(self.evaluate([candidate for _, candidate in fresh]))
            if len(results) != len(fresh):
                raise SweepError(f"the evaluator gave {len(results)} results for {len(fresh)} candidates")
            if widest:
                self.widest += len(fresh)
            else:
                self.count += len(fresh)
            for (key, candidate), delays in zip(fresh, results):
                self.known[key] = (delays, candidate.sites)
        for candidate in candidates:
            candidate.delays, candidate.sites = self.known.get(candidate.key(), (None, None))
        return candidates


def no_ceiling(fingers, widest_at):
    return Decimal(1)


def bisections(span, step):
    """Halvings of span until it is no more than step."""
    count = 0
    while span > step:
        span /= 2
        count += 1
    return count


def coarse_count(stages, pairs):
    """The most evaluations of one arrangement's coarse walk: every pair at every coarse
    level but its widest candidate, which is counted apart, and the speed pass."""
    passes = len(groups(stages)) * (len(COARSE) - 1) if len(groups(stages)) > 1 else 0
    return len(pairs) * len(COARSE) - 1 + passes


def fine_count(stages, pairs, template):
    """The most evaluations of one arrangement's fine walk after its coarse walk: for
    each pair its least level and the bisection to a grid step of its widest top, and
    for each group of several its least level and the bisection to STAGE_STEP."""
    grid = Decimal(template.grid)
    count = 0
    for ratio, _ in pairs:
        widest = widest_tops(stages, ratio, template)
        top = max(max(tops.values()) for tops in widest.values())
        count += 1 + bisections((1 - least_level(stages, ratio, template)) * top, grid)
    if len(groups(stages)) > 1:
        for group in groups(stages):
            ratio = min(r or 1 for r, _ in pairs)
            widest = widest_tops(stages, ratio, template)
            greatest = max(widest[stage.output][kind] for stage in stages if group_of(stage) == group
                           for kind in placement.KINDS)
            count += 1 + bisections((1 - least_level(stages, ratio, template, group)) * greatest, STAGE_STEP)
    return count


def limit_of(stages, pairs, template, arrangements, fine):
    """The cell's limit of evaluations: the widest candidate and the coarse walk of
    every arrangement, and the fine walks of fine of them."""
    return arrangements * (1 + coarse_count(stages, pairs)) + fine * fine_count(stages, pairs, template)


def gates_of(stage):
    return {gate for kind in placement.KINDS for chain in stage.chains(kind) for gate in chain}


def upstream(stages, output):
    """The stages whose output reaches output through the gates, with it."""
    by_output = {stage.output: stage for stage in stages}
    found, todo = set(), [output]
    while todo:
        name = todo.pop()
        if name in by_output and name not in found:
            found.add(name)
            todo += sorted(gates_of(by_output[name]))
    return found


def arc_stages(stages, pin, output):
    """The stages on every path from an input pin to an output."""
    return {name for name in upstream(stages, output) if pin in upstream_pins(stages, name)}


def upstream_pins(stages, output):
    """The input pins that reach output."""
    by_output = {stage.output: stage for stage in stages}
    return {name for inner in upstream(stages, output) for name in gates_of(by_output[inner])
            if name not in by_output}


def worst_arc(stages, candidate, bound, labels):
    """The stages of a candidate's worst arc: those on every path from the input of
    the bench case that gives its greatest share of the bound to that case's output.
    labels gives each figure's worst case as the bench labels it."""
    figure = max(bound, key=lambda name: (candidate.delays[name] / bound[name], name))
    label = (labels or {}).get(figure)
    if not isinstance(label, str) or " -> " not in label:
        raise SweepError(f"the worst case of {figure} is {label!r}, not a bench case's label")
    pin, rest = label.split(" -> ", 1)
    output = rest.split(",", 1)[0]
    found = arc_stages(stages, pin.strip(), output.strip())
    if not found:
        raise SweepError(f"no stage lies on the arc {label!r}")
    return found


def stated_cut(limit, seconds, cores=CUT_CORES, longest=CUT_AFTER, count=CUT):
    """The stated count that cuts a sweep whose limit of evaluations, at seconds of one
    worker each, takes it past longest seconds on cores, else None."""
    for name, value in (("limit", limit), ("seconds", seconds)):
        if isinstance(value, bool) or not isinstance(value, (int, float, Decimal)) or not value > 0:
            raise SweepError(f"the sweep's {name} is {value!r}, not a positive number")
    return count if limit * seconds / cores > longest else None


def folded_first(folds, indices, stages_of_arc):
    """indices reordered so that the arrangements that fold more of the stages of the
    worst arc come first, the order kept among equals."""
    return sorted(indices, key=lambda index: -sum(folds[index].get(name, 1) > 1 for name in stages_of_arc))


def walk(stages, template, bound, evaluate, limit=None, pairs=None, folds=None, ceiling=no_ceiling,
         arc=None, cut=None):
    """The smallest candidate that meets the bound in every figure. Returns (chosen,
    status, counts, every candidate seen). status is meets_bound, search_incomplete
    where some arrangement stopped short of its walk, or misses_bound where every
    arrangement was walked and none met it. Where none met it, chosen is the fastest
    candidate. counts holds the evaluations apart from the widest candidates, the
    widest candidates, the arrangements walked, those that had the fine walk, and
    those that stopped short with what stopped them.

    Every arrangement gets its coarse walk, in order of the site count of its widest
    candidate, and while none has met the bound those that fold more stages of the
    worst arc of the fastest candidate so far come first. arc(candidate) gives those
    stages. Then, in order of their best passing candidate, each arrangement that met
    the bound gets its fine walk where the fewest sites of its own candidates is no
    more than the sites of the best passing candidate so far. limit is a stated count
    that cuts the walk. cut(limit) is asked after the first coarse or fine walk that
    evaluated a candidate, with the cell's own limit for every coarse walk and one fine
    walk, and may give such a count. ceiling(fingers, widest_at) gives the highest shared level
    at which an arrangement can be drawn, where widest_at(level) is its widest
    candidate at that level. An arrangement whose ceiling is 0 stops short."""
    pairs = list(pairs or pairs_of(stages))
    folds = list(folds or arrangements(stages))
    budget = Budget(evaluate, limit)
    seen = []

    # The widest candidate of each arrangement, for its site count.
    def widest_of(fingers):
        return lambda level: at_level(stages, ratio, scale, level, template, fingers)

    ratio, scale = widest_pair(pairs)
    widest = budget.run([widest_of(fingers)(Decimal(1)) for fingers in folds], widest=True)
    seen += widest
    asked = cut is None

    # The first walk that evaluates measures the cost of a candidate.
    def ask():
        nonlocal asked
        if not asked and budget.count:
            asked = True
            stated = cut(limit_of(stages, pairs, template, len(folds), 1))
            if stated is not None:
                budget.limit = stated if budget.limit is None else min(budget.limit, stated)

    # Coarse walks
    remaining = sorted(range(len(folds)), key=lambda i: (widest[i].sites is None, widest[i].sites or 0,
                                                         sum(folds[i].values()), i))
    walked = 0
    stopped = []
    coarse = {}
    while remaining:
        if arc is not None and not any(select(found, bound) for found in coarse.values()):
            leading = fastest(seen, bound)
            if leading is not None:
                remaining = folded_first(folds, remaining, arc(leading))
        index = remaining.pop(0)
        fingers = folds[index]
        if budget.spent:
            stopped.append((fingers, "limit"))
            continue
        # The ceiling is asked only of the arrangements walked, as finding one below 1
        # takes several placement searches.
        highest = ceiling(dict(fingers), widest_of(fingers))
        if not is_level(highest):
            raise SweepError(f"the ceiling {highest!r} of the arrangement {fingers} is no level from 0 to 1")
        highest = Decimal(highest)
        walked += 1
        if highest == 0:
            stopped.append((fingers, "no wiring"))
            continue
        if highest != 1:
            seen += budget.run([widest_of(fingers)(highest)], widest=True)
        found = coarse_walk(stages, template, bound, budget, pairs, fingers, highest)
        seen += found
        coarse[index] = found
        if budget.reached:
            stopped.append((fingers, "limit"))
        ask()

    # Fine walks
    def best_key(index):
        return select_key(select(coarse[index], bound))

    met = sorted((index for index in coarse if select(coarse[index], bound) is not None), key=best_key)
    fine = 0
    for index in met:
        fingers = folds[index]
        best = select(seen, bound)
        own = [candidate.sites for candidate in seen if candidate.delays is not None
               and arrangement_of(candidate) == tuple(sorted(fingers.items())) and candidate.sites is not None]
        if best is not None and best.sites is not None and own and min(own) > best.sites:
            continue
        if budget.spent:
            if (fingers, "limit") not in stopped:
                stopped.append((fingers, "limit"))
            continue
        fine += 1
        seen += fine_walk(stages, template, bound, budget, pairs, fingers, coarse[index])
        if budget.reached and (fingers, "limit") not in stopped:
            stopped.append((fingers, "limit"))
        ask()

    if budget.count > len(folds) * coarse_count(stages, pairs) + fine * fine_count(stages, pairs, template):
        raise SweepError(f"the walk took {budget.count} evaluations, past its own limit for {fine} fine walks")
    counts = {"evaluations": budget.count, "widest": budget.widest, "arrangements": walked, "fine": fine,
              "left_out": [{"fingers": dict(fingers), "stopped_by": why} for fingers, why in stopped]}
    chosen = select(seen, bound)
    if stopped:
        return chosen or fastest(seen, bound), "search_incomplete", counts, seen
    if chosen is None:
        return fastest(seen, bound), "misses_bound", counts, seen
    return chosen, "meets_bound", counts, seen


def coarse_walk(stages, template, bound, budget, pairs, fingers, ceiling=Decimal(1)):
    """The candidates of one arrangement's coarse walk: each pair at one shared level,
    at coarse levels under the ceiling from the widest down until one meets the bound,
    so that a delay with its minimum inside the range is not missed, and the speed pass
    where no pair meets it."""
    seen = []
    passing = set()
    remaining = list(pairs)
    for coarse in COARSE:
        level = coarse * ceiling
        batch = budget.run([at_level(stages, r, s, level, template, fingers) for r, s in remaining])
        seen += batch
        for (r, s), candidate in zip(remaining, batch):
            if candidate.delays is not None and meets(candidate, bound):
                passing.add((r, s))
        remaining = [pair for pair in remaining if pair not in passing]
    if not passing:
        seen += speed_pass(stages, template, bound, budget, fastest(seen, bound), ceiling)
    return seen


def fine_walk(stages, template, bound, budget, pairs, fingers, coarse):
    """The candidates of one arrangement's fine walk after its coarse walk: the level
    of each passing pair bisected between a failing and a passing candidate, and then
    the stage pass for the best of them."""
    seen = []
    passing = {}
    for candidate in coarse:
        pair = (candidate.ratio, candidate.scale)
        if candidate.delays is not None and meets(candidate, bound) and pair not in passing \
                and len(set(candidate.level.values())) == 1:
            passing[pair] = candidate
    active = [passing[pair] for pair in pairs if pair in passing
              and shared(passing[pair]) > least_level(stages, pair[0], template)]
    lows = budget.run([at_level(stages, high.ratio, high.scale, least_level(stages, high.ratio, template),
                                template, fingers) for high in active])
    seen += lows
    brackets = []
    for high, low in zip(active, lows):
        if low.delays is not None and meets(low, bound):
            continue
        brackets.append([low, high])
    grid = Decimal(template.grid)
    while brackets:
        steps = []
        for low, high in brackets:
            widest_top = max(max(tops.values()) for tops in widest_tops(stages, high.ratio, template).values())
            if (shared(high) - shared(low)) * widest_top <= grid:
                continue
            middle = at_level(stages, high.ratio, high.scale, (shared(high) + shared(low)) / 2, template, fingers)
            steps.append((low, high, middle))
        if not steps:
            break
        results = budget.run([middle for _, _, middle in steps])
        seen += results
        brackets = []
        for (low, high, _), middle in zip(steps, results):
            if middle.delays is None:
                continue
            brackets.append([low, middle] if meets(middle, bound) else [middle, high])

    best = select(coarse + seen, bound)
    if len(groups(stages)) > 1 and best is not None:
        seen += stage_pass(stages, template, bound, budget, best)
    return seen


def speed_pass(stages, template, bound, budget, best, ceiling=Decimal(1)):
    """Where no pair meets the bound, the candidates of one pass that tries each group
    in turn at the other coarse levels with the others fixed, keeping whichever level
    has the least worst share of the bound, as a stage whose gates load the one before
    it less can make the cell faster."""
    seen = []
    if best is None or len(groups(stages)) < 2:
        return seen
    for group in groups(stages):
        if budget.reached:
            break
        trials = budget.run([at_level(stages, best.ratio, best.scale, {**best.level, group: coarse * ceiling},
                                      template, best.fingers)
                             for coarse in COARSE if coarse * ceiling != best.level[group]])
        seen += trials
        best = fastest([best] + trials, bound)
    return seen


def stage_pass(stages, template, bound, budget, best):
    """The candidates of one pass that lowers each group's level in turn, in the order
    of groups(), with the others fixed. A group takes its least level where that meets
    the bound, and otherwise bisects between it and its current level to STAGE_STEP of
    its greatest top width. A middle candidate that does not draw ends its group."""
    seen = []
    widest = widest_tops(stages, best.ratio, template)
    level = dict(best.level)
    for group in groups(stages):
        least = least_level(stages, best.ratio, template, group)
        if budget.reached or least >= level[group]:
            continue
        greatest = max(widest[stage.output][kind] for stage in stages if group_of(stage) == group
                       for kind in placement.KINDS)

        # Least level
        low = budget.run([at_level(stages, best.ratio, best.scale, {**level, group: least}, template,
                                   best.fingers)])[0]
        seen.append(low)
        if low.delays is not None and meets(low, bound):
            level[group] = least
            continue

        # Bisection
        bottom, top = least, level[group]
        while (top - bottom) * greatest > STAGE_STEP:
            middle = budget.run([at_level(stages, best.ratio, best.scale, {**level, group: (top + bottom) / 2},
                                          template, best.fingers)])[0]
            seen.append(middle)
            if middle.delays is None:
                break
            if meets(middle, bound):
                top = middle.level[group]
            else:
                bottom = middle.level[group]
        level[group] = top
    return seen


def record_devices(base, candidate):
    """The library record's devices with the candidate's widths and fingers."""
    found = []
    for device in base["devices"]:
        key = (device["stage"], device["type"], device["chain"], device["position"])
        if key not in candidate.widths:
            raise SweepError(f"{base['cell']}: the candidate has no width for {device['name']}")
        found.append(dict(device, fingers=(candidate.fingers or {}).get(device["stage"], 1),
                          width=float(Decimal(candidate.widths[key]) / NM_PER_UM)))
    if len(found) != len(candidate.widths):
        raise SweepError(f"{base['cell']}: the record and the candidate differ in their devices")
    return found


@dataclass
class Drawn:
    """A placement and wiring searched at one candidate's widths, which every candidate
    of its arrangement that is nowhere wider reuses without routing again."""
    widths: dict                 # (stage, kind, chain, position) -> nm, all fingers
    placement: dict
    wiring: dict
    sites: int
    at: str                      # the candidate it was searched at: widest, chosen or between
    searched: dict = None        # which placement wired, as the drawer's search gives it

    def holds(self, candidate):
        return candidate.widths.keys() == self.widths.keys() and \
            all(candidate.widths[key] <= width for key, width in self.widths.items())


def arrangement_of(candidate):
    return tuple(sorted((candidate.fingers or {}).items()))


def candidate_record(base, candidate, drawn=None):
    """The sizing record of a candidate: the library record with its widths, and the
    placement and wiring of drawn with the widths it was wired for. Without drawn the
    drawer searches afresh."""
    record = copy.deepcopy(base)
    record["devices"] = record_devices(base, candidate)
    record["sites"] = None
    for key in ("placement", "wiring", "searched"):
        record.pop(key, None)
    for device in record["devices"]:
        device.pop("wired", None)
    if drawn is None:
        record["variant"] = True
        return record
    record["variant"] = False
    record["placement"], record["wiring"] = dict(drawn.placement), dict(drawn.wiring)
    for device in record["devices"]:
        key = (device["stage"], device["type"], device["chain"], device["position"])
        device["wired"] = float(Decimal(drawn.widths[key]) / NM_PER_UM)
    return record


class Evaluator:
    """Draws, extracts and benches candidates, each in its own folder, side by side.
    figures maps each figure of the bound to its output, None for every output, and
    its corner. Each candidate is drawn on the drawing with the fewest sites among
    those searched at or above its widths in its arrangement."""

    def __init__(self, name, template, folder, inverter, workers, figures):
        self.name, self.template, self.folder = name, template, folder
        self.inverter, self.workers, self.figures = inverter, workers, figures
        self.cell = build.description(name)
        self.stages = logic.stages(self.cell)
        self.base = build.sizing_record(name)
        self.number = 0
        self.drawings = {}           # arrangement -> [Drawn], in the order searched
        self.tops = {}               # arrangement -> highest shared level that wires
        self.searches = 0
        self.evaluated = 0
        self.drawn = 0
        self.used = {}               # candidate key -> the Drawn it was simulated on
        self.unwired = 0
        self.tried = set()           # keys of the candidates searched, wired or not
        self.rows = []               # (folder, candidate, delays, sites) of every evaluation
        self.labels = {}             # candidate key -> the worst bench case of each figure
        self.seconds = []            # wall time of each drawn evaluation, one worker each
        self.projection = None

    def covering(self, candidate):
        """The fewest-site drawing that holds for the candidate, of equals the one wired
        for the least total width, as its poly and Metal1 load the cell the least, or
        None."""
        found = [drawn for drawn in self.drawings.get(arrangement_of(candidate), []) if drawn.holds(candidate)]
        return min(found, key=lambda drawn: (drawn.sites, sum(drawn.widths.values()))) if found else None

    # Searches
    def searched(self, candidate):
        record = candidate_record(self.base, candidate)
        try:
            drawing = build.draw_sized(self.cell, record, self.template)
        except layout.GivenError:
            raise
        except ValueError:
            return None
        return Drawn(dict(candidate.widths), drawing.choice["placement"], drawing.choice["wiring"],
                     drawing.sites, "", drawing.choice.get("searched"))

    def search(self, candidates, at):
        """A placement and wiring searched at each candidate's widths, side by side. The
        drawings found join their arrangements, and None stands for a search that
        found none."""
        labels = [at] * len(candidates) if isinstance(at, str) else list(at)
        fresh = [(candidate, label) for candidate, label in zip(candidates, labels)
                 if candidate.key() not in self.tried]
        self.tried |= {candidate.key() for candidate, _ in fresh}
        results = self.searched_side_by_side([candidate for candidate, _ in fresh])
        self.searches += len(fresh)
        print(f"bbs size {self.name}: {len(fresh)} searches, {sum(r is not None for r in results)} wired, "
              f"{self.searches} in all", file=sys.stderr, flush=True)
        for (candidate, label), drawn in zip(fresh, results):
            if drawn is not None:
                drawn.at = label
                self.drawings.setdefault(arrangement_of(candidate), []).append(drawn)
        return [self.covering(candidate) for candidate in candidates]

    def searched_side_by_side(self, candidates):
        with ProcessPoolExecutor(max_workers=max(1, min(self.workers, len(candidates)))) as pool:
            return list(pool.map(self.searched, candidates))

    def ceiling(self, fingers, widest_at):
        """The highest shared level of an arrangement whose widest candidate wires: 1
        where the widest wires, and otherwise the highest of TOP_LEVELS levels from 0 up,
        searched side by side on wiring alone, with no simulation. 0 where not even the
        least widths wire."""
        key = tuple(sorted(fingers.items()))
        if key in self.tops:
            return self.tops[key]
        if self.search([widest_at(Decimal(1))], "widest")[0] is not None:
            self.tops[key] = Decimal(1)
            return self.tops[key]
        levels = [Decimal(step) / TOP_LEVELS for step in range(TOP_LEVELS)]
        found = self.search([widest_at(level) for level in levels], "top")
        self.tops[key] = max((level for level, drawn in zip(levels, found) if drawn is not None),
                             default=Decimal(0))
        return self.tops[key]

    # Evaluation
    def draw(self, candidate, drawn, out):
        """The candidate's record on drawn, drawn under out without routing."""
        record = candidate_record(self.base, candidate, drawn)
        devices = placement.transistors(views.devices(self.cell, record))
        drawing = layout.reused(self.name, self.template, devices, build.ports(self.cell),
                                record["placement"], record["wiring"], build.frame_of(self.cell, record))
        record["sites"] = drawing.sites
        record["layout"] = build.layout_lines(drawing)
        build.write(self.cell, record, drawing, self.template, out)
        build.write_site(self.template, out)
        return record

    def one(self, candidate, drawn, out):
        """The candidate's delays by figure, or None where it has no drawing, its sites,
        the worst bench case of each figure and the seconds it took."""
        start = time.perf_counter()
        if out.exists():
            shutil.rmtree(out)
        if drawn is None:
            out.mkdir(parents=True)
            (out / "undrawn.txt").write_text("no drawing searched at or above these widths\n")
            return None, None, None, None
        self.draw(candidate, drawn, out)
        run = subprocess.run(["signoff", "extract", str(LOOP), self.name, "-D", f"candidate={out}",
                              "-D", f"cell={self.name}", "--to", str(out / "extracted"), "--out", str(out / "signoff")],
                             cwd=ROOT, capture_output=True, text=True)
        if run.returncode != 0:
            raise SweepError(f"{self.name}: signoff extract failed for the candidate in {out}:\n"
                             f"{run.stdout[-2000:]}{run.stderr[-2000:]}")
        delays, labels = {}, {}
        for corner in liberty.corners():
            figures = bench.run(self.name, corner, out / "bench" / corner, ROOT / "build" / "bench" / "kit",
                                self.inverter, netlists=out / "extracted")
            for figure, (output, at) in self.figures.items():
                if at == corner:
                    labels[figure], delays[figure] = bench.worst_case_to(figures, output)
        return delays, drawn.sites, labels, time.perf_counter() - start

    def __call__(self, candidates):
        """The delays of each candidate, each drawn and simulated in a process of its
        own, side by side."""
        drawings = [self.covering(candidate) for candidate in candidates]
        folders = []
        for _ in candidates:
            folders.append(self.folder / f"candidate{self.number}")
            self.number += 1
        with ProcessPoolExecutor(max_workers=self.workers) as pool:
            results = list(pool.map(self.one, candidates, drawings, folders))
        print(f"bbs size {self.name}: {len(candidates)} candidates, {self.number} in all",
              file=sys.stderr, flush=True)
        # A widest candidate whose search found no wiring is not simulated, and its
        # arrangement's top is found on wiring alone.
        self.unwired += sum(drawn is None for drawn in drawings)
        self.evaluated += sum(drawn is not None for drawn in drawings)
        self.drawn += sum(drawn is not None and delays is not None
                          for drawn, (delays, _, _, _) in zip(drawings, results))
        for candidate, drawn in zip(candidates, drawings):
            self.used[candidate.key()] = drawn
        for folder, candidate, (delays, sites, labels, seconds) in zip(folders, candidates, results):
            candidate.sites = sites
            self.rows.append((folder.name, candidate, delays, sites))
            if delays is not None:
                self.labels[candidate.key()] = labels
                self.seconds.append(seconds)
        return [delays for delays, _, _, _ in results]

    def cut(self, limit):
        """The stated count where the cell's limit at the measured cost of a candidate
        takes the sweep past CUT_AFTER on CUT_CORES, else None."""
        if not self.seconds:
            raise SweepError(f"{self.name}: no candidate was drawn and simulated to measure its cost")
        seconds = sum(self.seconds) / len(self.seconds)
        stated = stated_cut(limit, seconds)
        print(f"bbs size {self.name}: {seconds:.0f} s a candidate, {limit} evaluations at most, "
              f"{'cut at ' + str(stated) if stated else 'not cut'}", file=sys.stderr, flush=True)
        self.projection = {"limit": limit, "seconds_a_candidate": round(seconds), "cut": stated}
        return stated

    def write_table(self, path, figures):
        """Every evaluation of the run, one line each, with its delays in ps."""
        lines = ["\t".join(["folder", "fingers", "ratio", "scale", "levels", "sites", *figures])]
        for folder, candidate, delays, sites in self.rows:
            levels = " ".join(f"{group}={level:.4f}" for group, level in candidate.level.items())
            shown = [f"{delays[figure] * 1000:.1f}" if delays else "" for figure in figures]
            lines.append("\t".join([folder, fingers_text(candidate.fingers or {}), str(candidate.ratio),
                                    str(candidate.scale), levels, str(sites or ""), *shown]))
        path.write_text("\n".join(lines) + "\n")

    def prepare(self, template, folds):
        """The widest candidate of every arrangement searched side by side, so that the
        walk's ceilings need no search where the widest wires."""
        self.search(widest_candidates(self.stages, template, folds), "widest")

    def refine(self, chosen, seen):
        """Searches at the chosen candidate and at one level between it and its
        arrangement's top, and the candidates of that arrangement drawn again where
        another drawing now covers them. Returns the candidates simulated again."""
        top = self.tops.get(arrangement_of(chosen), Decimal(1))
        between = at_level(self.stages, chosen.ratio, chosen.scale,
                           {group: (level + top) / 2 for group, level in chosen.level.items()},
                           self.template, chosen.fingers)
        self.search([chosen, between], ["chosen", "between"])
        again = [candidate for candidate in seen if arrangement_of(candidate) == arrangement_of(chosen)
                 and candidate.delays is not None
                 and self.covering(candidate) is not self.used.get(candidate.key())]
        unique = list({candidate.key(): candidate for candidate in again}.values())
        if unique:
            for candidate, delays in zip(unique, self(unique)):
                for same in again:
                    if same.key() == candidate.key():
                        same.delays, same.sites = delays, candidate.sites
        return unique


def bounds_of(name):
    """The bound of a cell in ns by figure, and each figure's output and corner. A cell
    of one function has a figure per corner. A cell of several has one per output and
    corner, named "OUTPUT CORNER", as each function names the output that it bounds."""
    limits = yaml.safe_load((ROOT / "bench" / "bounds.yaml").read_text())["functions"]
    entries = [(function, entry) for function, entry in bench.references().items()
               if function != "composites" and name in entry["cells"]]
    if not entries:
        raise SweepError(f"{name} has no function in bench/references.yaml")
    inverters = {entry.get("bench_inverter", bench.BENCH_INVERTER) for _, entry in entries}
    if len(inverters) > 1:
        raise SweepError(f"the functions of {name} name different bench inverters")
    bound, figures = {}, {}
    for function, entry in entries:
        output = entry.get("output")
        if len(entries) > 1 and output is None:
            raise SweepError(f"{name} has several functions, and {function} names no output")
        for corner, value in limits[function]["bound_ps"].items():
            figure = corner if len(entries) == 1 else f"{output} {corner}"
            bound[figure] = value / 1000
            figures[figure] = (output if len(entries) > 1 else None, corner)
    return bound, figures, inverters.pop()


def figures_text(values, figures):
    """A record's line of figures in ps, nested by output where there are several."""
    def inner(items):
        return "{" + ", ".join(f"{corner}: {value * 1000:.1f}" for corner, value in items) + "}"
    outputs = []
    for output, _ in figures.values():
        if output not in outputs:
            outputs.append(output)
    if outputs == [None]:
        return inner((figures[f][1], values[f]) for f in figures)
    return "{" + ", ".join(f"{output}: " + inner((figures[f][1], values[f]) for f in figures
                                                 if figures[f][0] == output) for output in outputs) + "}"


def fingers_text(fingers):
    return "{" + ", ".join(f"{stage}: {count}" for stage, count in sorted(fingers.items())) + "}"


def gds_hash(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def sweep(name, template, folder, workers=None, one_finger=False):
    """Size one cell against the bound of its function and return the text of its
    new sizing record. one_finger walks only the arrangement of one finger in every
    stage."""
    bound, figures, inverter = bounds_of(name)
    evaluator = Evaluator(name, template, folder, inverter, workers or os.cpu_count(), figures)
    folds = arrangements(evaluator.stages)
    if one_finger:
        folds = [fingers for fingers in folds if set(fingers.values()) == {1}]
    evaluator.prepare(template, folds)
    chosen, status, counts, seen = walk(evaluator.stages, template, bound, evaluator, folds=folds,
                                        ceiling=evaluator.ceiling, cut=evaluator.cut,
                                        arc=lambda candidate: worst_arc(evaluator.stages, candidate, bound,
                                                                        evaluator.labels.get(candidate.key())))
    if chosen is None:
        raise SweepError(f"{name}: no candidate of the walk was drawn, see {folder}")

    # Drawings at the chosen candidate and one level between, and the walk's choice again.
    again = evaluator.refine(chosen, seen)
    chosen = select(seen, bound) or fastest(seen, bound)
    evaluator.write_table(folder / "candidates.tsv", figures)

    # The chosen candidate is drawn once more and passes the kit's DRC deck.
    final = folder / "chosen"
    if final.exists():
        shutil.rmtree(final)
    drawn = evaluator.covering(chosen)
    record = evaluator.draw(chosen, drawn, final)
    check = subprocess.run(["signoff", "run", str(LOOP), "--only", "drc", "-D", f"candidate={final}",
                            "-D", f"cell={name}", "--out", str(final / "signoff")],
                           cwd=ROOT, capture_output=True, text=True)
    if check.returncode != 0 or "SIGNOFF PARTIAL" not in check.stdout:
        raise SweepError(f"{name}: the chosen candidate fails DRC:\n{check.stdout[-3000:]}")
    bench_inverter = bench_inverter_widths(inverter)
    tapers, scales = used(evaluator.stages)
    tops = ", ".join(f"{{fingers: {fingers_text(dict(key))}, level: {level}}}"
                     for key, level in sorted(evaluator.tops.items()))
    lines = [f"# Generated by `bbs size {name}`, the sizing loop. Swept.",
             f"cell: {name}", "swept: true", f"status: {status}"]
    lines += [f"ratio: {chosen.ratio}"] if tapers else []
    lines += [f"scale: {chosen.scale}"] if scales else []
    lines += ["levels: {" + ", ".join(f"{group}: {level:.4f}" for group, level in chosen.level.items()) + "}",
              f"bench_inverter: {{name: {inverter}, nmos: {bench_inverter['nmos']}, "
              f"pmos: {bench_inverter['pmos']}}}",
              f"bound_ps: {figures_text(bound, figures)}",
              f"worst_ps: {figures_text(chosen.delays, figures)}",
              f"evaluations: {{walk: {counts['evaluations']}, widest: {counts['widest']}, "
              f"again: {len(again)}}}",
              f"drawn: {{evaluated: {evaluator.evaluated}, drawn: {evaluator.drawn}, "
              f"widest_without_wiring: {evaluator.unwired}}}",
              f"arrangements: {{walked: {counts['arrangements']}, offered: {len(folds)}, "
              f"of: {len(arrangements(evaluator.stages))}, fine: {counts['fine']}, "
              f"left_out: {len(counts['left_out'])}}}",
              "projection: " + ("{" + ", ".join(f"{key}: {value}" for key, value in evaluator.projection.items())
                                + "}" if evaluator.projection else "none"),
              f"tops: [{tops}]",
              "left_out: [" + ", ".join(f"{{fingers: {fingers_text(entry['fingers'])}, stopped_by: "
                                        f"{entry['stopped_by']}}}" for entry in counts["left_out"]) + "]",
              f"searches: {evaluator.searches}",
              f"searched_at: {drawn.at}",
              "searched: {" + ", ".join(f"{key}: {value}" for key, value in (drawn.searched or {}).items()) + "}",
              f"sites: {record['sites']}",
              f"gds_sha256: {gds_hash(final / 'gds' / f'{name}.gds')}", "devices:"]
    for device in record["devices"]:
        fields = ", ".join(f"{key}: {value}" for key, value in device.items())
        lines.append(f"  - {{{fields}}}")
    return "\n".join(lines + record["layout"]) + "\n"


def bench_inverter_widths(inverter):
    """The NMOS and PMOS widths in µm of the bench inverter's extracted netlist: ours
    from the library's extraction, the kit's from the bench's."""
    if inverter.startswith("sg13g2_"):
        path = ROOT / "build" / "bench" / "kit" / f"{inverter}.spice"
    else:
        path = liberty.EXTRACTED / f"{inverter}.spice"
    found = {}
    for (model, _, _), width in bench.transistors(path).items():
        kind = "nmos" if model == "sg13_lv_nmos" else "pmos"
        found[kind] = found.get(kind, 0) + width
    if set(found) != {"nmos", "pmos"}:
        raise SweepError(f"{liberty.shown(path)} is no inverter")
    return {kind: width / NM_PER_UM for kind, width in found.items()}
