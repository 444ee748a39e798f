"""Undershoot study"""

import math

import pytest

from empix.judge import (decay_time, peak_and_low, read_waveform, relative_error,
                         undershoot_share, verdict, vertex, within, worst)
from empix.study import StudyError, parse_figures
from study_pool import CORNERS, Run, pending, pool, say

LIMIT = 0.03
FIGURES = ("peak_mv", "peaking_ns", "low_mv", "low_us")
PULSE_MIDDLE = 20.505e-9

# The deck runs both leakages in turn and suffixes each figure and waveform with its own
LEAKAGES = {100e-12: "100p", 0.0: "0"}


def undershoot(netlist, corner="tt"):
    expected = tuple(f"{name}_{suffix}" for suffix in LEAKAGES.values() for name in FIGURES)
    return Run("undershoot.sp", netlist, corner, expected=expected, weight=15)


def plan(netlist):
    return [undershoot(netlist, corner) for corner in CORNERS]


def at_leakage(figures, ileak):
    """The figures of one leakage out of a run of both."""
    return {name: figures[f"{name}_{LEAKAGES[ileak]}"] for name in FIGURES}


def shares(netlist, ileak, capsys):
    """Undershoot share of the peak at every sign-off corner."""
    found = {}
    for corner in CORNERS:
        figures = at_leakage(pool.result(undershoot(netlist, corner)), ileak)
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
    run = undershoot(netlist)
    figures = at_leakage(pool.result(run), 100e-12)
    rows = read_waveform(pool.folder(run) / f"shaped_{LEAKAGES[100e-12]}.txt")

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
    # The waveform steps up to 5 ns, so the peak's time is taken from a parabola through the
    # highest sample and its neighbours.
    peak_time, _ = vertex(rows, rows.index((peak_time, peak)))
    tau = peak_time - PULSE_MIDDLE
    tau_f = decay_time(rows, low_time + 1e-6, low_time + 5e-6)
    hand = math.e * tau / tau_f
    share = undershoot_share(figures["peak_mv"], figures["low_mv"])
    ratio = share / hand
    say(capsys, f"undershoot {netlist}: tau {tau * 1e9:.1f} ns, tail {tau_f * 1e6:.2f} us, "
                f"{share:.2%} simulated, {hand:.2%} by hand, ratio {ratio:.2f}")
    assert 0.55 <= ratio <= 1.3, f"undershoot {share:.2%} is far from the hand figure {hand:.2%}"


# Both leakages in one run

def test_each_leakage_needs_all_its_figures():
    run = undershoot("schematic")
    log = "".join(f"{name} = {index + 1}.5\n" for index, name in enumerate(run.expected))
    print(f"a planted log of {len(run.expected)} figures, then one of them garbled or missing")
    figures = parse_figures(log, run.expected)
    assert at_leakage(figures, 0.0) == {"peak_mv": 5.5, "peaking_ns": 6.5, "low_mv": 7.5, "low_us": 8.5}
    with pytest.raises(StudyError, match="low_mv_0 has no number"):
        parse_figures(log.replace("low_mv_0 = 7.5", "low_mv_0 = $&low_mv"), run.expected)
    with pytest.raises(StudyError, match="missing figures: peak_mv_100p"):
        parse_figures(log.replace("peak_mv_100p = 1.5\n", ""), run.expected)
