"""Channel figures"""

from dataclasses import replace

import numpy as np

from empix.chain.bias import Devices, solve
from empix.chain.design import BOLTZMANN, ELECTRON, REPLICA, STRING_TERMINALS, TRANSISTORS, Passive
from empix.chain.network import Network, NetworkError, Response, integrate, noise_density, transfer, transfers

# Time and frequency grids, by count
PULSE_POINTS = 6001
TAIL_POINTS = 4001
TAIL_TIME = 20e-6
STEP_POINTS = 6001
NOISE_POINTS_PER_DECADE = 50
LOOP_FREQUENCY = 10.0
LOOP_POINTS = 2001

# Footprint of a unit around its drawn size, for the area estimate: diffusion, contacts and
# spacing around a transistor, the plate spacing of a MIM unit and the heads of a poly strip
TRANSISTOR_MARGIN = (0.8, 1.0)
MIM_MARGIN = 1.2
STRIP_MARGIN = (0.8, 2.0)

# Routing on top of the footprints
# The MIM plates lie on metal above the devices and strips, so the larger of the two floors
# counts. The factor comes from the SKY130 layout (2030 um2 in the sign-off run of 772a946
# against 1721 um2 of footprints), so that layout agrees by construction and only a second
# layout tests it.
ROUTING_FACTOR = 1.18
AREA_TOLERANCE = 0.25


def build(design, operating, bench, strip=False, parasitics=()):
    """The small-signal network of the channel with the bench's loads.

    With strip set, the reference lines carry their capacitance and VCN its source resistance,
    as in the supply bench. The strip sinks each reference as an ideal current, so the diodes
    alone hold the pins iref_csa, iref_sh and iref_fb. Parasitics are the layout's wiring
    capacitances between the network's nodes.
    """
    grounds = ("0",) if strip else ("0", "vcn")
    network = Network(grounds=grounds, driven=("vdd",))

    # Transistors, each with its white and flicker noise
    for role, (drain, gate, source, body) in TRANSISTORS.items():
        white = "parallel" if role in REPLICA else "series"
        network.mosfet(drain, gate, source, body, operating.points[role], role, white=white)

    # Detector and charge-sensitive feedback
    network.capacitor("IN", "0", bench.c_det)
    network.noise_source("IN", "0", 2 * ELECTRON * bench.leakage, 0.0, 1.0, "leakage", "parallel")
    cf = design.passive("cf")
    network.capacitor("IN", "csa_out", cf.count * cf.value)
    _string(network, operating, bench)

    # Discriminator input, its restorer held at a DC level
    network.capacitor("OUT", "din", bench.c_coupling)
    network.capacitor("din", "0", bench.c_discriminator)
    network.conductance("din", "0", 1 / bench.restorer)
    network.noise_source("din", "0", 4 * BOLTZMANN * bench.kelvin / bench.restorer, 0.0, 1.0, "restorer", "parallel")

    # Shaper input through R_I and C_DIFF, and its feedback
    _strips(network, design.passive("ri"), "csa_out", "xd", "R_I", "series")
    for role, a, b in (("cdiff", "xd", "x"), ("csh", "x", "OUT")):
        part = design.passive(role)
        network.capacitor(a, b, part.count * part.value)
    _strips(network, design.passive("rsh"), "x", "OUT", "R_SH", "parallel")

    # Header gate filters
    for prefix, line in (("csa", "iref_csa"), ("sh", "iref_sh")):
        gate = "hgc" if prefix == "csa" else "hgs"
        _strips(network, design.passive(f"{prefix}_filter_r"), line, gate, f"{prefix} filter", "series")
        filter_cap = design.passive(f"{prefix}_filter_c")
        network.capacitor(gate, "vdd", filter_cap.count * filter_cap.value)
    if strip:
        for line in ("iref_csa", "iref_sh", "iref_fb"):
            network.capacitor(line, "0", bench.line_capacitance)
        network.conductance("vcn", "0", 1 / bench.bias_resistance)

    # Wiring of the layout, only between nodes the network already has
    known = set(network.nodes) | network.grounds | set(network.driven)
    for coupling in parasitics:
        for node in (coupling.a, coupling.b):
            if node not in known:
                raise NetworkError(f"the parasitic model names node {node}, which the channel's network lacks")
        network.capacitor(coupling.a, coupling.b, coupling.value)
    return network


def _string(network, operating, bench):
    """R_FED unit by unit, each with the white noise of its conductance at V_DS = 0.

    The noise tables start at V_DS = 0.1 V, so each unit takes 4kT g_ds0. At the units' few mV
    ngspice gives 6 % (top unit) to 23 % (bottom unit) less at tt.
    """
    _, gate, _, body = STRING_TERMINALS
    thermal = 4 * BOLTZMANN * bench.kelvin
    for index, (drain, source, point) in enumerate(operating.string):
        network.mosfet(drain, gate, source, body, point, f"R_FED {index}", noise=False)
        network.noise_source(drain, source, thermal * point["GDS0"], 0.0, 1.0, f"R_FED {index}", "parallel")


