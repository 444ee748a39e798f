"""Headroom study"""

import pytest

from empix.headroom import PROBE_MARKER, figure_names, probe_deck, transistors
from empix.judge import verdict, worst
from empix.study import StudyError
from study_pool import CASES, FEEDBACK_GATE, STUDY_CORNERS, Run, pending, pool, say

MODELS = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")
HEADROOM_CORNERS = tuple(STUDY_CORNERS)


def headroom(netlist, corner):
    return Run("headroom.sp", netlist, corner, weight=1, probes=True)


def check():
    return Run("headroom_check.sp", "schematic",
               expected=("n1c_v", "mn1_vdsat", "mp6_vgs", "mp6_vth", "mp6_vdsat"))


def saturated(margin):
    """A device at exactly V_DSAT has left saturation, so the margin must be positive."""
    return margin > 0


def plan(netlist):
    runs = [headroom(netlist, corner) for corner in HEADROOM_CORNERS]
    return runs + [check()] if netlist == "schematic" else runs


@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
def test_headroom(netlist, request, capsys):
    pool.prepare(request.session)

    # Take the smallest margin of every corner, then the smallest of all
    smallest = {}
    for corner in HEADROOM_CORNERS:
        margins = pool.result(headroom(netlist, corner))
        device, margin = worst(margins, low=0)
        smallest[corner, device] = margin
        say(capsys, f"headroom {netlist} {corner}: {len(margins)} transistors, "
                    f"least |V_DS| - V_DSAT {margin * 1e3:.1f} mV in {device.removeprefix('margin_')}")

    (corner, device), margin = worst(smallest, low=0)
    met = all(saturated(value) for value in smallest.values())
    summary = (f"least |V_DS| - V_DSAT {margin * 1e3:.1f} mV in {device.removeprefix('margin_')} "
               f"at {corner} (must be positive)")
    say(capsys, f"headroom {netlist}: {summary}: {verdict(pending(), 'headroom', netlist, met, summary)}")


def test_headroom_against_node_voltages(request, capsys):
    pool.prepare(request.session)
    margins = pool.result(headroom("schematic", "tt"))
    figures = pool.result(check())

    # The input device's drain sits on n1c and its source on VSS
    by_nodes = figures["n1c_v"] - figures["mn1_vdsat"]
    say(capsys, f"headroom tt: XMN1_0 margin {margins['margin_xmn1_0'] * 1e3:.2f} mV probed, "
                f"{by_nodes * 1e3:.2f} mV from V(n1c)")
    assert abs(margins["margin_xmn1_0"] - by_nodes) < 1e-3

    # In strong inversion V_DSAT stays a little under the overdrive
    overdrive = figures["mp6_vgs"] - figures["mp6_vth"]
    ratio = figures["mp6_vdsat"] / overdrive
    say(capsys, f"headroom tt: XMP6_0 V_DSAT {figures['mp6_vdsat'] * 1e3:.1f} mV, "
                f"overdrive {overdrive * 1e3:.1f} mV, ratio {ratio:.2f}")
    assert 0.6 <= ratio <= 1.2, "V_DSAT of the header diode is far from its overdrive"


# Transistor listing and probes

NETLIST = """* demo
.subckt other a b
XM9 a a b b sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends other
.subckt channel IN OUT VDDA VSS IREF_FB
XMN1_0 n1c IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
X7 csa_out VBP vxc
+ vxc sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XMPF1 fbg IREF_FB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.8 l=4
XMRF0 IN fbg rf1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XMRR0 fbg fbg rc VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
X8 rc fbg fbg VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
X59 rf1 fbg IN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XRSH0 x rs1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
.ends channel
"""


def test_transistors_skip_the_triode_chain():
    print("listing the demo channel's transistors")
    devices = transistors(NETLIST, MODELS, skip_gate=FEEDBACK_GATE)
    assert [device[0] for device in devices] == ["xmn1_0", "x7", "xmpf1", "xmrr0", "x8"]
    assert devices[1][1] == "sky130_fd_pr__pfet_01v8_lvt"


def test_transistors_refuse_an_empty_cell():
    with pytest.raises(StudyError, match="no transistors"):
        transistors(NETLIST, MODELS, cell="nosuch")
    with pytest.raises(StudyError, match="no transistors"):
        transistors(NETLIST.replace("_lvt", "_hvt"), MODELS)


def test_probe_deck_prints_one_margin_per_device(tmp_path):
    devices = transistors(NETLIST, MODELS, skip_gate=FEEDBACK_GATE)
    text = probe_deck(CASES / "headroom.sp", devices)
    assert PROBE_MARKER not in text
    assert ("let margin_x7 = abs(@m.xdut.x7.msky130_fd_pr__pfet_01v8_lvt[vds]) - "
            "abs(@m.xdut.x7.msky130_fd_pr__pfet_01v8_lvt[vdsat])") in text
    assert text.count("echo \"margin_") == 5

    plain = tmp_path / "plain.sp"
    plain.write_text("* no probes\n.end\n")
    with pytest.raises(StudyError, match="exactly one line"):
        probe_deck(plain, devices)


def test_figure_names_must_stay_apart():
    with pytest.raises(StudyError, match="share"):
        figure_names([("x1.a", "m", "d", "g"), ("x1_a", "m", "d", "g")])


@pytest.mark.parametrize("first, second", [(("tt", 0.105), ("ss_cold_low", 0.012)),
                                           (("ss_cold_low", 0.012), ("tt", 0.105))])
def test_least_margin_in_both_orders(first, second):
    assert worst(dict([first, second]), low=0) == ("ss_cold_low", 0.012)
    assert worst({"a": 0.01, "b": -0.002}, low=0) == ("b", -0.002)


def test_saturation_boundary():
    print("a margin of exactly 0 fails, one just above passes")
    assert not saturated(0.0) and not saturated(-1e-6) and saturated(1e-6)
