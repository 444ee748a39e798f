"""Bias of the channel"""

import numpy as np

from empix.chain.design import STRING_ROLE, STRING_TERMINALS, TRANSISTORS, DesignError, Operating

# Root finding: steps allowed, the bracket width that counts as found (in volts or amperes),
# and the share of the bracket's span that a residual may keep
STEPS = 80
RESOLUTION = 1e-12
TOLERANCE = 1e-9

# Passes of the loops between the cascode, the input device and R_FED, and between the replica
# core and the IREF_FB mirror, which settle to well under 1 uV in four
PASSES = 8
SETTLED = 1e-7

POLARITY = {1: "n-channel", -1: "p-channel"}

# Largest V_DS searched for one unit of a string
STRING_STEP = 0.3

SCALED = ("ID", "GM", "GDS", "GMB", "CGG", "CGS", "CGD", "CDD", "CDG", "CDS", "CSG", "CSD", "CSS", "STH", "SFL")


def bisect(function, low, high, what):
    """Root of a function that changes sign between low and high, by the Illinois method.

    The bracket always holds the root, and the count of steps is fixed, so a slow case ends in an
    error rather than a wrong answer.
    """
    at_low, at_high = function(low), function(high)
    if at_low == 0:
        return low
    if at_high == 0:
        return high
    if np.sign(at_low) == np.sign(at_high):
        raise DesignError(f"{what}: no solution between {low:.4g} and {high:.4g} "
                          f"({at_low:.4g} and {at_high:.4g} at the ends)")
    side = 0
    for _ in range(STEPS):
        middle = (low * at_high - high * at_low) / (at_high - at_low)
        value = function(middle)
        if value == 0 or high - low < RESOLUTION:
            return middle
        if np.sign(value) == np.sign(at_low):
            low, at_low = middle, value
            if side == -1:
                at_high /= 2
            side = -1
        else:
            high, at_high = middle, value
            if side == 1:
                at_low /= 2
            side = 1
        if abs(value) < abs(TOLERANCE * (at_high - at_low)) and high - low < 1e3 * RESOLUTION:
            return middle
    raise DesignError(f"{what}: no convergence in {STEPS} steps between {low:.6g} and {high:.6g}")


