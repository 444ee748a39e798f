"""Shaper poles study"""

import math

import pytest

from empix.headroom import logical_lines, transistors
from empix.judge import relative_error, verdict
from empix.kit import load_kit
from empix.poles import fit_two_poles, read_response
from empix.study import StudyError
from study_pool import KIT_NAME, NETLISTS, STUDY_CORNERS, Run, deck_path, pending, pool, say
from test_poly import WIDTH, strip_by_hand

DECK = "shaper_ac.sp"
FIGURES = ("gm_us", "cin_ff", "cout_ff")

# Discriminator input on OUT, as the deck places it
COUPLING = 50e-15
INPUT_NODE = 10e-15
RESTORER = 1e9

# A factor of 2 is 50 % below or 100 % above a hand figure, and a swap is several times off
TOLERANCE = 0.25

# Over the study's band, a third pole that leaves a 10 % residual moves the shorter pole by 14 %
RESIDUAL_LIMIT = 0.10

# MIM unit from the PDK's sky130_fd_pr__cap_mim_m3_1 at the typical cap corner
# The model in continuous/models_capacitors.spice is sw_cap_mim_ca (w + dw)(l + dw),
# with sw_cap_mim_ca and sw_cap_mim_dw from continuous/parameters_cap_nom.spice.
MIM_AREA = 2e-15
MIM_DW = 0.15

# Poly to substrate under each strip, from sky130_fd_pr__model__parasitic__cap_p2ps
# in continuous/models_capacitors.spice, placed by res_xhigh_po in
# continuous/models_resistors.spice as two halves of width w - 0.056 and length l + 2.08.
POLY_AREA = 1.06e-16
POLY_DW = 0.056
POLY_DL = 2.08

KIT = load_kit(KIT_NAME)
CAPACITOR = KIT.devices["capacitor"]
RESISTOR = KIT.devices["resistor"]
DEVICES = (KIT.devices["nfet"], KIT.devices["pfet"])


def shaper_ac(netlist):
    return Run(DECK, netlist, expected=FIGURES)


def plan(netlist):
    return [shaper_ac(netlist)]


def measured(netlist):
    """The deck's figures, its response and the two-pole fit of that response."""
    run = shaper_ac(netlist)
    figures = pool.result(run)
    rows = read_response(pool.folder(run) / "transfer.txt")
    return figures, rows, fit_two_poles(rows)


# Netlist counts

