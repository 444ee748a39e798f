"""Predicted figures of a channel"""

import json
import os
import re
from collections.abc import MutableMapping
from pathlib import Path

import numpy as np

from empix.chain.bias import Devices, solve
from empix.chain.channel import AREA_TOLERANCE, figures, published
from empix.chain.design import CAPACITORS, RESISTORS, Bench, Design, DesignError, Group, Passive
from empix.chain.network import NetworkError
from empix.headroom import instances
from empix.kit import KitError, load_corners, load_kit
from empix.parasitics import ParasiticsError, junction_caps, model_path, read_model
from empix.passives import measure
from empix.tables.build import BuildError, ROOT
from empix.tables.lookup import TableError, load_table
from empix.tables.sweep import load_sweep

CORNERS = ("tt", "ss_hot", "ff_cold")
ROWS = ("peak_mv", "peaking_ns", "power_uw", "enc_e", "excursion_e", "input_dc_mv", "kv", "gbw_mhz", "unity_mhz")

# Instance names of the channel by role; a name with a unit index ends in _N or N
# The IREF_FB mirror's two devices are told apart by their whole names, because both end in a digit.
ROLES = {
    "XMN1": "csa_n1", "XMN2": "csa_n2", "XMP4": "csa_p4", "XMP5": "csa_header", "XMP6": "csa_diode",
    "XRFC": "csa_filter_r", "XCFC": "csa_filter_c", "XCF": "cf", "XMRF": "rfed",
    "XMN1R": "rep_n1", "XMN2R": "rep_n2", "XMP4R": "rep_p4", "XMP5R": "rep_header", "XMRR": "rfed_replica",
    "XMPF0": "fb_diode", "XMPF1": "fb_mirror",
    "XMPS": "bias_p", "XMNBD": "bias_diode", "XMNB": "bias_n", "XMPB": "vbp_diode",
    "XRI": "ri", "XRSH": "rsh", "XCD": "cdiff", "XCSH": "csh",
    "XMN1S": "sh_n1", "XMN2S": "sh_n2", "XMP4S": "sh_p4", "XMP5S": "sh_header", "XMP8": "sh_diode",
    "XRFS": "sh_filter_r", "XCFS": "sh_filter_c",
}
PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")


class PredictError(Exception):
    pass


def configuration(kit_name):
    return ROOT / "signoff" / f"frontend_{kit_name}.toml"


def netlist_path(kit_name):
    return ROOT / "cells" / kit_name / "channel.spice"


def role_of(name):
    upper = name.upper()
    for stem in (upper, re.sub(r"_\d+$", "", upper), re.sub(r"\d+$", "", upper)):
        if stem in ROLES:
            return ROLES[stem]
    raise PredictError(f"instance {name} of the channel has no role in the chain")


def read_units(text, cell="channel"):
    """Every instance of the cell as (role, model, width, length), grouped and checked for equal units."""
    groups = {}
    for line, words in instances(text, cell):
        plain = [word for word in words if "=" not in word]
        values = dict((key.lower(), value) for key, value in PARAMETER.findall(line))
        try:
            width, length = float(values["w"]), float(values["l"])
        except (KeyError, ValueError) as error:
            raise PredictError(f"instance {words[0]} has no plain w and l: {line}") from error
        unit = (plain[-1].lower(), width, length)
        role = role_of(words[0])
        if role in groups and groups[role][0] != unit:
            raise PredictError(f"role {role} mixes units {groups[role][0]} and {unit}")
        groups[role] = (unit, groups.get(role, (unit, 0))[1] + 1)
    if not groups:
        raise PredictError(f"no instances of cell {cell}")
    return {role: (unit[0], unit[1], unit[2], count) for role, (unit, count) in groups.items()}


def table_devices(kit):
    """Table devices of the kit by model."""
    sweep = load_sweep(kit)
    return {device.model.lower(): device for device in sweep.devices.values()}


def design_at(kit, corner, units, devices):
    """The design with its passives measured at a corner."""
    transistors = {}
    passive_units = {}
    for role, (model, width, length, count) in units.items():
        if role in CAPACITORS or role in RESISTORS:
            kind = "capacitor" if role in CAPACITORS else "resistor"
            passive_units[role] = ((model, kind, width, length), count)
        elif model in devices:
            transistors[role] = Group(count, width, length, model, devices[model].polarity)
        else:
            raise PredictError(f"role {role} uses {model}, which has no table")
    measured = measure(kit, corner, {unit for unit, _ in passive_units.values()})
    passives = {}
    for role, (unit, count) in passive_units.items():
        values = measured[unit]
        passives[role] = Passive(count, values["value"], values.get("substrate", 0.0), values.get("noise", 0.0),
                                 (unit[2], unit[3]), unit[1])
    return Design(transistors, passives)


