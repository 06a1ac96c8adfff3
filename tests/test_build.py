import tomllib
from pathlib import Path

import pytest
import yaml

from bbs import build, layout, placement, rules, template, views
from bbs.__main__ import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
WIDTHS = CASES / "widths.yaml"
CHAINS = CASES / "chains.yaml"
PLAN = template.load(table=rules.load())
LEAST = PLAN.rules["Act.a"]
MOST = {"nmos": PLAN.nmos_max, "pmos": PLAN.pmos_max}


def record(*devices):
    return {"cell": "bbs_inv_1", "devices": [
        {"name": name, "stage": "Y", "type": kind, "chain": 0, "position": 0, "fingers": 1,
         "width": width}
        for name, kind, width in devices]}


def sized(nmos, pmos):
    """bbs_inv_1's record at these widths in nm, without its placement and wiring."""
    sizing = build.sizing_record("bbs_inv_1")
    for device, width in zip(sizing["devices"], (nmos, pmos)):
        device["width"] = width / 1000
    for key in ("placement", "wiring", "searched"):
        sizing.pop(key, None)
    return dict(sizing, sites=None, variant=True)


def inverter(nmos, pmos):
    return build.draw_sized(build.description("bbs_inv_1"), sized(nmos, pmos), PLAN)


def cell(nmos, pmos):
    """bbs_inv_1's fixed shapes at these widths, on its recorded placement."""
    description = build.description("bbs_inv_1")
    record = build.sizing_record("bbs_inv_1")
    devices = [placement.Transistor(d.name, d.kind, d.gate, d.drain, d.source,
                                    nmos if d.kind == "nmos" else pmos)
               for d in placement.transistors(views.devices(description, record))]
    ports = build.ports(description)
    plan = placement.decode(record["placement"], devices, ports)
    return layout.Cell("bbs_inv_1", PLAN, plan, devices, ports)


def widened(shapes):
    """Contact columns whose diffusion is taller than their devices'."""
    least = {"nmos": shapes.width_of("nmos", 1), "pmos": shapes.width_of("pmos", 1)}
    return [(kind, slot) for kind, columns in shapes.extent.items()
            for slot, extent in columns.items() if extent > least[kind]]


def test_widths_in_whole_nanometres():
    assert build.widths(record(("N0", "nmos", 0.315), ("P0", "pmos", 1.12))) == {
        ("Y", "nmos", 0, 0): 315, ("Y", "pmos", 0, 0): 1120}


def test_width_under_a_nanometre_is_refused():
    with pytest.raises(ValueError, match="N0 width 0.7412 um is not a whole number of nm"):
        build.widths(record(("N0", "nmos", 0.7412)))


def test_record_width_off_the_grid_is_refused():
    sizing = dict(record(("N0", "nmos", 0.741), ("P0", "pmos", 1.12)), sites=3)
    with pytest.raises(ValueError, match="nmos width 0.741 um is off the 0.005 um grid"):
        build.draw_sized(build.description("bbs_inv_1"), sizing, PLAN)


def test_two_records_for_one_device_fail():
    with pytest.raises(ValueError, match="sizing record has two devices for stage Y nmos chain 0 position 0"):
        build.widths(record(("N0", "nmos", 0.74), ("N1", "nmos", 0.5)))


def test_missing_description_fails():
    with pytest.raises(FileNotFoundError, match="no cell description cells/bbs_absent_1.yaml"):
        build.description("bbs_absent_1")


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_every_width_of_a_row_is_taken(kind):
    for width in range(LEAST, MOST[kind] + 1, PLAN.grid):
        layout.check_width("bbs_inv_1", PLAN, kind, width)


@pytest.mark.parametrize("nmos, pmos", [(LEAST, LEAST), (MOST["nmos"], MOST["pmos"]),
                                        (LEAST, MOST["pmos"]), (MOST["nmos"], LEAST)])
def test_inverter_draws_at_the_edges_of_its_rows(nmos, pmos):
    drawing = inverter(nmos, pmos)
    heights = {box[3] - box[1] for layer, box in drawing.boxes if layer == "Activ"}
    assert {nmos, pmos} <= heights


def test_inverter_at_act_a_keeps_its_three_sites():
    assert inverter(LEAST, LEAST).sites == 3


