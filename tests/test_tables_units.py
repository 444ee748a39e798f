"""Table files, raw files and interpolation"""

import json
import struct

import numpy as np
import pytest

from empix.tables.build import FORMAT, BuildError, run_ngspice, write_table
from empix.tables.lookup import Table, TableError
from empix.tables.rawfile import RawError, read_plots
from empix.tables.sweep import NOISE_QUANTITIES, QUANTITIES, formula_terms
from empix.kit import KitError, load_kit

LENGTHS = np.array([0.5, 1.0])
VSB = np.array([0.0, 0.2, 0.4])
VDS = np.array([0.0, 0.5, 1.0])
VGS = np.round(np.arange(0.0, 1.01, 0.1), 4)
NOISE_VDS = np.array([0.5, 1.0])
NOISE_VGS = np.array([0.0, 0.5, 1.0])
SLOPE = 0.05


def synthetic(folder, polarity=1, name="nfet_test_tt_27.npz"):
    """A small table whose quantities follow simple laws, to judge the interpolation."""
    length, vsb, vds, vgs = np.meshgrid(LENGTHS, VSB, VDS, VGS, indexing="ij")
    threshold = 0.4 + 0.5 * vsb ** 2
    current = polarity * 1e-6 / length * np.exp((vgs - threshold) / SLOPE) * (1 + vds)
    arrays = {quantity: np.full(length.shape, 1e-15) for quantity in QUANTITIES}
    arrays.update({"ID": current, "GM": np.abs(current) / SLOPE, "VT": threshold,
                   "GDS": np.abs(current) / (1 + vds), "VDSAT": 0.1 + 0 * vgs})
    shape = (len(LENGTHS), len(VSB), len(NOISE_VDS), len(NOISE_VGS))
    arrays.update({quantity: np.full(shape, 1e-24) for quantity in NOISE_QUANTITIES})
    axes = {"L": LENGTHS, "VSB": VSB, "VDS": VDS, "VGS": VGS, "NOISE_VDS": NOISE_VDS, "NOISE_VGS": NOISE_VGS}
    settings = {"format": FORMAT, "kit": "test", "device": "nfet_test", "polarity": polarity, "width_um": 2.5,
                "process": "tt", "temp_c": 27.0}
    path = folder / name
    write_table(path, arrays, axes, settings)
    return path


def test_log_scale_is_exact_for_an_exponential(tmp_path):
    table = Table(synthetic(tmp_path))
    vgs = np.array([0.13, 0.37, 0.555, 0.91])
    found = table.quantity("ID", 0.5, 0.5, 0.0, vgs)
    expected = 1e-6 / 0.5 * np.exp((vgs - 0.4) / SLOPE) * 1.5
    print(f"worst error between grid points: {np.max(np.abs(found / expected - 1)):.2e}")
    assert np.allclose(found, expected, rtol=2e-3)


def test_vsb_parabola_is_exact_for_a_parabola(tmp_path):
    table = Table(synthetic(tmp_path))
    for vsb in (0.05, 0.13, 0.31):
        assert table.quantity("VT", 1.0, 0.5, vsb, 0.5) == pytest.approx(0.4 + 0.5 * vsb ** 2, rel=1e-6)


def test_lookup_returns_magnitudes_for_a_pmos(tmp_path):
    nmos = Table(synthetic(tmp_path, 1, "n_tt_27.npz"))
    pmos = Table(synthetic(tmp_path, -1, "p_tt_27.npz"))
    assert pmos.values["ID"].max() < 0
    assert pmos.quantity("ID", 0.5, 0.5, 0.0, 0.6) == pytest.approx(nmos.quantity("ID", 0.5, 0.5, 0.0, 0.6))


def test_inverse_finds_the_gate_voltage(tmp_path):
    table = Table(synthetic(tmp_path))
    target = float(table.quantity("ID_W", 1.0, 0.5, 0.0, 0.47))
    assert table.vgs_for(L=1.0, VDS=0.5, VSB=0.0, ID_W=target) == pytest.approx(0.47, abs=1e-4)
    assert table.lookup("GM_ID", L=1.0, VDS=0.5, VSB=0.0, ID_W=target) == pytest.approx(1 / SLOPE, rel=1e-3)


def test_ratio_and_derived_quantities(tmp_path):
    table = Table(synthetic(tmp_path))
    assert table.quantity("GM_ID", 0.5, 0.5, 0.0, 0.5) == pytest.approx(1 / SLOPE, rel=1e-6)
    assert table.quantity("ID_W", 0.5, 0.5, 0.0, 0.5) == pytest.approx(table.quantity("ID", 0.5, 0.5, 0.0, 0.5) / 2.5)


