import copy
from pathlib import Path

import gdstk
import pytest
import yaml

from bbs import build, template, views

ROOT = Path(__file__).resolve().parent.parent
PLAN = template.load()
EXTRA = {"name": "N9", "stage": "Y", "type": "nmos", "chain": 1, "position": 0, "fingers": 1,
         "width": 0.5}


def inverter():
    sizing = yaml.safe_load((build.SIZING / "bbs_inv_1.yaml").read_text())
    return build.description("bbs_inv_1"), sizing


def relabelled(directory, change):
    """The inverter's GDS with its labels changed by change(cell, labels by text)."""
    description, _, drawing = build.draw("bbs_inv_1", PLAN)
    path = directory / "bbs_inv_1.gds"
    drawing.gds(path)
    library = gdstk.read_gds(str(path))
    cell = library.cells[0]
    change(cell, {label.text: label for label in cell.labels})
    library.write_gds(str(path))
    return path, description


def label(text, origin):
    layer, texttype = PLAN.layers["Metal1.text"]
    return gdstk.Label(text, origin, layer=layer, texttype=texttype)


def off_metal(cell, labels):
    cell.remove(labels["A"])
    cell.add(label("A", (-1, -1)))


def short(cell, labels):
    cell.add(label("Y", labels["A"].origin))


def unlabelled(cell, labels):
    cell.remove(labels["Y"])


def test_lef_of_an_unchanged_gds(tmp_path):
    path, description = relabelled(tmp_path, lambda cell, labels: None)
    text = views.lef(path, description, PLAN)
    assert "  SIZE 1.440 BY 3.360 ;" in text.splitlines()
    assert [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")] == [
        "A", "Y", "VDD", "VSS"]
    assert "OBS" not in text


@pytest.mark.parametrize("change, message", [
    (off_metal, "label A is not on one piece of Metal1"),
    (short, "A and Y are shorted"),
    (unlabelled, "no labelled Metal1 for Y"),
])
def test_lef_refuses_bad_labels(tmp_path, change, message):
    path, description = relabelled(tmp_path, change)
    with pytest.raises(ValueError, match=f"^bbs_inv_1: {message}$"):
        views.lef(path, description, PLAN)


def test_verilog_expression():
    assert views.verilog_expression("!(A * A) ^ A + A", ["A"]) == "~(A & A) ^ A | A"


@pytest.mark.parametrize("expression, message", [("!B", "unknown pin B"),
                                                 ("!Y", "unknown pin Y"),
                                                 ("A & A", "unknown operator")])
def test_verilog_expression_refuses(expression, message):
    with pytest.raises(ValueError, match=message):
        views.verilog_expression(expression, ["A"])


@pytest.mark.parametrize("expression", ["", "!(A", "A +", "A A"])
def test_verilog_expression_refuses_garbled(expression):
    with pytest.raises(ValueError):
        views.verilog_expression(expression, ["A"])


def test_devices():
    description, sizing = inverter()
    rows = views.devices(description, sizing)
    assert [row[:5] for row in rows] == [("N0", "Y", "A", "VSS", "VSS"),
                                         ("P0", "Y", "A", "VDD", "VDD")]


def test_devices_refuses_a_missing_device():
    description, sizing = inverter()
    sizing["devices"] = [d for d in sizing["devices"] if d["type"] == "nmos"]
    with pytest.raises(ValueError, match="no width for stage Y pmos chain 0 position 0"):
        views.devices(description, sizing)


def test_devices_refuses_an_extra_device():
    description, sizing = inverter()
    sizing["devices"].append(EXTRA)
    with pytest.raises(ValueError, match=r"devices that no chain uses: \[\('Y', 'nmos', 1, 0\)\]"):
        views.devices(description, sizing)


def test_devices_refuses_a_second_record_for_one_device():
    description, sizing = inverter()
    sizing["devices"].append(dict(EXTRA, chain=0))
    with pytest.raises(ValueError):
        views.devices(description, sizing)


def test_folded_conventional_chains_share_their_joined_node():
    description = build.description("bbs_ha0_conv_1")
    record = copy.deepcopy(build.sizing_record("bbs_ha0_conv_1"))
    for device in record["devices"]:
        if device["stage"] == "S" and device["type"] == "pmos":
            device["fingers"] = 2
    rows = {row[0]: row[1:4] for row in views.devices(description, record)}
    # Each copy of a chain ends on the nets of the chain's ends, and S_p_1 stays one node.
    assert rows["S_P00_f0"] == rows["S_P00_f1"] == ("S", "nor", "S_p_1")
    assert rows["S_P10_f1"] == ("S_p_1", "A", "VDD")
    assert not any("S_p_1_f" in net for row in rows.values() for net in row)
