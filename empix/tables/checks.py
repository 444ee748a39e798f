"""Table checks"""

import math

import numpy as np

from empix.tables.lookup import BOLTZMANN

CHARGE = 1.602176634e-19
KELVIN = 273.15


class CheckError(Exception):
    pass


def _figures(values, label):
    """Finite numbers of a non-empty list, as an array."""
    try:
        array = np.asarray(values, dtype=float).reshape(-1)
    except (TypeError, ValueError) as error:
        raise CheckError(f"{label} are not numbers: {error}") from None
    if array.size == 0:
        raise CheckError(f"no {label} to judge")
    if not np.all(np.isfinite(array)):
        raise CheckError(f"{label} hold a value that is not finite")
    return array


def _limit(limit):
    if not (isinstance(limit, (int, float)) and math.isfinite(limit) and limit > 0):
        raise CheckError(f"limit {limit} is not a positive number")
    return limit


def _pairs(numerators, denominators, labels):
    """Two sets of figures of equal size, the second free of zeros."""
    numerators = _figures(numerators, labels[0])
    denominators = _figures(denominators, labels[1])
    if numerators.size != denominators.size:
        raise CheckError(f"{numerators.size} {labels[0]} against {denominators.size} {labels[1]}")
    if np.any(denominators == 0):
        raise CheckError(f"a {labels[1][:-1]} is zero")
    return numerators, denominators


def relative_errors(values, references):
    """|value / reference - 1| of each pair."""
    values, references = _pairs(values, references, ("values", "references"))
    return np.abs(values / references - 1)


def worst_error(values, references, points):
    """The largest relative error and the point where it occurs."""
    errors = relative_errors(values, references)
    points = list(points)
    if len(points) != errors.size:
        raise CheckError(f"{len(points)} points for {errors.size} values")
    index = int(np.argmax(errors))
    return float(errors[index]), points[index]


def within(error, limit):
    """True when an error is at most its limit."""
    error = float(_figures([error], "error")[0])
    return error <= _limit(limit)


def saturated(vds, vdsat, margin):
    """True where V_DS lies more than a margin above V_DSAT."""
    vds = _figures(vds, "V_DS")
    vdsat = _figures(vdsat, "V_DSAT")
    if vds.size != vdsat.size:
        raise CheckError(f"{vds.size} V_DS against {vdsat.size} V_DSAT")
    return vds > vdsat + margin


def value_range(values):
    """Least and greatest of a set of figures."""
    values = _figures(values, "figures")
    return float(values.min()), float(values.max())


def in_range(values, low, high):
    """True when every figure lies between low and high, both included."""
    if not low < high:
        raise CheckError(f"range {low} to {high} is empty")
    least, greatest = value_range(values)
    return low <= least and greatest <= high


def thermal_voltage(temp_c):
    kelvin = temp_c + KELVIN
    if not (math.isfinite(kelvin) and kelvin > 0):
        raise CheckError(f"temperature {temp_c} C is not above absolute zero")
    return BOLTZMANN * kelvin / CHARGE


def peak_bounds(temp_c, steepest=1.1, shallowest=1.7):
    """Lowest and highest weak-inversion peak of gm/ID, 1/(n U_T) for n between the factors."""
    thermal = thermal_voltage(temp_c)
    return 1 / (shallowest * thermal), 1 / (steepest * thermal)


def gm_id_peak(vgs, gm_id):
    """V_GS and value of the highest gm/ID, and whether it sits at an end of the V_GS range.

    A peak at an end may lie beyond the range, so it cannot stand for the curve's peak.
    """
    vgs = _figures(vgs, "V_GS")
    gm_id = _figures(gm_id, "gm/ID figures")
    if vgs.size != gm_id.size:
        raise CheckError(f"{vgs.size} V_GS against {gm_id.size} gm/ID figures")
    if vgs.size < 3 or not np.all(np.diff(vgs) > 0):
        raise CheckError("V_GS must rise over at least three points")
    index = int(np.argmax(gm_id))
    return float(vgs[index]), float(gm_id[index]), index in (0, vgs.size - 1)


