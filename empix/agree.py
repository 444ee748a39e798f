"""Agreement with ngspice"""

import importlib
import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from empix import cores
from empix.judge import VerdictError, listed_row, read_pending, verdict, worst
from empix.study import ROOT, StudyError

AGREE_PREFIX = "empix:agree:"
NETLIST = "schematic"
CORNERS = ("tt", "ss_hot", "ff_cold")

# Sign-off configuration of each kit, relative to the project's root
CONFIGS = {
    "sky130": "signoff/frontend_sky130.toml",
    "sg13g2": "signoff/frontend_sg13g2.toml",
}

# Figures compared, by the bench that prints them
BENCH_FIGURES = {
    "charge": ("peak_mv", "peaking_ns", "power_uw"),
    "noise": ("enc_e",),
    "supply": ("excursion_e",),
    "core": ("input_dc_mv", "kv", "gbw_mhz", "unity_mhz"),
}
FIGURES = tuple(figure for figures in BENCH_FIGURES.values() for figure in figures)


@dataclass(frozen=True)
class Tolerance:
    amount: float
    unit: str

    @property
    def relative(self):
        return self.unit == "%"

    def __str__(self):
        return f"{self.amount:g} {self.unit}"


# Tolerances of the tool
# A relative tolerance is taken on the simulated figure. The DC level of the input is judged
# in millivolts, because a relative figure on a level near half the supply says little.
TOLERANCES = {
    "peak_mv": Tolerance(5, "%"),
    "peaking_ns": Tolerance(5, "%"),
    "power_uw": Tolerance(3, "%"),
    "enc_e": Tolerance(10, "%"),
    "excursion_e": Tolerance(10, "%"),
    "input_dc_mv": Tolerance(10, "mV"),
    "kv": Tolerance(10, "%"),
    "gbw_mhz": Tolerance(10, "%"),
    "unity_mhz": Tolerance(10, "%"),
}
LOOSEST = {"%": 20, "mV": 30}

# Hang guard
# The slowest bench, supply, takes about 40 s at the three corners on one core, so this guard
# only catches a hung signoff sim, and a run that meets it fails.
SIGNOFF_HANG_GUARD_SECONDS = 900

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) ([A-Za-z_][\w-]*): (.*)$")
FIGURE_PAIR = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
ROW_LINE = re.compile(r"^row [A-Za-z_]\w*, ")
MISSED_ROW = re.compile(r"^row [A-Za-z_]\w*, missed\b")
TRAILER_LINE = re.compile(r"^Not a sign-off\. ")
ERROR_WORDS = re.compile(r"\b(error|errors|fatal|failed|fails|void|voids|voided|aborted|crashed|timed out)\b", re.I)


class AgreeError(Exception):
    pass


@dataclass(frozen=True)
class Line:
    figure: str
    corner: str
    predicted: float
    simulated: float
    tolerance: Tolerance
    difference: float
    listed: bool = False

    @property
    def agrees(self):
        return abs(self.difference) <= self.tolerance.amount

    @property
    def share(self):
        """Difference as a share of the tolerance."""
        return abs(self.difference) / self.tolerance.amount

    def summary(self):
        return f"{abs(self.difference):.2f} {self.tolerance.unit} apart at {self.corner}, tolerance {self.tolerance}"

    def apart(self):
        return f"{self.figure} at {self.corner} {abs(self.difference):.2f} {self.tolerance.unit} apart " \
               f"(tolerance {self.tolerance})"

    def verdict(self):
        if self.agrees:
            return "agrees"
        return "listed miss" if self.listed else "MISS"


@dataclass(frozen=True)
class Removal:
    key: str
    why: str
    message: str


@dataclass
class Outcome:
    lines: list
    removals: list
    misses: list

    @property
    def passed(self):
        return not self.removals and not any(not line.agrees and not line.listed for line in self.lines)

    def last_line(self):
        unlisted = [line for line in self.lines if not line.agrees and not line.listed]
        listed = [line for line in self.lines if not line.agrees and line.listed]
        if unlisted:
            key, _ = worst({index: line.share for index, line in enumerate(unlisted)}, high=1.0)
            text = f"AGREE FAIL: {unlisted[key].apart()}"
            if len(unlisted) > 1:
                text += f", and {len(unlisted) - 1} more unlisted {_plural(len(unlisted) - 1, 'miss', 'misses')}"
            if self.removals:
                text += f"; remove {' and '.join(removal.key for removal in self.removals)} from signoff/pending"
            return text
        if self.removals:
            rows = " and ".join(f"{removal.key} ({removal.why})" for removal in self.removals)
            return f"AGREE FAIL: remove {rows} from signoff/pending"
        if listed:
            return f"AGREE PASS with {len(listed)} listed {_plural(len(listed), 'miss', 'misses')}"
        return "AGREE PASS"


