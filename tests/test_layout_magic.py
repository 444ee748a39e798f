"""Magic runner"""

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
    monkeypatch.setattr(magic, "run_guarded", refuse_to_start)
    print(f"running Magic with PDK_ROOT {'unset' if unset else 'empty'}")
    with pytest.raises(RuntimeError, match="PDK_ROOT is unset or empty"):
        magic.run(tmp_path / "probe.tcl", tmp_path, tmp_path / "probe.log")
    assert not (tmp_path / "probe.log").exists()

