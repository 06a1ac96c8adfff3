"""ripple8's worst path in OpenSTA against the same path in ngspice, and the reading of
OpenSTA's report."""

from pathlib import Path

import pytest

from bbs import paths
from bbs.template import ROOT

FIXTURES = Path(__file__).parent / "fixtures" / "block"
BLOCK = ROOT / "build" / "block" / "ripple8"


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
        pytest.fail("build/block/ripple8 has no routed block, run `make block` first")
    results = paths.compare("ripple8", BLOCK)
    assert set(results) == {"tt", "ss"}
    for corner, found in results.items():
        assert abs(found["ngspice"] - found["sta"]) <= 0.10 * found["sta"], corner
        assert len(found["path"].stages) >= 10


@pytest.mark.parametrize("output", ["PATH 1.2e-09\nError: timestep too small\n", "no result\n",
                                    "PATH nan_or_word\n"])
def test_a_failed_or_unread_path_run_fails(output, tmp_path, monkeypatch):
    if not (ROOT / "build" / "lib" / "tt" / "bbs_inv_1.json").is_file():
        pytest.fail("build/lib has no joined tables, run `make lib` first")
    monkeypatch.setattr(paths.liberty, "ngspice", lambda folder, text, where: output)
    with pytest.raises(paths.PathError):
        paths.simulate(paths.parse(report()), "tt", tmp_path)
