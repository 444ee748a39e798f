"""Reverse leakage study"""

import pytest

from empix.judge import largest_passing, verdict, within
from empix.study import StudyError, parse_figures
from study_pool import CASES, STUDY_CORNERS, Run, limits_of, mirror, pending, pool, say

FIGURES = ("csa_v", "in_v", "peak_mv", "peaking_ns")
SIGNOFF_CORNERS = ("tt", "ss_hot", "ff_cold")
MAGNITUDES = (10e-12, 12.5e-12, 15e-12, 17.5e-12, 20e-12, 25e-12, 30e-12, 100e-12)
GATED = 10e-12

# csa_out counts as railed within 0.3 V of either supply, where at tt the header and the
# input pmos (V_DSAT 0.22 V and 0.08 V) leave saturation
RAIL_MARGIN = 0.3


def suffix(magnitude):
    """The deck's name of a magnitude, in fA as SPICE writes it."""
    return f"{round(magnitude * 1e15)}f"


def reverse(netlist, corner):
    expected = tuple(f"{name}_{suffix(magnitude)}" for magnitude in MAGNITUDES for name in FIGURES)
    return Run("reverse.sp", netlist, corner, expected=expected, weight=4)


def at_magnitude(figures, magnitude):
    """The figures of one magnitude out of a run of all of them."""
    return {name: figures[f"{name}_{suffix(magnitude)}"] for name in FIGURES}


def plan(netlist):
    runs = [reverse(netlist, corner) for corner in SIGNOFF_CORNERS]
    if netlist == "schematic":
        runs += [mirror(corner) for corner in SIGNOFF_CORNERS]
    return runs


def passes(figures, vdd):
    low, high = limits_of("peak")
    clear = RAIL_MARGIN <= figures["csa_v"] <= vdd - RAIL_MARGIN
    return clear and within(figures["peak_mv"], low, high)


def sweep(netlist, corner, capsys):
    """Pass or fail of every magnitude at a corner."""
    results = {}
    run = pool.result(reverse(netlist, corner))
    for magnitude in MAGNITUDES:
        figures = at_magnitude(run, magnitude)
        results[magnitude] = passes(figures, STUDY_CORNERS[corner].vdd)
        say(capsys, f"reverse_leakage {netlist} {corner} -{magnitude * 1e12:g} pA: "
                    f"csa_out {figures['csa_v']:.3f} V, IN {figures['in_v']:.3f} V, "
                    f"peak {figures['peak_mv']:.2f} mV: {'passes' if results[magnitude] else 'fails'}")
    return results


@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
def test_reverse_leakage(netlist, request, capsys):
    pool.prepare(request.session)

    # Report the largest magnitude that passes, gate only the smallest
    largest = {}
    met = True
    for corner in SIGNOFF_CORNERS:
        results = sweep(netlist, corner, capsys)
        largest[corner] = largest_passing(results)
        met = met and results[GATED]

    shown = {corner: f"-{value * 1e12:g} pA" if value else "none" for corner, value in largest.items()}
    summary = (f"largest current out of IN that passes: " +
               ", ".join(f"{shown[corner]} at {corner}" for corner in SIGNOFF_CORNERS) +
               f" (-{GATED * 1e12:g} pA must pass)")
    say(capsys, f"reverse_leakage {netlist}: {summary}: "
                f"{verdict(pending(), 'reverse_leakage', netlist, met, summary)}")


@pytest.mark.parametrize("corner", SIGNOFF_CORNERS)
def test_reverse_leakage_against_hand_figure(corner, request, capsys):
    pool.prepare(request.session)
    largest = largest_passing(sweep("schematic", corner, capsys))
    assert largest is not None, f"no reverse leakage passes at {corner}"

    # Drawn backwards, R_FED is one saturated device of 8 L with its source on IN, biased as
    # the eight parallel replica diodes, so it carries at most the mirrored IREF_FB over 64
    mirrored = pool.result(mirror(corner))["mirror_na"] * 1e-9
    hand = mirrored / 64
    ratio = largest / hand
    say(capsys, f"reverse_leakage {corner}: -{largest * 1e12:g} pA passes, the mirror delivers "
                f"{mirrored * 1e9:.3f} nA, over 64 {hand * 1e12:.1f} pA, ratio {ratio:.2f}")
    assert 0.6 <= ratio <= 1.2, f"largest reverse leakage is far from the mirrored IREF_FB / 64"


# Picking the largest passing magnitude

@pytest.mark.parametrize("results, largest", [
    ({10: True, 20: True, 30: False}, 20),
    ({30: False, 20: True, 10: True}, 20),
    ({10: True, 20: False, 30: True}, 10),
    ({30: True, 10: True, 20: False}, 10),
    ({10: False, 20: True}, None),
    ({10: True, 20: True}, 20),
])
def test_largest_passing_in_both_orders(results, largest):
    print(f"largest passing of {results}")
    assert largest_passing(results) == largest


def test_largest_passing_refuses_no_results():
    with pytest.raises(StudyError, match="no results"):
        largest_passing({})


@pytest.mark.parametrize("csa_v, peak_mv, passed", [
    (0.899, 96.0, True), (0.901, 96.0, False), (0.3, 96.0, True), (0.299, 96.0, False),
    (0.5, 70.0, True), (0.5, 69.9, False), (0.5, 130.1, False),
])
def test_rail_and_peak_limits(csa_v, peak_mv, passed):
    print(f"csa_out {csa_v} V, peak {peak_mv} mV at 1.2 V")
    assert passes({"csa_v": csa_v, "peak_mv": peak_mv}, 1.2) is passed


# Every magnitude in one run

def test_each_magnitude_needs_all_its_figures():
    run = reverse("schematic", "tt")
    log = "".join(f"{name} = 0.{index + 1}\n" for index, name in enumerate(run.expected))
    print(f"a planted log of {len(run.expected)} figures, then one of them garbled or missing")
    figures = parse_figures(log, run.expected)
    assert at_magnitude(figures, 12.5e-12) == {"csa_v": 0.5, "in_v": 0.6, "peak_mv": 0.7, "peaking_ns": 0.8}
    with pytest.raises(StudyError, match="peak_mv_17500f has no number"):
        parse_figures(log.replace("peak_mv_17500f = 0.15", "peak_mv_17500f = nosuch"), run.expected)
    with pytest.raises(StudyError, match="missing figures: csa_v_100000f"):
        parse_figures(log.replace("csa_v_100000f = 0.29\n", ""), run.expected)


def test_deck_runs_every_magnitude():
    words = next(line.split() for line in (CASES / "reverse.sp").read_text().splitlines()
                 if line.strip().startswith("foreach"))
    print(f"the deck's magnitudes: {' '.join(words[2:])}")
    assert words[2:] == [suffix(magnitude) for magnitude in MAGNITUDES]
