"""Agreement of predictions with signoff sim"""

import math
import os
import subprocess
import sys
import types

import pytest

import empix.agree as agree_module
from empix.agree import (AGREE_PREFIX, BENCH_FIGURES, CORNERS, FIGURES, LOOSEST, NETLISTS, SAMPLE_FIGURES,
                         TOLERANCES, AgreeError, Tolerance, agree, compare, config_of, parse_sim, predictions,
                         run_bench, simulated)
from empix.cli import main
from empix.study import ROOT

# signoff sim output of the charge and core benches on the schematic at commit 599a1a6, and every
# bench's figures from the same run
CHARGE_OUTPUT = """\
charge tt: out_base=0.50886, out_peak=0.099363, out_peak_at=1.0941e-07, quiet_power=1.759e-05, peak_mv=99.363, peaking_ns=88.909, power_uw=17.59
charge ss_hot: out_base=0.49941, out_peak=0.084721, out_peak_at=1.3701e-07, quiet_power=1.6732e-05, peak_mv=84.721, peaking_ns=116.51, power_uw=16.732
charge ff_cold: out_base=0.5276, out_peak=0.11626, out_peak_at=8.7014e-08, quiet_power=1.8391e-05, peak_mv=116.26, peaking_ns=66.509, power_uw=18.391
row peak, met on the schematic: 116.258 mV (at least 70, at most 130) at ff_cold; 3 values from 84.721 to 116.26
row peaking, met on the schematic: 66.509 ns (at least 50, at most 150) at ff_cold; 3 values from 66.509 to 116.51
row power, met on the schematic: 18.3912 uW (at most 25) at ff_cold; 3 values from 16.732 to 18.391
Not a sign-off. Schematic of channel; runs in build/sky130/agree/charge/spec
"""

CORE_OUTPUT = """\
core tt: input_dc_mv=508.83, kv=1375.5, corner_hz=54561, unity_hz=2.7098e+09, gbw_mhz=75.051, unity_mhz=2709.8
core ss_hot: input_dc_mv=499.37, kv=1027.5, corner_hz=52912, unity_hz=2.0985e+09, gbw_mhz=54.365, unity_mhz=2098.5
core ff_cold: input_dc_mv=527.58, kv=1614.7, corner_hz=65467, unity_hz=3.564e+09, gbw_mhz=105.71, unity_mhz=3564
Not a sign-off. Schematic of channel; runs in build/sky130/agree/core/spec
"""

SIMULATED = {
    "tt": {"peak_mv": 99.363, "peaking_ns": 88.909, "power_uw": 17.59, "enc_e": 51.912, "excursion_e": 101.28,
           "input_dc_mv": 508.83, "kv": 1375.5, "gbw_mhz": 75.051, "unity_mhz": 2709.8},
    "ss_hot": {"peak_mv": 84.721, "peaking_ns": 116.51, "power_uw": 16.732, "enc_e": 57.22, "excursion_e": 97.717,
               "input_dc_mv": 499.37, "kv": 1027.5, "gbw_mhz": 54.365, "unity_mhz": 2098.5},
    "ff_cold": {"peak_mv": 116.26, "peaking_ns": 66.509, "power_uw": 18.391, "enc_e": 45.527, "excursion_e": 106.28,
                "input_dc_mv": 527.58, "kv": 1614.7, "gbw_mhz": 105.71, "unity_mhz": 3564.0},
}


def copy(figures):
    return {corner: dict(values) for corner, values in figures.items()}


def shifted(figure, corner, amount):
    """The simulated figures with one prediction moved by a share of its tolerance."""
    predicted = copy(SIMULATED)
    tolerance = TOLERANCES[figure]
    value = predicted[corner][figure]
    if tolerance.relative:
        predicted[corner][figure] = value * (1 + amount * tolerance.amount / 100)
    else:
        predicted[corner][figure] = value + amount * tolerance.amount
    return predicted


def fake_predict(monkeypatch, result=None, failure=None):
    """Put a stand-in for empix.predict in place."""
    module = types.ModuleType("empix.predict")

    class PredictError(Exception):
        pass

    def predict(kit_name, **options):
        if failure:
            raise PredictError(failure)
        return result if result is not None else {"kit": kit_name, "corners": copy(SIMULATED)}

    module.PredictError = PredictError
    module.predict = predict
    monkeypatch.setitem(sys.modules, "empix.predict", module)


