"""Runner against signoff sim"""

import csv
import subprocess

import pytest

from empix.judge import relative_error
from empix.study import ROOT, STUDY_FOLDER
from study_pool import CORNERS, pool, pulse, say

CONFIG = "signoff/frontend_sky130.toml"
OUT = STUDY_FOLDER / "signoff_charge"
ROWS = {"peak": "peak_mv", "peaking": "peaking_ns"}
TOLERANCE = 0.01

# signoff sim ran the charge bench at the five sign-off corners in 7 s, so this guard only
# catches a hung run.
SIGNOFF_HANG_GUARD_SECONDS = 900


def plan(netlist):
    return [pulse(netlist, corner) for corner in CORNERS]


def signoff_charge():
    """Charge bench figures from signoff sim, by row and corner."""
    command = ["signoff", "sim", CONFIG, "charge", "--corner", ",".join(CORNERS),
               "--schematic", "--samples", "0", "--out", str(OUT)]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=SIGNOFF_HANG_GUARD_SECONDS)
    except FileNotFoundError as error:
        raise AssertionError("signoff is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise AssertionError(f"signoff sim still ran after {SIGNOFF_HANG_GUARD_SECONDS} s, the hang "
                             "guard far beyond any healthy run (not a run-time limit), so it is "
                             "taken as hung") from error
    assert result.returncode == 0, f"signoff sim exited with {result.returncode}: {result.stderr[-2000:]}"

    values = OUT / "spec" / "values.csv"
    assert values.is_file(), f"signoff sim wrote no {values}"
    figures = {}
    with open(values, newline="") as table:
        for row in csv.DictReader(table):
            try:
                figures[row["row"], row["where"]] = float(row["value"])
            except (KeyError, TypeError, ValueError) as error:
                raise AssertionError(f"{values}: row {row} cannot be read") from error
    return figures


@pytest.mark.parametrize("netlist", ["schematic"])
def test_runner_against_signoff(netlist, request, capsys):
    pool.prepare(request.session)
    reference = pool.call("signoff charge", signoff_charge).result()

    for corner in CORNERS:
        figures = pool.result(pulse(netlist, corner))
        for row, name in ROWS.items():
            assert (row, corner) in reference, f"signoff sim printed no {row} at {corner}"
            theirs = reference[row, corner]
            error = relative_error(figures[name], theirs)
            say(capsys, f"{corner} {name}: runner {figures[name]:.4g}, signoff {theirs:.4g}, "
                        f"off by {error:.3%}")
            assert error <= TOLERANCE, f"{name} at {corner} differs from signoff sim by {error:.2%}"
