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

EDGE_NS = 0.1

# The transient step is this share of the input ramp, or of the output transition
# where a table's earlier point says that it can be faster. At the fastest slew and the
# least load a fixed 10 ps step put transitions 11 to 14% high, and a cell whose inner
# stage sharpens a slow input gives a fast output edge at every slew.
STEPS_PER_RAMP = 30

# Time after the input ramp within which the output must settle: a fixed part and a
# part per pF of load. A run stops once its output is within SETTLING of its final rail,
# and every point checks that it came within SETTLED.
SETTLE_NS = 2.0
SETTLE_NS_PER_PF = 100.0
SETTLING = 0.001
SETTLED = 0.01

# The point of the tt tables that the Verilog models take as their specify delays, and
# the point at which the slowest side state of each group is found.
SPECIFY_POINT = (1, 1)
MIDDLE_POINT = (3, 3)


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

    def label(self, target=None):
        side = " ".join(f"{pin}={int(level)}" for pin, level in self.state) or "no other input"
        edge = "rising" if self.rising else "falling"
        target = target or self.output or "no output"
        return f"{self.pin} -> {target}, {self.pin} {edge}, {side}"

    def when(self):
        return "&".join(pin if level else f"!{pin}" for pin, level in self.state)

    def condition(self):
        return " && ".join(f"{pin} == 1'b{int(level)}" for pin, level in self.state)


@dataclass(frozen=True)
class Event:
    """An input edge of a case that moves more than one output, run for its energy
    alone with every output that it moves at the point's load."""
    case: Case
    outputs: tuple      # ((output, rising), ...)

    def label(self):
        return self.case.label(" and ".join(output for output, _ in self.outputs))


@dataclass(frozen=True)
class Group:
    """The side states of an arc that leave the same devices conducting in its
    switching stage."""
    output: str
    pin: str
    states: tuple

    def when(self):
        terms = [Case(self.output, self.pin, state, True, True).when() for state in self.states]
        return terms[0] if len(terms) == 1 else "|".join(f"({term})" for term in terms)

    def sdf_cond(self):
        terms = [Case(self.output, self.pin, state, True, True).condition() for state in self.states]
        return " || ".join(f"({term})" for term in terms)


@dataclass(frozen=True)
class Task:
    """One ngspice session: the full tables of one group's slowest member for one
    output edge, or, where group is None, the edges that move no output and the
    leakage."""
    group: Group = None
    rising: bool = None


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


def moved(cell, case):
    """Every output that a case's input edge moves, as (output, rising), in the order
    of the cell's functions."""
    levels = dict(case.state)
    found = []
    for output, tree in functions(cell).items():
        before = logic.evaluate(tree, {**levels, case.pin: not case.rising})
        after = logic.evaluate(tree, {**levels, case.pin: case.rising})
        if before != after:
            found.append((output, bool(after)))
    return tuple(found)


def quiet_cases(cell):
    """Every input edge that moves no output, under each state of the other inputs."""
    names = inputs_of(cell)
    found = []
    for pin in names:
        others = [name for name in names if name != pin]
        for levels in itertools.product((False, True), repeat=len(others)):
            state = tuple(zip(others, levels))
            if moved(cell, Case(None, pin, state, True, None)):
                continue
            for rising in (True, False):
                found.append(Case(None, pin, state, rising, None))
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


def net_values(stages, levels):
    """Every net of a cell's stages under levels of its inputs."""
    values = dict(levels)
    for stage in stages:
        values[stage.output] = logic.level(stage, values)
    return values


