"""Agreement with ngspice"""

import csv
import importlib
import math
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from empix import cores
from empix.guard import HungError, run_guarded
from empix.mismatch import sampling_band
from empix.judge import VerdictError, listed_row, read_pending, verdict, worst
from empix.study import ROOT, StudyError

AGREE_PREFIX = "empix:agree:"
NETLIST = "schematic"
NETLISTS = ("schematic", "extracted")
SAMPLED = "samples"
LAYOUT = "layout"
PARTS = NETLISTS + (SAMPLED,)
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

# Mismatch samples, on the extracted netlist at the typical corner, as the specification's rows take them
SAMPLE_CORNER = "tt"
SAMPLES = 30
SAMPLE_BENCHES = ("charge", "noise", "supply")
SAMPLE_FIGURES = ("peak_mv", "peaking_ns", "power_uw", "enc_e", "excursion_e")
CONFIDENCE = 0.99


@dataclass(frozen=True)
class Tolerance:
    amount: float
    unit: str

    @property
    def relative(self):
        return self.unit == "%"

    def admits(self, difference):
        return abs(difference) <= self.amount

    def share(self, difference):
        return abs(difference) / self.amount

    def __str__(self):
        return f"{self.amount:g} {self.unit}"


@dataclass(frozen=True)
class SigmaTolerance:
    """A predicted sigma against the sigma of a few samples, in % of the sampled one.

    The sampled sigma of n normal samples lies within a chi-square band of the true one, so the
    prediction may stand that far off even when it is exact, and no farther.
    """
    samples: int
    confidence: float = CONFIDENCE
    unit: str = "%"
    relative: bool = True

    @property
    def band(self):
        """Least and greatest ratio of a true sigma to the sigma of the samples."""
        low, high = sampling_band(self.samples, self.confidence)
        return 1 / high, 1 / low

    def admits(self, difference):
        low, high = self.band
        return low <= 1 + difference / 100 <= high

    def share(self, difference):
        low, high = self.band
        ratio = 1 + difference / 100
        return (ratio - 1) / (high - 1) if ratio >= 1 else (1 - ratio) / (1 - low)

    def __str__(self):
        return f"the {self.confidence:.0%} band of {self.samples} samples"

    def explained(self):
        low, high = self.band
        return f"{self} (a true sigma lies within {low:.3f} to {high:.3f} of the samples' sigma)"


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
SIGMA_TOLERANCE = SigmaTolerance(SAMPLES)

# The area estimate stands within 20 % of the drawn area
AREA_TOLERANCE = Tolerance(20, "%")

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
    netlist: str = NETLIST
    held: bool = False

    @property
    def agrees(self):
        return self.tolerance.admits(self.difference)

    @property
    def share(self):
        """Difference as a share of the tolerance."""
        return self.tolerance.share(self.difference)

    @property
    def place(self):
        return self.corner if self.netlist == NETLIST else f"{self.corner} on the {self.netlist}"

    def summary(self):
        return f"{abs(self.difference):.2f} {self.tolerance.unit} apart at {self.place}, tolerance {self.tolerance}"

    def apart(self):
        return f"{self.figure} at {self.place} {abs(self.difference):.2f} {self.tolerance.unit} apart " \
               f"(tolerance {self.tolerance})"

    def verdict(self):
        if self.agrees:
            return "agrees, listed" if self.held else "agrees"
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
    gaps: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.removals and not self.gaps and not any(not line.agrees and not line.listed
                                                               for line in self.lines)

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
        if self.gaps:
            return f"AGREE FAIL: {self.gaps[0]}" + (f", and {len(self.gaps) - 1} more" if len(self.gaps) > 1 else "")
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


def sim_command(config, bench, out, netlist=NETLIST, samples=0):
    """signoff sim at the three corners, or its mismatch samples at the typical corner."""
    command = ["signoff", "sim", config, bench, "--corner", SAMPLE_CORNER if samples else ",".join(CORNERS)]
    if netlist == NETLIST:
        command.append("--schematic")
    return command + ["--samples", str(samples), "-j", "1", "--out", out]


