#!/usr/bin/env python3
"""Draw cells of the plan that are not library cells yet, from tests/cases/probe.yaml,
under build/probe, and print whether each wired and in how many sites. With --widest,
search a library cell at the widest candidate of each of its finger arrangements, as
the sizing loop's first searches do, and with --levels at the levels below where the
widest does not wire. With --start, search a library cell at its starting widths. With
--placement, those searches start from the placement of a file instead of the cell
description's."""

import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from decimal import Decimal
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bbs import build, layout, logic, placement, sizing, sweep, template, views, wiring  # noqa: E402

CASES = ROOT / "tests" / "cases" / "probe.yaml"


def netlist(entry, plan):
    """The transistors of a probe cell from its stages at its starting widths."""
    record = {"cell": entry["name"], "devices": sizing.start(entry, plan)}
    return placement.transistors(views.devices(entry, record))


def timed(name, plan, devices, ports, limits, out=None, described=None):
    """The search's sites or None, its counts or error, and its wall and processor
    seconds. The processor time shows what the search took where other work shares
    the machine."""
    sites, searched, error, seconds, _ = placed(name, plan, devices, ports, limits, out, described)
    return sites, searched, error, seconds


def placed(name, plan, devices, ports, limits, out=None, described=None):
    """As timed, and the rows of the placement that wired, or None."""
    start, used = time.perf_counter(), time.process_time()
    try:
        drawing = layout.search(name, plan, devices, ports, limits, described)
    except layout.SearchError as error:
        return None, error.searched, str(error), \
            (time.perf_counter() - start, time.process_time() - used), None
    seconds = (time.perf_counter() - start, time.process_time() - used)
    if out is not None:
        (out / "gds").mkdir(parents=True, exist_ok=True)
        drawing.gds(out / "gds" / f"{name}.gds")
    return drawing.sites, drawing.choice["searched"], None, seconds, drawing.choice["placement"]


class PlacementFileError(ValueError):
    pass


def read_placement(path):
    """The rows of a placement file, as a cell description's placement gives them."""
    path = Path(path)
    if not path.is_file():
        raise PlacementFileError(f"no placement file {path}")
    try:
        rows = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise PlacementFileError(f"{path} is not YAML: {error}") from None
    if not isinstance(rows, dict) or not set(rows) <= {*placement.KINDS, "anchor"}:
        raise PlacementFileError(f"{path} gives the keys nmos, pmos and anchor, not {rows!r}")
    for kind in placement.KINDS:
        if not isinstance(rows.get(kind), str):
            raise PlacementFileError(f"{path} gives no {kind} row")
    return rows


def check_placement(path, rows, name, plan, sets):
    """Refuses a placement file whose rows do not fit each set of devices and ports."""
    for devices, ports in sets:
        try:
            layout.given_cell(name, plan, rows, devices, ports)
        except layout.GivenError as error:
            raise PlacementFileError(f"{path}: {error}") from None


def probe(entry, plan, out, limits):
    devices = netlist(entry, plan)
    ports = set(entry["pins"]) | set(placement.RAILS.values())
    try:
        return len(devices), *timed(entry["name"], plan, devices, ports, limits, out)
    except (wiring.WiringError, placement.PlacementError, ValueError) as error:
        return len(devices), None, None, f"{error}", (0, 0)


def widest_candidates(name, plan):
    """The devices of a cell at the widest candidate of each finger arrangement, at the
    least ratio and greatest scale of the walk, as the sweep's first searches take them."""
    cell = build.description(name)
    stages = logic.stages(cell)
    base = build.sizing_record(name)
    folds = sweep.arrangements(stages)
    for fingers, candidate in zip(folds, sweep.widest_candidates(stages, plan, folds)):
        record = sweep.candidate_record(base, candidate)
        yield fingers, placement.transistors(views.devices(cell, record)), build.ports(cell)


