from pathlib import Path

import pytest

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
        values = ["1e-10", "2e-10", "-3e-15", "-2e-15", "-1e-11", "0"] if case.output else \
            ["-1e-16", "-1e-15", "-1e-11"]
        if case.output and case.output_rising:
            values[5] = "1.2"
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
    points = liberty.grid(cell)
    states = [(False,), (True,)] if len(liberty.inputs_of(cell)) == 1 else \
        list(__import__("itertools").product((False, True), repeat=len(liberty.inputs_of(cell))))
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
    for garbled in (f"POINT {identity} 1e-10 2e-10 -3e-15 -2e-15 -1e-11",
                    f"POINT {identity} 1e-10 2e-10 -3e-15 -2e-15 -1e-11 zero",
                    f"POINT {identity} 1e-10 nan -3e-15 -2e-15 -1e-11 0"):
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
    values = [1e-10, 2e-10, -3e-15, -2e-15, -1e-11, 1.2 * (1 - 2 * liberty.SETTLED)]
    assert liberty.measure(TT, values, case, liberty.SLEWS[0], liberty.LOADS[0]) is None
    values[5] = 1.2 * (1 - liberty.SETTLED / 2)
    assert liberty.measure(TT, values, case, liberty.SLEWS[0], liberty.LOADS[0]) is not None


def test_energy_less_static_current_and_load():
    cell = inverter()
    rising = liberty.cases(cell)[1]
    window = liberty.stop_time(liberty.SLEWS[0], liberty.LOADS[0]) - liberty.EDGE_NS
    rest = -1e-6
    supply = -10e-15 + rest * window * 1e-9
    values = [1e-10, 2e-10, supply, -2e-15, rest, 1.2]
    result = liberty.measure(TT, values, rising, liberty.SLEWS[0], liberty.LOADS[0])
    load_energy = liberty.LOADS[0] * 1e-12 * 1.2 ** 2
    assert result["energy"] == pytest.approx((10e-15 * 1.2 - load_energy) * 1e12)
    assert result["charge"] == pytest.approx(2e-3)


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
        liberty.run_cell("bbs_inv_1", "tt", tmp_path)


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