def limits_of(config, root=ROOT):
    """The specification's rows, from the file that the configuration includes."""
    try:
        data = tomllib.loads((Path(root) / config).read_text())
        limits = tomllib.loads((Path(root) / data["include"]).read_text())
        rows = {row["name"]: row for row in limits["spec"]}
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise AgreeError(f"the specification that {config} includes cannot be read: {error}") from error
    if not rows:
        raise AgreeError(f"the specification that {config} includes holds no rows")
    return rows


# Predictions
def _figures_of(result, key, corners, figures, where):
    given = result.get(key)
    if not isinstance(given, dict):
        raise AgreeError(f"the prediction holds no figures {where}")
    found = {}
    for corner in corners:
        values = given.get(corner)
        if not isinstance(values, dict):
            raise AgreeError(f"the prediction has no corner {corner}{'' if key == 'corners' else ' ' + where}")
        found[corner] = {}
        for figure in figures:
            if figure not in values:
                raise AgreeError(f"the prediction lacks {figure} at {corner}{'' if key == 'corners' else ' ' + where}")
            try:
                value = float(values[figure])
            except (TypeError, ValueError) as error:
                raise AgreeError(f"the predicted {figure} at {corner} is not a number: {values[figure]!r}") from error
            if not math.isfinite(value):
                raise AgreeError(f"the predicted {figure} at {corner} is {value}")
            found[corner][figure] = value
    return found


def prediction(kit_name, parts=None):
    """The whole prediction of empix.predict, for the kit asked for.

    A comparison of the schematic alone asks for no layout and no spread, so that it still runs
    where those cannot be predicted.
    """
    try:
        module = importlib.import_module("empix.predict")
        predict, failure = module.predict, module.PredictError
    except (ImportError, AttributeError) as error:
        raise AgreeError(f"the prediction cannot be loaded: {error}") from error
    try:
        result = predict(kit_name) if parts in (None, PARTS) else \
            predict(kit_name, layout="extracted" in parts or SAMPLED in parts)
    except failure as error:
        raise AgreeError(f"the prediction failed: {error}") from error
    if not isinstance(result, dict):
        raise AgreeError("the prediction holds no figures by corner")
    if result.get("kit") != kit_name:
        raise AgreeError(f"the prediction is for kit {result.get('kit')}, not {kit_name}")
    return result


def predictions(kit_name, result=None, netlist=NETLIST):
    """Predicted figures by corner on one netlist, checked for every figure."""
    result = result if result is not None else prediction(kit_name)
    key = "corners" if netlist == NETLIST else netlist
    return _figures_of(result, key, CORNERS, FIGURES + (("area_um2",) if "area_um2" in
                                                        result.get(key, {}).get(CORNERS[0], {}) else ()),
                       f"on the {netlist}")


def predicted_spread(result):
    """Predicted mean and sigma of each sampled figure at the typical corner, and the gain's sigma over mean."""
    spread = result.get("spread")
    if not isinstance(spread, dict):
        raise AgreeError("the prediction holds no spread of the mismatch samples")
    found = {}
    for figure in SAMPLE_FIGURES:
        entry = spread.get(figure)
        if not isinstance(entry, dict):
            raise AgreeError(f"the prediction holds no spread of {figure}")
        for part in ("nominal", "sigma"):
            try:
                value = float(entry[part])
            except (KeyError, TypeError, ValueError) as error:
                raise AgreeError(f"the predicted {part} of {figure} is missing or not a number") from error
            if not math.isfinite(value) or value < 0:
                raise AgreeError(f"the predicted {part} of {figure} is {value}")
            found[f"{figure}_{'mean' if part == 'nominal' else 'sigma'}"] = value
    if found["peak_mv_mean"] <= 0:
        raise AgreeError("the predicted peak is not positive, so no gain sigma can be taken")
    found["gain_sigma"] = found["peak_mv_sigma"] / found["peak_mv_mean"]
    return found


