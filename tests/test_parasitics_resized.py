"""Parasitic model of a resized R_SH"""

import pytest

import empix.parasitics as parasitics_module
from empix.parasitics import Coupling, Model, model_path, read_model
from empix.predict import predict, read_units
from empix.study import ROOT

SCHEMATIC = ROOT / "cells" / "sky130" / "channel.spice"
STRIP_LABEL = "R_SH"


def strip_indices(coupling):
    return [int(node.split(".")[1]) for node in (coupling.a, coupling.b) if node.startswith(f"{STRIP_LABEL}.")]


def strip_wiring(couplings):
    """Wiring that touches an inner node of R_SH, each coupling once, and the indices it names."""
    total, indices = 0.0, set()
    for coupling in couplings:
        found = strip_indices(coupling)
        if found:
            total += coupling.value
            indices.update(found)
    return total, indices


def resized(count):
    units = read_units(SCHEMATIC.read_text())
    model, width, length, _ = units["rsh"]
    return dict(units, rsh=(model, width, length, count))


def judged(reference_couplings, scaled_couplings, count):
    """True when the scaled wiring names only the resized chain's nodes and grows with a longer chain."""
    after, indices = strip_wiring(scaled_couplings)
    before, _ = strip_wiring(reference_couplings)
    strangers = sorted(index for index in indices if index >= count)
    grows = after > before if count > 16 else after < before if count < 16 else True
    return not strangers and grows, strangers, after, before


@pytest.fixture(scope="module")
def reference():
    return read_model(model_path("sky130"))


# Check itself
def test_check_refuses_a_node_past_the_chain_and_wiring_that_stays(reference):
    planted = [Coupling("R_SH.13", "0", 1e-15), Coupling("R_SH.2", "x", 1e-15)]
    ok, strangers, _, _ = judged(planted, planted, 12)
    print(f"12 strips with a planted coupling on R_SH.13: nodes past the chain {strangers}")
    assert strangers == [13] and not ok
    ok, _, _, _ = judged(planted, planted, 20)
    print("20 strips with wiring that stays: refused")
    assert not ok


def test_check_passes_the_reference_length(reference):
    ok, strangers, after, before = judged(reference.couplings, reference.scaled(resized(16)), 16)
    print(f"16 strips: {after * 1e15:.2f} fF against {before * 1e15:.2f} fF")
    assert ok and not strangers and after == pytest.approx(before)


# The model on resized chains
@pytest.mark.parametrize("count", [12, 20])
def test_resized_strip_chain(reference, count):
    ok, strangers, after, before = judged(reference.couplings, reference.scaled(resized(count)), count)
    print(f"R_SH in {count} strips: inner-node wiring {after * 1e15:.2f} fF against {before * 1e15:.2f} fF in 16, "
          f"couplings on nodes past the chain {', '.join(f'{STRIP_LABEL}.{index}' for index in strangers) or 'none'}")
    assert ok


def test_strip_wiring_spreads_by_length():
    model = Model("sky130", [Coupling("R_SH.8", "xd", 2e-15), Coupling("R_SH.1", "0", 1e-15)], {"xd": 1.0}, 3e-15,
                  chains={"R_SH": (16, 560.0)})
    units = resized(20)
    real = parasitics_module.footprints
    try:
        parasitics_module.footprints = lambda units: {"xd": 1.0}
        scaled = {(c.a, c.b): c.value for c in model.scaled(units)}
    finally:
        parasitics_module.footprints = real
    print("R_SH.8 of 16 strips onto 20: " + ", ".join(f"{a} {value / 1e-15:.4f} fF" for (a, b), value in scaled.items()
                                                    if b == "xd"))
    # 1.25 times the length; the node's span of 7.5/16 to 8.5/16 covers 0.1, 0.8 and 0.1 of nodes 9, 10 and 11
    assert scaled[("R_SH.9", "xd")] == pytest.approx(0.25e-15)
    assert scaled[("R_SH.10", "xd")] == pytest.approx(2.0e-15)
    assert scaled[("R_SH.11", "xd")] == pytest.approx(0.25e-15)
    assert sum(scaled.values()) == pytest.approx(1.25 * 3e-15)


def test_prediction_runs_on_resized_chains(tmp_path):
    text = SCHEMATIC.read_text()
    for index in range(12, 16):
        text = "\n".join(line for line in text.splitlines() if not line.startswith(f"XRSH{index} "))
    text = text.replace("XRSH11 rs11 rs12", "XRSH11 rs11 OUT")
    for index in (6, 7):
        text = "\n".join(line for line in text.splitlines() if not line.startswith(f"XMRF{index} "))
    text = text.replace("XMRF5 rf5 fbg rf6", "XMRF5 rf5 fbg csa_out")
    netlist = tmp_path / "channel.spice"
    netlist.write_text(text + "\n")
    units = read_units(text)
    print(f"R_SH in {units['rsh'][3]} strips and R_FED in {units['rfed'][3]} units")
    assert units["rsh"][3] == 12 and units["rfed"][3] == 6
    result = predict("sky130", corners=("tt",), netlist=netlist, write=False, spread=False)
    figures = result["extracted"]["tt"]
    print(f"predicted with the layout's parasitics: {figures['peak_mv']:.2f} mV, {figures['peaking_ns']:.1f} ns, "
          f"{figures['wiring_ff']:.0f} fF of wiring and junctions")
    reference = read_model(model_path("sky130"))
    shorter = sum(coupling.value for coupling in reference.scaled(units))
    print(f"the model's wiring: {shorter * 1e15:.1f} fF against {sum(c.value for c in reference.couplings) * 1e15:.1f} fF "
          "with 16 strips and 8 units")
    assert shorter < sum(coupling.value for coupling in reference.couplings)
    assert figures["wiring_ff"] > shorter * 1e15