def _plural(count, one, many=None):
    return one if count == 1 else (many or f"{one}s")


# Configuration
def config_of(kit_name, root=ROOT):
    if kit_name not in CONFIGS:
        raise AgreeError(f"no sign-off configuration for kit '{kit_name}' (known: {', '.join(CONFIGS)})")
    path = Path(root) / CONFIGS[kit_name]
    if not path.is_file():
        raise AgreeError(f"sign-off configuration {CONFIGS[kit_name]} of kit {kit_name} is missing")
    return CONFIGS[kit_name]


def sim_command(config, bench, out):
    return ["signoff", "sim", config, bench, "--corner", ",".join(CORNERS), "--schematic",
            "--samples", "0", "-j", "1", "--out", out]


# Predictions
def predictions(kit_name):
    """Predicted figures by corner, from empix.predict, checked for every figure."""
    try:
        module = importlib.import_module("empix.predict")
        predict, failure = module.predict, module.PredictError
    except (ImportError, AttributeError) as error:
        raise AgreeError(f"the prediction cannot be loaded: {error}") from error
    try:
        result = predict(kit_name)
    except failure as error:
        raise AgreeError(f"the prediction failed: {error}") from error

    if not isinstance(result, dict) or not isinstance(result.get("corners"), dict):
        raise AgreeError("the prediction holds no figures by corner")
    if result.get("kit") != kit_name:
        raise AgreeError(f"the prediction is for kit {result.get('kit')}, not {kit_name}")
    figures = {}
    for corner in CORNERS:
        given = result["corners"].get(corner)
        if not isinstance(given, dict):
            raise AgreeError(f"the prediction has no corner {corner}")
        figures[corner] = {}
        for figure in FIGURES:
            if figure not in given:
                raise AgreeError(f"the prediction lacks {figure} at {corner}")
            try:
                value = float(given[figure])
            except (TypeError, ValueError) as error:
                raise AgreeError(f"the predicted {figure} at {corner} is not a number: {given[figure]!r}") from error
            if not math.isfinite(value):
                raise AgreeError(f"the predicted {figure} at {corner} is {value}")
            figures[corner][figure] = value
    return figures