def conducting(cell, case):
    """The devices of the switching stage whose gates stay as they are through the
    edge, conduct, and join the stage's output through devices that conduct or
    switch."""
    stages = logic.stages(cell)
    levels = dict(case.state)
    before = net_values(stages, {**levels, case.pin: not case.rising})
    after = net_values(stages, {**levels, case.pin: case.rising})
    devices = [device for device in logic.devices(stages) if device.stage == case.output]
    steady = [device for device in devices if before[device.gate] == after[device.gate]]

    def on(device):
        return before[device.gate] == (device.kind == "nmos")

    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    # The rails join nothing: a device counts only where a path of conducting devices
    # from its drain reaches the output without passing a rail.
    for device in devices:
        if (device not in steady or on(device)) and device.source not in logic.RAILS.values():
            parent[root(device.drain)] = root(device.source)
    return frozenset(device.name for device in steady
                     if on(device) and root(device.drain) == root(case.output))


def groups(cell):
    """The groups of side states of every arc by (output, pin), each group in the
    order of its first state among the cases. The devices that conduct do not depend
    on the input's edge, so a group holds for rising and falling outputs alike."""
    found = {}
    for case in cases(cell):
        arc = found.setdefault((case.output, case.pin), {})
        members = arc.setdefault(conducting(cell, case), [])
        if case.state not in members:
            members.append(case.state)
    return {key: [Group(*key, tuple(states)) for states in arc.values()] for key, arc in found.items()}


def tasks(cell):
    """The sessions of one cell at one corner, in the order in which the Liberty joins
    them: every group of every arc for each output edge, then the rest."""
    found = []
    for arc in groups(cell).values():
        for group in arc:
            found += [Task(group, True), Task(group, False)]
    return found + [Task()]


def members(cell, task):
    """The cases of a task's group that move the output on the task's edge."""
    group = task.group
    return [case for case in cases(cell) if (case.output, case.pin) == (group.output, group.pin)
            and case.state in group.states and case.output_rising == task.rising]


def stop_time(slew, load):
    return EDGE_NS + slew / ((SLEW_HIGH - SLEW_LOW) / 100) + SETTLE_NS + SETTLE_NS_PER_PF * load


def step_time(slew):
    return slew / ((SLEW_HIGH - SLEW_LOW) / 100) / STEPS_PER_RAMP


def number(value):
    return f"{value:.6g}"


