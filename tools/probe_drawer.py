#!/usr/bin/env python3
"""Draw cells of the plan that are not library cells yet, from tests/cases/probe.yaml,
under build/probe, and print whether each wired and in how many sites. With --widest,
search a library cell at the widest candidate of each of its finger arrangements, as
the sizing loop's first searches do."""

import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bbs import build, layout, logic, placement, sizing, sweep, template, views, wiring  # noqa: E402

CASES = ROOT / "tests" / "cases" / "probe.yaml"


def netlist(entry, plan):
    """The transistors of a probe cell: from its branch stages, or as listed."""
    if "devices" in entry:
        nanometres = {kind: round(entry["widths"][kind] * 1000) for kind in placement.KINDS}
        return [placement.Transistor(name, kind, gate, drain, source, nanometres[kind])
                for name, kind, gate, drain, source in entry["devices"]]
    record = {"cell": entry["name"], "devices": sizing.start(entry, plan)}
    return placement.transistors(views.devices(entry, record))


def timed(name, plan, devices, ports, limits, out=None, described=None):
    """The search's sites or None, its counts or error, and its wall and processor
    seconds. The processor time shows what the search took where other work shares
    the machine."""
    start, used = time.perf_counter(), time.process_time()
    try:
        drawing = layout.search(name, plan, devices, ports, limits, described)
    except layout.SearchError as error:
        return None, error.searched, str(error), \
            (time.perf_counter() - start, time.process_time() - used)
    seconds = (time.perf_counter() - start, time.process_time() - used)
    if out is not None:
        (out / "gds").mkdir(parents=True, exist_ok=True)
        drawing.gds(out / "gds" / f"{name}.gds")
    return drawing.sites, drawing.choice["searched"], None, seconds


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


def widest_one(name, number, limits):
    """One widest search, in a process of its own, from the description's placement as
    the sizing loop's searches start, with the lattices that its grids built and shared."""
    plan = template.load()
    fingers, devices, ports = list(widest_candidates(name, plan))[number]
    wiring.lattice.cache_clear()
    found = timed(name, plan, devices, ports, limits, described=build.description(name).get("placement"))
    shared = wiring.lattice.cache_info()
    return (fingers, len(devices), *found, (shared.misses, shared.hits))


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
    args = parser.parse_args(argv)
    limits = dict(build.LIMITS, placements=args.placements, empty=args.empty)
    plan = template.load()

    if args.widest:
        count = len(list(widest_candidates(args.widest, plan)))
        numbers = args.arrangements if args.arrangements is not None else list(range(count))
        if not numbers or any(not 0 <= number < count for number in numbers):
            parser.error(f"{args.widest} has arrangements 0 to {count - 1}")
        with ProcessPoolExecutor(max_workers=args.workers) as pool:
            jobs = [pool.submit(widest_one, args.widest, number, limits) for number in numbers]
            for number, job in zip(numbers, jobs):
                fingers, devices, sites, searched, error, (wall, processor), lattices = job.result()
                shown = " ".join(f"{stage}:{count}" for stage, count in fingers.items())
                result = f"{sites} sites" if sites else "no wiring"
                print(f"{number:2}  {shown:24} {devices:3} devices  {result:10}  {searched}  "
                      f"{wall:.0f} s, {processor:.0f} s of processor, lattices built {lattices[0]} "
                      f"and shared {lattices[1]} times", flush=True)
                if error:
                    print(f"    {error}", flush=True)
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
