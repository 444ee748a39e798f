"""Leakage study"""

import pytest

from empix.judge import verdict, within, worst
from study_pool import CORNERS, limits_of, pending, pool, pulse, say

# The sign-off charge bench runs at 100 pA, so this study holds the other end of the range
ILEAK = 0.0


def plan(netlist):
    return [pulse(netlist, corner, ileak=ILEAK) for corner in CORNERS]


@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
def test_leakage(netlist, request, capsys):
    pool.prepare(request.session)
    low, high = limits_of("peak")

    # Collect the peak of every corner without leakage
    peaks = {}
    for run in plan(netlist):
        figures = pool.result(run)
        peaks[run.corner] = figures["peak_mv"]
        say(capsys, f"leakage {netlist} {run.corner} 0 pA: "
                    f"peak {figures['peak_mv']:.2f} mV, peaking {figures['peaking_ns']:.1f} ns")

    # Judge the worst of them against the peak row
    corner, peak = worst(peaks, low, high)
    met = all(within(value, low, high) for value in peaks.values())
    summary = f"worst peak {peak:.2f} mV at {corner} with 0 pA (row {low:g} to {high:g} mV)"
    say(capsys, f"leakage {netlist}: {summary}: {verdict(pending(), 'leakage', netlist, met, summary)}")