# Parsing of signoff sim output

def test_good_output_is_read():
    figures = parse_sim("charge", CHARGE_OUTPUT)
    print(f"charge: {figures}")
    assert set(figures) == set(CORNERS)
    assert figures["ss_hot"] == {"peak_mv": 84.721, "peaking_ns": 116.51, "power_uw": 16.732}
    core = parse_sim("core", CORE_OUTPUT)
    print(f"core: {core}")
    assert core["ff_cold"]["gbw_mhz"] == 105.71
    assert core["ff_cold"]["unity_mhz"] == 3564


@pytest.mark.parametrize("damage, words", [
    (lambda text: text.replace("peak_mv=99.363", "peak_mv 99.363"), "cannot be read"),
    (lambda text: text.replace("peak_mv=99.363", "peak_mv=99.3x"), "not a number"),
    (lambda text: text + "charge tt peak_mv=3\n", "cannot be read"),
    (lambda text: text + "something else entirely\n", "cannot be read"),
    (lambda text: text.replace("charge ss_hot:", "chargeX ss_hot:"), "from bench chargeX"),
    (lambda text: text.replace("charge ss_hot:", "charge ss_cold:"), "from corner ss_cold"),
    (lambda text: text.replace(", peaking_ns=116.51", ""), "printed no peaking_ns at ss_hot"),
    (lambda text: text.replace("charge ff_cold:", "charge tt:"), "printed no peak_mv at ff_cold|twice"),
    (lambda text: text.replace("power_uw=17.59", "power_uw=17.59, power_uw=17.6"), "prints power_uw twice"),
    (lambda text: text + "charge tt: peak_mv=99.1\n", "prints peak_mv twice"),
    (lambda text: text.replace("peak_mv=84.721", "peak_mv=nan"), "peak_mv is nan"),
    (lambda text: text.replace("out_base=0.49941", "out_base=inf"), "out_base is inf"),
    (lambda text: text.replace("power_uw=16.732", "power_uw=none"), "power_uw=none is not a number"),
    (lambda text: text.replace("charge tt: out_base", "charge tt: ngspice: Error: RHS \"v(x)\" invalid; out_base"),
     "reports an error: charge tt: ngspice: Error"),
    (lambda text: "", "printed no peak_mv at tt"),
])
def test_damaged_output_is_refused(damage, words):
    text = damage(CHARGE_OUTPUT)
    print(f"refusing output that should say '{words}'")
    with pytest.raises(AgreeError, match=words) as error:
        parse_sim("charge", text)
    assert "\n" not in str(error.value)


def test_exit_and_stderr_are_refused():
    print("refusing a non-zero exit and text on stderr")
    with pytest.raises(AgreeError, match="exited with 2: signoff: no bench 'core'"):
        parse_sim("core", CORE_OUTPUT, "signoff: no bench 'core'\n", 2)
    with pytest.raises(AgreeError, match="exited with 1: core ss_hot: ngspice: Error: timestep too small"):
        parse_sim("core", CORE_OUTPUT.replace("core ss_hot: input_dc_mv=499.37, kv=1027.5, corner_hz=52912, unity_hz=2.0985e+09, gbw_mhz=54.365, unity_mhz=2098.5",
                                              "core ss_hot: ngspice: Error: timestep too small"), "", 1)
    missed = CORE_OUTPUT.replace("Not a sign-off", "row kv, missed on the schematic: 1027.5 (at least 5000) at "
                                 "ss_hot\nNot a sign-off")
    with pytest.raises(AgreeError, match="exited with 1: core tt: ngspice: Error: singular matrix"):
        parse_sim("core", missed.replace("core tt: input_dc_mv", "core tt: ngspice: Error: singular matrix\n"
                                         "core tt: input_dc_mv"), "", 1)
    with pytest.raises(AgreeError, match="exited with 2: row kv, missed"):
        parse_sim("core", missed, "", 2)
    with pytest.raises(AgreeError, match="exited with 1: row kv, missed"):
        parse_sim("core", missed, "signoff: a note on stderr\n", 1)
    with pytest.raises(AgreeError, match="exited with 1 and printed nothing"):
        parse_sim("core", "", "", 1)
    with pytest.raises(AgreeError, match="reports on stderr"):
        parse_sim("core", CORE_OUTPUT, "Traceback (most recent call last):\n", 0)


