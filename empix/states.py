"""DC states of the channel"""

import math
from dataclasses import dataclass, field

from empix.study import StudyError

# Nodes that a start holds, in the order of the study deck, and the reference models
NODES = ("csa_out", "out", "rc", "fbg", "vbp", "iref_csa", "iref_sh", "iref_fb")
MODELS = ("ideal", "strip")
SIDES = ("low", "high")
STARTS = ("free",) + tuple(f"{node}_{side}" for node in NODES for side in SIDES) + ("all_low", "all_high")
LEVELS = ("in_v", "csa_out_v", "out_v", "rc_v", "fbg_v", "vbp_v", "iref_csa_v", "iref_sh_v", "iref_fb_v")
QUANTITIES = ("supply_ua",) + LEVELS

# Two operating points are one state when every level agrees within 10 mV and the supply
# current within 1 % or 10 nA. Distinct states of a channel differ by tenths of a volt.
SAME_VOLTS = 0.010
SAME_SHARE = 0.01
SAME_CURRENT_UA = 0.010

# A core conducts only while its output sits away from both rails
CORES = ("csa_out_v", "out_v", "rc_v")
RAIL_CLEARANCE = 0.2

# A hold took when its node sat within 5 mV of the level at 1 S
HELD_MV = 5.0


def figure_names():
    """Every figure that the study deck prints."""
    names = []
    for model in MODELS:
        for start in STARTS:
            names += [f"{quantity}_{model}_{start}" for quantity in QUANTITIES]
            if start != "free":
                names.append(f"held_mv_{model}_{start}")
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
    """Operating points by reference model and start, with each hold's offset."""
    points, held = {}, {}
    for model in MODELS:
        for start in STARTS:
            try:
                values = {quantity: figures[f"{quantity}_{model}_{start}"] for quantity in QUANTITIES}
                if start != "free":
                    held[(model, start)] = figures[f"held_mv_{model}_{start}"]
            except KeyError as error:
                raise StudyError(f"dc states: figure {error.args[0]} is missing") from None
            for name, value in values.items():
                if not math.isfinite(value):
                    raise StudyError(f"dc states: {name} of {model} {start} is not a number")
            points[(model, start)] = values
    return points, held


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
    """True when every core output sits at least the clearance from both rails."""
    return all(RAIL_CLEARANCE <= values[core] <= vdd - RAIL_CLEARANCE for core in CORES)


def problems(points, held, vdd):
    """Reasons why the channel does not have one conducting state with the strip's references."""
    found = []
    loose = [f"{model} {start} ({offset:.3g} mV)" for (model, start), offset in held.items()
             if not offset <= HELD_MV]
    if loose:
        found.append("holds that did not take: " + ", ".join(loose))

    states = distinct(points)
    reachable = [state for state in states if state.reachable]
    if len(reachable) != 1:
        found.append(f"{len(reachable)} states are reachable with the strip's references")
    for state in reachable:
        if not conducting(state.values, vdd):
            found.append("a reachable state has a core output within "
                         f"{RAIL_CLEARANCE} V of a rail ({describe(state)})")
    return found


def describe(state):
    levels = ", ".join(f"{level[:-2]} {state.values[level]:.3f} V" for level in LEVELS)
    return f"{state.values['supply_ua']:.4g} uA, {levels}"