class Devices:
    """Unit currents and group operating points from the tables of one corner, by model and unit width."""

    def __init__(self, tables):
        self.tables = tables

    def table(self, group):
        key = (group.model, group.width)
        if key not in self.tables:
            raise DesignError(f"no table for model {group.model} at W = {group.width:g} um")
        table = self.tables[key]
        if table.polarity != group.polarity:
            raise DesignError(f"the table read for {group.model} is {POLARITY[table.polarity]}, "
                              f"while the kit's model is {POLARITY[group.polarity]}")
        return table

    def current(self, group, vgs, vds, vsb=0.0):
        """Drain current of one unit, in magnitude, with the group's offset on its gate.

        Voltages are held to the table's range, because the solvers probe beyond it on their way
        in; the operating points that they return are read without this hold.
        """
        table = self.table(group)
        vgs, vds, vsb = (min(max(value, table.axes[name][0]), table.axes[name][-1])
                         for value, name in ((vgs + group.offset, "VGS"), (vds, "VDS"), (vsb, "VSB")))
        return group.width * float(table.quantity("ID_W", group.length, vds, vsb, vgs))

    def point(self, group, vgs, vds, vsb=0.0, count=None, noise=True):
        """Every quantity of a group, scaled from the table's width to the group's.

        The quantities are read at the gate shifted by the group's offset, and VGS keeps the
        terminal voltage.
        """
        table = self.table(group)
        scale = (count or group.count) * group.width / table.width
        point = {"VGS": vgs, "VDS": vds, "VSB": vsb}
        names = SCALED + ("VT", "VDSAT", "EF") if noise else tuple(name for name in SCALED + ("VT", "VDSAT")
                                                                     if name not in ("STH", "SFL"))
        for name in names:
            value = float(table.quantity(name, group.length, vds, vsb, vgs + group.offset))
            point[name] = value * scale if name in SCALED else value
        return point

    def diode(self, group, current, vsb=0.0, what="diode"):
        """Gate-drain voltage of one diode-connected unit at a current."""
        return bisect(lambda volts: self.current(group, volts, volts, vsb) - current, 0.0, 1.5, what)

    def linear_current(self, group, vgs, vds, vsb):
        """Drain current of one unit near V_DS = 0, as the integral of its g_ds from V_DS = 0.

        The table's I_D is read on a log scale, and at V_DS = 0 it holds only the junction
        leakage (under 1 pA), so between 0 and the first V_DS step it reads up to 97 % low.
        g_ds falls about as exp(-V_DS/U_T) there and reads within 1 % on a log scale, so each
        step of the integral is taken as an exponential.
        """
        table = self.table(group)
        axis = table.axes["VDS"]
        edges = np.concatenate([axis[axis < vds], [vds]])
        if len(edges) < 2:
            return 0.0
        conductance = table.quantity("GDS", group.length, edges, vsb, vgs + group.offset)
        if np.any(conductance <= 0):
            raise DesignError(f"{group.model} reads g_ds <= 0 below V_DS = {vds:.4g} V at V_GS = {vgs:.4g} V")
        low, high = conductance[:-1], conductance[1:]
        with np.errstate(divide="ignore", invalid="ignore"):
            mean = np.where(np.isclose(high, low, rtol=1e-9, atol=0.0), low, (high - low) / np.log(high / low))
        return group.width / table.width * float(np.sum(mean * np.diff(edges)))

    def linear_point(self, group, vgs, vds, vsb, current):
        """Small-signal point of one unit near V_DS = 0 that carries a known current.

        g_m and g_mb are read as ratios to I_D, because both vanish at V_DS = 0 and read up to
        20 % low between the first V_DS steps, while their ratios to I_D barely move (g_m/I_D
        of the R_FED unit at tt is 30.0 /V at 10, 20 and 30 mV). The ratios are read no lower
        than the first step, because the table holds 0 / 0 at V_DS = 0.
        """
        table = self.table(group)
        point = self.point(group, vgs, vds, vsb, count=1, noise=False)
        ratio_vds = max(vds, table.axes["VDS"][1])
        gate = vgs + group.offset
        for name in ("GM", "GMB"):
            point[name] = current * float(table.quantity(f"{name}_ID", group.length, ratio_vds, vsb, gate))
        point["ID"] = current
        point["GDS0"] = group.width / table.width * float(table.quantity("GDS", group.length, 0.0, vsb, gate))
        return point


def _nmos_stack(devices, input_group, cascode_group, current, vcn, output_of):
    """Input gate and cascode source voltages of an NMOS pair at a current per unit of each."""
    output = 0.5
    source = 0.1
    for _ in range(PASSES):
        cascode = lambda volts: devices.current(cascode_group, vcn - volts, output - volts, volts) - current[1]
        source = bisect(cascode, 0.0, vcn, "cascode source")
        gate = bisect(lambda volts: devices.current(input_group, volts, source, 0.0) - current[0],
                      0.0, 1.5, "input gate")
        settled = abs(output_of(gate) - output) < SETTLED
        output = output_of(gate)
        if settled:
            return gate, source, output
    raise DesignError(f"the NMOS stack did not settle in {PASSES} passes")


def solve_core(devices, design, prefix, vdd, vcn, vbp, header_gate, output_of, extra=0.0):
    """Current and node voltages of one cascoded core fed by its header."""
    n1, n2, p4, header = (design.group(f"{prefix}_{name}") for name in ("n1", "n2", "p4", "header"))

    def state(total):
        gate, source, output = _nmos_stack(devices, n1, n2, ((total + extra) / n1.count, (total + extra) / n2.count),
                                           vcn, output_of)
        # Leave the header no drain voltage where the input PMOS cannot pass the current at all
        need = lambda volts: devices.current(p4, volts - vbp, volts - output, 0.0) - total / p4.count
        top = vdd if need(vdd) < 0 else bisect(need, output, vdd, f"{prefix} header drain")
        return gate, source, output, top

    def mismatch(total):
        top = state(total)[3]
        return header.count * devices.current(header, header_gate, vdd - top, 0.0) - total

    # Bracket the core current about the header's current at equal drain and gate
    nominal = header.count * devices.current(header, header_gate, header_gate, 0.0)
    total = bisect(mismatch, 0.3 * nominal, 1.5 * nominal, f"{prefix} core current")
    gate, source, output, top = state(total)
    return {"current": total, "input": gate, "source": source, "output": output, "header_drain": top}


