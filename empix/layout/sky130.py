"""SKY130 channel floor plan"""

import time
from pathlib import Path

from . import magic
from .blocks import cap_groups, matches, mos_blocks, ordered, res_chains
from .cells import cell_script, cell_specs, copy_geometry, mim_geometry, mos_geometry, probe_cells, res_geometry
from .channel import Channel, Pin, M1_PIN
from .place import (COLUMN_GAP, DIFF_SPACE, MIM_TO_M3, PIN_PITCH, POLY_SPACE, TAP_M1, Column, Row,
                    anchor_filters, cap_extent, cap_pins, check_filters, fill_bands, paint_cap_column,
                    place_column, place_mos_row, set_strap_ends, stack_units, tap_strip)
from .spice import read_subckt

CELL = "channel"
SUBSTRATE = "VSS"
SUPPLY = "VDDA"

# The lower row faces up and the upper row faces down onto one routing channel.
# The input PMOS devices sit in the lower row, each in a well of its own, so
# that every other PMOS shares the one VDDA well of the upper row.  Instances
# are placed in the order of the patterns, and any that no pattern names go
# last in the row of their kind.
ROWS = [
    {"name": "lower", "facing": "up", "default": "nfet", "finger": 4.0, "height": 5.0,
     "apart": ["XMRR*"],
     "order": ["XMN1_*", "XMRF*", "XMRR*", "XMN2_*", "XMP4_*", "XMP4R", "XMN2R", "XMN1R",
               "XMNBD", "XMNB", "XMN1S*", "XMN2S*", "XMP4S*"]},
    {"name": "upper", "facing": "down", "default": "pfet", "finger": 4.0, "height": 10.0,
     "order": ["XMP6_*", "XMP5_*", "XMP5R*", "XMPS*", "XMPB", "XMP8_*", "XMP5S*", "XMPF*"]},
]

# Poly resistors stand in a column right of the rows, as tall as the cell
COLUMN = {"order": ["XRSH*", "XRI*", "XRFC*", "XRFS*"]}

# MIM units fill the band below the channel, then the band above it.  The
# supply filters sit above the channel over the devices named, and never over
# the shaper string or the nets that couple into the input.
MIM = {
    "below": ["XCF*", "XCD*"],
    "above": ["XCD*", "XCSH*"],
    "anchors": {"XCFC*": ["XMP5_*", "XMP5R*"], "XCFS*": ["XRFC*", "XRFS*"]},
    "shun": {"chains": ["XRSH*", "XRI*"], "nets": ["IN", "x", "xd", "csa_out"]},
}

# Nets kept at least one free track apart in the channel
APART = [("IN", "VDDA"), ("IN", "OUT"), ("x", "VDDA"), ("xd", "VDDA")]

REFERENCE_STRIP = 10.0


def say(text):
    print(f"[layout] {text}", flush=True)


def assign_rows(netlist):
    transistors = [i for i in netlist.instances if i.kind in ("nfet", "pfet")]
    home = {}
    for inst in transistors:
        spec = next((r for r in ROWS if any(matches(inst.name, p) for p in r["order"])),
                    next((r for r in ROWS if r["default"] == inst.kind), None))
        if spec is None:
            raise ValueError(f"{inst.name}: no row takes a {inst.kind}")
        home[inst.name] = spec["name"]
    rows = []
    for spec in ROWS:
        members = [i for i in transistors if home[i.name] == spec["name"]]
        blocks = ordered(mos_blocks(members, netlist.ports, spec, netlist.instances), spec["order"])
        rows.append(Row(spec["name"], spec["facing"], blocks))

    # face shared nets inward
    for row in rows:
        for before, block in zip(row.items, row.items[1:]):
            if block.copies == 1 and block.strips[0] not in before.nets() and block.strips[-1] in before.nets():
                block.strips.reverse()
    return rows


