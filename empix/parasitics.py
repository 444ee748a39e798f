"""Wiring parasitics of the channel"""

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from empix.chain.channel import TRANSISTOR_MARGIN, MIM_MARGIN, STRIP_MARGIN
from empix.chain.design import CAPACITORS, RESISTORS, STRING_ROLE, STRING_TERMINALS, TRANSISTORS
from empix.headroom import instances
from empix.study import ROOT

FEMTO = 1e-15

# Ports of the channel as the chain names them
# VCP is not connected in the biased core, and every bench holds it at a DC level, so its wiring
# goes to AC ground.
PORTS = {"IN": "IN", "OUT": "OUT", "VDDA": "vdd", "VSS": "0", "IREF_CSA": "iref_csa", "IREF_SH": "iref_sh",
         "IREF_FB": "iref_fb", "VCN": "vcn", "VCP": "0"}
GROUNDS = ("0",)

# Poly strip chains by role, with their ends and the label of their inner nodes in the network
STRIPS = {
    "ri": ("csa_out", "xd", "R_I"),
    "rsh": ("x", "OUT", "R_SH"),
    "csa_filter_r": ("iref_csa", "hgc", "csa filter"),
    "sh_filter_r": ("iref_sh", "hgs", "sh filter"),
}

# Ends of each capacitor role
PLATES = {
    "cf": ("IN", "csa_out"),
    "cdiff": ("xd", "x"),
    "csh": ("x", "OUT"),
    "csa_filter_c": ("hgc", "vdd"),
    "sh_filter_c": ("hgs", "vdd"),
}

# Chains whose inner nodes the network names LABEL.INDEX, by label: the role that forms them and its ends
CHAINS = {label: (role, start, end) for role, (start, end, label) in STRIPS.items()}
CHAINS[STRING_ROLE] = (STRING_ROLE, STRING_TERMINALS[0], STRING_TERMINALS[2])

