"""Study runner"""

import argparse
import math
import re
import shutil
import sys
import threading
from decimal import Decimal
from pathlib import Path

from empix.guard import HungError, run_guarded
from empix.kit import KitError, load_kit, load_study_corners

ROOT = Path(__file__).resolve().parents[1]
STUDY_FOLDER = ROOT / "build" / "study"

# Hang guard
# ngspice bounds each solve by the iteration limits below, and a transient ends at its stop
# time or fails with a time step too small. The longest healthy study run, the DC-state search
# at ff_cold, took 36 s of CPU in the two-core run of 94b3f63, so this guard only catches a hung
# ngspice.
HANG_GUARD_SECONDS = 3600

# CPU seconds of every run, as (study, folder, seconds), for the summary that the tests print
RUN_TIMES = []
RUN_TIMES_LOCK = threading.Lock()

# Iteration limits
# These are ngspice's own defaults, written out so that every run states them. ngspice 45 has
# no limit on the number of transient time points. gminsteps=1 and srcsteps=1 keep its adaptive
# stepping, because fixed ladders of 10 to 1000 steps left the noise bench or the power-up
# study at ss_cold without an operating point.
ITERATION_LIMITS = {"itl1": 100, "itl2": 50, "itl4": 10, "gminsteps": 1, "srcsteps": 1}

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) =(.*)$")

# A transient operating point, ngspice's last resort after gmin and source stepping, can settle
# in another DC state of the channel, so such a run is refused.
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:|interrupted|aborted|timestep too small|"
                        r"no such (vector|variable)|^\s*meas\b.*\bfailed|transient op started", re.I)
PARAM_NAME = re.compile(r"(\w+)\s*=")

# Run markers
TRAN_END_MARK = "empix-tran-end"
RESUME_MARK = "empix-tran-resumed"
WINDOW_MARK = "empix-meas-window"
WINDOW_WORDS = ("from", "to", "at", "td")
MEAS_TRAN = re.compile(r"^\.?meas(ure)?\s+tran\b", re.I)
CHAINED = re.compile(r";\s*(meas(ure)?|tran)\b", re.I)
WINDOW_TOKEN = re.compile(r"\b(from|to|at|td)\s*=\s*(\S*)", re.I)
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?s?", re.I)
SCALES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9, "t": 12}

# A stop condition pauses a tran, which ngspice reports as an interrupted simulation, and a
# resume carries it on. Such a pause is accepted only when a resume takes the tran on from it.
STOP_MET = re.compile(r"condition met: stop\b")
PAUSED = re.compile(r"^\s*(tran )?simulation interrupted\s*$")
STOP_REACH = 3

# ngspice echoes a vector to 6 digits, so the end is echoed with its remainder and about
# 12 digits survive. A window within this share of the end counts as ending on it.
END_TOLERANCE = 1e-9


class StudyError(Exception):
    pass


def _number(text):
    return f"{text:g}" if isinstance(text, float) else str(text)


def run_folder(deck, label, corner_name, params):
    """Own folder of one run, named after its deck, netlist, corner and parameters."""
    words = [label, corner_name]
    words += [f"{name}{_number(value)}" for name, value in sorted(params.items())]
    name = re.sub(r"[^A-Za-z0-9_.+-]", "_", "-".join(words))
    return STUDY_FOLDER / Path(deck).stem / name


def spice_number(text):
    """A number with an optional SPICE scale suffix, or None where it cannot be read."""
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        return None
    mantissa, suffix = match.groups()

    # Scale in decimal, so that 600n reads exactly as 600e-9 does
    value = float(Decimal(mantissa).scaleb(SCALES[suffix.lower()] if suffix else 0))
    return value if math.isfinite(value) else None