def build(root, kit="sky130"):
    started = time.time()
    root = Path(root).resolve()
    outdir = root / "build" / kit
    rundir = outdir / "run"
    probedir = rundir / "probe"
    probedir.mkdir(parents=True, exist_ok=True)
    for stale in list(outdir.glob("*.mag")) + list(probedir.glob("*.mag")) + [outdir / f"{CELL}.gds", outdir / f"{CELL}.lef"]:
        stale.unlink(missing_ok=True)

    # read the sized netlist
    source = root / "cells" / kit / f"{CELL}.spice"
    netlist = read_subckt(source, CELL)
    say(f"read {len(netlist.instances)} instances of {CELL} from {source.relative_to(root)}")

    # group instances into blocks
    rows = assign_rows(netlist)
    chains = ordered(res_chains([i for i in netlist.instances if i.kind == "res"], netlist.ports,
                                netlist.instances, SUBSTRATE), COLUMN["order"])
    groups = cap_groups([i for i in netlist.instances if i.kind == "mim"])
    if len({(c.model, c.width) for c in chains}) > 1:
        raise ValueError("the resistor column takes one resistor model and width")
    say(f"{sum(len(r.items) for r in rows)} transistor blocks, {len(chains)} resistor chains, "
        f"{sum(len(g.names) for g in groups)} MIM units in {len(groups)} groups")

    # probe device geometry
    specs = cell_specs(CELL, rows, chains, groups, reference=REFERENCE_STRIP)
    say(f"probing {len(specs)} device cells from Magic's sky130 generators")
    layers = probe_cells(specs, probedir, rundir)
    for row in rows:
        for block in row.items:
            block.cell = specs[block.key + (row.facing,)][0]
            block.geometry = copy_geometry(mos_geometry(layers[block.cell], row.facing), block.copies,
                                           PIN_PITCH[row.facing], DIFF_SPACE, POLY_SPACE)
    for group in groups:
        group.cell = specs[("mim", group.width, group.length)][0]
        group.geometry = mim_geometry(layers[group.cell])
    reference = None
    if chains:
        name = specs[(chains[0].model, chains[0].width, REFERENCE_STRIP)][0]
        reference = res_geometry(layers[name], REFERENCE_STRIP)

    # place the rows
    low, high = rows
    for row in rows:
        place_mos_row(row, SUBSTRATE)
    low.base = -low.back
    column = Column(chains, x=max(low.right, high.right) + COLUMN_GAP)

    # iterate to a stable height
    top = 0
    for attempt in range(10):
        if chains:
            place_column(column, reference, low.base, max(top, low.base + 10000))
        width = max(low.right, high.right, column.right)
        channel = Channel("main", apart=list(APART))
        channel.pins += [Pin(net, x, "lower") for net, x, _ in low.pins]
        channel.pins += [Pin(net, x, "upper") for net, x, _ in high.pins]
        channel.pins += column.pins
        if chains:
            tap_x = column.x - COLUMN_GAP + 300 + 60 + M1_PIN // 2
            channel.pins.append(Pin(SUBSTRATE, tap_x, "lower", start=low.real_y(TAP_M1[0])))
        for port in netlist.ports:
            if port not in channel.nets():
                channel.pins.append(Pin(port, M1_PIN // 2, "pad"))

        # size the MIM bands
        channel.assign()
        channel.bottom = low.real_y(low.front)
        anchored = anchor_filters(groups, MIM["anchors"], (low, high, column), width)
        columns = anchored + fill_bands(groups, anchored, MIM, channel, low, high, width)

        # route, then stack on the channel
        for c in columns:
            c.pins = cap_pins(c)
            channel.pins += c.pins
        channel.assign()
        high.base = channel.top + high.front
        for c in columns:
            if c.side == "below":
                stack_units(c, channel.metal3_bottom() - MIM_TO_M3)
            else:
                stack_units(c, channel.metal3_top() + MIM_TO_M3)
            set_strap_ends(c)
        new_top = max([high.real_y(high.back)] + [cap_extent(c)[3] for c in columns])
        say(f"pass {attempt + 1}: {channel.count} tracks, top at {new_top / 1000:.2f} um")
        if new_top <= top:
            break
        top = new_top
    else:
        raise RuntimeError("the floor plan did not settle")
    check_filters(anchored, MIM["shun"], high, column)
    if chains:
        say("resistor column: " + ", ".join(f"{c.names[0]} {c.strips} x {c.strip_length} um" for c in chains))

    # write the Magic script
    final = cell_specs(CELL, rows, chains, groups)
    script = magic.Script()
    script.add(f"cd {outdir}")
    for line in cell_script(final):
        script.add(line)
    script.add(f"load {CELL}")
    paint(script, rows, column, columns, channel, final)

    # label nets and ports
    for net in channel.nets():
        x1, x2 = channel.span(net)
        y = channel.track_y(net)
        port = netlist.ports.index(net) + 1 if net in netlist.ports else None
        mid = (x1 + x2) // 20 * 10
        use = {SUPPLY: "power", SUBSTRATE: "ground"}.get(net, "signal")
        script.label(net, "metal2", (mid - 50, y - 50, mid + 50, y + 50), port, use)

    # write GDS and LEF
    gds = outdir / f"{CELL}.gds"
    script.add(f"save {CELL}")
    script.add("select top cell")
    script.add("puts stdout \"EMPIX-BBOX [box values]\"")
    script.add(f"gds write {gds}")
    script.add(f"lef write {outdir / CELL}.lef -hide")
    tcl = outdir / f"{CELL}.tcl"
    tcl.write_text(magic.guarded(script.text()))
    say(f"wrote {tcl.relative_to(root)}, running Magic")
    log = magic.run(tcl, rundir, rundir / f"{CELL}.log")
    for path in (gds, outdir / f"{CELL}.lef"):
        if not path.exists() or path.stat().st_size == 0:
            raise RuntimeError(f"Magic wrote no {path}")
    # mark the abstract as generated, since lef/ holds a committed copy
    lef = outdir / f"{CELL}.lef"
    lef.write_text("# Generated by `make layout` (empix/layout) from cells/sky130/channel.spice. Do not edit.\n" + lef.read_text())

    box = next(line for line in log.splitlines() if line.startswith("EMPIX-BBOX")).split()[1:]
    x1, y1, x2, y2 = (int(v) * magic.UNIT / 1000 for v in box)
    say(f"{CELL}: {x2 - x1:.2f} um x {y2 - y1:.2f} um = {(x2 - x1) * (y2 - y1):.0f} um2")
    say(f"wrote {gds.relative_to(root)} in {time.time() - started:.1f} s")
    return gds


def paint(script, rows, column, columns, channel, specs):
    """Rows, resistor column, MIM columns and the channel into the top cell."""
    for row in rows:
        for cell, name, x, v in row.instances:
            script.place(cell, name, x, row.real_y(v) if row.facing == "up" else row.base - v)
        for layer, rect in row.shapes:
            script.paint(layer, row.real(rect))
        for net, x, v in row.pins:
            y1, y2 = sorted((row.real_y(v), row.real_y(row.front)))
            script.paint("metal1", (x - M1_PIN // 2, y1, x + M1_PIN // 2, y2))
        for net, rect in row.wells:
            script.paint("nwell", row.real(rect))
    if column.chains:
        for chain, index, x, y in column.strips:
            script.place(specs[(chain.model, chain.width, chain.strip_length)][0],
                         f"{chain.names[0]}_{index}", x, y)
        for layer, rect in column.shapes:
            script.paint(layer, rect)
        taps = []
        tap_strip(taps, "nfet", column.x - COLUMN_GAP + 300, column.right + 300)
        for layer, rect in taps:
            script.paint(layer, rows[0].real(rect))
    for c in columns:
        paint_cap_column(script, c)
    channel.paint(script)
