"""Hang guards"""

import dataclasses
import os
import re
import shlex
import time

import pytest

import empix.passives as passives
from empix.guard import HungError, run_guarded
from empix.kit import load_kit
from empix.layout import magic
from empix.study import StudyError, run_batch, run_study
from empix.tables.build import BuildError, run_ngspice
from stand_in import SLEEP_SECONDS, child_ended, hanging_tool, in_folder
from study_pool import CASES, CORNERS, KIT_NAME, NETLISTS

GUARD = 0.5
NGSPICE = "stdbuf -oL ngspice -b run.sp"


def refused(error, folder, command):
    """Check that a guard's message names the run, its command and the guard's seconds."""
    text = str(error.value)
    print(f"refused: {text}")
    assert str(folder) in text
    assert f"`{command}`" in text
    assert f"after {GUARD:g} s" in text


# The guard itself

def test_guard_kills_a_sleeping_command_and_its_children(tmp_path):
    child = tmp_path / "sleep.child"
    command = ["sh", "-c", f"sleep {SLEEP_SECONDS} & echo $! > {child}; wait"]
    start = time.monotonic()
    with open(tmp_path / "run.log", "w") as log, pytest.raises(HungError) as error:
        run_guarded(command, tmp_path, log, GUARD)
    print(f"a {SLEEP_SECONDS} s sleep under a {GUARD:g} s guard ended after {time.monotonic() - start:.2f} s")
    refused(error, tmp_path, shlex.join(command))
    assert error.value.seconds == GUARD and error.value.folder == tmp_path
    assert child_ended(child)
    assert time.monotonic() - start < SLEEP_SECONDS / 2


def test_guard_keeps_a_quick_command_and_its_status(tmp_path):
    with open(tmp_path / "run.log", "w") as log:
        status, seconds = run_guarded(["sh", "-c", "exit 3"], tmp_path, log, 10)
    print(f"a command that exits with 3 under a 10 s guard: status {status}, {seconds:.3f} s of CPU")
    assert status == 3


def test_run_killed_by_another_signal_is_not_taken_as_hung(tmp_path):
    with open(tmp_path / "run.log", "w") as log:
        status, _ = run_guarded(["sh", "-c", "kill -9 $$"], tmp_path, log, 10)
    print(f"a command that kills itself: status {status}")
    assert status == -9


def test_missing_command_is_refused(tmp_path):
    print("a command that is not installed")
    with open(tmp_path / "run.log", "w") as log, pytest.raises(FileNotFoundError):
        run_guarded(["empix-no-such-tool"], tmp_path, log, 10)


# Study runs

def test_batch_run_that_outlives_its_guard_fails(tmp_path):
    with open(tmp_path / "run.log", "w") as log, pytest.raises(StudyError, match="hang guard") as error:
        run_batch(["sleep", str(SLEEP_SECONDS)], tmp_path, log, guard=GUARD)
    refused(error, tmp_path, f"sleep {SLEEP_SECONDS}")


def test_study_run_that_hangs_fails(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    child = hanging_tool(tmp_path, monkeypatch, "ngspice", in_folder(folder))
    print("a study run whose ngspice hangs")
    with pytest.raises(StudyError, match="hang guard.*not a run-time limit") as error:
        run_study(CASES / "divider.sp", NETLISTS["schematic"], load_kit(KIT_NAME), CORNERS["tt"],
                  {}, ["middle_v"], folder=folder, guard=GUARD)
    refused(error, folder, NGSPICE)
    assert child_ended(child)


# Tables and passives

def test_table_run_that_hangs_fails(tmp_path, monkeypatch):
    folder = tmp_path / "table"
    child = hanging_tool(tmp_path, monkeypatch, "ngspice", in_folder(folder))
    print("a table run whose ngspice hangs")
    with pytest.raises(BuildError, match="taken as hung") as error:
        run_ngspice(load_kit("sky130"), "* hanging table run\n.end\n", folder, guard=GUARD)
    refused(error, folder, NGSPICE)
    assert child_ended(child)


def test_passives_run_that_hangs_fails(tmp_path, monkeypatch):
    # Give the corner a name of its own, because the folder is named by corner and process
    corner = dataclasses.replace(CORNERS["tt"], name="hang_guard")
    kit = load_kit("sky130")
    folder = passives.FOLDER / kit.name / f"{corner.name}.{os.getpid()}"
    child = hanging_tool(tmp_path, monkeypatch, "ngspice", in_folder(folder))
    print("a passives run whose ngspice hangs")
    with pytest.raises(BuildError, match="taken as hung") as error:
        passives.measure(kit, corner, [("sky130_fd_pr__cap_mim_m3_1", "capacitor", 2.6, 2.6)], guard=GUARD)
    refused(error, folder, NGSPICE)
    assert child_ended(child)


# Magic

def test_magic_run_that_hangs_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    child = hanging_tool(tmp_path, monkeypatch, "magic", in_folder(tmp_path))
    script = tmp_path / "probe.tcl"
    rcfile = tmp_path / "pdk" / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    print("a Magic run that hangs")
    with pytest.raises(RuntimeError, match="hang guard.*not a run-time limit") as error:
        magic.run(script, tmp_path, tmp_path / "probe.log", guard=GUARD)
    refused(error, tmp_path, f"magic -dnull -noconsole -rcfile {rcfile} {script}")
    assert re.search(r"see .*probe\.log", str(error.value))
    assert child_ended(child)

