from pathlib import Path

import pytest

from bbs import area, build, template

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "area"
PLAN = template.load()
SITE_LEF = ROOT / "lef" / f"{PLAN.site}_site.lef"
CELLS = sorted(path for path in (ROOT / "lef").glob("*.lef") if path != SITE_LEF)

FAULTS = {
    "width_over": "width 1.445 µm is not a whole number of 0.48 µm sites",
    "width_under": "width 1.435 µm is not a whole number of 0.48 µm sites",
    "height_over": "height 3.365 µm is not the site's 3.36 µm",
    "height_under": "height 3.355 µm is not the site's 3.36 µm",
    "no_size": "no SIZE line",
    "garbled_size": "cannot read the SIZE line 'SIZE 1.44O BY 3.360 ;'",
    "no_site": "no SITE line",
    "other_site": f"SITE bbs9t, but {SITE_LEF} defines bbs8t",
    "absent": "no such file",
}


def test_every_drawn_cell_has_a_lef():
    assert [path.stem for path in CELLS] == [name for name in build.names() if build.drawn(name)]


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.stem)
def test_committed_cell(path):
    sites = build.draw(path.stem, PLAN)[2].sites
    count, size, problems = area.measure(path, SITE_LEF, sites)
    assert problems == []
    assert count == sites
    assert size / template.NM_PER_UM ** 2 == pytest.approx(sites * 0.48 * 3.36, abs=1e-9)


def test_case_on_the_grid():
    assert area.measure(CASES / "good.lef", SITE_LEF, 3) == (3, 1440 * 3360, [])


@pytest.mark.parametrize("name", FAULTS)
def test_faulty_cell(name):
    path = CASES / f"{name}.lef"
    problems = area.check(path, SITE_LEF)
    assert any(problem.startswith(f"{path}") and problem.endswith(FAULTS[name])
               for problem in problems), problems


@pytest.mark.parametrize("sites", [2, 4])
def test_other_site_count(sites):
    path = CASES / "good.lef"
    assert area.check(path, SITE_LEF, sites) == [
        f"{path}: 3 sites wide, expected {sites}",
        f"{path}: area 4.8384 µm² is not {sites} × 1.6128 µm² = {sites * 1.6128:g} µm²"]


@pytest.mark.parametrize("site_lef", ["site_no_size", "absent"])
def test_faulty_site_lef(site_lef):
    path = CASES / f"{site_lef}.lef"
    problems = area.check(CASES / "good.lef", path)
    assert problems and all(problem.startswith(f"{path}") for problem in problems)
