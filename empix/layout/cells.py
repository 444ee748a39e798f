"""Device cells from Magic's sky130 generators"""

from . import magic

GENERATORS = {
    "sky130_fd_pr__nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1",
}
RESISTOR_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}


def cell_specs(prefix, rows, chains, groups, reference=None):
    """Cell name, generator and parameters of every distinct device, transistors first."""
    specs = {}
    for row in rows:
        for block in row.items:
            key = block.key + (row.facing,)
            if key in specs:
                continue
            if block.model not in GENERATORS:
                raise ValueError(f"{block.names[0]}: no generator for {block.model}")

            # put gate contacts on the back
            down = row.facing == "down"
            params = {"w": block.width, "l": block.length, "nf": block.fingers, "m": block.rows,
                      "guard": 0, "topc": int(down), "botc": int(not down), "full_metal": 1,
                      "viasrc": 100, "viadrn": 100, "viagate": 0}
            specs[key] = (f"{prefix}_{block.kind}_{len(specs)}", GENERATORS[block.model], params)
    for group in groups:
        key = ("mim", group.width, group.length)
        if key not in specs:
            params = {"w": group.width, "l": group.length, "nx": 1, "ny": 1}
            specs[key] = (f"{prefix}_mim_{len(specs)}", GENERATORS["sky130_fd_pr__cap_mim_m3_1"], params)
    for chain in chains:
        length = reference or chain.strip_length
        key = (chain.model, chain.width, length)
        if key not in specs:
            suffix = RESISTOR_WIDTHS.get(round(chain.width, 2))
            if suffix is None:
                raise ValueError(f"{chain.names[0]}: no generator for width {chain.width} um")
            params = {"w": chain.width, "l": length, "nx": 1, "m": 1, "guard": 0}
            specs[key] = (f"{prefix}_res_{len(specs)}", f"{chain.model}_{suffix}", params)
    return specs


def cell_script(specs):
    lines = []
    for name, generator, params in specs.values():
        values = " ".join(f"{k} {v}" for k, v in params.items())
        lines += [f"load {name}",
                  "box values 0 0 0 0",
                  f"set params [dict merge [sky130::{generator}_defaults] {{{values}}}]",
                  f"sky130::{generator}_draw $params",
                  f"save {name}"]
    return lines


def probe_cells(specs, probedir, rundir):
    """Draw every cell once in a scratch folder and read its layers back."""
    path = rundir / "probe.tcl"
    lines = [f"cd {probedir}"] + cell_script(specs)
    path.write_text(magic.guarded("\n".join(lines) + "\n"))
    magic.run(path, rundir, rundir / "probe.log")
    return {name: magic.read_mag(probedir / f"{name}.mag") for name, _, _ in specs.values()}


def bbox(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


def flip(rect):
    x1, y1, x2, y2 = rect
    return (x1, -y2, x2, -y1)


def shift(rect, dx=0, dy=0):
    x1, y1, x2, y2 = rect
    return (x1 + dx, y1 + dy, x2 + dx, y2 + dy)


def widen(rect, dx):
    x1, y1, x2, y2 = rect
    return (x1, y1, x2 + dx, y2)


def mos_geometry(layers, facing):
    """Strip columns, gate rows and extents of a MOS cell, with +y towards the channel."""
    turn = flip if facing == "down" else (lambda r: r)

    # collect strip columns
    columns = {}
    for x1, y1, x2, y2 in (turn(r) for n in ("ndiffc", "pdiffc") for r in layers.get(n, [])):
        columns.setdefault((x1 + x2) // 2, []).append((y1, y2))
    strips = [(x, min(a for a, _ in ys) - 60, max(b for _, b in ys) + 60)
              for x, ys in sorted(columns.items())]

    # collect gate contact rows
    gates = {}
    for x1, y1, x2, y2 in (turn(r) for r in layers.get("polycont", [])):
        gates.setdefault((y1, y2), []).append((x1, x2))
    rows = [(y1, y2, min(a for a, _ in xs), max(b for _, b in xs)) for (y1, y2), xs in sorted(gates.items())]

    diff = bbox([turn(r) for n in ("ndiff", "pdiff", "ndiffc", "pdiffc", "nmoslvt", "pmoslvt")
                 for r in layers.get(n, [])])
    return {"strips": strips, "gates": rows, "diff": diff,
            "poly": bbox([turn(r) for r in layers.get("poly", [])]),
            "m1": bbox([(x - 130, a, x + 130, b) for x, a, b in strips]),
            "li": bbox([turn(r) for r in layers.get("locali", [])]),
            "offsets": [0]}


def copy_geometry(g, copies, pitch, diff_space, poly_space):
    """Cells of a block side by side, as one geometry."""
    if copies == 1:
        return g
    width = g["diff"][2] - g["diff"][0]
    span = g["strips"][-1][0] - g["strips"][0][0]
    step = max(width + diff_space, span + pitch, g["poly"][2] - g["poly"][0] + poly_space)
    step = -(-step // 10) * 10
    offsets = [i * step for i in range(copies)]
    last = offsets[-1]
    return {"strips": [(x + dx, a, b) for dx in offsets for x, a, b in g["strips"]],
            "gates": [(y1, y2, x1, x2 + last) for y1, y2, x1, x2 in g["gates"]],
            "diff": widen(g["diff"], last), "poly": widen(g["poly"], last),
            "m1": widen(g["m1"], last), "li": widen(g["li"], last), "offsets": offsets}


def res_geometry(layers, length):
    """Heads, head metal and body of a reference strip of the given length."""
    heads = sorted(layers["xpolycontact"], key=lambda r: r[1])
    metal = layers.get("metal1", [])
    head_m1 = [bbox([m for m in metal if m[1] < y2 and m[3] > y1]) for _, y1, _, y2 in heads]
    return {"heads": heads, "head_m1": head_m1, "body": bbox(layers["xpolyres"]), "length": length}


def strip_geometry(reference, length):
    """A strip of another length: the generator centres the body, so the heads move apart."""
    dy = int(round((length - reference["length"]) * 1000 / 2 / 5)) * 5
    return {"heads": [shift(reference["heads"][0], dy=-dy), shift(reference["heads"][1], dy=dy)],
            "head_m1": [shift(reference["head_m1"][0], dy=-dy), shift(reference["head_m1"][1], dy=dy)],
            "body": reference["body"]}


def mim_geometry(layers):
    top = bbox(layers["mimcapcontact"])
    bottom = bbox(layers["via3"])
    return {"cap": bbox(layers["mimcap"]), "plate": bbox(layers["metal3"]), "m4": bbox(layers["metal4"]),
            "top_x": (top[0] + top[2]) // 2, "bottom_x": (bottom[0] + bottom[2]) // 2}
