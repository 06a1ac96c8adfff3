"""The half adders' internal energy in the committed tt Liberty against a simulation of
the whole event. A power tool adds the internal_power of every output that toggles, so
where an input edge moves S and CO together, the two outputs' entries must add up to
the event's energy once."""

import pytest
from liberty.parser import parse_liberty

from bbs import liberty
from bbs.template import ROOT

import ngspice_deck

LIBERTY = ROOT / "lib" / "bbs_tt.lib"
VDD = 1.2

# The second slew and load of the index, near those of a gate in a datapath.
SLEW, LOAD = 1, 1

# Each edge that moves both outputs, as (pin, rising, other pin), the other held high.
EDGES = [("B", False, "A"), ("A", False, "B"), ("B", True, "A"), ("A", True, "B")]


@pytest.fixture(scope="module")
def library():
    if not LIBERTY.is_file():
        pytest.fail(f"{LIBERTY.relative_to(ROOT)} is missing")
    return parse_liberty(LIBERTY.read_text())


def netlist(name):
    path = liberty.EXTRACTED / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; run `make lib` first")
    return path


def unquoted(value):
    return str(value).strip('"')


def table_energy(library, cell, output, pin, state, kind):
    """The entry at SLEW, LOAD of the internal_power group of output for related pin
    whose when holds in state, or the group without a when where no group has one, in fJ."""
    pin_group = library.get_group("cell", cell).get_group("pin", output)
    groups = [group for group in pin_group.get_groups("internal_power")
              if unquoted(group["related_pin"]) == pin]
    levels = {name: level for name, level in state}
    conditional = [group for group in groups if "when" in group
                   and all(levels[term.lstrip("!")] != term.startswith("!")
                           for term in unquoted(group["when"]).split("&"))]
    plain = [group for group in groups if "when" not in group]
    chosen = conditional or plain
    if len(chosen) != 1:
        pytest.fail(f"{cell} {output}: {len(chosen)} internal_power groups for {pin} under {state}")
    values = chosen[0].get_group(f"{kind}_power").get_array("values")
    return float(values[SLEW][LOAD]) * 1e3


def event_energy(tmp_path, name, pin, rising, other):
    """Energy in fJ drawn from VDD by one input edge with both outputs at the load, less
    the C V^2 of each output that rises."""
    path = netlist(name)
    order = liberty.ports(path.read_text(), name)
    ramp = liberty.SLEWS[SLEW] / ((liberty.SLEW_HIGH - liberty.SLEW_LOW) / 100)
    load = liberty.LOADS[LOAD] * 1e-12
    begin, end = (0, VDD) if rising else (VDD, 0)
    body = [f"vvdd VDD 0 {VDD}", "vvss VSS 0 0", f"v{other} {other} 0 {VDD}",
            f"v{pin} {pin} 0 PWL(0 {begin} 1n {begin} {1 + ramp}n {end})",
            f"x1 {' '.join(order)} {name}", f"cs S 0 {load}", f"cco CO 0 {load}",
            ".control", "tran 1p 6n",
            "meas tran supply integ i(vvdd) from=1n to=6n",
            "let last = length(time) - 1", "let s_end = v(S)[last]", "let co_end = v(CO)[last]",
            "echo VALUE supply $&supply", "echo VALUE S $&s_end", "echo VALUE CO $&co_end",
            "quit", ".endc"]
    values = ngspice_deck.run(tmp_path, path, "\n".join(body), "event")
    if set(values) != {"supply", "S", "CO"}:
        pytest.fail(f"the event deck printed {sorted(values)}, not supply, S and CO")

    # With the other input high, the edge moves S against it and CO with it.
    s_rises, co_rises = not rising, rising
    assert abs(values["S"] - (VDD if s_rises else 0)) < 0.01 * VDD
    assert abs(values["CO"] - (VDD if co_rises else 0)) < 0.01 * VDD
    drawn = -values["supply"] * VDD
    return (drawn - load * VDD ** 2 * (s_rises + co_rises)) * 1e15


@pytest.mark.parametrize("name", ["bbs_ha0_1", "bbs_ha0_conv_1"])
@pytest.mark.parametrize("pin, rising, other", EDGES)
def test_an_event_that_moves_both_outputs_counts_once(tmp_path, library, name, pin, rising, other):
    event = event_energy(tmp_path, name, pin, rising, other)
    state = ((other, True),)
    s_kind, co_kind = ("fall", "rise") if rising else ("rise", "fall")
    tables = (table_energy(library, name, "S", pin, state, s_kind)
              + table_energy(library, name, "CO", pin, state, co_kind))
    assert tables == pytest.approx(event, rel=0.1, abs=0)
