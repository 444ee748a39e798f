"""Shared runs of the channel studies"""

import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from empix import cores
from empix.headroom import figure_names, probe_deck, transistors
from empix.judge import read_pending
from empix.kit import load_corners, load_kit, load_limits, load_study_corners
from empix.study import ROOT, STUDY_FOLDER, StudyError, run_folder, run_study

CONFIG_FILE = ROOT / "signoff" / "frontend_sky130.toml"
LIMITS_FILE = ROOT / "signoff" / "frontend_sky130.limits.toml"
PENDING_FILE = ROOT / "signoff" / "pending"
CASES = ROOT / "tests" / "cases"
STUDY_CORNERS_FILE = CASES / "corners.toml"
NETLISTS = {
    "schematic": ROOT / "cells" / "sky130" / "channel.spice",
    "extracted": ROOT / "build" / "extracted" / "channel.spice",
}

KIT_NAME, CORNERS = load_corners(CONFIG_FILE, ROOT)
_, STUDY_CORNERS = load_study_corners(CONFIG_FILE, STUDY_CORNERS_FILE, ROOT)
STUDY_ONLY_CORNERS = tuple(name for name in STUDY_CORNERS if name not in CORNERS)
LIMITS = load_limits(LIMITS_FILE)

# Gate net of the R_FED string, whose devices work in their linear region
FEEDBACK_GATE = "fbg"


@dataclass(frozen=True)
class Run:
    deck: str
    netlist: str
    corner: str = "tt"
    params: tuple = ()
    expected: tuple = ()
    weight: int = field(default=1, compare=False)
    swap: tuple = ()
    probes: bool = False

    @property
    def label(self):
        return f"{self.netlist}-swapped" if self.swap else self.netlist


def deck_path(name):
    """A sign-off bench by its path, or a study deck by its name."""
    return ROOT / name if name.startswith("benches/") else CASES / name


QIN = 333.33e-18
LEAKAGE = 100e-12
PULSE_FIGURES = ("peak_mv", "peaking_ns")


def pulse(netlist, corner="tt", qin=QIN, ileak=LEAKAGE):
    """A run of the pulse deck, shared by every study that needs it."""
    return Run("pulse.sp", netlist, corner, (("ileak", ileak), ("qin", qin)), PULSE_FIGURES)


ENC_FIGURES = ("peak_mv", "peaking_ns", "enc_e", "leak_e")


def enc(netlist, corner="tt", swap=()):
    """A run of the enc deck, shared by the poly and leakage noise studies."""
    return Run("enc.sp", netlist, corner, expected=ENC_FIGURES, weight=3, swap=swap)


def mirror(corner):
    """A run of the IREF_FB mirror deck, on the schematic, whose device names it probes."""
    return Run("fb_mirror.sp", "schematic", corner, expected=("mirror_na",))


BENCH_FIGURES = {
    "charge": ("peak_mv", "peaking_ns", "power_uw"),
    "noise": ("enc_e",),
    "supply": ("excursion_e",),
}
BENCH_WEIGHTS = {"charge": 2, "noise": 2, "supply": 6}


def bench(name, netlist, corner="tt"):
    """A run of a sign-off bench as it stands in benches/."""
    return Run(f"benches/{name}.sp", netlist, corner, expected=BENCH_FIGURES[name],
               weight=BENCH_WEIGHTS[name])


def limits_of(row):
    """Low and high ends of a row of the locked specification."""
    spec = LIMITS[row]
    return spec.get("min"), spec.get("max")


def pending():
    return read_pending(PENDING_FILE)


def say(capsys, text):
    with capsys.disabled():
        print(f"\n    {text}", end="", flush=True)


class Pool:
    def __init__(self):
        self.executor = ThreadPoolExecutor(max_workers=cores())
        self.futures = {}
        self.folders = {}
        self.lock = threading.Lock()
        self.prepared = False
        self.kit = None

    def submit(self, run):
        with self.lock:
            if run not in self.futures:
                # Refuse a second run in a folder, which would clear the first one's files
                folder = self.folder(run)
                if self.folders.setdefault(folder, run) != run:
                    raise StudyError(f"runs {self.folders[folder]} and {run} share the folder {folder}")
                self.futures[run] = self.executor.submit(self._run, run)
            return self.futures[run]

    def call(self, key, function):
        """Run any other job in the pool, once for each key."""
        with self.lock:
            if key not in self.futures:
                self.futures[key] = self.executor.submit(function)
            return self.futures[key]

    def folder(self, run):
        return run_folder(run.deck, run.label, run.corner, dict(run.params))

    def _run(self, run):
        if self.kit is None:
            self.kit = load_kit(KIT_NAME)
        netlist = NETLISTS[run.netlist]
        deck = deck_path(run.deck)
        expected = run.expected

        # Write a probe deck for the netlist's own transistors
        if run.probes and netlist.is_file():
            models = (self.kit.devices["nfet"], self.kit.devices["pfet"])
            devices = transistors(netlist.read_text(), models, skip_gate=FEEDBACK_GATE)
            generated = STUDY_FOLDER / "probes" / f"{deck.stem}-{run.netlist}-{run.corner}.sp"
            generated.parent.mkdir(parents=True, exist_ok=True)
            generated.write_text(probe_deck(deck, devices))
            deck = generated
            expected = tuple(figure_names(devices).values())

        swap = None
        if run.swap:
            library, devices = run.swap
            swap = (CASES / library, dict(devices))
        return run_study(deck, netlist, self.kit, STUDY_CORNERS[run.corner], dict(run.params),
                         expected, folder=self.folder(run), swap=swap)

    def prepare(self, session):
        """Start every run that the selected tests will ask for, longest first."""
        with self.lock:
            if self.prepared:
                return
            self.prepared = True

        runs = []
        for item in session.items:
            plan = getattr(item.module, "plan", None)
            callspec = getattr(item, "callspec", None)
            if plan and callspec and "netlist" in callspec.params:
                runs += plan(callspec.params["netlist"])
        for run in sorted(set(runs), key=lambda run: -run.weight):
            self.submit(run)

    def result(self, run):
        return self.submit(run).result()


pool = Pool()
