"""Undershoot study"""

import math

import pytest

from empix.judge import (decay_time, peak_and_low, read_waveform, relative_error,
                         undershoot_share, verdict, within, worst)
from study_pool import CORNERS, Run, pending, pool, say

LIMIT = 0.03
FIGURES = ("peak_mv", "peaking_ns", "low_mv", "low_us")
PULSE_MIDDLE = 20.505e-9


def undershoot(netlist, ileak, corner="tt"):
    return Run("undershoot.sp", netlist, corner, (("ileak", ileak),), FIGURES, weight=30)


def plan(netlist):
    return [undershoot(netlist, ileak, corner) for corner in CORNERS for ileak in (0.0, 100e-12)]


def shares(netlist, ileak, capsys):
    """Undershoot share of the peak at every sign-off corner."""
    found = {}
    for corner in CORNERS:
        figures = pool.result(undershoot(netlist, ileak, corner))
        found[corner] = undershoot_share(figures["peak_mv"], figures["low_mv"])
        say(capsys, f"undershoot {netlist} {corner} {ileak * 1e12:g} pA: {found[corner]:.2%} of "
                    f"{figures['peak_mv']:.2f} mV at {figures['low_us']:.2f} us")
    return found


@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
def test_undershoot(netlist, request, capsys):
    pool.prepare(request.session)

    # Report the leaky case, where the CSA feedback discharge sets the tail
    corner, share = worst(shares(netlist, 100e-12, capsys), high=LIMIT)
    say(capsys, f"undershoot {netlist} 100 pA: worst {share:.2%} at {corner}, not gated")

    # Gate the case without leakage at its worst corner
    quiet = shares(netlist, 0.0, capsys)
    corner, share = worst(quiet, high=LIMIT)
    met = all(within(value, high=LIMIT) for value in quiet.values())
    summary = f"worst {share:.1%} of the peak at {corner} with 0 pA (at most {LIMIT:.0%})"
    say(capsys, f"undershoot {netlist} 0 pA: {summary}: "
                f"{verdict(pending(), 'undershoot', netlist, met, summary)}")


@pytest.mark.parametrize("netlist", ["schematic"])
def test_undershoot_second_reading(netlist, request, capsys):
    pool.prepare(request.session)
    run = undershoot(netlist, 100e-12)
    figures = pool.result(run)
    rows = read_waveform(pool.folder(run) / "shaped.txt")

    # Read peak and low again from the written waveform
    (peak_time, peak), (low_time, low) = peak_and_low(rows)
    say(capsys, f"undershoot {netlist}: waveform peak {peak * 1e3:.2f} mV, low {low * 1e3:.3f} mV "
                f"at {low_time * 1e6:.2f} us; deck {figures['peak_mv']:.2f} mV, "
                f"{figures['low_mv']:.3f} mV at {figures['low_us']:.2f} us")
    assert relative_error(peak * 1e3, figures["peak_mv"]) <= 0.01
    assert relative_error(low * 1e3, figures["low_mv"]) <= 0.01
    assert relative_error(low_time * 1e6, figures["low_us"]) <= 0.01

    # The shaper passes no DC, so the area below baseline must match the area above it
    above = sum((late - early) * (max(first, 0) + max(second, 0)) / 2
                for (early, first), (late, second) in zip(rows, rows[1:]))
    below = sum((late - early) * (min(first, 0) + min(second, 0)) / 2
                for (early, first), (late, second) in zip(rows, rows[1:]))
    say(capsys, f"undershoot {netlist}: area {above * 1e9:.2f} mV us above, {-below * 1e9:.2f} mV us below")
    assert relative_error(-below, above) <= 0.05

    # A CR-RC shaper of time constant tau (its peaking time) turns a CSA tail of tau_f into an
    # undershoot of about e * tau / tau_f of the peak. The lobe is rounder than that model, so
    # the simulated share reads about a quarter lower, and the window is set to catch a factor of 2.
    tau = peak_time - PULSE_MIDDLE
    tau_f = decay_time(rows, low_time + 1e-6, low_time + 5e-6)
    hand = math.e * tau / tau_f
    share = undershoot_share(figures["peak_mv"], figures["low_mv"])
    ratio = share / hand
    say(capsys, f"undershoot {netlist}: tau {tau * 1e9:.1f} ns, tail {tau_f * 1e6:.2f} us, "
                f"{share:.2%} simulated, {hand:.2%} by hand, ratio {ratio:.2f}")
    assert 0.55 <= ratio <= 1.3, f"undershoot {share:.2%} is far from the hand figure {hand:.2%}"