# Simulated figures
MISMATCH_LINE = re.compile(r"^([A-Za-z_]\w*) ([A-Za-z_][\w-]*) mismatch: (.*)$")
SPREAD_PAIR = re.compile(r"^([A-Za-z_]\w*)=(\S+)\.\.(\S+)\(sigma (\S+)\)$")


def parse_spread(bench, text, number):
    """Least, greatest and sigma of each figure from one mismatch line."""
    match = MISMATCH_LINE.match(text)
    named, corner, pairs = match.groups()
    if named != bench or corner != SAMPLE_CORNER:
        raise AgreeError(f"signoff sim {bench} line {number} is from {named} at {corner}: '{text}'")
    spread = {}
    for pair in pairs.split(", "):
        found = SPREAD_PAIR.match(pair)
        if not found:
            raise AgreeError(f"signoff sim {bench} line {number} cannot be read at '{pair}': '{text}'")
        name, *words = found.groups()
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise AgreeError(f"signoff sim {bench} line {number}: {pair} is not three numbers") from error
        if not all(math.isfinite(value) for value in values):
            raise AgreeError(f"signoff sim {bench} line {number}: {pair} is not finite")
        spread[name] = dict(zip(("least", "greatest", "sigma"), values))
    return spread


def parse_sim(bench, stdout, stderr="", returncode=0, spreads=None):
    """Figures of one bench by corner, from what signoff sim printed, strictly.

    With spreads given, a mismatch line of the typical corner is read into it.
    """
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
        if spreads is not None and MISMATCH_LINE.match(text):
            spreads.update(parse_spread(bench, text, number))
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

    # Keep only the compared figures, each at every corner run
    kept = {}
    for corner in ((SAMPLE_CORNER,) if spreads is not None else CORNERS):
        for figure in BENCH_FIGURES[bench]:
            if figure not in figures.get(corner, {}):
                raise AgreeError(f"signoff sim {bench} printed no {figure} at {corner}")
            kept.setdefault(corner, {})[figure] = figures[corner][figure]
    return kept


@dataclass(frozen=True)
class Done:
    stdout: str
    stderr: str
    returncode: int


def _run(command, bench, root, out):
    """One signoff sim, its output kept beside its folder, under the hang guard."""
    logs = Path(root) / f"{out}.stdout", Path(root) / f"{out}.stderr"
    logs[0].parent.mkdir(parents=True, exist_ok=True)
    try:
        with open(logs[0], "w") as stdout, open(logs[1], "w") as stderr:
            returncode, _ = run_guarded(command, root, stdout, SIGNOFF_HANG_GUARD_SECONDS, errors=stderr)
    except OSError as error:
        raise AgreeError(f"signoff sim {bench} cannot be started: {error}") from error
    except HungError as error:
        raise AgreeError(f"signoff sim {bench}: {error}, far beyond any healthy run, so it is taken as hung") from error
    return Done(logs[0].read_text(errors="replace"), logs[1].read_text(errors="replace"), returncode)


def run_bench(kit_name, bench, root=ROOT, netlist=NETLIST):
    config = config_of(kit_name, root)
    out = f"build/{kit_name}/agree/{netlist}/{bench}"
    done = _run(sim_command(config, bench, out, netlist), bench, root, out)
    return parse_sim(bench, done.stdout, done.stderr, done.returncode)