def _logical_lines(lines):
    groups = []
    for line in lines:
        if line.lstrip().startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def mark_windows(body, deck):
    """Body lines with echoes of each tran's end and of each meas tran window."""
    marked = []
    inside = False
    for group in _logical_lines(body):
        text = " ".join([group[0].strip()] + [line.strip()[1:] for line in group[1:]])
        words = text.split()
        word = words[0].lower() if words else ""
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        if word.startswith("*") or not words:
            marked += group
            continue

        # Refuse measurements the runner cannot see
        if not inside and MEAS_TRAN.match(text):
            raise StudyError(f"deck {deck} measures outside its .control block ({text}); "
                             "the runner checks meas tran windows only inside it")
        if inside and CHAINED.search(text):
            raise StudyError(f"deck {deck} chains a tran or meas after ';' ({text}); "
                             "give it a line of its own")

        # Echo the window before the meas runs
        if inside and MEAS_TRAN.match(text):
            if len(words) < 3:
                raise StudyError(f"deck {deck} has a meas tran without a result name ({text})")
            window = " ".join(f"{name.lower()}={value}" for name, value in WINDOW_TOKEN.findall(text))
            marked.append(f"echo {WINDOW_MARK} {words[2]} $curplot {window}")
        marked += group

        # Echo the end the tran reached, to about 12 digits, and again after a resume
        if inside and word in ("tran", "resume"):
            mark = TRAN_END_MARK if word == "tran" else RESUME_MARK
            marked += ["let empix_tran_end = vecmax(time)",
                       "let empix_tran_rest = empix_tran_end - $&empix_tran_end",
                       f"echo {mark} $curplot $&empix_tran_end $&empix_tran_rest",
                       "unlet empix_tran_end empix_tran_rest"]
    return marked


def marker_words(line):
    """Words of a marker line, or none for any other line."""
    # Read a marker in quotes too, since echo keeps them when a vector spreads over words
    words = line.strip().strip('"').split()
    return words if words and words[0] in (TRAN_END_MARK, RESUME_MARK, WINDOW_MARK) else []


def window_problems(log):
    """Problems of every meas tran window against the end of the tran it measures."""
    ends = {}
    problems = []
    for number, line in enumerate(log.splitlines(), 1):
        words = marker_words(line)
        if not words:
            continue

        # Note the end of each tran plot
        if words[0] in (TRAN_END_MARK, RESUME_MARK):
            parts = [spice_number(word) for word in words[2:]]
            if len(words) != 4 or None in parts:
                problems.append(f"line {number}: the end of a tran cannot be read: '{line.strip()}'")
            else:
                ends[words[1]] = sum(parts)
            continue

        # Judge a window against the end of the plot it measures
        name = words[1] if len(words) > 1 else "?"
        plot = words[2] if len(words) > 2 else ""
        if plot not in ends:
            problems.append(f"line {number}: meas {name} runs on '{plot}', which no tran before it made")
            continue
        end = ends[plot]
        window = {}
        for token in words[3:]:
            key, _, text = token.partition("=")
            value = spice_number(text)
            if key not in WINDOW_WORDS or value is None:
                problems.append(f"line {number}: meas {name} has a window token that cannot be "
                                f"read: '{token}'")
                continue
            window.setdefault(key, value)
            if value > end * (1 + END_TOLERANCE):
                problems.append(f"line {number}: meas {name} has {key}={value:g}, "
                                f"past the end of {plot} at {end:g}")
        if window.get("from", -math.inf) > window.get("to", math.inf):
            problems.append(f"line {number}: meas {name} ends its window before it starts "
                            f"(from={window['from']:g}, to={window['to']:g})")
    return problems


def stop_pauses(lines):
    """Numbers of the lines that report a tran paused by a stop condition."""
    pauses = set()
    stop_line = None
    for number, line in enumerate(lines, 1):
        if STOP_MET.search(line):
            stop_line = number
        elif PAUSED.match(line) and stop_line is not None and number - stop_line <= STOP_REACH:
            pauses.add(number)
            stop_line = None
    return pauses


def pause_problems(lines, pauses):
    """Problems of trans that a stop condition paused and no resume took on to their end."""
    problems = []
    paused = None
    waiting = None
    for number, line in enumerate(lines, 1):
        if number in pauses:
            paused = number
            continue

        # Hold a pause open until a resume runs on without pausing again
        words = marker_words(line)
        if words and words[0] == TRAN_END_MARK and waiting is not None:
            problems.append(f"line {waiting}: a tran paused here and was never resumed")
        if words and words[0] in (TRAN_END_MARK, RESUME_MARK):
            waiting, paused = paused, None

    if waiting is not None or paused is not None:
        problems.append(f"line {waiting or paused}: a tran paused here and was never resumed")
    return problems


