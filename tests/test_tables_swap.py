"""Planted swaps of the tables"""

import json
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from empix.study import ROOT
from empix.tables.build import TABLE_FOLDER
from empix.tables.lookup import load_table

PATCH = ROOT / "tests" / "faults" / "tables_swap_labels.patch"
PAIRS = {"nfet_01v8_lvt": ("pfet_01v8_lvt", 1, 0.42), "pfet_01v8_lvt": ("nfet_01v8_lvt", -1, 0.8)}

# Read each device's table in the patched copy, check it against the chain's polarity guard
# and save what it holds
READER = """
import json, sys
import numpy as np
from empix.chain.bias import Devices
from empix.chain.design import Group
from empix.tables.lookup import load_table

folder, out = sys.argv[1], sys.argv[2]
found = {}
for device, width in json.loads(sys.argv[3]).items():
    table = load_table("sky130", device, "tt", 27, width=width, root=folder)
    model = "sky130_fd_pr__" + device
    group = Group(1, width, 0.5, model, 1 if device.startswith("nfet") else -1)
    Devices({(model, width): table}).table(group)
    np.savez(f"{out}/{device}.npz", **table.values)
    found[device] = {"polarity": table.polarity, "device": table.device, "width": table.width,
                     "id": float(table.quantity("ID", 0.5, 0.9, 0.0, 0.8))}
print(json.dumps(found))
"""


def patched_copy(tmp_path):
    """A copy of the package with the patch applied, once git apply and patch have checked it."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "empix", copy / "empix", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "init", "-q"], cwd=copy, check=True)
    for command in (["git", "apply", "--check", str(PATCH)],
                    ["patch", "-p1", "--dry-run", "--batch", "-i", str(PATCH)],
                    ["git", "apply", str(PATCH)]):
        done = subprocess.run(command, cwd=copy, capture_output=True, text=True)
        print(f"{' '.join(command[:3])}: exit {done.returncode} {done.stdout.strip()}")
        assert done.returncode == 0, done.stdout + done.stderr
    return copy


def test_patch_says_what_it_is():
    first = PATCH.read_text().splitlines()[0]
    print(f"first line: {first}")
    assert first.startswith("Deliberate test bug")


def test_swap_passes_the_polarity_guard_on_the_partner_data(tmp_path):
    copy = patched_copy(tmp_path)
    widths = {device: width for device, (_, _, width) in PAIRS.items()}
    environment = dict(os.environ, PYTHONPATH=str(copy))
    done = subprocess.run([sys.executable, "-c", READER, str(TABLE_FOLDER), str(tmp_path), json.dumps(widths)],
                          cwd=copy, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-2000:]
    found = json.loads(done.stdout)

    for device, (partner, polarity, width) in PAIRS.items():
        seen = found[device]
        own = load_table("sky130", partner, "tt", 27)
        print(f"{device} at W = {width:g} um reads {seen['device']} at W = {seen['width']:g} um, "
              f"polarity {seen['polarity']:+d}, I_D {seen['id']:.4g} A against {own.quantity('ID', 0.5, 0.9, 0.0, 0.8):.4g} A")
        assert seen["polarity"] == polarity == -own.polarity
        assert seen["device"] == partner and seen["width"] == own.width
        assert seen["id"] > 0
        assert seen["id"] == pytest.approx(float(own.quantity("ID", 0.5, 0.9, 0.0, 0.8)), rel=1e-12)
        with np.load(tmp_path / f"{device}.npz") as values:
            assert set(values.files) == set(own.values)
            for name in values.files:
                sign = -1 if name == "ID" else 1
                assert np.array_equal(values[name], sign * own.values[name]), name
