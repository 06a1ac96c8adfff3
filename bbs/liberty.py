import itertools
import json
import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass

from bbs import build, kit, logic
from bbs.template import ROOT

CORNERS = ROOT / "signoff" / "corners.toml"
EXTRACTED = ROOT / "build" / "extracted"

# The kit's own index of input slew (ns) and load (pF), so that our tables and the
# kit's can be compared point by point.
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# Thresholds in percent of the supply, as in the kit's Liberty.
DELAY_THRESHOLD = 50
SLEW_LOW, SLEW_HIGH = 20, 80

STEP_PS = 10
EDGE_NS = 0.1

# Time after the input ramp for the output to settle: a fixed part and a part per pF
# of load. Every point checks that its output has settled at the end.
SETTLE_NS = 2.0
SETTLE_NS_PER_PF = 100.0
SETTLED = 0.01

# The point of the tt tables that the Verilog models take as their specify delays.
SPECIFY_POINT = (1, 1)


class CharacterisationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Case:
    """One input edge under one state of the other inputs. output is the output that
    it moves, or None where every output stays."""
    output: str
    pin: str
    state: tuple        # ((pin, level), ...) of the other inputs
    rising: bool        # the input's edge
    output_rising: bool

    def label(self):
        side = " ".join(f"{pin}={int(level)}" for pin, level in self.state) or "no other input"
        edge = "rising" if self.rising else "falling"
        target = self.output or "no output"
        return f"{self.pin} -> {target}, {self.pin} {edge}, {side}"

    def when(self):
        return "&".join(pin if level else f"!{pin}" for pin, level in self.state)


def corners(path=None):
    path = path or CORNERS
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacterisationError(f"cannot read the corners in {path}: {error}") from None
    found = {}
    for entry in data.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], f"mos_{entry['process']}",
                                          float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise CharacterisationError(f"{path}: corner {entry!r} lacks name, process, vdd "
                                        f"or temp") from None
    if not found:
        raise CharacterisationError(f"{path} names no corner")
    return found


def inputs_of(cell):
    return [pin for pin, direction in cell["pins"].items() if direction == "input"]


def functions(cell):
    names = inputs_of(cell)
    return {output: logic.parse(expression, names)
            for output, expression in (cell.get("function") or {}).items()}


def cases(cell):
    """Every input edge that moves an output, under every state of the other inputs
    that lets it through."""
    names = inputs_of(cell)
    found = []
    for output, tree in functions(cell).items():
        for pin in names:
            others = [name for name in names if name != pin]
            for levels in itertools.product((False, True), repeat=len(others)):
                values = dict(zip(others, levels))
                low = logic.evaluate(tree, {**values, pin: False})
                high = logic.evaluate(tree, {**values, pin: True})
                if low == high:
                    continue
                state = tuple(zip(others, levels))
                for rising in (True, False):
                    found.append(Case(output, pin, state, rising, high if rising else low))
    return found


def quiet_cases(cell):
    """Every input edge that moves no output, under each state of the other inputs."""
    names = inputs_of(cell)
    trees = functions(cell)
    found = []
    for pin in names:
        others = [name for name in names if name != pin]
        for levels in itertools.product((False, True), repeat=len(others)):
            values = dict(zip(others, levels))
            if any(logic.evaluate(tree, {**values, pin: False}) != logic.evaluate(tree, {**values, pin: True})
                   for tree in trees.values()):
                continue
            for rising in (True, False):
                found.append(Case(None, pin, tuple(zip(others, levels)), rising, None))
    return found


def sense(cell, output, pin):
    """Liberty's timing sense of an arc from its cases."""
    kinds = {case.rising == case.output_rising for case in cases(cell)
             if case.output == output and case.pin == pin}
    if kinds == {True}:
        return "positive_unate"
    if kinds == {False}:
        return "negative_unate"
    return "non_unate"


