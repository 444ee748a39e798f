"""Judging of the table checks"""

import math
from types import SimpleNamespace

import numpy as np
import pytest

from empix.kit import KitError, load_kit
from empix.tables.build import BuildError
from empix.tables.checks import (CheckError, conduction, falls_with_temperature, gm_id_peak, in_range,
                                 least_ratio, pair_figures, pair_problems, peak_bounds, polarity_problems,
                                 saturated, strength_problems, thermal_voltage, value_range, within, worst_error)
from empix.tables.direct import _figures, ac_deck, noise_deck, operating_points
from empix.tables.lookup import TableError, load_table
from empix.tables.sweep import device_of, load_sweep

POINTS = ["a", "b"]


# Worst relative error

def test_error_just_past_the_limit_fails():
    print("1.001 % fails a 1 % limit, 0.999 % passes")
    error, _ = worst_error([1.01001], [1.0], ["a"])
    assert not within(error, 0.01)
    error, _ = worst_error([0.99001], [1.0], ["a"])
    assert within(error, 0.01)


@pytest.mark.parametrize("values, where", [([1.02, 1.005], "a"), ([1.005, 0.97], "b")])
def test_worst_error_in_both_orders(values, where):
    error, point = worst_error(values, [1.0, 1.0], POINTS)
    assert point == where
    assert math.isclose(error, max(abs(value - 1) for value in values))


@pytest.mark.parametrize("values, references, points, reason", [
    ([1.0, math.nan], [1.0, 1.0], POINTS, "not finite"),
    ([1.0, 1.0], [1.0, math.inf], POINTS, "not finite"),
    ([], [], [], "no values"),
    ([1.0, 1.0], [1.0], POINTS, "against"),
    ([1.0, 1.0], [1.0, 1.0], ["a"], "points for"),
    ([1.0, 1.0], [1.0, 0.0], POINTS, "zero"),
    (["one", 1.0], [1.0, 1.0], POINTS, "not numbers"),
])
def test_worst_error_refuses_garbled_figures(values, references, points, reason):
    with pytest.raises(CheckError, match=reason):
        worst_error(values, references, points)


@pytest.mark.parametrize("error, limit", [(math.nan, 0.01), (0.001, 0.0), (0.001, math.nan), (0.001, -0.01)])
def test_limit_refuses_garbled_figures(error, limit):
    with pytest.raises(CheckError):
        within(error, limit)


def test_saturation_margin():
    print("V_DS 49.9 mV above V_DSAT is out, 50.1 mV is in")
    assert list(saturated([0.3499, 0.3501], [0.3, 0.3], 0.05)) == [False, True]
    with pytest.raises(CheckError):
        saturated([0.4, 0.5], [0.3], 0.05)
    with pytest.raises(CheckError):
        saturated([math.nan], [0.3], 0.05)


# Gamma range

def test_gamma_just_past_each_end():
    print("gamma of 0.499 or 2.001 fails 0.5 to 2")
    assert in_range([0.501, 1.999], 0.5, 2)
    assert not in_range([0.499, 1.0], 0.5, 2)
    assert not in_range([1.0, 2.001], 0.5, 2)


@pytest.mark.parametrize("values", [[0.7, 1.9], [1.9, 0.7]])
def test_range_in_both_orders(values):
    assert value_range(values) == (0.7, 1.9)


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf]])
def test_range_refuses_garbled_figures(values):
    with pytest.raises(CheckError):
        in_range(values, 0.5, 2)


def test_range_refuses_an_empty_band():
    with pytest.raises(CheckError, match="empty"):
        in_range([1.0], 2, 0.5)


# Peak of gm/ID

def test_peak_bounds_at_room_temperature():
    low, high = peak_bounds(27)
    print(f"27 C: U_T {thermal_voltage(27) * 1e3:.3f} mV, peak between {low:.2f} and {high:.2f} S/A")
    assert math.isclose(thermal_voltage(27), 0.025865, rel_tol=1e-4)
    assert math.isclose(low, 1 / (1.7 * 0.025865), rel_tol=1e-4)
    assert math.isclose(high, 1 / (1.1 * 0.025865), rel_tol=1e-4)
    assert not in_range([low * 0.999], low, high) and in_range([low * 1.001, high * 0.999], low, high)
    assert not in_range([high * 1.001], low, high)
    with pytest.raises(CheckError):
        thermal_voltage(-300)


@pytest.mark.parametrize("curve, expected", [([10.0, 28.0, 27.5, 20.0], (0.1, 28.0)),
                                             ([10.0, 27.5, 28.0, 20.0], (0.2, 28.0))])
