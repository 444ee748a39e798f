"""Table sweeps"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from empix.kit import Corner, KitError

QUANTITIES = ("ID", "GM", "GDS", "GMB", "CGG", "CGS", "CGD", "CDD", "CDG", "CDS", "CSG", "CSD", "CSS", "VT", "VDSAT")
NOISE_QUANTITIES = ("STH", "SFL", "EF")
OP_QUANTITIES = QUANTITIES[1:]

UNITS = {"ID": "A", "GM": "S", "GDS": "S", "GMB": "S", "CGG": "F", "CGS": "F", "CGD": "F",
         "CDD": "F", "CDG": "F", "CDS": "F", "CSG": "F", "CSD": "F", "CSS": "F", "VT": "V", "VDSAT": "V",
         "STH": "A^2/Hz", "SFL": "A^2/Hz at 1 Hz", "EF": "1", "L": "um", "W": "um", "VGS": "V", "VDS": "V", "VSB": "V"}

TERM = re.compile(r"\s*([+-]?)\s*([a-z]\w*)\s*")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: int
    lengths: tuple
    widths: tuple = ()


@dataclass(frozen=True)
class Sweep:
    width: float
    vgs: np.ndarray
    vds: tuple
    vsb: tuple
    processes: tuple
    temperatures: tuple
    noise_vgs: np.ndarray
    noise_vds: tuple
    noise_frequencies: tuple
    devices: dict
    path: str
    size: str
    formulas: dict
    noise_prefix: str
    noise_separator: str
    flicker: str

    def vds_axis(self):
        return np.concatenate([_axis(segment) for segment in self.vds])

    def widths(self, device):
        """Every width a device is swept at, the sweep's own first."""
        return (self.width,) + device.widths


def _axis(spec):
    """Points of a sweep from its start, stop and step, rounded to 0.1 mV."""
    start, stop, step = (float(spec[key]) for key in ("start", "stop", "step"))
    count = int(round((stop - start) / step)) + 1
    if count < 2 or abs(start + (count - 1) * step - stop) > 1e-9:
        raise KitError(f"sweep {spec} does not reach its stop in whole steps")
    return np.round(start + step * np.arange(count), 4)


def formula_terms(text):
    """Signed parameter names of a sum such as 'cgso - cgs'."""
    terms = []
    position = 0
    for match in TERM.finditer(text):
        if match.start() != position or (terms and not match.group(1)):
            raise KitError(f"formula '{text}' is not a sum of operating-point parameters")
        terms.append((-1.0 if match.group(1) == "-" else 1.0, match.group(2)))
        position = match.end()
    if position != len(text) or not terms:
        raise KitError(f"formula '{text}' is not a sum of operating-point parameters")
    return terms


def load_sweep(kit):
    data = kit.sweep
    if not data:
        raise KitError(f"kit {kit.name} describes no table sweep")
    try:
        devices = {}
        for name, entry in data["devices"].items():
            polarity = {"n": 1, "p": -1}[entry["polarity"]]
            devices[name] = Device(name, entry["model"], polarity,
                                   tuple(float(length) for length in entry["lengths"]),
                                   tuple(float(width) for width in entry.get("widths", ())))
        op = dict(data["op"])
        formulas = {quantity: formula_terms(op[quantity]) for quantity in OP_QUANTITIES}
        sweep = Sweep(width=float(data["width"]),
                      vgs=_axis(data["vgs"]),
                      vds=tuple(data["vds"]),
                      vsb=tuple(float(value) for value in data["vsb"]),
                      processes=tuple(data["processes"]),
                      temperatures=tuple(float(value) for value in data["temperatures"]),
                      noise_vgs=_axis(data["noise_vgs"]),
                      noise_vds=tuple(float(value) for value in data["noise_vds"]),
                      noise_frequencies=tuple(float(value) for value in data["noise_frequencies"]),
                      devices=devices,
                      path=op["path"],
                      size=op["size"],
                      formulas=formulas,
                      noise_prefix=data["noise"]["prefix"],
                      noise_separator=data["noise"]["separator"],
                      flicker=data["noise"]["flicker"])
    except (KeyError, TypeError, ValueError) as error:
        raise KitError(f"kit {kit.name}: table sweep cannot be read: {error!r}") from error

    # Refuse a width twice, or one that is not positive
    for device in sweep.devices.values():
        widths = sweep.widths(device)
        if min(widths) <= 0 or len({round(width, 6) for width in widths}) != len(widths):
            raise KitError(f"kit {kit.name}: {device.name} lists a width twice or one that is not positive "
                           f"({', '.join(f'{width:g}' for width in widths)} um)")

    # Keep the noise grid on the DC grid, where gamma takes g_m from
    vds = sweep.vds_axis()
    for value in sweep.noise_vds:
        if not np.any(np.isclose(vds, value, atol=1e-6)):
            raise KitError(f"kit {kit.name}: noise V_DS {value} is not on the V_DS grid")
    if len(sweep.noise_frequencies) != 2:
        raise KitError(f"kit {kit.name}: give two noise frequencies, for the flicker slope")
    return sweep


