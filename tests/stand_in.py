"""Tools that hang"""

import os
import shutil
import time
from pathlib import Path

SLEEP_SECONDS = 30


def hanging_tool(tmp_path, monkeypatch, tool, when):
    """A stand-in for a tool, first on PATH, that hangs where a shell test holds and runs the real tool elsewhere.

    Other tests' runs in the shared pool start the same tool meanwhile, so they must reach the real
    one. The hanging run starts a child, whose number is written to the file returned, so that a
    test can check that the guard's kill reached it too.
    """
    real = shutil.which(tool)
    if real is None:
        raise AssertionError(f"{tool} is not on PATH")
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    child = tmp_path / f"{tool}.child"
    script = folder / tool
    script.write_text("#!/bin/sh\n"
                      f"if {when}; then\n"
                      f"    sleep {SLEEP_SECONDS} &\n"
                      f"    echo $! > '{child}'\n"
                      "    wait\n"
                      "    exit 0\n"
                      "fi\n"
                      f"exec '{real}' \"$@\"\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return child


def in_folder(folder):
    """A shell test that holds in one folder."""
    return f"[ \"$(pwd -P)\" = '{Path(folder).resolve()}' ]"


def alive(pid):
    """Whether a process runs, a zombie counting as ended."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except (FileNotFoundError, ProcessLookupError):
        return False
    return fields[0] != "Z"


def child_ended(child, within=5.0):
    """Whether the hanging run's child ended within some seconds of the guard's kill."""
    if not child.is_file():
        raise AssertionError(f"the hanging run wrote no {child}, so it never started")
    pid = int(child.read_text())
    end = time.monotonic() + within
    while alive(pid):
        if time.monotonic() > end:
            return False
        time.sleep(0.05)
    return True
