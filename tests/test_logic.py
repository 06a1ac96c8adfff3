import itertools

import pytest

from bbs import build, logic


def cell(name, pins, function, stages=None):
    return {"name": name, "pins": pins, "function": function,
            "stages": stages or [{"output": out, "function": f} for out, f in function.items()]}


CARRY = cell("carry", {"T0": "input", "CI": "input", "G0": "input", "Y": "output"},
             {"Y": "!(T0 * CI + G0)"})
HALF = cell("half", {"A": "input", "B": "input", "S": "output", "CO": "output"},
            {"S": "A ^ B", "CO": "A * B"})


def chains(stage):
    return {"nmos": [list(c) for c in stage.nmos], "pmos": [list(c) for c in stage.pmos]}


def test_carry_box_chains():
    stages = logic.stages(CARRY)
    assert [s.output for s in stages] == ["Y"]
    assert chains(stages[0]) == {"nmos": [["T0", "CI"], ["G0"]],
                                 "pmos": [["T0", "G0"], ["CI", "G0"]]}
    assert len(logic.devices(stages)) == 7


def test_half_adder_chains():
    stages = logic.stages(HALF)
    assert [s.output for s in stages] == ["A_n", "B_n", "S", "CO"]
    assert chains(stages[0]) == {"nmos": [["A"]], "pmos": [["A"]]}
    assert chains(stages[1]) == {"nmos": [["B"]], "pmos": [["B"]]}
    assert chains(stages[2]) == {"nmos": [["A", "B"], ["A_n", "B_n"]],
                                 "pmos": [["A_n", "B"], ["A", "B_n"]]}
    assert chains(stages[3]) == {"nmos": [["A_n"], ["B_n"]], "pmos": [["A_n", "B_n"]]}
    assert len(logic.devices(stages)) == 16


@pytest.mark.parametrize("name", ["bbs_inv_1", "bbs_csc0_1", "bbs_ha0_1"])
def test_library_cells_give_their_functions(name):
    description = build.description(name)
    logic.check(description, logic.stages(description))


def test_inverted_stage_output_follows_its_stage():
    description = cell("c11", {"T2": "input", "G2": "input", "C7": "input", "Y": "output"},
                       {"Y": "!(T2 * C7 + G2)"},
                       [{"output": "M", "function": "!C7"}, {"output": "Y", "function": "!(T2 * !M + G2)"}])
    stages = logic.stages(description)
    assert [s.output for s in stages] == ["M", "M_n", "Y"]
    assert chains(stages[2])["nmos"] == [["T2", "M_n"], ["G2"]]
    logic.check(description, stages)


def test_minimal_products_drop_the_consensus_term():
    variables = ["A", "B", "C"]
    for expression in ("A * B + !A * C + B * C", "B * C + !A * C + A * B"):
        tree = logic.parse(expression, variables)
        products = logic.minimal_products(logic.minterms(tree, variables), 3)
        assert sorted(products, key=str) == sorted([(True, True, None), (False, None, True)], key=str)


def test_minimal_products_merge_to_one_literal():
    for expression in ("A * B + A * !B", "A * !B + A * B"):
        tree = logic.parse(expression, ["A", "B"])
        assert logic.minimal_products(logic.minterms(tree, ["A", "B"]), 2) == [(True, None)]


def test_constant_function_has_no_products():
    tree = logic.parse("A * !A", ["A"])
    assert logic.minimal_products(logic.minterms(tree, ["A"]), 1) == []


@pytest.mark.parametrize("function, message", [
    ("!(T0 * CX + G0)", "unknown pin CX in function"),
    ("!(T0 * CI + G0", "unbalanced brackets|ends too early"),
    ("T0 * * CI", "unexpected"),
    ("T0 & CI", "unknown operator '&'"),
    ("", "ends too early"),
    ("T0 CI", "unexpected 'CI'"),
])
def test_garbled_functions_fail(function, message):
    description = dict(CARRY, stages=[{"output": "Y", "function": function}])
    with pytest.raises(ValueError, match=message):
        logic.stages(description)


def test_stage_that_disagrees_with_the_function_fails():
    description = dict(CARRY, stages=[{"output": "Y", "function": "!(T0 * CI + T0)"}])
    with pytest.raises(ValueError, match="the chains give Y = "):
        logic.check(description, logic.stages(description))


def test_output_without_a_stage_fails():
    description = dict(HALF, stages=[{"output": "S", "function": "A ^ B"}])
    with pytest.raises(ValueError, match="no stage drives output CO"):
        logic.stages(description)


@pytest.mark.parametrize("stage", [{"output": "A", "function": "!B"},
                                   {"output": "Y"},
                                   "Y = !A"])
def test_malformed_stage_fails(stage):
    description = cell("x", {"A": "input", "B": "input", "Y": "output"}, {"Y": "!A"}, [stage])
    with pytest.raises(ValueError, match="stage"):
        logic.stages(description)


def test_fighting_chains_are_reported():
    stage = logic.Stage("Y", ("A",), (("A",),), (("A_n",),))
    with pytest.raises(ValueError, match="stage Y fights"):
        logic.simulate([logic.Stage("A_n", ("A",), (("A",),), ()), stage], ["A"], (True,))


def test_every_vector_is_checked():
    seen = []
    original = logic.simulate

    def counting(stages, inputs, values):
        seen.append(values)
        return original(stages, inputs, values)

    logic.simulate, saved = counting, logic.simulate
    try:
        logic.check(CARRY, logic.stages(CARRY))
    finally:
        logic.simulate = saved
    assert sorted(seen) == sorted(itertools.product((False, True), repeat=3))
