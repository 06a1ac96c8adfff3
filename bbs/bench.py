import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass

import yaml

from bbs import build, kit, liberty, logic
from bbs.template import ROOT

REFERENCES = ROOT / "bench" / "references.yaml"
KIT_LIBERTY = ("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")

BENCH_INVERTER = "bbs_inv_1"
LOAD_INVERTERS = 2

# Every input of the cell is driven by a bench inverter, whose own input is a straight
# ramp of this length from 0 to 100%.
RAMP_NS = 0.1
EDGE_NS = 0.1
SETTLE_NS = 3.0
STEP_PS = 10


class BenchError(RuntimeError):
    pass


@dataclass
class Subject:
    """A cell or a chain of kit cells in the bench."""
    name: str
    pins: dict
    function: dict
    netlists: list
    instances: list = None     # for a chain: [(cell, {port: net})]

    def description(self):
        return {"name": self.name, "pins": self.pins, "function": self.function}


def references(path=None):
    path = path or REFERENCES
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("composites", {}), dict):
        raise BenchError(f"{path}: we expect functions and composites")
    for function, entry in data.items():
        if function == "composites":
            continue
        if not isinstance(entry, dict) or not isinstance(entry.get("reference"), str) \
                or not isinstance(entry.get("cells"), list):
            raise BenchError(f"{path}: function {function} needs a reference and its cells")
    return data


def kit_function(name):
    """Pins and function of a kit cell from the kit's typical Liberty."""
    text = kit.path("ihp-sg13g2", *KIT_LIBERTY).read_text()
    start = text.find(f"cell ({name})")
    if start < 0:
        raise BenchError(f"the kit's Liberty has no cell {name}")
    end = text.find("\n  cell (", start + 1)
    body = text[start:end if end > 0 else len(text)]
    pins, function = {}, {}
    for match in re.finditer(r"pin \((\w+)\) \{\s*direction : \"(\w+)\";(.*?)\n    \}", body, re.S):
        pin, direction, rest = match.groups()
        pins[pin] = direction
        found = re.search(r'function : "([^"]+)";', rest)
        if found:
            function[pin] = found.group(1).replace("&", "*").replace("|", "+")
    if not function:
        raise BenchError(f"the kit's Liberty gives no function for {name}")
    return pins, function


def subject(name, folder):
    """A bench subject by name: one of our cells, a kit cell or a composite of the
    references, with the extracted netlists that it needs from folder."""
    data = references()
    composites = data.get("composites", {})
    if name in composites:
        entry = composites[name]
        cells = sorted({instance["cell"] for instance in entry["instances"]})
        return Subject(name, entry["pins"], entry["function"],
                       [folder / f"{cell}.spice" for cell in cells],
                       [(instance["cell"], instance["pins"]) for instance in entry["instances"]])
    if name.startswith("sg13g2_"):
        pins, function = kit_function(name)
        return Subject(name, pins, function, [folder / f"{name}.spice"])
    cell = build.description(name)
    return Subject(name, cell["pins"], cell["function"], [folder / f"{name}.spice"])


def subckt_ports(path, name):
    try:
        text = path.read_text()
    except OSError:
        raise BenchError(f"no extracted netlist {liberty.shown(path)}, run `signoff extract` "
                         f"first") from None
    return liberty.ports(text, name)


def number(value):
    return f"{value:.6g}"


def transistors(path):
    """Width in nm by (model, gate, drain and source) of a netlist's transistors,
    with devices of one key summed, as the fingers of a folded device are."""
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise BenchError(f"no extracted netlist {liberty.shown(path)}") from None
    found = {}
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        model = words[5]
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        match = re.search(r"\bw=([\d.]+)u\b", line)
        if match is None:
            raise BenchError(f"{liberty.shown(path)}: cannot read the width of {line.strip()!r}")
        drain, gate, source = (word.lower() for word in words[1:4])
        key = (model, gate, frozenset((drain, source)))
        found[key] = found.get(key, 0) + round(float(match.group(1)) * 1000)
    return found


