"""Tables that CI builds"""

import dataclasses
import json
import shutil

import numpy as np
import pytest

from empix.kit import KitError, load_kit
from empix.tables.build import FORMAT, build_kit, ci_plan, ci_work, fresh, planned
from empix.tables.lookup import TableError, load_table
from study_pool import say

SIGNOFF_PAIRS = {("tt", 27.0), ("ss", 85.0), ("ff", -40.0)}


def with_entries(entries):
    kit = load_kit("sky130")
    return dataclasses.replace(kit, sweep={**kit.sweep, "ci": entries})


def test_channel_devices_at_every_signoff_corner(capsys):
    kit, work = ci_plan("sky130")
    built = {(device, process, temp) for device, _, process, temp in work}
    for device in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        assert {(device, *pair) for pair in SIGNOFF_PAIRS} <= built
    widths = {(device, width) for device, width, process, temp in work if (process, temp) == ("ss", 85.0)}
    assert widths == {("nfet_01v8_lvt", 2.5), ("nfet_01v8_lvt", 0.42), ("nfet_01v8_lvt", 0.5),
                      ("nfet_01v8_lvt", 1.25), ("pfet_01v8_lvt", 2.5), ("pfet_01v8_lvt", 0.8),
                      ("pfet_01v8_lvt", 1.5), ("pfet_01v8_lvt", 4.0)}
    say(capsys, f"sky130: {len(work)} CI tables")
    _, other = ci_plan("sg13g2")
    assert SIGNOFF_PAIRS <= {(process, temp) for _, _, process, temp in other}


def test_table_outside_the_ci_set_fails_in_one_line(tmp_path):
    _, work = ci_plan("sky130")
    assert ("nfet_01v8", 2.5, "ss", 27.0) not in work
    with pytest.raises(TableError, match="is missing") as error:
        load_table("sky130", "nfet_01v8", "ss", 27, root=tmp_path)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("entry, words", [
    ({"device": "nfet_01v8", "process": "tt", "temp": 27}, "cannot be read"),
    ({"device": "nfet_01v8", "process": "tt", "temp": 27, "reason": " "}, "gives no reason"),
    ({"device": "nfet_01v8", "process": "sf", "temp": 27, "reason": "x"}, "not a corner of the sweep"),
    ({"device": "nfet_01v8", "process": "tt", "temp": 50, "reason": "x"}, "not a corner of the sweep"),
    ({"device": "nfet_99v9", "process": "tt", "temp": 27, "reason": "x"}, "no table device"),
    ({"device": "nfet_01v8_lvt", "process": "tt", "temp": 27, "widths": [0.7], "reason": "x"}, "no nfet_01v8_lvt table"),
    ({"device": "nfet_01v8", "process": "tt", "temp": "cold", "reason": "x"}, "cannot be read"),
])
def test_garbled_ci_entry_is_refused(entry, words):
    with pytest.raises(KitError, match=words) as error:
        ci_work(with_entries([entry]), SIGNOFF_PAIRS)
    print(f"refused: {error.value}")
    assert "\n" not in str(error.value)


def test_nokit_ci_plan_is_refused():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        ci_plan("nokit")


# Tables kept from an earlier build

def test_table_from_the_same_deck_is_kept(tmp_path):
    table = planned("sky130", "nfet_01v8_lvt", "tt", 27, root=tmp_path)
    source = load_table("sky130", "nfet_01v8_lvt").path
    table.path.parent.mkdir(parents=True)
    shutil.copy(source, table.path)
    assert fresh(table.path, table.text)
    other = planned("sky130", "nfet_01v8_lvt", "ss", 85, root=tmp_path)
    assert not fresh(table.path, other.text)


def test_garbled_or_missing_table_is_rebuilt(tmp_path):
    table = planned("sky130", "nfet_01v8_lvt", "tt", 27, root=tmp_path)
    assert not fresh(table.path, table.text)
    table.path.parent.mkdir(parents=True)
    data = load_table("sky130", "nfet_01v8_lvt").path.read_bytes()
    table.path.write_bytes(data[: len(data) // 2])
    assert not fresh(table.path, table.text)
    table.path.write_bytes(b"not a table")
    assert not fresh(table.path, table.text)


def test_table_of_an_older_format_is_rebuilt(tmp_path):
    table = planned("sky130", "nfet_01v8_lvt", "tt", 27, root=tmp_path)
    with np.load(load_table("sky130", "nfet_01v8_lvt").path) as data:
        content = {name: data[name] for name in data.files}
    settings = json.loads(str(content["settings"]))
    content["settings"] = np.array(json.dumps({**settings, "format": FORMAT - 1}))
    table.path.parent.mkdir(parents=True)
    np.savez_compressed(table.path, **content)
    assert not fresh(table.path, table.text)
    content["settings"] = np.array(json.dumps(settings))
    np.savez_compressed(table.path, **content)
    assert fresh(table.path, table.text)


def test_ci_set_with_a_choice_of_devices_is_refused():
    with pytest.raises(KitError, match="takes no choice"):
        build_kit("sky130", ci=True, devices=["nfet_01v8"])
