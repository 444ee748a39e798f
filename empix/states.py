"""DC states of the channel"""

import math
from dataclasses import dataclass, field

from empix.study import StudyError

# Nodes that a start holds, in the order of the study deck, and the reference models
NODES = ("csa_out", "out", "rc", "fbg", "vbp", "iref_csa", "iref_sh", "iref_fb", "in")
MODELS = ("ideal", "strip")
SIDES = ("low", "high")
STARTS = ("free",) + tuple(f"{node}_{side}" for node in NODES for side in SIDES) + ("all_low", "all_high")
LEVELS = ("in_v", "csa_out_v", "out_v", "rc_v", "fbg_v", "vbp_v", "iref_csa_v", "iref_sh_v", "iref_fb_v")
QUANTITIES = ("supply_ua",) + LEVELS
CHECKS = ("held_mv", "drift_mv", "drift_pct")

# Two operating points are one state when every level agrees within 10 mV and the supply
# current within 1 % or 10 nA. Distinct states of a channel differ by tenths of a volt.
SAME_VOLTS = 0.010
SAME_SHARE = 0.01
SAME_CURRENT_UA = 0.010

# A state conducts as designed when every core output sits away from both rails and the supply
# current lies in its window. Every branch mirrors the bench's references (14.30 uA to 14.90 uA
# over fourteen corners), and a core that is off or starved takes at least the shaper's 2 uA
# out of it. The window is the start-up bench's row startup_supply_op.
CORES = ("csa_out_v", "out_v", "rc_v")
RAIL_CLEARANCE = 0.2
SUPPLY_UA = (13.5, 15.5)

# A hold took when its node sat within 5 mV of the level at 1 S
HELD_MV = 5.0

# A start has settled when no level moved by more than 1 mV, and the supply current by no more
# than 0.5 %, over the last 1 ms of its release
DRIFT_MV = 1.0
DRIFT_PCT = 0.5


def figure_names():
    """Every figure that the study deck prints."""
    names = []
    for model in MODELS:
        for start in STARTS:
            names += [f"{quantity}_{model}_{start}" for quantity in QUANTITIES]
            if start != "free":
                names += [f"{check}_{model}_{start}" for check in CHECKS]
    return tuple(names)


@dataclass
class State:
    """One operating point and the starts that ended in it."""
    values: dict
    starts: list = field(default_factory=list)

    def reached_with(self, model):
        return any(start_model == model for start_model, _ in self.starts)

    @property
    def reachable(self):
        return self.reached_with("strip")


def read_points(figures):
    """Operating points by reference model and start, with each start's hold and drift."""
    points, checks = {}, {}
    for model in MODELS:
        for start in STARTS:
            try:
                values = {quantity: figures[f"{quantity}_{model}_{start}"] for quantity in QUANTITIES}
                if start != "free":
                    checks[(model, start)] = {check: figures[f"{check}_{model}_{start}"] for check in CHECKS}
            except KeyError as error:
                raise StudyError(f"dc states: figure {error.args[0]} is missing") from None
            for name, value in values.items():
                if not math.isfinite(value):
                    raise StudyError(f"dc states: {name} of {model} {start} is not a number")
            points[(model, start)] = values
    return points, checks


def same(a, b):
    """True when two operating points are one state."""
    if any(abs(a[level] - b[level]) > SAME_VOLTS for level in LEVELS):
        return False
    allowed = max(SAME_SHARE * min(abs(a["supply_ua"]), abs(b["supply_ua"])), SAME_CURRENT_UA)
    return abs(a["supply_ua"] - b["supply_ua"]) <= allowed


def distinct(points):
    """States in the order first reached, each with the starts that ended in it."""
    states = []
    for key, values in points.items():
        match = next((state for state in states if same(state.values, values)), None)
        if match is None:
            states.append(State(dict(values), [key]))
        else:
            match.starts.append(key)
    return states


def conducting(values, vdd):
    """True when the supply current lies in its window and every core output sits at least the
    clearance from both rails."""
    low, high = SUPPLY_UA
    return (low <= values["supply_ua"] <= high
            and all(RAIL_CLEARANCE <= values[core] <= vdd - RAIL_CLEARANCE for core in CORES))


def problems(points, checks, vdd):
    """Reasons why the channel does not have one conducting state with the strip's references."""
    found = []
    loose = [f"{model} {start} ({values['held_mv']:.3g} mV)" for (model, start), values in checks.items()
             if not values["held_mv"] <= HELD_MV]
    if loose:
        found.append("holds that did not take: " + ", ".join(loose))
    moving = [f"{model} {start} ({values['drift_mv']:.3g} mV, {values['drift_pct']:.3g} %)"
              for (model, start), values in checks.items()
              if not (values["drift_mv"] <= DRIFT_MV and values["drift_pct"] <= DRIFT_PCT)]
    if moving:
        found.append("starts still moving at the end of their release: " + ", ".join(moving))

    states = distinct(points)
    reachable = [state for state in states if state.reachable]
    if len(reachable) != 1:
        found.append(f"{len(reachable)} states are reachable with the strip's references")
    for state in reachable:
        if not conducting(state.values, vdd):
            found.append(f"a reachable state draws no designed current ({describe(state)})")
    return found


def describe(state):
    levels = ", ".join(f"{level[:-2]} {state.values[level]:.3f} V" for level in LEVELS)
    return f"{state.values['supply_ua']:.4g} uA, {levels}"
