"""Parsing and judging units"""

import math
import re
import sys

import pytest

from empix.judge import (decay_time, largest_magnitude, peak_and_low, read_pending,
                         read_waveform, relative_error, undershoot_share, verdict, vertex,
                         within, worst)
from empix.kit import load_kit
from empix.study import (StudyError, compose, main, mark_windows, parse_figures, run_batch,
                         run_study, spice_number)
from study_pool import CASES, CORNERS, KIT_NAME, LIMITS_FILE, NETLISTS, Pool, Run

GOOD_LOG = """
Circuit: * pulse study
out_peak            =  9.084322e-02 at=  1.120240e-07
peak_mv = 90.8432
peaking_ns = 91.524
Note: Simulation executed from .control section
"""


# Figure parsing

def test_parse_reads_expected_figures():
    print("parsing a clean log")
    assert parse_figures(GOOD_LOG, ["peak_mv", "peaking_ns"]) == {"peak_mv": 90.8432, "peaking_ns": 91.524}


@pytest.mark.parametrize("log, reason", [
    (GOOD_LOG.replace("peaking_ns = 91.524\n", ""), "missing figures: peaking_ns"),
    (GOOD_LOG.replace("91.524", "$&peaking_ns"), "has no number"),
    (GOOD_LOG.replace("91.524", ""), "has no number"),
    (GOOD_LOG.replace("91.524", "91.5 ns"), "has no number"),
    (GOOD_LOG.replace("91.524", "nan"), "not finite"),
    (GOOD_LOG + "peak_mv = 90.8432\n", "printed twice"),
    (GOOD_LOG + "Error: &nosuch: no such variable.\n", "no such variable"),
    (GOOD_LOG + " meas tran out_low min vshaped from=1u to=2u failed!\n", "failed"),
    (GOOD_LOG + "doAnalyses: TRAN:  Timestep too small\n", "Timestep too small"),
    (GOOD_LOG + "    Simulation interrupted due to error!\n", "interrupted"),
    (GOOD_LOG + "tran simulation interrupted\n", "interrupted"),
    ("1 : condition met: stop  when time > 3e-07\n\n\n\n" + GOOD_LOG + "tran simulation interrupted\n",
     "interrupted"),
    ("", "missing figures"),
])
def test_parse_refuses_bad_logs(log, reason):
    print(f"parsing a log that must fail with '{reason}'")
    with pytest.raises(StudyError, match=reason):
        parse_figures(log, ["peak_mv", "peaking_ns"])


def test_parse_accepts_recovered_convergence_warnings():
    log = GOOD_LOG + "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n"
    assert parse_figures(log, ["peak_mv"]) == {"peak_mv": 90.8432}


def test_parse_refuses_a_transient_operating_point():
    print("an operating point that only the transient fallback found")
    log = GOOD_LOG + "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    with pytest.raises(StudyError, match="Transient op started"):
        parse_figures(log, ["peak_mv"])


def test_parse_refuses_no_expected_figures():
    print("parsing a clean log with no figures expected")
    with pytest.raises(StudyError, match="no figures are expected"):
        parse_figures(GOOD_LOG, [])


# Meas windows

TRAN_END = "empix-tran-end tran1 6E-07 1.05879E-22\n"


def window_log(window, plot="tran1", ends=TRAN_END):
    return ends + f"empix-meas-window out_peak {plot} {window}\n" + GOOD_LOG


@pytest.mark.parametrize("text, value", [
    ("600n", 600e-9), ("0.999u", 0.999e-6), ("1meg", 1e6), ("1M", 1e-3), ("20us", 20e-6),
    ("6E-07", 6e-07), ("-1.05879E-22", -1.05879e-22), ("1.5k", 1500.0), ("2", 2.0),
    ("3f", 3e-15), ("4p", 4e-12), ("5g", 5e9), ("6t", 6e12), ("0", 0.0),
])
def test_spice_numbers(text, value):
    print(f"reading {text}")
    assert spice_number(text) == value


@pytest.mark.parametrize("text", ["", "soon", "600nsec", "1mil", "$&out_peak_at", "1e", "inf", "nan",
                                  "0 1 2"])
def test_spice_numbers_refused(text):
    print(f"reading '{text}', which must fail")
    assert spice_number(text) is None


@pytest.mark.parametrize("window", ["from=20n to=600n", "from=20n to=0.6u", "to=6E-07", "at=600n",
                                    "td=599.9n", "from=600n", ""])
