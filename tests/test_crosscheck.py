import copy
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import crosscheck  # noqa: E402
from bbs import bench, build, rules, template  # noqa: E402

CASES = Path(__file__).parent / "cases" / "crosscheck"
PLAN = template.load(table=rules.load())
ROOT = Path(__file__).resolve().parent.parent


def carry():
    return build.description("bbs_csc0_1"), build.sizing_record("bbs_csc0_1")


def test_schematic_matches_its_own_record():
    cell, record = carry()
    devices = bench.transistors(ROOT / "spice" / "bbs_csc0_1.spice")
    assert crosscheck.check_widths(cell, record, devices, PLAN.grid) == []


def shifted(tmp_path, step_nm):
    """The committed schematic with the first NMOS step_nm wider."""
    lines = (ROOT / "spice" / "bbs_csc0_1.spice").read_text().splitlines()
    for index, line in enumerate(lines):
        if "sg13_lv_nmos" in line:
            words = line.split()
            width = next(w for w in words if w.startswith("w="))
            nm = round(float(width[2:-1]) * 1000) + step_nm
            lines[index] = line.replace(width, f"w={nm / 1000:.3f}u")
            break
    path = tmp_path / "shifted.spice"
    path.write_text("\n".join(lines) + "\n")
    return bench.transistors(path)


def test_one_grid_step_off_passes_and_two_fail(tmp_path):
    cell, record = carry()
    assert crosscheck.check_widths(cell, record, shifted(tmp_path, PLAN.grid), PLAN.grid) == []
    failures = crosscheck.check_widths(cell, record, shifted(tmp_path, 2 * PLAN.grid), PLAN.grid)
    assert len(failures) == 1 and "in the record" in failures[0]


def folded_carry():
    """bbs_csc0_1's record with the T0-CI chain in two fingers at the widths of the
    case files."""
    cell, record = carry()
    folded = copy.deepcopy(record)
    for device in folded["devices"]:
        if device["type"] == "nmos" and device["chain"] == 0:
            device["fingers"] = 2
            device["width"] = {0: 0.58, 1: 0.87}[device["position"]]
    return cell, folded


@pytest.mark.parametrize("case", ["folded.spice", "folded_unnamed.spice"])
def test_folded_fingers_are_summed(case):
    cell, folded = folded_carry()
    devices = bench.transistors(CASES / case)
    failures = crosscheck.check_widths(cell, folded, devices, PLAN.grid)
    # Only the chain in the case file is drawn, and the others are reported missing.
    assert not any("Y_N00" in text or "Y_N01" in text for text in failures)
    assert any("Y_N10" in text for text in failures)


@pytest.mark.parametrize("steps, failing", [(1, False), (-1, False), (2, True), (-2, True)])
def test_an_unnamed_finger_one_grid_step_off_passes_and_two_fail(tmp_path, steps, failing):
    cell, folded = folded_carry()
    width = 435 + steps * PLAN.grid
    finger = "X3 net_5_310_1_40 CI VSS VSS sg13_lv_nmos w="
    text = (CASES / "folded_unnamed.spice").read_text().replace(f"{finger}0.435u", f"{finger}{width / 1000}u")
    (tmp_path / "shifted.spice").write_text(text)
    failures = crosscheck.check_widths(cell, folded, bench.transistors(tmp_path / "shifted.spice"), PLAN.grid)
    assert any("Y_N01" in text for text in failures) == failing


def test_an_unnamed_device_on_a_wrong_gate_fails(tmp_path):
    cell, folded = folded_carry()
    text = (CASES / "folded_unnamed.spice").read_text().replace("X3 net_5_310_1_40 CI", "X3 net_5_310_1_40 G0")
    (tmp_path / "wrong.spice").write_text(text)
    failures = crosscheck.check_widths(cell, folded, bench.transistors(tmp_path / "wrong.spice"), PLAN.grid)
    assert any("Y_N01" in text for text in failures)
    assert any("on gate g0 that the record does not describe" in text for text in failures)