def instances(text, cell="channel"):
    """Instances of a cell as (name, nodes, model, parameters)."""
    found = []
    inside = False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head in (".subckt", ".ends"):
            inside = head == ".subckt" and len(words) > 1 and words[1].lower() == cell
            continue
        if inside and head.startswith("x"):
            plain = [word.lower() for word in words if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
            found.append((plain[0], plain[1:-1], plain[-1], parameters))
    return found


def capacitors(text, first, second):
    """Width and length of every MIM unit between two nodes."""
    pair = {first.lower(), second.lower()}
    return [(float(parameters["w"]), float(parameters["l"]))
            for _, nodes, model, parameters in instances(text)
            if model == CAPACITOR and set(nodes[:2]) == pair]


def strips(text, start, end):
    """Width and length of every poly strip on the chain from one node to another."""
    resistors = [item for item in instances(text) if item[2] == RESISTOR]
    node, chain = start.lower(), []
    while node != end.lower():
        steps = [item for item in resistors if node in item[1][:2] and item not in chain]
        if len(steps) != 1:
            raise AssertionError(f"node {node} joins {len(steps)} further strips, not one chain")
        chain.append(steps[0])
        first, second = steps[0][1][:2]
        node = second if node == first else first
    return [(float(parameters["w"]), float(parameters["l"])) for *_, parameters in chain]


# Hand figures

def mim(width, length):
    """One MIM plate as area, perimeter and corner terms of the PDK's (w + dw)(l + dw)."""
    area = MIM_AREA * width * length
    perimeter = MIM_AREA * MIM_DW * (width + length)
    corner = MIM_AREA * MIM_DW ** 2
    return area + perimeter + corner


def chain_by_hand(text, start, end, temp, name):
    """Widths and lengths of a strip chain and its resistance by hand."""
    chain = strips(text, start, end)
    if any(width != WIDTH for width, _ in chain):
        raise AssertionError(f"{name} strips {set(chain)} are not the {WIDTH} um strips "
                             "that strip_by_hand describes")
    return chain, sum(strip_by_hand(temp, length) for _, length in chain)


def hand_figures(text, figures, temp):
    """tau_SH and tau_I by hand, with the parts they are built from."""
    c_diff = [mim(*size) for size in capacitors(text, "x", "xd")]
    c_sh = [mim(*size) for size in capacitors(text, "x", "OUT")]
    input_chain, r_i = chain_by_hand(text, "csa_out", "xd", temp, "R_I")
    chain, r_sh = chain_by_hand(text, "x", "OUT", temp, "R_SH")

    parts = {
        "c_diff_units": len(c_diff), "c_sh_units": len(c_sh), "unit": c_sh[0],
        "input_strips": input_chain, "strips": len(chain),
        "r_i": r_i, "r_sh": r_sh, "c_diff": sum(c_diff), "c_sh": sum(c_sh),
        "gm": figures["gm_us"] * 1e-6,
        "c_in_core": figures["cin_ff"] * 1e-15, "c_out_core": figures["cout_ff"] * 1e-15,
        "c_poly": sum(POLY_AREA * (width - POLY_DW) * (length + POLY_DL) for width, length in chain),
    }
    parts["tau_SH"] = parts["r_sh"] * parts["c_sh"]
    parts["tau_I"] = parts["r_i"] * parts["c_diff"]
    return parts


def shaper_response(parts, frequency):
    """OUT over csa_out from the node equations of the shaper with its core and load.

    The core is a transconductance from x to OUT with its gate and drain capacitance, and the
    discriminator input is its 50 fF into 10 fF held by 1 GOhm. The R_SH strips' capacitance
    to substrate is taken to first order in s R_SH C, as half of it on each end and a sixth of
    it taken off C_SH.
    """
    s = 2j * math.pi * frequency
    c_poly = parts["c_poly"]

    # Branch admittances
    into_x = 1 / (parts["r_i"] + 1 / (s * parts["c_diff"]))
    feedback = 1 / parts["r_sh"] + s * (parts["c_sh"] - c_poly / 6)
    restored = s * INPUT_NODE + 1 / RESTORER
    load = s * (parts["c_out_core"] + c_poly / 2) + s * COUPLING * restored / (s * COUPLING + restored)
    gate = s * (parts["c_in_core"] + c_poly / 2)

    # Solve OUT for x, then x for csa_out
    gain = -(parts["gm"] - feedback) / (feedback + load)
    return gain * into_x / (into_x + feedback + gate - feedback * gain)


def coupled_poles(parts, frequencies):
    """Two-pole fit of the hand response over the band of the .ac."""
    return fit_two_poles([(frequency, shaper_response(parts, frequency)) for frequency in frequencies])


def pole_errors(tau_long, tau_short, tau_sh, tau_i):
    """Relative error of the longer pole against tau_SH and of the shorter against tau_I."""
    return {"tau_SH": relative_error(tau_long, tau_sh), "tau_I": relative_error(tau_short, tau_i)}


def agrees(error):
    return error <= TOLERANCE


def fit_holds(poles):
    return poles.residual <= RESIDUAL_LIMIT


# Study on the schematic

@pytest.mark.parametrize("netlist", ["schematic"])
def test_deck_probes_every_core_device(netlist, capsys):
    text = NETLISTS[netlist].read_text()
    deck = deck_path(DECK).read_text().lower()
    devices = transistors(text, DEVICES)
    inputs = [(name, model) for name, model, _, gate in devices if gate == "x"]
    outputs = [(name, model) for name, model, drain, _ in devices if drain == "out"]
    say(capsys, f"shaper ac deck: inputs {', '.join(name for name, _ in inputs)}, "
                f"drains on OUT {', '.join(name for name, _ in outputs)}")
    assert inputs and outputs

    probes = [(name, model, "gm") for name, model in inputs]
    probes += [(name, model, quantity) for name, model in inputs for quantity in ("cgg", "cgso", "cgdo")]
    probes += [(name, model, quantity) for name, model in outputs for quantity in ("cdd", "capbd", "cgdo")]
    missing = [f"{name}[{quantity}]" for name, model, quantity in probes
               if f"@m.xdut.{name}.m{model}[{quantity}]" not in deck]
    assert not missing, f"{DECK} does not probe {', '.join(missing)}"


@pytest.mark.parametrize("netlist", ["schematic"])
def test_shaper_fit_holds(netlist, request, capsys):
    pool.prepare(request.session)
    _, _, poles = measured(netlist)

    say(capsys, f"shaper {netlist} tt: tau_SH {poles.tau_long * 1e9:.1f} ns, "
                f"tau_I {poles.tau_short * 1e9:.1f} ns, ratio {poles.ratio:.2f}, gain {poles.gain:.2f}")
    say(capsys, f"shaper {netlist} tt: {poles.points} points from {poles.low_hz / 1e3:g} kHz "
                f"to {poles.high_hz / 1e6:g} MHz, worst residual {poles.residual:.2%} "
                f"(at most {RESIDUAL_LIMIT:.0%})")
    assert fit_holds(poles), f"a two-pole model is {poles.residual:.1%} off the response"


@pytest.mark.parametrize("netlist", ["schematic"])
@pytest.mark.parametrize("pole", ["tau_SH", "tau_I"])
def test_shaper_pole_against_hand_figure(netlist, pole, request, capsys):
    pool.prepare(request.session)
    figures, _, poles = measured(netlist)
    parts = hand_figures(NETLISTS[netlist].read_text(), figures, STUDY_CORNERS["tt"].temp)

    # Show what each hand figure counts
    if pole == "tau_SH":
        say(capsys, f"hand tau_SH: R_SH {parts['strips']} strips, {parts['r_sh'] / 1e6:.3f} MOhm, "
                    f"times C_SH {parts['c_sh_units']} units of {parts['unit'] * 1e15:.3f} fF, "
                    f"{parts['c_sh'] * 1e15:.2f} fF")
    else:
        sizes = ", ".join(f"{width:g}/{length:g}" for width, length in parts["input_strips"])
        say(capsys, f"hand tau_I: R_I {len(parts['input_strips'])} strip ({sizes}), "
                    f"{parts['r_i'] / 1e3:.2f} kOhm, times C_DIFF {parts['c_diff_units']} units, "
                    f"{parts['c_diff'] * 1e15:.2f} fF")

    # Compare the pole with its hand figure
    errors = pole_errors(poles.tau_long, poles.tau_short, parts["tau_SH"], parts["tau_I"])
    simulated = poles.tau_long if pole == "tau_SH" else poles.tau_short
    say(capsys, f"shaper {netlist} tt: {pole} {simulated * 1e9:.1f} ns measured, "
                f"{parts[pole] * 1e9:.1f} ns by hand, off by {errors[pole]:.1%} "
                f"(at most {TOLERANCE:.0%}); ratio {poles.ratio:.2f} measured, "
                f"{parts['tau_SH'] / parts['tau_I']:.2f} by hand")
    summary = (f"{pole} {simulated * 1e9:.1f} ns against {parts[pole] * 1e9:.1f} ns by the single-pole "
               f"hand figure, off by {errors[pole]:.1%} (at most {TOLERANCE:.0%})")
    say(capsys, f"shaper {netlist}: {verdict(pending(), f'shaper_{pole}', netlist, agrees(errors[pole]), summary)}")


@pytest.mark.parametrize("netlist", ["schematic"])
def test_shaper_poles_against_coupled_hand_figure(netlist, request, capsys):
    pool.prepare(request.session)
    figures, rows, poles = measured(netlist)
    parts = hand_figures(NETLISTS[netlist].read_text(), figures, STUDY_CORNERS["tt"].temp)

    # Fit the hand response over the same band as the .ac
    hand = coupled_poles(parts, [frequency for frequency, _ in rows])
    tau_long, tau_short = hand.tau_long, hand.tau_short
    errors = pole_errors(poles.tau_long, poles.tau_short, tau_long, tau_short)
    say(capsys, f"coupled hand response: g_m {parts['gm'] * 1e6:.2f} uS, gates "
                f"{parts['c_in_core'] * 1e15:.2f} fF, drains {parts['c_out_core'] * 1e15:.2f} fF, "
                f"strips {parts['c_poly'] * 1e15:.2f} fF to substrate, discriminator input "
                f"{COUPLING * 1e15:g} fF into {INPUT_NODE * 1e15:g} fF")
    say(capsys, f"coupled hand poles: {tau_long * 1e9:.1f} ns and {tau_short * 1e9:.1f} ns, "
                f"fit residual {hand.residual:.2%}")
    say(capsys, f"shaper {netlist} tt: {poles.tau_long * 1e9:.1f} ns off by {errors['tau_SH']:.1%}, "
                f"{poles.tau_short * 1e9:.1f} ns off by {errors['tau_I']:.1%} (at most {TOLERANCE:.0%})")
    assert all(agrees(error) for error in errors.values())


# Netlist counts on a small cell

CELL = """.subckt channel csa_out OUT VSS
XRI0 csa_out xd VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
XCD0 x xd sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCD1 xd x sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCSH0 x OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XR0 x r1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XR1 OUT r1 VSS
+ sky130_fd_pr__res_xhigh_po w=0.35 l=35
XRF0 hg VDDA VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
.ends channel
"""


def test_counts_follow_the_netlist():
    print("counting units and strips on a small cell")
    assert len(capacitors(CELL, "x", "xd")) == 2
    assert len(capacitors(CELL, "x", "OUT")) == 1
    assert capacitors(CELL, "x", "csa_out") == []
    assert strips(CELL, "x", "OUT") == [(0.35, 35.0), (0.35, 35.0)]
    assert strips(CELL, "csa_out", "xd") == [(0.35, 6.0)]


def test_strip_of_another_width_fails():
    print("an R_I strip 0.7 um wide must fail")
    chain, _ = chain_by_hand(CELL, "csa_out", "xd", 27.0, "R_I")
    assert chain == [(0.35, 6.0)]
    with pytest.raises(AssertionError, match="R_I strips"):
        chain_by_hand(CELL.replace("w=0.35 l=6", "w=0.7 l=6"), "csa_out", "xd", 27.0, "R_I")


def test_mim_unit_terms():
    unit = mim(2.6, 2.6)
    print(f"MIM unit 2.6/2.6: {unit * 1e15:.4f} fF")
    assert unit == pytest.approx(2e-15 * 2.75 ** 2, rel=1e-12)


def test_strip_chain_must_be_one_chain():
    print("a node that joins two strips must fail")
    with pytest.raises(AssertionError, match="not one chain"):
        strips(CELL.replace("XRF0 hg VDDA", "XRF0 r1 VDDA"), "x", "OUT")


# Hand response

IDEAL_PARTS = {"r_i": 30e3, "c_diff": 1e-12, "r_sh": 5e6, "c_sh": 30e-15, "gm": 1e3,
               "c_in_core": 0.0, "c_out_core": 0.0, "c_poly": 0.0}


def test_hand_response_with_an_ideal_core():
    poles = coupled_poles(IDEAL_PARTS, [frequency for frequency, _ in response(TAU_SH, TAU_I)])
    print(f"ideal core: {poles.tau_long * 1e9:.4f} ns and {poles.tau_short * 1e9:.4f} ns, "
          f"gain {poles.gain:.4f}")
    assert poles.tau_long == pytest.approx(150e-9, rel=1e-6)
    assert poles.tau_short == pytest.approx(30e-9, rel=1e-6)
    assert poles.gain == pytest.approx(-1e-12 / 30e-15, rel=1e-6)


def test_slower_core_lengthens_the_short_pole():
    frequencies = [frequency for frequency, _ in response(TAU_SH, TAU_I)]
    fast = coupled_poles(IDEAL_PARTS, frequencies)
    slow = coupled_poles({**IDEAL_PARTS, "gm": 40e-6}, frequencies)
    print(f"g_m 40 uS: short pole {slow.tau_short * 1e9:.2f} ns against "
          f"{fast.tau_short * 1e9:.2f} ns with an ideal core")
    assert slow.tau_short > 1.1 * fast.tau_short


# Fit on synthetic responses

TAU_SH = 150e-9
TAU_I = 30e-9


def response(tau_first, tau_second, gain=-8.0, third=0.0, low=1e4, high=1e8, per_decade=20):
    """K s tau1 / ((1 + s tau1)(1 + s tau2)), with an optional third pole."""
    count = round(per_decade * math.log10(high / low)) + 1
    rows = []
    for index in range(count):
        frequency = low * (high / low) ** (index / (count - 1))
        s = 2j * math.pi * frequency
        rows.append((frequency, gain * s * tau_first
                     / ((1 + s * tau_first) * (1 + s * tau_second) * (1 + s * third))))
    return rows


def write_response(path, rows):
    path.write_text("".join(f" {frequency:.8e} {value.real:.8e} {value.imag:.8e} \n"
                            for frequency, value in rows))
    return path


def test_fit_recovers_two_poles(tmp_path):
    poles = fit_two_poles(read_response(write_response(tmp_path / "transfer.txt",
                                                       response(TAU_SH, TAU_I))))
    print(f"fit of 150 ns and 30 ns: {poles.tau_long * 1e9:.4f} ns, {poles.tau_short * 1e9:.4f} ns, "
          f"gain {poles.gain:.4f}, residual {poles.residual:.2e}")
    assert poles.tau_long == pytest.approx(TAU_SH, rel=1e-6)
    assert poles.tau_short == pytest.approx(TAU_I, rel=1e-6)
    assert poles.gain == pytest.approx(-8.0, rel=1e-6)
    assert poles.residual < 1e-6 and fit_holds(poles)


def test_fit_ignores_pole_order():
    forward = fit_two_poles(response(TAU_SH, TAU_I))
    backward = fit_two_poles(response(TAU_I, TAU_SH))
    print(f"fit in both orders: {forward.tau_long * 1e9:.4f}/{forward.tau_short * 1e9:.4f} ns "
          f"and {backward.tau_long * 1e9:.4f}/{backward.tau_short * 1e9:.4f} ns")
    assert backward.tau_long == pytest.approx(forward.tau_long, rel=1e-9)
    assert backward.tau_short == pytest.approx(forward.tau_short, rel=1e-9)


def test_single_pole_fails():
    print("fitting a single-pole response")
    rows = [(frequency, -8.0 * 2j * math.pi * frequency * TAU_SH / (1 + 2j * math.pi * frequency * TAU_SH))
            for frequency, _ in response(TAU_SH, TAU_I)]
    with pytest.raises(StudyError, match="pole"):
        fit_two_poles(rows)


def test_complex_poles_fail():
    print("fitting a response with complex poles")
    total, product = 100e-9, 150e-9 * 30e-9
    rows = []
    for frequency, _ in response(TAU_SH, TAU_I):
        s = 2j * math.pi * frequency
        rows.append((frequency, -8.0 * s * TAU_SH / (1 + s * total + s * s * product)))
    with pytest.raises(StudyError, match="complex"):
        fit_two_poles(rows)


def test_negative_pole_fails():
    print("fitting a response with a right-half-plane pole")
    rows = [(frequency, value * (1 + 2j * math.pi * frequency * TAU_I) / (1 - 2j * math.pi * frequency * TAU_I))
            for frequency, value in response(TAU_SH, TAU_I)]
    with pytest.raises(StudyError, match="not positive"):
        fit_two_poles(rows)


def test_missing_response_fails(tmp_path):
    print("reading a response that was never written")
    with pytest.raises(StudyError, match="missing"):
        read_response(tmp_path / "transfer.txt")


@pytest.mark.parametrize("line, reason", [
    (" 2.0e7 1.0e-1 \n", "not frequency, real and imaginary"),
    (" 2.0e7 1.0e-1 -2.0e-1 3.0e-1 \n", "not frequency, real and imaginary"),
    (" 2.0e7 abc -2.0e-1 \n", "not frequency, real and imaginary"),
    (" 2.0e7 nan -2.0e-1 \n", "not finite"),
    (" 1.0e7 1.0e-1 -2.0e-1 \n", "does not increase"),
    (" 5.0e6 1.0e-1 -2.0e-1 \n", "does not increase"),
])
def test_garbled_response_fails(tmp_path, line, reason):
    print(f"reading a response ending in '{line.strip()}'")
    path = write_response(tmp_path / "transfer.txt", response(TAU_SH, TAU_I))
    path.write_text(path.read_text() + line)
    with pytest.raises(StudyError, match=reason):
        read_response(path)


def test_short_response_fails(tmp_path):
    print("reading a response of five points")
    path = write_response(tmp_path / "transfer.txt", response(TAU_SH, TAU_I, low=1e5, high=1e7,
                                                              per_decade=2))
    with pytest.raises(StudyError, match="5 points"):
        read_response(path)
    with pytest.raises(StudyError, match="too few"):
        fit_two_poles(response(TAU_SH, TAU_I, low=1e5, high=1e7, per_decade=2))


def test_pole_outside_band_fails():
    print("fitting a band that stops below the second pole")
    with pytest.raises(StudyError, match="outside the band"):
        fit_two_poles(response(TAU_SH, TAU_I, low=1e4, high=2e6))


# Tolerances

@pytest.mark.parametrize("case, tau_long, tau_short, expected", [
    ("both on their hand figures", TAU_SH, TAU_I, {"tau_SH": True, "tau_I": True}),
    ("tau_SH just inside above", TAU_SH * (1 + TOLERANCE * 0.99), TAU_I, {"tau_SH": True, "tau_I": True}),
    ("tau_SH just past above", TAU_SH * (1 + TOLERANCE * 1.01), TAU_I, {"tau_SH": False, "tau_I": True}),
    ("tau_SH just inside below", TAU_SH * (1 - TOLERANCE * 0.99), TAU_I, {"tau_SH": True, "tau_I": True}),
    ("tau_SH just past below", TAU_SH * (1 - TOLERANCE * 1.01), TAU_I, {"tau_SH": False, "tau_I": True}),
    ("tau_I just inside above", TAU_SH, TAU_I * (1 + TOLERANCE * 0.99), {"tau_SH": True, "tau_I": True}),
    ("tau_I just past above", TAU_SH, TAU_I * (1 + TOLERANCE * 1.01), {"tau_SH": True, "tau_I": False}),
    ("tau_I just inside below", TAU_SH, TAU_I * (1 - TOLERANCE * 0.99), {"tau_SH": True, "tau_I": True}),
    ("tau_I just past below", TAU_SH, TAU_I * (1 - TOLERANCE * 1.01), {"tau_SH": True, "tau_I": False}),
    ("tau_SH doubled", TAU_SH * 2, TAU_I, {"tau_SH": False, "tau_I": True}),
    ("tau_SH halved", TAU_SH / 2, TAU_I, {"tau_SH": False, "tau_I": True}),
    ("tau_I doubled", TAU_SH, TAU_I * 2, {"tau_SH": True, "tau_I": False}),
    ("tau_I halved", TAU_SH, TAU_I / 2, {"tau_SH": True, "tau_I": False}),
])
def test_pole_tolerance(case, tau_long, tau_short, expected):
    poles = fit_two_poles(response(tau_long, tau_short))
    errors = pole_errors(poles.tau_long, poles.tau_short, TAU_SH, TAU_I)
    verdicts = {pole: agrees(error) for pole, error in errors.items()}
    print(f"{case}: tau_SH off by {errors['tau_SH']:.2%}, tau_I off by {errors['tau_I']:.2%}, "
          f"agree {verdicts}")
    assert verdicts == expected


def test_swapped_hand_figures_fail():
    poles = fit_two_poles(response(TAU_SH, TAU_I))
    errors = pole_errors(poles.tau_long, poles.tau_short, TAU_I, TAU_SH)
    print(f"hand figures exchanged: tau_SH off by {errors['tau_SH']:.0%}, tau_I off by {errors['tau_I']:.0%}")
    assert not any(agrees(error) for error in errors.values())


def third_pole_at_limit():
    """Third pole whose fit residual sits on the limit, by bisection."""
    low, high = 0.0, 10e-9
    for _ in range(60):
        middle = (low + high) / 2
        if fit_two_poles(response(TAU_SH, TAU_I, third=middle)).residual <= RESIDUAL_LIMIT:
            low = middle
        else:
            high = middle
    return low


@pytest.mark.parametrize("scale, expected", [(0.98, True), (1.02, False)])
def test_residual_limit(scale, expected):
    third = third_pole_at_limit() * scale
    poles = fit_two_poles(response(TAU_SH, TAU_I, third=third))
    print(f"third pole at {third * 1e9:.3f} ns: residual {poles.residual:.3%} "
          f"(at most {RESIDUAL_LIMIT:.0%}), holds {fit_holds(poles)}")
    assert fit_holds(poles) is expected