def test_missed_rows_alone_leave_the_figures_readable():
    missed = CORE_OUTPUT.replace("Not a sign-off", "row kv, missed on the schematic: 1027.5 (at least 5000) at "
                                 "ss_hot\nNot a sign-off")
    figures = parse_sim("core", missed, "", 1)
    print(f"core with a missed row: kv at ss_hot {figures['ss_hot']['kv']}")
    assert figures["ss_hot"]["kv"] == 1027.5


def fake_signoff(tmp_path, monkeypatch, script):
    """A signoff command on PATH that prints what a test gives it."""
    folder = tmp_path / "bin"
    folder.mkdir()
    path = folder / "signoff"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_runs_read_the_command_output(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, f"cat <<'EOF'\n{CORE_OUTPUT}EOF\n")
    figures = run_bench("sky130", "core")
    print(f"core through a stand-in signoff: {figures}")
    assert figures["tt"]["kv"] == 1375.5


def test_failing_command_is_refused(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, f"cat <<'EOF'\n{CORE_OUTPUT}EOF\necho 'ngspice crashed' >&2\nexit 3\n")
    print("refusing a signoff sim that exits with 3")
    with pytest.raises(AgreeError, match="core exited with 3: ngspice crashed"):
        run_bench("sky130", "core")


def test_hung_command_is_refused(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, "exec sleep 30\n")
    monkeypatch.setattr(agree_module, "SIGNOFF_HANG_GUARD_SECONDS", 0.5)
    print("refusing a signoff sim that outlives its hang guard")
    with pytest.raises(AgreeError, match=r"signoff sim core: .*`signoff sim signoff/frontend_sky130.toml core "
                                         r".*--out build/sky130/agree/schematic/core` still ran after 0.5 s .*"
                                         "taken as hung"):
        run_bench("sky130", "core")


def test_missing_signoff_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    print("refusing to run without signoff on PATH")
    with pytest.raises(AgreeError, match="signoff is not on PATH"):
        simulated("sky130")
    with pytest.raises(AgreeError, match="cannot be started"):
        run_bench("sky130", "core")


def test_unknown_kit_is_refused():
    print("refusing kit nokit")
    with pytest.raises(AgreeError, match="no sign-off configuration for kit 'nokit'"):
        config_of("nokit")


def test_missing_configuration_is_refused(tmp_path):
    print("refusing a kit whose configuration is missing")
    with pytest.raises(AgreeError, match="is missing"):
        config_of("sky130", tmp_path)


# Predictions

def test_prediction_is_read(monkeypatch):
    fake_predict(monkeypatch)
    figures = predictions("sky130")
    print(f"predicted at tt: {figures['tt']}")
    assert figures == SIMULATED


@pytest.mark.parametrize("result, words", [
    ({"kit": "nokit", "corners": SIMULATED}, "is for kit nokit"),
    ({"kit": "sky130"}, "no figures on the schematic"),
    ({"kit": "sky130", "corners": {"tt": SIMULATED["tt"]}}, "no corner ss_hot"),
    ({"kit": "sky130", "corners": {**SIMULATED, "tt": {**SIMULATED["tt"], "kv": math.nan}}}, "kv at tt is nan"),
    ({"kit": "sky130", "corners": {**SIMULATED, "ff_cold": {**SIMULATED["ff_cold"], "kv": "high"}}},
     "kv at ff_cold is not a number"),
    ({"kit": "sky130", "corners": {**SIMULATED, "tt": {"kv": 1.0}}}, "lacks peak_mv at tt"),
])
def test_bad_predictions_are_refused(monkeypatch, result, words):
    fake_predict(monkeypatch, result)
    print(f"refusing a prediction that should say '{words}'")
    with pytest.raises(AgreeError, match=words):
        predictions("sky130")


def test_prediction_error_is_refused(monkeypatch):
    fake_predict(monkeypatch, failure="no table for nfet_01v8_lvt at ss, 85 C")
    print("refusing a prediction that raises")
    with pytest.raises(AgreeError, match="prediction failed: no table"):
        predictions("sky130")


def test_missing_prediction_is_refused(monkeypatch):
    monkeypatch.setitem(sys.modules, "empix.predict", None)
    print("refusing a missing empix.predict")
    with pytest.raises(AgreeError, match="cannot be loaded"):
        predictions("sky130")


