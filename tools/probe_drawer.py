#!/usr/bin/env python3
"""Draw cells of the plan that are not library cells yet, from tests/cases/probe.yaml,
under build/probe, and print whether each wired and in how many sites."""

import argparse
import sys
import time
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bbs import build, layout, placement, sizing, template, views, wiring  # noqa: E402

CASES = ROOT / "tests" / "cases" / "probe.yaml"


def netlist(entry, plan):
    """The transistors of a probe cell: from its branch stages, or as listed."""
    if "devices" in entry:
        nanometres = {kind: round(entry["widths"][kind] * 1000) for kind in placement.KINDS}
        return [placement.Transistor(name, kind, gate, drain, source, nanometres[kind])
                for name, kind, gate, drain, source in entry["devices"]]
    record = {"cell": entry["name"], "devices": sizing.start(entry, plan)}
    return placement.transistors(views.devices(entry, record))


def probe(entry, plan, out, limits):
    devices = netlist(entry, plan)
    ports = set(entry["pins"]) | set(placement.RAILS.values())
    # The processor time shows what the search took where other work shares the machine.
    start, used = time.perf_counter(), time.process_time()
    try:
        drawing = layout.search(entry["name"], plan, devices, ports, limits)
    except (wiring.WiringError, placement.PlacementError, ValueError) as error:
        return len(devices), None, f"{error}", \
            (time.perf_counter() - start, time.process_time() - used)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    drawing.gds(out / "gds" / f"{entry['name']}.gds")
    return len(devices), drawing.sites, drawing.choice["searched"], \
        (time.perf_counter() - start, time.process_time() - used)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "probe")
    parser.add_argument("--placements", type=int, default=build.LIMITS["placements"])
    parser.add_argument("--empty", type=int, default=build.LIMITS["empty"])
    args = parser.parse_args(argv)
    limits = dict(build.LIMITS, placements=args.placements, empty=args.empty)
    entries = yaml.safe_load(CASES.read_text())["cells"]
    plan = template.load()
    for entry in entries:
        if args.names and entry["name"] not in args.names:
            continue
        count, sites, searched, (wall, processor) = probe(entry, plan, args.out, limits)
        result = f"{sites} sites" if sites else "no wiring"
        print(f"{entry['name']:16} {count:3} devices  {result:10}  {searched}  {wall:.0f} s, "
              f"{processor:.0f} s of processor", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