def test_windows_up_to_the_end_pass(window):
    print(f"window '{window}' on a run that ends at 600 ns")
    assert parse_figures(window_log(window), ["peak_mv"]) == {"peak_mv": 90.8432}


@pytest.mark.parametrize("window, reason", [
    ("from=20n to=600.2n", "to=6.002e-07, past the end of tran1"),
    ("from=700n to=800n", "from=7e-07, past the end of tran1"),
    ("at=601n", "at=6.01e-07, past the end"),
    ("td=700n", "td=7e-07, past the end"),
    ("from=500n to=400n", "ends its window before it starts"),
    ("from=20n to=600nsec", "cannot be read: 'to=600nsec'"),
    ("from= to=600n", "cannot be read: 'from='"),
    ("from=0 1 2 to=600n", "cannot be read: '1'"),
    ("when=20n", "cannot be read: 'when=20n'"),
])
def test_windows_past_the_end_or_garbled_fail(window, reason):
    print(f"window '{window}' on a run that ends at 600 ns must fail with '{reason}'")
    with pytest.raises(StudyError, match=re.escape(reason)):
        parse_figures(window_log(window), ["peak_mv"])


def test_window_without_tran_fails():
    print("a meas with no tran before it, and one on an operating point")
    with pytest.raises(StudyError, match="no tran before it made"):
        parse_figures(window_log("from=20n to=600n", ends=""), ["peak_mv"])
    with pytest.raises(StudyError, match="runs on 'op1', which no tran before it made"):
        parse_figures(window_log("from=20n to=600n", plot="op1"), ["peak_mv"])


def test_window_is_judged_on_the_plot_it_measures():
    ends = TRAN_END + "empix-tran-end tran2 3E-07 0\n"
    print("a 400 ns window on the 600 ns first run and on the 300 ns rerun")
    assert parse_figures(window_log("to=400n", plot="tran1", ends=ends), ["peak_mv"])
    with pytest.raises(StudyError, match="past the end of tran2"):
        parse_figures(window_log("to=400n", plot="tran2", ends=ends), ["peak_mv"])


def test_garbled_markers_fail():
    print("an unreadable tran end and a marker kept in quotes by echo")
    with pytest.raises(StudyError, match="end of a tran cannot be read"):
        parse_figures("empix-tran-end tran1\n" + GOOD_LOG, ["peak_mv"])
    quoted = TRAN_END + '"empix-meas-window out_peak tran1 from=0 1 2 to=600n"\n' + GOOD_LOG
    with pytest.raises(StudyError, match="cannot be read: '1'"):
        parse_figures(quoted, ["peak_mv"])


def test_markers_are_never_figures():
    log = TRAN_END + "empix-meas-window peak_mv tran1 from=20n to=600n\n"
    print("a marker named after an expected figure, with no figure printed")
    with pytest.raises(StudyError, match="missing figures: peak_mv"):
        parse_figures(log, ["peak_mv"])


def test_marks_follow_each_tran_and_precede_each_meas():
    body = [".control", "if full > 0", "  tran 0.5n 21u", "else", "  tran 0.5n $&tstop", "end",
            "meas tran step_max max vstep from=$&out_peak_at", "+ to = 4u",
            "meas ac gain max vdb(out)", "* meas tran in a comment from=1", ".endc"]
    marked = mark_windows(body, "bench.sp")
    print("\n".join(marked))
    ends = [index for index, line in enumerate(marked) if "empix-tran-end" in line]
    windows = [line for line in marked if "empix-meas-window" in line]
    assert [marked[index - 3] for index in ends] == ["  tran 0.5n 21u", "  tran 0.5n $&tstop"]
    assert windows == ["echo empix-meas-window step_max $curplot from=$&out_peak_at to=4u"]
    assert marked.index(windows[0]) + 1 == marked.index("meas tran step_max max vstep from=$&out_peak_at")


def test_marks_follow_each_resume():
    body = [".control", "stop when time > 300n", "tran 1n 600n", "delete all", "resume",
            "meas tran middle_top max v(middle) from=10n to=600n", ".endc"]
    marked = mark_windows(body, "deck.sp")
    print("\n".join(marked))
    ends = [line.split()[1] for line in marked if line.startswith("echo empix-tran")]
    assert ends == ["empix-tran-end", "empix-tran-resumed"]
    assert marked[marked.index("resume") + 3].startswith("echo empix-tran-resumed")


