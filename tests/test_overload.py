"""Overload study"""

import pytest

from empix.judge import relative_error, verdict, within
from study_pool import Run, limits_of, pending, pool, pulse, say

FIGURES = ("first_peak_mv", "residual_mv", "second_peak_mv", "second_peaking_ns")
OVERLOAD = 100e-15
RECOVERY = 0.02


def overload(netlist, qbig):
    return Run("overload.sp", netlist, params=(("qbig", qbig),), expected=FIGURES, weight=20)


def plan(netlist):
    return [overload(netlist, OVERLOAD), overload(netlist, 0.0), pulse(netlist)]


def recovered(peak, isolated):
    """The late peak holds the peak row and stays within RECOVERY of the isolated pulse's."""
    low, high = limits_of("peak")
    return within(peak, low, high) and relative_error(peak, isolated) <= RECOVERY


@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
def test_overload(netlist, request, capsys):
    pool.prepare(request.session)
    after = pool.result(overload(netlist, OVERLOAD))
    isolated = pool.result(overload(netlist, 0.0))

    # Report the second peak against the same pulse without the overload
    low, high = limits_of("peak")
    peak = after["second_peak_mv"]
    share = peak / isolated["second_peak_mv"]
    say(capsys, f"overload {netlist}: {after['first_peak_mv']:.0f} mV out for 100 fC, "
                f"residual {after['residual_mv']:.3f} mV 20 us later, "
                f"second peak {peak:.2f} mV at {after['second_peaking_ns']:.1f} ns, "
                f"{share:.3f} of the isolated {isolated['second_peak_mv']:.2f} mV")

    # Make sure the overload reached the output at all
    assert after["first_peak_mv"] > 5 * isolated["second_peak_mv"], "the 100 fC charge left OUT nearly still"

    met = recovered(peak, isolated["second_peak_mv"])
    summary = (f"1/3 fC peak {peak:.2f} mV 20 us after 100 fC, {share:.3f} of the isolated pulse "
               f"(row {low:g} to {high:g} mV, within {RECOVERY:.0%} of the isolated pulse)")
    say(capsys, f"overload {netlist}: {verdict(pending(), 'overload', netlist, met, summary)}")


@pytest.mark.parametrize("netlist", ["schematic"])
def test_overload_deck_against_pulse_deck(netlist, request, capsys):
    pool.prepare(request.session)
    isolated = pool.result(overload(netlist, 0.0))
    single = pool.result(pulse(netlist))

    # Without the overload, the late pulse must read as the pulse deck's own
    peak_error = relative_error(isolated["second_peak_mv"], single["peak_mv"])
    time_error = relative_error(isolated["second_peaking_ns"], single["peaking_ns"])
    say(capsys, f"overload {netlist}: late pulse {isolated['second_peak_mv']:.2f} mV at "
                f"{isolated['second_peaking_ns']:.1f} ns, pulse deck {single['peak_mv']:.2f} mV at "
                f"{single['peaking_ns']:.1f} ns, residual {isolated['residual_mv']:.4f} mV")
    assert peak_error <= 0.01, f"late peak differs from the pulse deck by {peak_error:.1%}"
    assert time_error <= 0.01, f"late peaking time differs from the pulse deck by {time_error:.1%}"
    assert abs(isolated["residual_mv"]) < 0.1, "baseline moves with no overload"


# Judging the recovery

@pytest.mark.parametrize("peak, isolated, met", [
    (98.01, 100.0, True), (97.99, 100.0, False), (101.99, 100.0, True), (102.01, 100.0, False),
    (69.9, 70.0, False), (130.1, 129.0, False), (90.0, 90.0, True),
])
def test_recovery_limits(peak, isolated, met):
    print(f"late peak {peak} mV against an isolated {isolated} mV")
    assert recovered(peak, isolated) is met
