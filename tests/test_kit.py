"""Kit and corner loading"""

import pytest

from empix.kit import Corner, KitError, load_corners, load_kit, load_study_corners
from study_pool import (CONFIG_FILE, CORNERS, STUDY_ONLY_CORNERS, KIT_NAME, LIMITS_FILE, ROOT, STUDY_CORNERS,
                        STUDY_CORNERS_FILE)


def test_unknown_kit_is_refused():
    print("loading kit nokit")
    with pytest.raises(KitError, match="unknown kit 'nokit'.*known kits: .*sky130"):
        load_kit("nokit")


def test_kit_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        load_kit(KIT_NAME)


def test_kit_refuses_an_empty_pdk_root(monkeypatch):
    print("loading the kit with PDK_ROOT set to nothing")
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(KitError, match="PDK_ROOT, which is unset or empty"):
        load_kit(KIT_NAME)


def test_every_corner_of_the_limits_file_has_its_files():
    kit = load_kit(KIT_NAME)
    for corner in CORNERS.values():
        files, _ = kit.includes(corner)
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


def test_configuration_adds_the_crossed_passives():
    print(f"sign-off corners: {', '.join(CORNERS)}")
    kit_name, corners = load_corners(CONFIG_FILE, ROOT)
    assert kit_name == KIT_NAME and set(load_corners(LIMITS_FILE)[1]) < set(corners)
    crossed = {(corner.process, corner.res, corner.cap) for corner in corners.values()}
    assert {("ss", "low", "high"), ("ff", "high", "low")} <= crossed


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


LIMITS = 'kit = "sky130"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n'
CORNER = '[[corner]]\nname = "{name}"\nprocess = "ss"\nvdd = 1.14\ntemp = 85\n'


@pytest.mark.parametrize("text, reason", [
    ('include = "limits.toml"\n' + CORNER.format(name="tt"), "names corner tt again"),
    ('include = ["limits.toml", "again.toml"]\n', "named in two included files"),
    ('include = "none.toml"\n', "cannot be read"),
    ('kit = "nokit"\ninclude = "limits.toml"\n', "kit nokit"),
])
def test_configuration_refuses_clashes(tmp_path, text, reason):
    write(tmp_path, "limits.toml", LIMITS)
    write(tmp_path, "again.toml", LIMITS)
    config = write(tmp_path, "config.toml", text)
    with pytest.raises(KitError, match=reason):
        load_corners(config, tmp_path)


def test_configuration_needs_a_root_for_its_includes(tmp_path):
    write(tmp_path, "limits.toml", LIMITS)
    config = write(tmp_path, "config.toml", 'include = "limits.toml"\n' + CORNER.format(name="hot"))
    assert set(load_corners(config, tmp_path)[1]) == {"tt", "hot"}
    with pytest.raises(KitError, match="no project root"):
        load_corners(config)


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


# Study corners

def test_study_corners_keep_the_signoff_corners():
    print(f"{len(STUDY_CORNERS)} study corners, besides the sign-off corners {', '.join(STUDY_ONLY_CORNERS)}")
    assert set(CORNERS) < set(STUDY_CORNERS)
    for name in STUDY_ONLY_CORNERS:
        corner = STUDY_CORNERS[name]
        assert 1.14 <= corner.vdd <= 1.26 and -40 <= corner.temp <= 85, f"{name} lies outside the ranges"
    assert STUDY_CORNERS["ff_cold_high_passives"].res == "high"


@pytest.mark.parametrize("text, reason", [
    ('kit = "nokit"\n[[corner]]\nname = "odd"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n', "kit nokit"),
    ('kit = "sky130"\n[[corner]]\nname = "tt"\nprocess = "ss"\nvdd = 1.2\ntemp = 27\n', "names tt again"),
    ('kit = "sky130"\n[[corner]]\nname = "odd"\nvdd = 1.2\n', "incomplete"),
    ('kit = "sky130"\n[[corner]\n', "cannot be read"),
])
def test_study_corners_refuse_clashes(tmp_path, text, reason):
    path = write(tmp_path, "corners.toml", text)
    with pytest.raises(KitError, match=reason):
        load_study_corners(CONFIG_FILE, path, ROOT)


def test_study_corners_file_must_exist(tmp_path):
    with pytest.raises(KitError):
        load_study_corners(CONFIG_FILE, tmp_path / "corners.toml", ROOT)
    assert load_study_corners(CONFIG_FILE, STUDY_CORNERS_FILE, ROOT)[0] == "sky130"
