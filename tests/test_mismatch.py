"""Mismatch spreads against hand figures and signoff sim"""

import csv
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from empix import cores
from empix.chain.bias import Devices, solve
from empix.chain.channel import build, figures
from empix.chain.design import Group
from empix.chain.network import Response
from empix.judge import verdict
from empix.guard import HungError, run_guarded
from empix.kit import load_kit
from empix.mismatch import FIGURES, Linearized, MismatchError, copies_netlist, read_raw, rows, sampling_band, \
    spread_of, spreads, units_deck, within_band
from empix.predict import inputs
from empix.study import ROOT, STUDY_FOLDER
from study_pool import pending, pool, say

# MIM matching of models_global.spice (sw_mm_cmim, relative sigma times sqrt(um2)), and the
# plate growth of parameters_cap_nom.spice (sw_cap_mim_dw, 0.15 um), by which carea takes
# the drawn 2.6 um unit as 2.75 um a side
MIM_MATCHING = 4.7e-3
MIM_GROWTH = 0.15
MIM_SIDE = 2.6

# C_F's step and the hand figure of its sensitivity
# The CSA output steps by Q C_IN / (C_IN + C_DET) / C_F, so ln(peak) falls by the charge
# collection for each unit of ln(C_F). The step is not whole at the peaking time, because its
# last part settles with the CSA's closed loop, whose time constant goes as C_T / C_F with
# C_T the whole capacitance on IN. A larger C_F settles more of it by then, which gives back
# the shortfall times t_p / tau times (1 - C_F / C_T), over the share that has settled.
CF_STEP = 0.01
CF_SHARE = 0.10
PART_SHARE = 0.02

# First-order bias against a full solve of the chain with the offset, for groups that move
# every core through hgc, the replica's fbg alone and the shaper alone; changes under a
# hundredth of a percent of their figure are left unjudged
LINEAR_GROUPS = ("csa_diode", "fb_mirror", "sh_header")
LINEAR_SHARE = 0.10
LINEAR_FLOOR = 1e-4

# Each unit's equivalent offset against the kit's sigma of delvto
# A threshold shift moves a strongly inverted unit less than a gate shift does, because the
# model's mobility degradation sees the threshold too, so a unit may read well below the kit's
# figure but never above it by more than the copies' sampling error. The most strongly
# inverted unit, the VBP diode at g_m/I_D 5.4 /V, reads 0.73 of it over 1000 copies, and the
# floor sits below the low end of 100 copies' band on that.
UNIT_FLOOR = 0.5

# The lean rows against figures(), which they must follow to rounding
ROWS_SHARE = 1e-9

# signoff sim of the charge bench over 30 samples at tt took 28 s of CPU on the schematic in
# the run of 7a2fd79, so the guard only catches a hung run
SAMPLES = 30
SAMPLED_ROWS = {"peak_mc": "peak_mv", "peaking_mc": "peaking_ns", "power_mc": "power_uw"}
SAMPLED_OUT = STUDY_FOLDER / "mismatch_charge"
SIGNOFF_HANG_GUARD_SECONDS = 900


@pytest.fixture(scope="module")
def predicted():
    return spreads("sky130", "tt", folder=STUDY_FOLDER / "mismatch")


@pytest.fixture(scope="module")
def chain():
    design, tables, bench = inputs("sky130", "tt")
    devices = Devices(tables)
    return design, tables, bench, devices, solve(devices, design, bench)


@pytest.fixture(scope="module")
def whole(chain):
    design, tables, bench, devices, operating = chain
    return figures(design, tables, bench)


# Hand figures

