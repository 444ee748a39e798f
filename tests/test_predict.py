"""Prediction of the committed channel"""

import json

import pytest

from empix.cli import main
from empix.predict import CORNERS, ROWS, PredictError, predict, read_units, report, role_of
from empix.tables.build import ROOT
from study_pool import say

CELL = """\
.subckt channel IN OUT VDDA VSS
XMN1_0 n1c IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
XMN1_1 n1c IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
XCF0 IN csa_out sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
.ends
"""

# Rows and their ranges at the three corners, wide enough for any healthy prediction of the channel
SANE = {"peak_mv": (50, 200), "peaking_ns": (30, 300), "power_uw": (5, 40), "enc_e": (20, 150),
        "excursion_e": (20, 1000), "input_dc_mv": (300, 800), "kv": (100, 1e5), "gbw_mhz": (10, 1000),
        "unity_mhz": (10, 5000)}


@pytest.fixture(scope="module")
def results():
    return predict("sky130", write=False)


def test_units_are_grouped_by_role(capsys):
    units = read_units(CELL)
    say(capsys, f"units: {units}")
    assert units == {"csa_n1": ("sky130_fd_pr__nfet_01v8_lvt", 2.5, 0.5, 2),
                     "cf": ("sky130_fd_pr__cap_mim_m3_1", 2.6, 2.6, 1)}


@pytest.mark.parametrize("damage, words", [
    (lambda text: text.replace("XMN1_1 n1c IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5",
                               "XMN1_1 n1c IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3"), "mixes units"),
    (lambda text: text.replace("XCF0", "XQQ0"), "XQQ0 of the channel has no role"),
    (lambda text: text.replace(" l=2.6", ""), "has no plain w and l"),
    (lambda text: text.replace("w=2.6", "w={wcap}"), "has no plain w and l"),
    (lambda text: text.replace(".subckt channel", ".subckt other"), "no instances of cell channel"),
    (lambda text: "", "no instances of cell channel"),
])
def test_damaged_netlist_is_refused(damage, words):
    with pytest.raises(PredictError, match=words) as error:
        read_units(damage(CELL))
    assert "\n" not in str(error.value)


def test_unit_index_forms_share_a_role():
    assert role_of("XMN1_3") == role_of("XMN1") == "csa_n1"
    assert role_of("XCD17") == "cdiff"
    assert role_of("XMN1R") == "rep_n1"


def test_every_row_is_predicted_at_every_corner(results, capsys):
    for line in report(results):
        say(capsys, line)
    assert set(results["corners"]) == set(CORNERS)
    for corner, figures in results["corners"].items():
        for row in ROWS:
            low, high = SANE[row]
            assert low < figures[row] < high, f"{row} at {corner}: {figures[row]}"


def test_corners_move_the_figures_the_right_way(results, capsys):
    power = {corner: results["corners"][corner]["power_uw"] for corner in CORNERS}
    peaking = {corner: results["corners"][corner]["peaking_ns"] for corner in CORNERS}
    say(capsys, f"power {power}, peaking time {peaking}")
    assert peaking["ff_cold"] < peaking["tt"] < peaking["ss_hot"]
    assert power["ss_hot"] < power["tt"] < power["ff_cold"]


def test_published_chain_is_printed_beside(results):
    lines = report(results)
    assert any(line.startswith("published chain on the same core") for line in lines)
    for corner in CORNERS:
        chain = results["published"][corner]
        assert chain["peak_mv"] > results["corners"][corner]["peak_mv"]


@pytest.mark.parametrize("arguments, words", [
    (["predict", "nokit"], "PREDICT FAIL: unknown kit 'nokit'"),
    (["predict", "sky130", "--corner", "ss_cold"], "PREDICT FAIL: corner ss_cold is not in frontend_sky130.toml"),
    (["predict", "sky130", "--netlist", "no/such/channel.spice"], "PREDICT FAIL: netlist no/such/channel.spice is missing"),
])
def test_command_line_refuses_with_one_line(arguments, words, capsys):
    code = main(arguments)
    said = capsys.readouterr().out.strip().splitlines()
    with capsys.disabled():
        print(f"\n    empix {' '.join(arguments)}: exit {code}, last line '{said[-1]}'")
    assert code == 1 and said[-1].startswith(words)


def test_command_line_writes_its_figures(capsys):
    code = main(["predict", "sky130", "--corner", "tt"])
    said = capsys.readouterr().out
    written = json.loads((ROOT / "build" / "sky130" / "predicted.json").read_text())
    with capsys.disabled():
        print(f"\n    empix predict sky130 --corner tt: exit {code}, peak {written['corners']['tt']['peak_mv']:.1f} mV")
    assert code == 0 and "peak (mV)" in said
    assert set(written["corners"]) == {"tt"}
