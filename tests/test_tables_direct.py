"""Tables against direct simulations of one device"""

import numpy as np
import pytest

from empix.judge import verdict
from empix.tables.checks import relative_errors, saturated, within, worst_error
from empix.tables.direct import SMALL_SIGNAL, noise_densities, operating_points, small_signal
from empix.tables.lookup import load_table
from study_pool import pending, say

PROCESS = "tt"
TEMP = 27
DEVICES = [("sky130", "nfet_01v8"), ("sky130", "pfet_01v8"), ("sky130", "nfet_01v8_lvt"),
           ("sky130", "pfet_01v8_lvt"), ("sg13g2", "sg13_lv_nmos"), ("sg13g2", "sg13_lv_pmos")]

# Random points
SEED = 20261223
POINT_COUNT = 20
DRAW_LIMIT = 2000
LOWEST_VGS = 0.2
SATURATION_MARGIN = 0.05
# Points that missed in earlier draws stay in, beside each new draw
KEPT_POINTS = {
    "nfet_01v8": [dict(L=2.5, VGS=0.2182, VDS=1.2115, VSB=0.3271)],
    "pfet_01v8": [dict(L=0.25, VGS=0.2271, VDS=0.853, VSB=0.1179)],
}
OP_LIMITS = {"ID": 0.01, "GM": 0.01, "GDS": 0.03, "CGG": 0.03, "CGS": 0.03, "CGD": 0.03, "CDD": 0.03,
             "CDG": 0.03, "CDS": 0.03, "CSG": 0.03, "CSD": 0.03, "CSS": 0.03}
# Judge the drain and source rows of the capacitance matrix against C_gg, because C_sd is a few aF
# in saturation and changes sign near V_DS = 0
AGAINST_CGG = ("CDG", "CDS", "CSG", "CSD", "CSS")

# Small-signal and noise points, on the table's grid so that no interpolation enters
GRID_POINT = dict(L=0.5, VGS=0.8, VDS=0.9, VSB=0.2)
AC_DEVICES = [("sky130", "nfet_01v8_lvt"), ("sky130", "pfet_01v8_lvt"),
              ("sg13g2", "sg13_lv_nmos"), ("sg13g2", "sg13_lv_pmos")]
AC_FREQUENCY = 1e6
AC_LIMIT = 0.03
NOISE_POINT = dict(L=0.5, VGS=0.8, VDS=0.9, VSB=0.0)
NOISE_DEVICES = [("sky130", "nfet_01v8_lvt"), ("sg13g2", "sg13_lv_nmos")]
NOISE_FREQUENCIES = (1.0, 1e7)
NOISE_LIMIT = 0.02


def ids(pair):
    return f"{pair[0]}-{pair[1]}"


def where(point):
    return ", ".join(f"{name}={point[name]:g}" for name in ("L", "VGS", "VDS", "VSB"))


def lookup(table, quantity, point):
    return float(table.quantity(quantity, point["L"], point["VDS"], point["VSB"], point["VGS"]))


def errors(quantity, looked, references, cgg):
    """Relative errors of a quantity, or errors over C_gg for the drain and source rows."""
    looked, references, cgg = (np.asarray(values, dtype=float) for values in (looked, references, cgg))
    if quantity in AGAINST_CGG:
        return np.abs(looked - references) / cgg
    return relative_errors(looked, references)


def worst(quantity, looked, direct, points):
    """The worst error of a quantity against direct runs, its point and what it is taken against."""
    found = errors(quantity, looked, [values[quantity] for values in direct], [values["CGG"] for values in direct])
    index = int(np.argmax(found))
    return float(found[index]), points[index], " of C_gg" if quantity in AGAINST_CGG else ""


def random_points(table, seed):
    """Points drawn uniformly in the table's ranges, kept where the table's V_DSAT leaves saturation margin."""
    rng = np.random.default_rng(seed)
    lengths = table.axes["L"]
    vgs, vds, vsb = (table.axes[name] for name in ("VGS", "VDS", "VSB"))
    kept = []
    for _ in range(DRAW_LIMIT):
        # Round to 0.1 mV, so that the deck and the lookup read the same voltages
        point = {"L": float(rng.choice(lengths)),
                 "VGS": round(rng.uniform(max(LOWEST_VGS, vgs[0]), vgs[-1]), 4),
                 "VDS": round(rng.uniform(vds[0], vds[-1]), 4),
                 "VSB": round(rng.uniform(vsb[0], vsb[-1]), 4)}
        if saturated([point["VDS"]], [lookup(table, "VDSAT", point)], SATURATION_MARGIN)[0]:
            kept.append(point)
        if len(kept) == POINT_COUNT:
            return kept
    raise AssertionError(f"{table}: only {len(kept)} of {DRAW_LIMIT} draws are in saturation, "
                         f"{POINT_COUNT} needed")