def level_candidate(name, plan, number, level):
    """The devices of a cell's arrangement at a level shared by every group, at the
    widest pair, as the sizing loop's ceiling takes them."""
    cell = build.description(name)
    stages = logic.stages(cell)
    fingers = sweep.arrangements(stages)[number]
    ratio, scale = sweep.widest_pair(sweep.pairs_of(stages))
    candidate = sweep.at_level(stages, ratio, scale, level, plan, fingers)
    record = sweep.candidate_record(build.sizing_record(name), candidate)
    return fingers, placement.transistors(views.devices(cell, record)), build.ports(cell)


def widest_one(name, number, limits, rows=None, level=None):
    """One widest search, in a process of its own, from the description's placement as
    the sizing loop's searches start, or from rows where given, with the lattices that
    its grids built and shared. With a level, the search is at that level instead."""
    plan = template.load()
    if level is None:
        fingers, devices, ports = list(widest_candidates(name, plan))[number]
    else:
        fingers, devices, ports = level_candidate(name, plan, number, level)
    described = rows if rows is not None else build.description(name).get("placement")
    wiring.lattice.cache_clear()
    found = timed(name, plan, devices, ports, limits, described=described)
    shared = wiring.lattice.cache_info()
    return (fingers, len(devices), *found, (shared.misses, shared.hits))


def start_devices(name, plan):
    """The devices and ports of a cell at its starting widths, as `bbs start` takes them."""
    cell = build.description(name)
    record = {"cell": name, "devices": sizing.start(cell, plan)}
    return placement.transistors(views.devices(cell, record)), build.ports(cell)


def start_one(name, limits, rows=None, out=None):
    """One search at the starting widths, in a process of its own, from rows where
    given and from the description's placement where not."""
    plan = template.load()
    devices, ports = start_devices(name, plan)
    described = rows if rows is not None else build.description(name).get("placement")
    return (len(devices), *placed(name, plan, devices, ports, limits, out, described))


# Levels of the arrangement's top searched where its widest candidate does not wire, as
# the sizing loop's ceiling searches them.
LEVELS = [Decimal(step) / sweep.TOP_LEVELS for step in range(sweep.TOP_LEVELS)]


def highest(found):
    """The greatest level of (level, sites) pairs whose sites are not None, and its
    sites, or None."""
    wired = [(level, sites) for level, sites in found if sites is not None]
    return max(wired, key=lambda pair: pair[0]) if wired else None


