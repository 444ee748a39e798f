"""Magic Tcl writer and runner"""

import os
from pathlib import Path

from empix.guard import HungError, run_guarded

# Magic's internal unit with magscale 1 2 in sky130A, in nm
UNIT = 5

# The whole layout build, both Magic runs with it, took 2.7 s, so this guard only catches a
# hung Magic.
HANG_GUARD_SECONDS = 600


def units(value_nm):
    if value_nm % UNIT:
        raise ValueError(f"{value_nm} nm is off the {UNIT} nm grid")
    return value_nm // UNIT


class Script:
    def __init__(self):
        self.lines = ["snap internal"]

    def add(self, text=""):
        self.lines.append(text)

    def box(self, rect):
        x1, y1, x2, y2 = rect
        self.add(f"box values {units(x1)} {units(y1)} {units(x2)} {units(y2)}")

    def paint(self, layer, rect):
        x1, y1, x2, y2 = rect
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"empty {layer} rectangle {rect}")
        self.box(rect)
        self.add(f"paint {layer}")

    def label(self, text, layer, rect, port=None, use="signal"):
        self.box(rect)
        self.add(f"label {text} c {layer}")
        if port is not None:
            self.add(f"port make {port}")
            self.add(f"port use {use}")

    def place(self, cell, instance, x, y):
        self.add(f"getcell {cell} child 0 0 parent {units(x)} {units(y)}")
        self.add(f"identify {instance}")

    def text(self):
        return "\n".join(self.lines) + "\n"


def guarded(body):
    """Wrap a script so that a Tcl error ends Magic with a non-zero status."""
    return ("if {[catch {\n" + body + "} message]} {\n"
            "    puts stderr \"EMPIX-ERROR: $message\"\n"
            "    exit 1\n"
            "}\n"
            "puts stdout \"EMPIX-DONE\"\n"
            "quit -noprompt\n")


def run(script_path, workdir, log_path, guard=None):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is unset or empty (set it to the PDK install that holds sky130A)")
    rcfile = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script_path)]
    try:
        with open(log_path, "w") as log:
            returncode, _ = run_guarded(command, workdir, log, guard or HANG_GUARD_SECONDS)
    except HungError as error:
        raise RuntimeError(f"{error}, far beyond any healthy run (the guard is not a run-time limit), "
                           f"so Magic is taken as hung; see {log_path}") from error
    text = Path(log_path).read_text()
    if returncode != 0 or "EMPIX-ERROR" in text or "EMPIX-DONE" not in text:
        tail = "\n".join(text.splitlines()[-20:])
        raise RuntimeError(f"magic failed on {script_path} (status {returncode}):\n{tail}")
    return text


def read_mag(path):
    """Rectangles of a .mag file by layer, in nm."""
    layers, current = {}, None
    scale = 10
    for line in Path(path).read_text().splitlines():
        if line.startswith("magscale"):
            numerator, denominator = (int(v) for v in line.split()[1:3])
            scale = 10 * numerator // denominator
            continue
        if line.startswith("<< "):
            current = line[3:-3].strip()
            continue
        words = line.split()
        if current and words and words[0] == "rect":
            rect = tuple(int(v) * scale for v in words[1:5])
            layers.setdefault(current, []).append(rect)
    return layers