PAUSE = "1 : condition met: stop  when time > 3e-07\ndoAnalyses: pause requested\n\ntran simulation interrupted\n"
PAUSED_END = "empix-tran-end tran1 3.001E-07 0\n"
RESUMED_END = "empix-tran-resumed tran1 6E-07 1.05879E-22\n"


def test_pause_that_a_resume_carries_on_passes():
    log = PAUSE + PAUSED_END + RESUMED_END + "empix-meas-window out_peak tran1 from=20n to=600n\n" + GOOD_LOG
    print("a tran paused by a stop condition and resumed to its end")
    assert parse_figures(log, ["peak_mv"]) == {"peak_mv": 90.8432}


@pytest.mark.parametrize("log", [
    PAUSE + PAUSED_END + GOOD_LOG,
    PAUSE + PAUSED_END + PAUSE.replace("tran simulation", "simulation") + RESUMED_END + GOOD_LOG,
    PAUSE + PAUSED_END + TRAN_END + GOOD_LOG,
])
def test_pause_that_no_resume_carries_on_fails(log):
    print("a tran paused by a stop condition, then left, paused again or followed by another tran")
    with pytest.raises(StudyError, match="paused here and was never resumed"):
        parse_figures(log, ["peak_mv"])


@pytest.mark.parametrize("body, reason", [
    ([".meas tran out_peak max v(out) from=20n to=600n", ".control", "tran 1n 600n", ".endc"],
     "measures outside its .control block"),
    ([".control", "tran 1n 600n ; meas tran out_peak max v(out) from=20n to=600n", ".endc"],
     "chains a tran or meas"),
    ([".control", "tran 1n 600n", "meas tran", ".endc"], "without a result name"),
])
def test_marks_refuse_measurements_out_of_reach(body, reason):
    print(f"a deck that must be refused with '{reason}'")
    with pytest.raises(StudyError, match=reason):
        mark_windows(body, "deck.sp")


# Limits

@pytest.mark.parametrize("value, met", [
    (70.0, True), (130.0, True), (69.999, False), (130.001, False), (100.0, True),
])
def test_within_peak_row(value, met):
    print(f"judging {value} mV against 70 to 130 mV")
    assert within(value, 70, 130) is met


def test_within_single_ends():
    assert within(600.0, high=600) and not within(600.01, high=600)
    assert within(0.03, high=0.03) and not within(0.0301, high=0.03)
    assert within(50.0, low=50) and not within(49.99, low=50)


def test_within_refuses_nan():
    with pytest.raises(StudyError):
        within(math.nan, 70, 130)


@pytest.mark.parametrize("first, second", [(("tt", 91.0), ("ss_hot", 72.0)),
                                           (("ss_hot", 72.0), ("tt", 91.0))])
def test_worst_picks_nearest_low_end_in_both_orders(first, second):
    print(f"worst of {first} and {second}")
    assert worst(dict([first, second]), 70, 130) == ("ss_hot", 72.0)


@pytest.mark.parametrize("first, second", [(("ff_cold", 128.0), ("tt", 91.0)),
                                           (("tt", 91.0), ("ff_cold", 128.0))])
def test_worst_picks_nearest_high_end_in_both_orders(first, second):
    assert worst(dict([first, second]), 70, 130) == ("ff_cold", 128.0)


def test_worst_prefers_a_figure_past_its_limit():
    assert worst({"a": 69.0, "b": 129.5}, 70, 130) == ("a", 69.0)
    assert worst({"a": 70.5, "b": 131.0}, 70, 130) == ("b", 131.0)


def test_worst_refuses_no_figures():
    with pytest.raises(StudyError):
        worst({}, 70, 130)


@pytest.mark.parametrize("values, largest", [([474.0, -6554.0], -6554.0), ([-6554.0, 474.0], -6554.0),
                                             ([700.0, -20.0], 700.0), ([-20.0, 700.0], 700.0)])
def test_largest_magnitude_keeps_sign_in_both_orders(values, largest):
    print(f"largest excursion of {values}")
    assert largest_magnitude(values) == largest


def test_relative_error_both_senses():
    assert relative_error(1.0499, 1.0) < 0.05 < relative_error(1.0501, 1.0)
    assert relative_error(0.9501, 1.0) < 0.05 < relative_error(0.9499, 1.0)
    with pytest.raises(StudyError):
        relative_error(1.0, 0.0)