def test_gain_sigma_of_cf_by_hand(predicted, chain, whole, capsys):
    design, tables, bench, devices, operating = chain
    cf = design.passive("cf")

    # Read the unit's sigma as the kit's carea gives it
    side = MIM_SIDE + MIM_GROWTH
    unit = MIM_MATCHING / math.sqrt(side * side)
    assert predicted["units"]["cf"]["sigma"] == pytest.approx(unit, rel=1e-6)

    # Find the chain's d ln(peak) / d ln(C_F) by a central difference at the solved bias
    peaks = [rows(design.with_passives(cf=replace(cf, value=cf.value * (1 + sign * CF_STEP))), operating,
                  bench)["peak_mv"] for sign in (1, -1)]
    sensitivity = math.log(peaks[0] / peaks[1]) / math.log((1 + CF_STEP) / (1 - CF_STEP))

    # Read the CSA step's shortfall at the peaking time and the time constant of its tail
    peaking = whole["peaking_ns"] * 1e-9
    times = np.linspace(0.0, bench.window, 6001)
    step = -Response(build(design, operating, bench)).charge("IN", bench.charge, times, "csa_out")
    final = step.max()
    remaining = [final - np.interp(time, times, step) for time in (peaking / 2, peaking)]
    tau = (peaking / 2) / math.log(remaining[0] / remaining[1])
    shortfall = remaining[1] / final
    c_f = cf.count * cf.value
    c_total = bench.c_det + c_f + operating.points["csa_n1"]["CGG"]
    settling = shortfall * peaking / tau * (1 - c_f / c_total) / (1 - shortfall)
    hand_sensitivity = -whole["collection"] + settling

    part = predicted["gain_sigma"]["parts"]["cf"]
    hand = unit * abs(sensitivity)
    say(capsys, f"C_F alone: gain sigma {part:.4e} against {MIM_MATCHING:g} / {side:.2f} um "
                f"times |d ln peak / d ln C_F| {abs(sensitivity):.4f} = {hand:.4e}; the sensitivity "
                f"against {hand_sensitivity:.4f} by hand (collection {whole['collection']:.4f}, CSA step "
                f"{shortfall:.1%} short at t_p, tail {tau * 1e9:.1f} ns, C_T {c_total * 1e15:.0f} fF)")
    assert part == pytest.approx(hand, rel=PART_SHARE)
    assert sensitivity == pytest.approx(hand_sensitivity, rel=CF_SHARE)


# Chain

def test_rows_follow_figures(chain, whole, capsys):
    design, tables, bench, devices, operating = chain
    lean = rows(design, operating, bench)
    say(capsys, "rows at tt: " + ", ".join(f"{name} {lean[name]:.5g}" for name in FIGURES))
    for name in FIGURES:
        assert lean[name] == pytest.approx(whole[name], rel=ROWS_SHARE), name


@pytest.mark.parametrize("polarity", [1, -1])
def test_positive_offset_passes_more_current(chain, polarity):
    design, tables, bench, devices, operating = chain
    role = "csa_n1" if polarity > 0 else "csa_header"
    group = design.group(role)
    point = operating.points[role]
    shifted = replace(group, offset=2e-3)
    assert devices.current(shifted, point["VGS"], point["VDS"]) > devices.current(group, point["VGS"], point["VDS"])
    assert devices.point(shifted, point["VGS"], point["VDS"])["GM"] > point["GM"]


@pytest.mark.parametrize("role", LINEAR_GROUPS)
def test_linear_bias_follows_a_full_solve(chain, role, capsys):
    design, tables, bench, devices, operating = chain
    offset = 2e-3
    nominal = rows(design, operating, bench)
    linear = rows(*Linearized(devices, design, operating, bench).moved(role, offset), bench)
    offset_design = design.with_transistors(**{role: replace(design.group(role), offset=offset)})
    solved = rows(offset_design, solve(devices, offset_design, bench), bench)

    judged = []
    for name in FIGURES:
        change, reference = linear[name] - nominal[name], solved[name] - nominal[name]
        if abs(reference) < LINEAR_FLOOR * abs(nominal[name]):
            continue
        judged.append((name, change, reference))
    say(capsys, f"{role} +2 mV, first order against solved: " +
        ", ".join(f"{name} {change:+.4g} / {reference:+.4g}" for name, change, reference in judged))
    assert judged, f"no figure moves with {role}"
    for name, change, reference in judged:
        assert change == pytest.approx(reference, rel=LINEAR_SHARE), name


def test_bias_with_a_branch_that_is_not_moved_is_refused(chain):
    design, tables, bench, devices, operating = chain
    extra = replace(operating, currents={**operating.currents, "new branch": 1e-6})
    with pytest.raises(MismatchError, match="new branch"):
        Linearized(devices, design, extra, bench)


def test_groups_take_their_units_over_the_root_of_their_count(predicted, chain):
    design = chain[0]
    units, groups = predicted["units"], predicted["groups"]
    assert groups["cdiff"] == pytest.approx(units["cdiff"]["sigma"] / math.sqrt(21))
    assert groups["csa_header"] == pytest.approx(units["csa_header"]["sigma"] / math.sqrt(24))
    string = [entry["sigma"] for entry in units.values() if entry["role"] == "rfed"]
    assert len(string) == design.group("rfed").count
    assert groups["rfed"] == pytest.approx(math.sqrt(np.mean(np.square(string)) / len(string)))


# Unit Monte Carlo

