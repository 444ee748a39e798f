"""Power study"""

import pytest

from empix.judge import relative_error
from study_pool import Run, pool, say

CURRENTS = (2e-6, 4e-6)

# Units of the IREF_CSA diode's current that reach VDDA: the diode itself,
# the CSA header (4), the replica header (0.5), and the VBP branch's header
# unit and its mirrored sink (0.25 each)
UNITS_PER_REFERENCE = 1 + 4 + 0.5 + 0.25 + 0.25
TOLERANCE = 0.10


def plan(netlist):
    return [Run("power.sp", netlist, "tt", (("icsa", current),), ("power_uw",)) for current in CURRENTS]


def hand_step(supply, step):
    """Power that one more reference current should add, in uW."""
    return supply * step * UNITS_PER_REFERENCE * 1e6


@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
def test_reference_counted_once(netlist, request, capsys):
    pool.prepare(request.session)
    low, high = (pool.result(run)["power_uw"] for run in plan(netlist))

    # Compare the step with the mirror ratios by hand
    simulated = high - low
    expected = hand_step(1.2, CURRENTS[1] - CURRENTS[0])
    error = relative_error(simulated, expected)
    say(capsys, f"power {netlist}: {low:.2f} uW at 2 uA, {high:.2f} uW at 4 uA, step {simulated:.2f} uW, "
                f"{expected:.2f} uW by hand, off by {error:.1%} (at most {TOLERANCE:.0%})")
    assert error <= TOLERANCE


def test_hand_step_counts_each_unit():
    assert hand_step(1.2, 2e-6) == pytest.approx(14.4)
    assert hand_step(1.2, 2e-6) != pytest.approx(2 * 14.4)
    assert hand_step(1.2, 2e-6) != pytest.approx(14.4 / 2)