def test_undershoot_share():
    print("undershoot share just inside and just past 3 %")
    assert undershoot_share(100.0, -2.99) <= 0.03 < undershoot_share(100.0, -3.01)
    assert undershoot_share(100.0, 5.0) == 0.0
    with pytest.raises(StudyError):
        undershoot_share(0.0, -1.0)
    with pytest.raises(StudyError):
        undershoot_share(-90.0, -1.0)


# Waveforms

def write_waveform(path, rows):
    path.write_text("".join(f" {time:.8e}  {value:.8e} \n" for time, value in rows))
    return path


def test_low_is_taken_after_the_peak(tmp_path):
    print("lowest point before and after the peak")
    early_dip = [(0.0, 0.0), (1.0, -0.5), (2.0, 1.0), (3.0, -0.1), (4.0, -0.05)]
    late_dip = [(0.0, 0.0), (1.0, -0.05), (2.0, 1.0), (3.0, -0.5), (4.0, -0.1)]
    assert peak_and_low(read_waveform(write_waveform(tmp_path / "a.txt", early_dip))) == ((2.0, 1.0), (3.0, -0.1))
    assert peak_and_low(read_waveform(write_waveform(tmp_path / "b.txt", late_dip))) == ((2.0, 1.0), (3.0, -0.5))


def test_vertex_between_uneven_samples():
    print("turning point of a parabola sampled at uneven steps")
    rows = [(time, 3.0 - 2.0 * (time - 1.3) ** 2) for time in (0.0, 0.5, 1.2, 2.0, 3.5)]
    time, value = vertex(rows, 2)
    assert time == pytest.approx(1.3) and value == pytest.approx(3.0)
    assert vertex([(0.0, 1.0), (1.0, 1.0), (2.0, 1.0)], 1) == (1.0, 1.0)
    with pytest.raises(StudyError, match="no neighbour"):
        vertex(rows, 4)
    with pytest.raises(StudyError, match="do not advance"):
        vertex([(0.0, 0.0), (1.0, 1.0), (1.0, 0.5)], 1)


def test_decay_time_of_an_exponential(tmp_path):
    rows = [(step * 1e-7, -math.exp(-step * 1e-7 / 2e-6)) for step in range(200)]
    tau = decay_time(read_waveform(write_waveform(tmp_path / "tail.txt", rows)), 2e-6, 1.5e-5)
    assert abs(tau / 2e-6 - 1) < 0.01
    with pytest.raises(StudyError):
        decay_time(rows, 1.5e-5, 2e-6)


@pytest.mark.parametrize("text, reason", [
    (" 0.0 1.0\n 1.0 two\n", "not two numbers"),
    (" 0.0 1.0\n 1.0\n", "not two numbers"),
    (" 1.0 1.0\n 0.5 2.0\n", "backwards"),
    ("", "no data"),
])
def test_waveform_refuses_garbled_files(tmp_path, text, reason):
    path = tmp_path / "shaped.txt"
    path.write_text(text)
    with pytest.raises(StudyError, match=reason):
        read_waveform(path)


def test_waveform_refuses_a_missing_file(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        read_waveform(tmp_path / "shaped.txt")


# Pending rows

def test_pending_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# header\n\nempix:*        the tool's own items\n"
                    "empix:study:vss_step   6549 e- for 10 mV on VSS\n"
                    "empix:study:leakage:extracted   peak low after extraction\n")
    rows = read_pending(path)
    print("listed miss, unlisted miss, stale row and met")
    assert verdict(rows, "vss_step", "schematic", False, "6549 e-") == "listed miss"
    assert verdict(rows, "vss_step", "extracted", False, "6549 e-") == "listed miss"
    assert verdict(rows, "leakage", "extracted", False, "65 mV") == "listed miss"
    assert verdict(rows, "leakage", "schematic", True, "91 mV") == "met"
    with pytest.raises(AssertionError, match="no row"):
        verdict(rows, "leakage", "schematic", False, "65 mV")
    with pytest.raises(AssertionError, match="must be removed"):
        verdict(rows, "vss_step", "schematic", True, "400 e-")
    with pytest.raises(AssertionError, match="must be removed"):
        verdict(rows, "leakage", "extracted", True, "91 mV")