# Tolerances

def test_tolerances_are_tight():
    print("tolerances: " + ", ".join(f"{figure} {tolerance}" for figure, tolerance in TOLERANCES.items()))
    assert set(TOLERANCES) == set(FIGURES)
    for tolerance in TOLERANCES.values():
        assert 0 < tolerance.amount <= LOOSEST[tolerance.unit]
    assert TOLERANCES["input_dc_mv"].unit == "mV"


def test_loosened_tolerance_is_refused(monkeypatch, tmp_path):
    monkeypatch.setitem(TOLERANCES, "enc_e", Tolerance(25, "%"))
    print("refusing a tolerance of 25 %")
    with pytest.raises(AgreeError, match="tolerance 25 % of enc_e"):
        agree("sky130", root=tmp_path)


@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("sign", [1, -1])
def test_just_inside_and_just_past(figure, corner, sign):
    inside = compare(shifted(figure, corner, sign * 0.999), SIMULATED, {})
    past = compare(shifted(figure, corner, sign * 1.001), SIMULATED, {})
    print(f"{figure} at {corner}: {inside.last_line()} / {past.last_line()}")
    assert inside.passed and inside.last_line() == "AGREE PASS"
    assert not past.passed
    assert past.last_line().startswith(f"AGREE FAIL: {figure} at {corner} ")
    assert f"(tolerance {TOLERANCES[figure]})" in past.last_line()


def test_difference_is_signed_and_relative_to_the_simulation():
    outcome = compare(shifted("enc_e", "tt", 0.5), SIMULATED, {})
    line = next(line for line in outcome.lines if line.figure == "enc_e" and line.corner == "tt")
    print(f"enc_e at tt: {line.difference:+.3f} %")
    assert line.difference == pytest.approx(0.5 * TOLERANCES["enc_e"].amount)
    outcome = compare(shifted("input_dc_mv", "ss_hot", -0.5), SIMULATED, {})
    line = next(line for line in outcome.lines if line.figure == "input_dc_mv" and line.corner == "ss_hot")
    print(f"input_dc_mv at ss_hot: {line.difference:+.3f} mV")
    assert line.difference == pytest.approx(-0.5 * TOLERANCES["input_dc_mv"].amount)


def test_zero_simulated_figure_is_refused():
    simulated_figures = copy(SIMULATED)
    simulated_figures["tt"]["kv"] = 0.0
    print("refusing a relative difference on zero")
    with pytest.raises(AgreeError, match="simulated kv is zero"):
        compare(SIMULATED, simulated_figures, {})


# Worst corner and largest miss

@pytest.mark.parametrize("first, second", [("tt", "ff_cold"), ("ff_cold", "tt")])
def test_worst_corner_of_a_row_is_named(first, second):
    predicted = shifted("kv", first, 1.5)
    predicted[second]["kv"] = SIMULATED[second]["kv"] * 1.14
    outcome = compare(predicted, SIMULATED, {})
    print(f"kv 15 % off at {first}, 14 % at {second}: {outcome.misses[0]}")
    assert f"15.00 % apart at {first}, tolerance 10 %" in outcome.misses[0]
    assert outcome.last_line() == f"AGREE FAIL: kv at {first} 15.00 % apart (tolerance 10 %), and 1 more unlisted miss"


@pytest.mark.parametrize("larger, smaller", [("peak_mv", "gbw_mhz"), ("gbw_mhz", "peak_mv")])
def test_largest_miss_for_its_tolerance_is_named(larger, smaller):
    predicted = shifted(larger, "ss_hot", 1.8)
    predicted["ss_hot"][smaller] = shifted(smaller, "ss_hot", 1.3)["ss_hot"][smaller]
    outcome = compare(predicted, SIMULATED, {})
    print(outcome.last_line())
    assert outcome.last_line().startswith(f"AGREE FAIL: {larger} at ss_hot ")
    assert outcome.last_line().endswith("and 1 more unlisted miss")