def compose(deck, netlist, kit, corner, params, libraries=()):
    """Deck text with the kit header, netlist and parameters in place."""
    lines = Path(deck).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise StudyError(f"deck {deck} must begin with a title line")

    body = []
    for line in lines[1:]:
        word = line.split(maxsplit=1)[0].lower() if line.strip() else ""
        if word in (".include", ".inc", ".lib"):
            raise StudyError(f"deck {deck} includes its own files ({line.strip()}); "
                             "the runner supplies models and netlist")
        if word == ".end":
            break
        body.append(line)

    # Refuse overrides the deck never declares, which would change nothing
    declared = set()
    for line in body:
        if line.lower().startswith(".param"):
            declared.update(PARAM_NAME.findall(line))
    unknown = sorted(set(params) - declared)
    if unknown:
        raise StudyError(f"deck {deck} declares no parameter {', '.join(unknown)}")

    text = [lines[0]]
    text += kit.header(corner)
    text.append(".option " + " ".join(f"{name}={value}" for name, value in ITERATION_LIMITS.items()))
    text += [f".include {Path(path).resolve()}" for path in libraries]
    text.append(f".include {Path(netlist).resolve()}")
    text += mark_windows(body, deck)

    # Place overrides last, where they replace the deck's own defaults
    text += [f".param {name}={_number(value)}" for name, value in params.items()]
    text.append(".end")
    return "\n".join(text) + "\n"


def defined_subckts(text):
    return {line.split()[1].lower() for line in text.splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def swap_devices(text, swaps):
    """Netlist text with every instance of a device renamed to its substitute."""
    swaps = {device.lower(): substitute for device, substitute in swaps.items()}
    if not swaps:
        raise StudyError("a swap needs at least one device")

    lines = []
    counts = dict.fromkeys(swaps, 0)
    instance = False
    for line in text.splitlines():
        stripped = line.lstrip()
        if stripped and not stripped.startswith("+"):
            instance = stripped[0] in "xX"
        if instance:
            words = line.split()
            for index, word in enumerate(words):
                if word.lower() in swaps:
                    counts[word.lower()] += 1
                    words[index] = swaps[word.lower()]
            line = " ".join(words)
        lines.append(line)

    # A swap that matches nothing would leave the study on the original device
    if not any(counts.values()):
        raise StudyError(f"no instance of {', '.join(swaps)} to swap in the netlist")
    return "\n".join(lines) + "\n", counts


def parse_figures(log, expected):
    """Figures printed as 'name = number', strictly, from a run whose meas windows hold."""
    if not expected:
        raise StudyError("no figures are expected, so nothing of the run would be checked")

    figures = {}
    lines = log.splitlines()
    pauses = stop_pauses(lines)
    problems = window_problems(log) + pause_problems(lines, pauses)
    for number, line in enumerate(lines, 1):
        if marker_words(line) or number in pauses:
            continue
        if ERROR_LINE.search(line):
            problems.append(f"line {number}: {line.strip()}")
            continue

        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        text = text.strip()
        if name not in expected:
            continue
        try:
            value = float(text)
        except ValueError:
            problems.append(f"line {number}: {name} has no number: '{text}'")
            continue
        if not math.isfinite(value):
            problems.append(f"line {number}: {name} is not finite: '{text}'")
        elif name in figures:
            problems.append(f"line {number}: {name} printed twice")
        else:
            figures[name] = value

    missing = [name for name in expected if name not in figures]
    if missing:
        problems.append(f"missing figures: {', '.join(missing)}")
    if problems:
        raise StudyError("; ".join(problems))
    return {name: figures[name] for name in expected}


def study_of(folder, deck):
    """The study a run belongs to: its first folder under build/study, or else its deck."""
    folder = Path(folder).resolve()
    if STUDY_FOLDER in folder.parents:
        return folder.relative_to(STUDY_FOLDER).parts[0]
    return Path(deck).stem


def run_batch(command, folder, log, guard=None):
    """Exit status and user plus system seconds of one command, which fails once its hang guard kills it."""
    try:
        return run_guarded(command, folder, log, guard or HANG_GUARD_SECONDS)
    except HungError as error:
        raise StudyError(f"{error}, far beyond any healthy run (the guard is not a run-time limit), "
                         "so the run is taken as hung") from error


def run_study(deck, netlist, kit, corner, params=None, expected=(), label=None,
              folder=None, swap=None, guard=None):
    """Run a deck in its own folder and return its expected figures.

    A swap is a library file and a mapping from device names to the subcircuits
    of that file that replace them in a copy of the netlist.
    """
    params = dict(params or {})
    deck = Path(deck)
    netlist = Path(netlist)
    if not deck.is_file():
        raise StudyError(f"deck {deck} is missing")
    if not netlist.is_file():
        hint = " (run `make extract` to build it)" if "extracted" in str(netlist) else ""
        raise StudyError(f"netlist {netlist} is missing{hint}")

    folder = Path(folder or run_folder(deck, label or netlist.parent.name, corner.name, params))
    folder.mkdir(parents=True, exist_ok=True)

    # Clear files of an earlier run, so that no old waveform or log is read as new
    for path in folder.iterdir():
        if path.is_file():
            path.unlink()

    # Copy the netlist with its devices swapped
    libraries = []
    if swap:
        library, devices = swap
        library = Path(library)
        if not library.is_file():
            raise StudyError(f"swap library {library} is missing")
        missing = set(name.lower() for name in devices.values()) - defined_subckts(library.read_text())
        if missing:
            raise StudyError(f"swap library {library} defines no {', '.join(sorted(missing))}")
        text, _ = swap_devices(netlist.read_text(), devices)
        netlist = folder / "netlist.spice"
        netlist.write_text(text)
        libraries.append(library)

    # Refuse a run whose output nothing would check
    if not expected:
        raise StudyError(f"deck {deck}: no figures are expected, so nothing of the run would be checked")

    # Write the deck and an init file of its own
    init = list(kit.init) + ["set num_threads=1", "set rndseed=1"]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "run.sp").write_text(compose(deck, netlist, kit, corner, params, libraries))

    # Run ngspice in batch, with a guard against a hang
    # Line-buffer its output, because a block-buffered stdout lets stderr messages land inside
    # figure and marker lines of the shared log.
    for tool in ("stdbuf", "ngspice"):
        if shutil.which(tool) is None:
            raise StudyError(f"{tool} is not installed")
    log_path = folder / "run.log"
    with open(log_path, "w") as log:
        returncode, seconds = run_batch(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], folder, log, guard)
    with RUN_TIMES_LOCK:
        RUN_TIMES.append((study_of(folder, deck), folder.name, seconds))

    log = log_path.read_text(errors="replace")
    if returncode != 0:
        raise StudyError(f"{folder}: ngspice exited with {returncode}")
    try:
        return parse_figures(log, expected)
    except StudyError as error:
        raise StudyError(f"{log_path}: {error}") from None


