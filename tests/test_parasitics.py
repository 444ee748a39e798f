"""Parasitic model of the layout"""

import os
import shutil
import subprocess
import sys

import pytest

import empix.parasitics as parasitics_module
from empix.chain.bias import Devices, solve
from empix.chain.channel import build
from empix.parasitics import (FEMTO, Coupling, Junction, Model, ParasiticsError, chain_nodes, derive, footprints,
                              junction_caps, model_path, read_model, read_wiring, variant, write_model)
from empix.predict import inputs, load_channel, read_units
from empix.study import ROOT

EXTRACTED = ROOT / "build" / "extracted" / "channel.spice"
SCHEMATIC = ROOT / "cells" / "sky130" / "channel.spice"

# The eleven capacitors on IN in the extraction of 72089c4's layout, summed by hand:
# 5.60051 (VSS) + 1.29114 (csa_out) + 1.04059 (n1c) + 0.57572 (fbg) + 0.22491 (xd) + 0.1621 (x)
# + 0.03274 (VCP) + 0.02472 (rf1) + 0.00506 (IREF_CSA) + 0.00498 (vxc) + 0.00326 (VDDA) = 8.96573 fF
IN_BY_HAND = 8.96573e-15


@pytest.fixture(scope="module")
def extracted():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run `make extract` first")
    return EXTRACTED.read_text()


@pytest.fixture(scope="module")
def model(extracted):
    return derive(extracted, SCHEMATIC.read_text(), read_units(SCHEMATIC.read_text()), "sky130")


def test_extra_capacitance_on_in_against_the_hand_sum(model):
    design, tables, bench = inputs("sky130", "tt")
    operating = solve(Devices(tables), design, bench)
    bare = build(design, operating, bench)
    loaded = build(design, operating, bench, parasitics=model.couplings)
    index = bare.nodes["IN"]
    extra = loaded.matrices()[1][index, index] - bare.matrices()[1][index, index]
    print(f"the model puts {extra / FEMTO:.5f} fF on IN, the hand sum of the extraction is {IN_BY_HAND / FEMTO:.5f} fF")
    assert extra == pytest.approx(IN_BY_HAND, rel=1e-4)


def test_committed_model_is_the_layouts_own(model, tmp_path):
    fresh = tmp_path / "parasitics.toml"
    write_model(model, fresh, "build/extracted/channel.spice")
    committed = model_path("sky130")
    print(f"{len(model.couplings)} couplings and {len(model.junctions)} junctions against {committed.name}")
    assert committed.read_text() == fresh.read_text(), "run `empix parasitics sky130` and commit the model"


def test_model_holds_the_whole_extraction(model, extracted):
    total = sum(value for _, _, value in read_wiring(extracted))
    kept = sum(coupling.value for coupling in model.couplings)
    print(f"{kept / FEMTO:.1f} fF of the extraction's {total / FEMTO:.1f} fF on the chain's nodes")
    assert kept == pytest.approx(total, rel=1e-3)


def test_model_reads_back(model, tmp_path):
    path = tmp_path / "parasitics.toml"
    write_model(model, path, "build/extracted/channel.spice")
    again = read_model(path)
    print(f"read back {len(again.couplings)} couplings")
    assert again.on("IN") == pytest.approx(model.on("IN"), rel=1e-5)
    assert len(again.junctions) == len(model.junctions)


@pytest.mark.parametrize("text, words", [
    ("Cw0 IN VSS 5.6e-15\nCw1 IN csa_out\n", "cannot be read as a capacitor"),
    ("Cw0 IN VSS five\n", "is not a number"),
    ("Cw0 IN VSS -1e-15\n", "not a finite, positive value"),
    ("X0 a b VSS sky130_fd_pr__res_xhigh_po_0p35 l=18.67\n", "holds no wiring capacitance"),
])
def test_garbled_extraction_is_refused(text, words):
    print(f"refusing an extraction that should say '{words}'")
    with pytest.raises(ParasiticsError, match=words):
        read_wiring(text)