class Tables(MutableMapping):
    """Tables of a design's groups by (model, width), each read when first asked for.

    A study that solves part of the channel then needs only the tables of that part.
    """

    def __init__(self, kit, corner, devices, keys):
        self.kit, self.corner, self.devices = kit, corner, devices
        self.loaded = dict.fromkeys(keys)

    def __getitem__(self, key):
        if key not in self.loaded:
            raise KeyError(key)
        if self.loaded[key] is None:
            model, width = key
            self.loaded[key] = load_table(self.kit.name, self.devices[model].name, self.corner.process,
                                          self.corner.temp, width=width)
        return self.loaded[key]

    def __setitem__(self, key, table):
        self.loaded[key] = table

    def __delitem__(self, key):
        del self.loaded[key]

    def __iter__(self):
        return iter(self.loaded)

    def __len__(self):
        return len(self.loaded)


def setting(kit, corner, units, devices):
    """Design, tables and bench of one corner."""
    design = design_at(kit, corner, units, devices)
    tables = Tables(kit, corner, devices, [(group.model, group.width) for group in design.transistors.values()])
    return design, tables, Bench(vdd=corner.vdd, temp=corner.temp)


def load_channel(kit_name, netlist=None):
    """Kit, corners, netlist path, units and table devices of a channel."""
    kit = load_kit(kit_name)
    known = load_corners(configuration(kit.name), ROOT)[1]
    path = Path(netlist or netlist_path(kit.name))
    if not path.is_file():
        raise PredictError(f"netlist {path} is missing")
    return kit, known, path, read_units(path.read_text()), table_devices(kit)


def corner_of(kit, known, name):
    if name not in known:
        raise PredictError(f"corner {name} is not in {configuration(kit.name).name}")
    return known[name]


def inputs(kit_name, corner_name, netlist=None):
    """Design, tables and bench of the committed channel at one corner, for the tests and the shell."""
    try:
        kit, known, _, units, devices = load_channel(kit_name, netlist)
        return setting(kit, corner_of(kit, known, corner_name), units, devices)
    except (KitError, TableError, BuildError, OSError) as error:
        raise PredictError(str(error)) from error


def layout_parasitics(kit, corner, units, design, tables, bench, model):
    """Wiring and drawn junctions of the layout for a design at one corner, as the model scales them."""
    operating = solve(Devices(tables), design, bench)
    folder = ROOT / "build" / kit.name / "junctions" / f"{corner.name}.{os.getpid()}"
    return model.scaled(units) + junction_caps(kit, corner, model.junctions, units, operating.voltages,
                                               bench.vdd, folder)


def spread_of(kit_name, netlist, parasitics):
    """Predicted sigma of each mismatch row at tt, with the layout's parasitics."""
    from empix.mismatch import MismatchError, spreads

    try:
        result = spreads(kit_name, SPREAD_CORNER, netlist, parasitics=parasitics)
    except MismatchError as error:
        raise PredictError(f"the spread of the mismatch rows: {error}") from error
    return {figure: {key: result[figure][key] for key in ("nominal", "sigma", "parts")}
            for figure in ("peak_mv", "peaking_ns", "power_uw", "enc_e", "excursion_e", "gain_sigma")}


def parasitic_model(kit_name):
    """The kit's parasitic model, or None where its channel has no layout yet."""
    path = model_path(kit_name, ROOT)
    return read_model(path) if path.is_file() else None


SPREAD_CORNER = "tt"


def predict(kit_name, corners=CORNERS, netlist=None, write=True, layout=True, spread=True):
    """Every row at each corner on the schematic and with the layout's parasitics, and the published chain.

    With the layout, the spread of the mismatch rows is predicted at tt as well, on the design with
    its parasitics, because sign-off takes its samples on the extracted netlist.
    """
    try:
        kit, known, path, units, devices = load_channel(kit_name, netlist)
        model = parasitic_model(kit.name) if layout else None
        results = {"kit": kit.name, "netlist": str(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path),
                   "corners": {}, "extracted": {}, "published": {},
                   "parasitics": str(model_path(kit.name).relative_to(ROOT)) if model else None}
        for name in corners:
            corner = corner_of(kit, known, name)
            design, tables, bench = setting(kit, corner, units, devices)
            results["corners"][name] = figures(design, tables, bench)
            if model:
                parasitics = layout_parasitics(kit, corner, units, design, tables, bench, model)
                results["extracted"][name] = figures(design, tables, bench, parasitics=parasitics)
                results["extracted"][name]["wiring_ff"] = sum(part.value for part in parasitics) * 1e15
                if spread and name == SPREAD_CORNER:
                    results["spread"] = spread_of(kit.name, netlist, parasitics)
            chain = figures(published(design, bench.kelvin), tables, bench)
            results["published"][name] = {key: chain[key] for key in ("peak_mv", "peaking_ns", "enc_e", "gbw_mhz")}
    except (KitError, TableError, BuildError, DesignError, NetworkError, ParasiticsError) as error:
        raise PredictError(str(error)) from error
    except np.linalg.LinAlgError as error:
        raise PredictError(f"the channel's network cannot be solved ({error}), so a node floats") from error

    if write:
        path = Path(write) if isinstance(write, (str, Path)) else output_path(kit.name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(results, indent=1, default=float) + "\n")
    return results