def test_millivolts_and_percent_weigh_by_their_tolerances():
    predicted = shifted("input_dc_mv", "tt", 1.2)
    predicted["tt"]["power_uw"] = SIMULATED["tt"]["power_uw"] * 1.07
    outcome = compare(predicted, SIMULATED, {})
    print(f"12 mV of a 10 mV tolerance against 7 % of a 3 % tolerance: {outcome.last_line()}")
    assert outcome.last_line().startswith("AGREE FAIL: power_uw at tt 7.00 % apart (tolerance 3 %)")


# Listed misses and stale rows

def test_listed_miss_passes():
    pending = {f"{AGREE_PREFIX}enc_e": "the chain leaves out the header's noise: 62 e- against 49 e- at tt"}
    outcome = compare(shifted("enc_e", "tt", 1.5), SIMULATED, pending)
    print(outcome.last_line())
    assert outcome.passed
    assert outcome.last_line() == "AGREE PASS with 1 listed miss"
    assert [line.verdict() for line in outcome.lines if line.figure == "enc_e"] == ["listed miss", "agrees", "agrees"]


def test_unlisted_miss_beside_a_listed_one_fails():
    pending = {f"{AGREE_PREFIX}enc_e": "noise of the header left out"}
    predicted = shifted("enc_e", "tt", 1.5)
    predicted["tt"]["kv"] = SIMULATED["tt"]["kv"] * 0.7
    outcome = compare(predicted, SIMULATED, pending)
    print(outcome.last_line())
    assert not outcome.passed
    assert outcome.last_line() == "AGREE FAIL: kv at tt 30.00 % apart (tolerance 10 %)"
    assert "no row empix:agree:kv" in outcome.misses[0]


def test_stale_row_fails():
    pending = {f"{AGREE_PREFIX}gbw_mhz": "the shaper's load is left out"}
    outcome = compare(SIMULATED, SIMULATED, pending)
    print(outcome.last_line())
    assert not outcome.passed
    assert "must be removed" in outcome.removals[0].message
    assert outcome.last_line() == ("AGREE FAIL: remove empix:agree:gbw_mhz (it agrees at every corner) "
                                   "from signoff/pending")


def test_stale_row_beside_a_miss_is_named():
    pending = {f"{AGREE_PREFIX}gbw_mhz:schematic": "the shaper's load is left out"}
    outcome = compare(shifted("power_uw", "ff_cold", -1.1), SIMULATED, pending)
    print(outcome.last_line())
    assert outcome.last_line() == ("AGREE FAIL: power_uw at ff_cold 3.30 % apart (tolerance 3 %); "
                                   "remove empix:agree:gbw_mhz:schematic from signoff/pending")


def test_row_of_no_figure_fails():
    pending = {f"{AGREE_PREFIX}gain_db": "no such figure", f"{AGREE_PREFIX}kv:layout": "wrong netlist"}
    outcome = compare(SIMULATED, SIMULATED, pending)
    print(outcome.last_line())
    assert not outcome.passed
    assert [removal.key for removal in outcome.removals] == [f"{AGREE_PREFIX}gain_db", f"{AGREE_PREFIX}kv:layout"]
    assert "names no row of empix agree" in outcome.last_line()


def test_rows_of_other_checks_are_left_alone():
    pending = {"empix:study:vss_step": "6625 e- at tt", "empix:*": "the tool's own items"}
    outcome = compare(SIMULATED, SIMULATED, pending)
    print(outcome.last_line())
    assert outcome.passed and outcome.last_line() == "AGREE PASS"


# Whole runs

LIMITS = """\
[[spec]]
name = "peak"
figure = "charge.peak_mv"

[[spec]]
name = "area"
figure = "channel.area_um2"

[[spec]]
name = "ota_gain"
figure = "loop.gain_db"
"""

CONFIG = """\
include = "signoff/limits.toml"

[[cell]]
name = "channel"
lef = "lef/channel.lef"
"""

# Samples and their predicted spread, equal on both sides
SAMPLES_SEEN = {figure: {"mean": SIMULATED["tt"][figure], "sigma": 0.01 * SIMULATED["tt"][figure]}
                for figure in SAMPLE_FIGURES}
SPREAD = {figure: {"nominal": values["mean"], "sigma": values["sigma"]} for figure, values in SAMPLES_SEEN.items()}


def project(tmp_path, pending=""):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "lef").mkdir()
    (tmp_path / "signoff" / "frontend_sky130.toml").write_text(CONFIG)
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "pending").write_text(pending)
    (tmp_path / "lef" / "channel.lef").write_text("MACRO channel\n  SIZE 50 BY 44 ;\nEND channel\n")
    return tmp_path


