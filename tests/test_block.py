"""The worst path of each half of the library block in OpenSTA against the same path in
ngspice, and the reading of OpenSTA's report."""

from pathlib import Path

import pytest

from bbs import paths
from bbs.template import ROOT

FIXTURES = Path(__file__).parent / "fixtures" / "block"
BLOCK = ROOT / "build" / "block" / "library"


def report():
    return (FIXTURES / "ripple8_tt_report.txt").read_text()


def test_report_reads_as_a_chain_of_cells():
    path = paths.parse(report())
    assert (path.start, path.end) == ("B[0]", "S[7]")
    assert path.arrival == pytest.approx(1.29728)
    assert [stage.cell for stage in path.stages[:3]] == ["bbs_ha0_1", "bbs_csc0_1", "bbs_inv_1"]
    first = path.stages[0]
    assert (first.pin, first.output, first.rising, first.load) == ("B", "S", False, 0.00635)
    assert path.stages[-1].rising and path.start_rising


def test_garbled_or_empty_reports_fail():
    with pytest.raises(paths.PathError, match="no path"):
        paths.parse("")
    lines = report().splitlines()
    cut = [line for line in lines if "data arrival time" not in line]
    with pytest.raises(paths.PathError, match="no path"):
        paths.parse("\n".join(cut))
    # A cell whose output row has lost its load.
    broken = report().replace("   0.00635    0.09926", "              0.09926", 1)
    with pytest.raises(paths.PathError):
        paths.parse(broken)


def test_worst_path_agrees_with_ngspice():
    """Design review finding 11: the routed worst path within 10% of the same cells in
    ngspice, at tt and ss."""
    if not (BLOCK / "6_final.spef").is_file():
        pytest.fail("build/block/library has no routed block, run `make block` first")
    results = paths.compare("library", BLOCK)
    assert set(results) == {(half, corner) for half in ("branch", "conventional") for corner in ("tt", "ss")}
    # A path through the carry chain passes a half adder, seven carry boxes and another
    # half adder, and in the branch half an inverter after each box.
    least = {"branch": 16, "conventional": 9}
    for (half, corner), found in results.items():
        assert abs(found["ngspice"] - found["sta"]) <= 0.10 * found["sta"], (half, corner)
        assert len(found["path"].stages) >= least[half]
        assert found["path"].start.startswith(half) and found["path"].end.startswith(half)


@pytest.mark.parametrize("output", ["PATH 1.2e-09\nError: timestep too small\n", "no result\n",
                                    "PATH nan_or_word\n"])
def test_a_failed_or_unread_path_run_fails(output, tmp_path, monkeypatch):
    if not (ROOT / "build" / "lib" / "tt" / "bbs_inv_1.json").is_file():
        pytest.fail("build/lib has no joined tables, run `make lib` first")
    monkeypatch.setattr(paths.liberty, "ngspice", lambda folder, text, where: output)
    with pytest.raises(paths.PathError):
        paths.simulate(paths.parse(report()), "tt", tmp_path)


def test_a_half_whose_worst_path_leaves_it_fails(tmp_path, monkeypatch):
    """The ripple8 report runs from B[0] to S[7], ports of neither half's name."""
    class Run:
        returncode = 0
        stdout = report()
        stderr = ""

    monkeypatch.setattr(paths.shutil, "which", lambda tool: "/bin/true")
    monkeypatch.setattr(paths.subprocess, "run", lambda *args, **kwargs: Run())
    with pytest.raises(paths.PathError, match="the worst path of half branch of library runs from B"):
        paths.worst_path("library", "tt", tmp_path, "branch")
    assert paths.worst_path("ripple8", "tt", tmp_path).end == "S[7]"
