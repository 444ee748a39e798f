"""Sign-off benches at the crossings of the specified ranges"""

import pytest

from empix.judge import verdict, within, worst
from empix.kit import KitError, load_study_corners
from study_pool import (CORNERS, LIMITS_FILE, STUDY_CORNERS, STUDY_CORNERS_FILE, bench, limits_of,
                        pending, pool, say)

CROSSINGS = ("ss_cold", "tt_cold", "ff_hot", "tt_hot", "sf_low", "fs_low",
             "ss_hot_low_passives", "ff_cold_high_passives", "ss_cold_low")
ROWS = {
    "peak": ("charge", "peak_mv", "mV"),
    "peaking": ("charge", "peaking_ns", "ns"),
    "power": ("charge", "power_uw", "uW"),
    "enc": ("noise", "enc_e", "e-"),
    "supply_step": ("supply", "excursion_e", "e-"),
}


def plan(netlist):
    return [bench(name, netlist, corner) for corner in CROSSINGS for name in ("supply", "charge", "noise")]


@pytest.mark.parametrize("row", ROWS)
@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
def test_crossings(netlist, row, request, capsys):
    pool.prepare(request.session)
    name, figure, unit = ROWS[row]
    low, high = limits_of(row)

    values = {}
    for corner in CROSSINGS:
        values[corner] = pool.result(bench(name, netlist, corner))[figure]
    say(capsys, f"crossings {netlist} {row}: " +
                ", ".join(f"{corner} {value:.4g}" for corner, value in values.items()))

    corner, value = worst(values, low, high)
    met = all(within(value, low, high) for value in values.values())
    ends = " to ".join(f"{end:g}" for end in (low, high) if end is not None)
    summary = f"worst {row} {value:.4g} {unit} at {corner} (row {'at most ' if low is None else ''}{ends} {unit})"
    say(capsys, f"crossings {netlist}: {summary}: "
                f"{verdict(pending(), f'crossings_{row}', netlist, met, summary)}")


# Study corners

def test_study_corners_keep_the_signoff_corners():
    print(f"{len(STUDY_CORNERS)} study corners")
    assert set(CORNERS) < set(STUDY_CORNERS)
    assert set(CROSSINGS) <= set(STUDY_CORNERS)
    for name in CROSSINGS:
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
    path = tmp_path / "corners.toml"
    path.write_text(text)
    with pytest.raises(KitError, match=reason):
        load_study_corners(LIMITS_FILE, path)


def test_study_corners_file_must_exist(tmp_path):
    with pytest.raises(KitError):
        load_study_corners(LIMITS_FILE, tmp_path / "corners.toml")
    assert load_study_corners(LIMITS_FILE, STUDY_CORNERS_FILE)[0] == "sky130"