def falls_with_temperature(peaks):
    """True when the figure falls strictly from each temperature to the next warmer one."""
    if len(peaks) < 2:
        raise CheckError("a trend needs figures at two temperatures at least")
    temps = _figures(list(peaks), "temperatures")
    values = _figures(list(peaks.values()), "figures")
    order = np.argsort(temps)
    return bool(np.all(np.diff(values[order]) < 0))


def conduction(table, vgs, vds):
    """Stored drain current and V_T at |V_GS| and |V_DS|, by length and V_SB.

    The stored current is signed, as the current into the drain, so it is read here without
    the lookup's polarity.
    """
    columns = []
    for name, value in (("VGS", vgs), ("VDS", vds)):
        axis = table.axes[name]
        index = int(np.argmin(np.abs(axis - value)))
        if abs(axis[index] - value) > 1e-6:
            raise CheckError(f"{table.path}: {name} = {value:g} is not a table point")
        columns.append(index)
    place = (slice(None), slice(None), columns[1], columns[0])
    return table.values["ID"][place], table.values["VT"][place]


def polarity_problems(label, polarity, currents, thresholds, lowest=0.1, highest=1.2):
    """What is wrong with a table's sign of drain current and magnitude of V_T in conduction."""
    if polarity not in (1, -1):
        raise CheckError(f"polarity {polarity} is neither 1 nor -1")
    currents = _figures(currents, f"{label} drain currents")
    thresholds = _figures(thresholds, f"{label} thresholds")
    problems = []
    wrong = int(np.sum(polarity * currents <= 0))
    if wrong:
        problems.append(f"{label}: {wrong} of {currents.size} drain currents in conduction have the "
                        f"wrong sign for a{'n n' if polarity > 0 else ' p'} device")
    magnitude = np.abs(thresholds)
    if magnitude.min() < lowest or magnitude.max() > highest:
        problems.append(f"{label}: |V_T| runs from {magnitude.min():.3f} to {magnitude.max():.3f} V, "
                        f"outside {lowest:g} to {highest:g} V")
    return problems


def least_ratio(numerators, denominators):
    """The least ratio of two sets of figures, pair by pair, and its index."""
    numerators, denominators = _pairs(numerators, denominators, ("numerators", "denominators"))
    ratio = numerators / denominators
    index = int(np.argmin(ratio))
    return float(ratio[index]), index


def strength_problems(label, n_currents, p_currents, least=1.5):
    """What is wrong with an n device's I_D/W against the p device's, length by length.

    Currents are signed by the polarity each table should have, so a table of the other
    polarity reads as negative.
    """
    p_currents = _figures(p_currents, f"{label} p currents")
    if np.any(p_currents <= 0):
        return [f"{label}: the p device conducts no current of its own polarity"]
    ratio, index = least_ratio(n_currents, p_currents)
    if ratio < least:
        return [f"{label}: the n device's I_D/W is only {ratio:.2f} times the p device's "
                f"(length {index}), at least {least:g} expected"]
    return []


def pair_figures(n_table, p_table, vgs=1.2, vds=1.2):
    """Conduction figures of an n and a p table of one flavour, signed by the polarity each should have.

    The polarities come from the pair's roles, not from the tables' own settings, so that a table
    filed under the wrong device is caught.
    """
    if not np.array_equal(n_table.axes["L"], p_table.axes["L"]):
        raise CheckError(f"{n_table.path} and {p_table.path} hold different lengths")
    figures = {}
    for role, table, polarity in (("n", n_table, 1), ("p", p_table, -1)):
        currents, thresholds = conduction(table, vgs, vds)
        figures[role] = {"currents": currents, "thresholds": thresholds,
                         "per_width": polarity * currents[:, 0] / table.width}
    return figures


def pair_problems(label, figures, lowest=0.1, highest=1.2, least=1.5):
    """What is wrong with the polarity, thresholds and strength of an n and a p table."""
    problems = []
    for role, polarity in (("n", 1), ("p", -1)):
        found = figures[role]
        problems += polarity_problems(f"{label} {role}", polarity, found["currents"], found["thresholds"],
                                      lowest, highest)
    return problems + strength_problems(label, figures["n"]["per_width"], figures["p"]["per_width"], least)