def judge(capsys, what, study, key, misses, clean="every quantity within its limit"):
    """Print the misses of one comparison and its verdict against the pending list."""
    summary = "; ".join(misses) or clean
    say(capsys, f"{what}: {summary}: {verdict(pending(), study, key, not misses, summary)}")


def op_misses(table, direct, points, what, capsys):
    """Quantities whose worst error over the points exceeds its limit, each printed as it is taken."""
    misses = []
    for quantity, limit in OP_LIMITS.items():
        looked = [lookup(table, quantity, point) for point in points]
        error, point, scale = worst(quantity, looked, direct, points)
        say(capsys, f"{what}: worst {quantity} error {error * 100:.3f} %{scale} at {where(point)} "
                    f"(at most {limit * 100:g} %)")
        if not within(error, limit):
            misses.append(f"{quantity} {error * 100:.2f} % at {where(point)} (at most {limit * 100:g} %)")
    return misses


@pytest.mark.parametrize("pair", DEVICES, ids=ids)
def test_lookup_against_direct_op(pair, capsys):
    kit, device = pair
    table = load_table(kit, device, PROCESS, TEMP)
    points = random_points(table, [SEED, DEVICES.index(pair)]) + KEPT_POINTS.get(device, [])
    say(capsys, f"{kit} {device}: {POINT_COUNT} random points with V_DS above the table's V_DSAT "
                f"+ {SATURATION_MARGIN * 1e3:.0f} mV and {len(points) - POINT_COUNT} kept from earlier draws, "
                "one direct .op run")
    direct = operating_points(kit, device, PROCESS, TEMP, points, label="random")

    misses = op_misses(table, direct, points, f"{kit} {device}", capsys)
    judge(capsys, f"{kit} {device} op", "tables_op", f"{kit}_{device}", misses)


@pytest.mark.parametrize("pair", AC_DEVICES, ids=ids)
def test_formulas_against_an_ac_run(pair, capsys):
    kit, device = pair
    table = load_table(kit, device, PROCESS, TEMP)
    measured = small_signal(kit, device, PROCESS, TEMP, GRID_POINT, AC_FREQUENCY)
    say(capsys, f"{kit} {device}: .ac at {AC_FREQUENCY:g} Hz at {where(GRID_POINT)}, "
                "gate, drain and source driven in turn")

    misses = []
    for quantity in SMALL_SIGNAL:
        looked = lookup(table, quantity, GRID_POINT)
        error = float(errors(quantity, [looked], [measured[quantity]], [measured["CGG"]])[0])
        scale = " of C_gg" if quantity in AGAINST_CGG else ""
        say(capsys, f"{kit} {device}: {quantity} table {looked:.5g}, .ac {measured[quantity]:.5g}, "
                    f"{error * 100:.3f} %{scale} apart (at most {AC_LIMIT * 100:g} %)")
        if not within(error, AC_LIMIT):
            misses.append(f"{quantity} {error * 100:.2f} % ({looked:.4g} against {measured[quantity]:.4g})")

    judge(capsys, f"{kit} {device} ac", "tables_ac", f"{kit}_{device}", misses)


@pytest.mark.parametrize("pair", NOISE_DEVICES, ids=ids)
def test_noise_against_a_direct_noise_run(pair, capsys):
    kit, device = pair
    table = load_table(kit, device, PROCESS, TEMP)
    for name, axis in (("L", "L"), ("VGS", "NOISE_VGS"), ("VDS", "NOISE_VDS"), ("VSB", "VSB")):
        assert np.any(np.isclose(table.axes[axis], NOISE_POINT[name])), f"{name} is off the noise grid"
    measured = noise_densities(kit, device, PROCESS, TEMP, NOISE_POINT, NOISE_FREQUENCIES)
    white, flicker, slope = (lookup(table, quantity, NOISE_POINT) for quantity in ("STH", "SFL", "EF"))
    say(capsys, f"{kit} {device}: .noise at {where(NOISE_POINT)}, a noise grid point; table STH {white:.4g} A^2/Hz, "
                f"SFL {flicker:.4g} A^2/Hz at 1 Hz, EF {slope:.3f}")

    misses = []
    for frequency in NOISE_FREQUENCIES:
        expected = white + flicker / frequency ** slope
        error, _ = worst_error([expected], [measured[frequency]], [frequency])
        say(capsys, f"{kit} {device}: at {frequency:g} Hz table {expected:.5g}, .noise {measured[frequency]:.5g} A^2/Hz, "
                    f"{error * 100:.3f} % apart (at most {NOISE_LIMIT * 100:g} %)")
        if not within(error, NOISE_LIMIT):
            misses.append(f"{error * 100:.2f} % at {frequency:g} Hz")

    judge(capsys, f"{kit} {device} noise", "tables_noise", f"{kit}_{device}", misses,
          "both frequencies within the limit")
