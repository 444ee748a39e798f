"""Poly resistor study"""

import pytest

from empix.judge import relative_error, verdict, within, worst
from empix.kit import load_kit
from empix.study import StudyError, run_study, swap_devices
from study_pool import (CASES, CORNERS, KIT_NAME, NETLISTS, STUDY_CORNERS, Run, enc, limits_of,
                        pending, pool, pulse, say)

LIBRARY = "xhigh_po_noisy.spice"
SWAP = (LIBRARY, (("sky130_fd_pr__res_xhigh_po", "xhigh_po_noisy"),
                  ("sky130_fd_pr__res_xhigh_po_0p35", "xhigh_po_noisy_0p35")))
STRIP_FIGURES = ("sub_ohm", "pdk_ohm", "noise_v2")
BOLTZMANN = 1.380649e-23

# One R_SH strip by hand, from the PDK's res_xhigh_po model at the typical res corner
WIDTH = 0.35
LENGTH = 35.0
SHEET = 2000.0
BODY_TC = (-1.47e-3 - 5e-7 * SHEET, 2.7e-6)
HEAD_TC = (-4.3e-4, -1.3e-5)
TNOM = 25.0


def strip_by_hand(temp, length=LENGTH):
    body_width = WIDTH - 0.056 - 0.0672 * max(0.69 - WIDTH, 0)
    body = SHEET * (length - 0.0592) / body_width
    head = 188.2 / (body_width + 1.41)
    step = temp - TNOM
    return (body * (1 + BODY_TC[0] * step + BODY_TC[1] * step ** 2)
            + 2 * head * (1 + HEAD_TC[0] * step + HEAD_TC[1] * step ** 2))


def substituted(netlist, corner):
    return enc(netlist, corner, swap=SWAP)


def substituted_supply(netlist, corner):
    return Run("benches/supply.sp", netlist, corner, expected=("excursion_e",), weight=6, swap=SWAP)


def strip(corner):
    return Run("strip.sp", "schematic", corner, expected=STRIP_FIGURES, swap=SWAP)


# The sign-off corners, and ss at -40 C with both passives high, where the poly's temperature
# coefficient, which the PDK's model leaves out, lengthens the peaking time most
POLY_CORNERS = tuple(CORNERS) + ("ss_cold_high_passives",)


def plan(netlist):
    runs = [substituted(netlist, corner) for corner in POLY_CORNERS]
    runs += [substituted_supply(netlist, corner) for corner in POLY_CORNERS]
    runs += [pulse(netlist, corner) for corner in POLY_CORNERS]
    if netlist == "schematic":
        runs += [enc(netlist, "tt")]
        runs += [strip(corner) for corner in ("tt", "tt_cold", "tt_hot")]
    return runs


@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
def test_poly(netlist, request, capsys):
    pool.prepare(request.session)
    rows = {"peak": ("peak_mv", "mV"), "peaking": ("peaking_ns", "ns"), "enc": ("enc_e", "e-"),
            "supply_step": ("excursion_e", "e-")}

    # Collect every corner with the substitute in place
    figures = {}
    for corner in POLY_CORNERS:
        figures[corner] = {**pool.result(substituted(netlist, corner)),
                           **pool.result(substituted_supply(netlist, corner))}
        plain = pool.result(pulse(netlist, corner))
        say(capsys, f"poly {netlist} {corner}: peak {figures[corner]['peak_mv']:.2f} mV "
                    f"(PDK model {plain['peak_mv']:.2f}), peaking {figures[corner]['peaking_ns']:.1f} ns "
                    f"(PDK model {plain['peaking_ns']:.1f}), ENC {figures[corner]['enc_e']:.1f} e-, "
                    f"supply step {figures[corner]['excursion_e']:.0f} e-")

    # Judge each row at its worst corner
    met = True
    summaries = []
    for row, (name, unit) in rows.items():
        low, high = limits_of(row)
        corner, value = worst({corner: values[name] for corner, values in figures.items()}, low, high)
        met = met and all(within(values[name], low, high) for values in figures.values())
        summaries.append(f"{row} {value:.1f} {unit} at {corner}")
    summary = ", ".join(summaries) + " with noisy, temperature-dependent R_SH and filters"
    say(capsys, f"poly {netlist}: {summary}: {verdict(pending(), 'poly', netlist, met, summary)}")


