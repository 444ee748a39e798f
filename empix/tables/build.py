"""Table builds"""

import json
import os
import re
import shutil
import time
import zipfile
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from empix import cores
from empix.guard import HungError, run_guarded
from empix.kit import KitError, load_corners, load_kit
from empix.tables.rawfile import RawError, read_plots
from empix.tables.sweep import (NOISE_QUANTITIES, QUANTITIES, UNITS, _axis, deck, device_of, instance,
                                load_sweep, op_names, table_path, table_width)

ROOT = Path(__file__).resolve().parents[2]
TABLE_FOLDER = ROOT / "build" / "tables"
FORMAT = 2

# Hang guard
# A healthy SKY130 table run takes under a minute on a loaded machine, so this only catches a
# hung ngspice.
HANG_GUARD_SECONDS = 1800

DONE_MARK = "empix-tables-done"
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:|no such (vector|variable)|interrupted|aborted|"
                        r"timestep too small|singular matrix|can't find", re.I)


class BuildError(Exception):
    pass


def table_folder(kit_name, root=None):
    return Path(root or TABLE_FOLDER) / kit_name


def _plain(name):
    # ngspice writes a parameter that it takes for a voltage as v(@...[name])
    name = name.lower()
    return name[2:-1] if name.startswith("v(@") and name.endswith(")") else name


def _columns(names):
    """Columns of a plot by vector name, without regard to case."""
    columns = {}
    for column, name in enumerate(names):
        columns.setdefault(_plain(name), []).append(column)
    return columns


def _vector(columns, values, name, where):
    """One saved vector of a plot, from the plot's columns by name."""
    found = columns.get(_plain(name), [])
    if len(found) != 1:
        raise BuildError(f"{where}: vector {name} is {'missing' if not found else 'saved twice'}")
    return values[:, found[0]]


def _generators(names, stems, flicker):
    """Columns of each instance's white and flicker noise generators, by the instance's stem."""
    groups = {stem: ([], []) for stem in stems}
    sizes = sorted({len(stem) for stem in stems})
    for column, name in enumerate(names):
        name = name.lower()
        for size in sizes:
            if name[:size] in groups:
                groups[name[:size]][name[size:] == flicker].append(column)
                break
    return groups


def _dc_arrays(sweep, device, plots, where):
    """Quantities on the (L, V_SB, V_DS, V_GS) grid from the DC plots, one a V_DS segment."""
    sign = device.polarity
    vgs = sweep.vgs
    segments = [_axis(segment) for segment in sweep.vds]
    if len(plots) != len(segments):
        raise BuildError(f"{where}: {len(plots)} DC plots for {len(segments)} V_DS segments")

    shape = (len(device.lengths), len(sweep.vsb), len(sweep.vds_axis()), len(vgs))
    arrays = {quantity: np.empty(shape) for quantity in QUANTITIES}
    vectors = op_names(sweep, device)
    first = 0
    for (_, names, values), vds in zip(plots, segments):
        columns = _columns(names)
        count = len(vds) * len(vgs)
        if values.shape[0] != count:
            raise BuildError(f"{where}: a DC plot holds {values.shape[0]} points, {count} expected")

        # Check the swept voltages, V_GS inside V_DS
        gate = sign * _vector(columns, values, "v(g)", where).reshape(len(vds), len(vgs))
        drain = sign * _vector(columns, values, "v(d)", where).reshape(len(vds), len(vgs))
        if not (np.allclose(gate, vgs[None, :], atol=1e-6) and np.allclose(drain, vds[:, None], atol=1e-6)):
            raise BuildError(f"{where}: the DC plot's V_GS and V_DS are not the sweep's grid")

        last = first + len(vds)
        for length_index in range(len(device.lengths)):
            for vsb_index in range(len(sweep.vsb)):
                label = instance(length_index, vsb_index)
                place = (length_index, vsb_index, slice(first, last))
                current = _vector(columns, values, f"i(vm{label})", where)
                arrays["ID"][place] = current.reshape(len(vds), len(vgs))
                for quantity, terms in sweep.formulas.items():
                    total = sum(factor * _vector(columns, values, vectors[label][name], where)
                                for factor, name in terms)
                    arrays[quantity][place] = total.reshape(len(vds), len(vgs))
        first = last
    return arrays


