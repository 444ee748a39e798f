"""Tables against hand figures"""

import shutil

import numpy as np
import pytest

from empix.judge import verdict
from empix.tables.checks import (falls_with_temperature, gm_id_peak, in_range, pair_figures, pair_problems,
                                 peak_bounds, saturated, value_range)
from empix.tables.lookup import Table, load_table
from empix.tables.sweep import table_name
from study_pool import pending, say

DEVICES = [("sky130", "nfet_01v8"), ("sky130", "pfet_01v8"), ("sky130", "nfet_01v8_lvt"),
           ("sky130", "pfet_01v8_lvt"), ("sg13g2", "sg13_lv_nmos"), ("sg13g2", "sg13_lv_pmos")]
PAIRS = [("sky130", "nfet_01v8", "pfet_01v8"), ("sky130", "nfet_01v8_lvt", "pfet_01v8_lvt"),
         ("sg13g2", "sg13_lv_nmos", "sg13_lv_pmos")]

# Gamma in strong inversion and saturation
GAMMA_LENGTHS = (0.5, 1.0, 2.0, 4.0)
LEAST_OVERDRIVE = 0.2
GAMMA_MARGIN = 0.1
GAMMA_RANGE = (0.5, 2.0)

# Weak-inversion peak of gm/ID
TEMPS = (-40, 27, 85)
PEAK_VDS = 0.6

# Polarity in conduction
CONDUCTION = 1.2


def ids(entry):
    return "-".join(entry[:2])


def where(point):
    return ", ".join(f"{name}={point[name]:g}" for name in ("L", "VGS", "VDS", "VSB"))


@pytest.mark.parametrize("pair", DEVICES, ids=ids)
def test_gamma_in_strong_inversion(pair, capsys):
    kit, device = pair
    table = load_table(kit, device, "tt", 27)
    lengths = (table.axes["L"][0],) + GAMMA_LENGTHS

    # Gather the noise grid points in strong inversion and saturation
    gammas = []
    places = []
    for length in lengths:
        vsb, vds, vgs = np.meshgrid(table.axes["VSB"], table.axes["NOISE_VDS"], table.axes["NOISE_VGS"],
                                    indexing="ij")
        vt, vdsat, gamma = (table.quantity(name, length, vds, vsb, vgs) for name in ("VT", "VDSAT", "GAMMA"))
        keep = (vgs - np.abs(vt) >= LEAST_OVERDRIVE) & saturated(vds, vdsat, GAMMA_MARGIN).reshape(vds.shape)
        low, high = value_range(gamma[keep])
        say(capsys, f"{kit} {device}: L={length:g}: {int(keep.sum())} points, gamma {low:.2f} to {high:.2f}")
        gammas += list(gamma[keep])
        places += [dict(L=length, VGS=a, VDS=b, VSB=c) for a, b, c in zip(vgs[keep], vds[keep], vsb[keep])]

    low, high = value_range(gammas)
    least, greatest = (places[int(index)] for index in (np.argmin(gammas), np.argmax(gammas)))
    summary = (f"gamma {low:.2f} to {high:.2f} over {len(gammas)} points (least at {where(least)}, "
               f"greatest at {where(greatest)}; {GAMMA_RANGE[0]:g} to {GAMMA_RANGE[1]:g})")
    met = in_range(gammas, *GAMMA_RANGE)
    say(capsys, f"{kit} {device}: {summary}: "
                f"{verdict(pending(), 'tables_gamma', f'{kit}_{device}', met, summary)}")


@pytest.mark.parametrize("pair", DEVICES, ids=ids)
def test_weak_inversion_peak_of_gm_id(pair, capsys):
    kit, device = pair
    peaks = {}
    misses = []
    for temp in TEMPS:
        table = load_table(kit, device, "tt", temp)
        length = table.axes["L"][-1]
        vgs = table.axes["VGS"]
        curve = table.quantity("GM_ID", length, PEAK_VDS, 0.0, vgs)
        at, peak, edge = gm_id_peak(vgs, curve)
        low, high = peak_bounds(temp)
        peaks[temp] = peak
        note = ", at the end of the V_GS range" if edge else ""
        say(capsys, f"{kit} {device} {temp:g} C: gm/ID peak {peak:.2f} S/A at V_GS={at:g}{note} "
                    f"(L={length:g}, V_DS={PEAK_VDS:g}; {low:.2f} to {high:.2f})")
        if edge:
            misses.append(f"{temp:g} C peak {peak:.2f} S/A at V_GS={at:g}, the end of the table, "
                          "so the peak may lie beyond it")
        elif not in_range([peak], low, high):
            misses.append(f"{temp:g} C peak {peak:.2f} S/A outside {low:.2f} to {high:.2f}")

    falls = falls_with_temperature(peaks)
    say(capsys, f"{kit} {device}: peak {'falls' if falls else 'does not fall'} as temperature rises "
                f"({', '.join(f'{peaks[temp]:.2f}' for temp in TEMPS)} S/A)")
    if not falls:
        misses.append("peak does not fall as temperature rises")
    summary = "; ".join(misses) or "every peak within its bounds and falling with temperature"
    say(capsys, f"{kit} {device}: {summary}: "
                f"{verdict(pending(), 'tables_gm_id_peak', f'{kit}_{device}', not misses, summary)}")


@pytest.mark.parametrize("pair", PAIRS, ids=ids)
def test_polarity_of_n_and_p_tables(pair, capsys):
    kit, n_device, p_device = pair
    n_table, p_table = (load_table(kit, device, "tt", 27) for device in (n_device, p_device))
    figures = pair_figures(n_table, p_table, CONDUCTION, CONDUCTION)
    for role, device in (("n", n_device), ("p", p_device)):
        found = figures[role]
        say(capsys, f"{kit} {device}: at |V_GS| = |V_DS| = {CONDUCTION:g} V stored I_D "
                    f"{found['currents'].min():.3g} to {found['currents'].max():.3g} A, "
                    f"|V_T| {np.abs(found['thresholds']).min():.3f} to {np.abs(found['thresholds']).max():.3f} V")
    ratio = figures["n"]["per_width"] / figures["p"]["per_width"]
    say(capsys, f"{kit} {n_device} against {p_device}: I_D/W {ratio.min():.2f} to {ratio.max():.2f} times "
                "over the lengths at V_SB=0")
    problems = pair_problems(f"{kit} {n_device}/{p_device}", figures)
    assert not problems, "; ".join(problems)


def test_a_p_table_filed_as_n_is_caught(tmp_path, capsys):
    n_table = load_table("sky130", "nfet_01v8_lvt", "tt", 27)
    p_table = load_table("sky130", "pfet_01v8_lvt", "tt", 27)
    swapped = tmp_path / table_name("nfet_01v8_lvt", "tt", 27.0)
    shutil.copyfile(p_table.path, swapped)
    problems = pair_problems("swapped", pair_figures(Table(swapped), p_table, CONDUCTION, CONDUCTION))
    for problem in problems:
        say(capsys, f"p table as nfet_01v8_lvt: {problem}")
    assert any("wrong sign" in problem for problem in problems)
    assert any("I_D/W" in problem for problem in problems)
    assert not pair_problems("plain", pair_figures(n_table, p_table, CONDUCTION, CONDUCTION))