def inverter_lines(inverter, ports, names, outputs):
    """The bench inverter on each input, driven from drive_PIN, by pin, and the
    LOAD_INVERTERS on each output. ports is the inverter's port order."""
    if sorted(ports) != ["A", "VDD", "VSS", "Y"]:
        raise BenchError(f"{inverter} has ports {ports}, we expect A, Y, VDD and VSS")

    def line(label, a, y):
        nets = {"A": a, "Y": y, "VDD": "VDD", "VSS": "VSS"}
        return f"x{label} {' '.join(nets[port] for port in ports)} {inverter}"

    drivers = {pin: line(f"drive_{pin}", f"drive_{pin}", pin) for pin in names}
    loads = [line(f"load_{output}_{index}", output, f"load_{output}_{index}")
             for output in outputs for index in range(LOAD_INVERTERS)]
    return drivers, loads


def deck(subject, corner, inverter, inverter_netlist, cases):
    """The bench of one subject at one corner. Every input has its bench inverter, and
    every output drives LOAD_INVERTERS of them."""
    names = [pin for pin, direction in subject.pins.items() if direction == "input"]
    outputs = [pin for pin, direction in subject.pins.items() if direction == "output"]
    drivers, loads = inverter_lines(inverter, subckt_ports(inverter_netlist, inverter), names, outputs)
    vdd = corner.vdd
    includes = {str(path.resolve()) for path in subject.netlists} | {str(inverter_netlist.resolve())}
    lines = [f"* {subject.name} in the sizing bench at {corner.name}, written by bbs.bench",
             f".lib cornerMOSlv.lib {corner.section}"]
    lines += [f".include {path}" for path in sorted(includes)]
    lines += [f".temp {number(corner.temp)}",
              " ".join([".param"] + [f"begin_{p}=0 end_{p}=0" for p in names]),
              f"vvdd VDD 0 {number(vdd)}", "vvss VSS 0 0"]

    for pin in names:
        lines.append(f"vdrive_{pin} drive_{pin} 0 PWL(0 {{begin_{pin}}} {number(EDGE_NS)}n "
                     f"{{begin_{pin}}} {number(EDGE_NS + RAMP_NS)}n {{end_{pin}}})")
        lines.append(drivers[pin])
    lines += loads
    if subject.instances:
        for index, (cell, connections) in enumerate(subject.instances):
            ports = subckt_ports(next(p for p in subject.netlists if p.stem == cell), cell)
            nets = [connections.get(port, port) for port in ports]
            lines.append(f"xpart{index} {' '.join(nets)} {cell}")
    else:
        ports = subckt_ports(subject.netlists[0], subject.name)
        lines.append(f"xcell {' '.join(ports)} {subject.name}")

    lines += [".control", "set noaskquit", "set num_threads=1"]
    middle = vdd / 2
    stop = EDGE_NS + RAMP_NS + SETTLE_NS
    end = stop - 2 * STEP_PS / 1000
    for identity, case in enumerate(cases):
        levels = dict(case.state)
        lines.append(f"echo BEGIN {identity}")
        for pin in names:
            # The bench inverter turns its own input over.
            if pin == case.pin:
                begin, end_level = (vdd, 0) if case.rising else (0, vdd)
            else:
                begin = end_level = 0 if levels[pin] else vdd
            lines.append(f"alterparam begin_{pin}={number(begin)}")
            lines.append(f"alterparam end_{pin}={number(end_level)}")
        edge_in = "rise" if case.rising else "fall"
        edge_out = "rise" if case.output_rising else "fall"
        lines += ["reset", f"tran {STEP_PS}p {number(stop)}n",
                  f"meas tran delay trig v({case.pin}) val={number(middle)} {edge_in}=1 "
                  f"targ v({case.output}) val={number(middle)} {edge_out}=1",
                  f"meas tran final find v({case.output}) at={number(end)}n",
                  f"echo POINT {identity} $&delay $&final"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(output, subject, corner, cases):
    """Delay in ns of each case. An ngspice error, a missing case, an unreadable line
    or an output that has not settled fails, naming the subject, case and corner."""
    def fail(identity, why):
        where = cases[identity].label() if identity is not None else "the bench"
        raise BenchError(f"{subject.name} at {corner.name}: {where}: {why}")

    current = None
    found = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["BEGIN"] and len(words) == 2 and words[1].isdigit():
            current = int(words[1])
            continue
        if words[:1] == ["POINT"]:
            if len(words) < 2 or not words[1].isdigit() or int(words[1]) >= len(cases):
                raise BenchError(f"{subject.name} at {corner.name}: cannot read {line.strip()!r}")
            identity = int(words[1])
            try:
                delay, final = (float(word) for word in words[2:])
            except ValueError:
                fail(identity, f"cannot read the measurement line {line.strip()!r}")
            if identity in found:
                fail(identity, "measured twice")
            target = corner.vdd if cases[identity].output_rising else 0
            if abs(final - target) > liberty.SETTLED * corner.vdd:
                fail(identity, "the output has not settled at the end of the run")
            if not delay > 0:
                fail(identity, f"the delay {delay} s is not positive")
            found[identity] = delay * 1e9
            continue
        if current is not None and liberty.FAILURES.search(line):
            fail(current, f"ngspice reports {line.strip()!r}")
    for identity in range(len(cases)):
        if identity not in found:
            fail(identity, "no measurement, ngspice stopped before it")
    return found


def worst(delays):
    """The index and delay of the slowest case. Ties keep the first."""
    best = None
    for index, delay in delays.items():
        if best is None or delay > best[1]:
            best = (index, delay)
    if best is None:
        raise BenchError("no case to pick the worst of")
    return best


def pattern(cell):
    """The paper's pattern for a one-stage branch cell, as (pin, state of the other
    inputs): the top device of the longest PMOS chain switches, the rest of its chain
    is on and every other PMOS chain has a device off. None where the cell has more
    than one stage or no input state gives the pattern."""
    stages = logic.stages(cell)
    if len(stages) != 1:
        return None
    chains = stages[0].pmos
    critical = max(chains, key=len)
    top = critical[0]

    # A PMOS conducts on a low gate.
    levels = {gate: False for gate in critical[1:]}
    for other in chains:
        if other is critical:
            continue
        free = [gate for gate in other if gate not in levels and gate != top]
        if not free:
            return None
        levels[free[0]] = True
    names = [pin for pin, direction in cell["pins"].items() if direction == "input"]
    return top, tuple((name, levels.get(name, False)) for name in names if name != top)


def run(name, corner_name, folder, kit_folder, inverter=BENCH_INVERTER, netlists=None):
    """Run the bench of one subject at one corner, and return its figures. netlists
    names the folder of our cell's extracted netlist, if not the library's."""
    corner = liberty.corners()[corner_name]
    source = kit_folder if name.startswith("sg13g2_") else (netlists or liberty.EXTRACTED)
    item = subject(name, source)
    inverter_folder = kit_folder if inverter.startswith("sg13g2_") else liberty.EXTRACTED
    cases = liberty.cases(item.description())
    if not cases:
        raise BenchError(f"{name} has no arc to time")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.path("ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder / ".spiceinit")
    text = deck(item, corner, inverter, inverter_folder / f"{inverter}.spice", cases)
    (folder / "bench.sp").write_text(text)
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name} at {corner_name}: ngspice exited with {result.returncode}")
    delays = read(result.stdout + result.stderr, item, corner, cases)
    index, delay = worst(delays)
    figures = {"subject": name, "corner": corner_name, "bench_inverter": inverter,
               "worst_ns": delay, "worst_case": cases[index].label(),
               "cases": {cases[i].label(): d for i, d in delays.items()}}
    if not name.startswith("sg13g2_"):
        found = pattern(build.description(name))
        if found is not None:
            top, state = found
            matches = [i for i, case in enumerate(cases)
                       if case.pin == top and case.state == state and case.output_rising]
            if len(matches) != 1:
                raise BenchError(f"{name}: the paper's pattern is no single case of the bench")
            figures["pattern_ns"] = delays[matches[0]]
            figures["pattern_case"] = cases[matches[0]].label()
    return figures


def write(name, corner_name, out, inverter=BENCH_INVERTER):
    folder = out / "run" / f"{name}-{inverter}-{corner_name}"
    figures = run(name, corner_name, folder, out / "kit", inverter)
    target = out / corner_name / f"{name}-{inverter}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(figures, indent=1, sort_keys=True))


def subjects():
    """Every (subject, bench inverter) that the bounds need: each function's kit
    reference, and each of our drawn cells in the bench of its function."""
    data = references()
    found = []
    for function, entry in data.items():
        if function == "composites":
            continue
        inverter = entry.get("bench_inverter", BENCH_INVERTER)
        found.append((entry["reference"], inverter))
        found += [(cell, inverter) for cell in entry["cells"]
                  if cell in build.names() and build.drawn(cell)]
    unique = []
    for item in found:
        if item not in unique:
            unique.append(item)
    return unique


def kit_cells():
    data = references()
    names = set()
    for function, entry in data.items():
        if function == "composites":
            for composite in entry.values():
                names |= {instance["cell"] for instance in composite["instances"]}
            continue
        for name in (entry["reference"], entry.get("bench_inverter", BENCH_INVERTER)):
            if name.startswith("sg13g2_") and name not in data.get("composites", {}):
                names.add(name)
    return sorted(names)


def worst_to(figures, output):
    """The worst delay of a run, or of its arcs to one output."""
    if output is None:
        return figures["worst_ns"]
    return worst_case_to(figures, output)[1]


def worst_case_to(figures, output):
    """The label and delay of the worst case of a run, or of its arcs to one output.
    Ties keep the first."""
    if output is None:
        return figures["worst_case"], figures["worst_ns"]
    cases = [(label, delay) for label, delay in figures["cases"].items() if f" -> {output}," in label]
    if not cases:
        raise BenchError(f"{figures['subject']} has no arc to {output}")
    return max(cases, key=lambda case: case[1])


def bounds(out):
    """The text of bench/bounds.yaml from the runs under out: each function's bound
    per corner, and each of our drawn cells' worst delay against it."""
    data = references()
    corners = list(liberty.corners())

    def figures(name, inverter, corner):
        path = out / corner / f"{name}-{inverter}.json"
        if not path.is_file():
            raise BenchError(f"no bench run of {name} at {corner} ({liberty.shown(path)})")
        return json.loads(path.read_text())

    lines = ["# Generated by `python3 -m bbs bounds` from the sizing bench runs of `make bounds`. "
             "Do not edit.", "functions:"]
    for function, entry in data.items():
        if function == "composites":
            continue
        inverter = entry.get("bench_inverter", BENCH_INVERTER)
        lines.append(f"  {function}:")
        lines.append(f"    reference: {entry['reference']}")
        lines.append(f"    bench_inverter: {inverter}")
        bound = {corner: worst_to(figures(entry["reference"], inverter, corner), None)
                 for corner in corners}
        lines.append("    bound_ps: {" + ", ".join(f"{c}: {bound[c] * 1000:.1f}" for c in corners) + "}")
        lines.append("    cells:")
        for cell in entry["cells"]:
            if cell not in build.names() or not build.drawn(cell):
                lines.append(f"      {cell}: not drawn")
                continue
            runs = {corner: worst_to(figures(cell, inverter, corner), entry.get("output"))
                    for corner in corners}
            worst = ", ".join(f"{c}: {runs[c] * 1000:.1f}" for c in corners)
            meets = all(runs[c] <= bound[c] for c in corners)
            lines.append(f"      {cell}: {{worst_ps: {{{worst}}}, meets: {str(meets).lower()}}}")
    return "\n".join(lines) + "\n"


# Timing of one case in signoff's deck: the other inputs take their levels, then the
# edge under test comes after SETUP_NS.
SETUP_NS = 1.0


def signoff_deck(name, inverter, ports_of):
    """The bench of one of our cells as a deck for signoff's spec check, all cases one
    after another in one transient. signoff supplies the models, the cells and vdd.
    ports_of(cell) gives a cell's port order."""
    cell = build.description(name)
    item = Subject(name, cell["pins"], cell["function"], [])
    cases = liberty.cases(item.description())
    if not cases:
        raise BenchError(f"{name} has no arc to time")
    names = [pin for pin, direction in cell["pins"].items() if direction == "input"]
    outputs = [pin for pin, direction in cell["pins"].items() if direction == "output"]
    drivers, loads = inverter_lines(inverter, ports_of(inverter), names, outputs)
    slot = SETUP_NS + RAMP_NS + SETTLE_NS

    def level(high):
        return "{vdd}" if high else "0"

    # The bench inverter turns its input over, so each source holds the inverse.
    points = {pin: [] for pin in names}
    for index, case in enumerate(cases):
        start = index * slot
        states = dict(case.state)
        for pin in names:
            before = (not case.rising) if pin == case.pin else states[pin]
            after = case.rising if pin == case.pin else states[pin]
            if not points[pin]:
                points[pin].append((0, level(not before)))
            else:
                points[pin].append((start, points[pin][-1][1]))
            points[pin].append((start + RAMP_NS, level(not before)))
            points[pin].append((start + SETUP_NS, level(not before)))
            points[pin].append((start + SETUP_NS + RAMP_NS, level(not after)))

    lines = [f"* Generated by bbs.bench: {name} in the sizing bench with {inverter}. Do not edit.",
             "vvdd VDD 0 {vdd}", "vvss VSS 0 0"]
    for pin in names:
        pwl = " ".join(f"{number(time)}n {value}" for time, value in points[pin])
        lines.append(f"vdrive_{pin} drive_{pin} 0 PWL({pwl})")
        lines.append(drivers[pin])
    lines += loads
    lines.append(f"xcell {' '.join(ports_of(name))} {name}")
    lines.append(f".tran {STEP_PS}p {number(len(cases) * slot)}n")
    labels = []
    for index, case in enumerate(cases):
        edge_in = "rise" if case.rising else "fall"
        edge_out = "rise" if case.output_rising else "fall"
        after = number(index * slot + SETUP_NS - RAMP_NS / 2)
        lines.append(f".meas tran case{index} trig v({case.pin}) val={{vdd/2}} {edge_in}=1 td={after}n "
                     f"targ v({case.output}) val={{vdd/2}} {edge_out}=1 td={after}n")
        labels.append(f"case{index}")
    lines.append(f".meas tran worst_ps param='{greatest(labels)}*1e12'")
    # A cell of several outputs is bounded output by output.
    if len(outputs) > 1:
        for output in outputs:
            mine = [label for label, case in zip(labels, cases) if case.output == output]
            lines.append(f".meas tran worst_{output}_ps param='{greatest(mine)}*1e12'")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def greatest(labels):
    """An expression of ngspice for the greatest of measurements."""
    nested = labels[-1]
    for label in reversed(labels[:-1]):
        nested = f"max({label},{nested})"
    return nested


def spec_rows(out, ports_of):
    """The decks and the text of signoff/bounds.toml for our drawn cells, swept or not: a
    bench and one spec row per cell and corner, with the bound of the cell's function."""
    data = references()
    corners = list(liberty.corners())
    limits = yaml.safe_load((out / "bounds.yaml").read_text())["functions"]
    decks = out / "decks"
    decks.mkdir(parents=True, exist_ok=True)
    lines = ["# Generated by `python3 -m bbs spec` from bench/references.yaml and the bounds of "
             "`make bounds`. Do not edit."]
    benched = []
    for function, entry in data.items():
        if function == "composites":
            continue
        inverter = entry.get("bench_inverter", BENCH_INVERTER)
        for cell in entry["cells"]:
            if cell not in build.names() or not build.drawn(cell):
                continue
            if cell not in benched:
                (decks / f"{cell}.sp").write_text(signoff_deck(cell, inverter, ports_of))
                lines += ["", "[[bench]]", f"name = \"{cell}\"", f"deck = \"bench/decks/{cell}.sp\""]
                benched.append(cell)
            output = entry.get("output")
            row = f"{cell}_{output}" if output else cell
            figure = f"{cell}.worst_{output}_ps" if output else f"{cell}.worst_ps"
            for corner in corners:
                bound = limits[function]["bound_ps"][corner]
                lines += ["", "[[spec]]", f"name = \"{row}_{corner}\"", f"figure = \"{figure}\"",
                          f"max = {bound}", "unit = \"ps\"", f"corners = [\"{corner}\"]",
                          f"reason = \"the bound is the delay of {entry['reference']} in the same bench "
                          f"at each corner, so each corner has its own row\""]
    return "\n".join(lines) + "\n"


def ports(name):
    """A cell's port order: ours from its committed schematic, the kit's from its
    netlist."""
    if name.startswith("sg13g2_"):
        path = kit.path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    else:
        path = ROOT / "spice" / f"{name}.spice"
    return subckt_ports(path, name)