def feedback(operating, bench):
    """R_FED at DC from either end with the other end held, and the noise current it drives into a held IN.

    The string is not reciprocal: each unit's g_m and g_mb act on its source, so the resistance
    seen from csa_out, which sets tau_F and the CSA's gain at DC, is several times lower than
    the one seen from IN.
    """
    top, gate, bottom, _ = STRING_TERMINALS
    resistance = {}
    for driven, held in ((bottom, top), (top, bottom)):
        network = Network(grounds=("0", gate, held))
        _string(network, operating, bench)
        resistance[driven] = float(transfer(network, driven, driven, [LOOP_FREQUENCY])[0].real)

    # Hold IN through 1 S, far below every unit's resistance, and read the noise across it
    network = Network(grounds=("0", gate, bottom))
    _string(network, operating, bench)
    network.conductance(top, "0", 1.0)
    noise = sum(float(density[0]) for density in noise_density(network, top, [LOOP_FREQUENCY]).values())
    return resistance[bottom], resistance[top], noise


def _strips(network, strips, start, end, label, group):
    """Resistor strips in series, each with half its substrate capacitance at either end."""
    nodes = [start] + [f"{label}.{index}" for index in range(1, strips.count)] + [end]
    for index, (a, b) in enumerate(zip(nodes[:-1], nodes[1:])):
        network.conductance(a, b, 1 / strips.value)
        network.capacitor(a, "0", strips.substrate / 2)
        network.capacitor(b, "0", strips.substrate / 2)
        if strips.noise > 0:
            network.noise_source(a, b, strips.noise, 0.0, 1.0, f"{label} {index}", group)


def _peak(times, values):
    """Greatest value and its time, refined by a parabola through the three best points."""
    index = int(np.argmax(values))
    if index in (0, len(values) - 1):
        return float(values[index]), float(times[index])
    left, middle, right = values[index - 1:index + 2]
    bend = left - 2 * middle + right
    shift = 0.5 * (left - right) / bend if bend < 0 else 0.0
    step = times[index + 1] - times[index]
    return float(middle - 0.25 * (left - right) * shift), float(times[index] + shift * step)


def pulse(response, charge, window):
    """Shaper output for a charge into IN: peak, peaking time and the waveform."""
    times = np.linspace(0.0, window, PULSE_POINTS)
    values = response.charge("IN", charge, times, "OUT")
    peak, at = _peak(times, values)
    return peak, at, times, values


def shape_factor(response, peaking, peak_per_coulomb):
    """Weight of the real shape for white current noise at IN, 0.924 for equal CR-RC poles."""
    times = np.concatenate([np.linspace(0.0, 10 * peaking, PULSE_POINTS),
                            np.linspace(10 * peaking, TAIL_TIME, TAIL_POINTS)[1:]])
    values = response.charge("IN", 1.0, times, "OUT")
    energy = integrate(times, values ** 2)
    return energy / (2 * peaking * peak_per_coulomb ** 2)


def loop(network, frequencies):
    """Voltage gain of the CSA core, v(csa_out) / v(IN), with the feedback in place."""
    output, source = transfers(network, "IN", ["csa_out", "IN"], frequencies).T
    return np.abs(output / source)


def falling_crossing(frequencies, gains, level):
    """First frequency where a gain falls through a level, interpolated on log scales."""
    below = np.flatnonzero((gains[:-1] >= level) & (gains[1:] < level))
    if len(below) == 0:
        return float("nan")
    index = below[0]
    share = np.log(gains[index] / level) / np.log(gains[index] / gains[index + 1])
    return float(np.exp(np.log(frequencies[index]) + share * np.log(frequencies[index + 1] / frequencies[index])))


def area(design):
    """Estimate of the drawn area from device, MIM and strip footprints, in um^2, within AREA_TOLERANCE."""
    parts = {"transistors": 0.0, "capacitors": 0.0, "resistors": 0.0}
    for group in design.transistors.values():
        parts["transistors"] += group.count * (group.width + TRANSISTOR_MARGIN[0]) * (group.length + TRANSISTOR_MARGIN[1])
    for passive in design.passives.values():
        if not passive.size:
            continue
        width, length = passive.size
        if passive.kind == "resistor":
            parts["resistors"] += passive.count * (width + STRIP_MARGIN[0]) * (length + STRIP_MARGIN[1])
        else:
            parts["capacitors"] += passive.count * (width + MIM_MARGIN) * (length + MIM_MARGIN)
    parts["estimate"] = ROUTING_FACTOR * max(parts["transistors"] + parts["resistors"], parts["capacitors"])
    return parts


def with_strip_thermal_noise(design, kelvin):
    """The design with each poly strip given its 4kT/R.

    ngspice runs the kit's res_xhigh_po as a behavioural resistor whose body is noiseless, so the
    measured strips carry about a thousandth of it, as the benches do.
    """
    return design.with_passives(**{role: replace(part, noise=4 * BOLTZMANN * kelvin / part.value)
                                   for role, part in design.passives.items() if part.kind == "resistor"})


