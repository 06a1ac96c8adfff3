from decimal import Decimal

import pytest

from bbs import bench, sweep
from bbs.sweep import Candidate, fastest, select

BOUND = {"tt": 0.100, "ss": 0.150}
LEVEL = {"Y": Decimal(1)}


def candidate(total, tt, ss):
    return Candidate(1.5, 1.0, LEVEL, {("Y", "nmos", 0, 0): total}, {"tt": tt, "ss": ss})


CANDIDATES = [candidate(900, 0.099, 0.149), candidate(700, 0.100, 0.150), candidate(500, 0.1001, 0.140),
              candidate(700, 0.095, 0.145), candidate(600, 0.090, 0.151)]


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_that_meets_in_both_orders(order):
    chosen = select(CANDIDATES[::order], BOUND)
    assert chosen.total == 700 and chosen.delays["tt"] == 0.095


def test_just_past_the_bound_is_refused():
    assert select([candidate(500, 0.1001, 0.140)], BOUND) is None
    assert select([candidate(500, 0.090, 0.1501)], BOUND) is None
    assert select([candidate(500, 0.100, 0.150)], BOUND).total == 500


def test_unevaluated_candidates_are_left_out():
    unevaluated = Candidate(1.5, 1.0, LEVEL, {("Y", "nmos", 0, 0): 100})
    assert select([unevaluated], BOUND) is None
    assert fastest([unevaluated]) is None


@pytest.mark.parametrize("order", [1, -1])
def test_fastest_in_both_orders(order):
    assert fastest(CANDIDATES[::order]).worst() == 0.14


@pytest.mark.parametrize("order", [1, -1])
def test_fewest_sites_wins_over_less_width_in_both_orders(order):
    narrow = Candidate(1.5, 1.0, LEVEL, {("Y", "nmos", 0, 0): 900}, {"tt": 0.099, "ss": 0.149}, 6)
    wide = Candidate(1.5, 1.0, LEVEL, {("Y", "nmos", 0, 0): 500}, {"tt": 0.090, "ss": 0.140}, 7)
    assert select([narrow, wide][::order], BOUND) is narrow


def test_figures_of_one_output_and_of_several():
    figures = {"tt": (None, "tt"), "ss": (None, "ss")}
    assert sweep.figures_text({"tt": 0.1, "ss": 0.15}, figures) == "{tt: 100.0, ss: 150.0}"
    figures = {"S tt": ("S", "tt"), "S ss": ("S", "ss"), "CO tt": ("CO", "tt"), "CO ss": ("CO", "ss")}
    values = {"S tt": 0.1, "S ss": 0.2, "CO tt": 0.08, "CO ss": 0.13}
    assert sweep.figures_text(values, figures) == "{S: {tt: 100.0, ss: 200.0}, CO: {tt: 80.0, ss: 130.0}}"


def test_half_adder_is_bounded_output_by_output():
    bound, figures, inverter = sweep.bounds_of("bbs_ha0_1")
    assert sorted(bound) == ["CO ss", "CO tt", "S ss", "S tt"]
    assert figures["CO tt"] == ("CO", "tt") and inverter == "bbs_inv_1"
    single, figures, _ = sweep.bounds_of("bbs_csc0_1")
    assert sorted(single) == ["ss", "tt"] and figures["tt"] == (None, "tt")


def test_a_second_function_without_its_output_fails(tmp_path, monkeypatch):
    path = tmp_path / "references.yaml"
    path.write_text("sum:\n  reference: sg13g2_xor2_1\n  cells: [bbs_ha0_1]\n"
                    "half_carry:\n  reference: sg13g2_and2_1\n  cells: [bbs_ha0_1]\n  output: CO\n")
    monkeypatch.setattr(bench, "REFERENCES", path)
    with pytest.raises(sweep.SweepError, match="names no output"):
        sweep.bounds_of("bbs_ha0_1")
    with pytest.raises(sweep.SweepError, match="no function"):
        sweep.bounds_of("bbs_mux2_1")


@pytest.mark.parametrize("order", [1, -1])
def test_fastest_by_its_share_of_the_bound_in_both_orders(order):
    bound = {"S tt": 0.1, "CO tt": 0.05}
    slow_sum = Candidate(1.5, 1.0, LEVEL, {("S", "nmos", 0, 0): 500}, {"S tt": 0.14, "CO tt": 0.05})
    slow_carry = Candidate(1.5, 1.0, LEVEL, {("S", "nmos", 0, 0): 600}, {"S tt": 0.10, "CO tt": 0.08})
    chosen = fastest([slow_sum, slow_carry][::order], bound)
    # 1.4 of its bound against 1.6: the raw delays alone would pick the other.
    assert chosen is slow_sum
    assert fastest([slow_sum, slow_carry][::order]) is slow_carry