def _noise_arrays(sweep, device, plots, where):
    """Thermal density, flicker density at 1 Hz and flicker slope on the coarse grid."""
    shape = (len(device.lengths), len(sweep.vsb), len(sweep.noise_vds), len(sweep.noise_vgs))
    expected = shape[2] * shape[3]
    if len(plots) != expected:
        raise BuildError(f"{where}: {len(plots)} noise plots, {expected} expected")

    low, high = sweep.noise_frequencies
    arrays = {quantity: np.empty(shape) for quantity in NOISE_QUANTITIES}
    stems = {}
    for length_index in range(len(device.lengths)):
        for vsb_index in range(len(sweep.vsb)):
            label = instance(length_index, vsb_index)
            path = sweep.path.format(instance=label, model=device.model).lower()
            stems[sweep.noise_prefix + path + sweep.noise_separator] = (length_index, vsb_index, label)

    # Group the generators once, since every noise plot of a run lists the same vectors
    grouped = {}
    for index, (_, names, values) in enumerate(plots):
        vds_index, vgs_index = divmod(index, shape[3])
        frequency = _vector(_columns(names), values, "frequency", where)
        if len(frequency) < 2 or not (np.isclose(frequency[0], low) and np.isclose(frequency[-1], high)):
            raise BuildError(f"{where}: noise plot {index} does not run from {low:g} to {high:g} Hz")
        key = tuple(names)
        if key not in grouped:
            grouped[key] = _generators(names, stems, sweep.flicker)

        for stem, (white_columns, flicker_columns) in grouped[key].items():
            length_index, vsb_index, label = stems[stem]
            if not flicker_columns:
                raise BuildError(f"{where}: noise plot {index} has no generators of {label}")
            white = float(np.sum(values[0, white_columns] ** 2))
            flicker = np.sum(values[:, flicker_columns][[0, -1]] ** 2, axis=1)

            place = (length_index, vsb_index, vds_index, vgs_index)
            slope = (np.log(flicker[0] / flicker[1]) / np.log(high / low)
                     if flicker[0] > 0 and flicker[1] > 0 else np.nan)
            arrays["STH"][place] = white
            arrays["EF"][place] = slope
            arrays["SFL"][place] = flicker[0] * low ** slope if np.isfinite(slope) else flicker[0]
    return arrays


def assemble(sweep, device, dc_plots, noise_plots, where):
    arrays = _dc_arrays(sweep, device, dc_plots, where)
    arrays.update(_noise_arrays(sweep, device, noise_plots, where))
    for quantity, values in arrays.items():
        if quantity != "EF" and not np.all(np.isfinite(values)):
            raise BuildError(f"{where}: {quantity} has points that are not finite")
    return arrays


