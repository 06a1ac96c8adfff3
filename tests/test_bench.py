import bisect
import json
from pathlib import Path

import pytest

from bbs import bench, build, liberty

CASES = Path(__file__).parent / "cases" / "bench"
TT = liberty.Corner("tt", "mos_tt", 1.2, 25)
BUILT = bench.ROOT / "build"


def carry():
    return build.description("bbs_csc0_1")


def test_kit_function_from_its_liberty():
    pins, function = bench.kit_function("sg13g2_a21o_1")
    assert pins == {"X": "output", "A1": "input", "A2": "input", "B1": "input"}
    assert set(function) == {"X"}
    with pytest.raises(bench.BenchError, match="no cell"):
        bench.kit_function("sg13g2_nokit_1")


def test_garbled_references_fail(tmp_path):
    with pytest.raises(bench.BenchError, match="reference and its cells"):
        bench.references(CASES / "no_reference.yaml")
    (tmp_path / "bad.yaml").write_text("inverter: [\n")
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.references(tmp_path / "bad.yaml")
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.references(tmp_path / "missing.yaml")


def test_paper_pattern():
    assert bench.pattern(carry()) == ("T0", (("CI", True), ("G0", False)))
    assert bench.pattern(build.description("bbs_inv_1")) == ("A", ())
    assert bench.pattern(build.description("bbs_ha0_1")) is None


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_in_both_orders(order):
    delays = {0: 0.05, 1: 0.08, 2: 0.06}
    picked = {index: delays[index] for index in order}
    assert bench.worst(picked) == (1, 0.08)


def test_worst_of_nothing_fails():
    with pytest.raises(bench.BenchError):
        bench.worst({})


def subject():
    cell = carry()
    return bench.Subject(cell["name"], cell["pins"], cell["function"], [])


def output_of(cases, skip=None, replace=None):
    lines = []
    for index, case in enumerate(cases):
        lines.append(f"BEGIN {index}")
        line = f"POINT {index} 5e-11 {1.2 if case.output_rising else 0}"
        if index == skip:
            continue
        lines.append(replace.get(index, line) if replace else line)
    return "\n".join(lines) + "\n"


def test_reads_every_case():
    cases = liberty.cases(carry())
    found = bench.read(output_of(cases), subject(), TT, cases)
    assert found == {index: pytest.approx(0.05) for index in range(len(cases))}


@pytest.mark.parametrize("replace, message", [
    ("POINT 3 5e-11", "cannot read the measurement"),
    ("POINT 3 5e-11 zero", "cannot read the measurement"),
    ("POINT 3 -5e-11 {level}", "not positive"),
    ("POINT 3 5e-11 0.6", "not settled"),
])
def test_bad_lines_fail(replace, message):
    cases = liberty.cases(carry())
    level = 1.2 if cases[3].output_rising else 0
    with pytest.raises(bench.BenchError, match=message) as error:
        bench.read(output_of(cases, replace={3: replace.format(level=level)}), subject(), TT, cases)
    assert cases[3].label() in str(error.value) and "at tt" in str(error.value)


def test_missing_case_and_simulator_error_fail():
    cases = liberty.cases(carry())
    with pytest.raises(bench.BenchError, match="no measurement"):
        bench.read(output_of(cases, skip=4), subject(), TT, cases)
    text = output_of(cases).replace("BEGIN 2\n", "BEGIN 2\ntran simulation(s) aborted\n")
    with pytest.raises(bench.BenchError, match="aborted") as error:
        bench.read(text, subject(), TT, cases)
    assert cases[2].label() in str(error.value)