def deck(cell, corner, netlist, points, leakage=True):
    """The ngspice bench of one cell at one corner. points lists (id, case, slew,
    load). Each point prints BEGIN id and then one POINT line of its measurements,
    and each input state one LEAK line where leakage is set."""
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
    measured = set()
    numbers = {}
    for identity, case, slew, load in points:
        event = isinstance(case, Event)
        edge = case.case if event else case
        if event:
            moving = case.outputs
        else:
            moving = ((case.output, case.output_rising),) if case.output is not None else ()
        tag = numbers.setdefault(edge, len(numbers))
        ramp = slew / ((SLEW_HIGH - SLEW_LOW) / 100)
        i, j = SLEWS.index(slew), LOADS.index(load)

        # The output transition of the table's point at the next lighter load, or at the
        # next faster slew, bounds this point's from below. An event takes that of its
        # case at the same point.
        if event:
            earlier = (edge, i, j)
        else:
            earlier = (case, i, j - 1) if j else (case, i - 1, j)
        step = [f"let step = {number(step_time(slew) * 1e-9)}"]
        if earlier in measured:
            step += [f"let seen = $seen_{tag}_{earlier[1]}_{earlier[2]} / {STEPS_PER_RAMP}",
                     "if seen < step", "let step = seen", "end"]
        stop = stop_time(slew, load)
        levels = dict(edge.state)
        lines.append(f"echo BEGIN {identity}")
        lines.append(f"alterparam ramp={number(ramp)}n")
        for pin in names:
            if pin == edge.pin:
                begin, end = (0, vdd) if edge.rising else (vdd, 0)
            else:
                begin = end = vdd if levels[pin] else 0
            lines.append(f"alterparam begin_{pin}={number(begin)}")
            lines.append(f"alterparam end_{pin}={number(end)}")
        loaded = dict(moving)
        for output in outputs:
            lines.append(f"alterparam load_{output}={number(load if output in loaded else LOADS[0])}p")
        lines.append("reset")
        if moving:
            # The run ends once the input has ramped and the outputs have settled, which
            # shortens the runs at heavy loads most. An output may overshoot its rail
            # while the input ramps, so it must be within SETTLING on both sides.
            conditions = []
            for output, rising in moving:
                target = vdd if rising else 0
                conditions.append(f"when v({output}) > {number(target - vdd * SETTLING)} "
                                  f"when v({output}) < {number(target + vdd * SETTLING)}")
            lines.append(f"stop {' '.join(conditions)} when time > {number(EDGE_NS + ramp)}n")
        lines += step + [f"tran $&step {number(stop)}n",
                         "let last = length(time) - 1",
                         "let finish = time[last]"]
        if not moving:
            lines += [
                f"meas tran supply integ i(vvdd) from={number(EDGE_NS)}n to=$&finish",
                f"meas tran charge integ i(v{case.pin}) from={number(EDGE_NS)}n to=$&finish",
                "echo POINT {identity} $&supply $&charge".replace("{identity}", identity),
            ]
            continue
        if event:
            finals = []
            for output, _ in moving:
                lines.append(f"let final_{output} = v({output})[last]")
                finals.append(f"$&final_{output}")
            lines += [f"meas tran supply integ i(vvdd) from={number(EDGE_NS)}n to=$&finish",
                      f"echo POINT {identity} $&supply {' '.join(finals)}",
                      "delete all"]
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
            f"meas tran supply integ i(vvdd) from={number(EDGE_NS)}n to=$&finish",
            f"meas tran charge integ i(v{case.pin}) from={number(EDGE_NS)}n to=$&finish",
            f"let final = v({out})[last]",
            f"echo POINT {identity} $&delay $&slew $&supply $&charge $&final",
            "delete all",
        ]
        if (case, i - 1, j) in measured or (case, i, j - 1) in measured or not (i or j):
            lines.append(f"set seen_{tag}_{i}_{j} = \"$&slew\"")
            measured.add((case, i, j))
    states = list(itertools.product((False, True), repeat=len(names))) if leakage else []
    for index, levels in enumerate(states):
        lines.append(f"echo BEGIN leak{index}")
        for pin, level in zip(names, levels):
            lines.append(f"alterparam begin_{pin}={number(vdd if level else 0)}")
            lines.append(f"alterparam end_{pin}={number(vdd if level else 0)}")
        currents = " ".join(f"$&i(v{pin})" for pin in names)
        lines += ["reset", "op", f"echo LEAK leak{index} $&i(vvdd) {currents}".rstrip()]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def table_points(case, tag):
    """Every point of the 7 by 7 tables of one case."""
    return [(f"{tag}s{i}l{j}", case, slew, load)
            for i, slew in enumerate(SLEWS) for j, load in enumerate(LOADS)]


def rest_points(cell):
    """Every edge that moves no output, at each slew with the least load."""
    return [(f"q{number_case}s{i}", case, slew, LOADS[0])
            for number_case, case in enumerate(quiet_cases(cell)) for i, slew in enumerate(SLEWS)]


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

    counts = {identity: 1 + len(case.outputs) if isinstance(case, Event) else 5 if case.output else 2
              for identity, case, _, _ in points}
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


def measure(corner, values, case, load):
    """Delay and slew in ns, internal energy in pJ and input charge in pC of one
    point, or None where the output has not settled. The energy is drawn from VDD,
    less the load's C V^2 where the output rises. An event gives its energy alone, less
    C V^2 for each output that rises."""
    if isinstance(case, Event):
        supply, *finals = values
        for (_, rising), final in zip(case.outputs, finals):
            if abs(final - (corner.vdd if rising else 0)) > SETTLED * corner.vdd:
                return None
        rises = sum(rising for _, rising in case.outputs)
        return {"energy": (-supply * corner.vdd - rises * load * 1e-12 * corner.vdd ** 2) * 1e12}
    if case.output is None:
        supply, charge = values
        delay = width = None
    else:
        delay, width, supply, charge, final = values
        target = corner.vdd if case.output_rising else 0
        if abs(final - target) > SETTLED * corner.vdd:
            return None
    drawn = -supply * corner.vdd
    energy = drawn - (load * 1e-12 * corner.vdd ** 2 if case.output_rising else 0)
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


