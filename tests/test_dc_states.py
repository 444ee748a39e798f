"""DC-state study"""

import shutil
import subprocess
import threading

import pytest

from empix.judge import verdict
from empix.kit import load_kit
from empix.states import (DRIFT_MV, DRIFT_PCT, HELD_MV, LEVELS, MODELS, RAIL_CLEARANCE, SAME_CURRENT_UA,
                          SAME_SHARE, SAME_VOLTS, STARTS, SUPPLY_UA, conducting, describe, distinct, figure_names,
                          problems, read_points, same)
from empix.study import STUDY_FOLDER, StudyError, run_study
from study_pool import CASES, CORNERS, KIT_NAME, NETLISTS, ROOT, STUDY_CORNERS, Run, pending, pool, say

DECK = "dc_states.sp"

# The sign-off corners, and slow and cold and fast and hot, both on the low supply
STATE_CORNERS = tuple(CORNERS) + ("ss_cold_low", "ff_hot")

# Planted netlists that must fail, each at a corner, with the reason it must give
PLANTED = {
    ("vbp_latch", "tt"): "states are reachable",
    ("vbp_latch", "ss_cold_low"): "states are reachable",
    ("vbp_held", "tt"): "draws no designed current",
}


# Two corners of one planted netlist share its copy
PATCHING = threading.Lock()


def states_run(corner):
    return Run(DECK, "schematic", corner, expected=figure_names(), weight=4)


def plan(netlist):
    # The DC states are the devices' own, which extraction leaves as they are, so the
    # schematic alone is searched
    return [states_run(corner) for corner in STATE_CORNERS] if netlist == "schematic" else []


def judge(figures, vdd):
    points, held = read_points(figures)
    return distinct(points), problems(points, held, vdd)


@pytest.mark.parametrize("netlist", ["schematic"])
def test_dc_states(netlist, request, capsys):
    pool.prepare(request.session)

    # Search every corner and list each state found
    found = {}
    for corner in STATE_CORNERS:
        states, reasons = judge(pool.result(states_run(corner)), STUDY_CORNERS[corner].vdd)
        for state in states:
            kind = "reachable" if state.reachable else "only with ideal sinks"
            say(capsys, f"dc_states {corner}: {kind}, {len(state.starts)} starts: {describe(state)}")
        found[corner] = reasons

    met = not any(found.values())
    failing = "; ".join(f"{corner}: {', '.join(reasons)}" for corner, reasons in found.items() if reasons)
    summary = (f"one conducting state at each of {len(STATE_CORNERS)} corners"
               if met else failing)
    say(capsys, f"dc_states {netlist}: {summary}: {verdict(pending(), 'dc_states', netlist, met, summary)}")


# Planted netlists