def device_of(kit, sweep, name):
    if name not in sweep.devices:
        raise KitError(f"kit {kit.name} has no table device '{name}' "
                       f"(known: {', '.join(sweep.devices)})")
    return sweep.devices[name]


def instance(length_index, vsb_index):
    return f"xl{length_index}s{vsb_index}"


def op_names(sweep, device):
    """Every saved parameter vector of a device, by instance."""
    names = sorted({name for terms in sweep.formulas.values() for _, name in terms})
    vectors = {}
    for length_index in range(len(device.lengths)):
        for vsb_index in range(len(sweep.vsb)):
            label = instance(length_index, vsb_index)
            path = sweep.path.format(instance=label, model=device.model)
            vectors[label] = {name: f"@{path}[{name}]" for name in names}
    return vectors


def deck(kit, sweep, device, process, temp, width=None):
    """One ngspice run that sweeps a device over every length and V_SB at one corner and width."""
    sign = device.polarity
    width = sweep.width if width is None else width
    corner = Corner(name=f"{process}_{temp:g}", process=process, vdd=1.5, temp=temp)
    lines = [f"* {device.name} tables at W = {width:g} um, {process}, {temp:g} C"]
    lines += kit.header(corner)

    # Sources, with the source terminal at ground
    lines += ["Vg g 0 dc 0 ac 1", "Vd d 0 dc 0"]
    for vsb_index, vsb in enumerate(sweep.vsb):
        lines.append(f"Vb{vsb_index} b{vsb_index} 0 dc {-sign * vsb:g}")

    # One instance a length and V_SB, each with an ammeter and a share of the noise output
    previous = "0"
    for length_index, length in enumerate(device.lengths):
        for vsb_index in range(len(sweep.vsb)):
            label = instance(length_index, vsb_index)
            size = sweep.size.format(width=f"{width:g}", length=f"{length:g}")
            lines.append(f"{label} d{label} g 0 b{vsb_index} {device.model} {size}")
            lines.append(f"vm{label} d d{label} 0")
            lines.append(f"h{label} o{label} {previous} vm{label} 1")
            previous = f"o{label}"

    # Save the drain currents, the parameters and the swept voltages
    saves = ["v(g)", "v(d)"]
    for label, names in op_names(sweep, device).items():
        saves.append(f"i(vm{label})")
        saves += names.values()

    lines += [".control", "set filetype=binary", "set appendwrite"]
    for start in range(0, len(saves), 8):
        lines.append("save " + " ".join(saves[start:start + 8]))

    # Sweep V_GS inside each V_DS segment
    stop = sweep.vgs[-1]
    step = sweep.vgs[1] - sweep.vgs[0]
    for segment in sweep.vds:
        points = _axis(segment)
        lines.append(f"dc vg {sign * sweep.vgs[0]:g} {sign * stop:g} {sign * step:g} "
                     f"vd {sign * points[0]:g} {sign * points[-1]:g} {sign * (points[1] - points[0]):g}")
        lines += ["write dc.raw", "destroy all"]

    # Run the noise at each point of the coarse grid, with every vector kept
    lines.append("delete all")
    low, high = sweep.noise_frequencies
    decades = np.log10(high / low)
    if abs(decades - round(decades)) > 1e-9 or round(decades) < 1:
        raise KitError(f"kit {kit.name}: the noise frequencies must lie whole decades apart")
    for vds in sweep.noise_vds:
        lines.append(f"alter vd dc={sign * vds:g}")
        for vgs in sweep.noise_vgs:
            lines.append(f"alter vg dc={sign * vgs:g}")
            lines.append(f"noise v({previous}) vg dec 1 {low:g} {high:g} 1")
            lines += ["setplot noise1", "write noise.raw", "destroy all"]
    lines += ["echo empix-tables-done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def table_width(kit, sweep, device, width=None):
    """A device's table width, None for the sweep's own, or an error naming the widths it has."""
    if width is None:
        return None
    try:
        width = float(width)
    except (TypeError, ValueError):
        raise KitError(f"width '{width}' is not a number of um") from None
    widths = sweep.widths(device)
    found = [value for value in widths if abs(value - width) < 1e-6]
    if not found:
        known = ", ".join(f"{value:g}" for value in sorted(widths))
        raise KitError(f"kit {kit.name} has no {device.name} table at W = {width:g} um, and widths are not "
                       f"interpolated because the models are binned in W (choose one of {known})")
    return None if found[0] == sweep.width else found[0]


def table_name(device_name, process, temp, width=None):
    """File name of a table, with the width only where it is not the sweep's own (w0p5 for 0.5 um)."""
    label = "" if width is None else "_w" + f"{width:g}".replace(".", "p")
    return f"{device_name}{label}_{process}_{temp:g}.npz"


def table_path(folder, device_name, process, temp, width=None):
    return Path(folder) / table_name(device_name, process, temp, width)