def output_path(kit_name):
    return ROOT / "build" / kit_name / "predicted.json"


def report(results):
    """Lines of the prediction, a row a figure and a column a corner."""
    corners = list(results["corners"])
    labels = [("peak_mv", "peak (mV)", "{:.1f}"), ("peaking_ns", "peaking time (ns)", "{:.1f}"),
              ("power_uw", "power (uW)", "{:.2f}"), ("enc_e", "ENC (e-)", "{:.1f}"),
              ("enc_strip_thermal_e", "  with the strips' 4kT/R noise (e-)", "{:.1f}"),
              ("enc_parallel_e", "  parallel term (e-)", "{:.1f}"), ("enc_series_e", "  series white term (e-)", "{:.1f}"),
              ("enc_flicker_e", "  1/f term (e-)", "{:.1f}"),
              ("enc_parallel_formula_e", "  0.92 t_p (2qI + R_FED's i_n^2 at DC) (e-)", "{:.1f}"),
              ("shape_weight", "  weight of the real shape (0.92 for CR-RC)", "{:.3f}"),
              ("excursion_e", "supply step excursion (e-)", "{:.0f}"), ("input_dc_mv", "input DC level (mV)", "{:.1f}"),
              ("kv", "K_v at 10 Hz", "{:.0f}"), ("gbw_mhz", "GBW = K_v f_-3dB (MHz)", "{:.1f}"),
              ("unity_mhz", "unity-gain frequency (MHz)", "{:.0f}"), ("cin_ff", "C_IN = K_v C_F (fF)", "{:.0f}"),
              ("collection", "charge collection C_IN / (C_IN + C_DET)", "{:.3f}"),
              ("rfed_mohm", "R_FED from csa_out, IN held (MOhm)", "{:.0f}"),
              ("rfed_from_input_mohm", "  from IN, csa_out held (MOhm)", "{:.0f}"),
              ("rfed_drop_mv", "  drop at the leakage (mV)", "{:.1f}"), ("tau_f_us", "tau_F (us)", "{:.2f}"),
              ("area_um2", f"area estimate, within {AREA_TOLERANCE:.0%} (um2)", "{:.0f}")]
    # Put the layout's figures beside the schematic's at each corner
    extracted = results.get("extracted") or {}
    columns = [(name, results["corners"][name]) for name in corners]
    if extracted:
        columns = [column for name in corners for column in ((name, results["corners"][name]),
                                                                (f"{name} layout", extracted[name]))]
        labels.append(("wiring_ff", "layout wiring and drawn junctions (fF)", "{:.0f}"))
    lines = [f"{'figure':<44}" + "".join(f"{name:>15}" for name, _ in columns)]
    for key, label, form in labels:
        lines.append(f"{label:<44}" + "".join(f"{form.format(values[key]) if key in values else '':>15}"
                                             for _, values in columns))
    lines.append("")
    if extracted:
        lines.append(f"layout: the schematic with the wiring and drawn junctions of {results['parasitics']}, "
                     "scaled to the design's units")
    else:
        lines.append("layout: no parasitic model for this kit, so only the schematic is predicted")
    lines.append("")
    if results.get("spread"):
        lines.append(f"mismatch at {SPREAD_CORNER} with the layout's parasitics, sigma of each row and its three "
                     "largest parts:")
        for figure, entry in results["spread"].items():
            largest = sorted(entry["parts"].items(), key=lambda item: -item[1])[:3]
            parts = ", ".join(f"{role} {part:.3g}" for role, part in largest)
            nominal = f"of a {entry['nominal']:.4g} mV peak" if figure == "gain_sigma" else f"nominal {entry['nominal']:.4g}"
            lines.append(f"  {figure:<12} {nominal:<22} sigma {entry['sigma']:<10.3g} ({parts})")
        lines.append("")
    lines.append("published chain on the same core, bias, R_FED and R_I (C_F 15 fF, C_DIFF 165 fF, C_SH 15 fF, "
                 "R_SH 10 MOhm):")
    for key, label, form in (entry for entry in labels if entry[0] in results["published"][corners[0]]):
        lines.append(f"{label:<44}" + "".join(f"{form.format(results['published'][name][key]):>15}" for name in corners))
    return lines
