import itertools
from pathlib import Path

import pytest
import yaml

from bbs import build, liberty

CASES = Path(__file__).parent / "cases" / "liberty"
TT = liberty.Corner("tt", "mos_tt", 1.2, 25)


def inverter():
    return build.description("bbs_inv_1")


def carry():
    return build.description("bbs_csc0_1")


def bench_output(cell, points, states, skip=None, replace=None):
    """The lines that a bench prints when every point measures."""
    lines = []
    for identity, case, _, _ in points:
        lines.append(f"BEGIN {identity}")
        values = ["1e-10", "2e-10", "-3e-15", "-2e-15", "0"] if case.output else ["-1e-16", "-1e-15"]
        if case.output and case.output_rising:
            values[4] = "1.2"
        line = f"POINT {identity} {' '.join(values)}"
        if identity == skip:
            continue
        if replace and identity in replace:
            line = replace[identity]
        lines.append(line)
    for index, _ in enumerate(states):
        lines.append(f"BEGIN leak{index}")
        lines.append(f"LEAK leak{index} -3e-11" + " -1e-13" * len(liberty.inputs_of(cell)))
    return "\n".join(lines) + "\n"


def setup(cell):
    points = [point for index, case in enumerate(liberty.cases(cell))
              for point in liberty.table_points(case, f"c{index}")]
    points += liberty.rest_points(cell)
    states = list(itertools.product((False, True), repeat=len(liberty.inputs_of(cell))))
    return points, states


def test_inverter_cases():
    cases = liberty.cases(inverter())
    assert {(c.pin, c.rising, c.output_rising) for c in cases} == {("A", True, False), ("A", False, True)}
    assert liberty.quiet_cases(inverter()) == []
    assert liberty.sense(inverter(), "Y", "A") == "negative_unate"


def test_carry_cases_and_quiet_edges():
    cases = liberty.cases(carry())
    by_pin = {}
    for case in cases:
        by_pin.setdefault(case.pin, set()).add(case.state)
    assert by_pin["T0"] == {(("CI", True), ("G0", False))}
    assert by_pin["CI"] == {(("T0", True), ("G0", False))}
    assert len(by_pin["G0"]) == 3
    quiet = {(c.pin, c.when()) for c in liberty.quiet_cases(carry())}
    assert quiet == {("T0", "!CI&!G0"), ("T0", "!CI&G0"), ("T0", "CI&G0"),
                     ("CI", "!T0&!G0"), ("CI", "!T0&G0"), ("CI", "T0&G0"), ("G0", "T0&CI")}


def test_exclusive_or_is_non_unate():
    cell = {"name": "xor", "pins": {"A": "input", "B": "input", "S": "output"}, "function": {"S": "A ^ B"}}
    assert liberty.sense(cell, "S", "A") == "non_unate"


def test_reads_a_whole_bench():
    cell = carry()
    points, states = setup(cell)
    found = liberty.read(bench_output(cell, points, states), cell, TT, points, states)
    assert len(found) == len(points) + len(states)


def test_missing_point_names_cell_arc_and_corner():
    cell = carry()
    points, states = setup(cell)
    identity, case, slew, load = points[5]
    with pytest.raises(liberty.CharacterisationError) as error:
        liberty.read(bench_output(cell, points, states, skip=identity), cell, TT, points, states)
    message = str(error.value)
    assert "bbs_csc0_1 at tt" in message and case.label() in message and f"load {load} pF" in message


def test_unreadable_measurement_fails():
    cell = inverter()
    points, states = setup(cell)
    identity = points[0][0]
    for garbled in (f"POINT {identity} 1e-10 2e-10 -3e-15 -2e-15",
                    f"POINT {identity} 1e-10 2e-10 -3e-15 -2e-15 zero",
                    f"POINT {identity} 1e-10 nan -3e-15 -2e-15 0"):
        with pytest.raises(liberty.CharacterisationError, match="cannot read the measurement"):
            liberty.read(bench_output(cell, points, states, replace={identity: garbled}),
                         cell, TT, points, states)


def test_unknown_line_fails():
    cell = inverter()
    points, states = setup(cell)
    text = bench_output(cell, points, states) + "POINT nowhere 1 2 3\n"
    with pytest.raises(liberty.CharacterisationError, match="cannot read"):
        liberty.read(text, cell, TT, points, states)


