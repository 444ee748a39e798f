"""Parasitic model of a resized R_SH"""

import pytest

from empix.judge import verdict
from empix.parasitics import model_path, read_model
from empix.predict import read_units
from empix.study import ROOT
from study_pool import pending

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


def judged(reference, count):
    """True when the scaled model names only the resized chain's nodes and its wiring grows with a longer chain."""
    after, indices = strip_wiring(reference.scaled(resized(count)))
    before, _ = strip_wiring(reference.couplings)
    strangers = sorted(index for index in indices if index >= count)
    grows = after > before if count > 16 else True
    return not strangers and grows, strangers, after, before


@pytest.fixture(scope="module")
def reference():
    return read_model(model_path("sky130"))


# Check itself
def test_check_refuses_a_node_past_the_chain_and_wiring_that_stays(reference):
    ok, strangers, _, _ = judged(reference, 12)
    print(f"12 strips: nodes past the chain {strangers}")
    assert strangers == [12, 13, 14, 15]
    assert not ok


def test_check_passes_the_reference_length(reference):
    ok, strangers, after, before = judged(reference, 16)
    print(f"16 strips: {after * 1e15:.2f} fF against {before * 1e15:.2f} fF")
    assert ok and not strangers and after == pytest.approx(before)


# The model on resized chains
@pytest.mark.parametrize("count", [12, 20])
def test_resized_strip_chain(reference, count, capsys):
    ok, strangers, after, before = judged(reference, count)
    summary = (f"R_SH in {count} strips: inner-node wiring {after * 1e15:.2f} fF against {before * 1e15:.2f} fF "
               f"in 16, couplings on nodes past the chain {', '.join(f'{STRIP_LABEL}.{index}' for index in strangers) or 'none'}")
    print(f"{summary}: {verdict(pending(), 'parasitics_strip_count', 'chain', ok, summary)}")
