"""Tables at the unit widths"""

import re
import shutil

import pytest

from empix.cli import main
from empix.tables.checks import saturated
from empix.tables.direct import operating_points
from empix.tables.lookup import TableError, load_table
from empix.tables.sweep import table_name
from study_pool import say
from test_tables_direct import PROCESS, SATURATION_MARGIN, TEMP, judge, lookup, op_misses, where

KIT = "sky130"
DEVICE = "nfet_01v8_lvt"
WIDTHS = [("nfet_01v8_lvt", 0.42), ("nfet_01v8_lvt", 0.5), ("nfet_01v8_lvt", 1.25),
          ("pfet_01v8_lvt", 0.8), ("pfet_01v8_lvt", 1.5), ("pfet_01v8_lvt", 4.0)]

# Fixed points off the grid, from weak to strong inversion, each in saturation
POINTS = [dict(L=1.0, VGS=0.3517, VDS=0.4321, VSB=0.0),
          dict(L=0.5, VGS=0.5234, VDS=0.6517, VSB=0.1234),
          dict(L=4.0, VGS=0.7777, VDS=0.9876, VSB=0.3333),
          dict(L=0.35, VGS=1.1234, VDS=1.3456, VSB=0.5555)]


def ids(pair):
    return f"{pair[0]}-w{pair[1]:g}"


@pytest.mark.parametrize("device, width, known", [
    ("nfet_01v8_lvt", 0.7, "0.42, 0.5, 1.25, 2.5"),
    ("pfet_01v8_lvt", 0.5, "0.8, 1.5, 2.5, 4"),
    ("nfet_01v8", 0.5, "2.5"),
])
def test_width_without_a_table_is_refused(device, width, known):
    with pytest.raises(TableError, match=f"no {device} table at W = {width:g} um") as error:
        load_table(KIT, device, PROCESS, TEMP, width)
    text = str(error.value)
    print(f"refused: {text}")
    assert "\n" not in text and re.search(rf"choose one of {re.escape(known)}\)$", text)


def test_sweep_width_keeps_its_file_name():
    table = load_table(KIT, DEVICE, PROCESS, TEMP)
    print(f"{table}: {table.path.name}")
    assert table.path.name == "nfet_01v8_lvt_tt_27.npz" and table.width == 2.5
    assert load_table(KIT, DEVICE, PROCESS, TEMP, 2.5).path == table.path

    narrow = load_table(KIT, DEVICE, PROCESS, TEMP, 0.5)
    print(f"{narrow}: {narrow.path.name}")
    assert narrow.path.name == "nfet_01v8_lvt_w0p5_tt_27.npz" and narrow.width == 0.5
    assert narrow.settings["width_um"] == 0.5 and " w=0.5 l=0.5" in narrow.settings["deck"]


def test_table_of_another_width_is_refused(tmp_path):
    source = load_table(KIT, DEVICE, PROCESS, TEMP).path
    folder = tmp_path / KIT
    folder.mkdir()
    shutil.copyfile(source, folder / table_name(DEVICE, PROCESS, float(TEMP), 0.5))
    with pytest.raises(TableError, match="holds W = 2.5 um, 0.5 um expected") as error:
        load_table(KIT, DEVICE, PROCESS, TEMP, 0.5, root=tmp_path)
    print(f"refused: {error.value}")
    assert "\n" not in str(error.value)


def test_command_line_reads_a_width(capsys):
    words = ["lookup", KIT, DEVICE, "GM_ID", "L=0.5", "VDS=0.6", "VSB=0", "ID_W=2e-6"]
    readings = {}
    for width in (None, 0.5):
        status = main(words + ([] if width is None else ["--width", f"{width:g}"]))
        output = capsys.readouterr().out.strip()
        say(capsys, f"empix lookup at W = {width or 2.5:g} um: {output}")
        assert status == 0 and output.startswith("GM_ID = ")
        readings[width] = float(output.split("=")[1])
    assert readings[None] != readings[0.5]

    status = main(words + ["--width", "0.7"])
    errors = capsys.readouterr().err.strip().splitlines()
    say(capsys, f"empix lookup at W = 0.7 um: exit {status}, {errors}")
    assert status == 1 and len(errors) == 1 and "choose one of 0.42, 0.5, 1.25, 2.5" in errors[0]


@pytest.mark.parametrize("pair", WIDTHS, ids=ids)
def test_width_table_against_direct_op(pair, capsys):
    device, width = pair
    table = load_table(KIT, device, PROCESS, TEMP, width)
    for point in POINTS:
        vdsat = lookup(table, "VDSAT", point)
        assert saturated([point["VDS"]], [vdsat], SATURATION_MARGIN)[0], \
            f"{table}: {where(point)} is not {SATURATION_MARGIN * 1e3:.0f} mV above V_DSAT {vdsat:.3f} V"
    say(capsys, f"{KIT} {device} at W = {width:g} um: {len(POINTS)} fixed points in saturation, one direct .op run")
    direct = operating_points(KIT, device, PROCESS, TEMP, POINTS, label=f"w{width:g}", width=width)

    misses = op_misses(table, direct, POINTS, f"{KIT} {device} at W = {width:g} um", capsys)
    judge(capsys, f"{KIT} {device} at W = {width:g} um op", "tables_op_width", f"{KIT}_{device}_w{width:g}", misses)
