"""Transistor headroom probes"""

import re
from pathlib import Path

from empix.study import StudyError

PROBE_MARKER = "* transistor probes"
FIGURE_PREFIX = "margin_"


def logical_lines(text):
    """Netlist lines with continuations joined, comments and blank lines left out."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def instances(text, cell):
    """Subcircuit instance lines of one cell, each with its words."""
    inside = False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            yield line, words


def transistors(text, models, cell="channel", skip_gate=None):
    """Transistor instances of a cell as (name, model, drain, gate), skipping triode chains.

    A transistor whose gate is skip_gate and which is not diode-connected is part of a
    resistor chain that works in triode by design, so it is left out. Extraction may list
    source before drain, so a diode is recognised by either end.
    """
    models = {model.lower() for model in models}
    found = []
    for _, words in instances(text, cell):
        plain = [word for word in words if "=" not in word]
        if len(plain) < 6 or plain[-1].lower() not in models:
            continue
        name, drain, gate, source = (word.lower() for word in plain[:4])
        if skip_gate and gate == skip_gate.lower() and gate not in (drain, source):
            continue
        found.append((name, plain[-1].lower(), drain, gate))

    if not found:
        raise StudyError(f"no transistors of {', '.join(sorted(models))} in cell {cell}")
    return found


def figure_names(devices):
    """A figure name for every device, unique and fit for ngspice."""
    names = {}
    for name, *_ in devices:
        figure = FIGURE_PREFIX + re.sub(r"\W", "_", name)
        if figure in names.values():
            raise StudyError(f"two devices share the figure name {figure}")
        names[name] = figure
    return names


def probe_deck(template, devices, instance="xdut"):
    """Template deck text with a saturation margin probe for every device."""
    text = Path(template).read_text()
    if text.count(PROBE_MARKER) != 1:
        raise StudyError(f"deck {template} needs exactly one line '{PROBE_MARKER}'")

    probes = []
    for (name, model, *_), figure in zip(devices, figure_names(devices).values()):
        vector = f"@m.{instance}.{name}.m{model}"
        probes.append(f"let {figure} = abs({vector}[vds]) - abs({vector}[vdsat])")
        probes.append(f'echo "{figure} = $&{figure}"')
    return text.replace(PROBE_MARKER, "\n".join(probes))