def write_table(path, arrays, axes, settings):
    """Write a table whole or not at all, through a temporary file in the same folder."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".part")
    content = {name: np.asarray(values, dtype=np.float32) for name, values in arrays.items()}
    content.update({f"axis_{name}": np.asarray(values, dtype=np.float64) for name, values in axes.items()})
    content["settings"] = np.array(json.dumps(settings, sort_keys=True))
    try:
        with open(partial, "wb") as handle:
            np.savez_compressed(handle, **content)
            handle.flush()
            os.fsync(handle.fileno())
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)


def run_ngspice(kit, text, folder, guard=None):
    """Run one table deck in its own folder and return the log."""
    for tool in ("stdbuf", "ngspice"):
        if shutil.which(tool) is None:
            raise BuildError(f"{tool} is not installed")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(list(kit.init) + ["set num_threads=1"]) + "\n")
    (folder / "run.sp").write_text(text)
    log_path = folder / "run.log"
    try:
        with open(log_path, "w") as log:
            returncode, _ = run_guarded(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], folder, log,
                                        guard or HANG_GUARD_SECONDS)
    except HungError as error:
        raise BuildError(f"{error}, far beyond a healthy run, so it is taken as hung") from error

    log = log_path.read_text(errors="replace")
    problems = [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]
    if returncode != 0:
        problems.insert(0, f"ngspice exited with {returncode}")
    if DONE_MARK not in log.split():
        problems.append("the run did not reach its end")
    if problems:
        raise BuildError(f"{log_path}: {'; '.join(problems[:3])}")
    return log


@dataclass(frozen=True)
class Planned:
    kit: object
    sweep: object
    device: object
    width: float
    path: Path
    text: str


def planned(kit_name, device_name, process, temp, root=None, width=None):
    """Kit, sweep, device, width, path and deck text of one table."""
    kit = load_kit(kit_name)
    sweep = load_sweep(kit)
    device = device_of(kit, sweep, device_name)
    extra = table_width(kit, sweep, device, width)
    width = sweep.width if extra is None else extra
    path = table_path(table_folder(kit.name, root), device_name, process, temp, extra)
    return Planned(kit, sweep, device, width, path, deck(kit, sweep, device, process, temp, width))


def fresh(path, text):
    """True when a table exists, reads whole and was built from this deck in this format."""
    try:
        with np.load(path) as data:
            settings = json.loads(str(data["settings"]))
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile):
        return False
    return settings.get("format") == FORMAT and settings.get("deck") == text


def build_table(kit_name, device_name, process, temp, root=None, width=None):
    """Build one table and return its path and the seconds it took."""
    start = time.monotonic()
    table = planned(kit_name, device_name, process, temp, root, width)
    kit, sweep, device, width, path, text = (table.kit, table.sweep, table.device, table.width, table.path,
                                             table.text)
    run = table_folder(kit.name, root) / "runs" / path.stem
    where = f"{kit.name} {device_name} at W = {width:g} um, {process}, {temp:g} C"
    run_ngspice(kit, text, run)
    try:
        dc_plots = read_plots(run / "dc.raw")
        noise_plots = read_plots(run / "noise.raw")
    except RawError as error:
        raise BuildError(f"{where}: {error}") from error
    arrays = assemble(sweep, device, dc_plots, noise_plots, where)

    axes = {"L": device.lengths, "VSB": sweep.vsb, "VDS": sweep.vds_axis(), "VGS": sweep.vgs,
            "NOISE_VDS": sweep.noise_vds, "NOISE_VGS": sweep.noise_vgs}
    seconds = time.monotonic() - start
    settings = {"format": FORMAT, "kit": kit.name, "device": device.name, "model": device.model,
                "polarity": device.polarity, "width_um": width, "process": process,
                "temp_c": temp, "units": UNITS, "noise_frequencies_hz": list(sweep.noise_frequencies),
                "order": ["L", "VSB", "VDS", "VGS"], "build_seconds": round(seconds, 1),
                "deck": text}
    write_table(path, arrays, axes, settings)

    # Drop the raw files, which are many times the table's size
    shutil.rmtree(run)
    return path, time.monotonic() - start


def limits_path(kit_name, root=None):
    return Path(root or ROOT) / "signoff" / f"frontend_{kit_name}.limits.toml"


def ci_plan(kit_name, root=None):
    """The tables that CI builds, as (device, width, process, temperature)."""
    kit = load_kit(kit_name)
    _, corners = load_corners(limits_path(kit.name, root), root or ROOT)
    return kit, ci_work(kit, {(corner.process, corner.temp) for corner in corners.values()})


def ci_work(kit, pairs):
    """The channel's devices with every width at each (process, temperature), and the kit's
    [[sweep.ci]] entries, which name what the tests need besides."""
    sweep = load_sweep(kit)
    models = {kit.devices[kind].lower() for kind in ("nfet", "pfet")}
    channel = [device for device in sweep.devices.values() if device.model.lower() in models]
    if len(channel) != len(models):
        raise KitError(f"kit {kit.name}: the channel's devices {', '.join(sorted(models))} are not all swept")
    work = [(device.name, width, process, temp)
            for device in channel for width in sweep.widths(device) for process, temp in sorted(pairs)]

    # Add what the tests need besides, each entry with its reason
    for entry in kit.sweep.get("ci", []):
        try:
            name, process, temp, reason = entry["device"], entry["process"], float(entry["temp"]), entry["reason"]
            widths = [float(width) for width in entry.get("widths", [sweep.width])]
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"kit {kit.name}: a [[sweep.ci]] entry cannot be read: {error!r}") from error
        device = device_of(kit, sweep, name)
        if process not in sweep.processes or temp not in sweep.temperatures:
            raise KitError(f"kit {kit.name}: [[sweep.ci]] {name} at {process}, {temp:g} C is not a corner "
                           "of the sweep")
        if not str(reason).strip():
            raise KitError(f"kit {kit.name}: [[sweep.ci]] {name} at {process}, {temp:g} C gives no reason")
        for width in widths:
            extra = table_width(kit, sweep, device, width)
            work.append((name, sweep.width if extra is None else extra, process, temp))
    return list(dict.fromkeys(work))


def plan(kit_name, devices=None, processes=None, temperatures=None):
    """Every table of a kit, or the chosen ones, as (device, width, process, temperature)."""
    kit = load_kit(kit_name)
    sweep = load_sweep(kit)
    for name in devices or ():
        device_of(kit, sweep, name)
    for process in processes or ():
        if process not in sweep.processes:
            raise KitError(f"kit {kit.name} has no table corner '{process}' (known: {', '.join(sweep.processes)})")
    return kit, [(device, width, process, temp)
                 for device in (devices or sweep.devices)
                 for width in sweep.widths(sweep.devices[device])
                 for process in (processes or sweep.processes)
                 for temp in (temperatures or sweep.temperatures)]


def build_kit(kit_name, jobs=None, devices=None, processes=None, temperatures=None, root=None, log=print,
              ci=False):
    """Build tables one a core, printing each as it finishes, and return the paths."""
    if ci and (devices or processes or temperatures):
        raise KitError("the CI set takes no choice of devices, corners or temperatures")
    kit, work = ci_plan(kit_name) if ci else plan(kit_name, devices, processes, temperatures)
    jobs = jobs or cores()
    start = time.monotonic()

    # Keep the tables already built from the same decks
    paths = []
    stale = []
    for device, width, process, temp in work:
        table = planned(kit.name, device, process, temp, root, width)
        if fresh(table.path, table.text):
            paths.append(table.path)
        else:
            stale.append((device, width, process, temp))
    log(f"tables: {len(work)} {'CI ' if ci else ''}tables of kit {kit.name}, {len(paths)} up to date, "
        f"{len(stale)} to build on {jobs} workers")
    failures = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(build_table, kit.name, device, process, temp, root, width):
                   (device, width, process, temp) for device, width, process, temp in stale}
        for future in as_completed(futures):
            device, width, process, temp = futures[future]
            try:
                path, seconds = future.result()
            except (BuildError, KitError, RawError) as error:
                failures.append(str(error))
                log(f"tables: FAILED {device} W = {width:g} um {process} {temp:g} C: {error}")
                continue
            paths.append(path)
            log(f"tables: {len(paths)}/{len(work)} {path.name} in {seconds:.1f} s")
    log(f"tables: {len(paths)} of {len(work)} tables in {time.monotonic() - start:.1f} s")
    if failures:
        raise BuildError(f"{len(failures)} of {len(work)} tables failed, first: {failures[0]}")
    return paths