@pytest.mark.parametrize("netlist", ["schematic"])
def test_substitute_against_pdk_model(netlist, request, capsys):
    pool.prepare(request.session)
    swapped = pool.result(substituted(netlist, "tt"))
    plain = pool.result(enc(netlist, "tt"))

    # At tt the two must give the same pulse, and the substitute only adds noise
    error = relative_error(swapped["peak_mv"], plain["peak_mv"])
    say(capsys, f"poly {netlist} tt: peak {swapped['peak_mv']:.3f} mV substituted, "
                f"{plain['peak_mv']:.3f} mV PDK model, off by {error:.2%}; "
                f"ENC {plain['enc_e']:.1f} e- rises to {swapped['enc_e']:.1f} e-")
    assert error <= 0.01, f"substitute moves the tt peak by {error:.2%}"
    assert swapped["enc_e"] > plain["enc_e"], "the substitute adds no noise"


def test_strip_noise_against_4ktr(request, capsys):
    pool.prepare(request.session)
    figures = pool.result(strip("tt"))
    temp = CORNERS["tt"].temp + 273.15

    hand = 4 * BOLTZMANN * temp * figures["sub_ohm"]
    error = relative_error(figures["noise_v2"], hand)
    say(capsys, f"strip tt: {figures['noise_v2']:.4g} V2/Hz simulated, 4kTR {hand:.4g} V2/Hz "
                f"for {figures['sub_ohm'] / 1e3:.2f} kOhm, off by {error:.2%}")
    assert error <= 0.01, f"strip noise is {error:.1%} off 4kTR"


@pytest.mark.parametrize("corner", ["tt", "tt_cold", "tt_hot"])
def test_strip_resistance_against_hand_figure(corner, request, capsys):
    pool.prepare(request.session)
    figures = pool.result(strip(corner))
    temp = STUDY_CORNERS[corner].temp

    hand = strip_by_hand(temp)
    error = relative_error(figures["sub_ohm"], hand)
    say(capsys, f"strip {corner} {temp:g} C: {figures['sub_ohm'] / 1e3:.2f} kOhm simulated, "
                f"{hand / 1e3:.2f} kOhm by hand, off by {error:.3%}; "
                f"PDK model {figures['pdk_ohm'] / 1e3:.2f} kOhm")
    assert error <= 0.002, f"strip resistance at {temp:g} C is {error:.2%} off the hand figure"


# Swapping devices

NETLIST = """.subckt demo a b sub
* XRSH0 is left alone in comments
XR0 a m sub sky130_fd_pr__res_xhigh_po w=0.35 l=35
XR1 m b sub
+ sky130_fd_pr__res_xhigh_po_0p35 l=35
XM0 a b sub sub sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends demo
"""


def test_swap_renames_both_forms():
    print("swapping a netlist with a plain and a continued instance")
    text, counts = swap_devices(NETLIST, dict(SWAP[1]))
    assert counts == {"sky130_fd_pr__res_xhigh_po": 1, "sky130_fd_pr__res_xhigh_po_0p35": 1}
    assert "XR0 a m sub xhigh_po_noisy w=0.35 l=35" in text
    assert "+ xhigh_po_noisy_0p35 l=35" in text
    assert "* XRSH0 is left alone in comments" in text
    assert "sky130_fd_pr__nfet_01v8_lvt" in text


def test_swap_of_nothing_fails():
    with pytest.raises(StudyError, match="no instance"):
        swap_devices(NETLIST.replace("res_xhigh_po", "res_high_po"), dict(SWAP[1]))
    with pytest.raises(StudyError, match="at least one device"):
        swap_devices(NETLIST, {})


def test_swap_needs_its_library(tmp_path):
    kit = load_kit(KIT_NAME)
    with pytest.raises(StudyError, match="library .* is missing"):
        run_study(CASES / "pulse.sp", NETLISTS["schematic"], kit, CORNERS["tt"], folder=tmp_path,
                  swap=(tmp_path / "none.spice", dict(SWAP[1])))
    with pytest.raises(StudyError, match="defines no nosuch"):
        run_study(CASES / "pulse.sp", NETLISTS["schematic"], kit, CORNERS["tt"], folder=tmp_path,
                  swap=(CASES / LIBRARY, {"sky130_fd_pr__res_xhigh_po": "nosuch"}))
