"""bbs_inv_1's tt characterisation against hand calculations and a second simulation
of the same extracted netlist. Each bound catches a factor of 2 and a swapped rise and
fall."""

import json

import pytest

from bbs import liberty
from bbs.template import ROOT

import ngspice_deck

CELL = "bbs_inv_1"
NETLIST = liberty.EXTRACTED / f"{CELL}.spice"
RESULT = ROOT / "build" / "lib" / "tt" / f"{CELL}.json"
VDD = 1.2

# The point compared: the fastest input slew, and a load that is large beside the
# cell's own output capacitance.
SLEW, LOAD = 0, 4


@pytest.fixture(scope="module")
def result():
    if not RESULT.is_file() or not NETLIST.is_file():
        pytest.fail(f"{RESULT.relative_to(ROOT)} or {NETLIST.relative_to(ROOT)} is missing; "
                    f"run `make lib` first")
    return json.loads(RESULT.read_text())


def simulate(tmp_path, body):
    """Run a deck on the extracted inverter at tt and return its NAME value lines."""
    return ngspice_deck.run(tmp_path, NETLIST, body, "hand")


def own_capacitance():
    """Extracted wiring capacitance on Y, to every other net."""
    total = 0.0
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("C") and "Y" in words[1:3]:
            total += float(words[3])
    return total


def drain_currents(tmp_path):
    """Saturation and half-swing drain currents of both devices, with the output held
    by a source."""
    body = "\n".join([
        f"vvdd VDD 0 {VDD}", f"va A 0 {VDD}", f"vy Y 0 {VDD}", f"x1 A Y VDD 0 {CELL}",
        ".control",
        "op", "echo VALUE n_full $&i(vy)",
        f"alter vy dc={VDD / 2}", "op", "echo VALUE n_half $&i(vy)",
        "alter va dc=0", "alter vy dc=0", "op", "echo VALUE p_full $&i(vy)",
        f"alter vy dc={VDD / 2}", "op", "echo VALUE p_half $&i(vy)",
        "quit", ".endc"])
    return simulate(tmp_path, body)


def test_delay_from_drain_currents(tmp_path, result):
    currents = drain_currents(tmp_path)
    pull_down = (abs(currents["n_full"]) + abs(currents["n_half"])) / 2
    pull_up = (abs(currents["p_full"]) + abs(currents["p_half"])) / 2
    load = liberty.LOADS[LOAD] * 1e-12 + own_capacitance()

    # Half the swing at the mean of the saturation and half-swing currents.
    fall = load * VDD / 2 / pull_down * 1e9
    rise = load * VDD / 2 / pull_up * 1e9
    timing = result["timing"]["Y A"]
    table_rise = timing["delay_rise"][SLEW][LOAD]
    table_fall = timing["delay_fall"][SLEW][LOAD]
    assert table_rise == pytest.approx(rise, rel=0.15)
    assert table_fall == pytest.approx(fall, rel=0.15)
    assert table_rise / table_fall == pytest.approx(rise / fall, rel=0.1)


def test_switching_energy_from_a_pulse_train(tmp_path, result):
    """A second simulation: ten periods of a square wave on A, with the supply's
    energy less the leakage and the load's C V^2 per period."""
    period = 4e-9
    edge = liberty.SLEWS[SLEW] * 1e-9 / ((liberty.SLEW_HIGH - liberty.SLEW_LOW) / 100)
    load = liberty.LOADS[0] * 1e-12
    periods = 10
    body = "\n".join([
        f"vvdd VDD 0 {VDD}",
        f"va A 0 PULSE(0 {VDD} 1n {edge} {edge} {period / 2 - edge} {period})",
        f"x1 A Y VDD 0 {CELL}", f"cload Y 0 {load}",
        ".control",
        f"tran 10p {1e-9 + (periods + 1) * period}",
        f"meas tran supply integ i(vvdd) from={1e-9 + period} to={1e-9 + (periods + 1) * period}",
        "echo VALUE supply $&supply",
        "quit", ".endc"])
    values = simulate(tmp_path, body)
    leakage = sum(entry["value"] for entry in result["leakage"]) / len(result["leakage"]) * 1e-12
    per_period = -values["supply"] * VDD / periods - leakage * period - load * VDD ** 2

    timing = result["timing"]["Y A"]
    rise = timing["energy_rise"][SLEW][0] * 1e-12
    fall = timing["energy_fall"][SLEW][0] * 1e-12
    assert rise + fall == pytest.approx(per_period, rel=0.1)

    # A rising output also charges the cell's own output node, a falling one does not.
    assert rise - fall > own_capacitance() * VDD ** 2


def test_leakage_from_single_devices(tmp_path, result):
    """Each state as two loose devices with the extracted sizes: the off device holds
    the supply, and the on device leaks through its gate. Every source at the supply
    counts."""
    devices = {}
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            devices[words[5]] = " ".join(words[6:])
    nmos, pmos = devices["sg13_lv_nmos"], devices["sg13_lv_pmos"]
    body = "\n".join([
        f"vlow_supply s1 0 {VDD}", f"xn_off s1 0 0 0 sg13_lv_nmos {nmos}",
        f"xp_on s1 0 s1 s1 sg13_lv_pmos {pmos}",
        f"vhigh_supply s2 0 {VDD}", f"xn_on 0 s2 0 0 sg13_lv_nmos {nmos}",
        f"xp_off 0 s2 s2 s2 sg13_lv_pmos {pmos}",
        ".control", "op", "echo VALUE low $&i(vlow_supply)", "echo VALUE high $&i(vhigh_supply)",
        "quit", ".endc"])
    values = simulate(tmp_path, body)
    leakage = {entry["when"]: entry["value"] * 1e-12 for entry in result["leakage"]}
    assert leakage["!A"] == pytest.approx(abs(values["low"]) * VDD, rel=0.1)
    assert leakage["A"] == pytest.approx(abs(values["high"]) * VDD, rel=0.1)


def test_input_capacitance_against_small_signal(tmp_path, result):
    """The gate's small-signal capacitance with the output held, in both states. Charge
    over a full swing adds the Miller charge of the gate-drain overlap, never less."""
    body = "\n".join([
        f"vvdd VDD 0 {VDD}", "va A 0 dc 0 ac 1", "vy Y 0 0", f"x1 A Y VDD 0 {CELL}",
        ".control",
        "ac lin 1 1meg 1meg", "let low = imag(i(va)) / (2 * pi * 1e6)", "echo VALUE low $&low",
        f"alter va dc={VDD}", f"alter vy dc={VDD}",
        "ac lin 1 1meg 1meg", "let high = imag(i(va)) / (2 * pi * 1e6)", "echo VALUE high $&high",
        "quit", ".endc"])
    values = simulate(tmp_path, body)
    small_signal = (abs(values["low"]) + abs(values["high"])) / 2 * 1e12
    capacitance = result["capacitance"]["A"]
    table = (capacitance["rise"] + capacitance["fall"]) / 2
    assert small_signal <= table <= 1.6 * small_signal