def test_inverter_widens_every_contact_column_at_act_a():
    assert len(widened(cell(LEAST, LEAST))) == 4


@pytest.mark.parametrize("width, count", [(315, 2), (320, 0)])
def test_drains_widen_up_to_one_step_under_the_old_limit(width, count):
    assert len(widened(cell(width, width))) == count


def test_widened_diffusion_meets_its_device():
    shapes = cell(LEAST, LEAST)
    for kind in ("nmos", "pmos"):
        edge = PLAN.nmos_bottom if kind == "nmos" else PLAN.pmos_top
        boxes = [box for box in shapes.diffusion
                 if (box.bottom if kind == "nmos" else box.top) == edge]
        assert len(boxes) == 3
        gate = boxes[1]
        for column in (boxes[0], boxes[2]):
            assert column.right > gate.left and column.left < gate.right


def test_the_gate_keeps_off_a_widened_drain_at_every_width():
    """A drawing holds for every narrower width, where the drain's diffusion may widen
    past the gate's, so the gate stands gate_to_widened_contact from it at any width."""
    plain, wide = cell(PLAN.nmos_max, PLAN.pmos_max), cell(LEAST, PLAN.pmos_max)
    assert wide.x == plain.x
    assert PLAN.gate_to_widened_contact - PLAN.gate_to_contact == 30


@pytest.mark.parametrize("nmos, pmos", [
    (MOST["nmos"], MOST["pmos"]), (LEAST, MOST["pmos"]), (MOST["nmos"], LEAST),
])
def test_gate_space_is_the_widened_one_for_either_row(nmos, pmos):
    shapes = cell(nmos, pmos)
    assert shapes.x[1] - shapes.x[0] == PLAN.gate_to_widened_contact


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("step, message", [(-1, "under Act.a \\(0.15 um\\)"),
                                           (1, "over the {kind} row's one-finger maximum")])
def test_one_step_past_a_limit_is_refused(kind, step, message):
    width = LEAST - PLAN.grid if step < 0 else MOST[kind] + PLAN.grid
    widths = dict(MOST, **{kind: width})
    with pytest.raises(ValueError, match=f"^bbs_inv_1: {kind} width {width / 1000} um is "
                                         + message.format(kind=kind)):
        inverter(widths["nmos"], widths["pmos"])


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_width_off_the_grid_is_refused(kind):
    widths = {"nmos": 400, "pmos": 400, kind: 402}
    with pytest.raises(ValueError, match=f"{kind} width 0.402 um is off the 0.005 um grid"):
        inverter(widths["nmos"], widths["pmos"])


def test_contact_window_too_small_is_refused():
    high = 400 + PLAN.rules["Cnt.a"] - PLAN.grid
    with pytest.raises(ValueError, match=f"no room for a contact in 400..{high}"):
        layout.column_of_contacts(PLAN, 500, 400, high)


def test_contact_window_of_one_contact_holds_it():
    assert len(layout.column_of_contacts(PLAN, 500, 400, 400 + PLAN.rules["Cnt.a"])) == 1


def test_variants_of_the_list():
    base, found = build.variants(WIDTHS)
    widths = {cell["name"]: [device["width"] for device in sizing["devices"]]
              for cell, sizing in found}
    assert base == "bbs_inv_1"
    assert widths == {"bbs_inv_n150_p150": [0.15, 0.15], "bbs_inv_n315_p315": [0.315, 0.315],
                      "bbs_inv_n320_p320": [0.32, 0.32], "bbs_inv_n880_p1320": [0.88, 1.32],
                      "bbs_inv_n150_p1320": [0.15, 1.32]}


def test_signoff_configuration_names_every_variant():
    configuration = tomllib.loads((ROOT / "signoff" / "widths.toml").read_text())
    found = [case for path in (WIDTHS, CHAINS, CASES / "reuse_csc0.yaml", CASES / "reuse_ha0.yaml")
             for case in build.variants(path)[1]]
    assert sorted(configuration["library"]["cells"]) == sorted(cell["name"] for cell, _ in found)