def whole(predicted=None, extracted=None, spread=None, area=2150.0):
    corners = copy(predicted or SIMULATED)
    for values in corners.values():
        values["area_um2"] = area
    return {"kit": "sky130", "corners": corners, "extracted": copy(extracted or SIMULATED),
            "spread": spread or SPREAD}


def stand_in_simulation(monkeypatch, samples=None):
    monkeypatch.setattr(agree_module, "simulated", lambda *args, **kwargs: (
        {netlist: copy(SIMULATED) for netlist in NETLISTS}, samples or SAMPLES_SEEN))


def test_whole_run_writes_its_table(tmp_path, monkeypatch):
    root = project(tmp_path, f"{AGREE_PREFIX}peak_mv:extracted   the chain's peak is 12 % high at ss_hot\n"
                             f"{AGREE_PREFIX}ota_gain   the OTA is not designed yet\n"
                             f"{AGREE_PREFIX}area   the routing factor came from this layout\n")
    fake_predict(monkeypatch, whole(extracted=shifted("peak_mv", "ss_hot", 1.2)))
    stand_in_simulation(monkeypatch)
    said = []
    passed = agree("sky130", root=root, log=said.append)
    print("\n".join(said))
    assert passed
    assert said[-1] == "AGREE PASS with 1 listed miss"
    report = (root / "build" / "sky130" / "agreement.md").read_text()
    assert "`empix agree sky130`" in report and "unknown (not a git checkout)" in report
    assert "| peak_mv | extracted | ss_hot |" in report and "listed miss" in report
    assert "| area | layout | drawn | 2150 | 2200 | -2.27 % | 20 % | agrees, listed |" in report
    assert "Not compared: ota_gain (the OTA is not designed yet)" in report
    assert report.rstrip().endswith("AGREE PASS with 1 listed miss")


def test_unlisted_row_of_the_specification_fails(tmp_path, monkeypatch):
    root = project(tmp_path, f"{AGREE_PREFIX}area   the routing factor came from this layout\n")
    fake_predict(monkeypatch, whole())
    stand_in_simulation(monkeypatch)
    said = []
    passed = agree("sky130", root=root, log=said.append)
    print(said[-1])
    assert not passed
    assert any("row ota_gain of the specification is not compared" in line for line in said)


def test_area_unlisted_is_judged(tmp_path, monkeypatch):
    root = project(tmp_path, f"{AGREE_PREFIX}ota_gain   the OTA is not designed yet\n")
    fake_predict(monkeypatch, whole(area=2200 * 1.21))
    stand_in_simulation(monkeypatch)
    said = []
    passed = agree("sky130", root=root, log=said.append)
    print(said[-1])
    assert not passed
    assert said[-1].startswith("AGREE FAIL: area at drawn on the layout 21.00 % apart (tolerance 20 %)")


def test_schematic_part_alone_skips_the_rest(tmp_path, monkeypatch):
    root = project(tmp_path)
    fake_predict(monkeypatch, {"kit": "sky130", "corners": copy(SIMULATED)})
    stand_in_simulation(monkeypatch)
    said = []
    passed = agree("sky130", root=root, log=said.append, parts=("schematic",))
    print(said[-1])
    assert passed and said[-1] == "AGREE PASS"
    assert not any(line.split()[1:2] in (["extracted"], ["samples"]) for line in said)


def test_failed_run_leaves_no_old_table(tmp_path, monkeypatch):
    root = project(tmp_path)
    report = root / "build" / "sky130" / "agreement.md"
    report.parent.mkdir(parents=True)
    report.write_text("an old table\n")
    fake_predict(monkeypatch, failure="tables missing")
    print("a failing run removes the old agreement.md")
    with pytest.raises(AgreeError):
        agree("sky130", root=root)
    assert not report.exists()


def test_missing_pending_list_is_refused(tmp_path, monkeypatch):
    root = project(tmp_path)
    (root / "signoff" / "pending").unlink()
    fake_predict(monkeypatch)
    print("refusing a missing signoff/pending")
    with pytest.raises(AgreeError, match="pending list .* is missing"):
        agree("sky130", root=root)


