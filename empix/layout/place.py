"""Row, resistor column and MIM placement"""

from dataclasses import dataclass, field

from .blocks import CapGroup, matches, split_chain
from .cells import shift, strip_geometry
from .channel import Pin, M1_PIN, TRACK_PITCH

# SKY130 rules and clearances used by the painter, in nm
M1_SPACE = 140
LI_SPACE = 170
DIFF_SPACE = 270
POLY_SPACE = 210
WELL_ENCLOSE = 180
WELL_SPACE = 1270
NWELL_TO_NDIFF = 600
PIN_PITCH = {"up": 460, "down": 660}
TAP_M1 = (0, 230)
TAP_DIFF = (30, 200)
GATE_TO_TAP = 240
RES_TO_TAP = 480
RES_SPACE = 210
MIM_SPACE = 1200
MIM_DENSE = 900
MIM_TO_M3 = 1450
COLUMN_GAP = 1200
TOP_STRAP = 600
BOTTOM_STRAP = 480


def ceil10(value):
    return -(-value // 10) * 10


# ---------------------------------------------------------------- transistor rows

@dataclass
class Row:
    name: str
    facing: str
    items: list
    shapes: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    wells: list = field(default_factory=list)
    extents: list = field(default_factory=list)
    front: int = 0
    back: int = 0
    right: int = 0
    base: int = 0

    def real(self, rect):
        x1, v1, x2, v2 = rect
        if self.facing == "up":
            return (x1, self.base + v1, x2, self.base + v2)
        return (x1, self.base - v2, x2, self.base - v1)

    def real_y(self, v):
        return self.base + v if self.facing == "up" else self.base - v

    def spans(self, names):
        xs = [x for item, x1, x2 in self.extents
              if any(matches(n, p) for n in item.names for p in names) for x in (x1, x2)]
        return (min(xs), max(xs)) if xs else None


def tap_strip(shapes, kind, x1, x2):
    diff, contact = ("nsd", "nsc") if kind == "pfet" else ("psd", "psc")
    shapes.append((diff, (x1, TAP_DIFF[0], x2, TAP_DIFF[1])))
    shapes.append(("locali", (x1 + 40, TAP_DIFF[0], x2 - 40, TAP_DIFF[1])))
    shapes.append((contact, (x1 + 120, TAP_DIFF[0], x2 - 120, TAP_DIFF[1])))
    shapes.append(("viali", (x1 + 120, TAP_DIFF[0], x2 - 120, TAP_DIFF[1])))
    shapes.append(("metal1", (x1 + 60, TAP_M1[0], x2 - 60, TAP_M1[1])))


def segment_start(previous, kind):
    """Left edge of a segment, clear of the wells and diffusion before it."""
    if previous is None:
        return 0
    last_kind, last_end, last_well = previous
    if last_kind == "nfet" and kind == "pfet":
        return ceil10(last_end + NWELL_TO_NDIFF + WELL_ENCLOSE)
    if last_kind == "pfet" and kind == "nfet":
        return ceil10(last_well + NWELL_TO_NDIFF)
    if last_kind == "pfet":
        return ceil10(last_well + WELL_SPACE + WELL_ENCLOSE)
    return ceil10(last_end + DIFF_SPACE)


def place_mos_row(row, substrate):
    """Blocks left to right in row coordinates, where +v points at the channel."""
    pitch = PIN_PITCH[row.facing]
    gate_v = TAP_DIFF[1] + GATE_TO_TAP
    segments = []
    for block in row.items:
        if block.kind == "nfet" and block.body != substrate:
            raise ValueError(f"{block.names[0]}: an nfet's body must be {substrate}")
        key = (block.kind, block.body)
        if segments and segments[-1][0] == key:
            segments[-1][1].append(block)
        else:
            segments.append((key, [block]))

    fronts, previous = [], None
    for (kind, body), blocks in segments:
        start = segment_start(previous, kind)
        tap_x = start + 60 + M1_PIN // 2
        row.pins.append((body, tap_x, TAP_M1[0]))
        m1_right, last_pin = tap_x + M1_PIN // 2, tap_x
        diff_right = poly_right = li_right = -10**9
        diff_top = 0
        shared, bar_right = None, None
        for block in blocks:
            g = block.geometry
            lift = gate_v - g["gates"][0][0]
            share = (shared is not None and shared.gate == block.gate
                     and len(g["gates"]) == 1 == len(shared.geometry["gates"]))

            # add the gate stub
            if not share:
                gate_x = max(m1_right + M1_SPACE + M1_PIN // 2, last_pin + pitch, li_right + LI_SPACE + 150)
                row.pins.append((block.gate, gate_x, gate_v - 60))
                m1_right, last_pin = gate_x + M1_PIN // 2, gate_x
                bar_left, li_right = gate_x - 150, gate_x + 100
            else:
                bar_left = bar_right - 10

            # place the body
            nets = block.strips * block.copies
            first = next(i for i, n in enumerate(nets) if n is not None)
            offset = ceil10(max(last_pin + pitch - g["strips"][first][0],
                                m1_right + M1_SPACE - g["m1"][0],
                                diff_right + DIFF_SPACE - g["diff"][0],
                                poly_right + POLY_SPACE - g["poly"][0],
                                li_right + LI_SPACE - g["li"][0] if not share else -10**9))
            for index, dx in enumerate(g["offsets"]):
                row.instances.append((block.cell, f"{block.names[0]}_{index}", offset + dx, lift))

            # tie gate rows in li
            for y1, y2, x1, x2 in g["gates"]:
                row.shapes.append(("locali", (bar_left, y1 + lift, x2 + offset + 80, y2 + lift)))
                if not share:
                    row.shapes.append(("viali", (gate_x - 70, y1 + lift, gate_x + 100, y2 + lift)))
            bar_right = max(x2 for _, _, _, x2 in g["gates"]) + offset + 80

            # list strips as pins
            for net, (x, a, b) in zip(nets, g["strips"]):
                if net is None:
                    continue
                if x + offset < last_pin + pitch:
                    raise ValueError(f"{block.names[0]}: fingers closer than the pin pitch")
                row.pins.append((net, x + offset, a + lift))
                last_pin = x + offset
                fronts.append(b + lift)
            m1_right = max(m1_right, g["m1"][2] + offset)
            diff_right, poly_right = g["diff"][2] + offset, g["poly"][2] + offset
            li_right = max(g["li"][2] + offset, bar_right)
            diff_top = max(diff_top, g["diff"][3] + lift, g["poly"][3] + lift)
            row.extents.append((block, g["diff"][0] + offset, g["diff"][2] + offset))
            shared = block

        # draw tap and well
        end = max(m1_right, diff_right, poly_right, li_right)
        tap_strip(row.shapes, kind, start, end)
        row.right = max(row.right, end)
        if kind == "pfet":
            well = (start - WELL_ENCLOSE, TAP_DIFF[0] - WELL_ENCLOSE, end + WELL_ENCLOSE, diff_top + WELL_ENCLOSE)
            row.wells.append((body, well))
            row.right = max(row.right, well[2])
            previous = (kind, end, well[2])
        else:
            previous = (kind, max(diff_right, poly_right), None)
    row.front = max(fronts)
    row.back = min([TAP_M1[0]] + [w[1] for _, w in row.wells])


# ---------------------------------------------------------------- resistor column

@dataclass
class Column:
    chains: list
    x: int = 0
    strips: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    extents: list = field(default_factory=list)
    right: int = 0

    def spans(self, names):
        xs = [x for chain, x1, x2 in self.extents
              if any(matches(n, p) for n in chain.names for p in names) for x in (x1, x2)]
        return (min(xs), max(xs)) if xs else None


def place_column(column, reference, base, top):
    """Strips between the substrate tap at base and the top edge, chains side by side.
    A chain end reaches the channel in metal1 over its own strip."""
    head = reference["heads"][1][3] - reference["heads"][1][1]
    floor = base + TAP_DIFF[1] + RES_TO_TAP
    longest = (top - floor - 2 * head) / 1000 + 0.16
    body = reference["body"][2] - reference["body"][0]
    x = column.x
    column.strips, column.shapes, column.pins, column.extents = [], [], [], []
    for chain in column.chains:
        chain.strips, chain.strip_length = split_chain(chain, longest)
        g = strip_geometry(reference, chain.strip_length)
        y0 = floor - g["heads"][0][1]
        xs = []
        for index in range(chain.strips):
            xs.append(x)
            column.strips.append((chain, index, x, y0))
            x += body + RES_SPACE

        # link heads in zigzag
        bottom, top_head = shift(g["head_m1"][0], dy=y0), shift(g["head_m1"][1], dy=y0)
        half = (bottom[2] - bottom[0]) // 2
        for index in range(chain.strips - 1):
            a, b = xs[index], xs[index + 1]
            if index % 2 == 0:
                column.shapes.append(("metal1", (a - half, top_head[3] - 260, b + half, top_head[3])))
            else:
                column.shapes.append(("metal1", (a - half, bottom[1], b + half, bottom[1] + 260)))

        # pin the chain ends
        column.pins.append(Pin(chain.ends[0], xs[0], "lower", start=bottom[3] - 100))
        if chain.strips % 2:
            column.pins.append(Pin(chain.ends[1], xs[-1], "drop", start=top_head[1] + 100))
        else:
            column.pins.append(Pin(chain.ends[1], xs[-1], "lower", start=bottom[3] - 100))
        column.extents.append((chain, xs[0] - body // 2, xs[-1] + body // 2))
    column.right = x - RES_SPACE - body // 2


# ---------------------------------------------------------------- MIM capacitors

@dataclass
class CapColumn:
    group: CapGroup
    count: int
    side: str
    x: int = 0
    units: list = field(default_factory=list)
    pins: list = field(default_factory=list)

    @property
    def geometry(self):
        return self.group.geometry


def unit_pitch(group):
    g = group.geometry
    return g["cap"][3] - g["cap"][1] + MIM_DENSE


def column_height(group, count):
    plate = group.geometry["plate"]
    return plate[3] - plate[1] + (count - 1) * unit_pitch(group)


def fits(height, group):
    """Unit rows that fit a band of the given height."""
    count = 0
    while group is not None and column_height(group, count + 1) <= height:
        count += 1
    return count


def free_intervals(x1, x2, taken):
    spans, cursor = [], x1
    for a, b in sorted(taken):
        if a > cursor:
            spans.append((cursor, a))
        cursor = max(cursor, b)
    if cursor < x2:
        spans.append((cursor, x2))
    return spans


def fill_band(groups, patterns, side, rows, x1, x2, taken):
    """Unit columns left to right in the free x of a band.  Columns keep one grid
    in both bands, so that straps from above and below meet only their own kind."""
    columns = []
    if rows < 1:
        return columns
    free = free_intervals(x1, x2, taken)
    for pattern in patterns:
        for group in groups:
            if not all(matches(n, pattern) for n in group.names):
                continue
            plate = group.geometry["plate"]
            width = plate[2] - plate[0]
            pitch = width + MIM_SPACE
            while group.left and free:
                a, b = free[0]
                a = x1 + -(-(a - x1) // pitch) * pitch
                if b - a < width:
                    free.pop(0)
                    continue
                count = min(group.left, rows)
                columns.append(CapColumn(group, count, side, a - plate[0]))
                group.left -= count
                free[0] = (a + width + MIM_SPACE, b)
    return columns


def anchor_filters(groups, anchors, parts, width):
    """Supply filters centred over the devices that the floor plan names."""
    for group in groups:
        group.left = len(group.names)
    anchored = []
    for pattern, names in anchors.items():
        for group in groups:
            if not group.left or not all(matches(n, pattern) for n in group.names):
                continue
            spans = [s for s in (part.spans(names) for part in parts) if s]
            if not spans:
                raise ValueError(f"{pattern}: nothing drawn under the names {names}")
            centre = (min(s[0] for s in spans) + max(s[1] for s in spans)) // 2
            plate = group.geometry["plate"]
            x = centre - (plate[0] + plate[2]) // 2
            x = min(max(x, -plate[0]), width - plate[2]) // 10 * 10
            while group.left:
                anchored.append(CapColumn(group, 1, "above", x))
                group.left -= 1
                x += plate[2] - plate[0] + MIM_SPACE
    return anchored


def fill_bands(groups, anchored, plan, channel, low, high, width):
    """Unit columns below the channel, then above it beside the filters."""
    spare = 3 * TRACK_PITCH
    floor = channel.metal3_bottom() - MIM_TO_M3 - (low.base - low.back)
    roof = channel.top + high.front - high.back
    base = channel.metal3_top() + spare + MIM_TO_M3
    for c in anchored:
        roof = max(roof, base + column_height(c.group, 1))
    unit = max(groups, key=lambda g: len(g.names)) if groups else None
    rows_below, rows_above = fits(floor, unit), max(1, fits(roof - base, unit))
    taken = [(c.x + c.geometry["plate"][0] - MIM_SPACE, c.x + c.geometry["plate"][2] + MIM_SPACE)
             for c in anchored]

    # grow the upper band
    while rows_above <= 50:
        for group in groups:
            group.left = len(group.names) - sum(c.count for c in anchored if c.group is group)
        below = fill_band(groups, plan["below"], "below", rows_below, 0, width, [])
        above = fill_band(groups, plan["above"], "above", rows_above, 0, width, taken)
        if not any(group.left for group in groups):
            return below + above
        rows_above += 1
    raise ValueError("the MIM units find no room")


def stack_units(column, edge):
    """Unit origins, from the plate edge nearest the channel outward."""
    g = column.geometry
    pitch = unit_pitch(column.group)
    if column.side == "above":
        column.units = [edge - g["plate"][1] + i * pitch for i in range(column.count)]
    else:
        column.units = [edge - g["plate"][3] - i * pitch for i in range(column.count)]


def cap_extent(column):
    g = column.geometry
    ys = [y + g["plate"][1] for y in column.units] + [y + g["plate"][3] for y in column.units]
    return (column.x + g["plate"][0], min(ys), column.x + g["plate"][2], max(ys))


def cap_pins(column):
    g = column.geometry
    return [Pin(column.group.top, column.x + g["top_x"], "cap", column.side, TOP_STRAP),
            Pin(column.group.bottom, column.x + g["bottom_x"], "cap", column.side, BOTTOM_STRAP)]


def set_strap_ends(column):
    g = column.geometry
    m4 = [(y + g["m4"][1], y + g["m4"][3]) for y in column.units]
    for pin in column.pins:
        pin.start = max(b for _, b in m4) - 100 if column.side == "below" else min(a for a, _ in m4) + 100


def check_filters(anchored, shun, high, column):
    """A supply filter must lie over neither the shaper string nor the sensitive nets."""
    for c in anchored:
        x1, x2 = c.x + c.geometry["plate"][0], c.x + c.geometry["plate"][2]
        spans = [column.spans(shun["chains"])]
        spans += [(x - M1_PIN, x + M1_PIN) for net, x, _ in high.pins if net in shun["nets"]]
        for span in spans:
            if span and x1 < span[1] and span[0] < x2:
                raise ValueError(f"{c.group.names[0]} would lie over {shun}; move its anchor")


def paint_cap_column(script, column):
    g = column.geometry
    for index, y in enumerate(column.units):
        script.place(column.group.cell, f"{column.group.names[0]}_{column.x // 10}_{index}", column.x, y)

    # merge plates, run straps
    ys = sorted(column.units)
    for a, b in zip(ys, ys[1:]):
        script.paint("metal3", (column.x + g["plate"][0], a + g["plate"][3] - 10,
                                column.x + g["plate"][2], b + g["plate"][1] + 10))
    low, high = ys[0] + g["m4"][1], ys[-1] + g["m4"][3]
    for x, width in ((column.x + g["top_x"], TOP_STRAP), (column.x + g["bottom_x"], BOTTOM_STRAP)):
        script.paint("metal4", (x - width // 2, low + 100, x + width // 2, high - 100))
