"""Chain equations against hand figures and ngspice"""

import re

import numpy as np
import pytest

import empix.tables.direct as direct
from empix.chain.bias import Devices, bisect, replica_gate, solve
from empix.chain.channel import build, falling_crossing, feedback, pulse, shape_factor
from empix.chain.design import BOLTZMANN, ELECTRON, STRING_ROLE, DesignError
from empix.chain.network import Network, NetworkError, Response, integrate, noise_density, transfer
from empix.judge import verdict
from empix.kit import load_corners, load_kit
from empix.predict import configuration, inputs, load_channel, setting, table_devices
from empix.tables.build import ROOT, run_ngspice
from study_pool import STUDY_CORNERS, pending, say

# Ideal CR-RC: a charge on IN decays through its own RC, and a transconductance feeds an RC on OUT
CHARGE = 333.33e-18
CAPACITANCE = 1e-12
TRANSCONDUCTANCE = 10e-6
SHOT = 2 * ELECTRON * 100e-12

# Hand figures of the committed channel at tt
# Mirror ratios by unit count: CSA header 24 over a diode of 6, shaper 8 over 2, replica 3 over 6,
# the VBP bias branch 2 over 6, and its sink 1:1. IREF_FB flows from VDDA through its diode, and
# its 1:1 mirror draws as much again into the replica core.
BRANCHES_UA = {"csa core": 2 * 24 / 6, "shaper core": 0.5 * 8 / 2, "replica core": 2 * 3 / 6,
               "bias branch": 2 * 2 / 6, "VBP branch": 2 * 2 / 6, "IREF_CSA": 2, "IREF_SH": 0.5, "IREF_FB": 0.0015,
               "IREF_FB mirror": 0.0015}
POWER_SHARE = 0.03

# The CSA output takes about 200 ns to settle, while R_FED discharges C_F with tau_F near 3.5 us,
# and C_IN collects 99.5 % of the charge, so the step sits about 3 % short of Q/C_F
STEP_SHARE = 0.05
STEP_WINDOW = 400e-9
SHAPE_SHARE = 0.03

# R_FED against one long device in weak inversion, and against ngspice: the string alone, and
# each unit's own .op at the chain's levels
WEAK_INVERSION_SHARE = 0.10
STRING_SHARE = 0.10
UNIT_SHARE = 0.02
FIGURE = re.compile(r"^(s_\w+)\s*=\s*(\S+)$", re.M)

# IREF_FB mirror against the channel's own .op, at tt and where its output has the least and the
# most V_DS (0.12 V at ss_cold_low, 0.48 V at ff_hot), which move its current about -9 % and +14 %
MIRROR_CORNERS = ("tt", "ss_cold_low", "ff_hot")
MIRROR_SHARE = 0.02
MIRROR_LEVEL = 2e-3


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


def parallel_parts(network, bench):
    """Peak, peaking time, shape weight and noise densities at OUT over the noise bench's band."""
    response = Response(network)
    peak, at, _, _ = pulse(response, bench.charge, bench.window)
    weight = shape_factor(response, at, peak / bench.charge)
    low, high = bench.noise_band
    frequencies = np.logspace(np.log10(low), np.log10(high), 351)
    return peak, at, weight, frequencies, noise_density(network, "OUT", frequencies)


def test_channel_leakage_term_by_its_weight(channel, capsys):
    design, bench, operating, network = channel
    peak, at, weight, frequencies, densities = parallel_parts(network, bench)

    # Hold the leakage alone to the formula, because it is the one white source at IN. R_FED's
    # noise current into IN rises from DC into the shaping band, where the gate capacitance
    # holds the string's inner nodes and the top unit's noise reaches IN undivided.
    leakage = integrate(frequencies, densities[("leakage", "parallel")])
    enc = np.sqrt(leakage) / (peak / bench.charge) / ELECTRON
    hand = np.sqrt(weight * at * 2 * ELECTRON * bench.leakage) / ELECTRON
    say(capsys, f"channel at tt: leakage term {enc:.2f} e-, weight {weight:.3f} times t_p {at * 1e9:.1f} ns "
                f"gives {hand:.2f} e-")
    assert enc == pytest.approx(hand, rel=SHAPE_SHARE)


def test_channel_parallel_term_by_the_dc_formula(channel, capsys):
    design, bench, operating, network = channel
    peak, at, weight, frequencies, densities = parallel_parts(network, bench)
    parallel = sum(integrate(frequencies, density) for (label, group), density in densities.items()
                   if group == "parallel")
    enc = np.sqrt(parallel) / (peak / bench.charge) / ELECTRON
    hand = np.sqrt(weight * at * (2 * ELECTRON * bench.leakage + feedback(operating, bench)[2])) / ELECTRON
    met = abs(enc / hand - 1) <= SHAPE_SHARE
    summary = f"{enc:.2f} e- against {hand:.2f} e- by the weight times t_p (2qI + R_FED's noise at DC)"
    say(capsys, f"channel at tt: whole parallel term {summary}: "
                f"{verdict(pending(), 'chain_parallel_formula', 'chain', met, summary)}")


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