def planted_netlist(name):
    """A copy of the channel's netlist with a deliberate test bug applied."""
    folder = STUDY_FOLDER / "planted" / name
    target = folder / "cells" / KIT_NAME
    with PATCHING:
        if (target / "channel.spice").is_file():
            return target / "channel.spice"
        if folder.exists():
            shutil.rmtree(folder)
        target.mkdir(parents=True)
        patch = ROOT / "tests" / "faults" / f"{name}.patch"
        shutil.copy(NETLISTS["schematic"], target / "channel.spice")
        result = subprocess.run(["patch", "-s", "-p1", "-d", str(folder), "-i", str(patch)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            (target / "channel.spice").unlink()
            raise StudyError(f"{patch} does not apply: {result.stdout}{result.stderr}")
        return target / "channel.spice"


def planted_figures(name, corner):
    folder = STUDY_FOLDER / DECK.split(".")[0] / f"planted-{name}-{corner}"
    return run_study(CASES / DECK, planted_netlist(name), load_kit(KIT_NAME), STUDY_CORNERS[corner],
                     expected=figure_names(), folder=folder)


@pytest.mark.parametrize("name, corner", sorted(PLANTED))
def test_planted_state_fails(name, corner, capsys):
    figures = pool.call(("planted", name, corner), lambda: planted_figures(name, corner)).result()
    states, reasons = judge(figures, STUDY_CORNERS[corner].vdd)
    for state in states:
        say(capsys, f"dc_states planted {name} {corner}: {len(state.starts)} starts: {describe(state)}")
    say(capsys, f"dc_states planted {name} {corner}: {'; '.join(reasons) or 'no reason given'}")
    assert any(PLANTED[(name, corner)] in reason for reason in reasons), \
        f"the study passes the planted {name} at {corner}"


# Limits of the study

RUNNING = {"supply_ua": 14.6, "in_v": 0.509, "csa_out_v": 0.461, "out_v": 0.509, "rc_v": 0.509,
           "fbg_v": 0.828, "vbp_v": 0.386, "iref_csa_v": 0.602, "iref_sh_v": 0.630, "iref_fb_v": 0.904}


def figures_of(points, held=0.1, drift_mv=0.001, drift_pct=0.0001):
    """Study figures from points by model and start, every start held and settled as given."""
    figures = {}
    for model in MODELS:
        for start in STARTS:
            values = points.get((model, start), RUNNING)
            figures.update({f"{name}_{model}_{start}": value for name, value in values.items()})
            if start != "free":
                figures.update({f"held_mv_{model}_{start}": held, f"drift_mv_{model}_{start}": drift_mv,
                                f"drift_pct_{model}_{start}": drift_pct})
    return figures


@pytest.mark.parametrize("step, one", [(SAME_VOLTS * 0.99, True), (SAME_VOLTS * 1.01, False)])
def test_level_just_inside_and_past_the_state_tolerance(step, one):
    print(f"moving every level by {step * 1e3:.2f} mV")
    for level in LEVELS:
        moved = dict(RUNNING, **{level: RUNNING[level] + step})
        assert same(RUNNING, moved) is one
        assert same(moved, RUNNING) is one


@pytest.mark.parametrize("share, one", [(SAME_SHARE * 0.99, True), (SAME_SHARE * 1.01, False)])
def test_supply_just_inside_and_past_the_state_tolerance(share, one):
    moved = dict(RUNNING, supply_ua=RUNNING["supply_ua"] * (1 + share))
    print(f"supply {RUNNING['supply_ua']} uA against {moved['supply_ua']:.4f} uA")
    assert same(RUNNING, moved) is one
    assert same(moved, RUNNING) is one


@pytest.mark.parametrize("current, one", [(SAME_CURRENT_UA * 0.99, True), (SAME_CURRENT_UA * 1.01, False)])
def test_dead_supply_compared_in_nanoamperes(current, one):
    dead = dict(RUNNING, supply_ua=0.005)
    other = dict(dead, supply_ua=0.005 + current)
    assert same(dead, other) is one
    assert same(other, dead) is one


@pytest.mark.parametrize("level, runs", [(RAIL_CLEARANCE, True), (RAIL_CLEARANCE - 0.001, False),
                                         (1.2 - RAIL_CLEARANCE, True), (1.2 - RAIL_CLEARANCE + 0.001, False)])
def test_conducting_window(level, runs):
    print(f"core outputs at {level:.3f} V on a 1.2 V supply")
    for core in ("csa_out_v", "out_v", "rc_v"):
        assert conducting(dict(RUNNING, **{core: level}), 1.2) is runs


@pytest.mark.parametrize("supply, runs", [(SUPPLY_UA[0], True), (SUPPLY_UA[0] * 0.999, False),
                                          (SUPPLY_UA[1], True), (SUPPLY_UA[1] * 1.001, False)])
def test_supply_window(supply, runs):
    print(f"supply current {supply:.4f} uA")
    assert conducting(dict(RUNNING, supply_ua=supply), 1.2) is runs


@pytest.mark.parametrize("drift_mv, drift_pct, settled", [
    (DRIFT_MV * 0.99, 0.0001, True), (DRIFT_MV * 1.01, 0.0001, False),
    (0.001, DRIFT_PCT * 0.99, True), (0.001, DRIFT_PCT * 1.01, False),
])
def test_start_still_moving_fails(drift_mv, drift_pct, settled):
    _, reasons = judge(figures_of({}, drift_mv=drift_mv, drift_pct=drift_pct), 1.2)
    print(f"drift {drift_mv} mV and {drift_pct} %: {reasons}")
    assert (reasons == []) is settled


def test_one_running_state_passes():
    states, reasons = judge(figures_of({}), 1.2)
    assert len(states) == 1 and reasons == []


@pytest.mark.parametrize("model, reachable", [("strip", True), ("ideal", False)])
def test_second_state_fails_only_when_the_strip_reaches_it(model, reachable):
    dead = dict(RUNNING, supply_ua=0.005, csa_out_v=0.02, out_v=0.03, rc_v=0.02, in_v=0.01)
    states, reasons = judge(figures_of({(model, "vbp_high"): dead}), 1.2)
    print(f"dead state from {model} vbp_high: {reasons}")
    assert len(states) == 2
    assert bool(reasons) is reachable
    if not reachable:
        assert not next(state for state in states if state.values["supply_ua"] < 1).reachable


@pytest.mark.parametrize("first", ["running", "dead"])
def test_two_states_fail_in_either_order(first):
    dead = dict(RUNNING, supply_ua=0.005, csa_out_v=0.02, out_v=0.03, rc_v=0.02, in_v=0.01)
    points = {("strip", "free"): dead} if first == "dead" else {("strip", "all_high"): dead}
    states, reasons = judge(figures_of(points), 1.2)
    assert "2 states are reachable with the strip's references" in reasons


def test_hold_that_did_not_take_fails():
    _, reasons = judge(figures_of({}, held=HELD_MV * 1.01), 1.2)
    assert any("holds that did not take" in reason for reason in reasons)
    _, reasons = judge(figures_of({}, held=HELD_MV * 0.99), 1.2)
    assert reasons == []


def test_missing_or_garbled_figure_fails():
    figures = figures_of({})
    del figures["supply_ua_strip_all_low"]
    with pytest.raises(StudyError, match="supply_ua_strip_all_low is missing"):
        read_points(figures)
    figures = figures_of({})
    figures["out_v_ideal_free"] = float("nan")
    with pytest.raises(StudyError, match="not a number"):
        read_points(figures)
    figures = figures_of({})
    figures["held_mv_ideal_rc_low"] = float("nan")
    _, reasons = judge(figures, 1.2)
    assert any("holds that did not take" in reason for reason in reasons)
    figures = figures_of({})
    figures["drift_mv_strip_in_high"] = float("nan")
    _, reasons = judge(figures, 1.2)
    assert any("still moving" in reason for reason in reasons)
    figures = figures_of({})
    del figures["drift_pct_ideal_vbp_low"]
    with pytest.raises(StudyError, match="drift_pct_ideal_vbp_low is missing"):
        read_points(figures)