def test_command_line_says_why_it_failed(monkeypatch, capsys):
    fake_predict(monkeypatch, failure="no table for pfet_01v8_lvt")
    code = main(["agree", "sky130"])
    said = capsys.readouterr().out.strip().splitlines()
    with capsys.disabled():
        print(f"\n    empix agree sky130: exit {code}, last line '{said[-1]}'")
    assert code == 1
    assert said[-1] == "AGREE FAIL: the prediction failed: no table for pfet_01v8_lvt"


def test_command_line_refuses_nokit(capsys):
    code = main(["agree", "nokit"])
    said = capsys.readouterr().out.strip().splitlines()
    with capsys.disabled():
        print(f"\n    empix agree nokit: exit {code}, last line '{said[-1]}'")
    assert code == 1 and said[-1].startswith("AGREE FAIL: no sign-off configuration for kit 'nokit'")


# The planted fault

def test_tables_swap_patch_applies():
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", "tests/faults/tables_swap.patch"],
                          cwd=ROOT, capture_output=True, text=True)
    print(f"patch --dry-run: {done.stdout.strip()}")
    assert done.returncode == 0, done.stdout + done.stderr
    assert (ROOT / "tests" / "faults" / "tables_swap.patch").read_text().startswith("Deliberate test bug")


# The core bench in ngspice

def test_core_bench_prints_its_figures():
    figures = run_bench("sky130", "core", ROOT)
    for corner in CORNERS:
        print(f"core {corner}: " + ", ".join(f"{name} {value:.4g}" for name, value in figures[corner].items()))
    assert set(figures) == set(CORNERS)
    for corner in CORNERS:
        assert set(figures[corner]) == set(BENCH_FIGURES["core"])
        assert 300 < figures[corner]["input_dc_mv"] < 800
        assert figures[corner]["kv"] > 100
        assert figures[corner]["gbw_mhz"] > 10
    assert figures["ss_hot"]["kv"] < figures["tt"]["kv"] < figures["ff_cold"]["kv"]


# Mismatch samples

def test_sigma_band_against_the_table():
    low, high = agree_module.SIGMA_TOLERANCE.band
    print(f"{agree_module.SIGMA_TOLERANCE.explained()}")
    # chi-square with 29 degrees of freedom holds 99 % between 13.121 and 52.336
    assert low == pytest.approx(math.sqrt(29 / 52.336), rel=1e-3)
    assert high == pytest.approx(math.sqrt(29 / 13.121), rel=1e-3)


@pytest.mark.parametrize("end", [0, 1])
def test_sigma_band_just_inside_and_just_past(end):
    tolerance = agree_module.SIGMA_TOLERANCE
    limit = tolerance.band[end]
    inside, past = (limit * 1.001, limit * 0.999) if end == 0 else (limit * 0.999, limit * 1.001)
    print(f"{tolerance}: ratio {limit:.4f} at the {'lower' if end == 0 else 'upper'} end")
    assert tolerance.admits(100 * (inside - 1)) and not tolerance.admits(100 * (past - 1))
    assert tolerance.share(100 * (past - 1)) > 1 > tolerance.share(100 * (inside - 1))
    assert 0.7 < tolerance.band[0] < 0.8 and 1.4 < tolerance.band[1] < 1.5


@pytest.mark.parametrize("first, second", [("peak_mv", "enc_e"), ("enc_e", "peak_mv")])
def test_largest_sigma_miss_is_named(first, second):
    spread = {figure: dict(values) for figure, values in SPREAD.items()}
    spread[first]["sigma"] *= 2.5
    spread[second]["sigma"] *= 2.0
    outcome = agree_module.compare_samples(agree_module.predicted_spread({"spread": spread}), SAMPLES_SEEN, {})
    print(outcome.last_line())
    assert not outcome.passed
    assert outcome.last_line().startswith(f"AGREE FAIL: {first}_sigma at tt on the samples 150.00 % apart")


def test_gain_sigma_is_sigma_over_mean():
    found = agree_module.predicted_spread({"spread": SPREAD})
    print(f"gain sigma {found['gain_sigma']:.4f}")
    assert found["gain_sigma"] == pytest.approx(0.01)


