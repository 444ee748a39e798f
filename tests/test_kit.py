"""Kit and corner loading"""

import pytest

from empix.kit import Corner, KitError, load_corners, load_kit
from study_pool import CORNERS, KIT_NAME, LIMITS_FILE


def test_unknown_kit_is_refused():
    print("loading kit nokit")
    with pytest.raises(KitError, match="unknown kit 'nokit'.*known kits: .*sky130"):
        load_kit("nokit")


def test_kit_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        load_kit(KIT_NAME)


def test_every_corner_of_the_limits_file_has_its_files():
    kit = load_kit(KIT_NAME)
    for corner in CORNERS.values():
        files = kit.includes(corner)
        print(f"{corner.name}: {len(files)} model files")
        assert all(path.is_file() for path in files)


def test_unknown_process_corner_is_refused():
    kit = load_kit(KIT_NAME)
    with pytest.raises(KitError, match="no process corner 'xx'"):
        kit.includes(Corner("odd", "xx", 1.2, 27))
    with pytest.raises(KitError, match="no res corner 'middling'"):
        kit.includes(Corner("odd", "tt", 1.2, 27, res="middling"))


def test_corners_come_from_the_limits_file():
    kit_name, corners = load_corners(LIMITS_FILE)
    assert kit_name == KIT_NAME
    assert {"tt", "ss_hot", "ff_cold"} <= set(corners)
    assert corners["tt"].res == "typical"


@pytest.mark.parametrize("text", ['kit = "nokit"\n', '[[corner]]\nname = "tt"\nvdd = 1.2\n',
                                  '[[corner]\nname = "tt"\n'])
def test_garbled_limits_are_refused(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(KitError):
        load_corners(path)


def test_missing_limits_are_refused(tmp_path):
    with pytest.raises(KitError):
        load_corners(tmp_path / "limits.toml")