def test_inverter_ports_by_name(tmp_path):
    (tmp_path / "kit_inv.spice").write_text(".subckt kit_inv Y A VDD VSS\n.ends\n")
    (tmp_path / "bbs_csc0_1.spice").write_text(".subckt bbs_csc0_1 T0 CI G0 Y VDD VSS\n.ends\n")
    item = bench.Subject("bbs_csc0_1", carry()["pins"], carry()["function"],
                         [tmp_path / "bbs_csc0_1.spice"])
    text = bench.deck(item, TT, "kit_inv", tmp_path / "kit_inv.spice", liberty.cases(carry())[:1])
    assert "xdrive_T0 T0 drive_T0 VDD VSS kit_inv" in text
    assert "xload_Y_1 load_Y_1 Y VDD VSS kit_inv" in text
    (tmp_path / "odd.spice").write_text(".subckt odd IN OUT VDD VSS\n.ends\n")
    with pytest.raises(bench.BenchError, match="we expect A, Y"):
        bench.deck(item, TT, "odd", tmp_path / "odd.spice", liberty.cases(carry())[:1])


def test_chain_of_kit_cells(tmp_path):
    (tmp_path / "sg13g2_a21o_1.spice").write_text(".subckt sg13g2_a21o_1 X A1 A2 B1 VDD VSS\n.ends\n")
    item = bench.subject("sg13g2_a21o_1_chain2", tmp_path)
    inverter = tmp_path / "inv.spice"
    inverter.write_text(".subckt inv A Y VDD VSS\n.ends\n")
    text = bench.deck(item, TT, "inv", inverter, liberty.cases(item.description())[:1])
    assert "xpart0 C3 T0 CI G0 VDD VSS sg13g2_a21o_1" in text
    assert "xpart1 X T1 C3 G1 VDD VSS sg13g2_a21o_1" in text


def run_file(folder, corner, name, inverter, cases):
    path = folder / corner / f"{name}-{inverter}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    worst = max(cases.values())
    path.write_text(json.dumps({"subject": name, "worst_ns": worst, "cases": cases}))


def test_bounds_just_past_and_at_the_bound(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "REFERENCES", CASES / "two_functions.yaml")
    monkeypatch.setattr(liberty, "CORNERS", CASES / "one_corner.toml")
    run_file(tmp_path, "tt", "sg13g2_inv_1", "sg13g2_inv_1", {"A -> Y, A rising, x": 0.0308})
    run_file(tmp_path, "tt", "bbs_inv_1", "sg13g2_inv_1", {"A -> Y, A rising, x": 0.03081})
    run_file(tmp_path, "tt", "sg13g2_a21o_1", "bbs_inv_1", {"A1 -> X, A1 rising, x": 0.1085})
    run_file(tmp_path, "tt", "bbs_csc0_1", "bbs_inv_1", {"T0 -> Y, T0 rising, x": 0.1085})
    text = bench.bounds(tmp_path)
    assert "bbs_inv_1: {worst_ps: {tt: 30.8}, meets: false}" in text
    assert "bbs_csc0_1: {worst_ps: {tt: 108.5}, meets: true}" in text
    (tmp_path / "tt" / "bbs_csc0_1-bbs_inv_1.json").unlink()
    with pytest.raises(bench.BenchError, match="no bench run of bbs_csc0_1"):
        bench.bounds(tmp_path)


def test_worst_to_one_output():
    figures = {"subject": "bbs_ha0_1", "worst_ns": 0.2,
               "cases": {"A -> S, A rising, B=0": 0.2, "A -> CO, A rising, B=1": 0.1}}
    assert bench.worst_to(figures, "CO") == 0.1
    assert bench.worst_to(figures, "S") == 0.2
    with pytest.raises(bench.BenchError, match="no arc to X"):
        bench.worst_to(figures, "X")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_to_one_output_in_both_orders(order):
    cases = [("B -> S, B falling, A=1", 0.25), ("A -> S, A rising, B=0", 0.3), ("A -> CO, A rising, B=1", 0.4)]
    figures = {"subject": "bbs_ha0_1", "worst_ns": 0.4, "worst_case": "A -> CO, A rising, B=1",
               "cases": dict(cases[::order])}
    assert bench.worst_case_to(figures, "S") == ("A -> S, A rising, B=0", 0.3)
    assert bench.worst_case_to(figures, None) == ("A -> CO, A rising, B=1", 0.4)


