"""Peak reading between samples"""

import math

import pytest

from empix.kit import load_kit
from empix.study import StudyError, run_study
from study_pool import CASES, CORNERS, KIT_NAME, NETLISTS

SLOW, FAST = 100e-9, 25e-9
CURRENT_TIMES_R2 = 1e-6 * 25e3


def by_hand():
    """Peak and peaking time of a unit charge's response through two poles."""
    at = math.log(SLOW / FAST) * SLOW * FAST / (SLOW - FAST)
    share = SLOW / (SLOW - FAST) * (math.exp(-at / SLOW) - math.exp(-at / FAST))
    return CURRENT_TIMES_R2 * share * 1e3, at * 1e9


def read(tmp_path, window):
    return run_study(CASES / "peak_reading.sp", NETLISTS["schematic"], load_kit(KIT_NAME), CORNERS["tt"],
                     {"window": window}, ("peak_mv", "peaking_ns"), folder=tmp_path)


def test_peak_read_between_samples_against_hand_figure(tmp_path):
    figures = read(tmp_path, 600e-9)
    peak, at = by_hand()
    print(f"2 ns steps: {figures['peak_mv']:.4f} mV at {figures['peaking_ns']:.3f} ns, "
          f"by hand {peak:.4f} mV at {at:.3f} ns")
    assert abs(figures["peaking_ns"] / at - 1) <= 0.002
    assert abs(figures["peak_mv"] / peak - 1) <= 0.002


def test_window_that_ends_on_the_rise_fails(tmp_path):
    print("a window that closes at 50 ns, while the output still rises")
    with pytest.raises(StudyError, match="meas tran out_peak_at when slope=0.*failed"):
        read(tmp_path, 50e-9)
