import copy
import hashlib
import itertools
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from decimal import Decimal

import yaml

from bbs import bench, build, liberty, logic, sizing
from bbs.template import NM_PER_UM, ROOT

RATIOS = (1.25, 1.5, 1.75, 2.0)
SCALES = (0.5, 0.75, 1.0)
LIMIT = 200
COARSE = (Decimal(1), Decimal("0.75"), Decimal("0.5"))
LOOP = ROOT / "signoff" / "loop.toml"


class SweepError(RuntimeError):
    pass


@dataclass
class Candidate:
    ratio: float
    scale: float
    level: Decimal               # share of the widest tops, from 0 to 1
    widths: dict                 # (stage, kind, chain, position) -> nm
    delays: dict = field(default=None)   # corner -> ns
    sites: int = None            # of its own drawing

    @property
    def total(self):
        return sum(self.widths.values())

    def worst(self):
        return max(self.delays.values())


def critical(chains):
    """The longest chain, the first of equals."""
    return max(range(len(chains)), key=lambda index: (len(chains[index]), -index))


def widths(stages, ratio, scale, tops, template):
    """Every device's width in nm: each kind's longest chain tapers by ratio from its
    top width, the other chains are scaled by scale, and every width is snapped to
    the grid and clamped to Act.a. None where a device passes its row."""
    grid, least = template.grid, template.rules["Act.a"]
    most = {"nmos": template.nmos_max, "pmos": template.pmos_max}
    found = {}
    for stage in stages:
        for kind in ("nmos", "pmos"):
            chains = stage.chains(kind)
            main = critical(chains)
            for chain, gates in enumerate(chains):
                factor = Decimal(1) if chain == main else Decimal(str(scale))
                for position in range(len(gates)):
                    width = Decimal(tops[kind]) * factor * Decimal(str(ratio)) ** position
                    width = max(sizing.snap(width, grid), least)
                    if width > most[kind]:
                        return None
                    found[(stage.output, kind, chain, position)] = width
    return found


def widest_tops(stages, ratio, template):
    """The greatest top widths at which every device fits its row in one finger."""
    most = {"nmos": template.nmos_max, "pmos": template.pmos_max}
    tops = {}
    for kind in ("nmos", "pmos"):
        length = max(len(gates) for stage in stages for gates in stage.chains(kind))
        tops[kind] = Decimal(most[kind]) / Decimal(str(ratio)) ** (length - 1)
    return tops


def at_level(stages, ratio, scale, level, template):
    widest = widest_tops(stages, ratio, template)
    tops = {kind: widest[kind] * level for kind in widest}
    found = widths(stages, ratio, scale, tops, template)
    if found is None:
        raise SweepError(f"the widest candidate at r = {ratio}, s = {scale} passes its row")
    return Candidate(ratio, scale, level, found)


def least_level(stages, ratio, template):
    """The level at which the smaller top width reaches Act.a."""
    widest = widest_tops(stages, ratio, template)
    return Decimal(template.rules["Act.a"]) / min(widest.values())


def meets(candidate, bound):
    return all(candidate.delays[corner] <= bound[corner] for corner in bound)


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


def fastest(candidates):
    best = None
    for candidate in candidates:
        if candidate.delays is not None and (best is None or candidate.worst() < best.worst()):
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
            key = tuple(sorted(candidate.widths.items()))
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
            candidate.delays, candidate.sites = self.known.get(
                tuple(sorted(candidate.widths.items())), (None, None))
        return candidates


def walk(stages, template, bound, evaluate, limit=LIMIT, pairs=None):
    """The smallest candidate that meets the bound at every corner. Returns (chosen,
    status, evaluations, every candidate seen). status is meets_bound,
    search_incomplete where the limit cut the search short, or misses_bound, where
    chosen is then the fastest candidate."""
    pairs = list(pairs or itertools.product(RATIOS, SCALES))
    budget = Budget(evaluate, limit)
    seen = []

    # Each pair is tried at coarse levels from the widest down until one meets the
    # bound, so that a delay with its minimum inside the range is not missed.
    passing = {}
    remaining = list(pairs)
    for level in COARSE:
        batch = budget.run([at_level(stages, r, s, level, template) for r, s in remaining])
        seen += batch
        for (r, s), candidate in zip(remaining, batch):
            if candidate.delays is not None and meets(candidate, bound):
                passing[(r, s)] = candidate
        remaining = [pair for pair in remaining if pair not in passing]
    if not passing:
        return fastest(seen), "misses_bound", budget.count, seen

    # Bisect the level of each pair between a failing and a passing candidate.
    active = [passing[pair] for pair in pairs if pair in passing
              and passing[pair].level > least_level(stages, pair[0], template)]
    lows = budget.run([at_level(stages, high.ratio, high.scale, least_level(stages, high.ratio, template),
                                template) for high in active])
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
            middle = at_level(stages, high.ratio, high.scale, (high.level + low.level) / 2, template)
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

    chosen = select(seen, bound)
    if chosen is None:
        return fastest(seen), "misses_bound", budget.count, seen
    return chosen, "search_incomplete" if budget.reached else "meets_bound", budget.count, seen


