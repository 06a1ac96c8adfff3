import argparse
import sys
from pathlib import Path

from bbs import adder, arrangement, bench, build, flow, kit, liberty, paths, rules, sweep, template


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bbs")
    parser.add_argument("--kit", default="ihp-sg13g2")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("template", help="print the template's derived limits")
    cells = commands.add_parser("cells", help="draw cells and write their views")
    cells.add_argument("names", nargs="*")
    cells.add_argument("--out", default="build")
    start = commands.add_parser("start", help="write a cell's starting sizing record")
    start.add_argument("name")
    place = commands.add_parser("place", help="search a swept record's placement and wiring again")
    place.add_argument("name")
    corner = commands.add_parser("arrangement", help="place drawn cells in two rows that share a rail")
    corner.add_argument("case", help="YAML case, as tests/cases/arrangement/corner.yaml")
    corner.add_argument("--cells", default="build/gds")
    corner.add_argument("--out", default="build/arrangement")
    variants = commands.add_parser("variants", help="draw a library cell at other widths")
    variants.add_argument("list", help="YAML list of variants, as tests/cases/widths.yaml")
    variants.add_argument("--out", default="build/widths")
    characterise = commands.add_parser("characterise", help="characterise one part of a cell at one corner")
    characterise.add_argument("name")
    characterise.add_argument("corner")
    characterise.add_argument("part")
    characterise.add_argument("--out", default="build/lib")
    merged = commands.add_parser("liberty", help="write one corner's Liberty from its characterisations")
    merged.add_argument("corner")
    merged.add_argument("--out", default="build/lib")
    models = commands.add_parser("models", help="write the Verilog models with delays from a Liberty")
    models.add_argument("liberty")
    models.add_argument("--out", default="build")
    timed = commands.add_parser("bench", help="time a cell or a kit reference in the sizing bench")
    timed.add_argument("name")
    timed.add_argument("corner")
    timed.add_argument("--inverter", default=bench.BENCH_INVERTER)
    timed.add_argument("--out", default="build/bench")
    commands.add_parser("subjects", help="print the bench runs that the bounds need, as NAME:INVERTER")
    commands.add_parser("kit-cells", help="print the kit cells that the bench needs extracted")
    limits = commands.add_parser("bounds", help="write the bounds from the bench runs")
    limits.add_argument("--out", default="build/bench")
    rows = commands.add_parser("spec", help="write signoff's bench decks and spec rows from the bounds")
    rows.add_argument("--out", default="build/bench")
    size = commands.add_parser("size", help="size a cell against its bound and write its record")
    size.add_argument("name")
    size.add_argument("--out", default="build/loop")
    size.add_argument("--workers", type=int, default=None)
    size.add_argument("--one-finger", action="store_true",
                      help="walk only the arrangement of one finger in every stage")
    block = commands.add_parser("block", help="place and route a block of our cells with the flow")
    block.add_argument("name")
    block.add_argument("--out", default="build/block")
    block.add_argument("--jobs", type=int, default=1)
    timing = commands.add_parser("paths", help="time a routed block's worst path in OpenSTA and ngspice")
    timing.add_argument("name")
    timing.add_argument("--out", default="build/block")
    netlist = commands.add_parser("adder", help="write the netlist of ripple8 in one style")
    netlist.add_argument("path")
    netlist.add_argument("--style", choices=list(adder.STYLES), default="branch")
    commands.add_parser("corners", help="print the corners that the Liberty covers")
    commands.add_parser("characterised", help="print the cells that the Liberty holds")
    commands.add_parser("parts", help="print every part of the characterisation, as CORNER/NAME/PART")
    args = parser.parse_args(argv)

    try:
        kit.root(args.kit)
        table = rules.load()
        if table.kit != args.kit:
            raise kit.KitError(f"the rule table is for {table.kit}, not {args.kit}")
        plan = template.load(table=table)
        if args.command == "template":
            for key, value in plan.limits().items():
                print(f"{key:28} {value}")
        elif args.command == "start":
            (build.SIZING / f"{args.name}.yaml").write_text(build.starting_record(args.name, plan))
        elif args.command == "place":
            (build.SIZING / f"{args.name}.yaml").write_text(build.placed_record(args.name, plan))
        elif args.command == "models":
            liberty.write_models(Path(args.liberty), Path(args.out), args.liberty)
        elif args.command == "bench":
            bench.write(args.name, args.corner, Path(args.out).resolve(), args.inverter)
        elif args.command == "subjects":
            print(" ".join(f"{name}:{inverter}" for name, inverter in bench.subjects()))
        elif args.command == "kit-cells":
            print(" ".join(bench.kit_cells()))
        elif args.command == "bounds":
            target = Path(args.out) / "bounds.yaml"
            target.write_text(bench.bounds(Path(args.out).resolve()))
        elif args.command == "spec":
            out = Path(args.out).resolve()
            (out / "bounds.toml").write_text(bench.spec_rows(out, bench.ports))
        elif args.command == "size":
            folder = Path(args.out).resolve() / args.name
            text = sweep.sweep(args.name, plan, folder, args.workers, args.one_finger)
            (build.SIZING / f"{args.name}.yaml").write_text(text)
        elif args.command == "block":
            flow.run_block(args.name, Path(args.out), args.jobs)
        elif args.command == "paths":
            for (half, corner), found in paths.compare(args.name, Path(args.out).resolve() / args.name).items():
                path = found["path"]
                print(f"{half or args.name} at {corner}: {path.start} to {path.end} through "
                      f"{len(path.stages)} cells, OpenSTA {found['sta'] * 1000:.1f} ps, "
                      f"ngspice {found['ngspice'] * 1000:.1f} ps")
        elif args.command == "adder":
            adder.write(args.path, style=args.style)
        elif args.command == "corners":
            print(" ".join(liberty.corners()))
        elif args.command == "characterised":
            print(" ".join(liberty.characterised()))
        elif args.command == "characterise":
            liberty.run_cell(args.name, args.corner, Path(args.out).resolve(), args.part)
        elif args.command == "parts":
            print(" ".join(liberty.parts()))
        elif args.command == "liberty":
            liberty.merge(args.corner, Path(args.out).resolve(), plan)
        elif args.command == "arrangement":
            for name in arrangement.write(Path(args.case), Path(args.cells), plan, Path(args.out)):
                print(name)
        elif args.command == "variants":
            build.build_variants(Path(args.list).resolve(), plan, Path(args.out))
        else:
            build.build_all(plan, Path(args.out), args.names)
    except (kit.KitError, liberty.CharacterisationError, bench.BenchError, sweep.SweepError, flow.FlowError,
            paths.PathError,
            ValueError,
            FileNotFoundError, KeyError) as error:
        print(f"bbs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
