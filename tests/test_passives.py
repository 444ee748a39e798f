"""Passive units measured at a corner"""

import pytest

import empix.passives as passives
from empix.kit import load_corners, load_kit
from empix.predict import configuration
from empix.tables.build import BuildError, ROOT
from study_pool import say

MIM = ("sky130_fd_pr__cap_mim_m3_1", "capacitor", 2.6, 2.6)
STRIP = ("sky130_fd_pr__res_xhigh_po", "resistor", 0.35, 35.0)
GOOD_LOG = """\
u0_value = 1.5125e-14
u1_value = 257935.2
u1_substrate = 1.155561e-15
u1_noise = 5.6e-29
empix-tables-done
"""


@pytest.fixture(scope="module")
def setting():
    kit = load_kit("sky130")
    return kit, load_corners(configuration("sky130"), ROOT)[1]


def test_units_at_their_corners(setting, capsys):
    kit, corners = setting
    found = {name: passives.measure(kit, corners[name], [MIM, STRIP]) for name in ("tt", "ss_hot", "ff_cold")}
    for name, values in found.items():
        say(capsys, f"{name}: MIM {values[MIM]['value'] * 1e15:.3f} fF, strip {values[STRIP]['value'] * 1e-3:.1f} kOhm, "
                    f"{values[STRIP]['substrate'] * 1e15:.3f} fF to substrate, noise {values[STRIP]['noise']:.3g} A^2/Hz")
    assert 10e-15 < found["tt"][MIM]["value"] < 20e-15
    assert 150e3 < found["tt"][STRIP]["value"] < 400e3
    assert 0 < found["tt"][STRIP]["substrate"] < 5e-15


def fake_log(monkeypatch, text):
    monkeypatch.setattr(passives, "run_ngspice", lambda kit, deck, folder, guard=None: text)


def test_log_is_read(setting, monkeypatch):
    kit, corners = setting
    fake_log(monkeypatch, GOOD_LOG)
    values = passives.measure(kit, corners["tt"], [MIM, STRIP])
    assert values[MIM] == {"value": 1.5125e-14}
    assert values[STRIP]["noise"] == 5.6e-29


@pytest.mark.parametrize("damage, words", [
    (lambda text: text.replace("u1_substrate = 1.155561e-15\n", ""), "lacks substrate"),
    (lambda text: text.replace("1.5125e-14", "1.5125e-1x"), "has no number"),
    (lambda text: text.replace("257935.2", "nan"), "not finite"),
    (lambda text: text + "u0_value = 1.5e-14\n", "printed twice"),
    (lambda text: text.replace("u0_value = 1.5125e-14", "u0_value = -1.5125e-14"), "not a positive value"),
    (lambda text: "", "lacks value"),
])
def test_damaged_log_is_refused(setting, monkeypatch, damage, words):
    kit, corners = setting
    fake_log(monkeypatch, damage(GOOD_LOG))
    with pytest.raises(BuildError, match=words):
        passives.measure(kit, corners["tt"], [MIM, STRIP])