def arrangement_lines(number, fingers, devices, sites, searched, error, seconds, lattices, label=None):
    """The lines of one search of --widest, labelled by its arrangement or its level."""
    wall, processor = seconds
    shown = " ".join(f"{stage}:{count}" for stage, count in fingers.items())
    result = f"{sites} sites" if sites else "no wiring"
    first = f"{number:2}  {shown:24}" if label is None else f"    {label:24}"
    lines = [f"{first} {devices:3} devices  {result:10}  {searched}  "
             f"{wall:.0f} s, {processor:.0f} s of processor, lattices built {lattices[0]} "
             f"and shared {lattices[1]} times"]
    if error:
        lines.append(f"    {error}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "probe")
    parser.add_argument("--placements", type=int, default=build.LIMITS["placements"])
    parser.add_argument("--empty", type=int, default=build.LIMITS["empty"])
    parser.add_argument("--widest", metavar="CELL",
                        help="search a library cell at the widest candidate of each arrangement")
    parser.add_argument("--arrangements", type=int, nargs="*",
                        help="numbers of the arrangements to search, every one where not given")
    parser.add_argument("--workers", type=int, default=1,
                        help="searches side by side, one process each")
    parser.add_argument("--start", metavar="CELL",
                        help="search a library cell at its starting widths")
    parser.add_argument("--placement", metavar="FILE", type=Path,
                        help="start the searches of --widest or --start from this placement")
    parser.add_argument("--levels", action="store_true",
                        help="with --widest, search the levels below where the widest does not wire")
    args = parser.parse_args(argv)
    limits = dict(build.LIMITS, placements=args.placements, empty=args.empty)
    plan = template.load()
    if args.widest and args.start:
        parser.error("--widest and --start search one cell each, give one of them")
    if args.workers < 1:
        parser.error(f"--workers is a count of one or more, not {args.workers}")
    if args.placement is not None and not (args.widest or args.start):
        parser.error("--placement starts the searches of --widest or --start")
    if args.levels and not args.widest:
        parser.error("--levels searches below the widest candidates of --widest")
    rows = None
    if args.placement is not None:
        try:
            rows = read_placement(args.placement)
        except PlacementFileError as error:
            parser.error(str(error))

    if args.start:
        devices, ports = start_devices(args.start, plan)
        if rows is not None:
            try:
                check_placement(args.placement, rows, args.start, plan, [(devices, ports)])
            except PlacementFileError as error:
                parser.error(str(error))
        with ProcessPoolExecutor(max_workers=1) as pool:
            count, sites, searched, error, (wall, processor), chosen = \
                pool.submit(start_one, args.start, limits, rows, args.out).result()
        result = f"{sites} sites" if sites else "no wiring"
        print(f"{args.start:16} {count:3} devices  {result:10}  {searched}  {wall:.0f} s, "
              f"{processor:.0f} s of processor", flush=True)
        if error:
            print(f"    {error}", flush=True)
        for key, text in (chosen or {}).items():
            print(f"    {key}: \"{text}\"", flush=True)
        return 0

    if args.widest:
        found = list(widest_candidates(args.widest, plan))
        count = len(found)
        numbers = args.arrangements if args.arrangements is not None else list(range(count))
        if not numbers or any(not 0 <= number < count for number in numbers):
            parser.error(f"{args.widest} has arrangements 0 to {count - 1}")
        if rows is not None:
            try:
                check_placement(args.placement, rows, args.widest, plan,
                                [found[number][1:] for number in numbers])
            except PlacementFileError as error:
                parser.error(str(error))
        with ProcessPoolExecutor(max_workers=args.workers) as pool:
            jobs = {pool.submit(widest_one, args.widest, number, limits, rows): number for number in numbers}
            widest, below = {}, {}
            # An arrangement's levels are queued as soon as its widest search finds no
            # wiring, and the lines come in the order of the arrangements.
            printed = 0
            for job in as_completed(jobs):
                number = jobs[job]
                widest[number] = job.result()
                if args.levels and widest[number][2] is None:
                    below[number] = [pool.submit(widest_one, args.widest, number, limits, rows, level)
                                     for level in LEVELS]
                while printed < len(numbers) and numbers[printed] in widest:
                    for line in arrangement_lines(numbers[printed], *widest[numbers[printed]]):
                        print(line, flush=True)
                    printed += 1
            for number in numbers:
                if number not in below:
                    continue
                print(f"{number:2}  levels", flush=True)
                results = []
                for level, job in zip(LEVELS, below[number]):
                    searched = job.result()
                    results.append((level, searched[2]))
                    for line in arrangement_lines(number, *searched, label=f"level {level}"):
                        print(line, flush=True)
                top = highest(results)
                if top is None:
                    print(f"{number:2}  no level wires", flush=True)
                else:
                    print(f"{number:2}  highest level that wires {top[0]}, {top[1]} sites", flush=True)
        return 0

    entries = yaml.safe_load(CASES.read_text())["cells"]
    unknown = set(args.names) - {entry["name"] for entry in entries}
    if unknown:
        parser.error(f"no probe cell {', '.join(sorted(unknown))} in {CASES.relative_to(ROOT)}")
    for entry in entries:
        if args.names and entry["name"] not in args.names:
            continue
        count, sites, searched, error, (wall, processor) = probe(entry, plan, args.out, limits)
        result = f"{sites} sites" if sites else "no wiring"
        print(f"{entry['name']:16} {count:3} devices  {result:10}  {searched}  {wall:.0f} s, "
              f"{processor:.0f} s of processor", flush=True)
        if error:
            print(f"    {error}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