# Simulated figures
def parse_sim(bench, stdout, stderr="", returncode=0):
    """Figures of one bench by corner, from what signoff sim printed, strictly."""
    # Read on past an exit that only missed rows caused, because a row is the sign-off's to judge
    missed_only = (returncode == 1 and not stderr.strip() and any(MISSED_ROW.match(line.strip()) for line in
                                                                  stdout.splitlines())
                   and not any(ERROR_WORDS.search(line) for line in stdout.splitlines()
                               if not MISSED_ROW.match(line.strip())))

    # Name the first error or missed row, else the last line on stderr or stdout
    if returncode != 0 and not missed_only:
        said = [line.strip() for line in stdout.splitlines() if ERROR_WORDS.search(line) or MISSED_ROW.match(line)]
        said += [line.strip() for line in (stderr.strip() or stdout).splitlines()[::-1] if line.strip()]
        raise AgreeError(f"signoff sim {bench} exited with {returncode}"
                         + (f": {said[0]}" if said else " and printed nothing"))
    for line in stderr.splitlines():
        if line.strip():
            raise AgreeError(f"signoff sim {bench} reports on stderr: {line.strip()}")

    figures = {}
    for number, line in enumerate(stdout.splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if ERROR_WORDS.search(text):
            raise AgreeError(f"signoff sim {bench} reports an error: {text}")
        if ROW_LINE.match(text) or TRAILER_LINE.match(text):
            continue
        match = FIGURE_LINE.match(text)
        if not match:
            raise AgreeError(f"signoff sim {bench} line {number} cannot be read: '{text}'")
        named, corner, pairs = match.groups()
        if named != bench:
            raise AgreeError(f"signoff sim {bench} line {number} is from bench {named}: '{text}'")
        if corner not in CORNERS:
            raise AgreeError(f"signoff sim {bench} line {number} is from corner {corner}, "
                             f"which agree does not run: '{text}'")
        own = figures.setdefault(corner, {})
        for pair in pairs.split(", "):
            found = FIGURE_PAIR.match(pair)
            if not found:
                raise AgreeError(f"signoff sim {bench} line {number} cannot be read at '{pair}': '{text}'")
            name, word = found.groups()
            try:
                value = float(word)
            except ValueError as error:
                raise AgreeError(f"signoff sim {bench} line {number}: {name}={word} is not a number") from error
            if not math.isfinite(value):
                raise AgreeError(f"signoff sim {bench} at {corner}: {name} is {word}")
            if name in own:
                raise AgreeError(f"signoff sim {bench} at {corner} prints {name} twice")
            own[name] = value

    # Keep only the compared figures, each at every corner
    kept = {}
    for corner in CORNERS:
        for figure in BENCH_FIGURES[bench]:
            if figure not in figures.get(corner, {}):
                raise AgreeError(f"signoff sim {bench} printed no {figure} at {corner}")
            kept.setdefault(corner, {})[figure] = figures[corner][figure]
    return kept


def run_bench(kit_name, bench, root=ROOT):
    config = config_of(kit_name, root)
    out = f"build/{kit_name}/agree/{bench}"
    try:
        done = subprocess.run(sim_command(config, bench, out), cwd=root, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=SIGNOFF_HANG_GUARD_SECONDS)
    except OSError as error:
        raise AgreeError(f"signoff sim {bench} cannot be started: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise AgreeError(f"signoff sim {bench} still ran after {SIGNOFF_HANG_GUARD_SECONDS} s, far beyond "
                         "any healthy run, and is taken as hung") from error
    return parse_sim(bench, done.stdout, done.stderr, done.returncode)


def simulated(kit_name, root=ROOT, jobs=None, log=print):
    """Figures of every bench by corner, with the benches run side by side."""
    if shutil.which("signoff") is None:
        raise AgreeError("signoff is not on PATH, so nothing can be simulated")
    config_of(kit_name, root)
    figures = {corner: {} for corner in CORNERS}
    with ThreadPoolExecutor(max_workers=max(1, jobs or min(len(BENCH_FIGURES), cores()))) as pool:
        futures = {bench: pool.submit(run_bench, kit_name, bench, root) for bench in BENCH_FIGURES}
        for bench, future in futures.items():
            for corner, values in future.result().items():
                figures[corner].update(values)
            log(f"agree: {bench} simulated at {', '.join(CORNERS)}")
    return figures


# Judgement
def difference(figure, predicted, simulated_value):
    """Predicted less simulated, in % of the simulated figure or in the figure's own unit."""
    tolerance = TOLERANCES[figure]
    if not tolerance.relative:
        return predicted - simulated_value
    if simulated_value == 0:
        raise AgreeError(f"simulated {figure} is zero, so no relative difference can be taken")
    return 100 * (predicted / simulated_value - 1)


def compare(predicted, simulated_figures, pending):
    """Every figure at every corner, judged against its tolerance and the pending list."""
    lines = []
    removals = []
    misses = []
    for figure in FIGURES:
        tolerance = TOLERANCES[figure]
        own = [Line(figure, corner, predicted[corner][figure], simulated_figures[corner][figure], tolerance,
                    difference(figure, predicted[corner][figure], simulated_figures[corner][figure]))
               for corner in CORNERS]

        # Judge each row at its worst corner
        index, _ = worst({index: line.share for index, line in enumerate(own)}, high=1.0)
        met = all(line.agrees for line in own)
        summary = own[index].summary()
        try:
            state = verdict(pending, figure, NETLIST, met, summary, prefix=AGREE_PREFIX)
        except VerdictError as error:
            if met:
                key = listed_row(pending, figure, NETLIST, prefix=AGREE_PREFIX)
                removals.append(Removal(key, "it agrees at every corner", str(error)))
            else:
                misses.append(str(error))
            state = "met" if met else "miss"
        listed = state == "listed miss"
        lines += [Line(line.figure, line.corner, line.predicted, line.simulated, line.tolerance,
                       line.difference, listed) for line in own]

    # Refuse rows that name no figure of the comparison
    for key in pending:
        if key.startswith(AGREE_PREFIX):
            figure, _, netlist = key[len(AGREE_PREFIX):].partition(":")
            if figure not in FIGURES or netlist not in ("", NETLIST):
                removals.append(Removal(key, "it names no row of empix agree",
                                        f"the row {key} names no row of empix agree ({', '.join(FIGURES)} "
                                        f"on the {NETLIST}), so it must be removed from signoff/pending"))
    return Outcome(lines, removals, misses)


# Tables
HEADINGS = ("row", "corner", "predicted", "simulated", "difference", "tolerance", "verdict")


def cells(line):
    unit = line.tolerance.unit
    return (line.figure, line.corner, f"{line.predicted:.5g}", f"{line.simulated:.5g}",
            f"{line.difference:+.2f} {unit}", f"{line.tolerance}", line.verdict())


def text_table(outcome):
    rows = [HEADINGS] + [cells(line) for line in outcome.lines]
    widths = [max(len(row[column]) for row in rows) for column in range(len(HEADINGS))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def tolerance_line():
    return "Tolerances of empix: " + ", ".join(f"{figure} {tolerance}" for figure, tolerance in TOLERANCES.items())


def markdown(kit_name, command, commit, outcome, sim):
    lines = [f"# Agreement of empix's predictions with ngspice, {kit_name}", "",
             f"Made by `{command}` at commit {commit}. The simulated figures come from "
             f"`{sim}` for the benches {', '.join(BENCH_FIGURES)}. A difference is the prediction less the "
             "simulated figure, in % of the simulated figure, or in mV for the input DC level.", "",
             "| " + " | ".join(heading.capitalize() for heading in HEADINGS) + " |",
             "| " + " | ".join("---" for _ in HEADINGS) + " |"]
    lines += ["| " + " | ".join(cells(line)) + " |" for line in outcome.lines]
    lines += ["", tolerance_line(), ""]
    lines += [f"{text}  " for text in outcome.misses + [removal.message for removal in outcome.removals]]
    lines += [outcome.last_line(), ""]
    return "\n".join(lines)


def commit_of(root=ROOT):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                 capture_output=True, text=True)
    except OSError:
        return "unknown (git is not on PATH)"
    if head.returncode != 0:
        return "unknown (not a git checkout)"
    commit = head.stdout.strip()
    return f"{commit} with local changes" if changes.returncode == 0 and changes.stdout.strip() else commit


def check_tolerances():
    for figure, tolerance in TOLERANCES.items():
        if tolerance.unit not in LOOSEST or tolerance.amount > LOOSEST[tolerance.unit] or tolerance.amount <= 0:
            raise AgreeError(f"tolerance {tolerance} of {figure} lies outside 0 to "
                             f"{' or '.join(f'{amount} {unit}' for unit, amount in LOOSEST.items())}")
    missing = [figure for figure in FIGURES if figure not in TOLERANCES]
    if missing:
        raise AgreeError(f"no tolerance for {', '.join(missing)}")


def agree(kit_name, root=ROOT, jobs=None, log=print):
    """Compare, print the table and write it to build/KIT/agreement.md; True when it passes."""
    root = Path(root)
    report = root / "build" / kit_name / "agreement.md"
    report.unlink(missing_ok=True)

    # Gather both sides
    commit = commit_of(root)
    log(f"agree: {kit_name} in {root} at commit {commit}")
    check_tolerances()
    config = config_of(kit_name, root)
    try:
        pending = read_pending(root / "signoff" / "pending")
    except StudyError as error:
        raise AgreeError(str(error)) from error
    predicted = predictions(kit_name)
    simulated_figures = simulated(kit_name, root, jobs, log)

    # Judge and print
    outcome = compare(predicted, simulated_figures, pending)
    for text in text_table(outcome):
        log(text)
    log(tolerance_line())
    for text in outcome.misses + [removal.message for removal in outcome.removals]:
        log(text)

    # Write the Markdown copy
    sim = " ".join(sim_command(config, "BENCH", f"build/{kit_name}/agree/BENCH"))
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(markdown(kit_name, f"empix agree {kit_name}", commit, outcome, sim))
    log(f"agree: wrote {report.relative_to(root)}")
    log(outcome.last_line())
    return outcome.passed
