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


@pytest.mark.parametrize("name", ["bbs_inv_1", "bbs_csc0_1", "bbs_ha0_1", "bbs_csc0_conv_1",
                                  "bbs_ha0_conv_1"])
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


def conventional(name, pins, function, stages):
    return dict(cell(name, pins, function, [{"output": o, "function": f} for o, f in stages]),
                style="conventional")


CARRY_CONV = conventional("carry_conv", {"T0": "input", "CI": "input", "G0": "input", "X": "output"},
                          {"X": "T0 * CI + G0"},
                          [("and_n", "!(CI * T0)"), ("G0_n", "!G0"), ("X", "!(and_n * G0_n)")])
HALF_CONV = conventional("half_conv", {"A": "input", "B": "input", "S": "output", "CO": "output"},
                         {"S": "A ^ B", "CO": "A * B"},
                         [("and_n", "!(A * B)"), ("CO", "!and_n"), ("nor", "!(A + B)"),
                          ("S", "!(nor + A * B)")])


def networks(stage):
    return {kind: [(list(gates), ends) for gates, ends in zip(stage.chains(kind), stage.ends(kind))]
            for kind in ("nmos", "pmos")}


def test_conventional_carry_box_networks():
    stages = logic.stages(CARRY_CONV)
    assert [s.output for s in stages] == ["and_n", "G0_n", "X"]
    assert networks(stages[0]) == {"nmos": [(["CI", "T0"], ("and_n", "VSS"))],
                                   "pmos": [(["CI"], ("and_n", "VDD")), (["T0"], ("and_n", "VDD"))]}
    assert networks(stages[2]) == {"nmos": [(["and_n", "G0_n"], ("X", "VSS"))],
                                   "pmos": [(["and_n"], ("X", "VDD")), (["G0_n"], ("X", "VDD"))]}
    assert len(logic.devices(stages)) == 10


def test_conventional_half_adder_shares_the_aoi_node():
    stages = logic.stages(HALF_CONV)
    assert [s.output for s in stages] == ["and_n", "CO", "nor", "S"]
    assert networks(stages[2]) == {"nmos": [(["A"], ("nor", "VSS")), (["B"], ("nor", "VSS"))],
                                   "pmos": [(["A", "B"], ("nor", "VDD"))]}
    assert networks(stages[3]) == {
        "nmos": [(["nor"], ("S", "VSS")), (["A", "B"], ("S", "VSS"))],
        "pmos": [(["nor"], ("S", "S_p_1")), (["A"], ("S_p_1", "VDD")), (["B"], ("S_p_1", "VDD"))]}
    devices = logic.devices(stages)
    assert len(devices) == 16
    joined = [d.name for d in devices if "S_p_1" in (d.drain, d.source)]
    assert joined == ["S_P00", "S_P10", "S_P20"]


@pytest.mark.parametrize("description", [CARRY_CONV, HALF_CONV], ids=["carry", "half"])
def test_conventional_networks_on_every_vector(description):
    stages = logic.stages(description)
    inputs = [pin for pin, direction in description["pins"].items() if direction == "input"]
    for values in itertools.product((False, True), repeat=len(inputs)):
        nets = logic.simulate(stages, inputs, values)
        levels = dict(zip(inputs, values))
        for output, expression in description["function"].items():
            assert nets[output] == logic.evaluate(logic.parse(expression, inputs), levels)


def test_series_of_parallel_groups_keeps_both_nodes():
    description = conventional("oai22", {"A": "input", "B": "input", "C": "input", "D": "input",
                                         "Y": "output"}, {"Y": "!((A + B) * (C + D))"},
                               [("Y", "!((A + B) * (C + D))")])
    stage = logic.stages(description)[0]
    assert networks(stage)["nmos"] == [(["A"], ("Y", "Y_n_1")), (["B"], ("Y", "Y_n_1")),
                                       (["C"], ("Y_n_1", "VSS")), (["D"], ("Y_n_1", "VSS"))]
    assert networks(stage)["pmos"] == [(["A", "B"], ("Y", "VDD")), (["C", "D"], ("Y", "VDD"))]
    logic.check(description, [stage])


def test_conventional_stage_naming_an_unknown_net_fails():
    description = conventional("carry_conv", CARRY_CONV["pins"], CARRY_CONV["function"],
                               [("and_n", "!(CI * T0)"), ("X", "!(and_n * G0_n)")])
    with pytest.raises(ValueError, match="carry_conv: stage X: unknown pin G0_n"):
        logic.stages(description)


def test_conventional_stages_that_disagree_with_the_function_fail():
    # The NAND of the carry takes G0 where the output stage wants its complement.
    description = conventional("carry_conv", CARRY_CONV["pins"], CARRY_CONV["function"],
                               [("and_n", "!(CI * T0)"), ("G0_n", "!G0"), ("X", "!(and_n * G0)")])
    with pytest.raises(ValueError, match="carry_conv: the chains give X = "):
        logic.check(description, logic.stages(description))


@pytest.mark.parametrize("function", ["A ^ B", "!(A * !B)", "A * B", "!(A ^ B)"])
def test_conventional_stage_that_is_no_static_gate_fails(function):
    description = conventional("gate", {"A": "input", "B": "input", "Y": "output"},
                               {"Y": "!(A * B)"}, [("Y", function)])
    with pytest.raises(ValueError, match="gate: stage Y: a conventional stage is the complement"):
        logic.stages(description)


def test_unknown_style_fails():
    with pytest.raises(ValueError, match="carry: style 'static' is not one of"):
        logic.stages(dict(CARRY, style="static"))


def test_floating_stage_names_the_cell():
    stage = logic.Stage("Y", ("A",), (("A",),), ())
    description = cell("float", {"A": "input", "Y": "output"}, {"Y": "!A"})
    with pytest.raises(ValueError, match=r"float: stage Y floats for \{'A': 0\}"):
        logic.check(description, [stage])