def corner_of(limits_path, name, extra_path=None):
    """A named corner of a limits file or of a study corners file, with the kit it names."""
    kit_name, corners = load_study_corners(limits_path, extra_path, ROOT)
    if name not in corners:
        places = " or ".join(str(path) for path in (limits_path, extra_path) if path)
        raise StudyError(f"corner '{name}' is not in {places} "
                         f"(known: {', '.join(corners)})")
    return load_kit(kit_name), corners[name]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m empix.study",
                                     description="Run a study deck on a channel netlist.")
    parser.add_argument("deck")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--limits", required=True, help="configuration or limits file that holds the corners")
    parser.add_argument("--corners", help="study corners file read besides the limits file")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--figure", action="append", default=[], metavar="NAME", required=True,
                        help="figure the deck must print, at least one")
    parser.add_argument("--swap-library", help="file of subcircuits that replace devices")
    parser.add_argument("--swap", action="append", default=[], metavar="DEVICE=SUBCIRCUIT")
    options = parser.parse_args(argv)

    try:
        params = dict(item.split("=", 1) for item in options.param)
        devices = dict(item.split("=", 1) for item in options.swap)
    except ValueError:
        parser.error("each --param takes NAME=VALUE and each --swap DEVICE=SUBCIRCUIT")
    if bool(devices) != bool(options.swap_library):
        parser.error("--swap and --swap-library go together")
    swap = (options.swap_library, devices) if devices else None

    try:
        kit, corner = corner_of(options.limits, options.corner, options.corners)
        print(f"running {options.deck} at {corner.name} on {options.netlist}", flush=True)
        label = Path(options.netlist).parent.name + ("-swapped" if swap else "")
        figures = run_study(options.deck, options.netlist, kit, corner, params, options.figure,
                            label=label, swap=swap)
    except (StudyError, KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