def test_chain_variants_fold_and_take_their_own_sites():
    base, found = build.variants(CHAINS)
    assert base == "bbs_csc0_1"
    records = {cell["name"]: sizing for cell, sizing in found}
    assert all(sizing["sites"] is None for sizing in records.values())
    folded = {d["name"]: (d["fingers"], d["width"]) for d in records["bbs_csc0_folded"]["devices"]}
    assert folded["Y_N00"] == (2, 0.59) and folded["Y_N01"] == (2, 0.89)
    base_widths = {d["name"]: d["width"] for d in build.sizing_record("bbs_csc0_1")["devices"]}
    assert folded["Y_N10"] == (1, base_widths["Y_N10"])


def test_folded_variant_draws_a_copy_of_its_chain_for_each_finger():
    cell, sizing = build.variant("bbs_csc0_x", "bbs_csc0_1",
                                 {"Y_N00": {"width": 0.59, "fingers": 2},
                                  "Y_N01": {"width": 0.89, "fingers": 2}})
    rows = views.devices(cell, sizing)
    names = [row[0] for row in rows if row[0].startswith("Y_N0")]
    assert names == ["Y_N00_f0", "Y_N00_f1", "Y_N01_f0", "Y_N01_f1"]
    assert {row[1] for row in rows if row[0].startswith("Y_N01")} == {"Y_n0_1_f0", "Y_n0_1_f1"}
    assert {row[6] for row in rows if row[0].startswith("Y_N00")} == {295}


@pytest.mark.parametrize("change, message", [
    ({"Y_N00": {"width": 0.59, "fingers": 2}}, "different finger counts"),
    ({"Y_N00": {"width": 0.595, "fingers": 2}, "Y_N01": {"width": 0.89, "fingers": 2}},
     "does not split into 2 fingers"),
    ({"Y_N00": {"width": 0.59}}, "takes width and fingers"),
])
def test_folding_that_does_not_fit_is_refused(change, message):
    with pytest.raises(ValueError, match=message):
        views.devices(*build.variant("bbs_csc0_x", "bbs_csc0_1", change))


def test_variant_keeps_its_base_untouched():
    before = [d["width"] for d in build.sizing_record("bbs_inv_1")["devices"]]
    cell, sizing = build.variant("bbs_inv_n400_p400", "bbs_inv_1", {"N0": 0.4, "P0": 0.4})
    assert cell["name"] == sizing["cell"] == "bbs_inv_n400_p400"
    assert build.description("bbs_inv_1")["name"] == "bbs_inv_1"
    assert [d["width"] for d in build.sizing_record("bbs_inv_1")["devices"]] == before != [0.4, 0.4]


@pytest.mark.parametrize("name, base, device_widths, message", [
    ("bbs_inv_1", "bbs_inv_1", {"N0": 0.4}, "a variant takes no library cell's name"),
    ("bbs inv", "bbs_inv_1", {"N0": 0.4}, "is not a cell name"),
    ("bbs_inv_x", "bbs_tap", {"N0": 0.4}, "bbs_tap is a tap"),
    ("bbs_inv_x", "bbs_inv_1", {"N7": 0.4}, "bbs_inv_1 has no device N7"),
    ("bbs_inv_x", "bbs_inv_1", {"N0": "wide"}, "width 'wide' of N0 is not a number"),
])
def test_variant_refuses(name, base, device_widths, message):
    with pytest.raises(ValueError, match=message):
        build.variant(name, base, device_widths)


def test_variant_of_a_missing_cell_fails():
    with pytest.raises(FileNotFoundError, match="no cell description cells/bbs_absent_1.yaml"):
        build.variant("bbs_absent_x", "bbs_absent_1", {"N0": 0.4})


@pytest.mark.parametrize("text, message", [
    ("base: bbs_inv_1\nvariants: {bbs_inv_x: {N0: 0.4}\n", "cannot read the list of variants"),
    ("- bbs_inv_1\n", "we expect a mapping with base and variants"),
    ("base: bbs_inv_1\nvariants: {}\n", "we expect a mapping with base and variants"),
    ("variants: {bbs_inv_x: {N0: 0.4}}\n", "base None is not a cell name"),
    ("base: bbs_inv_1\nvariants: {bbs_inv_x: 0.4}\n", "bbs_inv_x gives no device widths"),
])
def test_garbled_list_is_refused(tmp_path, text, message):
    path = tmp_path / "widths.yaml"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        build.variants(path)


