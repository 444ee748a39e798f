"""Sized netlist reader"""

import re
from dataclasses import dataclass, field
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9}

TERMINALS = {"nfet": ("d", "g", "s", "b"), "pfet": ("d", "g", "s", "b"),
             "res": ("r0", "r1", "b"), "mim": ("top", "bottom")}


@dataclass
class Instance:
    name: str
    model: str
    nodes: list
    params: dict = field(default_factory=dict)

    @property
    def kind(self):
        if "cap_mim" in self.model:
            return "mim"
        if "res_" in self.model:
            return "res"
        if "nfet" in self.model:
            return "nfet"
        if "pfet" in self.model:
            return "pfet"
        raise ValueError(f"{self.name}: no layout for model {self.model}")

    def net(self, terminal):
        return self.nodes[TERMINALS[self.kind].index(terminal)]


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list

    def nets(self):
        names = list(self.ports)
        for inst in self.instances:
            names += [n for n in inst.nodes if n not in names]
        return names


def length_um(text):
    """Sizes without a unit are in um; a unit suffix means metres."""
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"unreadable size {text!r}")
    value = float(match.group(1))
    suffix = match.group(2).lower()
    if not suffix:
        return value
    if suffix.startswith("meg"):
        scale = SUFFIXES["meg"]
    elif suffix[0] in SUFFIXES:
        scale = SUFFIXES[suffix[0]]
    else:
        raise ValueError(f"unknown unit in {text!r}")
    return value * scale * 1e6


def logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+") and lines:
            lines[-1] += " " + text.lstrip()[1:]
        else:
            lines.append(text.strip())
    return lines


def read_subckt(path, name):
    ports, instances, inside = None, [], False
    for line in logical_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
            continue
        if not inside:
            continue
        if head == ".ends":
            break
        if head[0] != "x":
            raise ValueError(f"{path}: only subcircuit instances are drawn: {line}")
        positional = [w for w in words[1:] if "=" not in w]
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                key = key.lower()
                params[key] = length_um(value) if key in ("w", "l") else float(value)
        instances.append(Instance(words[0], positional[-1], positional[:-1], params))
    if ports is None:
        raise ValueError(f"{path}: no subcircuit {name}")
    return Subckt(name, ports, instances)
