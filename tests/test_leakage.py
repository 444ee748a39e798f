"""Leakage study"""

import pytest

from empix.judge import verdict, within, worst
from study_pool import CORNERS, limits_of, pending, pool, pulse, say

LEAKAGES = (0.0, 100e-12)


def plan(netlist):
    return [pulse(netlist, corner, ileak=ileak) for corner in CORNERS for ileak in LEAKAGES]


@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
def test_leakage(netlist, request, capsys):
    pool.prepare(request.session)
    low, high = limits_of("peak")

    # Collect the peak of every corner and leakage
    peaks = {}
    for run in plan(netlist):
        corner, ileak = run.corner, dict(run.params)["ileak"]
        figures = pool.result(run)
        peaks[corner, ileak] = figures["peak_mv"]
        say(capsys, f"leakage {netlist} {corner} {ileak * 1e12:g} pA: "
                    f"peak {figures['peak_mv']:.2f} mV, peaking {figures['peaking_ns']:.1f} ns")

    # Judge the worst of them against the peak row
    (corner, ileak), peak = worst(peaks, low, high)
    met = all(within(value, low, high) for value in peaks.values())
    summary = f"worst peak {peak:.2f} mV at {corner}, {ileak * 1e12:g} pA (row {low:g} to {high:g} mV)"
    say(capsys, f"leakage {netlist}: {summary}: {verdict(pending(), 'leakage', netlist, met, summary)}")
