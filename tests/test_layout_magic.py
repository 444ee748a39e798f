"""Magic runner"""

import subprocess

import pytest

from empix.layout import magic


def refuse_to_start(*args, **kwargs):
    raise AssertionError("Magic was started without PDK_ROOT")


@pytest.mark.parametrize("unset", [True, False])
def test_magic_needs_pdk_root(tmp_path, monkeypatch, unset):
    if unset:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", "")
    monkeypatch.setattr(subprocess, "run", refuse_to_start)
    print(f"running Magic with PDK_ROOT {'unset' if unset else 'empty'}")
    with pytest.raises(RuntimeError, match="PDK_ROOT is unset or empty"):
        magic.run(tmp_path / "probe.tcl", tmp_path, tmp_path / "probe.log")
    assert not (tmp_path / "probe.log").exists()


def test_magic_hang_guard_says_what_it_is(tmp_path, monkeypatch):
    def hang(command, **kwargs):
        raise subprocess.TimeoutExpired(command, kwargs["timeout"])

    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    monkeypatch.setattr(subprocess, "run", hang)
    print("a Magic run that outlives the hang guard")
    with pytest.raises(RuntimeError, match="hang guard.*not a run-time limit"):
        magic.run(tmp_path / "probe.tcl", tmp_path, tmp_path / "probe.log")
