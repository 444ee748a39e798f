"""Tables against the channel's own operating point"""

from empix.judge import verdict
from empix.tables.checks import within, worst_error
from empix.tables.direct import operating_points
from empix.tables.lookup import load_table
from study_pool import STUDY_CORNERS, Run, pending, pool, say

KIT = "sky130"
DEVICE = "nfet_01v8_lvt"
LENGTH = 0.5
LIMIT = 0.03
FIGURES = ("mn1_gm", "mn1_gds", "mn1_id", "mn1_vgs", "mn1_vds", "mn1_vbs", "mn1_vg", "mn1_vd",
           "mn2_gm", "mn2_gds", "mn2_vgs", "mn2_vds", "mn2_vbs", "mn2_vg", "mn2_vd", "mn2_vs",
           "unit_vdd", "unit_vbp", "unit_vxc", "unit_hgc", "unit_nbias")

# Unit devices narrower or wider than the sweep, as (device, W, L)
UNITS = {"XMN2_0": ("nfet_01v8_lvt", 0.5, 0.5), "XMP4_0": ("pfet_01v8_lvt", 4.0, 0.5),
         "XMP5_0": ("pfet_01v8_lvt", 1.5, 4.0), "XMNB": ("nfet_01v8_lvt", 1.25, 0.5),
         "XMPB": ("pfet_01v8_lvt", 0.8, 4.0)}
CHECKED_UNITS = ("XMN2_0", "XMP4_0")
WIDTH_QUANTITIES = ("ID", "GM")
WIDTH_LIMIT = 0.01
RATIO_QUANTITIES = ("ID", "GM", "GDS", "CGS")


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


def unit_bias(figures):
    """V_GS, V_DS and V_SB magnitudes of each unit from the node voltages, rounded to 0.1 mV."""
    vdd, vbp, vxc, hgc, nbias = (figures[f"unit_{name}"] for name in ("vdd", "vbp", "vxc", "hgc", "nbias"))
    n1c, out = figures["mn2_vs"], figures["mn2_vd"]
    bias = {"XMN2_0": (figures["mn2_vg"] - n1c, out - n1c, n1c),
            "XMP4_0": (vxc - vbp, vxc - out, 0.0),
            "XMP5_0": (vdd - hgc, vdd - vxc, 0.0),
            "XMNB": (nbias, vbp, 0.0),
            "XMPB": (vdd - vbp, vdd - vbp, 0.0)}
    return {unit: dict(VGS=round(vgs, 4), VDS=round(vds, 4), VSB=round(vsb, 4))
            for unit, (vgs, vds, vsb) in bias.items()}


def test_unit_widths_against_a_direct_op(capsys):
    corner = STUDY_CORNERS["tt"]
    figures = pool.result(csa_units())
    bias = unit_bias(figures)

    misses = []
    for unit, (device, width, length) in UNITS.items():
        point = dict(L=length, **bias[unit])
        direct, = operating_points(KIT, device, corner.process, corner.temp, [point],
                                   label=f"unit_{unit.lower()}", width=width)
        say(capsys, f"{unit} ({device} {width:g}/{length:g} um) at {corner.name} on the schematic: "
                    f"V_GS {point['VGS']:.4f} V, V_DS {point['VDS']:.4f} V, V_SB {point['VSB']:.4f} V, "
                    f"I_D {direct['ID'] * 1e6:.4g} uA from a direct .op")

        # Scale each table to the unit's width, the sweep's table and the unit's own
        for table in (load_table(KIT, device, corner.process, corner.temp),
                      load_table(KIT, device, corner.process, corner.temp, width)):
            scale = width / table.width
            ratios = {quantity: float(table.quantity(quantity, length, point["VDS"], point["VSB"], point["VGS"]))
                      * scale / direct[quantity] for quantity in RATIO_QUANTITIES}
            say(capsys, f"{unit}: table at W = {table.width:g} um scaled to {width:g} um against the direct .op: "
                        + ", ".join(f"{quantity} {ratio:.4f}" for quantity, ratio in ratios.items()))
            if unit not in CHECKED_UNITS or table.width != width:
                continue
            for quantity in WIDTH_QUANTITIES:
                error = abs(ratios[quantity] - 1)
                if not within(error, WIDTH_LIMIT):
                    misses.append(f"{unit} {quantity} {error * 100:.2f} % (at most {WIDTH_LIMIT * 100:g} %)")

    summary = "; ".join(misses) or f"{' and '.join(CHECKED_UNITS)} within the limit on I_D and g_m"
    say(capsys, f"unit widths: {summary}: "
                f"{verdict(pending(), 'tables_unit_width', 'schematic', not misses, summary)}")