def lookup(table, slew, load):
    """Bilinear interpolation in a 7 x 7 table of the library's index."""
    def index(value, axis):
        return max(0, min(len(axis) - 2, bisect.bisect_right(axis, value) - 1))
    i, j = index(slew, liberty.SLEWS), index(load, liberty.LOADS)
    x = (slew - liberty.SLEWS[i]) / (liberty.SLEWS[i + 1] - liberty.SLEWS[i])
    y = (load - liberty.LOADS[j]) / (liberty.LOADS[j + 1] - liberty.LOADS[j])
    return (table[i][j] * (1 - x) * (1 - y) + table[i + 1][j] * x * (1 - y)
            + table[i][j + 1] * (1 - x) * y + table[i + 1][j + 1] * x * y)


def test_bench_delay_against_the_liberty():
    """A second method for the bench's delays: bbs_csc0_1's G0 arc looked up in our tt
    Liberty, at the transition that the Liberty gives the bench inverter into G0 and
    at the load of two bench inverters. Rising and falling outputs differ by more than
    twice the tolerance, so a swapped edge fails as well as a factor of 2."""
    runs = BUILT / "bench" / "tt" / "bbs_csc0_1-bbs_inv_1.json"
    tables = {name: BUILT / "lib" / "tt" / f"{name}.json" for name in ("bbs_inv_1", "bbs_csc0_1")}
    for path in [runs, *tables.values()]:
        if not path.is_file():
            pytest.fail(f"{path.relative_to(bench.ROOT)} is missing; run `make lib bounds` first")
    measured = json.loads(runs.read_text())["cases"]
    driver = json.loads(tables["bbs_inv_1"].read_text())
    cell = json.loads(tables["bbs_csc0_1"].read_text())
    pin_load = sum(cell["capacitance"]["G0"].values()) / 2
    inverter_load = sum(driver["capacitance"]["A"].values()) / 2
    ramp = bench.RAMP_NS * (liberty.SLEW_HIGH - liberty.SLEW_LOW) / 100
    timing = driver["timing"]["Y A"]
    arc = cell["timing"]["Y G0"]

    # G0 falls when the bench inverter's output falls, and Y then rises.
    falling_input = lookup(timing["slew_fall"], ramp, pin_load)
    rising_input = lookup(timing["slew_rise"], ramp, pin_load)
    rise = lookup(arc["delay_rise"], falling_input, bench.LOAD_INVERTERS * inverter_load)
    fall = lookup(arc["delay_fall"], rising_input, bench.LOAD_INVERTERS * inverter_load)
    bench_rise = max(d for label, d in measured.items() if label.startswith("G0 -> Y, G0 falling"))
    bench_fall = max(d for label, d in measured.items() if label.startswith("G0 -> Y, G0 rising"))
    assert bench_rise == pytest.approx(rise, rel=0.15)
    assert bench_fall == pytest.approx(fall, rel=0.15)
    assert abs(bench_rise - bench_fall) > 2 * 0.15 * min(bench_rise, bench_fall)


def fixed_ports(table):
    def ports_of(name):
        return table[name]
    return ports_of


