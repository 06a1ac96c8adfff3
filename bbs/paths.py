import json
import re
import shutil
import subprocess
from dataclasses import dataclass

from bbs import adder, liberty
from bbs.template import ROOT

# The slew of every input of a block, one of the Liberty index's.
INPUT_SLEW_NS = liberty.SLEWS[1]

# Blocks whose halves are timed apart, each by the ports that its name leads.
HALVES = {"library": tuple(adder.STYLES)}

ROW = re.compile(r"^\s*(?:(?P<cap>[\d.]+)\s+)?(?P<slew>[\d.]+)\s+(?P<delay>[\d.]+)\s+(?P<time>[\d.]+)\s+"
                 r"(?P<edge>[\^v])\s+(?P<pin>\S+)\s+\((?P<cell>[^)]+)\)\s*$")


class PathError(RuntimeError):
    pass


@dataclass
class Stage:
    """One cell of a path: its instance, cell, the pins in and out with the output's
    edge, and the load on its output in pF."""
    instance: str
    cell: str
    pin: str
    output: str
    rising: bool
    load: float


@dataclass
class Path:
    start: str
    start_rising: bool
    end: str
    stages: list
    arrival: float     # ns


def sta_script(block, corner, folder, half=None):
    return f"""read_liberty {ROOT / "lib" / f"bbs_{corner}.lib"}
read_verilog {folder / "6_final.v"}
link_design {block}
read_spef {folder / "6_final.spef"}
create_clock -name virtual -period 10.0
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition {INPUT_SLEW_NS} [all_inputs]
report_checks -path_delay max{f" -to [get_ports {half}_*]" if half else ""} -fields {{slew cap input_pins}} -digits 5
"""


def parse(report):
    """The worst path of a report_checks text with slew and cap fields."""
    rows = []
    arrival = None
    for line in report.splitlines():
        match = ROW.match(line)
        if match:
            rows.append(match.groupdict())
            continue
        words = line.split()
        if words[-3:] == ["data", "arrival", "time"] and arrival is None:
            arrival = float(words[0])
    if arrival is None or len(rows) < 3 or rows[0]["cell"] != "in" or rows[-1]["cell"] != "out":
        raise PathError("the timing report holds no path from an input to an output")
    stages = []
    for entry, leaving in zip(rows[1:-1:2], rows[2:-1:2]):
        instance, pin = entry["pin"].split("/")
        out_instance, output = leaving["pin"].split("/")
        if instance != out_instance or leaving["cap"] is None:
            raise PathError(f"cannot read the stage at {entry['pin']}")
        stages.append(Stage(instance, entry["cell"], pin, output, leaving["edge"] == "^",
                            float(leaving["cap"])))
    if len(rows) != 2 * len(stages) + 2:
        raise PathError("the path's rows do not pair into cells")
    return Path(rows[0]["pin"], rows[0]["edge"] == "^", rows[-1]["pin"], stages, arrival)