def read_samples(path, rows):
    """Every sample of each row from signoff's values.csv, checked for one value a sample on the layout."""
    path = Path(path)
    if not path.is_file():
        raise AgreeError(f"{path} is missing, so the samples cannot be read")
    found = {name: {} for name in rows}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise AgreeError(f"{path} lacks the columns row, where, value and netlist")
        for number, entry in enumerate(reader, 2):
            if entry["row"] not in rows:
                continue
            match = re.fullmatch(rf"{SAMPLE_CORNER} sample (\d+)", entry["where"] or "")
            if not match:
                raise AgreeError(f"{path} line {number}: {entry['row']} at '{entry['where']}' is no sample of "
                                 f"{SAMPLE_CORNER}")
            if entry["netlist"] != "layout":
                raise AgreeError(f"{path} line {number}: {entry['row']} ran on the {entry['netlist']}, not the layout")
            try:
                value = float(entry["value"])
            except (TypeError, ValueError) as error:
                raise AgreeError(f"{path} line {number}: '{entry['value']}' is not a number") from error
            index = int(match.group(1))
            if not math.isfinite(value) or index in found[entry["row"]]:
                raise AgreeError(f"{path} line {number}: sample {index} of {entry['row']} is not finite or twice")
            found[entry["row"]][index] = value
    for name, values in found.items():
        if sorted(values) != list(range(1, SAMPLES + 1)):
            raise AgreeError(f"{path} holds {len(values)} samples of {name}, not samples 1 to {SAMPLES}")
    return {name: [values[index] for index in sorted(values)] for name, values in found.items()}


def mean_and_sigma(values):
    """Mean and sigma (n - 1) of samples."""
    count = len(values)
    if count < 2:
        raise AgreeError("fewer than two samples give no sigma")
    mean = sum(values) / count
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))


def run_samples(kit_name, bench, root=ROOT):
    """Mean and sigma of each sampled figure of a bench on the extracted netlist, and the samples themselves."""
    config = config_of(kit_name, root)
    rows = {name: row for name, row in limits_of(config, root).items()
            if row.get("samples") == SAMPLES and row["figure"].split(".")[0] == bench
            and row.get("statistic") is None}
    if not rows:
        raise AgreeError(f"no row of the specification samples bench {bench}")
    out = Path(root) / f"build/{kit_name}/agree/{SAMPLED}/{bench}"
    csv_path = out / "spec" / "values.csv"
    csv_path.unlink(missing_ok=True)
    done = _run(sim_command(config, bench, str(out.relative_to(root)), "extracted", SAMPLES), bench, root,
                str(out.relative_to(root)))
    spreads = {}
    parse_sim(bench, done.stdout, done.stderr, done.returncode, spreads)
    samples = read_samples(csv_path, rows)

    # Check the samples against the sigma that signoff printed, to three digits
    figures = {}
    for name, row in rows.items():
        figure = row["figure"].split(".", 1)[1]
        if figure not in spreads:
            raise AgreeError(f"signoff sim {bench} printed no spread of {figure}")
        mean, sigma = mean_and_sigma(samples[name])
        printed = spreads[figure]["sigma"]
        if not math.isclose(sigma, printed, rel_tol=5e-3, abs_tol=1e-12):
            raise AgreeError(f"the samples of {name} give a sigma of {sigma:.4g}, where signoff printed {printed:.4g}")
        figures[figure] = {"mean": mean, "sigma": sigma, "samples": samples[name], "row": name}
    return figures


def simulated(kit_name, root=ROOT, jobs=None, log=print, netlists=NETLISTS, sampled=True, benches=tuple(BENCH_FIGURES)):
    """Figures of every bench by netlist and corner, and the samples, with the runs side by side."""
    if shutil.which("signoff") is None:
        raise AgreeError("signoff is not on PATH, so nothing can be simulated")
    config_of(kit_name, root)
    figures = {netlist: {corner: {} for corner in CORNERS} for netlist in netlists}
    sample_figures = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs or min(len(BENCH_FIGURES), cores()))) as pool:
        sampled_runs = {bench: pool.submit(run_samples, kit_name, bench, root) for bench in SAMPLE_BENCHES} \
            if sampled else {}
        runs = {(netlist, bench): pool.submit(run_bench, kit_name, bench, root, netlist)
                for netlist in netlists for bench in benches}
        for (netlist, bench), future in runs.items():
            for corner, values in future.result().items():
                figures[netlist][corner].update(values)
            log(f"agree: {bench} simulated at {', '.join(CORNERS)} on the {netlist}")
        for bench, future in sampled_runs.items():
            sample_figures.update(future.result())
            log(f"agree: {bench} simulated over {SAMPLES} mismatch samples at {SAMPLE_CORNER} on the extracted netlist")
    return figures, sample_figures


