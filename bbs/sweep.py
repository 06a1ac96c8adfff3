import copy
import hashlib
import itertools
import os
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from decimal import Decimal

import yaml

from bbs import bench, build, layout, liberty, logic, placement, sizing, views
from bbs.template import NM_PER_UM, ROOT

RATIOS = (1.25, 1.5, 1.75, 2.0)
SCALES = (0.5, 0.75, 1.0)
FINGERS = (1, 2)
LIMIT = 200
COARSE = (Decimal(1), Decimal("0.75"), Decimal("0.5"))
LOOP = ROOT / "signoff" / "loop.toml"


class SweepError(RuntimeError):
    pass


@dataclass
class Candidate:
    ratio: float                 # None where no chain has more than one device
    scale: float                 # None where no stage has two chains of a kind
    level: Decimal               # share of the widest tops, from 0 to 1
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


def critical(chains):
    """The longest chain, the first of equals."""
    return max(range(len(chains)), key=lambda index: (len(chains[index]), -index))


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


def arrangements(stages):
    """Finger counts by stage, every combination of FINGERS, one finger first."""
    return [dict(zip([stage.output for stage in stages], counts))
            for counts in itertools.product(FINGERS, repeat=len(stages))]


def widths(stages, ratio, scale, tops, template, fingers=None):
    """Every device's width in nm over all its fingers: each kind's longest chain
    tapers by ratio from its top width, the other chains are scaled by scale, and each
    finger's width is snapped to the grid and clamped to Act.a. None where a finger
    passes its row."""
    grid, least = template.grid, template.rules["Act.a"]
    most = {"nmos": template.nmos_max, "pmos": template.pmos_max}
    found = {}
    for stage in stages:
        count = (fingers or {}).get(stage.output, 1)
        for kind in ("nmos", "pmos"):
            chains = stage.chains(kind)
            main = critical(chains)
            for chain, gates in enumerate(chains):
                factor = Decimal(1) if chain == main else Decimal(str(scale or 1))
                for position in range(len(gates)):
                    width = Decimal(tops[kind]) * factor * Decimal(str(ratio or 1)) ** position
                    width = max(sizing.snap(width, grid), least)
                    if width > most[kind]:
                        return None
                    found[(stage.output, kind, chain, position)] = width * count
    return found


def widest_tops(stages, ratio, template):
    """The greatest top widths at which every finger fits its row."""
    most = {"nmos": template.nmos_max, "pmos": template.pmos_max}
    tops = {}
    for kind in ("nmos", "pmos"):
        length = max(len(gates) for stage in stages for gates in stage.chains(kind))
        tops[kind] = Decimal(most[kind]) / Decimal(str(ratio or 1)) ** (length - 1)
    return tops


def at_level(stages, ratio, scale, level, template, fingers=None):
    widest = widest_tops(stages, ratio, template)
    tops = {kind: widest[kind] * level for kind in widest}
    found = widths(stages, ratio, scale, tops, template, fingers)
    if found is None:
        raise SweepError(f"the widest candidate at r = {ratio}, s = {scale} passes its row")
    return Candidate(ratio, scale, level, found, fingers=dict(fingers) if fingers else None)


def least_level(stages, ratio, template):
    """The level at which the smaller top width reaches Act.a."""
    widest = widest_tops(stages, ratio, template)
    return Decimal(template.rules["Act.a"]) / min(widest.values())


def meets(candidate, bound):
    return all(candidate.delays[figure] <= bound[figure] for figure in bound)


def select(candidates, bound):
    """The candidate with the fewest sites that meets the bound, then the least total
    width, then the least worst delay, or None."""
    best = None

    def key(candidate):
        return (candidate.sites or 0, candidate.total, candidate.worst())

    for candidate in candidates:
        if candidate.delays is None or not meets(candidate, bound):
            continue
        if best is None or key(candidate) < key(best):
            best = candidate
    return best


def fastest(candidates, bound=None):
    """The candidate of the least worst delay, or with a bound of the least worst share
    of it. Ties keep the first."""
    best = None
    for candidate in candidates:
        if candidate.delays is not None and (best is None or candidate.worst(bound) < best.worst(bound)):
            best = candidate
    return best


