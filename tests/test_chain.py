"""Chain equations against hand figures"""

import numpy as np
import pytest

from empix.chain.bias import Devices, bisect, solve
from empix.chain.channel import build, falling_crossing, pulse, shape_factor
from empix.chain.design import BOLTZMANN, ELECTRON, DesignError
from empix.chain.network import Network, NetworkError, Response, integrate, noise_density, transfer
from empix.predict import inputs
from study_pool import say

# Ideal CR-RC: a charge on IN decays through its own RC, and a transconductance feeds an RC on OUT
CHARGE = 333.33e-18
CAPACITANCE = 1e-12
TRANSCONDUCTANCE = 10e-6
SHOT = 2 * ELECTRON * 100e-12

# Hand figures of the committed channel at tt
# Mirror ratios by unit count: CSA header 16 over a diode of 4, shaper 4 over 1, replica 2 over 4,
# the VBP bias branch 1 over 4, and its sink 1:1.
BRANCHES_UA = {"csa core": 2 * 16 / 4, "shaper core": 0.5 * 4 / 1, "replica core": 2 * 2 / 4,
               "bias branch": 2 * 1 / 4, "VBP branch": 2 * 1 / 4, "IREF_CSA": 2, "IREF_SH": 0.5, "IREF_FB": 0.0015}
POWER_SHARE = 0.03

# The CSA output takes about 200 ns to settle, while R_FED discharges C_F with tau_F near 21 us,
# and C_IN collects 99.5 % of the charge, so the step sits about 2.6 % short of Q/C_F
STEP_SHARE = 0.05
STEP_WINDOW = 400e-9
SHAPE_SHARE = 0.03


def cr_rc(first, second):
    """The ideal chain with poles at time constants first (CR on IN) and second (RC on OUT)."""
    network = Network()
    network.capacitor("IN", "0", CAPACITANCE)
    network.conductance("IN", "0", CAPACITANCE / first)
    network.transconductance("0", "OUT", "IN", "0", TRANSCONDUCTANCE)
    network.capacitor("OUT", "0", CAPACITANCE)
    network.conductance("OUT", "0", CAPACITANCE / second)
    network.noise_source("IN", "0", SHOT, 0.0, 1.0, "leakage", "parallel")
    return network


def cr_rc_peak(first, second):
    """Peak and peaking time of the ideal chain by hand."""
    gain = CHARGE * TRANSCONDUCTANCE / CAPACITANCE ** 2
    if first == second:
        return gain * first / np.e, first
    at = np.log(first / second) * first * second / (first - second)
    return gain * (np.exp(-at / first) - np.exp(-at / second)) / (1 / second - 1 / first), at


@pytest.fixture(scope="module")
def channel():
    design, tables, bench = inputs("sky130", "tt")
    operating = solve(Devices(tables), design, bench)
    return design, bench, operating, build(design, operating, bench)


# Pulse shape

@pytest.mark.parametrize("first, second", [(100e-9, 100e-9), (100e-9, 25e-9), (25e-9, 100e-9)])
def test_cr_rc_peak_by_hand(first, second, capsys):
    response = Response(cr_rc(first, second))
    peak, at, _, _ = pulse(response, CHARGE, 10 * max(first, second))
    hand, hand_at = cr_rc_peak(first, second)
    say(capsys, f"CR-RC {first * 1e9:g} ns, {second * 1e9:g} ns: peak {peak * 1e3:.4f} mV at {at * 1e9:.2f} ns, "
                f"by hand {hand * 1e3:.4f} mV at {hand_at * 1e9:.2f} ns")
    assert peak == pytest.approx(hand, rel=1e-4)
    assert at == pytest.approx(hand_at, rel=1e-3)


def test_equal_poles_peak_at_one_over_e(capsys):
    response = Response(cr_rc(100e-9, 100e-9))
    peak, at, _, _ = pulse(response, CHARGE, 1e-6)
    step = CHARGE / CAPACITANCE * TRANSCONDUCTANCE / (CAPACITANCE / 100e-9)
    say(capsys, f"equal poles: peak over the ideal step {peak / step:.5f}, 1/e = {1 / np.e:.5f}")
    assert peak / step == pytest.approx(1 / np.e, rel=1e-4)


# Parallel noise

def test_parallel_enc_by_the_formula(capsys):
    tau = 100e-9
    network = cr_rc(tau, tau)
    response = Response(network)
    peak, at, _, _ = pulse(response, CHARGE, 1e-6)
    frequencies = np.logspace(0, 11, 1101)
    density = noise_density(network, "OUT", frequencies)[("leakage", "parallel")]
    enc = np.sqrt(integrate(frequencies, density)) / (peak / CHARGE) / ELECTRON
    hand = np.sqrt(np.e ** 2 / 8 * at * SHOT) / ELECTRON
    weight = shape_factor(response, at, peak / CHARGE)
    say(capsys, f"shot noise of 100 pA, CR-RC at {tau * 1e9:g} ns: {enc:.3f} e-, 0.924 t_p 2qI gives {hand:.3f} e-, "
                f"shape weight {weight:.4f}")
    assert enc == pytest.approx(hand, rel=0.01)
    assert weight == pytest.approx(np.e ** 2 / 8, rel=0.01)


