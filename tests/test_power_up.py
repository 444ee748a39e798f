"""Power-up study"""

import math

import pytest

from empix.judge import read_waveform, relative_error, settling_time, verdict
from empix.study import StudyError
from study_pool import Run, bench, pending, pool, say

FIGURES = ("supply_ua", "out_v", "csa_v", "fb_v", "peak_mv", "peaking_ns")
RAMP_CORNERS = ("tt", "ss_cold", "ff_hot")
LIMIT = 5e-3
PULSE_AT = 5.5e-3
LINE_CAP = 1e-12
IREF_FB = 1.5e-9
PEAK_TOLERANCE = 0.01


def power_up(netlist, corner):
    return Run("power_up.sp", netlist, corner, expected=FIGURES, weight=60)


def lines(netlist, corner):
    return Run("pulse_lines.sp", netlist, corner, expected=("peak_mv", "peaking_ns"))


def plan(netlist):
    runs = [power_up(netlist, corner) for corner in RAMP_CORNERS]
    runs += [bench("charge", netlist, corner) for corner in RAMP_CORNERS]
    return runs + [lines(netlist, corner) for corner in RAMP_CORNERS]


def settling(netlist, corner):
    """Settling times of the supply current, OUT and csa_out, None where unsettled."""
    run = power_up(netlist, corner)
    figures = pool.result(run)
    folder = pool.folder(run)
    signals = {
        "supply current": ("supply.txt", figures["supply_ua"] * 1e-6, 0.05 * figures["supply_ua"] * 1e-6),
        "OUT": ("out.txt", figures["out_v"], 5e-3),
        "csa_out": ("csa.txt", figures["csa_v"], 5e-3),
    }
    times = {name: settling_time(read_waveform(folder / file), final, tolerance, until=PULSE_AT)
             for name, (file, final, tolerance) in signals.items()}
    return figures, times


def settled_in_time(times, peak_error):
    """Every signal settles within LIMIT and the late peak holds within PEAK_TOLERANCE."""
    return all(time is not None and time <= LIMIT for time in times.values()) and peak_error <= PEAK_TOLERANCE


def describe(time):
    return f"{time * 1e3:.3f} ms" if time is not None else f"not settled by {PULSE_AT * 1e3:g} ms"


@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
def test_power_up(netlist, request, capsys):
    pool.prepare(request.session)

    met = True
    slowest = (None, None, -1.0)
    for corner in RAMP_CORNERS:
        figures, times = settling(netlist, corner)
        charge = pool.result(bench("charge", netlist, corner))
        settled = pool.result(lines(netlist, corner))
        say(capsys, f"power_up {netlist} {corner}: " +
                    ", ".join(f"{name} {describe(time)}" for name, time in times.items()))

        # Gate the settling, then compare a late charge with the charge bench. The 1 pF on the
        # reference lines alone lifts the peak by 0.5 % to 1 %, so the gate compares with the
        # charge bench's content on the same lines.
        error = relative_error(figures["peak_mv"], settled["peak_mv"])
        bench_error = relative_error(figures["peak_mv"], charge["peak_mv"])
        say(capsys, f"power_up {netlist} {corner}: peak {figures['peak_mv']:.2f} mV after settling, "
                    f"{settled['peak_mv']:.2f} mV in the charge bench with the lines (off by {error:.2%}), "
                    f"{charge['peak_mv']:.2f} mV in the charge bench itself (off by {bench_error:.2%})")
        for name, time in times.items():
            worst_time = math.inf if time is None else time
            if worst_time > slowest[2]:
                slowest = (corner, name, worst_time)
        met = met and settled_in_time(times, error)

    corner, name, time = slowest
    shown = describe(None if math.isinf(time) else time)
    summary = (f"slowest {name} settles in {shown} at {corner} (at most {LIMIT * 1e3:g} ms), "
               f"late 1/3 fC peak within {PEAK_TOLERANCE:.0%} of the charge bench on the same lines")
    say(capsys, f"power_up {netlist}: {summary}: {verdict(pending(), 'power_up', netlist, met, summary)}")


