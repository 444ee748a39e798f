"""Runner against signoff sim"""

import csv
import shutil

import pytest

from empix.guard import HungError, run_guarded
from empix.judge import relative_error
from empix.study import ROOT, STUDY_FOLDER
from stand_in import child_ended, hanging_tool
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


def signoff_charge(out=OUT, guard=SIGNOFF_HANG_GUARD_SECONDS):
    """Charge bench figures from signoff sim, by row and corner."""
    command = ["signoff", "sim", CONFIG, "charge", "--corner", ",".join(CORNERS),
               "--schematic", "--samples", "0", "--out", str(out)]
    if shutil.which("signoff") is None:
        raise AssertionError("signoff is not installed")
    log_path = out.with_suffix(".log")
    log_path.parent.mkdir(parents=True, exist_ok=True)
    try:
        with open(log_path, "w") as log:
            returncode, _ = run_guarded(command, ROOT, log, guard)
    except HungError as error:
        raise AssertionError(f"{error}, far beyond any healthy run (the guard is not a run-time limit), "
                             "so it is taken as hung") from error
    output = log_path.read_text(errors="replace")
    assert returncode == 0, f"signoff sim exited with {returncode}: {output[-2000:]}"

    values = out / "spec" / "values.csv"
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


def test_signoff_sim_that_hangs_fails(tmp_path, monkeypatch):
    out = tmp_path / "out"
    child = hanging_tool(tmp_path, monkeypatch, "signoff", f"case \"$*\" in *'{out}'*) true;; *) false;; esac")
    print("a signoff sim that hangs")
    with pytest.raises(AssertionError, match="hang guard.*not a run-time limit") as error:
        signoff_charge(out, guard=0.5)
    print(f"refused: {error.value}")
    assert "`signoff sim signoff/frontend_sky130.toml charge" in str(error.value)
    assert f"--out {out}`" in str(error.value) and "after 0.5 s" in str(error.value)
    assert child_ended(child)