def solve_string(devices, group, top, gate, current):
    """Node voltages of a string of equal units in series, walked down from its top.

    Every unit is taken to carry the same current, although each one loses about 1 pA to its
    junctions (the R_FED string's last unit passes 7 % less than its first in ngspice).
    """
    nodes = [top]
    for index in range(group.count):
        drain = nodes[-1]
        carried = lambda vds: devices.linear_current(group, gate - drain + vds, vds, drain - vds) - current
        nodes.append(drain - bisect(carried, 0.0, min(drain, STRING_STEP), f"string unit {index}"))
    return nodes


def replica_gate(devices, design, vdd, pin, replica):
    """Level of fbg, where the IREF_FB mirror's output meets the R_FED replica's diodes on the replica core.

    The mirror's output runs at as little as 0.12 V source-drain, so its current is read at its own
    V_DS rather than taken as IREF_FB.
    """
    mirror, diodes = design.group("fb_mirror"), design.group("rfed_replica")
    balance = lambda level: (mirror.count * devices.current(mirror, vdd - pin, vdd - level)
                             - diodes.count * devices.current(diodes, level - replica, level - replica, replica))
    return bisect(balance, replica, vdd, "IREF_FB mirror output")


def solve(devices, design, bench):
    """Operating point of every node and group at one corner."""
    vdd = bench.vdd
    result = Operating()
    volts = result.voltages

    # Header gates from their diodes
    csa_diode = design.group("csa_diode")
    sh_diode = design.group("sh_diode")
    volts["hgc"] = vdd - devices.diode(csa_diode, bench.iref_csa / csa_diode.count, what="CSA header diode")
    volts["hgs"] = vdd - devices.diode(sh_diode, bench.iref_sh / sh_diode.count, what="shaper header diode")
    volts["iref_csa"], volts["iref_sh"] = volts["hgc"], volts["hgs"]
    volts["vcn"] = bench.vcn
    source_gate = vdd - volts["hgc"]

    # Input PMOS gate: header copy, NMOS mirror and a long PMOS diode
    bias_p, bias_diode, bias_n, vbp_diode = (design.group(name) for name in
                                             ("bias_p", "bias_diode", "bias_n", "vbp_diode"))
    branch = bisect(lambda amps: bias_p.count * devices.current(
        bias_p, source_gate, vdd - devices.diode(bias_diode, amps / bias_diode.count)) - amps,
        1e-9, 50e-6, "bias branch")
    volts["nbias"] = devices.diode(bias_diode, branch / bias_diode.count)
    vbp = bisect(lambda level: bias_n.count * devices.current(bias_n, volts["nbias"], level)
                 - vbp_diode.count * devices.current(vbp_diode, vdd - level, vdd - level), 0.0, vdd, "VBP")
    volts["vbp"] = vbp
    mirrored = bias_n.count * devices.current(bias_n, volts["nbias"], vbp)

    # IREF_FB diode on the pin
    fb_diode, fb_mirror = design.group("fb_diode"), design.group("fb_mirror")
    volts["iref_fb"] = vdd - devices.diode(fb_diode, bench.iref_fb / fb_diode.count, what="IREF_FB diode")

    # Replica core, its output tied to its input, with the mirror's output and the R_FED replica on it
    mirrored_fb = bench.iref_fb
    feedback_gate = vdd
    for _ in range(PASSES):
        replica = solve_core(devices, design, "rep", vdd, bench.vcn, vbp, source_gate, lambda gate: gate,
                             extra=mirrored_fb)
        settled = feedback_gate
        feedback_gate = replica_gate(devices, design, vdd, volts["iref_fb"], replica["input"])
        mirrored_fb = fb_mirror.count * devices.current(fb_mirror, vdd - volts["iref_fb"], vdd - feedback_gate)
        if abs(feedback_gate - settled) < SETTLED:
            break
    else:
        raise DesignError(f"the IREF_FB mirror and the replica core did not settle in {PASSES} passes")
    volts.update({"rc": replica["input"], "n1r": replica["source"], "vxr": replica["header_drain"],
                  "fbg": feedback_gate})

    # CSA core, with the leakage's drop across R_FED at its output
    top, feedback, bottom, substrate = STRING_TERMINALS
    rfed = design.group(STRING_ROLE)
    drop = 0.0
    for _ in range(PASSES):
        csa = solve_core(devices, design, "csa", vdd, bench.vcn, vbp, source_gate, lambda gate: gate - drop)
        if bench.leakage <= 0:
            break
        settled = drop
        string = solve_string(devices, rfed, csa["input"], volts[feedback], bench.leakage)
        drop = string[0] - string[-1]
        if abs(drop - settled) < SETTLED:
            break
    else:
        raise DesignError(f"the leakage's drop across R_FED did not settle in {PASSES} passes")
    csa = solve_core(devices, design, "csa", vdd, bench.vcn, vbp, source_gate, lambda gate: gate - drop)
    volts.update({"IN": csa["input"], "n1c": csa["source"], "csa_out": csa["output"], "vxc": csa["header_drain"]})
    string = solve_string(devices, rfed, volts[top], volts[feedback], bench.leakage)
    inner = [f"{STRING_ROLE}.{index}" for index in range(1, rfed.count)]
    volts.update(zip(inner, string[1:-1]))

    # Shaper core, its input and output at one level through R_SH
    shaper = solve_core(devices, design, "sh", vdd, bench.vcn, vbp, vdd - volts["hgs"], lambda gate: gate)
    volts.update({"x": shaper["input"], "n1s": shaper["source"], "OUT": shaper["output"], "vxs": shaper["header_drain"]})

    # Branch currents drawn from VDDA
    result.currents = {
        "csa core": csa["current"],
        "shaper core": shaper["current"],
        "replica core": replica["current"],
        "bias branch": branch,
        "VBP branch": mirrored,
        "IREF_CSA": bench.iref_csa,
        "IREF_SH": bench.iref_sh,
        "IREF_FB": bench.iref_fb,
        "IREF_FB mirror": mirrored_fb,
    }
    result.drop = drop
    read_points(devices, design, bench, result)
    return result