WIRE = re.compile(r"^C\w*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
LENGTH = re.compile(r"\bl\s*=\s*(\S+)", re.I)


class ParasiticsError(Exception):
    pass


def model_path(kit_name, root=ROOT):
    return Path(root) / "cells" / kit_name / "parasitics.toml"


def extracted_path(root=ROOT):
    return Path(root) / "build" / "extracted" / "channel.spice"


# Extraction
def read_wiring(text):
    """Every capacitor of an extracted netlist as (net, net, farads), strictly."""
    wiring = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped[0] not in "Cc":
            continue
        match = WIRE.match(stripped)
        if not match:
            raise ParasiticsError(f"line {number} of the extraction cannot be read as a capacitor: '{stripped}'")
        a, b, word = match.groups()
        try:
            value = float(word)
        except ValueError as error:
            raise ParasiticsError(f"line {number}: capacitance '{word}' is not a number") from error
        if not math.isfinite(value) or value < 0:
            raise ParasiticsError(f"line {number}: capacitance {word} is not a finite, positive value")
        wiring.append((a, b, value))
    if not wiring:
        raise ParasiticsError("the extraction holds no wiring capacitance")
    return wiring


def resistor_pieces(text):
    """Poly resistor instances of an extracted netlist as (net, net, length)."""
    pieces = []
    for line, words in instances(text, "channel"):
        plain = [word for word in words if "=" not in word]
        if not any("res_" in word.lower() for word in plain[-1:]):
            continue
        found = LENGTH.search(line)
        if len(plain) < 4 or not found:
            raise ParasiticsError(f"resistor instance cannot be read: {line}")
        pieces.append((plain[1], plain[2], float(found.group(1))))
    return pieces


def inner_nets(extracted_text, pieces):
    """Nets that only resistor pieces reach: the inner nets of the strip chains."""
    terminals = set(PORTS)
    for _, words in instances(extracted_text, "channel"):
        plain = [word for word in words if "=" not in word]
        if not any("res_" in word.lower() for word in plain[-1:]):
            terminals.update(plain[1:-1])
    return {net for a, b, _ in pieces for net in (a, b)} - terminals


def string_nodes(schematic_text):
    """Schematic net of each inner node of the R_FED string, by the chain's name for it."""
    units = {}
    for _, words in instances(schematic_text, "channel"):
        name = words[0].upper()
        if re.fullmatch(r"XMRF\d+", name):
            units[int(name[4:])] = (words[1], words[3])
    nodes = {}
    for index in sorted(units)[:-1]:
        nodes[units[index][1]] = f"{STRING_ROLE}.{index + 1}"
    return nodes


def chain_nodes(pieces, inner, start, end, label, strips):
    """Chain node of each inner net of one resistor chain, by its share of the chain's length.

    The chain's ends are netlist names, and its inner nets are those that only resistors reach.
    """
    links = {}
    for a, b, length in pieces:
        links.setdefault(a, []).append((b, length))
        links.setdefault(b, []).append((a, length))
    if start not in links or end not in links:
        raise ParasiticsError(f"the extraction has no resistor chain from {start} to {end}")

    # Walk from the start through inner nets only
    path, reached, net, previous = [], {start: 0.0}, start, None
    while net != end:
        onward = [(other, length) for other, length in links.get(net, [])
                  if other != previous and (other == end or other in inner)]
        if len(onward) != 1:
            raise ParasiticsError(f"the resistor chain from {start} to {end} branches or ends at {net}")
        other, length = onward[0]
        reached[other] = reached[net] + length
        previous, net = net, other
        if other != end:
            path.append(other)

    # Name each inner net after the nearest strip end of the chain
    total = reached[end]
    nodes = {}
    for net in path:
        index = math.floor(reached[net] / total * strips + 0.5)
        nodes[net] = None if index in (0, strips) else f"{label}.{index}"
        if nodes[net] is None:
            nodes[net] = start if index == 0 else end
    return nodes


# Footprints of each net, per unit and per length
def footprints(units):
    """Drawn length of wire of each chain net, taken as the footprint area of the units on it.

    A track runs along the units it serves and a stub reaches each of them, so the wire of a net
    grows with the footprint of its units. The unit is um2 of footprint, and only ratios are used.
    """
    nets = {}

    def add(net, amount):
        if net not in ("0", "vdd"):
            nets[net] = nets.get(net, 0.0) + amount

    for role, (model, width, length, count) in units.items():
        if role in TRANSISTORS:
            area = (width + TRANSISTOR_MARGIN[0]) * (length + TRANSISTOR_MARGIN[1])
            for net in set(TRANSISTORS[role]):
                add(net, count * area)
        elif role == STRING_ROLE:
            area = (width + TRANSISTOR_MARGIN[0]) * (length + TRANSISTOR_MARGIN[1])
            top, gate, bottom, _ = STRING_TERMINALS
            add(gate, count * area)
            add(top, area)
            add(bottom, area)
        elif role in PLATES:
            area = (width + MIM_MARGIN) * (length + MIM_MARGIN)
            for net in PLATES[role]:
                add(net, count * area)
        elif role in STRIPS:
            start, end, label = STRIPS[role]
            area = (width + STRIP_MARGIN[0]) * (length + STRIP_MARGIN[1])
            add(start, area)
            add(end, area)
    return nets


def chain_sizes(units):
    """Unit count and drawn length of each chain, in um."""
    return {label: (units[role][3], units[role][3] * units[role][2]) for label, (role, _, _) in CHAINS.items()
            if role in units}


def chain_node(node):
    """Label and index of an inner node of a chain, or None for any other node."""
    label, dot, index = node.rpartition(".")
    return (label, int(index)) if dot and label in CHAINS and index.isdigit() else None


def _share(index, count):
    """Span of a chain's length that a node holds: half a unit on either side, or half at an end."""
    return max(0.0, (index - 0.5) / count), min(1.0, (index + 0.5) / count)


def spread_node(node, reference, design):
    """Nodes of a design's chain and the share of a reference node's wiring that each takes.

    A node holds the wiring of the length around it, so a node of the reference goes to the
    design's nodes whose lengths overlap its own, in proportion to the overlap.
    """
    found = chain_node(node)
    if found is None:
        return [(node, 1.0)]
    label, index = found
    role, start, end = CHAINS[label]
    if label not in reference or label not in design:
        raise ParasiticsError(f"the parasitic model or the design has no chain {label}")
    old, new = reference[label][0], design[label][0]
    low, high = _share(index, old)
    parts = []
    for target in range(new + 1):
        begin, finish = _share(target, new)
        overlap = min(high, finish) - max(low, begin)
        if overlap > 0:
            parts.append((start if target == 0 else end if target == new else f"{label}.{target}",
                          overlap / (high - low)))
    return parts


# Model
@dataclass(frozen=True)
class Coupling:
    a: str
    b: str
    value: float


@dataclass
class Model:
    kit: str
    couplings: list
    footprints: dict
    total: float
    junctions: list = field(default_factory=list)
    chains: dict = field(default_factory=dict)

    def scaled(self, units):
        """Couplings for a design, each scaled by the footprints of its nets against the reference's.

        A coupling to ground or VDDA follows its one net. A coupling between two nets follows the
        smaller of their two ratios, because the wires can run side by side only as far as the
        shorter one reaches. An inner node of a chain (R_SH, the header filters, R_FED) follows the
        chain's drawn length, and its wiring is spread over the design's own nodes of that chain.
        """
        now = footprints(units)
        sizes = chain_sizes(units)
        ratios = {}
        for net, reference in self.footprints.items():
            ratios[net] = now.get(net, 0.0) / reference if reference > 0 else 1.0

        def ratio_of(net):
            found = chain_node(net)
            if found:
                return sizes[found[0]][1] / self.chains[found[0]][1]
            return ratios.get(net, 1.0)

        lumped = {}
        for coupling in self.couplings:
            own = [ratio_of(net) for net in (coupling.a, coupling.b) if net not in GROUNDS + ("vdd",)]
            value = coupling.value * (min(own) if own else 1.0)
            for a, share_a in spread_node(coupling.a, self.chains, sizes):
                for b, share_b in spread_node(coupling.b, self.chains, sizes):
                    if a != b:
                        lumped[(a, b)] = lumped.get((a, b), 0.0) + value * share_a * share_b
        return [Coupling(a, b, value) for (a, b), value in lumped.items()]

    def on(self, net):
        """Whole wiring capacitance that the model puts on one net, in farads."""
        return sum(coupling.value for coupling in self.couplings if net in (coupling.a, coupling.b))


def netlist_name(node):
    return next((port for port, chain in PORTS.items() if chain == node), node)


def derive(extracted_text, schematic_text, units, kit_name):
    """The model of one layout: every extracted capacitance on the chain's nodes."""
    wiring = read_wiring(extracted_text)
    pieces = resistor_pieces(extracted_text)

    # Name every net as the chain does
    inner = inner_nets(extracted_text, pieces)
    names = dict(PORTS)
    names.update(string_nodes(schematic_text))
    for role, (start, end, label) in STRIPS.items():
        if role in units:
            nodes = chain_nodes(pieces, inner, netlist_name(start), netlist_name(end), label, units[role][3])
            names.update({net: names.get(node, node) for net, node in nodes.items()})

    # Lump the wiring of each pair of chain nodes, leaving out what lies within one node
    lumped = {}
    for a, b, value in wiring:
        pair = tuple(sorted((names.get(a, a), names.get(b, b))))
        if pair[0] != pair[1] and not set(pair) <= set(GROUNDS):
            lumped[pair] = lumped.get(pair, 0.0) + value
    couplings = [Coupling(a, b, value) for (a, b), value in sorted(lumped.items())]
    return Model(kit_name, couplings, footprints(units), sum(value for _, _, value in wiring),
                 read_junctions(extracted_text, schematic_text, units), chain_sizes(units))


def write_model(model, path, source):
    lines = [f"# Generated by `empix parasitics {model.kit}` from {source}. Do not edit.",
             "# Wiring capacitance of the layout between the chain's nodes in fF, the footprint of each net's",
             "# units in um2, against which a resized design's wiring is scaled, and the drawn diffusion of",
             "# each transistor role per unit in um2 and um.",
             "",
             f'kit = "{model.kit}"',
             f"extracted_ff = {model.total / FEMTO:.6g}",
             "", "coupling = ["]
    lines += [f'  {{a = "{coupling.a}", b = "{coupling.b}", ff = {coupling.value / FEMTO:.6g}}},'
              for coupling in model.couplings]
    lines += ["]", "", "junction = ["]
    lines += [f'  {{role = "{junction.role}", node = "{junction.node}", area_um2 = {junction.area:.6g}, '
              f'perimeter_um = {junction.perimeter:.6g}, width_um = {junction.width:.6g}}},'
              for junction in model.junctions]
    lines += ["]", "", "[footprint]"]
    lines += [f'"{net}" = {value:.6g}' for net, value in sorted(model.footprints.items())]
    for label, (count, length) in sorted(model.chains.items()):
        lines += ["", f'[chain."{label}"]', f"count = {count}", f"length_um = {length:.6g}"]
    Path(path).write_text("\n".join(lines) + "\n")


def read_model(path):
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"parasitic model {path} is missing (write it with `empix parasitics KIT`)")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ParasiticsError(f"parasitic model {path} cannot be read: {error}") from error
    try:
        couplings = [Coupling(str(entry["a"]), str(entry["b"]), float(entry["ff"]) * FEMTO)
                     for entry in data["coupling"]]
        junctions = [Junction(str(entry["role"]), str(entry["node"]), float(entry["area_um2"]),
                              float(entry["perimeter_um"]), float(entry["width_um"]))
                     for entry in data["junction"]]
        chains = {str(label): (int(entry["count"]), float(entry["length_um"])) for label, entry in data["chain"].items()}
        model = Model(str(data["kit"]), couplings, {str(net): float(value) for net, value in data["footprint"].items()},
                      float(data["extracted_ff"]) * FEMTO, junctions, chains)
    except (KeyError, TypeError, ValueError) as error:
        raise ParasiticsError(f"parasitic model {path} lacks or garbles {error}") from error
    if not couplings or not junctions:
        raise ParasiticsError(f"parasitic model {path} holds no coupling or no junction")
    for label, (count, length) in chains.items():
        if label not in CHAINS or count < 1 or not length > 0:
            raise ParasiticsError(f"parasitic model {path}: chain {label} of {count} units and {length} um is not one "
                                  "of the channel's chains")
    for coupling in couplings:
        if not math.isfinite(coupling.value) or coupling.value < 0:
            raise ParasiticsError(f"parasitic model {path}: {coupling.a} to {coupling.b} is {coupling.value}")
    for junction in junctions:
        if not all(math.isfinite(value) and value >= 0 for value in (junction.area, junction.perimeter)) \
                or not junction.width > 0:
            raise ParasiticsError(f"parasitic model {path}: the junction of {junction.role} on {junction.node} "
                                  "is not a positive size")
    return model


