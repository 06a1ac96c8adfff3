"""Every swept sizing record against the cell as drawn now: its devices against the
netlist of `signoff extract`, its bench inverter against the one in use, and its
worst delays against a fresh run of the bench."""

import argparse
import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bbs import bench, build, liberty, sweep, template, views  # noqa: E402
from bbs.template import ROOT  # noqa: E402

PENDING = ROOT / "signoff" / "pending"
DELAY_SHARE = 0.05
DELAY_FLOOR_PS = 2.0


def expected_devices(cell, record):
    """Width in nm of each recorded device, with its fingers, by the same keys."""
    by_device = {}
    for name, drain, gate, source, _, model, width, _ in views.devices(cell, record):
        device = re.sub(r"_f\d+$", "", name)
        key = (model, gate.lower(), frozenset((drain.lower(), source.lower())))
        by_device.setdefault(device, []).append((key, width))
    return by_device


def anonymous(key, named):
    model, gate, ends = key
    return model, gate, frozenset(end if end in named else "?" for end in ends)


def check_widths(cell, record, extracted, grid):
    """Failures where a device is more than one grid step off, is missing, or where
    the netlist holds a device that the record does not."""
    expected = expected_devices(cell, record)

    # The extracted netlist leaves the inner nodes of a folded chain unnamed, so a node
    # named on one side only stands for any such node.
    named = {end for fingers in expected.values() for (_, _, ends), _ in fingers for end in ends} & \
        {end for _, _, ends in extracted for end in ends}
    merged = {}
    for key, width in extracted.items():
        merged[anonymous(key, named)] = merged.get(anonymous(key, named), 0) + width
    extracted = merged
    expected = {device: [(anonymous(key, named), width) for key, width in fingers]
                for device, fingers in expected.items()}

    failures = []
    used = set()
    for device, fingers in expected.items():
        wanted = sum(width for _, width in fingers)
        keys = {key for key, _ in fingers}
        used |= keys
        found = sum(extracted.get(key, 0) for key in keys)
        if abs(found - wanted) > grid:
            failures.append(f"{device} is {found} nm wide in the netlist and {wanted} nm in the record")
    for key in sorted(set(extracted) - used, key=str):
        failures.append(f"the netlist has a {key[0]} on gate {key[1]} that the record does not describe")
    return failures


def delay_limit_ps(recorded_ps):
    return max(DELAY_SHARE * recorded_ps, DELAY_FLOOR_PS)


def check_delay(recorded_ps, fresh_ps, bound_ps, listed):
    """Failures of one corner: a fresh worst delay off the record by more than the
    larger of 5% and 2 ps, or past the bound, unless the cell is listed as pending."""
    failures = []
    if abs(fresh_ps - recorded_ps) > delay_limit_ps(recorded_ps):
        failures.append(f"worst delay {fresh_ps:.1f} ps against {recorded_ps:.1f} ps in the record")
    if fresh_ps > bound_ps and not listed:
        failures.append(f"worst delay {fresh_ps:.1f} ps past the bound of {bound_ps:.1f} ps")
    return failures


def listed(name, path=PENDING):
    keys = [line.split()[0] for line in path.read_text().splitlines() if line.split()]
    return any(key.startswith(f"bbs:spec:{name}_") for key in keys)


def unsized(name, path=PENDING):
    """Whether signoff/pending lists the cell as not sized yet."""
    keys = [line.split()[0] for line in path.read_text().splitlines() if line.split()]
    return f"plan:sizing:{name}" in keys


def check_cell(name, plan, kit_folder, work):
    cell = build.description(name)
    record = build.sizing_record(name)
    if record.get("swept") is not True:
        return ["the record is a starting point, not swept, so it holds no delays to compare"]
    failures = check_widths(cell, record, bench.transistors(liberty.EXTRACTED / f"{name}.spice"), plan.grid)

    inverter = record["bench_inverter"]
    now = sweep.bench_inverter_widths(inverter["name"])
    for kind in ("nmos", "pmos"):
        if abs(round(now[kind] * 1000) - round(inverter[kind] * 1000)) > plan.grid:
            failures.append(f"the bench inverter {inverter['name']} has {kind} {now[kind]} um, "
                            f"the record {inverter[kind]} um")

    for corner in liberty.corners():
        figures = bench.run(name, corner, work / name / corner, kit_folder, inverter["name"])
        for output, recorded, bound in figures_of(record, corner):
            where = f"{corner}" if output is None else f"{output} at {corner}"
            failures += [f"{where}: {text}" for text in
                         check_delay(recorded, bench.worst_to(figures, output) * 1000, bound, listed(name))]
    return failures


def figures_of(record, corner):
    """(output, worst delay, bound) in ps of a record at one corner. A record of a cell
    of several bounded outputs gives them by output, else output is None."""
    worst, bound = record["worst_ps"], record["bound_ps"]
    if corner in worst:
        return [(None, worst[corner], bound[corner])]
    return [(output, worst[output][corner], bound[output][corner]) for output in worst]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crosscheck")
    parser.add_argument("names", nargs="*")
    args = parser.parse_args(argv)
    plan = template.load()
    names = args.names or [name for name in build.names()
                           if build.drawn(name) and build.description(name).get("kind") != "tap"]
    failed = opened = 0
    with tempfile.TemporaryDirectory() as work:
        for name in names:
            try:
                failures = check_cell(name, plan, ROOT / "build" / "bench" / "kit", Path(work))
            except (bench.BenchError, sweep.SweepError, liberty.CharacterisationError,
                    FileNotFoundError) as error:
                failures = [str(error)]
            except KeyError as error:
                failures = [f"the record lacks {error}"]
            if failures and unsized(name) and build.sizing_record(name).get("swept") is not True:
                print(f"OPEN {name}: a starting point, listed in signoff/pending as plan:sizing:{name}")
                opened += 1
                continue
            for text in failures:
                print(f"FAIL {name}: {text}")
            if not failures:
                print(f"PASS {name}")
            failed += bool(failures)
    print(f"crosscheck: {len(names) - failed - opened} of {len(names)} records pass, {opened} open")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