@pytest.mark.parametrize("point, words", [
    ({"L": 0.75, "VDS": 0.5, "VSB": 0.0, "VGS": 0.5}, "L = 0.75 um is not a table length"),
    ({"L": 0.5, "VDS": 1.01, "VSB": 0.0, "VGS": 0.5}, "VDS = 1.01 is outside the table"),
    ({"L": 0.5, "VDS": 0.5, "VSB": -0.01, "VGS": 0.5}, "VSB = -0.01 is outside the table"),
    ({"L": 0.5, "VDS": 0.5, "VSB": 0.0, "VGS": 1.02}, "VGS = 1.02 is outside the table"),
    ({"L": 0.5, "VDS": 0.5, "VSB": 0.0, "VGS": float("nan")}, "VGS = nan is outside the table"),
    ({"L": 0.5, "VDS": 0.5, "VSB": 0.0, "ID_W": 1.0}, "ID_W = 1 is outside the table"),
    ({"L": 0.5, "VDS": 0.5, "VSB": 0.0}, "give either VGS or exactly one target"),
])
def test_points_off_the_table_are_refused(tmp_path, point, words):
    table = Table(synthetic(tmp_path))
    print(f"refusing {point}")
    with pytest.raises(TableError, match=words) as error:
        table.lookup("GM", **point)
    assert "\n" not in str(error.value)


def test_unknown_quantity_is_refused(tmp_path):
    table = Table(synthetic(tmp_path))
    with pytest.raises(TableError, match="unknown quantity 'GMX'"):
        table.lookup("GMX", L=0.5, VDS=0.5, VSB=0.0, VGS=0.5)


def test_truncated_and_garbled_tables_are_refused(tmp_path):
    path = synthetic(tmp_path)
    data = path.read_bytes()
    cut = tmp_path / "cut_tt_27.npz"
    cut.write_bytes(data[: len(data) // 2])
    with pytest.raises(TableError, match="truncated or garbled"):
        Table(cut)
    noise = tmp_path / "noise_tt_27.npz"
    noise.write_bytes(b"not a table at all")
    with pytest.raises(TableError, match="truncated or garbled"):
        Table(noise)
    with pytest.raises(TableError, match="is missing"):
        Table(tmp_path / "absent.npz")


def test_table_of_another_format_is_refused(tmp_path):
    path = synthetic(tmp_path)
    with np.load(path) as content:
        data = {name: content[name] for name in content.files}
    settings = json.loads(str(data["settings"]))
    settings["format"] = FORMAT + 1
    data["settings"] = np.array(json.dumps(settings))
    np.savez_compressed(path, **data)
    with pytest.raises(TableError, match="has format"):
        Table(path)


def test_failed_write_keeps_the_old_table(tmp_path, monkeypatch):
    path = synthetic(tmp_path)
    before = path.read_bytes()

    def broken(*args, **kwargs):
        raise OSError("disk full")

    monkeypatch.setattr(np, "savez_compressed", broken)
    with pytest.raises(OSError):
        synthetic(tmp_path)
    assert path.read_bytes() == before
    assert [item.name for item in tmp_path.iterdir()] == [path.name]


def raw_plot(names, rows, flags="real"):
    header = ["Title: test", "Date: today", "Plotname: DC transfer characteristic", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    body = b"".join(struct.pack("<" + "d" * len(names), *row) for row in rows)
    return ("\n".join(header) + "\n").encode() + body


def test_raw_file_with_two_plots(tmp_path):
    path = tmp_path / "two.raw"
    path.write_bytes(raw_plot(["v(g)", "i(vm)"], [(0, 1), (1, 2)]) + raw_plot(["frequency"], [(1,), (10,), (100,)]))
    plots = read_plots(path)
    assert [values.shape for _, _, values in plots] == [(2, 2), (3, 1)]
    assert plots[0][2][1, 1] == 2.0


@pytest.mark.parametrize("damage, words", [
    (lambda data: data[:-4], "cut short"),
    (lambda data: data.replace(b"Binary:", b"Values:"), "ASCII"),
    (lambda data: data.replace(b"Flags: real", b"Flags: complex"), "complex"),
    (lambda data: data.replace(b"No. Variables: 2", b"No. Variables: 3"), "lists 2 of 3"),
    (lambda data: data[:40], "ends inside its header"),
    (lambda data: b"", "holds no plot"),
])
def test_damaged_raw_files_are_refused(tmp_path, damage, words):
    path = tmp_path / "bad.raw"
    path.write_bytes(damage(raw_plot(["v(g)", "i(vm)"], [(0, 1), (1, 2)])))
    with pytest.raises(RawError, match=words):
        read_plots(path)


@pytest.mark.parametrize("text", ["cgso - cgs", "cgg + cgso + cgdo + cgbo", "gm"])
def test_formulas_read_as_sums(text):
    terms = formula_terms(text)
    print(f"{text}: {terms}")
    assert len(terms) == text.count(" ") // 2 + 1


@pytest.mark.parametrize("text", ["cgso cgs", "cgso * 2", "", "- + cgs", "cgso -"])
def test_garbled_formulas_are_refused(text):
    with pytest.raises(KitError, match="not a sum"):
        formula_terms(text)


def test_failing_run_is_refused(tmp_path):
    kit = load_kit("sky130")
    deck = "* broken deck\nXbad a b nosuchmodel\n.control\nop\necho empix-tables-done\n.endc\n.end\n"
    with pytest.raises(BuildError, match="run.log"):
        run_ngspice(kit, deck, tmp_path / "run")


def test_run_without_its_end_mark_is_refused(tmp_path):
    kit = load_kit("sky130")
    deck = "* short deck\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(BuildError, match="did not reach its end"):
        run_ngspice(kit, deck, tmp_path / "run")