class Budget:
    """Evaluations by count. Identical widths are evaluated once."""

    def __init__(self, evaluate, limit):
        self.evaluate, self.limit = evaluate, limit
        self.count = 0
        self.known = {}
        self.reached = False

    def run(self, candidates):
        """Delays of each candidate, in batches that evaluate may run side by side. A
        candidate past the limit keeps no delays."""
        fresh = []
        for candidate in candidates:
            key = candidate.key()
            if key not in self.known and key not in [k for k, _ in fresh]:
                if self.count + len(fresh) >= self.limit:
                    self.reached = True
                    continue
                fresh.append((key, candidate))
        if fresh:
            results = self.evaluate([candidate for _, candidate in fresh])
            self.count += len(fresh)
            for (key, candidate), delays in zip(fresh, results):
                self.known[key] = (delays, candidate.sites)
        for candidate in candidates:
            candidate.delays, candidate.sites = self.known.get(candidate.key(), (None, None))
        return candidates


def walk(stages, template, bound, evaluate, limit=LIMIT, pairs=None, folds=None):
    """The smallest candidate that meets the bound in every figure. Returns (chosen,
    status, evaluations, every candidate seen). status is meets_bound,
    search_incomplete where the limit cut the search short, or misses_bound, where
    chosen is then the fastest candidate.

    The arrangements of fingers are walked in order of the site count of their widest
    candidate, and the walk ends with the first arrangement that meets the bound."""
    pairs = list(pairs or pairs_of(stages))
    folds = list(folds or arrangements(stages))
    budget = Budget(evaluate, limit)
    seen = []

    # The widest candidate of each arrangement, for its site count.
    ratio = min((r for r, _ in pairs), key=lambda r: r or 1)
    scale = max((s for _, s in pairs), key=lambda s: s or 1)
    widest = budget.run([at_level(stages, ratio, scale, Decimal(1), template, fingers)
                         for fingers in folds])
    seen += widest
    order = sorted(range(len(folds)), key=lambda i: (widest[i].sites is None, widest[i].sites or 0,
                                                     sum(folds[i].values()), i))
    for index in order:
        seen += explore(stages, template, bound, budget, pairs, folds[index])
        if select(seen, bound) is not None or budget.reached:
            break

    chosen = select(seen, bound)
    if chosen is None:
        return fastest(seen, bound), "misses_bound", budget.count, seen
    return chosen, "search_incomplete" if budget.reached else "meets_bound", budget.count, seen


def explore(stages, template, bound, budget, pairs, fingers):
    """Every candidate that one arrangement's walk evaluates: each pair at coarse levels
    from the widest down until one meets the bound, so that a delay with its minimum
    inside the range is not missed, and then the level of each passing pair bisected
    between a failing and a passing candidate."""
    seen = []
    passing = {}
    remaining = list(pairs)
    for level in COARSE:
        batch = budget.run([at_level(stages, r, s, level, template, fingers) for r, s in remaining])
        seen += batch
        for (r, s), candidate in zip(remaining, batch):
            if candidate.delays is not None and meets(candidate, bound):
                passing[(r, s)] = candidate
        remaining = [pair for pair in remaining if pair not in passing]
    if not passing:
        return seen

    active = [passing[pair] for pair in pairs if pair in passing
              and passing[pair].level > least_level(stages, pair[0], template)]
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
            widest_top = max(widest_tops(stages, high.ratio, template).values())
            if (high.level - low.level) * widest_top <= grid:
                continue
            middle = at_level(stages, high.ratio, high.scale, (high.level + low.level) / 2, template, fingers)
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


def candidate_record(cell, base, stages, candidate):
    """The sizing record of a candidate: the library record with its widths, and the
    placement that the cell's description gives, folded as the candidate is, where
    it gives one. Without it the drawer searches afresh."""
    record = copy.deepcopy(base)
    record["devices"] = record_devices(base, candidate)
    record["sites"] = None
    record.pop("wiring", None)
    rows = cell.get("placement")
    if rows is None:
        record["variant"] = True
        return record
    record["variant"] = False
    devices = placement.transistors(views.devices(cell, record))
    record["placement"] = placement.folded(rows, devices)
    return record