def record_devices(base, candidate):
    """The library record's devices with the candidate's widths, in one finger."""
    found = []
    for device in base["devices"]:
        key = (device["stage"], device["type"], device["chain"], device["position"])
        if key not in candidate.widths:
            raise SweepError(f"{base['cell']}: the candidate has no width for {device['name']}")
        found.append(dict(device, fingers=1,
                          width=float(Decimal(candidate.widths[key]) / NM_PER_UM)))
    if len(found) != len(candidate.widths):
        raise SweepError(f"{base['cell']}: the record and the candidate differ in their devices")
    return found


def candidate_record(cell, base, stages, candidate):
    """The sizing record of a candidate: the library record with its widths."""
    record = copy.deepcopy(base)
    record["devices"] = record_devices(base, candidate)
    record["sites"] = None
    record["variant"] = True
    return record


class Evaluator:
    """Draws, extracts and benches candidates, each in its own folder, side by side."""

    def __init__(self, name, template, folder, inverter, workers):
        self.name, self.template, self.folder = name, template, folder
        self.inverter, self.workers = inverter, workers
        self.cell = build.description(name)
        self.stages = logic.stages(self.cell)
        self.base = build.sizing_record(name)
        self.number = 0

    def draw(self, candidate, out):
        record = candidate_record(self.cell, self.base, self.stages, candidate)
        drawing = build.draw_sized(self.cell, record, self.template)
        record["sites"] = drawing.sites
        record["layout"] = build.layout_lines(drawing)
        build.write(self.cell, record, drawing, self.template, out)
        build.write_site(self.template, out)
        return record

    def one(self, candidate, out):
        if out.exists():
            shutil.rmtree(out)
        candidate.sites = self.draw(candidate, out)["sites"]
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
            delays[corner] = figures["worst_ns"]
        return delays

    def __call__(self, candidates):
        folders = []
        for candidate in candidates:
            folders.append(self.folder / f"candidate{self.number}")
            self.number += 1
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            return list(pool.map(self.one, candidates, folders))


def gds_hash(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def sweep(name, template, folder, workers=None):
    """Size one cell against the bound of its function and return the text of its
    new sizing record."""
    limits = yaml.safe_load((ROOT / "bench" / "bounds.yaml").read_text())["functions"]
    function = next((f for f, entry in bench.references().items()
                     if f != "composites" and name in entry["cells"]), None)
    if function is None:
        raise SweepError(f"{name} has no function in bench/references.yaml")
    entry = bench.references()[function]
    inverter = entry.get("bench_inverter", bench.BENCH_INVERTER)
    bound = {corner: value / 1000 for corner, value in limits[function]["bound_ps"].items()}
    evaluator = Evaluator(name, template, folder, inverter, workers or os.cpu_count())
    chosen, status, count, _ = walk(evaluator.stages, template, bound, evaluator)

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
    lines = [f"# Generated by `bbs size {name}`, the sizing loop. Swept.",
             f"cell: {name}", "swept: true", f"status: {status}",
             f"ratio: {chosen.ratio}", f"scale: {chosen.scale}",
             f"bench_inverter: {{name: {inverter}, nmos: {bench_inverter['nmos']}, "
             f"pmos: {bench_inverter['pmos']}}}",
             "bound_ps: {" + ", ".join(f"{c}: {v * 1000:.1f}" for c, v in bound.items()) + "}",
             "worst_ps: {" + ", ".join(f"{c}: {v * 1000:.1f}" for c, v in chosen.delays.items()) + "}",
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