def test_the_namespace_row_lists_nothing(tmp_path):
    path = tmp_path / "pending"
    path.write_text("empix:*   the tool's own items\n")
    with pytest.raises(AssertionError):
        verdict(read_pending(path), "undershoot", "schematic", False, "4.9 %")


@pytest.mark.parametrize("text, reason", [("empix:study:vss_step\n", "no reason"),
                                          ("empix:study:a  one\nempix:study:a  two\n", "twice")])
def test_pending_refuses_garbled_rows(tmp_path, text, reason):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(StudyError, match=reason):
        read_pending(path)


def test_pending_refuses_a_missing_file(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        read_pending(tmp_path / "pending")


# Deck composition and runs

def test_compose_places_header_netlist_and_overrides():
    kit = load_kit(KIT_NAME)
    text = compose(CASES / "pulse.sp", NETLISTS["schematic"], kit, CORNERS["ss_hot"], {"ileak": 0})
    lines = text.splitlines()
    print("checking the composed deck's order")
    assert lines[0].startswith("* pulse study")
    assert ".param vdd=1.14" in lines and ".temp 85" in lines
    assert any(line.endswith("rescap/res_high__cap_high.spice") for line in lines)
    assert lines.index(f".include {NETLISTS['schematic']}") < lines.index(".param qin=333.33e-18 ileak=100e-12")
    assert lines[-2:] == [".param ileak=0", ".end"]
    assert ".option itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1" in lines


def test_compose_refuses_decks_without_title_or_with_includes(tmp_path):
    kit = load_kit(KIT_NAME)
    untitled = tmp_path / "untitled.sp"
    untitled.write_text("Vdd top 0 1\n.end\n")
    with pytest.raises(StudyError, match="title"):
        compose(untitled, NETLISTS["schematic"], kit, CORNERS["tt"], {})
    own_models = tmp_path / "own_models.sp"
    own_models.write_text("* own models\n.lib /somewhere/models.lib tt\n.end\n")
    with pytest.raises(StudyError, match="includes its own files"):
        compose(own_models, NETLISTS["schematic"], kit, CORNERS["tt"], {})


def test_compose_refuses_undeclared_parameters():
    with pytest.raises(StudyError, match="declares no parameter qbig"):
        compose(CASES / "pulse.sp", NETLISTS["schematic"], load_kit(KIT_NAME), CORNERS["tt"], {"qbig": 0})


def test_run_takes_corner_supply_and_parameters(tmp_path):
    kit = load_kit(KIT_NAME)
    for corner, share in (("tt", 0.5), ("ss_hot", 0.25)):
        figures = run_study(CASES / "divider.sp", NETLISTS["schematic"], kit, CORNERS[corner],
                            {"share": share}, ["middle_v"], folder=tmp_path / corner)
        print(f"divider at {corner}: {figures['middle_v']:.4f} V")
        assert abs(figures["middle_v"] - CORNERS[corner].vdd * share) < 1e-6


def test_run_fails_on_a_garbled_figure(tmp_path):
    with pytest.raises(StudyError, match="no such variable|has no number"):
        run_study(CASES / "garbled.sp", NETLISTS["schematic"], load_kit(KIT_NAME), CORNERS["tt"],
                  {}, ["middle_v"], folder=tmp_path)


def test_run_fails_on_a_missing_figure(tmp_path):
    with pytest.raises(StudyError, match="missing figures: lower_v"):
        run_study(CASES / "divider.sp", NETLISTS["schematic"], load_kit(KIT_NAME), CORNERS["tt"],
                  {}, ["middle_v", "lower_v"], folder=tmp_path)


def test_run_fails_on_a_missing_deck_or_netlist(tmp_path):
    kit = load_kit(KIT_NAME)
    with pytest.raises(StudyError, match="deck .* is missing"):
        run_study(CASES / "nosuch.sp", NETLISTS["schematic"], kit, CORNERS["tt"], folder=tmp_path)
    with pytest.raises(StudyError, match="make extract"):
        run_study(CASES / "pulse.sp", tmp_path / "extracted" / "channel.spice", kit, CORNERS["tt"],
                  folder=tmp_path)


def test_run_fails_with_no_expected_figures(tmp_path):
    print("a run of the divider with no figures expected")
    with pytest.raises(StudyError, match="no figures are expected"):
        run_study(CASES / "divider.sp", NETLISTS["schematic"], load_kit(KIT_NAME), CORNERS["tt"],
                  {}, [], folder=tmp_path)
    assert not (tmp_path / "run.log").exists()


def test_command_line_needs_a_figure(capsys):
    print("the command line without --figure")
    with pytest.raises(SystemExit) as stop:
        main([str(CASES / "divider.sp"), "--netlist", str(NETLISTS["schematic"]),
              "--limits", str(LIMITS_FILE)])
    assert stop.value.code == 2
    assert "--figure" in capsys.readouterr().err


# Meas windows in runs

def run_window(deck, params, folder):
    return run_study(CASES / deck, NETLISTS["schematic"], load_kit(KIT_NAME), CORNERS["tt"], params,
                     ["middle_v"], folder=folder)


@pytest.mark.parametrize("deck, params, share", [
    ("window.sp", {"wto": "600n"}, 0.5),
    ("window.sp", {"wfrom": "599n", "wto": "600n"}, 0.5),
    ("window_rerun.sp", {"wto": "300n"}, 0.25),
    ("window_pause.sp", {}, 0.5),
])
def test_run_with_a_window_up_to_the_end(tmp_path, deck, params, share):
    figures = run_window(deck, params, tmp_path)
    print(f"{deck} {params}: middle_v {figures['middle_v']:.4f} V")
    assert abs(figures["middle_v"] - CORNERS["tt"].vdd * share) < 1e-6


@pytest.mark.parametrize("deck, params, reason", [
    ("window.sp", {"wto": "601n"}, "to=6.01e-07, past the end of tran1 at 6e-07"),
    ("window.sp", {"wfrom": "700n", "wto": "800n"}, "from=7e-07, past the end of tran1"),
    ("window.sp", {"tstop": "300n"}, "to=6e-07, past the end of tran1 at 3e-07"),
    ("window_rerun.sp", {"wto": "301n"}, "to=3.01e-07, past the end of tran2 at 3e-07"),
    ("window_rerun.sp", {"wto": "400n"}, "to=4e-07, past the end of tran2"),
    ("window_unit.sp", {}, "cannot be read: 'to=500nsec'"),
    ("window_no_tran.sp", {}, "runs on 'op1', which no tran before it made"),
    ("window_pause.sp", {"resumed": 0}, "to=6e-07, past the end of tran1"),
    ("window_pause.sp", {"resumed": 0, "wto": "200n"}, "a tran paused here and was never resumed"),
    ("window_pause.sp", {"kept": 1}, "a tran paused here and was never resumed"),
])
def test_run_with_a_window_past_the_end_or_garbled_fails(tmp_path, deck, params, reason):
    print(f"{deck} {params} must fail with '{reason}'")
    with pytest.raises(StudyError, match=re.escape(reason)):
        run_window(deck, params, tmp_path)


# Hangs and operating points

def test_batch_run_gives_its_status_and_cpu_time(tmp_path):
    with open(tmp_path / "run.log", "w") as log:
        status, seconds = run_batch([sys.executable, "-c", "import sys; sum(range(10 ** 7)); sys.exit(3)"],
                                    tmp_path, log)
    print(f"a busy run that exits with 3: status {status}, {seconds:.3f} s of CPU")
    assert status == 3
    assert 0.05 < seconds < 30


def test_run_fails_when_the_operating_point_comes_from_a_transient(tmp_path):
    print("the noise bench's circuit on a failing gmin ladder, whose peak must not be returned")
    with pytest.raises(StudyError, match="Transient op started"):
        figures = run_study(CASES / "op_fallback.sp", NETLISTS["schematic"], load_kit(KIT_NAME),
                            CORNERS["tt"], {}, ["peak_mv"], folder=tmp_path)
        print(f"the runner returned a peak of {figures['peak_mv']:.3g} mV")


# Run folders of the shared pool

def test_pool_refuses_two_runs_in_one_folder(monkeypatch):
    print("two runs of one deck, netlist and corner that expect different figures")
    trial = Pool()
    monkeypatch.setattr(trial.executor, "submit", lambda *arguments: None)
    trial.submit(Run("pulse.sp", "schematic", expected=("peak_mv",)))
    trial.submit(Run("pulse.sp", "schematic", expected=("peak_mv",)))
    with pytest.raises(StudyError, match="share the folder"):
        trial.submit(Run("pulse.sp", "schematic", expected=("peak_mv", "peaking_ns")))
