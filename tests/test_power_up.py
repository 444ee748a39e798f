"""Power-up study"""

import math

import pytest

from empix.judge import read_waveform, relative_error, settling_time, verdict
from empix.study import StudyError
from study_pool import LEAKAGE, NETLISTS, Run, bench, mirror, pending, pool, say
from test_shaper_poles import capacitors, mim

FIGURES = ("supply_ua", "out_v", "csa_v", "csa_high_v", "peak_mv", "peaking_ns")
RAMP_CORNERS = ("tt", "ss_cold", "ff_hot")
LIMIT = 5e-3
PULSE_AT = 5.5e-3
PEAK_TOLERANCE = 0.01
HAND_RATIO = (0.8, 1.6)


def power_up(netlist, corner):
    return Run("power_up.sp", netlist, corner, expected=FIGURES, weight=60)


def lines(netlist, corner):
    return Run("pulse_lines.sp", netlist, corner, expected=("peak_mv", "peaking_ns"))


def plan(netlist):
    runs = [power_up(netlist, corner) for corner in RAMP_CORNERS]
    runs += [bench("charge", netlist, corner) for corner in RAMP_CORNERS]
    runs += [lines(netlist, corner) for corner in RAMP_CORNERS]
    if netlist == "schematic":
        runs += [mirror(corner) for corner in RAMP_CORNERS]
    return runs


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


def slew_time(c_f, high, final, current):
    """Time for a current into IN to bring csa_out down from a high level to its final level."""
    if c_f <= 0:
        raise StudyError(f"C_F of {c_f} F is not positive")
    if current <= 0:
        raise StudyError(f"current {current} A into IN is not positive")
    if high <= final:
        raise StudyError(f"csa_out never rose above its final {final:.3f} V (highest {high:.3f} V)")
    return c_f * (high - final) / current


def near_hand(ratio):
    low, high = HAND_RATIO
    return low <= ratio <= high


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

        # Gate the settling, then compare a late charge with the charge bench on the same
        # 1 pF reference lines, so that the lines' own effect on the peak is left out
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

    # The ramp leaves IN below the trip point, so csa_out rises near VDDA. Once IN reaches it,
    # the leakage and the string's reverse current, the mirrored IREF_FB over 64, slew csa_out
    # down on C_F. The time IN takes to get there is left out, and it is longest at ss_cold.
    c_f = sum(mim(*size) for size in capacitors(NETLISTS["schematic"].read_text(), "IN", "csa_out"))
    mirrored = pool.result(mirror(corner))["mirror_na"] * 1e-9
    current = LEAKAGE + mirrored / 64
    hand = slew_time(c_f, figures["csa_high_v"], figures["csa_v"], current)
    slowest = max(times.values())
    ratio = slowest / hand
    say(capsys, f"power_up {corner}: slowest {slowest * 1e3:.3f} ms, C_F {c_f * 1e15:.2f} fF from "
                f"{figures['csa_high_v']:.3f} V to {figures['csa_v']:.3f} V at "
                f"{LEAKAGE * 1e12:g} pA + {mirrored * 1e9:.3f} nA / 64 takes {hand * 1e3:.3f} ms, "
                f"ratio {ratio:.2f}")
    assert near_hand(ratio), f"settling {slowest * 1e3:.3f} ms is far from the slew {hand * 1e3:.3f} ms"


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


@pytest.mark.parametrize("ratio, met", [(0.8, True), (0.799, False), (1.6, True), (1.601, False)])
def test_hand_ratio_limits(ratio, met):
    print(f"settling over the slew by hand {ratio}")
    assert near_hand(ratio) is met


@pytest.mark.parametrize("c_f, high, final, current", [
    (0.0, 1.1, 0.46, 1.2e-10), (15e-15, 1.1, 0.46, 0.0), (15e-15, 1.1, 0.46, -1e-10),
    (15e-15, 0.46, 0.46, 1.2e-10), (15e-15, 0.4, 0.46, 1.2e-10),
])
def test_slew_refuses_bad_input(c_f, high, final, current):
    print(f"slew of {c_f} F from {high} V to {final} V at {current} A")
    with pytest.raises(StudyError):
        slew_time(c_f, high, final, current)


def test_slew_by_hand():
    assert slew_time(15e-15, 1.1, 0.5, 120e-12) == pytest.approx(75e-6)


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