def ports(netlist_text, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", netlist_text, re.M | re.I)
    if not match:
        raise CharacterisationError(f"the extracted netlist has no subcircuit {name}")
    return match.group(1).split()


def stop_time(slew, load):
    return EDGE_NS + slew / ((SLEW_HIGH - SLEW_LOW) / 100) + SETTLE_NS + SETTLE_NS_PER_PF * load


def number(value):
    return f"{value:.6g}"


def deck(cell, corner, netlist, points):
    """The ngspice bench of one cell at one corner. points lists (id, case, slew,
    load). Each point prints BEGIN id and then one POINT line of its measurements."""
    name = cell["name"]
    text = netlist.read_text()
    order = ports(text, name)
    names = inputs_of(cell)
    outputs = [pin for pin, direction in cell["pins"].items() if direction == "output"]
    vdd = corner.vdd
    lines = [f"* {name} at {corner.name}, written by bbs.liberty",
             f".lib cornerMOSlv.lib {corner.section}",
             f".include {netlist}",
             f".temp {number(corner.temp)}",
             " ".join([".param ramp=0.1n"] + [f"begin_{p}=0 end_{p}=0" for p in names]),
             f"vvdd VDD 0 {number(vdd)}",
             "vvss VSS 0 0"]
    for pin in names:
        lines.append(f"v{pin} {pin} 0 PWL(0 {{begin_{pin}}} {number(EDGE_NS)}n {{begin_{pin}}} "
                     f"{{{number(EDGE_NS)}n+ramp}} {{end_{pin}}})")
    lines.append(f"x1 {' '.join(order)} {name}")
    for output in outputs:
        lines.append(f"cload_{output} {output} 0 {{load_{output}}}")
    if outputs:
        lines.append(".param " + " ".join(f"load_{output}=1f" for output in outputs))
    lines += [".control", "set noaskquit", "set num_threads=1"]

    middle = vdd * DELAY_THRESHOLD / 100
    low, high = vdd * SLEW_LOW / 100, vdd * SLEW_HIGH / 100
    for identity, case, slew, load in points:
        ramp = slew / ((SLEW_HIGH - SLEW_LOW) / 100)
        stop = stop_time(slew, load)
        levels = dict(case.state)
        lines.append(f"echo BEGIN {identity}")
        lines.append(f"alterparam ramp={number(ramp)}n")
        for pin in names:
            if pin == case.pin:
                begin, end = (0, vdd) if case.rising else (vdd, 0)
            else:
                begin = end = vdd if levels[pin] else 0
            lines.append(f"alterparam begin_{pin}={number(begin)}")
            lines.append(f"alterparam end_{pin}={number(end)}")
        for output in outputs:
            lines.append(f"alterparam load_{output}={number(load if output == case.output else LOADS[0])}p")
        lines += ["reset", f"tran {STEP_PS}p {number(stop)}n"]
        end = number(stop - 2 * STEP_PS / 1000)
        if case.output is None:
            lines += [
                f"meas tran supply integ i(vvdd) from={number(EDGE_NS)}n to={number(stop)}n",
                f"meas tran charge integ i(v{case.pin}) from={number(EDGE_NS)}n to={number(stop)}n",
                f"meas tran rest find i(vvdd) at={end}n",
                f"echo POINT {identity} $&supply $&charge $&rest",
            ]
            continue
        edge_in = "rise" if case.rising else "fall"
        edge_out = "rise" if case.output_rising else "fall"
        first, second = (low, high) if case.output_rising else (high, low)
        out = case.output
        lines += [
            f"meas tran delay trig v({case.pin}) val={number(middle)} {edge_in}=1 "
            f"targ v({out}) val={number(middle)} {edge_out}=1",
            f"meas tran slew trig v({out}) val={number(first)} {edge_out}=1 "
            f"targ v({out}) val={number(second)} {edge_out}=1",
            f"meas tran supply integ i(vvdd) from={number(EDGE_NS)}n to={number(stop)}n",
            f"meas tran charge integ i(v{case.pin}) from={number(EDGE_NS)}n to={number(stop)}n",
            f"meas tran rest find i(vvdd) at={end}n",
            f"meas tran final find v({out}) at={end}n",
            f"echo POINT {identity} $&delay $&slew $&supply $&charge $&rest $&final",
        ]
    for index, levels in enumerate(itertools.product((False, True), repeat=len(names))):
        lines.append(f"echo BEGIN leak{index}")
        for pin, level in zip(names, levels):
            lines.append(f"alterparam begin_{pin}={number(vdd if level else 0)}")
            lines.append(f"alterparam end_{pin}={number(vdd if level else 0)}")
        currents = " ".join(f"$&i(v{pin})" for pin in names)
        lines += ["reset", "op", f"echo LEAK leak{index} $&i(vvdd) {currents}".rstrip()]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def grid(cell):
    """Every (id, case, slew, load) that a cell's bench runs. An edge that moves no
    output runs at each slew with the least load."""
    points = []
    for number_case, case in enumerate(cases(cell)):
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                points.append((f"c{number_case}s{i}l{j}", case, slew, load))
    for number_case, case in enumerate(quiet_cases(cell)):
        for i, slew in enumerate(SLEWS):
            points.append((f"q{number_case}s{i}", case, slew, LOADS[0]))
    return points


FAILURES = re.compile(r"error|abort|failed|singular|too small|no convergence", re.I)


def read(output, cell, corner, points, states):
    """The measurements of a bench's output by id. A point that printed an error, a
    missing point, or a line that does not read as numbers fails, naming the cell,
    the arc and the corner."""
    labels = {identity: f"{case.label()}, slew {slew} ns, load {load} pF"
              for identity, case, slew, load in points}
    labels.update({f"leak{index}": "leakage with " + " ".join(
        f"{pin}={int(level)}" for pin, level in zip(inputs_of(cell), levels)) or "leakage"
        for index, levels in enumerate(states)})

    def fail(identity, why):
        where = labels.get(identity, identity)
        raise CharacterisationError(f"{cell['name']} at {corner.name}: {where}: {why}")

    counts = {identity: 6 if case.output else 3 for identity, case, _, _ in points}
    counts.update({f"leak{index}": 1 + len(inputs_of(cell)) for index in range(len(states))})
    current = None
    found = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["BEGIN"] and len(words) == 2:
            current = words[1]
            continue
        if words[:1] in (["POINT"], ["LEAK"]):
            identity = words[1] if len(words) > 1 else None
            if identity not in labels:
                raise CharacterisationError(f"{cell['name']} at {corner.name}: cannot read "
                                            f"{line.strip()!r}")
            wanted = counts[identity]
            try:
                values = [float(word) for word in words[2:]]
            except ValueError:
                values = []
            if len(values) != wanted or not all(math.isfinite(v) for v in values):
                fail(identity, f"cannot read the measurement line {line.strip()!r}")
            if identity in found:
                fail(identity, "measured twice")
            found[identity] = values
            continue
        if current is not None and FAILURES.search(line):
            fail(current, f"ngspice reports {line.strip()!r}")
    missing = [identity for identity in labels if identity not in found]
    if missing:
        fail(missing[0], "no measurement, ngspice stopped before it")
    return found


def measure(corner, values, case, slew, load):
    """Delay and slew in ns, internal energy in pJ and input charge in pC of one
    point, or None where the output has not settled. The energy is drawn from VDD,
    less the static current at the end and less the load's C V^2 where the output
    rises."""
    if case.output is None:
        supply, charge, rest = values
        delay = width = None
    else:
        delay, width, supply, charge, rest, final = values
        target = corner.vdd if case.output_rising else 0
        if abs(final - target) > SETTLED * corner.vdd:
            return None
    window = stop_time(slew, load) - EDGE_NS
    drawn = -supply * corner.vdd
    static = -rest * corner.vdd * window * 1e-9
    energy = drawn - static - (load * 1e-12 * corner.vdd ** 2 if case.output_rising else 0)
    result = {"energy": energy * 1e12, "charge": -charge * 1e12}
    if delay is not None:
        result.update(delay=delay * 1e9, slew=width * 1e9)
    return result


def slowest(candidates):
    """The candidate with the greatest delay. Ties keep the first."""
    best = None
    for candidate in candidates:
        if best is None or candidate["delay"] > best["delay"]:
            best = candidate
    return best


def characterise(cell, corner, netlist, folder):
    """Run one bench and return the cell's tables, capacitances and leakage."""
    points = grid(cell)
    states = list(itertools.product((False, True), repeat=len(inputs_of(cell))))
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.path("ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder / ".spiceinit")
    bench = folder / "bench.sp"
    bench.write_text(deck(cell, corner, netlist.resolve(), points))
    if shutil.which("ngspice") is None:
        raise CharacterisationError("ngspice is not on PATH")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", bench.name], cwd=folder, env=environment,
                         capture_output=True, text=True)
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise CharacterisationError(f"{cell['name']} at {corner.name}: ngspice exited with "
                                    f"{run.returncode}, see {folder / 'ngspice.log'}")
    found = read(run.stdout + run.stderr, cell, corner, points, states)
    return tables(cell, corner, points, states, found)


def tables(cell, corner, points, states, found):
    arcs = {}
    quiet = {}
    charges = {}
    for identity, case, slew, load in points:
        result = measure(corner, found[identity], case, slew, load)
        if result is None:
            raise CharacterisationError(f"{cell['name']} at {corner.name}: {case.label()}, "
                                        f"slew {slew} ns, load {load} pF: the output has not "
                                        f"settled at the end of the run")
        edge = "rise" if case.rising else "fall"
        if case.output is None:
            entry = quiet.setdefault(f"{case.pin} {case.when()}", {"pin": case.pin, "when": case.when()})
            entry.setdefault(f"energy_{edge}", [None] * len(SLEWS))[SLEWS.index(slew)] = result["energy"]
            continue
        result["state"] = case.label()
        key = (case.output, case.pin, "rise" if case.output_rising else "fall")
        arcs.setdefault(key, {}).setdefault((SLEWS.index(slew), LOADS.index(load)), []).append(result)
        charges.setdefault((case.pin, case.rising), []).append(result["charge"])

    timing = {}
    for (output, pin, edge), by_point in arcs.items():
        picked = {point: slowest(candidates) for point, candidates in by_point.items()}
        entry = timing.setdefault(f"{output} {pin}", {"output": output, "pin": pin,
                                                    "sense": sense(cell, output, pin)})
        for figure in ("delay", "slew", "energy"):
            entry[f"{figure}_{edge}"] = [[picked[(i, j)][figure] for j in range(len(LOADS))]
                                         for i in range(len(SLEWS))]
        entry[f"state_{edge}"] = picked[SPECIFY_POINT]["state"]

    capacitance = {}
    for pin in inputs_of(cell):
        rise = charges.get((pin, True))
        fall = charges.get((pin, False))
        if not rise or not fall:
            raise CharacterisationError(f"{cell['name']} at {corner.name}: input {pin} moves "
                                        f"no output, so it has no capacitance")
        capacitance[pin] = {"rise": abs(sum(rise) / len(rise)) / corner.vdd,
                            "fall": abs(sum(fall) / len(fall)) / corner.vdd}

    # Leakage is the power that every source gives, the inputs' too.
    names = inputs_of(cell)
    leakage = []
    for index, levels in enumerate(states):
        currents = found[f"leak{index}"]
        power = -corner.vdd * currents[0] - sum(corner.vdd * current
                                                for current, level in zip(currents[1:], levels) if level)
        leakage.append({"when": "&".join(pin if level else f"!{pin}" for pin, level in zip(names, levels)),
                        "value": power * 1e12 + 0.0})
    limits = {output: max_capacitance([entry for entry in timing.values() if entry["output"] == output])
              for output in {entry["output"] for entry in timing.values()}}
    return {"cell": cell["name"], "corner": corner.name, "timing": timing, "quiet": quiet,
            "max_capacitance": limits,
            "capacitance": capacitance, "leakage": leakage}


def max_capacitance(entries):
    """The greatest load at which every output transition of these arcs stays within
    the slowest input slew of the index, from the worst of each load's column and
    straight between columns."""
    worst = [max(entry[f"slew_{edge}"][i][j] for entry in entries for edge in ("rise", "fall")
                 for i in range(len(SLEWS))) for j in range(len(LOADS))]
    if worst[0] > SLEWS[-1]:
        raise CharacterisationError(f"the output transition is {worst[0]:.3f} ns at the least "
                                    f"load, past the index's {SLEWS[-1]} ns")
    for j in range(1, len(LOADS)):
        if worst[j] > SLEWS[-1]:
            share = (SLEWS[-1] - worst[j - 1]) / (worst[j] - worst[j - 1])
            return LOADS[j - 1] + share * (LOADS[j] - LOADS[j - 1])
    return LOADS[-1]


def area(cell, plan):
    sites = cell["sites"] if cell.get("kind") == "tap" else build.sizing_record(cell["name"])["sites"]
    return sites * plan.site_width * plan.height / 1e6


def values_text(rows, indent):
    inner = ", \\\n".join(f"{indent}  \"{', '.join(number(v) for v in row)}\"" for row in rows)
    return f"{indent}values ( \\\n{inner} \\\n{indent});"


def table(kind, template_name, rows, indent):
    return [f"{indent}{kind} ({template_name}) {{",
            f"{indent}  index_1 (\"{', '.join(map(str, SLEWS))}\");",
            f"{indent}  index_2 (\"{', '.join(map(str, LOADS))}\");",
            values_text(rows, indent + "  "),
            f"{indent}}}"]


def cell_text(cell, result, plan):
    name = cell["name"]
    lines = [f"  cell ({name}) {{", f"    area : {number(area(cell, plan))};"]
    leakage = result["leakage"]
    lines.append(f"    cell_leakage_power : {number(sum(e['value'] for e in leakage) / len(leakage))};")
    for entry in leakage:
        if entry["when"]:
            lines += ["    leakage_power () {", f"      value : {number(entry['value'])};",
                      f"      when : \"{entry['when']}\";", "    }"]
    for pin, direction in cell["pins"].items():
        lines.append(f"    pin ({pin}) {{")
        lines.append(f"      direction : {direction};")
        if direction == "input":
            cap = result["capacitance"][pin]
            lines += [f"      capacitance : {number((cap['rise'] + cap['fall']) / 2)};",
                      f"      rise_capacitance : {number(cap['rise'])};",
                      f"      fall_capacitance : {number(cap['fall'])};",
                      f"      max_transition : {SLEWS[-1]};"]
            for entry in result["quiet"].values():
                if entry["pin"] != pin:
                    continue
                lines += ["      internal_power () {", f"        when : \"{entry['when']}\";"]
                for kind in ("rise", "fall"):
                    lines += [f"        {kind}_power (quiet_energy_7) {{",
                              f"          index_1 (\"{', '.join(map(str, SLEWS))}\");",
                              f"          values (\"{', '.join(number(v) for v in entry[f'energy_{kind}'])}\");",
                              "        }"]
                lines.append("      }")
        else:
            expression = cell["function"][pin]
            lines += [f"      function : \"{liberty_function(expression, inputs_of(cell))}\";",
                      f"      max_capacitance : {number(result['max_capacitance'][pin])};"]
            for entry in result["timing"].values():
                if entry["output"] != pin:
                    continue
                lines += ["      timing () {", f"        related_pin : \"{entry['pin']}\";",
                          f"        timing_sense : {entry['sense']};",
                          "        timing_type : combinational;"]
                for kind, figure in (("cell_rise", "delay_rise"), ("rise_transition", "slew_rise"),
                                     ("cell_fall", "delay_fall"), ("fall_transition", "slew_fall")):
                    lines += table(kind, "delay_7x7", entry[figure], "        ")
                lines.append("      }")
                lines += ["      internal_power () {", f"        related_pin : \"{entry['pin']}\";"]
                lines += table("rise_power", "energy_7x7", entry["energy_rise"], "        ")
                lines += table("fall_power", "energy_7x7", entry["energy_fall"], "        ")
                lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def liberty_function(expression, names):
    """A cell function in Liberty's operators: ! & | ^."""
    return logic_text(logic.parse(expression, names))


def logic_text(tree, outer=0):
    strength = {"+": 1, "^": 2, "*": 3}
    symbol = {"+": "|", "^": "^", "*": "&"}
    if tree[0] == "pin":
        return tree[1]
    if tree[0] == "not":
        inner = tree[1]
        text = logic_text(inner, 4)
        return f"!{text}" if inner[0] in ("pin", "not") else f"!({logic_text(inner)})"
    text = f"{logic_text(tree[1], strength[tree[0]])}{symbol[tree[0]]}" \
           f"{logic_text(tree[2], strength[tree[0]] + 1)}"
    return f"({text})" if strength[tree[0]] < outer else text


def library(corner, cells, plan):
    """The Liberty of one corner. cells lists (description, result)."""
    name = f"bbs_{corner.name}"
    lines = [f"/* Generated by bbs.liberty from the netlists of `signoff extract` at {corner.name}. "
             f"Do not edit. */",
             f"library ({name}) {{",
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);",
             "  current_unit : \"1uA\";",
             "  leakage_power_unit : \"1pW\";",
             "  time_unit : \"1ns\";",
             "  voltage_unit : \"1V\";",
             f"  input_threshold_pct_rise : {DELAY_THRESHOLD};",
             f"  input_threshold_pct_fall : {DELAY_THRESHOLD};",
             f"  output_threshold_pct_rise : {DELAY_THRESHOLD};",
             f"  output_threshold_pct_fall : {DELAY_THRESHOLD};",
             f"  slew_lower_threshold_pct_rise : {SLEW_LOW};",
             f"  slew_lower_threshold_pct_fall : {SLEW_LOW};",
             f"  slew_upper_threshold_pct_rise : {SLEW_HIGH};",
             f"  slew_upper_threshold_pct_fall : {SLEW_HIGH};",
             "  slew_derate_from_library : 1;",
             "  nom_process : 1;",
             f"  nom_temperature : {number(corner.temp)};",
             f"  nom_voltage : {number(corner.vdd)};",
             f"  operating_conditions ({corner.name}) {{",
             "    process : 1;",
             f"    temperature : {number(corner.temp)};",
             f"    voltage : {number(corner.vdd)};",
             "  }",
             f"  default_operating_conditions : {corner.name};",
             "  lu_table_template (delay_7x7) {",
             "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f"    index_1 (\"{', '.join(map(str, SLEWS))}\");",
             f"    index_2 (\"{', '.join(map(str, LOADS))}\");",
             "  }",
             "  power_lut_template (energy_7x7) {",
             "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;",
             f"    index_1 (\"{', '.join(map(str, SLEWS))}\");",
             f"    index_2 (\"{', '.join(map(str, LOADS))}\");",
             "  }",
             "  power_lut_template (quiet_energy_7) {",
             "    variable_1 : input_transition_time;",
             f"    index_1 (\"{', '.join(map(str, SLEWS))}\");",
             "  }"]
    for cell, result in cells:
        lines += cell_text(cell, result, plan)
    lines.append("}")
    return "\n".join(lines) + "\n"


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def characterised(names=None):
    """Drawn cells that a Liberty holds, in the library's order."""
    return [name for name in (names or build.names()) if build.drawn(name)]


def run_cell(name, corner_name, out):
    """Characterise one cell at one corner into out/CORNER/NAME.json."""
    cell = build.description(name)
    corner = corners()[corner_name]
    netlist = EXTRACTED / f"{name}.spice"
    if not netlist.is_file():
        raise CharacterisationError(f"{name}: no {shown(netlist)}, run `signoff extract "
                                    f"signoff/bbs.toml {name}` first")
    result = characterise(cell, corner, netlist, out / "run" / f"{name}-{corner_name}")
    target = out / corner_name / f"{name}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(result, indent=1, sort_keys=True))


def merge(corner_name, out, plan):
    corner = corners()[corner_name]
    cells = []
    for name in characterised():
        path = out / corner_name / f"{name}.json"
        if not path.is_file():
            raise CharacterisationError(f"{name} has no characterisation at {corner_name} "
                                        f"({shown(path)})")
        cells.append((build.description(name), json.loads(path.read_text())))
    (out / f"bbs_{corner_name}.lib").write_text(library(corner, cells, plan))


def specify_delays(path, name):
    """(cell_rise, cell_fall) at SPECIFY_POINT by (input, output) for one cell of a
    Liberty that bbs.liberty wrote, or None where the file has no such cell."""
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacterisationError(f"cannot read {path}: {error}") from None
    start = re.search(rf"^  cell \({re.escape(name)}\) {{$", text, re.M)
    if start is None:
        return None
    end = re.search(r"^  }$", text[start.end():], re.M)
    if end is None:
        raise CharacterisationError(f"{path}: cell {name} does not end")
    body = text[start.end():start.end() + end.start()]
    delays = {}
    for pin_match in re.finditer(r"^    pin \((\w+)\) {$(.*?)^    }$", body, re.M | re.S):
        output, pin_body = pin_match.groups()
        for timing in re.finditer(r"^      timing \(\) {$(.*?)^      }$", pin_body, re.M | re.S):
            related = re.search(r'related_pin : "(\w+)";', timing.group(1))
            found = {}
            for kind in ("cell_rise", "cell_fall"):
                table_match = re.search(rf"{kind} \(\w+\) {{.*?values \((.*?)\);", timing.group(1), re.S)
                if related is None or table_match is None:
                    raise CharacterisationError(f"{path}: a timing group of {name} pin {output} "
                                                f"lacks its related pin or {kind}")
                rows = re.findall(r'"([^"]*)"', table_match.group(1))
                try:
                    values = [[float(v) for v in row.split(",")] for row in rows]
                    found[kind] = values[SPECIFY_POINT[0]][SPECIFY_POINT[1]]
                except (ValueError, IndexError):
                    raise CharacterisationError(f"{path}: cannot read {kind} of {name} "
                                                f"{related.group(1)} -> {output}") from None
            delays[(related.group(1), output)] = (found["cell_rise"], found["cell_fall"])
    return delays


def write_models(lib_path, out, shown):
    """Every cell's Verilog model under out/verilog, with specify delays from the
    Liberty at lib_path where it holds the cell."""
    from bbs import views
    folder = out / "verilog"
    folder.mkdir(parents=True, exist_ok=True)
    for name in build.names():
        cell = build.description(name)
        delays = specify_delays(lib_path, name) if cell.get("pins") else None
        (folder / f"{name}.v").write_text(views.verilog(cell, delays=delays, liberty=shown))
