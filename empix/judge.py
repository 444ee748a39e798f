"""Study judging"""

import math
from pathlib import Path

from empix.study import StudyError

ELECTRON = 1.602177e-19
STUDY_PREFIX = "empix:study:"


def within(value, low=None, high=None):
    """True when a figure meets its limits, both ends included."""
    if not math.isfinite(value):
        raise StudyError(f"figure {value} is not a number")
    if low is not None and value < low:
        return False
    if high is not None and value > high:
        return False
    return True


def margin(value, low=None, high=None):
    """Distance inside the nearer limit, negative outside."""
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    if not distances:
        raise StudyError("a limit needs a low or a high end")
    return min(distances)


def worst(figures, low=None, high=None):
    """Key and value of the figure nearest to or furthest past its limits."""
    if not figures:
        raise StudyError("no figures to judge")
    return min(figures.items(), key=lambda item: margin(item[1], low, high))


def largest_magnitude(values):
    """The value furthest from zero, keeping its sign."""
    values = list(values)
    if not values:
        raise StudyError("no figures to judge")
    return max(values, key=abs)


def relative_error(value, reference):
    if reference == 0:
        raise StudyError("reference figure is zero")
    return abs(value / reference - 1)


def undershoot_share(peak, low):
    """Largest excursion below baseline as a share of the peak."""
    if peak <= 0:
        raise StudyError(f"peak {peak} is not above the baseline")
    return max(0.0, -low) / peak


def read_columns(path, count, columns, kind):
    """Line numbers and finite values of each line of an ngspice wrdata file, strictly."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{kind} {path} is missing")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = tuple(float(word) for word in words)
        except ValueError:
            values = ()
        if len(values) != count:
            raise StudyError(f"{path} line {number} is not {columns}: '{line.strip()}'")
        if not all(math.isfinite(value) for value in values):
            raise StudyError(f"{path} line {number} holds a value that is not finite")
        rows.append((number, values))
    return rows


def read_waveform(path):
    """Time and value columns as written by ngspice wrdata."""
    rows = []
    for number, (time, value) in read_columns(path, 2, "two numbers", "waveform"):
        if rows and time < rows[-1][0]:
            raise StudyError(f"{path} line {number}: time runs backwards")
        rows.append((time, value))
    if len(rows) < 2:
        raise StudyError(f"waveform {path} holds no data")
    return rows


def peak_and_low(rows):
    """Highest point, and the lowest point after it."""
    peak_index = max(range(len(rows)), key=lambda index: rows[index][1])
    tail = rows[peak_index:]
    low = min(tail, key=lambda row: row[1])
    return rows[peak_index], low


def vertex(rows, index):
    """Turning point of the parabola through a sample and its two neighbours, at any spacing."""
    if not 0 < index < len(rows) - 1:
        raise StudyError(f"sample {index} of {len(rows)} has no neighbour on each side")
    (time_a, value_a), (time_b, value_b), (time_c, value_c) = rows[index - 1:index + 2]
    if not time_a < time_b < time_c:
        raise StudyError(f"samples at {time_a}, {time_b} and {time_c} s do not advance in time")
    slope_ab = (value_b - value_a) / (time_b - time_a)
    slope_bc = (value_c - value_b) / (time_c - time_b)
    curvature = (slope_bc - slope_ab) / (time_c - time_a)
    if curvature == 0:
        return rows[index]
    time = (time_a + time_b) / 2 - slope_ab / (2 * curvature)
    return time, value_a + slope_ab * (time - time_a) + curvature * (time - time_a) * (time - time_b)


def value_at(rows, time):
    """Linear interpolation of a waveform."""
    if not rows[0][0] <= time <= rows[-1][0]:
        raise StudyError(f"time {time} lies outside the waveform")
    for (time_a, value_a), (time_b, value_b) in zip(rows, rows[1:]):
        if time_a <= time <= time_b:
            if time_b == time_a:
                return value_a
            return value_a + (value_b - value_a) * (time - time_a) / (time_b - time_a)
    raise StudyError(f"time {time} lies outside the waveform")


def decay_time(rows, start, stop):
    """Time constant of an exponential tail between two times."""
    first = value_at(rows, start)
    second = value_at(rows, stop)
    if first == 0 or second == 0 or (first > 0) != (second > 0) or abs(second) >= abs(first):
        raise StudyError(f"no decaying tail between {start} and {stop} s ({first}, {second})")
    return (stop - start) / math.log(first / second)


def read_pending(path):
    """Rows of a pending file by key."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"pending list {path} is missing")

    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        words = text.split(None, 1)
        if len(words) < 2:
            raise StudyError(f"{path} line {number}: row '{text}' has no reason")
        key, reason = words
        if key in rows:
            raise StudyError(f"{path} line {number}: {key} is listed twice")
        rows[key] = reason.strip()
    return rows


class VerdictError(AssertionError):
    """A miss that no pending row lists, or a pending row whose miss is gone."""


def listed_row(pending, study, netlist, prefix=STUDY_PREFIX):
    """The pending row that covers a study on a netlist, if any."""
    for key in (f"{prefix}{study}", f"{prefix}{study}:{netlist}"):
        if key in pending:
            return key
    return None


def verdict(pending, study, netlist, met, summary, prefix=STUDY_PREFIX):
    """Met, or a listed miss; anything else raises."""
    key = listed_row(pending, study, netlist, prefix)
    if met and key:
        raise VerdictError(f"{study} on the {netlist} now meets its limits ({summary}), "
                           f"so the row {key} must be removed from signoff/pending")
    if met:
        return "met"
    if key:
        return "listed miss"
    raise VerdictError(f"{study} on the {netlist} misses ({summary}) "
                       f"and no row {prefix}{study} is in signoff/pending")


def settling_time(rows, final, tolerance, until=None):
    """Time after which a waveform stays within a tolerance of its final value, or None."""
    if tolerance <= 0:
        raise StudyError(f"tolerance {tolerance} is not positive")
    if until is not None:
        rows = [row for row in rows if row[0] <= until]
    if len(rows) < 2:
        raise StudyError("waveform holds too few points to judge settling")
    if abs(rows[-1][1] - final) > tolerance:
        return None

    # Walk back to the last point outside the band
    index = len(rows) - 1
    while index > 0 and abs(rows[index - 1][1] - final) <= tolerance:
        index -= 1
    if index == 0:
        return rows[0][0]

    # Interpolate the entry into the band
    (time_a, value_a), (time_b, value_b) = rows[index - 1], rows[index]
    edge = final + math.copysign(tolerance, value_a - final)
    if value_b == value_a:
        return time_b
    return time_a + (time_b - time_a) * (edge - value_a) / (value_b - value_a)


def largest_passing(results):
    """Largest magnitude up to which every smaller one passes, or None."""
    if not results:
        raise StudyError("no results to judge")
    largest = None
    for magnitude in sorted(results, key=abs):
        if not results[magnitude]:
            break
        largest = magnitude
    return largest
