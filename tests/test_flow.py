"""The platform that bbs.flow writes, and the placement check of the fill step."""

import subprocess

import pytest

from bbs import adder, flow, rules, template
from bbs.template import ROOT

PLAN = template.load(table=rules.load())
FOLDER = ROOT / "build" / "block" / "library"
FINAL = FOLDER / "6_final.odb"


def test_tracks_follow_the_template():
    text = flow.tracks(PLAN)
    assert "make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42" in text
    assert text.count("make_tracks") == 5 and "TopMetal" not in text


def test_grid_has_no_ring_and_straps_on_two_layers():
    text = flow.pdn(PLAN)
    assert "add_pdn_ring" not in text and "TopMetal" not in text
    assert "-layer {Metal1} -width {0.26} -followpins" in text
    assert "-layer {Metal2}" in text and "-layer {Metal3}" in text


def test_platform_states_its_site_filler_and_utilisation():
    text = flow.platform_config(["bbs_inv_1", "bbs_tap"])
    assert "export PLACE_SITE = bbs8t" in text and "export FILL_CELLS = bbs_tap" in text
    assert f"export CORE_UTILIZATION = {flow.UTILISATION}" in text
    assert "$(PLATFORM_DIR)/gds/bbs_inv_1.gds $(PLATFORM_DIR)/gds/bbs_tap.gds" in text
    assert f"-distance {flow.TAP_SPACING_UM} -tapcell_master bbs_tap" in flow.tapcell()


def test_missing_views_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="run `make cells` first"):
        flow.write_platform(tmp_path / "platform", ["bbs_none"], PLAN)


def test_unknown_block_and_flow_home_fail(tmp_path, monkeypatch):
    with pytest.raises(flow.FlowError, match="no block"):
        flow.run_block("nokit_block", tmp_path)
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.flow_home()


def placement_check(tmp_path, change):
    """The fill step's check on the routed library block after a change to one instance."""
    if not FINAL.is_file():
        pytest.fail("build/block/library has no routed block, run `make block` first")
    script = tmp_path / "check.tcl"
    script.write_text(f"""read_db {FINAL}
set block [ord::get_db_block]
set inst [$block findInst branch_carry_inverter3]
{change}
source {ROOT / "template" / "fill.tcl"}
check_placement
""")
    return subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True)


def test_fill_check_passes_the_routed_block(tmp_path):
    run = placement_check(tmp_path, "")
    assert "no overlap and every cell on its sites" in run.stdout
    assert "bbs8t: 0 taps fill the gaps" in run.stdout


def test_fill_check_refuses_an_overlap_and_an_offset(tmp_path):
    overlap = placement_check(tmp_path, "set other [[$block findInst conventional_carry_box3] getBBox]\n"
                                        "$inst setLocation [$other xMin] [$other yMin]")
    assert "overlaps" in overlap.stdout and "placement faults" in overlap.stdout + overlap.stderr
    shifted = placement_check(tmp_path, "set box [$inst getBBox]\n"
                                        "$inst setLocation [expr {[$box xMin] + 10}] [$box yMin]")
    assert "off the sites" in shifted.stdout and "placement faults" in shifted.stdout + shifted.stderr


def routed_netlist():
    if not (FOLDER / "6_final.v").is_file():
        pytest.fail("build/block/library has no routed netlist, run `make block` first")
    return (FOLDER / "6_final.v").read_text()


def test_each_half_of_the_routed_block_holds_its_own_cells():
    """Design review finding 14: neither style's cells stand in the other's half."""
    counted = flow.masters(routed_netlist(), adder.library(8))
    assert counted["branch"] == {"bbs_ha0_1": 16, "bbs_csc0_1": 8, "bbs_inv_1": 8}
    assert counted["conventional"] == {"bbs_ha0_conv_1": 16, "bbs_csc0_conv_1": 8}
    # The flow writes the taps into the database and GDS but not into the netlist.
    assert None not in counted


@pytest.mark.parametrize("old, new, half", [
    ("bbs_ha0_1 branch_half_adder_p3", "bbs_ha0_conv_1 branch_half_adder_p3", "branch"),
    ("bbs_ha0_conv_1 conventional_half_adder_p3", "bbs_ha0_1 conventional_half_adder_p3", "conventional"),
])
def test_a_cell_of_the_other_style_in_a_half_fails(old, new, half):
    text = adder.library(8)
    assert text.count(old) == 1
    with pytest.raises(flow.FlowError, match=f"the {half} half of the routed block uses"):
        flow.masters(text.replace(old, new), adder.library(8))


def test_a_lost_or_added_cell_fails():
    text = adder.library(8)
    lost = "\n".join(line for line in text.splitlines() if "conventional_carry_box5 " not in line)
    with pytest.raises(flow.FlowError, match="the conventional half of the routed block has cells"):
        flow.masters(lost, text)
    added = text.replace("endmodule", "  bbs_inv_1 branch_carry_inverter8 (.A(x), .Y(y));\nendmodule")
    with pytest.raises(flow.FlowError, match="the branch half of the routed block has cells"):
        flow.masters(added, text)


@pytest.mark.parametrize("netlist", ["", "module library ();\nendmodule\n"])
def test_an_empty_netlist_fails(netlist):
    with pytest.raises(flow.FlowError):
        flow.masters(netlist, netlist)
    with pytest.raises(flow.FlowError):
        flow.masters(netlist, adder.library(8))
