import pytest

from bbs.sweep import Candidate, fastest, select

BOUND = {"tt": 0.100, "ss": 0.150}


def candidate(total, tt, ss):
    return Candidate(1.5, 1.0, 1, {("Y", "nmos", 0, 0): total}, {"tt": tt, "ss": ss})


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
    unevaluated = Candidate(1.5, 1.0, 1, {("Y", "nmos", 0, 0): 100})
    assert select([unevaluated], BOUND) is None
    assert fastest([unevaluated]) is None


@pytest.mark.parametrize("order", [1, -1])
def test_fastest_in_both_orders(order):
    assert fastest(CANDIDATES[::order]).worst() == 0.14


@pytest.mark.parametrize("order", [1, -1])
def test_fewest_sites_wins_over_less_width_in_both_orders(order):
    narrow = Candidate(1.5, 1.0, 1, {("Y", "nmos", 0, 0): 900}, {"tt": 0.099, "ss": 0.149}, 6)
    wide = Candidate(1.5, 1.0, 1, {("Y", "nmos", 0, 0): 500}, {"tt": 0.090, "ss": 0.140}, 7)
    assert select([narrow, wide][::order], BOUND) is narrow