def worst_path(block, corner, folder, half=None):
    """OpenSTA's worst path from an input to an output of a routed block, or to an
    output of one of its halves."""
    if shutil.which("sta") is None:
        raise PathError("sta is not on PATH")
    tag = f"{half}_{corner}" if half else corner
    script = folder / f"sta_{tag}.tcl"
    script.write_text(sta_script(block, corner, folder, half))
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    (folder / f"sta_{tag}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "Error" in run.stdout + run.stderr:
        raise PathError(f"sta failed on {block} at {corner}, see {folder / f'sta_{tag}.log'}")
    path = parse(run.stdout)
    if half and not (path.start.startswith(f"{half}_") and path.end.startswith(f"{half}_")):
        raise PathError(f"the worst path of half {half} of {block} runs from {path.start} to {path.end}")
    return path


def side_state(tables, stage, pin_rising):
    """The levels of a stage's other inputs: the side state of the slowest group, at
    the middle of the index, among those that move the path's input the way the path
    does. A non-unate arc's default table may come from a group that moves it the
    other way."""
    edge = "rise" if stage.rising else "fall"
    moving = f"{stage.pin} {'rising' if pin_rising else 'falling'}"
    i, j = liberty.MIDDLE_POINT
    entries = [entry for entry in tables["timing"].values()
               if entry["output"] == stage.output and entry["pin"] == stage.pin
               and moving in entry.get(f"state_{edge}", "")]
    if not entries:
        raise PathError(f"{stage.instance}: no arc of {stage.cell} gives {stage.pin} -> {stage.output} "
                        f"with {moving} and the output's {edge}")
    slowest = max(entries, key=lambda entry: entry[f"delay_{edge}"][i][j])
    return {pin: level == "1" for pin, level in re.findall(r"\b(\w+)=([01])\b", slowest[f"state_{edge}"])}


def deck(path, corner, tables):
    """An ngspice deck of the path's cells, each as extracted, with the routed loads
    less the input of the next cell on the path, which is simulated."""
    vdd = corner.vdd
    cells = sorted({stage.cell for stage in path.stages})
    lines = [f"* worst path of the block at {corner.name}, written by bbs.paths",
             f".lib cornerMOSlv.lib {corner.section}"]
    lines += [f".include {liberty.EXTRACTED / f'{cell}.spice'}" for cell in cells]
    lines += [f".temp {liberty.number(corner.temp)}", f"vvdd VDD 0 {liberty.number(vdd)}", "vvss VSS 0 0"]
    ramp = INPUT_SLEW_NS / ((liberty.SLEW_HIGH - liberty.SLEW_LOW) / 100)
    begin, end = (0, vdd) if path.start_rising else (vdd, 0)
    lines.append(f"vstart net0 0 PWL(0 {begin} {liberty.EDGE_NS}n {begin} "
                 f"{liberty.number(liberty.EDGE_NS + ramp)}n {end})")
    pin_rising = path.start_rising
    for index, stage in enumerate(path.stages):
        ports = liberty.ports(
            (liberty.EXTRACTED / f"{stage.cell}.spice").read_text(), stage.cell)
        states = side_state(tables[stage.cell], stage, pin_rising)
        nets = []
        for port in ports:
            if port == stage.pin:
                nets.append(f"net{index}")
            elif port == stage.output:
                nets.append(f"net{index + 1}")
            elif port in ("VDD", "VSS"):
                nets.append(port)
            elif port in states:
                nets.append("VDD" if states[port] else "VSS")
            else:
                nets.append(f"open{index}_{port}")
        lines.append(f"x{index} {' '.join(nets)} {stage.cell}")
        load = stage.load
        if index + 1 < len(path.stages):
            following = path.stages[index + 1]
            capacitance = tables[following.cell]["capacitance"][following.pin]
            load -= (capacitance["rise"] + capacitance["fall"]) / 2
        if load < 0:
            raise PathError(f"{stage.instance}: the routed load is less than the next cell's input")
        lines.append(f"cload{index} net{index + 1} 0 {liberty.number(load)}p")
        pin_rising = stage.rising
    last = len(path.stages)
    edge_in = "rise" if path.start_rising else "fall"
    edge_out = "rise" if path.stages[-1].rising else "fall"
    middle = liberty.number(vdd / 2)
    stop = liberty.number(liberty.EDGE_NS + ramp + 10 * path.arrival + 2)
    lines += [".control", "set noaskquit", "set num_threads=1",
              f"tran {liberty.number(liberty.step_time(INPUT_SLEW_NS))}n {stop}n",
              f"meas tran delay trig v(net0) val={middle} {edge_in}=1 targ v(net{last}) val={middle} {edge_out}=1",
              "echo PATH $&delay", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(path, corner_name, folder, tag=None):
    """The path's delay in ns in ngspice."""
    corner = liberty.corners()[corner_name]
    tables = {}
    for stage in path.stages:
        source = ROOT / "build" / "lib" / corner_name / f"{stage.cell}.json"
        if not source.is_file():
            raise PathError(f"no {source.relative_to(ROOT)}, run `make lib` first")
        tables[stage.cell] = json.loads(source.read_text())
    run_folder = folder / f"path_{tag or corner_name}"
    try:
        output = liberty.ngspice(run_folder, deck(path, corner, tables), f"the path at {corner_name}")
    except liberty.CharacterisationError as error:
        raise PathError(str(error)) from None
    failure = next((line for line in output.splitlines() if liberty.FAILURES.search(line)), None)
    found = re.search(r"^PATH\s+(\S+)\s*$", output, re.M)
    if failure is not None or found is None:
        raise PathError(f"ngspice failed on the path at {corner_name}: {failure or 'no PATH line'}, "
                        f"see {run_folder / 'ngspice.log'}")
    try:
        return float(found.group(1)) * 1e9
    except ValueError:
        raise PathError(f"cannot read the path's delay {found.group(1)!r}") from None


def compare(block, folder):
    """OpenSTA's worst path and ngspice's delay of it, in ns, at every corner, by
    (half, corner) for each half of a block that has them and by (None, corner) for
    another."""
    results = {}
    for half in HALVES.get(block, (None,)):
        for corner in liberty.corners():
            path = worst_path(block, corner, folder, half)
            tag = f"{half}_{corner}" if half else corner
            results[half, corner] = {"path": path, "sta": path.arrival,
                                     "ngspice": simulate(path, corner, folder, tag)}
    return results