def test_channel_parallel_term_by_its_weight(channel, capsys):
    design, bench, operating, network = channel
    response = Response(network)
    peak, at, _, _ = pulse(response, bench.charge, bench.window)
    weight = shape_factor(response, at, peak / bench.charge)
    low, high = bench.noise_band
    frequencies = np.logspace(np.log10(low), np.log10(high), 351)
    densities = noise_density(network, "OUT", frequencies)
    parallel = sum(integrate(frequencies, density) for (label, group), density in densities.items()
                   if group == "parallel")
    enc = np.sqrt(parallel) / (peak / bench.charge) / ELECTRON
    current = 2 * ELECTRON * bench.leakage + 4 * BOLTZMANN * bench.kelvin / operating.rfed
    hand = np.sqrt(weight * at * current) / ELECTRON
    say(capsys, f"channel at tt: parallel term {enc:.2f} e-, weight {weight:.3f} times t_p {at * 1e9:.1f} ns "
                f"gives {hand:.2f} e-")
    assert enc == pytest.approx(hand, rel=SHAPE_SHARE)


# CSA step and power

def test_csa_step_is_q_over_cf(channel, capsys):
    design, bench, operating, network = channel
    times = np.linspace(0.0, STEP_WINDOW, 2001)
    step = Response(network).charge("IN", bench.charge, times, "csa_out")
    cf = design.passive("cf")
    hand = -bench.charge / (cf.count * cf.value)
    lowest = step[np.argmin(step)]
    say(capsys, f"csa_out for 1/3 fC at tt: {lowest * 1e3:.3f} mV, -Q/C_F = {hand * 1e3:.3f} mV "
                f"(C_F {cf.count * cf.value * 1e15:.2f} fF)")
    assert lowest == pytest.approx(hand, rel=STEP_SHARE)


def test_power_from_branch_currents(channel, capsys):
    design, bench, operating, network = channel
    hand = bench.vdd * sum(BRANCHES_UA.values())
    power = bench.vdd * sum(operating.currents.values()) * 1e6
    for name, value in operating.currents.items():
        say(capsys, f"{name}: {value * 1e6:.3f} uA, by the mirror ratio {BRANCHES_UA[name]:.3f} uA")
    say(capsys, f"power at tt: {power:.2f} uW, by hand {hand:.2f} uW")
    assert set(operating.currents) == set(BRANCHES_UA)
    assert power == pytest.approx(hand, rel=POWER_SHARE)


# Building blocks

def test_falling_crossing_reads_the_first_fall():
    frequencies = np.logspace(0, 4, 5)
    assert falling_crossing(frequencies, np.array([10.0, 1.0, 0.1, 0.01, 0.001]), 1.0) == pytest.approx(10.0)
    assert falling_crossing(frequencies, np.array([10.0, 0.5, 2.0, 0.5, 0.1]), 1.0) == pytest.approx(
        10 ** (np.log(10) / np.log(20)))
    assert np.isnan(falling_crossing(frequencies, np.full(5, 2.0), 1.0))


@pytest.mark.parametrize("low, high", [(0.0, 2.0), (2.0, 0.0)])
def test_bisect_finds_a_root_either_way(low, high):
    root = bisect(lambda x: x ** 3 - 1.5, min(low, high), max(low, high), "cube")
    assert root == pytest.approx(1.5 ** (1 / 3), abs=1e-9)


def test_bisect_refuses_a_bracket_without_a_root():
    with pytest.raises(DesignError, match="cube: no solution between 2 and 3"):
        bisect(lambda x: x ** 3 - 1.5, 2.0, 3.0, "cube")


def test_transcapacitance_drives_one_way(capsys):
    network = Network()
    network.capacitor("A", "0", CAPACITANCE)
    network.conductance("A", "0", 1e-6)
    network.conductance("B", "0", 1e-6)
    network.transcapacitance("0", "B", "A", "0", 0.1 * CAPACITANCE)
    frequency = 1e6
    omega = 2j * np.pi * frequency

    # Check B against jw C_m v(A) / G_B, and that A feels nothing of B
    forward = transfer(network, "A", "B", [frequency])[0]
    hand = omega * 0.1 * CAPACITANCE / 1e-6 / (1e-6 + omega * CAPACITANCE)
    backward = transfer(network, "B", "A", [frequency])[0]
    say(capsys, f"transcapacitance of 0.1 pF at 1 MHz: v(B) {abs(forward) * 1e-3:.4f} kOhm, by hand "
                f"{abs(hand) * 1e-3:.4f} kOhm, back to A {abs(backward):.3g} Ohm")
    assert forward == pytest.approx(hand, rel=1e-4)
    assert backward == 0


def test_unstable_network_is_refused():
    network = Network()
    network.capacitor("IN", "0", CAPACITANCE)
    network.conductance("IN", "0", -1e-6)
    with pytest.raises(NetworkError, match="not stable"):
        Response(network)


@pytest.mark.parametrize("value", [-1e-24, float("nan")])
def test_bad_noise_is_refused(value):
    with pytest.raises(NetworkError, match="not a finite, positive density"):
        Network().noise_source("IN", "0", value, 0.0, 1.0, "bad")


def test_negative_capacitor_is_refused():
    with pytest.raises(NetworkError, match="negative"):
        Network().capacitor("IN", "0", -1e-15)
