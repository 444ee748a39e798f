"""Shaper pole fit"""

import math
from dataclasses import dataclass

from empix.judge import read_columns
from empix.study import StudyError

MIN_POINTS = 6


@dataclass(frozen=True)
class Poles:
    tau_long: float
    tau_short: float
    gain: float
    residual: float
    low_hz: float
    high_hz: float
    points: int

    @property
    def ratio(self):
        return self.tau_long / self.tau_short


def read_response(path):
    """Frequency and complex value of each line of an ngspice wrdata file."""
    rows = []
    for number, (frequency, real, imaginary) in read_columns(path, 3, "frequency, real and imaginary",
                                                             "response"):
        if frequency <= 0:
            raise StudyError(f"{path} line {number}: frequency {frequency} is not positive")
        if rows and frequency <= rows[-1][0]:
            raise StudyError(f"{path} line {number}: frequency {frequency} does not increase")
        rows.append((frequency, complex(real, imaginary)))

    if len(rows) < MIN_POINTS:
        raise StudyError(f"response {path} holds {len(rows)} points, at least {MIN_POINTS} needed")
    return rows


def time_constants(total, product):
    """The two real time constants with a given sum and product, longer first."""
    if not (math.isfinite(total) and math.isfinite(product)):
        raise StudyError(f"tau sum {total} or product {product} is not a number")
    discriminant = total * total - 4 * product
    if discriminant < 0:
        raise StudyError(f"poles are complex (tau sum {total:.4g} s, product {product:.4g} s2)")
    root = math.sqrt(discriminant)
    longer, shorter = (total + root) / 2, (total - root) / 2
    if shorter <= 0:
        raise StudyError(f"a pole is not positive (tau {longer:.4g} s and {shorter:.4g} s)")
    return longer, shorter


def _solve(matrix, vector):
    """Solution of a 3 by 3 system by Cramer's rule."""
    def determinant(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))

    whole = determinant(matrix)
    if whole == 0 or not math.isfinite(whole):
        raise StudyError("the response does not determine the two-pole fit")
    solution = []
    for column in range(3):
        replaced = [row[:column] + [value] + row[column + 1:] for row, value in zip(matrix, vector)]
        solution.append(determinant(replaced) / whole)
    return solution


def fit_two_poles(rows):
    """Fit H(s) = K s tau1 / ((1 + s tau1)(1 + s tau2)) to (frequency, value) rows.

    1/H = a/s + b + c s is linear in real a, b and c, so a least-squares solve of
    (a/s + b + c s) H = 1 over the band gives tau1 + tau2 = b/a and tau1 tau2 = c/a.
    The residual is the largest |H / H_fit - 1| over the band.
    """
    if len(rows) < MIN_POINTS:
        raise StudyError(f"{len(rows)} points are too few for a two-pole fit, "
                         f"at least {MIN_POINTS} needed")
    low, high = rows[0][0], rows[-1][0]

    # Scale s to the middle of the band, because 1/s and s differ by the band squared
    middle = 2 * math.pi * math.sqrt(low * high)
    columns = [[], [], []]
    for frequency, value in rows:
        scaled = 1j * 2 * math.pi * frequency / middle
        for column, term in zip(columns, (value / scaled, value, value * scaled)):
            column.append(term)

    # Solve the normal equations over real and imaginary parts
    matrix = [[sum((x * y.conjugate()).real for x, y in zip(first, second)) for second in columns]
              for first in columns]
    vector = [sum(x.real for x in column) for column in columns]
    a, b, c = _solve(matrix, vector)

    # Measure the worst relative deviation of the data from the fit
    residual = max(abs(a * first + b * second + c * third - 1)
                   for first, second, third in zip(*columns))

    a, c = a * middle, c / middle
    if a == 0:
        raise StudyError("the fit has no low-frequency slope")
    tau_long, tau_short = time_constants(b / a, c / a)

    # Refuse a pole the band does not reach, such as the second pole of a single-pole response
    for tau in (tau_long, tau_short):
        frequency = 1 / (2 * math.pi * tau)
        if not low <= frequency <= high:
            raise StudyError(f"pole at {frequency:.4g} Hz (tau {tau:.4g} s) lies outside "
                             f"the band {low:.4g} Hz to {high:.4g} Hz")

    return Poles(tau_long, tau_short, 1 / (a * tau_long), residual, low, high, len(rows))