def test_peak_in_both_orders(curve, expected):
    vgs, peak, edge = gm_id_peak([0.0, 0.1, 0.2, 0.3], curve)
    assert (vgs, peak) == expected and not edge


def test_peak_at_an_end_is_flagged():
    print("a peak on the first or last V_GS may lie beyond the range")
    assert gm_id_peak([0.0, 0.1, 0.2], [30.0, 29.0, 20.0])[2]
    assert gm_id_peak([0.0, 0.1, 0.2], [10.0, 20.0, 21.0])[2]


@pytest.mark.parametrize("vgs, curve", [([0.0, 0.1, 0.2], [1.0, math.nan, 2.0]), ([], []),
                                        ([0.0, 0.1, 0.2], [1.0, 2.0]), ([0.0, 0.2, 0.1], [1.0, 3.0, 2.0]),
                                        ([0.0, 0.1], [1.0, 2.0])])
def test_peak_refuses_garbled_curves(vgs, curve):
    with pytest.raises(CheckError):
        gm_id_peak(vgs, curve)


def test_falling_peaks():
    print("falling, flat and rising peaks, given in either order of temperature")
    assert falls_with_temperature({-40: 39.0, 27: 31.0, 85: 26.0})
    assert falls_with_temperature({85: 26.0, -40: 39.0, 27: 31.0})
    assert not falls_with_temperature({-40: 39.0, 27: 31.0, 85: 31.0})
    assert not falls_with_temperature({-40: 39.0, 27: 31.0, 85: 31.1})
    assert not falls_with_temperature({85: 39.0, 27: 31.0, -40: 26.0})


@pytest.mark.parametrize("peaks", [{}, {27: 31.0}, {-40: math.nan, 27: 31.0}, {math.nan: 39.0, 27: 31.0}])
def test_falling_refuses_garbled_peaks(peaks):
    with pytest.raises(CheckError):
        falls_with_temperature(peaks)


# Polarity and strength

def test_polarity_of_currents_and_thresholds():
    print("an n table with one negative current or a |V_T| past 0.1 to 1.2 V fails")
    assert polarity_problems("n", 1, [1e-4, 2e-4], [0.4, 0.5]) == []
    assert polarity_problems("p", -1, [-1e-4, -2e-4], [0.4, -0.5]) == []
    assert polarity_problems("n", 1, [1e-4, -2e-4], [0.4, 0.5])
    assert polarity_problems("p", -1, [-1e-4, 2e-4], [0.4, 0.5])
    assert polarity_problems("n", 1, [1e-4, 2e-4], [0.099, 0.5])
    assert polarity_problems("n", 1, [1e-4, 2e-4], [0.4, 1.201])
    assert polarity_problems("n", 1, [1e-4, 2e-4], [0.101, 1.199]) == []


@pytest.mark.parametrize("polarity, currents, thresholds", [(1, [1e-4, math.nan], [0.4]), (1, [], [0.4]),
                                                            (1, [1e-4], []), (0, [1e-4], [0.4])])
def test_polarity_refuses_garbled_figures(polarity, currents, thresholds):
    with pytest.raises(CheckError):
        polarity_problems("n", polarity, currents, thresholds)


def test_strength_just_past_the_ratio():
    print("an n current 1.499 times the p current fails a 1.5 ratio, 1.501 passes")
    assert strength_problems("pair", [1.499, 3.0], [1.0, 1.0])
    assert strength_problems("pair", [1.501, 3.0], [1.0, 1.0]) == []


@pytest.mark.parametrize("numerators, index", [([3.0, 2.0], 1), ([2.0, 3.0], 0)])
def test_least_ratio_in_both_orders(numerators, index):
    assert least_ratio(numerators, [1.0, 1.0]) == (2.0, index)


def test_strength_of_a_wrong_polarity():
    print("a p table read as n gives a negative n current, an n table read as p a negative p current")
    assert strength_problems("pair", [-1.0, -2.0], [1.0, 1.0])
    assert strength_problems("pair", [3.0, 4.0], [-1.0, -1.0])


@pytest.mark.parametrize("n_currents, p_currents", [([1.0], [1.0, 1.0]), ([], []), ([math.nan], [1.0])])
def test_strength_refuses_garbled_figures(n_currents, p_currents):
    with pytest.raises(CheckError):
        strength_problems("pair", n_currents, p_currents)