class Evaluator:
    """Draws, extracts and benches candidates, each in its own folder, side by side.
    figures maps each figure of the bound to its output, None for every output, and
    its corner."""

    def __init__(self, name, template, folder, inverter, workers, figures):
        self.name, self.template, self.folder = name, template, folder
        self.inverter, self.workers, self.figures = inverter, workers, figures
        self.cell = build.description(name)
        self.stages = logic.stages(self.cell)
        self.base = build.sizing_record(name)
        self.number = 0

    def outline(self, record):
        """The sites of a candidate on its given placement, before any wiring, or None
        where the drawer searches its placement."""
        if record["variant"]:
            return None
        devices = placement.transistors(views.devices(self.cell, record))
        plan = placement.decode(record["placement"], devices, build.ports(self.cell))
        return layout.Cell(self.name, self.template, plan, devices, build.ports(self.cell)).sites

    def draw(self, candidate, out):
        record = candidate_record(self.cell, self.base, self.stages, candidate)
        candidate.sites = self.outline(record)
        # A given placement is wired again and never searched past, as a search of a
        # cell that needs one runs for hours.
        drawing = build.draw_sized(self.cell, record, self.template, fresh=record["variant"])
        record["sites"] = candidate.sites = drawing.sites
        record["layout"] = build.layout_lines(drawing)
        build.write(self.cell, record, drawing, self.template, out)
        build.write_site(self.template, out)
        return record

    def one(self, candidate, out):
        """The candidate's delays by figure, or None where it does not draw, and its
        sites."""
        if out.exists():
            shutil.rmtree(out)
        try:
            self.draw(candidate, out)
        except ValueError as error:
            (out / "undrawn.txt").parent.mkdir(parents=True, exist_ok=True)
            (out / "undrawn.txt").write_text(f"{error}\n")
            return None, candidate.sites
        run = subprocess.run(["signoff", "extract", str(LOOP), self.name, "-D", f"candidate={out}",
                              "-D", f"cell={self.name}", "--to", str(out / "extracted"), "--out", str(out / "signoff")],
                             cwd=ROOT, capture_output=True, text=True)
        if run.returncode != 0:
            raise SweepError(f"{self.name}: signoff extract failed for the candidate in {out}:\n"
                             f"{run.stdout[-2000:]}{run.stderr[-2000:]}")
        delays = {}
        for corner in liberty.corners():
            figures = bench.run(self.name, corner, out / "bench" / corner, ROOT / "build" / "bench" / "kit",
                                self.inverter, netlists=out / "extracted")
            for figure, (output, at) in self.figures.items():
                if at == corner:
                    delays[figure] = bench.worst_to(figures, output)
        return delays, candidate.sites

    def __call__(self, candidates):
        """The delays of each candidate, drawn in processes side by side, as the drawer
        holds the interpreter while it searches."""
        folders = []
        for candidate in candidates:
            folders.append(self.folder / f"candidate{self.number}")
            self.number += 1
        with ProcessPoolExecutor(max_workers=self.workers) as pool:
            results = list(pool.map(self.one, candidates, folders))
        for candidate, (_, sites) in zip(candidates, results):
            candidate.sites = sites
        return [delays for delays, _ in results]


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


def gds_hash(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def sweep(name, template, folder, workers=None):
    """Size one cell against the bound of its function and return the text of its
    new sizing record."""
    bound, figures, inverter = bounds_of(name)
    evaluator = Evaluator(name, template, folder, inverter, workers or os.cpu_count(), figures)
    chosen, status, count, _ = walk(evaluator.stages, template, bound, evaluator)
    if chosen is None:
        raise SweepError(f"{name}: no candidate of the walk was drawn, see {folder}")

    # The chosen candidate is drawn once more and passes the kit's DRC deck.
    final = folder / "chosen"
    if final.exists():
        shutil.rmtree(final)
    record = evaluator.draw(chosen, final)
    check = subprocess.run(["signoff", "run", str(LOOP), "--only", "drc", "-D", f"candidate={final}",
                            "-D", f"cell={name}", "--out", str(final / "signoff")],
                           cwd=ROOT, capture_output=True, text=True)
    if check.returncode != 0 or "SIGNOFF PARTIAL" not in check.stdout:
        raise SweepError(f"{name}: the chosen candidate fails DRC:\n{check.stdout[-3000:]}")
    bench_inverter = bench_inverter_widths(inverter)
    tapers, scales = used(evaluator.stages)
    lines = [f"# Generated by `bbs size {name}`, the sizing loop. Swept.",
             f"cell: {name}", "swept: true", f"status: {status}"]
    lines += [f"ratio: {chosen.ratio}"] if tapers else []
    lines += [f"scale: {chosen.scale}"] if scales else []
    lines += [f"bench_inverter: {{name: {inverter}, nmos: {bench_inverter['nmos']}, "
              f"pmos: {bench_inverter['pmos']}}}",
              f"bound_ps: {figures_text(bound, figures)}",
              f"worst_ps: {figures_text(chosen.delays, figures)}",
              f"evaluations: {count}", f"sites: {record['sites']}",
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