def drawn_area(kit_name, root=ROOT):
    """Area of the committed LEF abstract of the channel, in um2."""
    try:
        data = tomllib.loads((Path(root) / config_of(kit_name, root)).read_text())
        lef = next(Path(root) / cell["lef"] for cell in data.get("cell", []) if cell.get("name") == "channel")
        text = lef.read_text()
    except (OSError, KeyError, StopIteration, tomllib.TOMLDecodeError) as error:
        raise AgreeError(f"the channel's LEF abstract cannot be read: {error}") from error
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    if len(sizes) != 1:
        raise AgreeError(f"{lef} gives {len(sizes)} SIZE lines, not one")
    try:
        width, height = (float(value) for value in sizes[0])
    except ValueError as error:
        raise AgreeError(f"{lef} gives a SIZE that is not two numbers: {sizes[0]}") from error
    if not (width > 0 and height > 0):
        raise AgreeError(f"{lef} gives a SIZE of {width} by {height}")
    return width * height


# Judgement
def difference(figure, predicted, simulated_value, tolerance=None):
    """Predicted less simulated, in % of the simulated figure or in the figure's own unit."""
    tolerance = tolerance or TOLERANCES[figure]
    if not tolerance.relative:
        return predicted - simulated_value
    if simulated_value == 0:
        raise AgreeError(f"simulated {figure} is zero, so no relative difference can be taken")
    return 100 * (predicted / simulated_value - 1)


def judge_row(own, pending, figure, netlist, outcome, reason="it agrees at every corner"):
    """Lines of one row, judged at their worst against the pending list, into an outcome."""
    index, _ = worst({index: line.share for index, line in enumerate(own)}, high=1.0)
    met = all(line.agrees for line in own)
    summary = own[index].summary()
    try:
        state = verdict(pending, figure, netlist, met, summary, prefix=AGREE_PREFIX)
    except VerdictError as error:
        if met:
            key = listed_row(pending, figure, netlist, prefix=AGREE_PREFIX)
            outcome.removals.append(Removal(key, reason, str(error)))
        else:
            outcome.misses.append(str(error))
        state = "met" if met else "miss"
    listed = state == "listed miss"
    outcome.lines += [Line(line.figure, line.corner, line.predicted, line.simulated, line.tolerance,
                           line.difference, listed, line.netlist) for line in own]


def compare(predicted, simulated_figures, pending, netlist=NETLIST, keys=True, figures=FIGURES):
    """Every figure at every corner on one netlist, judged against its tolerance and the pending list."""
    outcome = Outcome([], [], [])
    for figure in figures:
        tolerance = TOLERANCES[figure]
        own = [Line(figure, corner, predicted[corner][figure], simulated_figures[corner][figure], tolerance,
                    difference(figure, predicted[corner][figure], simulated_figures[corner][figure]),
                    netlist=netlist)
               for corner in CORNERS]
        judge_row(own, pending, figure, netlist, outcome)
    if keys:
        refuse_strangers(pending, outcome, {(figure, netlist) for figure in FIGURES})
    return outcome


def compare_samples(spread, samples, pending):
    """Mean and sigma of each sampled figure, and the gain's sigma over mean, against the samples."""
    outcome = Outcome([], [], [])
    pairs = []
    for figure in SAMPLE_FIGURES:
        if figure not in samples:
            raise AgreeError(f"the samples hold no {figure}")
        pairs.append((f"{figure}_mean", samples[figure]["mean"], TOLERANCES[figure]))
        pairs.append((f"{figure}_sigma", samples[figure]["sigma"], SIGMA_TOLERANCE))
    pairs.append(("gain_sigma", samples["peak_mv"]["sigma"] / samples["peak_mv"]["mean"], SIGMA_TOLERANCE))
    for name, value, tolerance in pairs:
        line = Line(name, SAMPLE_CORNER, spread[name], value, tolerance,
                    difference(name, spread[name], value, tolerance), netlist=SAMPLED)
        judge_row([line], pending, name, SAMPLED, outcome, "it agrees")
    return outcome


