"""Direct runs of one device"""

import math
import re

from empix.kit import Corner, load_kit
from empix.tables.build import BuildError, ROOT, run_ngspice
from empix.tables.sweep import OP_QUANTITIES, device_of, load_sweep

FIGURE = re.compile(r"^(p\d+_[a-z]+)\s*=\s*(\S+)$", re.I)
DIRECT_FOLDER = ROOT / "build" / "tables" / "direct"


def op_deck(kit, sweep, device, process, temp, points, width=None):
    """One .op of a device at each point, every quantity printed by point and name."""
    sign = device.polarity
    corner = Corner(name=f"{process}_{temp:g}", process=process, vdd=1.5, temp=temp)
    lines = [f"* {device.name} operating points at {process}, {temp:g} C"]
    lines += kit.header(corner)
    printed = []
    for index, point in enumerate(points):
        label = f"xp{index}"
        size = sweep.size.format(width=f"{width or sweep.width:g}", length=f"{point['L']:g}")
        lines += [f"{label} d{index} g{index} 0 b{index} {device.model} {size}",
                  f"vg{index} g{index} 0 dc {sign * point['VGS']:.6g}",
                  f"vd{index} d{index} 0 dc {sign * point['VDS']:.6g}",
                  f"vb{index} b{index} 0 dc {-sign * point['VSB']:.6g}"]
        path = sweep.path.format(instance=label, model=device.model)
        printed.append((index, path))

    lines += [".control", "op"]
    for index, path in printed:
        lines.append(f"let p{index}_id = -i(vd{index})")
        for quantity, terms in sweep.formulas.items():
            total = " ".join(f"{'-' if factor < 0 else '+'} @{path}[{name}]" for factor, name in terms)
            total = total[2:] if total.startswith("+ ") else "0 " + total
            lines.append(f"let p{index}_{quantity.lower()} = {total}")
        names = " ".join(f"p{index}_{quantity.lower()}" for quantity in ("ID",) + OP_QUANTITIES)
        lines.append(f"print {names}")
    lines += ["echo empix-tables-done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _figures(log, folder, names):
    """Figures printed as 'name = value', each once, finite and all present."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        name = name.lower()
        if name in found:
            raise BuildError(f"{folder}: {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise BuildError(f"{folder}: {name} has no number: '{text}'") from None
        if not math.isfinite(value):
            raise BuildError(f"{folder}: {name} is not finite: '{text}'")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BuildError(f"{folder}: {', '.join(missing[:3])} missing from the log")
    return {name: found[name] for name in names}


def _setup(kit_name, device_name):
    kit = load_kit(kit_name)
    sweep = load_sweep(kit)
    return kit, sweep, device_of(kit, sweep, device_name)


def _run(kit, device_name, process, temp, label, text, names):
    folder = DIRECT_FOLDER / kit.name / f"{device_name}_{process}_{temp:g}_{label}"
    return _figures(run_ngspice(kit, text, folder), folder, names)


def operating_points(kit_name, device_name, process, temp, points, label="op", width=None):
    """Quantities of a direct .op at each point (dicts with L, VGS, VDS, VSB), one run for all."""
    kit, sweep, device = _setup(kit_name, device_name)
    text = op_deck(kit, sweep, device, process, temp, points, width)
    quantities = ("ID",) + OP_QUANTITIES
    names = [f"p{index}_{quantity.lower()}" for index in range(len(points)) for quantity in quantities]
    found = _run(kit, device_name, process, temp, label, text, names)

    results = []
    for index in range(len(points)):
        values = {quantity: found[f"p{index}_{quantity.lower()}"] for quantity in quantities}
        values["ID"] *= device.polarity
        results.append(values)
    return results


# Terminals driven in turn by the small-signal deck
DRIVEN = ("g", "d", "s")
SMALL_SIGNAL = ("GM", "GDS", "CGG", "CGS", "CGD", "CDD", "CDG", "CDS", "CSG", "CSD", "CSS")


def ac_deck(kit, sweep, device, process, temp, point, frequency, width=None):
    """Three copies of a device at one point, with a unit AC source on its gate, drain or source.

    i(vsource) is the current into the source's positive node, so the current into a terminal
    is -i of its source. A driven terminal y moves the charge of another terminal x by -C_XY.
    """
    sign = device.polarity
    corner = Corner(name=f"{process}_{temp:g}", process=process, vdd=1.5, temp=temp)
    size = sweep.size.format(width=f"{width or sweep.width:g}", length=f"{point['L']:g}")
    bias = {"g": sign * point["VGS"], "d": sign * point["VDS"], "s": 0.0}
    lines = [f"* {device.name} small-signal admittances at {process}, {temp:g} C, {frequency:g} Hz"]
    lines += kit.header(corner)

    # Place one copy for each driven terminal
    for driven in DRIVEN:
        nodes = {terminal: f"{terminal}{driven}" for terminal in DRIVEN}
        lines.append(f"x{driven} {nodes['d']} {nodes['g']} {nodes['s']} b{driven} {device.model} {size}")
        for terminal in DRIVEN:
            stimulus = " ac 1" if terminal == driven else ""
            lines.append(f"v{terminal}{driven} {nodes[terminal]} 0 dc {bias[terminal]:.6g}{stimulus}")
        lines.append(f"vb{driven} b{driven} 0 dc {-sign * point['VSB']:.6g}")

    # Read each admittance at the one frequency
    omega = f"(2*pi*{frequency:g})"
    lines += [".control", f"ac lin 1 {frequency:g} {frequency:g}",
              "let p0_gm = real(-i(vdg))",
              "let p0_gds = real(-i(vdd))",
              f"let p0_cgg = imag(-i(vgg))/{omega}",
              f"let p0_cgd = imag(i(vgd))/{omega}",
              f"let p0_cgs = imag(i(vgs))/{omega}",
              f"let p0_cdd = imag(-i(vdd))/{omega}",
              f"let p0_cdg = imag(i(vdg))/{omega}",
              f"let p0_cds = imag(i(vds))/{omega}",
              f"let p0_csg = imag(i(vsg))/{omega}",
              f"let p0_csd = imag(i(vsd))/{omega}",
              f"let p0_css = imag(-i(vss))/{omega}",
              "print " + " ".join(f"p0_{quantity.lower()}" for quantity in SMALL_SIGNAL),
              "echo empix-tables-done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def small_signal(kit_name, device_name, process, temp, point, frequency=1e6, label="ac", width=None):
    """g_m, g_ds and the capacitances of a device at one point, from an .ac at one frequency."""
    kit, sweep, device = _setup(kit_name, device_name)
    text = ac_deck(kit, sweep, device, process, temp, point, frequency, width)
    found = _run(kit, device_name, process, temp, label, text,
                 [f"p0_{quantity.lower()}" for quantity in SMALL_SIGNAL])
    return {quantity: found[f"p0_{quantity.lower()}"] for quantity in SMALL_SIGNAL}


def noise_deck(kit, sweep, device, process, temp, point, frequencies, width=None):
    """One device whose drain current a unit CCVS turns into the noise output."""
    low, high = frequencies
    decades = math.log10(high / low) if 0 < low < high else 0.0
    if decades < 1 or abs(decades - round(decades)) > 1e-9:
        raise BuildError(f"noise frequencies {low:g} and {high:g} Hz are not whole decades apart")
    sign = device.polarity
    corner = Corner(name=f"{process}_{temp:g}", process=process, vdd=1.5, temp=temp)
    size = sweep.size.format(width=f"{width or sweep.width:g}", length=f"{point['L']:g}")
    last = round(decades)
    lines = [f"* {device.name} drain-current noise at {process}, {temp:g} C"]
    lines += kit.header(corner)
    lines += [f"xn d g 0 b {device.model} {size}",
              f"vg g 0 dc {sign * point['VGS']:.6g} ac 1",
              f"vd dd 0 dc {sign * point['VDS']:.6g}",
              "vm dd d 0",
              f"vb b 0 dc {-sign * point['VSB']:.6g}",
              "hout out 0 vm 1"]

    # Square the output density at the first and last frequency
    lines += [".control", f"noise v(out) vg dec 1 {low:g} {high:g} 1", "setplot noise1",
              "let p0_flow = frequency[0]",
              f"let p0_fhigh = frequency[{last}]",
              "let p0_slow = onoise_spectrum[0]^2",
              f"let p0_shigh = onoise_spectrum[{last}]^2",
              "print p0_flow p0_fhigh p0_slow p0_shigh",
              "echo empix-tables-done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_densities(kit_name, device_name, process, temp, point, frequencies=(1.0, 1e7), label="noise",
                    width=None):
    """Drain-current noise density in A^2/Hz of a device at one point, by frequency."""
    kit, sweep, device = _setup(kit_name, device_name)
    text = noise_deck(kit, sweep, device, process, temp, point, frequencies, width)
    found = _run(kit, device_name, process, temp, label, text, ["p0_flow", "p0_fhigh", "p0_slow", "p0_shigh"])
    for wanted, name in zip(frequencies, ("p0_flow", "p0_fhigh")):
        if not math.isclose(found[name], wanted, rel_tol=1e-6):
            raise BuildError(f"{kit.name} {device_name}: the noise ran at {found[name]:g} Hz, "
                             f"{wanted:g} Hz expected")
    return {frequencies[0]: found["p0_slow"], frequencies[1]: found["p0_shigh"]}