def figures(design, tables, bench, parasitics=()):
    """Every predicted figure of the channel at one corner, with the parts behind them."""
    devices = Devices(tables)
    operating = solve(devices, design, bench)
    network = build(design, operating, bench, parasitics=parasitics)
    response = Response(network)

    # Pulse, gain and shape
    peak, peaking, _, _ = pulse(response, bench.charge, bench.window)
    per_electron = peak / (bench.charge / ELECTRON)
    weight = shape_factor(response, peaking, peak / bench.charge)

    # ENC terms over the noise bench's band
    low, high = bench.noise_band
    frequencies = np.logspace(np.log10(low), np.log10(high), int(NOISE_POINTS_PER_DECADE * np.log10(high / low)) + 1)
    densities = noise_density(network, "OUT", frequencies)
    terms = {"parallel": 0.0, "series": 0.0, "flicker": 0.0}
    for (label, group), density in densities.items():
        terms[group] += integrate(frequencies, density)
    enc_terms = {name: np.sqrt(value) / per_electron for name, value in terms.items()}
    enc = np.sqrt(sum(terms.values())) / per_electron
    rfed, rfed_from_input, rfed_noise = feedback(operating, bench)
    thermal = build(with_strip_thermal_noise(design, bench.kelvin), operating, bench, parasitics=parasitics)
    enc_thermal = np.sqrt(sum(integrate(frequencies, density)
                              for density in noise_density(thermal, "OUT", frequencies).values())) / per_electron
    parallel_formula = np.sqrt(0.92 * peaking * (2 * ELECTRON * bench.leakage + rfed_noise)) / ELECTRON
    parallel_shape = np.sqrt(weight * peaking * (2 * ELECTRON * bench.leakage + rfed_noise)) / ELECTRON

    # Core gain, bandwidth and charge collection
    sweep = np.logspace(0, 10, LOOP_POINTS)
    gains = loop(network, sweep)
    kv = float(loop(network, [LOOP_FREQUENCY])[0])
    corner = falling_crossing(sweep, gains, kv / np.sqrt(2))
    unity = falling_crossing(sweep, gains, 1.0)
    cf = design.passive("cf")
    c_f = cf.count * cf.value
    c_in = kv * c_f

    # Supply step through the headers, with the strip's lines
    strip_network = build(design, operating, bench, strip=True, parasitics=parasitics)
    strip_response = Response(strip_network)
    strip_peak = pulse(strip_response, bench.charge, bench.window)[0]
    times = np.linspace(0.0, bench.step_window, STEP_POINTS)
    excursion = np.max(np.abs(strip_response.step("vdd", bench.step, times, "OUT")))
    excursion_e = excursion / (strip_peak / (bench.charge / ELECTRON))

    power = bench.vdd * sum(operating.currents.values())
    return {
        "peak_mv": peak * 1e3,
        "peaking_ns": peaking * 1e9,
        "power_uw": power * 1e6,
        "enc_e": enc,
        "excursion_e": excursion_e,
        "input_dc_mv": operating.voltages["IN"] * 1e3,
        "kv": kv,
        "gbw_mhz": kv * corner * 1e-6,
        "corner_khz": corner * 1e-3,
        "unity_mhz": unity * 1e-6,
        "cin_ff": c_in * 1e15,
        "collection": c_in / (c_in + bench.c_det),
        "enc_strip_thermal_e": enc_thermal,
        "enc_parallel_e": enc_terms["parallel"],
        "enc_series_e": enc_terms["series"],
        "enc_flicker_e": enc_terms["flicker"],
        "enc_parallel_formula_e": parallel_formula,
        "enc_parallel_shape_e": parallel_shape,
        "shape_weight": weight,
        "rfed_mohm": rfed * 1e-6,
        "rfed_from_input_mohm": rfed_from_input * 1e-6,
        "rfed_drop_mv": operating.drop * 1e3,
        "tau_f_us": rfed * c_f * 1e6,
        "area_um2": area(design)["estimate"],
        "currents_ua": {name: value * 1e6 for name, value in operating.currents.items()},
        "voltages": dict(operating.voltages),
        "poles_mhz": sorted((-pole.real / (2 * np.pi * 1e6) for pole in response.poles
                             if abs(pole.imag) < 1e-3 * abs(pole.real)))[:6],
    }


def published(design, kelvin, capacitance=15e-15, c_diff=165e-15, c_sh=15e-15, r_sh=10e6):
    """The published chain on the same core: one C_F, C_DIFF, C_SH and a plain R_SH with its 4kT/R.

    The core, the bias, R_FED and R_I stay as built.
    """
    return design.with_passives(cf=Passive(1, capacitance),
                                cdiff=Passive(1, c_diff),
                                csh=Passive(1, c_sh),
                                rsh=Passive(1, r_sh, noise=4 * BOLTZMANN * kelvin / r_sh, kind="resistor"))