def compare_area(predicted_area, drawn, pending):
    """The area estimate against the drawn abstract.

    A pending row keeps the line listed even where it agrees, because the estimate's routing factor
    came from this very layout, which therefore cannot test it.
    """
    outcome = Outcome([], [], [])
    line = Line("area", "drawn", predicted_area, drawn, AREA_TOLERANCE,
                difference("area", predicted_area, drawn, AREA_TOLERANCE), netlist=LAYOUT)
    key = listed_row(pending, "area", LAYOUT, prefix=AGREE_PREFIX)
    if key and line.agrees:
        outcome.lines.append(Line(line.figure, line.corner, line.predicted, line.simulated, line.tolerance,
                                  line.difference, True, line.netlist, held=True))
    elif key:
        outcome.lines.append(line)
        outcome.misses.append(f"area on the layout misses ({line.summary()}), which the row {key} does not cover, "
                              "because it lists an area that agrees by construction")
    else:
        judge_row([line], pending, "area", LAYOUT, outcome, "it agrees")
    return outcome


# Rows of the specification and the lines of empix agree that cover them; an empty list is a row
# that nothing here can compare yet, which must stand in signoff/pending
COVERAGE = {
    "peak": [("peak_mv", NETLIST), ("peak_mv", "extracted")],
    "peak_mc": [("peak_mv_mean", SAMPLED), ("peak_mv_sigma", SAMPLED)],
    "peaking": [("peaking_ns", NETLIST), ("peaking_ns", "extracted")],
    "peaking_mc": [("peaking_ns_mean", SAMPLED), ("peaking_ns_sigma", SAMPLED)],
    "power": [("power_uw", NETLIST), ("power_uw", "extracted")],
    "power_mc": [("power_uw_mean", SAMPLED), ("power_uw_sigma", SAMPLED)],
    "enc": [("enc_e", NETLIST), ("enc_e", "extracted")],
    "enc_mc": [("enc_e_mean", SAMPLED), ("enc_e_sigma", SAMPLED)],
    "enc_stretch": [("enc_e", NETLIST), ("enc_e", "extracted")],
    "supply_step": [("excursion_e", NETLIST), ("excursion_e", "extracted")],
    "supply_step_mc": [("excursion_e_mean", SAMPLED), ("excursion_e_sigma", SAMPLED)],
    "gain_sigma": [("gain_sigma", SAMPLED)],
    "area": [("area", LAYOUT)],
    "ota_gain": [],
    "ota_psrr": [],
}


def cover(rows, outcome, pending):
    """Rows of the specification that no line covers, each of which must be listed."""
    present = {(line.figure, line.netlist) for line in outcome.lines}
    uncovered = []
    for name in rows:
        if name not in COVERAGE:
            outcome.gaps.append(f"row {name} of the specification has no line in empix agree and no entry "
                                  "in its coverage")
            continue
        wanted = COVERAGE[name]
        missing = [pair for pair in wanted if pair not in present]
        if wanted and not missing:
            continue
        key = f"{AGREE_PREFIX}{name}"
        if key in pending:
            uncovered.append((name, pending[key]))
        elif wanted:
            outcome.gaps.append(f"row {name} of the specification lacks the lines "
                                  f"{', '.join(f'{figure} on the {netlist}' for figure, netlist in missing)}")
        else:
            outcome.gaps.append(f"row {name} of the specification is not compared by empix agree and no row "
                                  f"{key} is in signoff/pending")
    return uncovered


def refuse_strangers(pending, outcome, known, rows=()):
    """Removals for the agree rows of the pending list that name no line and no uncovered row."""
    figures = {figure for figure, _ in known}
    for key in pending:
        if not key.startswith(AGREE_PREFIX):
            continue
        figure, _, netlist = key[len(AGREE_PREFIX):].partition(":")
        if figure in rows and not netlist:
            continue
        if figure not in figures or (netlist and (figure, netlist) not in known):
            outcome.removals.append(Removal(key, "it names no row of empix agree",
                                            f"the row {key} names no row of empix agree, so it must be removed "
                                            "from signoff/pending"))