def test_device_that_the_record_lacks_fails(tmp_path):
    cell, record = carry()
    text = (ROOT / "spice" / "bbs_csc0_1.spice").read_text().replace(
        ".ends", "Xextra Y T0 VSS VSS sg13_lv_nmos w=0.150u l=0.130u\n.ends")
    (tmp_path / "extra.spice").write_text(text)
    failures = crosscheck.check_widths(cell, record, bench.transistors(tmp_path / "extra.spice"),
                                       PLAN.grid)
    assert any("does not describe" in failure for failure in failures)


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no extracted netlist"):
        bench.transistors(tmp_path / "none.spice")
    (tmp_path / "garbled.spice").write_text("X0 Y A VSS VSS sg13_lv_nmos l=0.13u\n")
    with pytest.raises(bench.BenchError, match="cannot read the width"):
        bench.transistors(tmp_path / "garbled.spice")


@pytest.mark.parametrize("recorded, inside, outside", [
    (30.4, 32.4, 32.41),      # the 2 ps floor
    (100.0, 105.0, 105.01),   # 5%
])
def test_delay_just_past_the_limit(recorded, inside, outside):
    assert crosscheck.check_delay(recorded, inside, 1000, False) == []
    assert crosscheck.check_delay(recorded, 2 * recorded - inside, 1000, False) == []
    assert len(crosscheck.check_delay(recorded, outside, 1000, False)) == 1
    assert len(crosscheck.check_delay(recorded, 2 * recorded - outside, 1000, False)) == 1


def test_delay_past_the_bound_fails_unless_listed():
    assert crosscheck.check_delay(30.4, 30.9, 30.8, False) == \
        ["worst delay 30.9 ps past the bound of 30.8 ps"]
    assert crosscheck.check_delay(30.4, 30.9, 30.8, True) == []


def test_pending_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("bbs:spec:bbs_inv_1_tt  misses\nplan:cell:bbs_ha0_1  not drawn\n")
    assert crosscheck.listed("bbs_inv_1", pending)
    assert not crosscheck.listed("bbs_csc0_1", pending)
    assert not crosscheck.listed("bbs_ha0_1", pending)


def test_starting_record_fails(monkeypatch):
    record = dict(build.sizing_record("bbs_csc0_1"), swept=False)
    monkeypatch.setattr(build, "sizing_record", lambda name: record)
    failures = crosscheck.check_cell("bbs_csc0_1", PLAN, ROOT / "build" / "bench" / "kit", ROOT / "build")
    assert failures == ["the record is a starting point, not swept, so it holds no delays to compare"]


def test_unsized_cell_is_open_only_where_pending_lists_it(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("plan:sizing:bbs_ha0_1         not swept yet\nbbs:spec:bbs_csc0_1_tt  over\n")
    assert crosscheck.unsized("bbs_ha0_1", pending)
    assert not crosscheck.unsized("bbs_csc0_1", pending)
    pending.write_text("plan:sizing:bbs_ha0_10        another cell\n")
    assert not crosscheck.unsized("bbs_ha0_1", pending)


def test_starting_record_holds_no_delays_to_compare(tmp_path, monkeypatch):
    record = dict(build.sizing_record("bbs_ha0_1"), swept=False)
    monkeypatch.setattr(build, "sizing_record", lambda name: record)
    failures = crosscheck.check_cell("bbs_ha0_1", PLAN, tmp_path, tmp_path)
    assert failures == ["the record is a starting point, not swept, so it holds no delays to compare"]


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        crosscheck.unsized("bbs_ha0_1", tmp_path / "pending")


def test_figures_by_output_or_for_the_cell():
    single = {"worst_ps": {"tt": 90.0, "ss": 140.0}, "bound_ps": {"tt": 100.0, "ss": 150.0}}
    assert crosscheck.figures_of(single, "ss") == [(None, 140.0, 150.0)]
    double = {"worst_ps": {"S": {"tt": 120.0}, "CO": {"tt": 95.0}},
              "bound_ps": {"S": {"tt": 102.5}, "CO": {"tt": 83.8}}}
    assert crosscheck.figures_of(double, "tt") == [("S", 120.0, 102.5), ("CO", 95.0, 83.8)]
    with pytest.raises(KeyError):
        crosscheck.figures_of({"worst_ps": {"S": {"tt": 1.0}}, "bound_ps": {}}, "tt")
