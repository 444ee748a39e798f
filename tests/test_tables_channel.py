"""Tables against the channel's own operating point"""

from empix.judge import verdict
from empix.tables.checks import within, worst_error
from empix.tables.lookup import load_table
from study_pool import STUDY_CORNERS, Run, pending, pool, say

KIT = "sky130"
DEVICE = "nfet_01v8_lvt"
LENGTH = 0.5
LIMIT = 0.03
FIGURES = ("mn1_gm", "mn1_gds", "mn1_id", "mn1_vgs", "mn1_vds", "mn1_vbs", "mn1_vg", "mn1_vd",
           "mn2_gm", "mn2_gds", "mn2_vgs", "mn2_vds", "mn2_vbs", "mn2_vg", "mn2_vd", "mn2_vs")


def csa_units():
    return Run("csa_unit.sp", "schematic", expected=FIGURES)


def test_csa_input_unit_against_the_channel_op(capsys):
    corner = STUDY_CORNERS["tt"]
    table = load_table(KIT, DEVICE, corner.process, corner.temp)
    figures = pool.result(csa_units())

    # Read the input unit at its terminal voltages, with its source and body on VSS
    vgs, vds, vsb = figures["mn1_vg"], figures["mn1_vd"], 0.0
    say(capsys, f"XMN1_0 at {corner.name} on the schematic: V_GS {vgs:.4f} V, V_DS {vds:.4f} V, V_SB {vsb:g} V "
                f"from node voltages; op vgs {figures['mn1_vgs']:.4f}, vds {figures['mn1_vds']:.4f}, "
                f"vbs {figures['mn1_vbs']:.2g} V inside the series resistances; I_D {figures['mn1_id'] * 1e6:.3f} uA")

    misses = []
    for quantity in ("GM", "GDS"):
        looked = float(table.quantity(quantity, LENGTH, vds, vsb, vgs))
        found = figures[f"mn1_{quantity.lower()}"]
        error, _ = worst_error([looked], [found], ["XMN1_0"])
        say(capsys, f"XMN1_0 {quantity}: table {looked:.5g} S, channel op {found:.5g} S, {error * 100:.3f} % apart "
                    f"(at most {LIMIT * 100:g} %)")
        if not within(error, LIMIT):
            misses.append(f"{quantity} {error * 100:.2f} % ({looked:.4g} against {found:.4g} S)")

    summary = "; ".join(misses) or "g_m and g_ds within the limit"
    say(capsys, f"XMN1_0: {summary}: {verdict(pending(), 'tables_csa_unit', 'schematic', not misses, summary)}")


def test_csa_cascode_unit_for_information(capsys):
    corner = STUDY_CORNERS["tt"]
    table = load_table(KIT, DEVICE, corner.process, corner.temp)
    figures = pool.result(csa_units())
    vgs = figures["mn2_vg"] - figures["mn2_vs"]
    vds = figures["mn2_vd"] - figures["mn2_vs"]
    vsb = figures["mn2_vs"]
    say(capsys, f"XMN2_0 (w=0.5) at {corner.name}: V_GS {vgs:.4f} V, V_DS {vds:.4f} V, V_SB {vsb:.4f} V; "
                "for information only, since the table is drawn at W = 2.5 um and a narrow device "
                "is not expected to agree")

    # Scale the table by width, which a narrow device does not follow
    scale = 0.5 / table.width
    for quantity in ("GM", "GDS"):
        found = figures[f"mn2_{quantity.lower()}"]
        looked = float(table.quantity(quantity, LENGTH, vds, vsb, vgs)) * scale
        say(capsys, f"XMN2_0 {quantity}: table at W = 2.5 um scaled to 0.5 um {looked:.5g} S, "
                    f"channel op {found:.5g} S, ratio {looked / found:.3f}")