def write(kit_name, root=ROOT, log=print):
    """Derive the model from the layout's extraction and write it beside the channel's netlist."""
    from empix.predict import read_units

    extracted = extracted_path(root)
    schematic = Path(root) / "cells" / kit_name / "channel.spice"
    for path, hint in ((extracted, "run `make extract`"), (schematic, "the kit has no channel")):
        if not path.is_file():
            raise ParasiticsError(f"{path} is missing ({hint})")
    model = derive(extracted.read_text(), schematic.read_text(), read_units(schematic.read_text()), kit_name)
    path = model_path(kit_name, root)
    write_model(model, path, extracted.relative_to(root))
    log(f"parasitics: {len(model.couplings)} couplings ({sum(c.value for c in model.couplings) / FEMTO:.1f} fF "
        f"of the extraction's {model.total / FEMTO:.1f} fF) and {len(model.junctions)} junctions, "
        f"wrote {path.relative_to(root)}")
    return model


# Junctions of the drawn diffusions
def _netlist_key(node):
    return netlist_name(node).lower()


def read_junctions(extracted_text, schematic_text, units):
    """Drain and source diffusion of each transistor role per unit, by the chain node it lies on.

    The schematic gives no diffusion, so its devices carry only the gate-edge junction that the
    tables hold. Extraction may list source before drain, so each area goes to the net it names.
    """
    names = {net.lower(): node for net, node in PORTS.items()}
    names.update({net.lower(): node for net, node in string_nodes(schematic_text).items()})
    roles = {}
    for role, terminals in TRANSISTORS.items():
        if role in units:
            roles[role] = tuple(_netlist_key(node) for node in terminals)
    string = set(string_nodes(schematic_text)) | {"in", "csa_out"}
    models = {units[role][0] for role in units if role in TRANSISTORS or role == STRING_ROLE}

    found = {}
    for line, words in instances(extracted_text, "channel"):
        plain = [word for word in words if "=" not in word]
        values = dict((key.lower(), value) for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line))
        if plain[-1].lower() not in models:
            continue
        if len(plain) != 6 or not {"ad", "as", "pd", "ps", "w", "l"} <= set(values):
            raise ParasiticsError(f"extracted transistor lacks its terminals or a diffusion figure: {line}")
        drain, gate, source, body = (word.lower() for word in plain[1:5])
        model = plain[5].lower()
        size = (float(values["w"]), float(values["l"]))
        role = None
        for name, (role_drain, role_gate, role_source, role_body) in roles.items():
            if (units[name][0], units[name][1], units[name][2]) == (model, *size) and (gate, body) == \
                    (role_gate, role_body) and {drain, source} == {role_drain, role_source}:
                role = name
        if role is None and STRING_ROLE in units and gate == "fbg" and {drain, source} <= {net.lower() for net in string}:
            role = STRING_ROLE
        if role is None:
            raise ParasiticsError(f"extracted transistor has no role in the chain: {line}")
        try:
            sides = ((drain, float(values["ad"]), float(values["pd"])), (source, float(values["as"]), float(values["ps"])))
        except (KeyError, ValueError) as error:
            raise ParasiticsError(f"extracted transistor lacks a diffusion figure: {line}") from error
        for net, area, perimeter in sides:
            node = names.get(net, net)
            entry = found.setdefault((role, node), [0.0, 0.0])
            entry[0] += area
            entry[1] += perimeter

    # Per unit of the role, or per unit on its own node for the string
    junctions = []
    for (role, node), (area, perimeter) in sorted(found.items()):
        count = 1 if role == STRING_ROLE else units[role][3]
        junctions.append(Junction(role, node, area / count, perimeter / count, units[role][1]))
    return junctions


