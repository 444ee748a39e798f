"""Magic runner"""

import subprocess

import pytest

from empix.layout import magic


def test_magic_hang_guard_says_what_it_is(tmp_path, monkeypatch):
    def hang(command, **kwargs):
        raise subprocess.TimeoutExpired(command, kwargs["timeout"])

    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    monkeypatch.setattr(subprocess, "run", hang)
    print("a Magic run that outlives the hang guard")
    with pytest.raises(RuntimeError, match="hang guard.*not a run-time limit"):
        magic.run(tmp_path / "probe.tcl", tmp_path, tmp_path / "probe.log")
