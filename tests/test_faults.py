import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
SOURCES = ("bbs", "cells", "sizing", "rules", "template")


def copy_of_tree(tmp_path):
    for folder in SOURCES:
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def apply(tree, patch):
    run = subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=tree,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


def schematic_widths(tree, out):
    run = subprocess.run([sys.executable, "-m", "bbs", "cells", "bbs_csc0_1", "--out", str(out)],
                         cwd=tree, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    widths = {}
    for line in (out / "spice" / "bbs_csc0_1.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            widths[words[0]] = next(w for w in words if w.startswith("w="))
    return widths


@pytest.mark.parametrize("patch", sorted(p.name for p in FAULTS.glob("*.patch")))
def test_patch_says_it_is_a_test_bug(patch):
    assert (FAULTS / patch).read_text().startswith("Deliberate test bug")


def test_taper_patch_changes_the_drawn_widths(tmp_path):
    clean = schematic_widths(copy_of_tree(tmp_path / "clean"), tmp_path / "clean_out")
    tree = copy_of_tree(tmp_path / "faulty")
    apply(tree, "taper_reversed.patch")
    faulty = schematic_widths(tree, tmp_path / "faulty_out")
    changed = {name for name in clean if clean[name] != faulty[name]}
    assert changed == {"XY_N00", "XY_N01"}


def test_spacing_patch_lowers_the_contact_spacing(tmp_path):
    tree = copy_of_tree(tmp_path)
    apply(tree, "rule_spacing.patch")
    text = (tree / "rules" / "sg13g2.yaml").read_text()
    assert "  Cnt.b:\n    value: 0.16\n" in text


def psd_top(tree, out):
    """Top of the pSD of bbs_inv_1 as the tree draws it, in nm."""
    run = subprocess.run([sys.executable, "-m", "bbs", "cells", "bbs_inv_1", "--out", str(out)],
                         cwd=tree, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    cell = gdstk.read_gds(str(out / "gds" / "bbs_inv_1.gds")).top_level()[0]
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (14, 0)]
    return round(max(box[1][1] for box in boxes) * 1000)


def test_psd_corner_patch_takes_psd_back_to_the_side_overhang(tmp_path):
    clean = psd_top(copy_of_tree(tmp_path / "clean"), tmp_path / "clean_out")
    tree = copy_of_tree(tmp_path / "faulty")
    apply(tree, "psd_corner.patch")
    faulty = psd_top(tree, tmp_path / "faulty_out")
    assert (clean, faulty) == (3360 + 140, 3360 + 75)