def test_signoff_deck_runs_every_case_in_turn():
    ports = fixed_ports({"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "bbs_inv_1": ["A", "Y", "VDD", "VSS"]})
    text = bench.signoff_deck("bbs_inv_1", "sg13g2_inv_1", ports)
    assert text.startswith("* Generated by bbs.bench")
    # The input rises in the first case, so its source falls.
    assert "vdrive_A drive_A 0 PWL(0n {vdd} 0.1n {vdd} 1n {vdd} 1.1n 0 " in text
    assert "xdrive_A A drive_A VDD VSS sg13g2_inv_1" in text
    assert text.count(".meas tran case") == 2
    assert ".meas tran worst_ps param='max(case0,case1)*1e12'" in text
    with pytest.raises(bench.BenchError, match="we expect A, Y"):
        bench.signoff_deck("bbs_inv_1", "sg13g2_inv_1",
                           fixed_ports({"sg13g2_inv_1": ["Y", "B", "VDD", "VSS"], "bbs_inv_1": []}))


def test_spec_rows_take_each_corner_bound(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "REFERENCES", CASES / "two_functions.yaml")
    monkeypatch.setattr(liberty, "CORNERS", CASES / "one_corner.toml")
    (tmp_path / "bounds.yaml").write_text(
        "functions:\n  inverter: {bound_ps: {tt: 30.8}}\n  carry0: {bound_ps: {tt: 108.5}}\n")
    ports = fixed_ports({"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "bbs_inv_1": ["A", "Y", "VDD", "VSS"],
                         "bbs_csc0_1": ["T0", "CI", "G0", "Y", "VDD", "VSS"]})
    text = bench.spec_rows(tmp_path, ports)
    assert 'name = "bbs_csc0_1_tt"\nfigure = "bbs_csc0_1.worst_ps"\nmax = 108.5' in text
    assert 'name = "bbs_inv_1_tt"\nfigure = "bbs_inv_1.worst_ps"\nmax = 30.8' in text
    assert (tmp_path / "decks" / "bbs_csc0_1.sp").is_file()


def test_a_cell_of_two_outputs_has_a_row_for_each(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "REFERENCES", CASES / "half_adder.yaml")
    monkeypatch.setattr(liberty, "CORNERS", CASES / "one_corner.toml")
    (tmp_path / "bounds.yaml").write_text(
        "functions:\n  sum: {bound_ps: {tt: 102.5}}\n  half_carry: {bound_ps: {tt: 83.8}}\n")
    ports = fixed_ports({"bbs_inv_1": ["A", "Y", "VDD", "VSS"], "bbs_ha0_1": ["A", "B", "S", "CO", "VDD", "VSS"]})
    text = bench.spec_rows(tmp_path, ports)
    assert text.count("[[bench]]") == 1
    assert 'name = "bbs_ha0_1_S_tt"\nfigure = "bbs_ha0_1.worst_S_ps"\nmax = 102.5' in text
    assert 'name = "bbs_ha0_1_CO_tt"\nfigure = "bbs_ha0_1.worst_CO_ps"\nmax = 83.8' in text
    deck = (tmp_path / "decks" / "bbs_ha0_1.sp").read_text()
    cases = liberty.cases(build.description("bbs_ha0_1"))
    carry = [f"case{index}" for index, case in enumerate(cases) if case.output == "CO"]
    assert f".meas tran worst_CO_ps param='{bench.greatest(carry)}*1e12'" in deck
    assert "worst_S_ps" in deck and "worst_ps" in deck


@pytest.mark.parametrize("record", [{"swept": False, "start": {"ratio": 1.5}}, {"swept": True}])
def test_a_starting_point_is_judged_like_a_swept_record(tmp_path, monkeypatch, record):
    monkeypatch.setattr(bench, "REFERENCES", CASES / "half_adder.yaml")
    monkeypatch.setattr(liberty, "CORNERS", CASES / "one_corner.toml")
    monkeypatch.setattr(build, "sizing_record", lambda name: record)
    (tmp_path / "bounds.yaml").write_text(
        "functions:\n  sum: {bound_ps: {tt: 102.5}}\n  half_carry: {bound_ps: {tt: 83.8}}\n")
    ports = fixed_ports({"bbs_inv_1": ["A", "Y", "VDD", "VSS"], "bbs_ha0_1": ["A", "B", "S", "CO", "VDD", "VSS"]})
    text = bench.spec_rows(tmp_path, ports)
    assert 'deck = "bench/decks/bbs_ha0_1.sp"' in text
    assert 'name = "bbs_ha0_1_S_tt"' in text and 'name = "bbs_ha0_1_CO_tt"' in text
    assert (tmp_path / "decks" / "bbs_ha0_1.sp").is_file()


def test_the_committed_rows_judge_the_half_adder_at_every_corner():
    text = (bench.ROOT / "signoff" / "bounds.toml").read_text()
    for corner in liberty.corners():
        assert f'name = "bbs_ha0_1_S_{corner}"' in text
        assert f'name = "bbs_ha0_1_CO_{corner}"' in text
    assert (bench.ROOT / "bench" / "decks" / "bbs_ha0_1.sp").is_file()


def test_greatest_nests_in_order():
    assert bench.greatest(["a"]) == "a"
    assert bench.greatest(["a", "b", "c"]) == "max(a,max(b,c))"
