"""VSS step study"""

import pytest

from empix.judge import ELECTRON, largest_magnitude, verdict, within
from study_pool import Run, limits_of, pending, pool, say

C_DET = 100e-15
STEP = 0.01
FIGURES = ("gain_mv", "rise_e", "fall_e")


def plan(netlist):
    return [Run("vss_step.sp", netlist, expected=FIGURES, weight=5)]


def excursion(netlist, request):
    pool.prepare(request.session)
    figures = pool.result(plan(netlist)[0])
    return figures, largest_magnitude([figures["rise_e"], figures["fall_e"]])


@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
def test_vss_step(netlist, request, capsys):
    figures, worst = excursion(netlist, request)

    # Hold the VSS step to the bar of the supply step row
    _, high = limits_of("supply_step")
    met = within(abs(worst), high=high)
    summary = (f"{abs(worst):.0f} e- excursion for 10 mV on VSS (at most {high:g}), "
               f"gain {figures['gain_mv']:.2f} mV for 1/3 fC")
    say(capsys, f"vss_step {netlist}: {summary}: {verdict(pending(), 'vss_step', netlist, met, summary)}")


@pytest.mark.parametrize("netlist", ["schematic"])
def test_vss_step_against_hand_figure(netlist, request, capsys):
    _, worst = excursion(netlist, request)

    # IN follows VSS through the input device, so C_F must supply C_DET times the step.
    # A rising VSS therefore reads as negative input charge, and OUT falls.
    hand = -STEP * C_DET / ELECTRON
    ratio = worst / hand
    say(capsys, f"vss_step {netlist}: {worst:.0f} e- simulated, {hand:.0f} e- by hand, ratio {ratio:.2f}")
    assert 0.7 <= ratio <= 1.4, f"VSS step excursion {worst:.0f} e- is far from the hand figure {hand:.0f} e-"