def test_conduction_reads_the_stored_current():
    values = np.arange(2 * 1 * 2 * 3, dtype=float).reshape(2, 1, 2, 3) - 100
    table = SimpleNamespace(path="fake.npz", axes={"VGS": np.array([0.0, 0.6, 1.2]), "VDS": np.array([0.6, 1.2])},
                            values={"ID": values, "VT": -values})
    currents, thresholds = conduction(table, 1.2, 1.2)
    assert list(currents[:, 0]) == [values[0, 0, 1, 2], values[1, 0, 1, 2]]
    assert np.all(currents < 0) and np.all(thresholds > 0)
    with pytest.raises(CheckError, match="not a table point"):
        conduction(table, 1.15, 1.2)


def fake_table(path, scale, lengths=(0.5, 1.0)):
    """A table of two lengths, one V_SB and one conduction point, drawing scale times 1 mA."""
    shape = (len(lengths), 1, 1, 1)
    return SimpleNamespace(path=path, width=2.5, axes={"L": np.array(lengths), "VGS": np.array([1.2]),
                                                       "VDS": np.array([1.2])},
                           values={"ID": np.full(shape, scale * 1e-3), "VT": np.full(shape, 0.45)})


def test_pair_of_tables_in_either_role():
    print("an n and a p table pass, the p table in the n role and the n table in the p role fail")
    n_table, p_table = fake_table("n.npz", 3.0), fake_table("p.npz", -1.0)
    assert pair_problems("pair", pair_figures(n_table, p_table)) == []
    assert pair_problems("pair", pair_figures(p_table, p_table))
    assert pair_problems("pair", pair_figures(n_table, n_table))
    assert pair_problems("pair", pair_figures(p_table, n_table))


def test_pair_refuses_tables_of_other_lengths():
    with pytest.raises(CheckError, match="different lengths"):
        pair_figures(fake_table("n.npz", 3.0), fake_table("p.npz", -1.0, (0.5, 2.0)))


# Missing tables and kits

def test_a_missing_table_is_refused(tmp_path):
    with pytest.raises(TableError, match="missing"):
        load_table("sky130", "nfet_01v8_lvt", "tt", 27, root=tmp_path)


def test_an_unknown_kit_is_refused_before_any_run():
    with pytest.raises(KitError, match="nokit"):
        operating_points("nokit", "nfet_01v8_lvt", "tt", 27, [dict(L=0.5, VGS=0.8, VDS=0.9, VSB=0.0)])


# Decks and figures of the direct runs

def test_ac_deck_drives_one_terminal_of_each_copy():
    kit = load_kit("sky130")
    sweep = load_sweep(kit)
    device = device_of(kit, sweep, "pfet_01v8_lvt")
    text = ac_deck(kit, sweep, device, "tt", 27, dict(L=0.5, VGS=0.8, VDS=0.9, VSB=0.2), 1e6)
    print("three copies, one AC source each, biased as a p device")
    driven = [line.split()[0] for line in text.splitlines() if line.endswith(" ac 1")]
    assert driven == ["vgg", "vdd", "vss"]
    assert "vgg gg 0 dc -0.8 ac 1" in text and "vdg dg 0 dc -0.9" in text and "vbg bg 0 dc 0.2" in text
    assert "xd dd gd sd bd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5" in text


def test_noise_deck_refuses_frequencies_off_whole_decades():
    kit = load_kit("sky130")
    sweep = load_sweep(kit)
    device = device_of(kit, sweep, "nfet_01v8_lvt")
    point = dict(L=0.5, VGS=0.8, VDS=0.9, VSB=0.0)
    assert "let p0_shigh = onoise_spectrum[7]^2" in noise_deck(kit, sweep, device, "tt", 27, point, (1, 1e7))
    for frequencies in ((1, 5e6), (0, 1e7), (1e7, 1)):
        with pytest.raises(BuildError, match="decades"):
            noise_deck(kit, sweep, device, "tt", 27, point, frequencies)


@pytest.mark.parametrize("log, reason", [("p0_gm = 1e-4\n", "missing"),
                                         ("p0_gm = 1e-4\np0_gds = 1e-6\np0_gm = 1e-4\n", "twice"),
                                         ("p0_gm = nan\np0_gds = 1e-6\n", "not finite"),
                                         ("p0_gm = 1e-4,\np0_gds = 1e-6\n", "no number")])
def test_direct_figures_refuse_garbled_logs(log, reason):
    with pytest.raises(BuildError, match=reason):
        _figures(log, "run", ["p0_gm", "p0_gds"])
    assert _figures("p0_gm = 1e-4\np0_gds = 1e-6\n", "run", ["p0_gm", "p0_gds"]) == {"p0_gm": 1e-4, "p0_gds": 1e-6}
