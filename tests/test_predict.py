"""Prediction of the committed channel"""

import json
from dataclasses import replace

import pytest

from empix.agree import TOLERANCES, difference
from empix.chain.bias import Devices
from empix.chain.channel import figures
from empix.chain.design import DesignError
from empix.cli import main
from empix.kit import load_kit
from empix.chain.design import Bench
from empix.predict import CORNERS, ROWS, PredictError, inputs, predict, read_units, report, role_of, table_devices
from empix.study import ROOT, spice_number
from empix.tables.lookup import load_table
from study_pool import say
from test_agree import SIMULATED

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
    assert role_of("XRI0") == "ri"


def test_feedback_mirror_sides_have_roles_of_their_own():
    assert role_of("XMPF0") == "fb_diode"
    assert role_of("XMPF1") == "fb_mirror"
    for name in ("XMPF2", "XMPF", "XCI0"):
        with pytest.raises(PredictError, match=f"{name} of the channel has no role"):
            role_of(name)


@pytest.mark.parametrize("kind, role, words", [
    ("transistors", "fb_diode", "no transistors of role fb_diode"),
    ("transistors", "fb_mirror", "no transistors of role fb_mirror"),
    ("passives", "ri", "no passives of role ri"),
])
def test_design_without_a_new_role_is_refused(kind, role, words):
    design, tables, bench = inputs("sky130", "tt")
    parts = {name: value for name, value in getattr(design, kind).items() if name != role}
    with pytest.raises(DesignError, match=words):
        figures(replace(design, **{kind: parts}), tables, bench)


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


def test_command_line_writes_its_figures(tmp_path, capsys):
    out = tmp_path / "predicted.json"
    code = main(["predict", "sky130", "--corner", "tt", "--out", str(out)])
    said = capsys.readouterr().out
    written = json.loads(out.read_text())
    with capsys.disabled():
        print(f"\n    empix predict sky130 --corner tt: exit {code}, peak {written['corners']['tt']['peak_mv']:.1f} mV")
    assert code == 0 and "peak (mV)" in said
    assert set(written["corners"]) == {"tt"}


# Bench values

def deck_values(name):
    """Value of every element and parameter of a bench deck, by name in lower case, a parameter's after a dot."""
    values = {}
    for line in (ROOT / "benches" / f"{name}.sp").read_text().lower().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".param":
            values.update(("." + word.split("=")[0], word.split("=")[1]) for word in words[1:])
        elif words[0][0] in "vicr" and len(words) >= 4:
            values[words[0]] = words[3]
        elif words[0] == "noise":
            values["noise"] = words[1:]
    return values


def deck_nodes(text):
    """The two nodes of every element of a deck, by name in lower case."""
    nodes = {}
    for line in text.lower().splitlines():
        words = line.split()
        if words and words[0][0] in "vicr" and len(words) >= 4:
            nodes[words[0]] = (words[1], words[2])
    return nodes


# Elements that the chain wires as the benches do: the strip sinks IREF_FB from its pin, and the
# discriminator's restorer ends on a DC source
WIRING = {"ifb": ("iref_fb", "0"), "cac": ("out", "din"), "cdin": ("din", "0"), "rbl": ("din", "vbl"),
          "vbl": ("vbl", "0")}


def wiring_misses(text):
    nodes = deck_nodes(text)
    misses = [f"{element} joins {nodes.get(element)}, not {ends}" for element, ends in WIRING.items()
              if nodes.get(element) != ends]
    if "cline_fb" in nodes and nodes["cline_fb"] != ("iref_fb", "0"):
        misses.append(f"cline_fb joins {nodes['cline_fb']}, not the IREF_FB pin")
    return misses


