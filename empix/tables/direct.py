"""Direct operating points"""

import re
from pathlib import Path

from empix.kit import Corner, load_kit
from empix.tables.build import BuildError, ROOT, run_ngspice
from empix.tables.sweep import OP_QUANTITIES, device_of, load_sweep

FIGURE = re.compile(r"^(p\d+_[a-z]+)\s*=\s*(\S+)$", re.I)
DIRECT_FOLDER = ROOT / "build" / "tables" / "direct"


def op_deck(kit, sweep, device, process, temp, points, width=None, length_key="L"):
    """One .op of a device at each point, every quantity printed by point and name."""
    sign = device.polarity
    corner = Corner(name=f"{process}_{temp:g}", process=process, vdd=1.5, temp=temp)
    lines = [f"* {device.name} operating points at {process}, {temp:g} C"]
    lines += kit.header(corner)
    printed = []
    for index, point in enumerate(points):
        label = f"xp{index}"
        size = sweep.size.format(width=f"{width or sweep.width:g}", length=f"{point[length_key]:g}")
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


def operating_points(kit_name, device_name, process, temp, points, label="op", width=None):
    """Quantities of a direct .op at each point (dicts with L, VGS, VDS, VSB), one run for all."""
    kit = load_kit(kit_name)
    sweep = load_sweep(kit)
    device = device_of(kit, sweep, device_name)
    text = op_deck(kit, sweep, device, process, temp, points, width)
    folder = DIRECT_FOLDER / kit.name / f"{device_name}_{process}_{temp:g}_{label}"
    log = run_ngspice(kit, text, folder)

    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            name, value = match.groups()
            if name.lower() in found:
                raise BuildError(f"{folder}: {name} printed twice")
            found[name.lower()] = float(value)
    results = []
    for index in range(len(points)):
        values = {}
        for quantity in ("ID",) + OP_QUANTITIES:
            key = f"p{index}_{quantity.lower()}"
            if key not in found:
                raise BuildError(f"{folder}: {key} is missing from the log")
            values[quantity] = found[key]
        values["ID"] *= device.polarity
        results.append(values)
    return results