def test_missing_and_garbled_models_are_refused(model, tmp_path):
    print("refusing a missing, a garbled and a negative model")
    with pytest.raises(ParasiticsError, match="is missing"):
        read_model(tmp_path / "none.toml")
    path = tmp_path / "parasitics.toml"
    write_model(model, path, "build/extracted/channel.spice")
    text = path.read_text()
    path.write_text(text.replace(", ff = ", ", fF = ", 1))
    with pytest.raises(ParasiticsError, match="lacks or garbles"):
        read_model(path)
    path.write_text(text.replace(", ff = ", ", ff = -", 1))
    with pytest.raises(ParasiticsError, match="is -"):
        read_model(path)


def test_branching_chain_is_refused():
    pieces = [("x", "n1", 18.0), ("n1", "n2", 18.0), ("n1", "n3", 18.0), ("n2", "OUT", 18.0)]
    print("refusing a resistor chain that branches")
    with pytest.raises(ParasiticsError, match="branches or ends"):
        chain_nodes(pieces, {"n1", "n2", "n3"}, "x", "OUT", "R_SH", 2)


@pytest.mark.parametrize("start, end", [("x", "OUT"), ("OUT", "x")])
def test_chain_nodes_follow_the_length(start, end):
    pieces = [("x", "n1", 10.0), ("n1", "n2", 10.0), ("n2", "n3", 10.0), ("n3", "OUT", 10.0)]
    nodes = chain_nodes(pieces, {"n1", "n2", "n3"}, start, end, "R_SH", 2)
    print(f"four pieces onto two strips from {start}: {nodes}")
    # A piece's end half way between two strip ends goes to the one further along the walk
    if start == "x":
        assert nodes == {"n1": "R_SH.1", "n2": "R_SH.1", "n3": "OUT"}
    else:
        assert nodes == {"n3": "R_SH.1", "n2": "R_SH.1", "n1": "x"}


# Scaling of a resized design

def test_reference_design_keeps_every_coupling(model):
    units = read_units(SCHEMATIC.read_text())
    scaled = model.scaled(units)
    print("the committed design scales every coupling by 1")
    assert [coupling.value for coupling in scaled] == [coupling.value for coupling in model.couplings]


@pytest.mark.parametrize("first, second", [(2.0, 3.0), (3.0, 2.0)])
def test_coupling_follows_the_shorter_net(first, second):
    model = Model("sky130", [Coupling("a", "b", 1e-15), Coupling("a", "0", 2e-15), Coupling("b", "vdd", 3e-15)],
                  {"a": 1.0, "b": 1.0}, 6e-15)
    real = parasitics_module.footprints
    try:
        parasitics_module.footprints = lambda units: {"a": first, "b": second}
        scaled = {(c.a, c.b): c.value for c in model.scaled({})}
    finally:
        parasitics_module.footprints = real
    print(f"a grown {first}x and b {second}x: {scaled}")
    assert scaled[("a", "b")] == pytest.approx(min(first, second) * 1e-15)
    assert scaled[("a", "0")] == pytest.approx(first * 2e-15)
    assert scaled[("b", "vdd")] == pytest.approx(second * 3e-15)


def test_footprints_grow_with_the_units():
    units = read_units(SCHEMATIC.read_text())
    model, width, length, count = units["csa_n1"]
    grown = dict(units, csa_n1=(model, width, length, 2 * count))
    before, after = footprints(units), footprints(grown)
    print(f"n1c: {before['n1c']:.1f} um2 with {count} input units, {after['n1c']:.1f} with {2 * count}")
    assert after["n1c"] > before["n1c"]
    assert after["csa_out"] == before["csa_out"]


# Drawn junctions

def junction_setting():
    kit, known, _, units, _ = load_channel("sky130")
    design, tables, bench = inputs("sky130", "tt")
    operating = solve(Devices(tables), design, bench)
    return kit, known["tt"], units, operating, bench


def test_junctions_add_capacitance_where_diffusion_is_drawn(model, tmp_path):
    kit, corner, units, operating, bench = junction_setting()
    caps = junction_caps(kit, corner, model.junctions, units, operating.voltages, bench.vdd, tmp_path / "run")
    by_node = {}
    for cap in caps:
        by_node[cap.a] = by_node.get(cap.a, 0.0) + cap.value
    print("drawn junctions at tt: " + ", ".join(f"{node} {value / FEMTO:.2f} fF" for node, value in sorted(by_node.items())))
    assert all(cap.value > 0 for cap in caps)
    assert 0.5e-15 < by_node["csa_out"] < 20e-15