def raw_text(values, drop=None, garble=None):
    """A one-point ASCII raw file as ngspice writes it, with a line dropped or garbled."""
    names = list(values)
    variables = [f"\t{index}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}"
                 for index, name in enumerate(names)]
    numbers = [f"{' 0' if index == 0 else ''}\t{values[name]:.15e}" for index, name in enumerate(names)]
    if garble is not None:
        numbers[garble] = numbers[garble].replace("e", "x", 1)
    if drop is not None:
        del numbers[drop]
    lines = ["Title: * unit mismatch at the chain's bias", "Date: today", "Plotname: Operating Point",
             "Flags: real", f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    return "\n".join(lines + variables + ["Values:"] + numbers) + "\n"


VALUES = {"v(g0)": -0.5985, "i(vd0_0)": 3.03e-7, "i(vd0_1)": 3.39e-7, "i(vd0_2)": 3.14e-7}
WANTED = ["i(vd0_0)", "i(vd0_1)", "i(vd0_2)"]


def test_raw_file_is_read(tmp_path):
    path = tmp_path / "units.raw"
    path.write_text(raw_text(VALUES))
    assert read_raw(path, WANTED) == {name: VALUES[name] for name in WANTED}


@pytest.mark.parametrize("damage, words", [
    ({"drop": 2}, "value lines"),
    ({"garble": 3}, "has no number"),
    ({"garble": 0}, "has no number"),
])
def test_damaged_raw_file_fails(tmp_path, damage, words):
    path = tmp_path / "units.raw"
    path.write_text(raw_text(VALUES, **damage))
    with pytest.raises(MismatchError, match=words):
        read_raw(path, WANTED)


def test_raw_file_without_a_copy_fails(tmp_path):
    path = tmp_path / "units.raw"
    path.write_text(raw_text({name: value for name, value in VALUES.items() if name != "i(vd0_1)"}))
    with pytest.raises(MismatchError, match="lacks 1 currents, the first i\\(vd0_1\\)"):
        read_raw(path, WANTED)


def test_raw_file_with_a_garbled_variable_fails(tmp_path):
    path = tmp_path / "units.raw"
    path.write_text(raw_text(VALUES).replace("\t2\ti(vd0_1)\tcurrent", "\t2 i(vd0_1) current extra"))
    with pytest.raises(MismatchError, match="cannot be read as entry 2"):
        read_raw(path, WANTED)


def test_raw_file_not_finite_or_missing_fails(tmp_path):
    path = tmp_path / "units.raw"
    path.write_text(raw_text({**VALUES, "i(vd0_2)": float("nan")}))
    with pytest.raises(MismatchError, match="not finite"):
        read_raw(path, WANTED)
    with pytest.raises(MismatchError, match="wrote no"):
        read_raw(tmp_path / "none.raw", WANTED)


@pytest.mark.parametrize("currents, words", [
    ([3e-7, 3e-7, 3e-7], "mismatch is off"),
    ([3e-7, -3e-7, 3.1e-7], "one sign"),
    ([3e-7, 0.0, 3.1e-7], "one sign"),
    ([3e-7], "two copies"),
])
def test_copies_that_cannot_give_a_spread_fail(currents, words):
    with pytest.raises(MismatchError, match=words):
        spread_of(currents, "unit")


def test_spread_is_the_sigma_of_ln_current():
    currents = [1e-6 * math.exp(value) for value in (-0.01, 0.0, 0.01)]
    assert spread_of(currents, "unit") == pytest.approx(0.01)


def test_copies_sit_at_their_bias_by_polarity():
    entries = [{"name": "n", "group": Group(1, 2.5, 0.5, "sky130_fd_pr__nfet_01v8_lvt", 1), "vgs": 0.5, "vds": 0.2,
                "vsb": 0.1},
               {"name": "p", "group": Group(1, 1.5, 3.0, "sky130_fd_pr__pfet_01v8_lvt", -1), "vgs": 0.6, "vds": 0.4,
                "vsb": 0.0}]
    lines = copies_netlist(entries, 2).splitlines()
    assert "vg0 g0 0 0.5" in lines and "vb0 b0 0 -0.1" in lines and "vd0_1 d0_1 0 0.2" in lines
    assert "vg1 g1 0 -0.6" in lines and "vd1_0 d1_0 0 -0.4" in lines
    assert "x1_1 d1_1 g1 0 b1 sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3" in lines


def test_model_without_a_mismatch_expression_fails():
    kit = load_kit("sky130")
    entries = [{"name": "n", "group": Group(1, 2.5, 0.5, "nokit_nfet", 1), "vgs": 0.5, "vds": 0.2, "vsb": 0.0}]
    with pytest.raises(MismatchError, match="no mismatch expression for nokit_nfet"):
        units_deck(kit, entries, {})
    with pytest.raises(MismatchError, match="names no mismatch switch"):
        units_deck(replace(kit, mismatch={"models": kit.mismatch["models"]}), [], {})


def test_every_unit_reads_near_its_kit_sigma(predicted, capsys):
    low, high = sampling_band(predicted["copies"])
    ratios = {name: entry["sigma"] / entry["kit"] for name, entry in predicted["units"].items() if "gm_id" in entry}
    least, most = min(ratios, key=ratios.get), max(ratios, key=ratios.get)
    say(capsys, f"units against the kit: {ratios[least]:.2f} ({least}) to {ratios[most]:.2f} ({most}), "
                f"99 % band of {predicted['copies']} copies {low:.2f} to {high:.2f}")
    assert ratios[most] <= high
    assert ratios[least] >= UNIT_FLOOR


# Sampling band

def test_sampling_band_of_30_samples():
    low, high = sampling_band(SAMPLES)
    assert low == pytest.approx(0.6726, abs=1e-4)
    assert high == pytest.approx(1.3434, abs=1e-4)


@pytest.mark.parametrize("end", [0, 1])
def test_sigma_just_past_each_end_of_the_band_fails(end):
    edge = sampling_band(SAMPLES)[end]
    inside, outside = (edge * (1 + 1e-6), edge * (1 - 1e-6)) if end == 0 else (edge * (1 - 1e-6), edge * (1 + 1e-6))
    assert within_band(1.0, inside, SAMPLES)
    assert not within_band(1.0, outside, SAMPLES)
    assert within_band(2.0, 2 * inside, SAMPLES) and not within_band(2.0, 2 * outside, SAMPLES)


@pytest.mark.parametrize("predicted_sigma, sampled_sigma, samples", [(0.0, 1.0, 30), (1.0, -1.0, 30), (1.0, 1.0, 1)])
def test_band_refuses_what_it_cannot_judge(predicted_sigma, sampled_sigma, samples):
    with pytest.raises(MismatchError):
        within_band(predicted_sigma, sampled_sigma, samples)


# Against signoff sim

def signoff_samples():
    """The charge bench's figures over 30 samples at tt on the schematic, by row."""
    command = ["signoff", "sim", "signoff/frontend_sky130.toml", "charge", "--corner", "tt", "--schematic",
               "--samples", str(SAMPLES), "-j", str(cores()), "--out", str(SAMPLED_OUT)]
    log_path = Path(f"{SAMPLED_OUT}.log")
    log_path.parent.mkdir(parents=True, exist_ok=True)
    try:
        with open(log_path, "w") as log:
            returncode, _ = run_guarded(command, ROOT, log, SIGNOFF_HANG_GUARD_SECONDS)
    except FileNotFoundError as error:
        raise AssertionError("signoff is not installed") from error
    except HungError as error:
        raise AssertionError(f"{error}, far beyond any healthy run (the guard is not a run-time limit), "
                             "so it is taken as hung") from error
    output = log_path.read_text(errors="replace")
    assert returncode == 0, f"signoff sim exited with {returncode}: {output[-2000:]}"

    values = SAMPLED_OUT / "spec" / "values.csv"
    assert values.is_file(), f"signoff sim wrote no {values}"
    samples = {row: {} for row in SAMPLED_ROWS}
    with open(values, newline="") as table:
        for entry in csv.DictReader(table):
            if entry.get("row") not in SAMPLED_ROWS:
                continue
            where = entry.get("where", "").split()
            try:
                assert len(where) == 3 and where[:2] == ["tt", "sample"]
                samples[entry["row"]][int(where[2])] = float(entry["value"])
            except (AssertionError, TypeError, ValueError) as error:
                raise AssertionError(f"{values}: row {entry} cannot be read") from error
    for row, values_of_row in samples.items():
        assert sorted(values_of_row) == list(range(1, SAMPLES + 1)), f"{row} lacks samples: {sorted(values_of_row)}"
    return {row: np.array([values_of_row[index] for index in range(1, SAMPLES + 1)])
            for row, values_of_row in samples.items()}


@pytest.mark.parametrize("row", list(SAMPLED_ROWS) + ["gain_sigma"])
def test_predicted_sigma_against_30_samples(predicted, row, capsys):
    sampled = pool.call("mismatch charge samples", signoff_samples).result()
    if row == "gain_sigma":
        peaks = sampled["peak_mc"]
        sigma, figure = float(np.std(peaks, ddof=1) / np.mean(peaks)), predicted["gain_sigma"]["sigma"]
    else:
        sigma, figure = float(np.std(sampled[row], ddof=1)), predicted[SAMPLED_ROWS[row]]["sigma"]
    low, high = sampling_band(SAMPLES)
    met = within_band(figure, sigma, SAMPLES)
    summary = (f"predicted sigma {figure:.4g}, {SAMPLES} samples {sigma:.4g} on the schematic, "
               f"{sigma / figure:.2f} of it (99 % band {low:.2f} to {high:.2f})")
    say(capsys, f"{row} at tt: {summary}: {verdict(pending(), f'mismatch_{row}', 'schematic', met, summary)}")