def test_missing_list_is_refused(tmp_path):
    with pytest.raises(ValueError, match="cannot read the list of variants"):
        build.variants(tmp_path / "absent.yaml")


def test_command_draws_the_variants(tmp_path):
    assert main(["variants", str(WIDTHS), "--out", str(tmp_path)]) == 0
    assert sorted(path.stem for path in (tmp_path / "gds").iterdir()) == sorted(
        yaml.safe_load(WIDTHS.read_text())["variants"])
    header = (tmp_path / "spice" / "bbs_inv_n150_p150.spice").read_text().splitlines()[0]
    assert header == ("* Generated by bbs.views from cells/bbs_inv_1.yaml, sizing/bbs_inv_1.yaml "
                      "and tests/cases/widths.yaml. Do not edit.")
    assert "w=0.150u" in (tmp_path / "spice" / "bbs_inv_n150_p150.spice").read_text()


def test_command_refuses_a_width_past_the_row(tmp_path, capsys):
    path = tmp_path / "widths.yaml"
    path.write_text("base: bbs_inv_1\nvariants: {bbs_inv_n885: {N0: 0.885}}\n")
    assert main(["variants", str(path), "--out", str(tmp_path / "out")]) == 1
    assert "bbs_inv_n885: nmos width 0.885 um is over the nmos row's" in capsys.readouterr().err


def test_undrawn_cell_gets_its_model_only(tmp_path, monkeypatch):
    cells = tmp_path / "cells"
    cells.mkdir()
    description = build.description("bbs_ha0_1")
    (cells / "bbs_ha0_1.yaml").write_text(yaml.safe_dump(dict(description, drawn=False)))
    monkeypatch.setattr(build, "CELLS", cells)
    assert not build.drawn("bbs_ha0_1")
    build.build("bbs_ha0_1", PLAN, tmp_path / "out")
    assert sorted(str(p.relative_to(tmp_path / "out")) for p in (tmp_path / "out").rglob("*.*")) == [
        "verilog/bbs_ha0_1.v"]


def test_every_undrawn_cell_stands_in_pending():
    rows = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip()}
    library = tomllib.loads((ROOT / "signoff" / "bbs.toml").read_text())["library"]["cells"]
    for name in build.names():
        if not build.drawn(name):
            assert f"plan:cell:{name}" in rows
            assert name not in library


def test_listed_misses_are_printed_and_not_drawn(tmp_path, capsys):
    path = tmp_path / "chains.yaml"
    path.write_text("base: bbs_inv_1\nvariants: {bbs_inv_x: {N0: 0.5}}\nmisses: {bbs_inv_x: no room}\n")
    build.build_variants(path, PLAN, tmp_path / "out")
    assert "listed miss bbs_inv_x, not drawn: no room" in capsys.readouterr().out
    assert not (tmp_path / "out" / "gds" / "bbs_inv_x.gds").exists()


def test_a_miss_that_is_no_variant_is_refused(tmp_path):
    path = tmp_path / "chains.yaml"
    path.write_text("base: bbs_inv_1\nvariants: {bbs_inv_x: {N0: 0.5}}\nmisses: {bbs_inv_y: no room}\n")
    with pytest.raises(ValueError, match="misses that are no variant: bbs_inv_y"):
        build.build_variants(path, PLAN, tmp_path / "out")


def test_variant_takes_its_own_placement():
    records = {cell["name"]: sizing for cell, sizing in build.variants(CHAINS)[1]}
    listed = yaml.safe_load(CHAINS.read_text())["placements"]
    assert records["bbs_csc0_most"]["placement"] == listed["bbs_csc0_most"]
    assert records["bbs_csc0_folded"]["placement"] == build.sizing_record("bbs_csc0_1")["placement"]


def test_placement_for_no_variant_is_refused(tmp_path):
    path = tmp_path / "chains.yaml"
    path.write_text("base: bbs_inv_1\nvariants: {bbs_inv_x: {N0: 0.5}}\n"
                    "placements: {bbs_inv_y: {nmos: 'C:Y N0 C:VSS', pmos: 'C:Y P0 C:VDD'}}\n")
    with pytest.raises(ValueError, match="placements for no variant: bbs_inv_y"):
        build.variants(path)