@pytest.mark.parametrize("log, words", [
    ("u0_drawn = 7.7e-16\nempix-tables-done\n", "is missing from the log"),
    ("u0_drawn = 7.7e-16\nu0_bare = big\nempix-tables-done\n", "has no number"),
    ("u0_drawn = 3e-16\nu0_bare = 4e-16\nempix-tables-done\n", "takes .* off its junction"),
])
def test_garbled_junction_run_is_refused(monkeypatch, tmp_path, log, words):
    kit, corner, units, operating, bench = junction_setting()
    monkeypatch.setattr("empix.tables.build.run_ngspice", lambda *args: log)
    junction = [Junction("csa_n2", "csa_out", 0.0725, 0.79, 0.5)]
    print(f"refusing a junction run that should say '{words}'")
    with pytest.raises(ParasiticsError, match=words):
        junction_caps(kit, corner, junction, units, operating.voltages, bench.vdd, tmp_path / "run")


def test_transistor_without_its_diffusion_is_refused(extracted):
    line = next(line for line in extracted.splitlines() if line.startswith("X") and "pfet" in line and " ad=" in line)
    bare = " ".join(word for word in line.split() if not word.startswith(("ad=", "as=")))
    print(f"refusing the extraction with '{bare}'")
    with pytest.raises(ParasiticsError, match="lacks its terminals or a diffusion figure"):
        derive(extracted.replace(line, bare), SCHEMATIC.read_text(), read_units(SCHEMATIC.read_text()), "sky130")


def test_variant_drops_exactly_one_class(extracted):
    text, removed = variant(extracted, lambda a, b: {a, b} != {"hgc", "IREF_CSA"})
    print(f"hgc to IREF_CSA: {removed / FEMTO:.4f} fF taken out")
    assert removed == pytest.approx(8.9242e-15)
    assert len(text.splitlines()) == len(extracted.splitlines()) - 1
    bare, _ = variant(extracted, junctions=False)
    assert " ad=" not in bare and " ad=" in extracted


# A resized layout against its own extraction

def resized_copy(root, units):
    """A copy of the project whose CSA input device has more units, laid out and extracted."""
    for folder in ("cells", "signoff", "lef"):
        shutil.copytree(ROOT / folder, root / folder)
    netlist = root / "cells" / "sky130" / "channel.spice"
    text = netlist.read_text()
    unit = "XMN1_0 n1c IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5\n"
    assert unit in text, "the CSA input device's first unit is not where the test expects it"
    text = text.replace(unit, unit + "".join(unit.replace("XMN1_0", f"XMN1_{index}") for index in range(8, units)))
    netlist.write_text(text)
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    for command in ([sys.executable, "-m", "empix.layout", "sky130"],
                    ["signoff", "extract", "signoff/frontend_sky130.toml", "channel"]):
        done = subprocess.run(command, cwd=root, capture_output=True, text=True, env=environment, timeout=600)
        assert done.returncode == 0, f"{' '.join(command)} failed: {done.stdout[-1500:]}{done.stderr[-1500:]}"
    return netlist.read_text(), (root / "build" / "extracted" / "channel.spice").read_text()


def test_scaled_model_estimates_a_resized_layout(model, tmp_path):
    schematic, extracted = resized_copy(tmp_path, 12)
    units = read_units(schematic)
    scaled = model.scaled(units)
    fresh = derive(extracted, schematic, units, "sky130")

    def on(couplings, net):
        return sum(coupling.value for coupling in couplings if net in (coupling.a, coupling.b))

    # The nets that the new units reach grow; the shaper's stay
    for net, bound in (("IN", 0.15), ("n1c", 0.15), ("x", 0.05), ("xd", 0.05)):
        estimate, drawn = on(scaled, net), fresh.on(net)
        print(f"{net}: {model.on(net) / FEMTO:.2f} fF with 8 input units, {estimate / FEMTO:.2f} fF estimated "
              f"and {drawn / FEMTO:.2f} fF extracted with 12 ({estimate / drawn - 1:+.1%}, at most {bound:.0%})")
        assert abs(estimate / drawn - 1) <= bound
    assert on(scaled, "IN") > model.on("IN") and fresh.on("IN") > model.on("IN")