def ngspice(folder, text, where):
    """The output of one ngspice session of the deck text in its own folder, with the
    kit's .spiceinit and one thread. where names the run in a failure."""
    if shutil.which("ngspice") is None:
        raise CharacterisationError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.path("ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder / ".spiceinit")
    (folder / "bench.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=environment,
                         capture_output=True, text=True)
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise CharacterisationError(f"{where}: ngspice exited with {run.returncode}, see "
                                    f"{folder / 'ngspice.log'}")
    return run.stdout + run.stderr


def simulate(cell, corner, netlist, folder, points, leakage=False):
    """One ngspice session over points, and its measurements by id."""
    states = list(itertools.product((False, True), repeat=len(inputs_of(cell)))) if leakage else []
    output = ngspice(folder, deck(cell, corner, netlist.resolve(), points, leakage),
                     f"{cell['name']} at {corner.name}")
    found = read(output, cell, corner, points, states)
    results = {}
    for identity, case, slew, load in points:
        result = measure(corner, found[identity], case, load)
        if result is None:
            raise CharacterisationError(f"{cell['name']} at {corner.name}: {case.label()}, "
                                        f"slew {slew} ns, load {load} pF: the output has not "
                                        f"settled at the end of the run")
        results[identity] = result
    return results, [found[f"leak{index}"] for index in range(len(states))]


def characterise(cell, corner, netlist, folder, task):
    """Run one task's sessions and return its part of the cell's characterisation."""
    if task.group is None:
        points = rest_points(cell)
        results, currents = simulate(cell, corner, netlist, folder, points, leakage=True)
        quiet = {}
        charges = []
        for identity, case, slew, _ in points:
            result = results[identity]
            entry = quiet.setdefault(f"{case.pin} {case.when()}", {"pin": case.pin, "when": case.when()})
            edge = "rise" if case.rising else "fall"
            entry.setdefault(f"energy_{edge}", [None] * len(SLEWS))[SLEWS.index(slew)] = result["energy"]
            charges.append([case.pin, case.rising, result["charge"]])
        return {"kind": "rest", "quiet": quiet, "leakage": currents, "charges": charges}

    group = task.group
    candidates = members(cell, task)
    middle = {}
    if len(candidates) > 1:
        i, j = MIDDLE_POINT
        points = [(f"m{index}", case, SLEWS[i], LOADS[j]) for index, case in enumerate(candidates)]
        results, _ = simulate(cell, corner, netlist, folder / "middle", points)
        middle = {case.label(): results[f"m{index}"]["delay"] for index, case in enumerate(candidates)}
        picked = slowest([{"delay": results[f"m{index}"]["delay"], "case": case}
                          for index, case in enumerate(candidates)])["case"]
    else:
        picked = candidates[0]
    points = table_points(picked, "t")

    # Where the edge moves other outputs too, a power tool adds the internal energy of
    # each, so the event is run once with all of them loaded and shared between them.
    outputs = moved(cell, picked)
    shared = len(outputs) > 1
    events = table_points(Event(picked, outputs), "e") if shared else []
    results, _ = simulate(cell, corner, netlist, folder / "tables", points + events)
    by_point = {(SLEWS.index(slew), LOADS.index(load)): results[identity]
                for identity, _, slew, load in points}
    found = {"kind": "arc", "output": group.output, "pin": group.pin,
             "edge": "rise" if task.rising else "fall", "when": group.when(),
             "sdf_cond": group.sdf_cond(), "states": len(group.states),
             "member": picked.label(), "middle_ns": middle,
             "charges": [[picked.pin, picked.rising, results[identity]["charge"]]
                         for identity, _, _, _ in points]}
    for figure in ("delay", "slew", "energy"):
        found[figure] = [[by_point[(i, j)][figure] for j in range(len(LOADS))] for i in range(len(SLEWS))]
    if shared:
        energy = {(SLEWS.index(slew), LOADS.index(load)): results[identity]["energy"]
                  for identity, _, slew, load in events}
        found["energy"] = [[energy[(i, j)] / len(outputs) for j in range(len(LOADS))]
                           for i in range(len(SLEWS))]
    return found


def group_sense(cell, group):
    """Liberty's timing sense of the cases of one group."""
    kinds = {case.rising == case.output_rising for case in cases(cell)
             if (case.output, case.pin) == (group.output, group.pin) and case.state in group.states}
    return "positive_unate" if kinds == {True} else "negative_unate" if kinds == {False} else "non_unate"


def envelope(tables):
    """The greatest value at each point of several tables of one shape."""
    return [[max(table[i][j] for table in tables) for j in range(len(tables[0][0]))]
            for i in range(len(tables[0]))]


def tables(cell, corner, parts):
    """A cell's tables, capacitances and leakage from its tasks' parts, in the order of
    tasks(cell). An arc that more than one side state sensitises has an entry for each
    group with its condition, and a default entry that is the envelope of the groups,
    each table on its own."""
    arcs = [part for part in parts if part["kind"] == "arc"]
    rest = [part for part in parts if part["kind"] == "rest"]
    if len(rest) != 1 or len(arcs) != len(parts) - 1:
        raise CharacterisationError(f"{cell['name']} at {corner.name}: the parts hold "
                                    f"{len(arcs)} arcs and {len(rest)} rests, we expect one rest")
    arc_groups = groups(cell)
    timing = {}
    for (output, pin), arc in arc_groups.items():
        conditional = sum(len(group.states) for group in arc) > 1
        entries = []
        for group in arc:
            entry = {"output": output, "pin": pin, "sense": group_sense(cell, group)}
            if conditional:
                entry.update(when=group.when(), sdf_cond=group.sdf_cond())
            for edge in ("rise", "fall"):
                part = [p for p in arcs if (p["output"], p["pin"], p["when"], p["edge"])
                        == (output, pin, group.when(), edge)]
                if len(part) != 1:
                    raise CharacterisationError(f"{cell['name']} at {corner.name}: {pin} -> {output} "
                                                f"when {group.when()} has {len(part)} parts for its "
                                                f"{edge} edge, we expect one")
                for figure in ("delay", "slew", "energy"):
                    entry[f"{figure}_{edge}"] = part[0][figure]
                entry[f"state_{edge}"] = part[0]["member"]
            entries.append(entry)
        if conditional:
            default = {"output": output, "pin": pin, "sense": sense(cell, output, pin)}
            for edge in ("rise", "fall"):
                for figure in ("delay", "slew", "energy"):
                    default[f"{figure}_{edge}"] = envelope([entry[f"{figure}_{edge}"] for entry in entries])
            for entry in entries:
                timing[f"{output} {pin} {entry['when']}"] = entry
            timing[f"{output} {pin}"] = default
        else:
            timing[f"{output} {pin}"] = entries[0]

    charges = {}
    for part in parts:
        for pin, rising, charge in part["charges"]:
            charges.setdefault((pin, rising), []).append(charge)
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
    states = list(itertools.product((False, True), repeat=len(names)))
    if len(rest[0]["leakage"]) != len(states):
        raise CharacterisationError(f"{cell['name']} at {corner.name}: {len(rest[0]['leakage'])} "
                                    f"leakage states, we expect {len(states)}")
    leakage = []
    for levels, currents in zip(states, rest[0]["leakage"]):
        power = -corner.vdd * currents[0] - sum(corner.vdd * current
                                                for current, level in zip(currents[1:], levels) if level)
        leakage.append({"when": "&".join(pin if level else f"!{pin}" for pin, level in zip(names, levels)),
                        "value": power * 1e12 + 0.0})
    defaults = [entry for entry in timing.values() if "when" not in entry]
    limits = {output: max_capacitance([entry for entry in defaults if entry["output"] == output])
              for output in {entry["output"] for entry in defaults}}
    return {"cell": cell["name"], "corner": corner.name, "timing": timing, "quiet": rest[0]["quiet"],
            "max_capacitance": limits, "capacitance": capacitance, "leakage": leakage}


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
                lines += ["      timing () {", f"        related_pin : \"{entry['pin']}\";"]
                if "when" in entry:
                    lines.append(f"        sdf_cond : \"{entry['sdf_cond']}\";")
                lines += [f"        timing_sense : {entry['sense']};",
                          "        timing_type : combinational;"]
                if "when" in entry:
                    lines.append(f"        when : \"{entry['when']}\";")
                for kind, figure in (("cell_rise", "delay_rise"), ("rise_transition", "slew_rise"),
                                     ("cell_fall", "delay_fall"), ("fall_transition", "slew_fall")):
                    lines += table(kind, "delay_7x7", entry[figure], "        ")
                lines.append("      }")
                lines += ["      internal_power () {", f"        related_pin : \"{entry['pin']}\";"]
                if "when" in entry:
                    lines.append(f"        when : \"{entry['when']}\";")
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


def part_name(index):
    return f"{index:02d}"


def parts(names=None):
    """Every part of the characterisation as CORNER/NAME/PART, for make. The cells
    with the most devices come first and their corners side by side, as their
    sessions take the longest."""
    def size(name):
        cell = build.description(name)
        return -len(logic.devices(logic.stages(cell))) if cell.get("stages") else 0

    found = []
    for name in sorted(characterised(names), key=size):
        for index in range(len(tasks(build.description(name)))):
            found += [f"{corner}/{name}/{part_name(index)}" for corner in corners()]
    return found


def run_cell(name, corner_name, out, part):
    """Characterise one part of a cell at one corner into out/CORNER/NAME/PART.json,
    in a run folder of its own."""
    cell = build.description(name)
    corner = corners()[corner_name]
    netlist = EXTRACTED / f"{name}.spice"
    if not netlist.is_file():
        raise CharacterisationError(f"{name}: no {shown(netlist)}, run `signoff extract "
                                    f"signoff/bbs.toml {name}` first")
    found = tasks(cell)
    if not part.isdigit() or int(part) >= len(found):
        raise CharacterisationError(f"{name} has parts 00 to {part_name(len(found) - 1)}, not {part!r}")
    result = characterise(cell, corner, netlist, out / "run" / f"{name}-{corner_name}-{part}",
                          found[int(part)])
    target = out / corner_name / name / f"{part}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(result, indent=1, sort_keys=True))


def merge(corner_name, out, plan):
    """One corner's Liberty from every part, joined in the order of the tasks, so that
    it is the same however many sessions ran side by side. Each cell's joined tables go
    to out/CORNER/NAME.json."""
    corner = corners()[corner_name]
    cells = []
    for name in characterised():
        cell = build.description(name)
        found = []
        for index in range(len(tasks(cell))):
            path = out / corner_name / name / f"{part_name(index)}.json"
            if not path.is_file():
                raise CharacterisationError(f"{name} has no part {part_name(index)} at {corner_name} "
                                            f"({shown(path)})")
            found.append(json.loads(path.read_text()))
        result = tables(cell, corner, found)
        (out / corner_name / f"{name}.json").write_text(json.dumps(result, indent=1, sort_keys=True))
        cells.append((cell, result))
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
            # A conditional arc's default, the group without a when, gives the delay.
            if re.search(r"^        when : ", timing.group(1), re.M):
                continue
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
