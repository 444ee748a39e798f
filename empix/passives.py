"""Passive units at a corner"""

import math
import os
import re

from empix.tables.build import BuildError, ROOT, run_ngspice

FIGURE = re.compile(r"^(u\d+_[a-z]+)\s*=\s*(\S+)$", re.I)
FOLDER = ROOT / "build" / "passives"
FREQUENCY = 1e6


def deck(kit, corner, units):
    """One run that measures each unit: a capacitor's value, a strip's resistance, substrate
    capacitance and current noise."""
    lines = [f"* passive units at {corner.name}"]
    lines += kit.header(corner)
    lets = []
    for index, (model, kind, width, length) in enumerate(units):
        size = f"w={width:g} l={length:g}"
        if kind == "capacitor":
            lines += [f"xu{index} a{index} 0 {model} {size}", f"va{index} a{index} 0 dc 0 ac 1"]
            lets.append(f"let u{index}_value = -imag(i(va{index}))/{2 * math.pi * FREQUENCY:.9g}")
        else:
            lines += [f"xu{index} a{index} b{index} 0 {model} {size}",
                      f"va{index} a{index} 0 dc 1 ac 1", f"vb{index} b{index} 0 dc 0 ac 1",
                      f"xn{index} na{index} nb{index} 0 {model} {size}",
                      f"vn{index} na{index} 0 dc 0 ac 1", f"vm{index} nb{index} 0 dc 0",
                      f"hn{index} no{index} 0 vm{index} 1"]
            lets.append(f"let u{index}_substrate = -imag(i(va{index}) + i(vb{index}))/{2 * math.pi * FREQUENCY:.9g}")
    lines += [".control", "op"]
    for index, (_, kind, _, _) in enumerate(units):
        if kind == "resistor":
            lines += [f"let u{index}_value = 1/abs(i(vb{index}))", f"print u{index}_value"]
    lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    for text in lets:
        lines += [text, f"print {text.split()[1]}"]
    for index, (_, kind, _, _) in enumerate(units):
        if kind == "resistor":
            lines += [f"noise v(no{index}) vn{index} lin 1 1k 1k", "setplot noise1",
                      f"let u{index}_noise = onoise_spectrum^2", f"print u{index}_noise", "destroy all"]
    lines += ["echo empix-tables-done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(kit, corner, units, guard=None):
    """Value, substrate capacitance and noise of each unit (model, kind, width, length)."""
    units = list(units)
    folder = FOLDER / kit.name / f"{corner.name}.{os.getpid()}"
    log = run_ngspice(kit, deck(kit, corner, units), folder, guard)
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            name, value = match.groups()
            try:
                number = float(value)
            except ValueError:
                raise BuildError(f"{folder}: {name} has no number: '{value}'") from None
            if not math.isfinite(number) or name.lower() in found:
                raise BuildError(f"{folder}: {name} is not finite or printed twice")
            found[name.lower()] = number

    results = {}
    for index, unit in enumerate(units):
        names = ["value"] + (["substrate", "noise"] if unit[1] == "resistor" else [])
        missing = [name for name in names if f"u{index}_{name}" not in found]
        if missing:
            raise BuildError(f"{folder}: {unit} lacks {', '.join(missing)} in the log")
        results[unit] = {name: found[f"u{index}_{name}"] for name in names}
        if results[unit]["value"] <= 0:
            raise BuildError(f"{folder}: {unit} measures {results[unit]['value']:g}, not a positive value")
    return results