def merge(outcomes):
    return Outcome([line for outcome in outcomes for line in outcome.lines],
                   [removal for outcome in outcomes for removal in outcome.removals],
                   [miss for outcome in outcomes for miss in outcome.misses],
                   [gap for outcome in outcomes for gap in outcome.gaps])


# Tables
HEADINGS = ("row", "netlist", "corner", "predicted", "simulated", "difference", "tolerance", "verdict")


def cells(line):
    unit = line.tolerance.unit
    return (line.figure, line.netlist, line.corner, f"{line.predicted:.5g}", f"{line.simulated:.5g}",
            f"{line.difference:+.2f} {unit}", f"{line.tolerance}", line.verdict())


def text_table(outcome):
    rows = [HEADINGS] + [cells(line) for line in outcome.lines]
    widths = [max(len(row[column]) for row in rows) for column in range(len(HEADINGS))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def tolerance_line():
    return ("Tolerances of empix: " + ", ".join(f"{figure} {tolerance}" for figure, tolerance in TOLERANCES.items())
            + f"; each sampled sigma {SIGMA_TOLERANCE.explained()}, each sampled mean as its figure; "
            f"area {AREA_TOLERANCE}")


def uncovered_lines(uncovered):
    return [f"Not compared: {name} ({reason})" for name, reason in uncovered]


def markdown(kit_name, command, commit, outcome, sims, uncovered=()):
    lines = [f"# Agreement of empix's predictions with ngspice, {kit_name}", "",
             f"Made by `{command}` at commit {commit}. The simulated figures come from "
             + ", ".join(f"`{sim}`" for sim in sims)
             + f" for the benches {', '.join(BENCH_FIGURES)}, and the area from the channel's LEF abstract. "
             "A difference is the prediction less the simulated figure, in % of the simulated figure, or in mV "
             f"for the input DC level. The samples are {SAMPLES} mismatch samples at {SAMPLE_CORNER} on the "
             "extracted netlist.", "",
             "| " + " | ".join(heading.capitalize() for heading in HEADINGS) + " |",
             "| " + " | ".join("---" for _ in HEADINGS) + " |"]
    lines += ["| " + " | ".join(cells(line)) + " |" for line in outcome.lines]
    lines += ["", tolerance_line(), ""]
    lines += [f"{text}  " for text in uncovered_lines(uncovered)]
    lines += [f"{text}  " for text in outcome.misses + outcome.gaps + [removal.message for removal in outcome.removals]]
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
    for figure, tolerance in list(TOLERANCES.items()) + [("area", AREA_TOLERANCE)]:
        if tolerance.unit not in LOOSEST or tolerance.amount > LOOSEST[tolerance.unit] or tolerance.amount <= 0:
            raise AgreeError(f"tolerance {tolerance} of {figure} lies outside 0 to "
                             f"{' or '.join(f'{amount} {unit}' for unit, amount in LOOSEST.items())}")
    missing = [figure for figure in FIGURES if figure not in TOLERANCES]
    if missing:
        raise AgreeError(f"no tolerance for {', '.join(missing)}")


def known_lines():
    """Every (figure, netlist) that empix agree can print, whether or not this run prints it."""
    known = {(figure, netlist) for figure in FIGURES for netlist in NETLISTS}
    known |= {(f"{figure}_{statistic}", SAMPLED) for figure in SAMPLE_FIGURES for statistic in ("mean", "sigma")}
    return known | {("gain_sigma", SAMPLED), ("area", LAYOUT)}


def judge_all(result, simulated_figures, samples, drawn, pending, rows, parts=PARTS, benches=tuple(BENCH_FIGURES)):
    """Every part of the comparison, the coverage of the specification when all parts ran, and stray rows."""
    outcomes = []
    figures = tuple(figure for bench in benches for figure in BENCH_FIGURES[bench])
    for netlist in NETLISTS:
        if netlist in parts:
            outcomes.append(compare(predictions(result["kit"], result, netlist), simulated_figures[netlist],
                                    pending, netlist, keys=False, figures=figures))
    uncovered = []
    if SAMPLED in parts:
        outcomes.append(compare_samples(predicted_spread(result), samples, pending))
    if parts == PARTS:
        area = predictions(result["kit"], result, NETLIST)[SAMPLE_CORNER].get("area_um2")
        if area is None:
            raise AgreeError("the prediction holds no area estimate")
        outcomes.append(compare_area(area, drawn, pending))
    outcome = merge(outcomes)
    if parts == PARTS:
        uncovered = cover(rows, outcome, pending)
    refuse_strangers(pending, outcome, known_lines(), [name for name, wanted in COVERAGE.items() if not wanted])
    return outcome, uncovered


def agree(kit_name, root=ROOT, jobs=None, log=print, parts=PARTS, benches=None):
    """Compare, print the table and write it to build/KIT/agreement.md; True when it passes.

    Some benches alone can be compared on the netlists, as a planted fault does to save time, but
    never with the samples, because the specification's coverage needs every line.
    """
    root = Path(root)
    report = root / "build" / kit_name / "agreement.md"
    report.unlink(missing_ok=True)
    parts = tuple(part for part in PARTS if part in parts)
    if not parts:
        raise AgreeError(f"nothing to compare: the parts are {', '.join(PARTS)}")
    unknown = sorted(set(benches or ()) - set(BENCH_FIGURES))
    if unknown:
        raise AgreeError(f"no bench {', '.join(unknown)} (known: {', '.join(BENCH_FIGURES)})")
    if benches and SAMPLED in parts:
        raise AgreeError("a choice of benches needs a choice of netlists without the samples")
    benches = tuple(bench for bench in BENCH_FIGURES if not benches or bench in benches)

    # Gather both sides
    commit = commit_of(root)
    log(f"agree: {kit_name} in {root} at commit {commit}, comparing {', '.join(parts)}")
    check_tolerances()
    config = config_of(kit_name, root)
    try:
        pending = read_pending(root / "signoff" / "pending")
    except StudyError as error:
        raise AgreeError(str(error)) from error
    rows = limits_of(config, root)
    drawn = drawn_area(kit_name, root) if parts == PARTS else None
    result = prediction(kit_name, parts)
    for netlist in NETLISTS:
        if netlist in parts:
            predictions(kit_name, result, netlist)
    if SAMPLED in parts:
        predicted_spread(result)
    simulated_figures, samples = simulated(kit_name, root, jobs, log, tuple(part for part in parts if part in NETLISTS),
                                           SAMPLED in parts, benches)

    # Judge and print
    outcome, uncovered = judge_all(result, simulated_figures, samples, drawn, pending, rows, parts, benches)
    for text in text_table(outcome):
        log(text)
    log(tolerance_line())
    for text in uncovered_lines(uncovered) + outcome.misses + outcome.gaps + [removal.message
                                                                             for removal in outcome.removals]:
        log(text)

    # Write the Markdown copy
    sims = [" ".join(sim_command(config, "BENCH", f"build/{kit_name}/agree/{netlist}/BENCH", netlist))
            for netlist in NETLISTS if netlist in parts]
    if SAMPLED in parts:
        sims.append(" ".join(sim_command(config, "BENCH", f"build/{kit_name}/agree/{SAMPLED}/BENCH", "extracted",
                                         SAMPLES)))
    report.parent.mkdir(parents=True, exist_ok=True)
    options = [] if parts == PARTS else [f"--netlist {part}" for part in parts]
    options += [] if benches == tuple(BENCH_FIGURES) else [f"--bench {bench}" for bench in benches]
    report.write_text(markdown(kit_name, " ".join([f"empix agree {kit_name}"] + options),
                               commit, outcome, sims, uncovered))
    log(f"agree: wrote {report.relative_to(root)}")
    log(outcome.last_line())
    return outcome.passed
