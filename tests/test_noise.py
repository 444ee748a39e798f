"""Leakage noise study"""

import math

import pytest

from empix.judge import ELECTRON, relative_error
from study_pool import bench, enc, pool, say

ILEAK = 100e-12
SHAPE_FACTOR = 0.92

# The real shape weights the parallel noise a little differently from 0.92, and the window
# must still catch a factor of 2 in noise power (1.41 in ENC)
RATIO_WINDOW = (0.8, 1.25)


def plan(netlist):
    return [enc(netlist), bench("noise", netlist)]


def near_hand_figure(ratio):
    return RATIO_WINDOW[0] <= ratio <= RATIO_WINDOW[1]


def shot_noise_by_hand(peaking):
    """ENC of the detector leakage's 2qI noise for a CR-RC peaking time, in electrons."""
    return math.sqrt(SHAPE_FACTOR * peaking * 2 * ELECTRON * ILEAK) / ELECTRON


@pytest.mark.parametrize("netlist", ["schematic"])
def test_leakage_shot_noise_against_hand_figure(netlist, request, capsys):
    pool.prepare(request.session)
    figures = pool.result(enc(netlist))

    # Compare the leakage junction's share of the output noise with 0.92 t_p 2 q I
    hand = shot_noise_by_hand(figures["peaking_ns"] * 1e-9)
    ratio = figures["leak_e"] / hand
    rest = math.sqrt(figures["enc_e"] ** 2 - figures["leak_e"] ** 2)
    say(capsys, f"leakage noise {netlist} tt: {figures['leak_e']:.2f} e- of {figures['enc_e']:.2f} e- "
                f"({rest:.2f} e- without it), {hand:.2f} e- by hand for t_p {figures['peaking_ns']:.1f} ns, "
                f"ratio {ratio:.2f}")
    assert near_hand_figure(ratio), \
        f"leakage noise {figures['leak_e']:.2f} e- is far from the hand figure {hand:.2f} e-"


@pytest.mark.parametrize("netlist", ["schematic"])
def test_noise_bench_carries_the_leakage_noise(netlist, request, capsys):
    pool.prepare(request.session)
    study = pool.result(enc(netlist))
    signed = pool.result(bench("noise", netlist))

    # The study deck draws its leakage as the bench does, so both must give the same ENC
    error = relative_error(signed["enc_e"], study["enc_e"])
    say(capsys, f"leakage noise {netlist} tt: noise bench {signed['enc_e']:.2f} e-, "
                f"study deck {study['enc_e']:.2f} e-, off by {error:.2%}")
    assert error <= 0.005, f"the noise bench differs from the study deck by {error:.2%}"


def test_hand_figure_scales_with_peaking_time():
    print("hand figure at 100 ns")
    assert shot_noise_by_hand(100e-9) == pytest.approx(10.7, abs=0.1)


@pytest.mark.parametrize("ratio, near", [(0.79, False), (0.81, True), (1.24, True), (1.26, False),
                                         (math.sqrt(2), False), (1 / math.sqrt(2), False)])
def test_ratio_window(ratio, near):
    print(f"ratio {ratio:.3f} to the hand figure, a factor of 2 in noise power outside the window")
    assert near_hand_figure(ratio) is near