@dataclass(frozen=True)
class Junction:
    """Diffusion of one unit of a role on one node, in um2 and um, at the unit's drawn width."""
    role: str
    node: str
    area: float
    perimeter: float
    width: float


def body_of(role):
    return STRING_TERMINALS[3] if role == STRING_ROLE else TRANSISTORS[role][3]


def junction_deck(kit, corner, entries):
    """One run that reads capbd of each unit with and without its drawn diffusion, at its own reverse bias."""
    lines = [f"* drawn junctions at {corner.name}"] + kit.header(corner)
    prints = []
    for index, (model, width, length, area, perimeter, node_volts, body_volts) in enumerate(entries):
        size = f"w={width:.6g} l={length:.6g}"
        lines += [f"vd{index} d{index} 0 {node_volts:.9g}", f"vb{index} b{index} 0 {body_volts:.9g}",
                  f"xj{index} d{index} b{index} b{index} b{index} {model} {size} ad={area:.6g} pd={perimeter:.6g}",
                  f"xz{index} d{index} b{index} b{index} b{index} {model} {size}"]
        prints += [f"let u{index}_drawn = @m.xj{index}.m{model}[capbd]", f"let u{index}_bare = @m.xz{index}.m{model}[capbd]",
                   f"print u{index}_drawn u{index}_bare"]
    lines += [".control", "op"] + prints + ["echo empix-tables-done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


JUNCTION_FIGURE = re.compile(r"^u(\d+)_(drawn|bare)\s*=\s*(\S+)$")


def resized_string(junctions, units):
    """Junctions with the R_FED string's inner nodes as the design has them, each at the reference's mean."""
    inner = [junction for junction in junctions if junction.role == STRING_ROLE and chain_node(junction.node)]
    if STRING_ROLE not in units or not inner:
        return list(junctions)
    kept = [junction for junction in junctions if junction not in inner]
    area = sum(junction.area for junction in inner) / len(inner)
    perimeter = sum(junction.perimeter for junction in inner) / len(inner)
    return kept + [Junction(STRING_ROLE, f"{STRING_ROLE}.{index}", area, perimeter, inner[0].width)
                   for index in range(1, units[STRING_ROLE][3])]


def junction_caps(kit, corner, junctions, units, voltages, vdd, folder):
    """Capacitance that each role's drawn diffusion adds between its node and its body, at the bias."""
    from empix.tables.build import BuildError, run_ngspice

    junctions = resized_string(junctions, units)
    level = {"vdd": vdd, "0": 0.0, **voltages}
    kept, entries = [], []
    for junction in junctions:
        body = body_of(junction.role)
        if junction.node == body or junction.role not in units:
            continue
        if junction.node not in level or body not in level:
            raise ParasiticsError(f"the bias gives no level for {junction.node} or {body} of {junction.role}")
        model, width, length, _ = units[junction.role]
        scale = width / junction.width
        kept.append(junction)
        entries.append((model, width, length, junction.area * scale, junction.perimeter * scale,
                        level[junction.node], level[body]))
    if not entries:
        return []
    try:
        log = run_ngspice(kit, junction_deck(kit, corner, entries), Path(folder))
    except BuildError as error:
        raise ParasiticsError(str(error)) from error

    # Read every unit's two figures, strictly
    found = {}
    for line in log.splitlines():
        match = JUNCTION_FIGURE.match(line.strip())
        if match:
            index, kind, word = match.groups()
            try:
                value = float(word)
            except ValueError:
                raise ParasiticsError(f"{folder}: u{index}_{kind} has no number: '{word}'") from None
            if not math.isfinite(value) or (int(index), kind) in found:
                raise ParasiticsError(f"{folder}: u{index}_{kind} is not finite or printed twice")
            found[(int(index), kind)] = value
    caps = []
    for index, junction in enumerate(kept):
        if (index, "drawn") not in found or (index, "bare") not in found:
            raise ParasiticsError(f"{folder}: the junction of {junction.role} on {junction.node} is missing from the log")
        added = found[(index, "drawn")] - found[(index, "bare")]
        if added < 0:
            raise ParasiticsError(f"{folder}: the drawn diffusion of {junction.role} on {junction.node} "
                                  f"takes {added:g} F off its junction")
        count = 1 if junction.role == STRING_ROLE else units[junction.role][3]
        caps.append(Coupling(junction.node, body_of(junction.role), count * added))
    return caps


# Study of the classes of extracted capacitance
STUDY_NETS = ("IN", "csa_out", "xd", "x", "OUT", "R_SH", "hgc", "hgs", "vxc", "vxs", "n1c", "n1s", "fbg",
              "IREF_CSA", "IREF_SH")
HGC_PARTNERS = ("IREF_CSA", "VSS", "vxc", "VCN", "OUT", "xd")


def study_classes(extracted_text, schematic_text, units):
    """Each class of extracted capacitance as (name, what, kept), where kept(a, b) keeps a capacitor."""
    pieces = resistor_pieces(extracted_text)
    inner = inner_nets(extracted_text, pieces)
    strips = set(chain_nodes(pieces, inner, "x", "OUT", "R_SH", units["rsh"][3])) if "rsh" in units else set()

    def members(net):
        return strips if net == "R_SH" else {net}

    classes = [("every wiring capacitance", "all", lambda a, b: False)]
    for net in STUDY_NETS:
        own = members(net)
        what = "the R_SH strips' inner nets" if net == "R_SH" else net
        classes.append((f"{net}: all", f"every capacitance of {what}",
                        lambda a, b, own=own: a not in own and b not in own))
    for net in STUDY_NETS:
        own = members(net)
        what = "the R_SH strips' inner nets" if net == "R_SH" else net
        classes.append((f"{net}: to VDDA", f"the coupling of {what} to VDDA",
                        lambda a, b, own=own: not ({a, b} & own and "VDDA" in (a, b))))
    classes.append(("every net: to VDDA", "every coupling to VDDA", lambda a, b: "VDDA" not in (a, b)))
    classes.append(("hgc: all but VDDA", "every capacitance of hgc but its coupling to VDDA",
                    lambda a, b: "hgc" not in (a, b) or "VDDA" in (a, b)))
    for partner in HGC_PARTNERS:
        classes.append((f"hgc: to {partner}", f"the coupling of hgc to {partner}",
                        lambda a, b, partner=partner: {a, b} != {"hgc", partner}))
    return classes


def variant(extracted_text, kept=None, junctions=True):
    """The extracted netlist without the capacitors that kept refuses, or without drawn diffusion."""
    lines, removed = [], 0.0
    for line in extracted_text.splitlines():
        stripped = line.strip()
        if kept and stripped[:1] in ("C", "c"):
            a, b, value = WIRE.match(stripped).groups()
            if not kept(a, b):
                removed += float(value)
                continue
        if not junctions and stripped[:1] in ("X", "x"):
            line = " ".join(word for word in line.split() if not re.match(r"(ad|as|pd|ps)=", word, re.I))
        lines.append(line)
    return "\n".join(lines) + "\n", removed


def study(kit_name, corner_name="tt", root=ROOT, jobs=None, log=print):
    """Charge and supply benches with one class of extracted capacitance taken out at a time."""
    from concurrent.futures import ThreadPoolExecutor

    from empix import cores
    from empix.predict import read_units
    from empix.study import STUDY_FOLDER, corner_of, run_study

    root = Path(root)
    extracted = extracted_path(root).read_text()
    schematic_path = root / "cells" / kit_name / "channel.spice"
    units = read_units(schematic_path.read_text())
    read_wiring(extracted)
    kit, corner = corner_of(root / "signoff" / f"frontend_{kit_name}.toml", corner_name)
    folder = STUDY_FOLDER / "parasitics"
    folder.mkdir(parents=True, exist_ok=True)

    # Write every variant
    variants = [("extraction", "nothing", extracted_path(root), 0.0), ("schematic", "the schematic", schematic_path, 0.0)]
    text, _ = variant(extracted, junctions=False)
    (folder / "junctions.spice").write_text(text)
    variants.append(("drawn junctions", "the drawn diffusion of every transistor", folder / "junctions.spice", 0.0))
    for index, (name, what, kept) in enumerate(study_classes(extracted, schematic_path.read_text(), units)):
        text, removed = variant(extracted, kept)
        path = folder / f"class{index}.spice"
        path.write_text(text)
        variants.append((name, what, path, removed))

    def run(entry):
        name, what, path, removed = entry
        label = re.sub(r"[^A-Za-z0-9]+", "_", name).strip("_")
        charge = run_study(root / "benches" / "charge.sp", path, kit, corner, {}, ("peak_mv", "peaking_ns"),
                           folder=folder / f"{label}-charge")
        supply = run_study(root / "benches" / "supply.sp", path, kit, corner, {}, ("excursion_e",),
                           folder=folder / f"{label}-supply")
        log(f"parasitics: without {what}: {charge['peak_mv']:.2f} mV, {charge['peaking_ns']:.1f} ns, "
            f"{supply['excursion_e']:.1f} e-")
        return name, what, removed, {**charge, **supply}

    with ThreadPoolExecutor(max_workers=max(1, jobs or cores())) as pool:
        results = list(pool.map(run, variants))
    return corner, results


def study_report(kit_name, corner, results, commit):
    base = results[0][3]
    lines = [f"# Classes of extracted capacitance, {kit_name} at {corner.name}", "",
             f"Made by `empix parasitics {kit_name} --study` at commit {commit}, with the charge and supply "
             "benches on the extracted netlist less one class of capacitance at a time.", "",
             "| Taken out | Removed (fF) | Peak (mV) | Change | Peaking time (ns) | Change | Supply step (e-) | Change |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for name, what, removed, figures in results:
        changes = [figures[key] - base[key] for key in ("peak_mv", "peaking_ns", "excursion_e")]
        lines.append(f"| {what} | {removed / FEMTO:.1f} | {figures['peak_mv']:.2f} | {changes[0]:+.2f} | "
                     f"{figures['peaking_ns']:.1f} | {changes[1]:+.1f} | {figures['excursion_e']:.1f} | {changes[2]:+.1f} |")
    return "\n".join(lines) + "\n"