def read_points(devices, design, bench, result):
    """Small-signal points of every group and of each unit of the string, at the result's voltages."""
    level = {"vdd": bench.vdd, "0": 0.0, **result.voltages}

    # Every group at its terminal levels
    for role, (drain, gate, source, body) in TRANSISTORS.items():
        group = design.group(role)
        if group.polarity < 0:
            vgs, vds, vsb = level[source] - level[gate], level[source] - level[drain], level[body] - level[source]
        else:
            vgs, vds, vsb = level[gate] - level[source], level[drain] - level[source], level[source] - level[body]
        result.points[role] = devices.point(group, vgs, max(vds, 0.0), max(vsb, 0.0))

    # Each unit of the string at its own gate, drain and source levels
    top, feedback, bottom, substrate = STRING_TERMINALS
    rfed = design.group(STRING_ROLE)
    nodes = [top] + [f"{STRING_ROLE}.{index}" for index in range(1, rfed.count)] + [bottom]
    result.string = []
    for drain, source in zip(nodes[:-1], nodes[1:]):
        vgs, vds, vsb = (level[feedback] - level[source], level[drain] - level[source],
                         level[source] - level[substrate])
        result.string.append((drain, source, devices.linear_point(rfed, vgs, vds, vsb, bench.leakage)))