def test_simulator_error_names_the_point():
    cell = inverter()
    points, states = setup(cell)
    text = (CASES / "aborted.txt").read_text()
    with pytest.raises(liberty.CharacterisationError) as error:
        liberty.read(text, cell, TT, points, states)
    assert "A -> Y, A rising" in str(error.value) and "Timestep too small" in str(error.value)


def test_unsettled_output_fails():
    cell = inverter()
    case = liberty.cases(cell)[1]
    assert case.output_rising
    values = [1e-10, 2e-10, -3e-15, -2e-15, 1.2 * (1 - 2 * liberty.SETTLED)]
    assert liberty.measure(TT, values, case, liberty.LOADS[0]) is None
    values[4] = 1.2 * (1 - liberty.SETTLED / 2)
    assert liberty.measure(TT, values, case, liberty.LOADS[0]) is not None


def test_energy_less_load():
    cell = inverter()
    rising, falling = liberty.cases(cell)[1], liberty.cases(cell)[0]
    values = [1e-10, 2e-10, -10e-15, -2e-15, 1.2]
    result = liberty.measure(TT, values, rising, liberty.LOADS[1])
    load_energy = liberty.LOADS[1] * 1e-12 * 1.2 ** 2
    assert result["energy"] == pytest.approx((10e-15 * 1.2 - load_energy) * 1e12)
    assert result["charge"] == pytest.approx(2e-3)
    values[4] = 0
    assert liberty.measure(TT, values, falling, liberty.LOADS[1])["energy"] == pytest.approx(10e-15 * 1.2 * 1e12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_in_both_orders(order):
    candidates = [{"delay": 0.2, "state": "fast"}, {"delay": 0.3, "state": "slow"}]
    assert liberty.slowest([candidates[i] for i in order])["state"] == "slow"


def test_functions_in_liberty():
    assert liberty.liberty_function("!(T0 * CI + G0)", ["T0", "CI", "G0"]) == "!(T0&CI|G0)"
    assert liberty.liberty_function("A ^ B", ["A", "B"]) == "A^B"
    assert liberty.liberty_function("!A", ["A"]) == "!A"


def test_garbled_corners_fail(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text("[[corner]]\nname = \"tt\"\nvdd = 1.2\n")
    with pytest.raises(liberty.CharacterisationError, match="lacks"):
        liberty.corners(path)
    path.write_text("[[corner\n")
    with pytest.raises(liberty.CharacterisationError, match="cannot read"):
        liberty.corners(path)
    path.write_text("")
    with pytest.raises(liberty.CharacterisationError, match="names no corner"):
        liberty.corners(path)


def test_specify_delays_read_back(tmp_path):
    delays = liberty.specify_delays(CASES / "small.lib", "bbs_inv_1")
    assert delays == {("A", "Y"): (0.115, 0.103)}
    assert liberty.specify_delays(CASES / "small.lib", "bbs_none") is None
    with pytest.raises(liberty.CharacterisationError, match="cannot read cell_fall"):
        liberty.specify_delays(CASES / "short_table.lib", "bbs_inv_1")
    with pytest.raises(liberty.CharacterisationError, match="cannot read"):
        liberty.specify_delays(tmp_path / "missing.lib", "bbs_inv_1")


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(liberty, "EXTRACTED", tmp_path)
    with pytest.raises(liberty.CharacterisationError, match="signoff extract"):
        liberty.run_cell("bbs_inv_1", "tt", tmp_path, "00")


def test_committed_liberty_holds_the_drawn_cells():
    for corner in liberty.corners():
        text = (build.ROOT / "lib" / f"bbs_{corner}.lib").read_text()
        assert text.startswith("/* Generated by bbs.liberty")
        for name in liberty.characterised():
            assert f"  cell ({name}) {{" in text
        assert "cell (bbs_ha0_1)" in text
        assert "cell (bbs_csc1_1)" not in text


def slew_entry(columns):
    """An arc whose rise and fall transitions are the same in every row."""
    rows = [list(columns) for _ in liberty.SLEWS]
    return {"slew_rise": rows, "slew_fall": rows}


def test_max_capacitance_where_the_transition_reaches_the_index():
    top = liberty.SLEWS[-1]
    inside = slew_entry([0.1] * len(liberty.LOADS))
    assert liberty.max_capacitance([inside]) == liberty.LOADS[-1]
    # Half way from the fifth load to the sixth.
    columns = [0.1, 0.2, 0.3, 0.5, top - 0.5, top + 0.5, top + 1]
    assert liberty.max_capacitance([inside, slew_entry(columns)]) == \
        pytest.approx((liberty.LOADS[4] + liberty.LOADS[5]) / 2)
    assert liberty.max_capacitance([slew_entry(columns), inside]) == \
        pytest.approx((liberty.LOADS[4] + liberty.LOADS[5]) / 2)
    with pytest.raises(liberty.CharacterisationError, match="least load"):
        liberty.max_capacitance([slew_entry([top + 0.01] * len(liberty.LOADS))])


def written(groups):
    """Groups as the case file writes them: by output, pin, each group a list of states."""
    found = {}
    for (output, pin), arc in groups.items():
        found.setdefault(output, {})[pin] = [[{p: int(level) for p, level in state} for state in group.states]
                                             for group in arc]
    return found


def test_carry_groups_as_reasoned_from_the_chains():
    expected = yaml.safe_load((CASES / "csc0_groups.yaml").read_text())
    assert written(liberty.groups(carry())) == expected


def test_devices_behind_an_off_device_do_not_count():
    cell = {"name": "and3_or", "pins": {"A": "input", "B": "input", "C": "input", "D": "input", "Y": "output"},
            "function": {"Y": "!(A * B * C + D)"}, "stages": [{"output": "Y", "function": "!(A * B * C + D)"}]}
    [case] = [c for c in liberty.cases(cell) if c.pin == "D" and c.rising
              and dict(c.state) == {"A": False, "B": True, "C": True}]
    found = liberty.conducting(cell, case)
    # B and C conduct, but A, off at the output's end of their chain, cuts them off.
    assert not any(name.startswith("Y_N0") for name in found)
    assert "Y_P00" in found or any(name.startswith("Y_P") for name in found)


def part(output, pin, when, edge, delay, slew, energy=1.0):
    rows = [[value] * len(liberty.LOADS) for value in ([delay] * len(liberty.SLEWS))]
    return {"kind": "arc", "output": output, "pin": pin, "edge": edge, "when": when,
            "sdf_cond": "", "states": 1, "member": f"{pin} {when} {edge}", "middle_ns": {},
            "charges": [[pin, True, 1e-3], [pin, False, 1e-3]],
            "delay": rows, "slew": [[slew] * len(liberty.LOADS) for _ in liberty.SLEWS],
            "energy": [[energy] * len(liberty.LOADS) for _ in liberty.SLEWS]}


XOR = {"name": "xor", "pins": {"A": "input", "B": "input", "S": "output"}, "function": {"S": "A ^ B"},
       "stages": [{"output": "S", "function": "A ^ B"}]}


def xor_parts():
    """Two groups for each arc: under !B, A's arc is slow and sharp, under B fast and soft."""
    found = []
    for pin, other in (("A", "B"), ("B", "A")):
        for edge in ("rise", "fall"):
            found.append(part("S", pin, f"!{other}", edge, 0.30, 0.10))
            found.append(part("S", pin, other, edge, 0.20, 0.15))
    rest = {"kind": "rest", "quiet": {}, "leakage": [[-1e-11, 0, 0]] * 4, "charges": []}
    return found + [rest]


@pytest.mark.parametrize("order", [1, -1])
def test_envelope_of_two_groups_in_both_orders(order):
    parts = xor_parts()
    result = liberty.tables(XOR, TT, parts[:-1][::order] + parts[-1:])
    default = result["timing"]["S A"]
    assert "when" not in default and default["sense"] == "non_unate"
    # The delay comes from one group and the transition from the other.
    assert default["delay_rise"][0][0] == 0.30 and default["slew_rise"][0][0] == 0.15
    low, high = result["timing"]["S A !B"], result["timing"]["S A B"]
    assert low["when"] == "!B" and low["sdf_cond"] == "(B == 1'b0)" and low["sense"] == "positive_unate"
    assert high["sense"] == "negative_unate"
    assert low["delay_rise"][0][0] == 0.30 and low["slew_rise"][0][0] == 0.10
    assert high["delay_fall"][0][0] == 0.20 and high["slew_fall"][0][0] == 0.15


def test_envelope_takes_the_greatest_at_each_point():
    first = [[1.0, 5.0], [3.0, 2.0]]
    second = [[2.0, 4.0], [3.0, 1.0]]
    assert liberty.envelope([first, second]) == liberty.envelope([second, first]) == [[2.0, 5.0], [3.0, 2.0]]


def test_a_missing_or_doubled_part_fails():
    parts = xor_parts()
    with pytest.raises(liberty.CharacterisationError, match="has 0 parts"):
        liberty.tables(XOR, TT, parts[1:])
    with pytest.raises(liberty.CharacterisationError, match="has 2 parts"):
        liberty.tables(XOR, TT, parts[:1] + parts)
    with pytest.raises(liberty.CharacterisationError, match="one rest"):
        liberty.tables(XOR, TT, parts[:-1])


def test_conditional_arcs_are_written_before_their_default(tmp_path):
    plan = __import__("bbs.template", fromlist=["load"]).load()
    result = liberty.tables(XOR, TT, xor_parts())
    cell = dict(XOR, kind="tap", sites=2)
    text = "\n".join(liberty.cell_text(cell, result, plan))
    timings = text.split("timing () {")[1:]
    assert [("when" in t.split("}")[0], "sdf_cond" in t) for t in timings[:3]] == \
        [(True, True), (True, True), (False, False)]
    path = tmp_path / "xor.lib"
    path.write_text("\n".join(["library (x) {"] + liberty.cell_text(dict(cell, name="xor"), result, plan) + ["}"]))
    # The Verilog model takes the default's delay.
    assert liberty.specify_delays(path, "xor")[("A", "S")] == (0.30, 0.30)


@pytest.mark.xfail(strict=True, reason="listed miss: our rule leaves each of G2's 43 side states "
                                       "in a group of its own, where the design review counts 3")
def test_carry_two_stays_at_a_few_groups():
    cell = yaml.safe_load((CASES / "csc2.yaml").read_text())
    arc = liberty.groups(cell)[("Y", "G2")]
    assert sum(len(group.states) for group in arc) == 43
    assert len(arc) <= 3


def half_adder():
    return build.description("bbs_ha0_1")


def both_outputs(cell):
    """The case of S's arc from B under A = 1 with S rising, which moves CO too."""
    [case] = [c for c in liberty.cases(cell) if (c.output, c.pin) == ("S", "B")
              and c.state == (("A", True),) and c.output_rising]
    return case


def test_edges_that_move_both_outputs():
    cell = half_adder()
    case = both_outputs(cell)
    assert liberty.moved(cell, case) == (("S", True), ("CO", False))
    [alone] = [c for c in liberty.cases(cell) if (c.output, c.pin) == ("S", "B")
               and c.state == (("A", False),) and c.output_rising]
    assert liberty.moved(cell, alone) == (("S", True),)
    assert liberty.moved(inverter(), liberty.cases(inverter())[0]) == (("Y", False),)


def test_an_event_loads_and_waits_for_every_output_it_moves(tmp_path):
    cell = half_adder()
    case = both_outputs(cell)
    netlist = tmp_path / "bbs_ha0_1.spice"
    netlist.write_text(".subckt bbs_ha0_1 A B S CO VDD VSS\n.ends\n")
    event = liberty.Event(case, liberty.moved(cell, case))
    point = ("e", event, liberty.SLEWS[1], liberty.LOADS[2])
    text = liberty.deck(cell, TT, netlist, liberty.table_points(case, "t") + [point], False)
    body = text.split("echo BEGIN e\n")[1]
    assert "alterparam load_S=0.039p" in body and "alterparam load_CO=0.039p" in body
    assert "when v(S) > 1.1988 when v(S) < 1.2012 when v(CO) > -0.0012 when v(CO) < 0.0012" in body
    assert "echo POINT e $&supply $&final_S $&final_CO" in body
    # The event's step comes from its case's transition at the same point.
    assert "$seen_0_1_2" in body
    timing = text.split("echo BEGIN ts1l2\n")[1].split("echo BEGIN ")[0]
    assert "alterparam load_CO=0.001p" in timing and "v(CO)" not in timing


def event_points(cell):
    case = both_outputs(cell)
    event = liberty.Event(case, liberty.moved(cell, case))
    return liberty.table_points(case, "t") + liberty.table_points(event, "e")


def test_an_event_line_needs_every_final():
    cell = half_adder()
    points = event_points(cell)
    lines = []
    for identity, case, _, _ in points:
        values = "-2e-14 1.2 0" if identity.startswith("e") else "1e-10 2e-10 -3e-15 -2e-15 1.2"
        lines += [f"BEGIN {identity}", f"POINT {identity} {values}"]
    text = "\n".join(lines) + "\n"
    assert len(liberty.read(text, cell, TT, points, [])) == len(points)
    short = text.replace("POINT es0l0 -2e-14 1.2 0", "POINT es0l0 -2e-14 1.2")
    with pytest.raises(liberty.CharacterisationError, match="cannot read the measurement"):
        liberty.read(short, cell, TT, points, [])


def test_an_event_energy_less_each_rising_load():
    cell = half_adder()
    case = both_outputs(cell)
    load = liberty.LOADS[1]
    event = liberty.Event(case, liberty.moved(cell, case))
    result = liberty.measure(TT, [-30e-15, 1.2, 0.0], event, load)
    assert result["energy"] == pytest.approx((30e-15 * 1.2 - load * 1e-12 * 1.2 ** 2) * 1e12)
    both = liberty.Event(case, (("S", True), ("CO", True)))
    result = liberty.measure(TT, [-80e-15, 1.2, 1.2], both, load)
    assert result["energy"] == pytest.approx((80e-15 * 1.2 - 2 * load * 1e-12 * 1.2 ** 2) * 1e12)


@pytest.mark.parametrize("late", [0, 1])
def test_an_event_with_either_output_unsettled_fails(late):
    cell = half_adder()
    case = both_outputs(cell)
    event = liberty.Event(case, liberty.moved(cell, case))
    finals = [1.2, 0.0]
    finals[late] += (-1 if late == 0 else 1) * 1.2 * liberty.SETTLED * 1.5
    assert liberty.measure(TT, [-30e-15] + finals, event, liberty.LOADS[0]) is None
    finals[late] = [1.2, 0.0][late] + (-1 if late == 0 else 1) * 1.2 * liberty.SETTLED * 0.5
    assert liberty.measure(TT, [-30e-15] + finals, event, liberty.LOADS[0]) is not None


def test_an_event_is_shared_between_the_outputs_it_moves(tmp_path, monkeypatch):
    """The timing run's own energy, with the other output at the least load, is set
    aside, and the input charge comes from the timing run alone."""
    cell = half_adder()
    [task] = [t for t in liberty.tasks(cell) if t.group and (t.group.output, t.group.pin) == ("S", "B")
              and t.group.states == ((("A", True),),) and t.rising]

    def simulate(cell, corner, netlist, folder, points, leakage=False):
        results = {}
        for identity, case, _, _ in points:
            if isinstance(case, liberty.Event):
                results[identity] = {"energy": 0.030}
            else:
                results[identity] = {"delay": 0.1, "slew": 0.05, "energy": 0.027, "charge": 0.002}
        return results, []

    monkeypatch.setattr(liberty, "simulate", simulate)
    found = liberty.characterise(cell, TT, tmp_path / "x.spice", tmp_path, task)
    assert all(value == pytest.approx(0.015) for row in found["energy"] for value in row)
    assert len(found["charges"]) == len(liberty.SLEWS) * len(liberty.LOADS)
    assert found["delay"][0][0] == 0.1

    [alone] = [t for t in liberty.tasks(cell) if t.group and (t.group.output, t.group.pin) == ("S", "B")
               and t.group.states == ((("A", False),),) and t.rising]
    found = liberty.characterise(cell, TT, tmp_path / "x.spice", tmp_path, alone)
    assert all(value == pytest.approx(0.027) for row in found["energy"] for value in row)