def test_bench_values_match_the_decks(capsys):
    bench = Bench(vdd=1.2, temp=27)
    expected = {"icsa": bench.iref_csa, "ish": bench.iref_sh, "ifb": bench.iref_fb, "cdet": bench.c_det,
                "cac": bench.c_coupling, "cdin": bench.c_discriminator, "rbl": bench.restorer}
    for name in ("charge", "noise", "supply", "core"):
        values = deck_values(name)
        for element, value in expected.items():
            assert spice_number(values[element]) == pytest.approx(value), f"{element} in {name}.sp"
        if name != "supply":
            assert spice_number(values["vcn"]) == pytest.approx(bench.vcn)
        if name != "core":
            assert spice_number(values[".qin"]) == pytest.approx(bench.charge)
        if name in ("charge", "core"):
            assert spice_number(values[".ileak"]) == pytest.approx(bench.leakage)
        say(capsys, f"{name}.sp holds the chain's bench values")
    supply = deck_values("supply")
    assert spice_number(supply["ileak"]) == pytest.approx(bench.leakage)
    assert spice_number(supply["vcn"]) == pytest.approx(bench.vcn)
    for line in ("cline_csa", "cline_sh", "cline_fb"):
        assert spice_number(supply[line]) == pytest.approx(bench.line_capacitance)
    assert spice_number(supply["rcn"]) == pytest.approx(bench.bias_resistance)
    band = deck_values("noise")["noise"]
    assert (spice_number(band[-2]), spice_number(band[-1])) == pytest.approx(bench.noise_band)


def test_benches_connect_as_the_chain_does(capsys):
    for name in ("charge", "noise", "supply", "core"):
        assert wiring_misses((ROOT / "benches" / f"{name}.sp").read_text()) == [], f"{name}.sp"
        assert spice_number(deck_values(name)["vbl"]) is not None, f"vbl in {name}.sp is not a plain DC level"
        say(capsys, f"{name}.sp wires IREF_FB and the discriminator's input as the chain does")
    assert "cline_fb" in deck_nodes((ROOT / "benches" / "supply.sp").read_text())


@pytest.mark.parametrize("old, new, words", [
    ("Ifb IREF_FB 0 1.5n", "Ifb VDDA IREF_FB 1.5n", "ifb joins ('vdda', 'iref_fb')"),
    ("Cline_fb IREF_FB 0 1p", "Cline_fb fbg 0 1p", "cline_fb joins ('fbg', '0')"),
    ("Rbl din vbl 1g", "Rbl din 0 1g", "rbl joins ('din', '0')"),
    ("Cac OUT din 50f", "Cout OUT 0 50f", "cac joins None"),
])
def test_miswired_bench_is_caught(old, new, words):
    text = (ROOT / "benches" / "supply.sp").read_text()
    assert old in text
    misses = wiring_misses(text.replace(old, new))
    assert len(misses) == 1 and misses[0].startswith(words), misses


# Swapped tables

class Relabelled:
    """A table handed over under another polarity, as a swapped lookup would."""

    def __init__(self, table, polarity):
        self.table = table
        self.polarity = polarity

    def __getattr__(self, name):
        return getattr(self.table, name)


def swapped(tables, devices):
    """Each model's table replaced by its partner's at the sweep width, under the model's polarity."""
    partners = {"nfet": "pfet", "pfet": "nfet"}
    result = {}
    for (model, width), table in tables.items():
        own = devices[model].name
        partner = next(own.replace(a, b) for a, b in partners.items() if a in own)
        result[(model, width)] = Relabelled(load_table("sky130", partner, "tt", 27), table.polarity)
    return result


def test_swapped_table_is_refused():
    design, tables, bench = inputs("sky130", "tt")
    key = next(iter(tables))
    tables[key] = Relabelled(tables[key], -tables[key].polarity)
    with pytest.raises(DesignError, match="while the kit's model is"):
        figures(design, tables, bench)


def test_swapped_tables_miss_their_rows(capsys):
    design, tables, bench = inputs("sky130", "tt")
    moved = figures(design, swapped(tables, table_devices(load_kit("sky130"))), bench)
    for row in ("input_dc_mv", "kv", "gbw_mhz"):
        apart = difference(row, moved[row], SIMULATED["tt"][row])
        say(capsys, f"swapped tables at tt: {row} {moved[row]:.4g} against {SIMULATED['tt'][row]:.4g} simulated, "
                    f"{apart:+.1f} {TOLERANCES[row].unit} (tolerance {TOLERANCES[row]})")
        assert abs(apart) > TOLERANCES[row].amount