def samples_csv(path, count=30, netlist="layout", value="94.5", where="tt sample {}"):
    lines = ["row,where,value,unit,netlist", "peak,tt,94.8,mV,layout"]
    lines += [f"peak_mc,{where.format(index)},{value},mV,{netlist}" for index in range(1, count + 1)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("arguments, words", [
    ({"count": 29}, "holds 29 samples of peak_mc"),
    ({"netlist": "schematic"}, "not the layout"),
    ({"value": "high"}, "is not a number"),
    ({"where": "ss_hot sample {}"}, "is no sample of tt"),
])
def test_garbled_samples_are_refused(tmp_path, arguments, words):
    path = samples_csv(tmp_path / "values.csv", **arguments)
    print(f"refusing samples that should say '{words}'")
    with pytest.raises(AgreeError, match=words):
        agree_module.read_samples(path, {"peak_mc": {}})


def test_samples_are_read(tmp_path):
    values = agree_module.read_samples(samples_csv(tmp_path / "values.csv"), {"peak_mc": {}})
    print(f"{len(values['peak_mc'])} samples")
    assert values["peak_mc"] == [94.5] * 30
    with pytest.raises(AgreeError, match="is missing"):
        agree_module.read_samples(tmp_path / "none.csv", {"peak_mc": {}})


def test_mismatch_line_is_read_and_garbling_refused():
    text = ("charge tt: peak_mv=94.876, peaking_ns=113.27, power_uw=17.59\n"
            "charge tt mismatch: peak_mv=94.033..95.691(sigma 0.472), peaking_ns=111.33..115.37(sigma 0.929), "
            "power_uw=17.269..18.107(sigma 0.223)\n")
    spreads = {}
    figures = parse_sim("charge", text, spreads=spreads)
    print(f"spread of the peak: {spreads['peak_mv']}")
    assert figures == {"tt": {"peak_mv": 94.876, "peaking_ns": 113.27, "power_uw": 17.59}}
    assert spreads["peak_mv"] == {"least": 94.033, "greatest": 95.691, "sigma": 0.472}
    with pytest.raises(AgreeError, match="cannot be read at"):
        parse_sim("charge", text.replace("(sigma 0.472)", "(0.472)"), spreads={})
    with pytest.raises(AgreeError, match="cannot be read"):
        parse_sim("charge", text)


@pytest.mark.parametrize("ratio, agrees", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_area_just_inside_and_just_past_with_its_row_listed(ratio, agrees):
    pending = {f"{AGREE_PREFIX}area": "the routing factor came from this layout"}
    outcome = agree_module.compare_area(2200 * ratio, 2200, pending)
    print(f"area at {ratio} of the drawn: {outcome.lines[0].verdict()}, {outcome.last_line()}")
    assert outcome.passed == agrees
    assert outcome.lines[0].verdict() == ("agrees, listed" if agrees else "MISS")


def test_two_sizes_in_the_abstract_are_refused(tmp_path):
    root = project(tmp_path)
    print(f"the stand-in abstract gives {agree_module.drawn_area('sky130', root):g} um2")
    assert agree_module.drawn_area("sky130", root) == pytest.approx(2200)
    (root / "lef" / "channel.lef").write_text("SIZE 1 BY 2 ;\nSIZE 3 BY 4 ;\n")
    with pytest.raises(AgreeError, match="2 SIZE lines"):
        agree_module.drawn_area("sky130", root)


def test_one_bench_alone_compares_its_figures(tmp_path, monkeypatch):
    root = project(tmp_path)
    fake_predict(monkeypatch, {"kit": "sky130", "corners": shifted("kv", "ss_hot", 1.5)})
    stand_in_simulation(monkeypatch)
    said = []
    passed = agree("sky130", root=root, log=said.append, parts=("schematic",), benches=["core"])
    print(said[-1])
    assert not passed and said[-1].startswith("AGREE FAIL: kv at ss_hot 15.00 % apart")
    rows = {line.split()[0] for line in said if line.split()[1:2] == ["schematic"]}
    assert rows == set(BENCH_FIGURES["core"])


def test_benches_with_the_samples_are_refused(tmp_path, monkeypatch):
    root = project(tmp_path)
    fake_predict(monkeypatch)
    print("refusing a choice of benches with the samples, and an unknown bench")
    with pytest.raises(AgreeError, match="needs a choice of netlists"):
        agree("sky130", root=root, benches=["core"])
    with pytest.raises(AgreeError, match="no bench loop"):
        agree("sky130", root=root, parts=("schematic",), benches=["loop"])