# R_FED

def test_rfed_as_one_long_device_in_weak_inversion(channel, capsys):
    design, bench, operating, network = channel
    rfed, from_input, _ = feedback(operating, bench)

    # Seen from its source, one long device passes I_F = I / (1 - exp(-V_DS/U_T)), so g_ms = I_F / U_T
    thermal = BOLTZMANN * bench.kelvin / ELECTRON
    hand = thermal * (1 - np.exp(-operating.drop / thermal)) / bench.leakage
    say(capsys, f"R_FED at tt: {rfed * 1e-6:.1f} MOhm from csa_out and {from_input * 1e-6:.1f} MOhm from IN, "
                f"U_T (1 - exp(-{operating.drop * 1e3:.1f} mV/U_T)) / I = {hand * 1e-6:.1f} MOhm")
    assert rfed == pytest.approx(hand, rel=WEAK_INVERSION_SHARE)


def string_deck(kit, corner, group, voltages, leakage):
    """The string alone, twice, each top held at the chain's IN, the gates on its fbg and 100 pA
    drawn from each bottom. The first copy takes an AC current at its bottom, and the second an
    AC voltage at its top, with its bottom held at AC ground by 1 F."""
    lines = [f"* R_FED string alone at {corner.name}"] + kit.header(corner)
    lines.append(f"vgate gate 0 dc {voltages['fbg']:.9g}")
    for copy, (top, bottom) in (("a", ("", " ac 1")), ("b", (" ac 1", ""))):
        nodes = [f"top{copy}"] + [f"{copy}{index}" for index in range(1, group.count)] + [f"bottom{copy}"]
        lines += [f"vtop{copy} top{copy} 0 dc {voltages['IN']:.9g}{top}",
                  f"i{copy} bottom{copy} 0 dc {leakage:g}{bottom}"]
        lines += [f"x{copy}{index} {drain} gate {source} 0 {group.model} w={group.width:g} l={group.length:g}"
                  for index, (drain, source) in enumerate(zip(nodes[:-1], nodes[1:]))]
    lines += ["cb bottomb 0 1",
              ".control", "op", "let s_drop = v(topa) - v(bottoma)", "print s_drop",
              "ac lin 1 1 1", "let s_from_output = abs(v(bottoma))", "let s_from_input = 1/abs(i(vtopb))",
              "print s_from_output s_from_input", "echo empix-tables-done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_string_against_ngspice(channel, tmp_path, capsys):
    design, bench, operating, network = channel
    kit = load_kit("sky130")
    corner = load_corners(configuration(kit.name), ROOT)[1]["tt"]
    group = design.group(STRING_ROLE)
    log = run_ngspice(kit, string_deck(kit, corner, group, operating.voltages, bench.leakage), tmp_path / "string")
    found = {name: float(value) for name, value in FIGURE.findall(log)}
    assert set(found) == {"s_drop", "s_from_output", "s_from_input"}, f"the string's log lacks figures: {found}"

    rfed, from_input, _ = feedback(operating, bench)
    chain = {"s_drop": operating.drop, "s_from_output": rfed, "s_from_input": from_input}
    for name, unit, scale in (("s_drop", "mV", 1e3), ("s_from_output", "MOhm", 1e-6), ("s_from_input", "MOhm", 1e-6)):
        say(capsys, f"{name[2:]}: chain {chain[name] * scale:.1f} {unit}, ngspice {found[name] * scale:.1f} {unit}")
    assert chain == pytest.approx(found, rel=STRING_SHARE)


def test_string_units_against_their_own_op(channel, tmp_path, monkeypatch, capsys):
    design, bench, operating, network = channel
    group = design.group(STRING_ROLE)
    monkeypatch.setattr(direct, "DIRECT_FOLDER", tmp_path)
    points = [dict(L=group.length, VGS=point["VGS"], VDS=point["VDS"], VSB=point["VSB"])
              for _, _, point in operating.string]
    device = table_devices(load_kit("sky130"))[group.model].name
    references = direct.operating_points("sky130", device, "tt", bench.temp, points, width=group.width)

    # Read I_D as the chain does, and as the plain table lookup would
    devices = Devices(inputs("sky130", "tt")[1])
    table = devices.table(group)
    misses = []
    for index, ((_, _, point), reference) in enumerate(zip(operating.string, references)):
        current = devices.linear_current(group, point["VGS"], point["VDS"], point["VSB"])
        plain = float(table.quantity("ID", group.length, point["VDS"], point["VSB"], point["VGS"]))
        read = {"ID": current, "GDS": point["GDS"], "GM": point["GM"], "GMB": point["GMB"]}
        errors = {name: value / reference[name] - 1 for name, value in read.items()}
        say(capsys, f"unit {index} at V_DS {point['VDS'] * 1e3:.2f} mV: "
                    + ", ".join(f"{name} {error:+.2%}" for name, error in errors.items())
                    + f", plain I_D lookup {plain / reference['ID'] - 1:+.1%}")
        misses += [f"unit {index} {name} {error:+.2%}" for name, error in errors.items() if abs(error) > UNIT_SHARE]
    assert not misses, "; ".join(misses)


# IREF_FB mirror

def mirror_deck(kit, corner, bench):
    """The channel with the benches' references and no charge, for its .op."""
    lines = [f"* channel .op at {corner.name}"] + kit.header(corner)
    lines += [f".include {ROOT / 'cells' / 'sky130' / 'channel.spice'}",
              f"vdd VDDA 0 {corner.vdd:g}", "vss VSS 0 0", f"icsa IREF_CSA 0 {bench.iref_csa:g}",
              f"ish IREF_SH 0 {bench.iref_sh:g}", f"ifb IREF_FB 0 {bench.iref_fb:g}", f"vcn VCN 0 {bench.vcn:g}",
              "vcp VCP 0 0.1", f"cdet IN 0 {bench.c_det:g}", f"ileak 0 IN {bench.leakage:g}",
              "xdut IN OUT VDDA VSS IREF_CSA IREF_SH IREF_FB VCN VCP channel",
              ".control", "op", "let s_pin = v(IREF_FB)", "let s_fbg = v(xdut.fbg)", "let s_rc = v(xdut.rc)",
              "let s_mirror = abs(@m.xdut.xmpf1.msky130_fd_pr__pfet_01v8_lvt[id])",
              "print s_pin s_fbg s_rc s_mirror", "echo empix-tables-done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mirror_misses(chain, found):
    """Levels more than MIRROR_LEVEL and the mirror's current more than MIRROR_SHARE from ngspice's."""
    misses = [f"{name} {(chain[name] - found[name]) * 1e3:+.2f} mV" for name in ("s_pin", "s_fbg")
              if abs(chain[name] - found[name]) > MIRROR_LEVEL]
    error = chain["s_mirror"] / found["s_mirror"] - 1
    if abs(error) > MIRROR_SHARE:
        misses.append(f"s_mirror {error:+.2%}")
    return misses


@pytest.mark.parametrize("corner_name", MIRROR_CORNERS)
def test_feedback_mirror_against_ngspice(corner_name, tmp_path, capsys):
    kit, _, _, units, devices = load_channel("sky130")
    corner = STUDY_CORNERS[corner_name]
    design, tables, bench = setting(kit, corner, units, devices)
    log = run_ngspice(kit, mirror_deck(kit, corner, bench), tmp_path / "mirror")
    found = {name: float(value) for name, value in FIGURE.findall(log)}
    assert set(found) == {"s_pin", "s_fbg", "s_rc", "s_mirror"}, f"the channel's log lacks figures: {found}"

    # Hold the mirror on ngspice's replica level, because at ss_cold_low the CSA input device
    # sits below the noise tables' 0.1 V and the whole bias cannot be solved there
    chain_devices = Devices(tables)
    diode, mirror = design.group("fb_diode"), design.group("fb_mirror")
    pin = corner.vdd - chain_devices.diode(diode, bench.iref_fb / diode.count)
    level = replica_gate(chain_devices, design, corner.vdd, pin, found["s_rc"])
    current = mirror.count * chain_devices.current(mirror, corner.vdd - pin, corner.vdd - level)
    chain = {"s_pin": pin, "s_fbg": level, "s_mirror": current}
    say(capsys, f"IREF_FB mirror at {corner_name}: pin {pin:.4f} V (ngspice {found['s_pin']:.4f} V), "
                f"fbg {level:.4f} V ({found['s_fbg']:.4f} V), V_DS {corner.vdd - level:.3f} V, "
                f"{current * 1e9:.4f} nA ({found['s_mirror'] * 1e9:.4f} nA)")
    misses = mirror_misses(chain, found)
    assert not misses, "; ".join(misses)


@pytest.mark.parametrize("sign", [1, -1])
def test_mirror_limits_are_sharp(sign):
    found = {"s_pin": 0.9, "s_fbg": 0.8, "s_mirror": 1.5e-9}
    inside = {"s_pin": 0.9 + sign * 0.999 * MIRROR_LEVEL, "s_fbg": 0.8 + sign * 0.999 * MIRROR_LEVEL,
              "s_mirror": 1.5e-9 * (1 + sign * 0.999 * MIRROR_SHARE)}
    assert mirror_misses(inside, found) == []
    for name in ("s_pin", "s_fbg"):
        past = {**inside, name: found[name] + sign * 1.001 * MIRROR_LEVEL}
        assert [miss.split()[0] for miss in mirror_misses(past, found)] == [name]
    past = {**inside, "s_mirror": 1.5e-9 * (1 + sign * 1.001 * MIRROR_SHARE)}
    assert [miss.split()[0] for miss in mirror_misses(past, found)] == ["s_mirror"]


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