@pytest.mark.parametrize("corner", RAMP_CORNERS)
def test_power_up_against_hand_figure(corner, request, capsys):
    pool.prepare(request.session)
    figures, times = settling("schematic", corner)
    assert all(time is not None for time in times.values()), f"power-up does not settle at {corner}"

    # The 1.5 nA reference charges the 1 pF line to the R_FED gate level, and csa_out follows
    hand = LINE_CAP * figures["fb_v"] / IREF_FB
    slowest = max(times.values())
    ratio = slowest / hand
    say(capsys, f"power_up {corner}: slowest {slowest * 1e3:.3f} ms, C V / I {hand * 1e3:.3f} ms "
                f"for {figures['fb_v']:.3f} V, ratio {ratio:.2f}")
    assert 0.8 <= ratio <= 1.6, f"settling {slowest * 1e3:.3f} ms is far from C V / I {hand * 1e3:.3f} ms"


# Limits of the study

@pytest.mark.parametrize("times, peak_error, met", [
    ({"OUT": 5.0e-3, "csa_out": 1e-3}, 0.0, True),
    ({"OUT": 5.001e-3, "csa_out": 1e-3}, 0.0, False),
    ({"OUT": 1e-3, "csa_out": None}, 0.0, False),
    ({"OUT": 1e-3}, 0.0099, True),
    ({"OUT": 1e-3}, 0.0101, False),
])
def test_settling_and_peak_limits(times, peak_error, met):
    print(f"settling {times}, late peak off by {peak_error:.2%}")
    assert settled_in_time(times, peak_error) is met


# Settling of a waveform

def test_settling_from_below_and_above():
    print("settling into a 5 mV band from both sides")
    rising = [(0.0, 0.0), (1.0, 0.490), (2.0, 0.497), (3.0, 0.499), (4.0, 0.500)]
    falling = [(0.0, 1.0), (1.0, 0.510), (2.0, 0.503), (3.0, 0.501), (4.0, 0.500)]
    assert settling_time(rising, 0.5, 5e-3) == pytest.approx(1.0 + 5 / 7)
    assert settling_time(falling, 0.5, 5e-3) == pytest.approx(1.0 + 5 / 7)


def test_settling_counts_the_last_excursion():
    rows = [(0.0, 0.0), (1.0, 0.5), (2.0, 0.52), (3.0, 0.5), (4.0, 0.5)]
    assert settling_time(rows, 0.5, 5e-3) == pytest.approx(2.75)


def test_settling_edge_of_the_band():
    print("a point on the band's edge is inside it, one just past is outside")
    inside = [(0.0, 0.25), (1.0, 0.375), (2.0, 0.5)]
    outside = [(0.0, 0.25), (1.0, 0.3749), (2.0, 0.5)]
    assert settling_time(inside, 0.5, 0.125) == 1.0
    assert settling_time(outside, 0.5, 0.125) > 1.0


def test_unsettled_waveform_reads_none():
    rows = [(0.0, 0.0), (1.0, 0.3), (2.0, 0.49), (3.0, 0.7)]
    assert settling_time(rows, 0.5, 5e-3) is None
    assert settling_time(rows, 0.5, 5e-3, until=2.5) is None
    assert settling_time(rows + [(4.0, 0.5)], 0.5, 5e-3, until=3.5) is None


def test_settling_refuses_bad_input(tmp_path):
    with pytest.raises(StudyError, match="too few"):
        settling_time([(0.0, 0.5)], 0.5, 5e-3)
    with pytest.raises(StudyError, match="not positive"):
        settling_time([(0.0, 0.5), (1.0, 0.5)], 0.5, 0.0)
    garbled = tmp_path / "out.txt"
    garbled.write_text(" 0.0 0.5\n 1e-6 0.5 0.2\n")
    with pytest.raises(StudyError, match="not two numbers"):
        read_waveform(garbled)
    with pytest.raises(StudyError, match="missing"):
        read_waveform(tmp_path / "none.txt")
