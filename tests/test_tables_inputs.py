"""Bad input to the tables"""

import shutil

import pytest

from empix.cli import main
from empix.kit import KitError
from empix.tables.build import build_kit
from empix.tables.lookup import TableError, load_table, lookup

KIT = "sky130"
DEVICE = "nfet_01v8_lvt"
POINT = dict(L=0.5, VDS=0.6, VSB=0.0, VGS=0.5)


def one_line(error):
    text = str(error.value)
    print(f"refused: {text}")
    assert text and "\n" not in text
    return text


def test_nokit_is_refused():
    with pytest.raises(TableError, match="unknown kit 'nokit'") as error:
        lookup("nokit", DEVICE, "GM_ID", **POINT)
    one_line(error)


def test_nokit_build_is_refused():
    with pytest.raises(KitError, match="unknown kit 'nokit'") as error:
        build_kit("nokit", jobs=1)
    one_line(error)


def test_unset_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TableError, match="PDK_ROOT") as error:
        load_table(KIT, DEVICE)
    one_line(error)


def test_unknown_device_is_refused():
    with pytest.raises(TableError, match="has no table device 'nfet_99v9'") as error:
        load_table(KIT, "nfet_99v9")
    one_line(error)


def test_unknown_corner_and_temperature_are_refused():
    with pytest.raises(TableError, match="no tables at corner 'sf'") as error:
        load_table(KIT, DEVICE, "sf")
    one_line(error)
    with pytest.raises(TableError, match="no tables at 50 C") as error:
        load_table(KIT, DEVICE, "tt", 50)
    one_line(error)


def test_truncated_table_is_refused(tmp_path):
    source = load_table(KIT, DEVICE).path
    folder = tmp_path / KIT
    folder.mkdir()
    shutil.copy(source, folder / source.name)
    data = (folder / source.name).read_bytes()
    (folder / source.name).write_bytes(data[: len(data) - 1000])
    with pytest.raises(TableError, match="truncated or garbled") as error:
        load_table(KIT, DEVICE, root=tmp_path)
    one_line(error)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(TableError, match="is missing .build it with `empix tables sky130`") as error:
        load_table(KIT, DEVICE, root=tmp_path)
    one_line(error)


@pytest.mark.parametrize("point, words", [
    (dict(L=0.5, VDS=0.6, VSB=0.0, VGS=1.6), "VGS = 1.6 is outside the table"),
    (dict(L=0.3, VDS=0.6, VSB=0.0, VGS=0.5), "L = 0.3 um is not a table length"),
    (dict(L=0.5, VDS=0.6, VSB=0.61, VGS=0.5), "VSB = 0.61 is outside the table"),
    (dict(L=0.5, VDS=0.6, VSB=0.0, ID_W=1.0), "ID_W = 1 is outside the table"),
])
def test_out_of_grid_query_is_refused(point, words):
    with pytest.raises(TableError, match=words) as error:
        lookup(KIT, DEVICE, "GM", **point)
    one_line(error)


def test_command_line_refuses_in_one_line(capsys):
    status = main(["lookup", KIT, DEVICE, "GM_ID", "L=0.5", "VDS=0.6", "VSB=0", "VGS=1.7"])
    errors = capsys.readouterr().err.strip().splitlines()
    print(f"empix lookup: exit {status}, {errors}")
    assert status == 1 and len(errors) == 1 and "outside the table" in errors[0]

    status = main(["tables", "nokit"])
    errors = capsys.readouterr().err.strip().splitlines()
    assert status == 1 and len(errors) == 1 and "unknown kit 'nokit'" in errors[0]


def test_command_line_reads_a_quantity(capsys):
    status = main(["lookup", KIT, DEVICE, "GM_ID", "L=0.5", "VDS=0.6", "VSB=0", "ID_W=2e-6"])
    output = capsys.readouterr().out.strip()
    print(output)
    assert status == 0 and output.startswith("GM_ID = ")
    assert 5 < float(output.split("=")[1]) < 30
