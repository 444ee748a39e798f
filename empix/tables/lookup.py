"""Table lookup"""

import itertools
import json
import math
import zipfile
from functools import lru_cache
from pathlib import Path

import numpy as np

from empix.kit import KitError, load_kit
from empix.tables.build import FORMAT, table_folder
from empix.tables.sweep import NOISE_QUANTITIES, QUANTITIES, device_of, load_sweep, table_name, table_width

AXES = ("L", "VSB", "VDS", "VGS")
NOISE_AXES = ("L", "VSB", "NOISE_VDS", "NOISE_VGS")

# Quantities read in magnitudes, so that a pmos reads as an nmos does
SIGNED = ("ID",)

# Quantities interpolated on a log scale where every neighbour is positive, because they
# change by decades over the V_GS grid
LOG_SCALE = ("ID", "GM", "GDS", "GMB", "CGG", "CGS", "CGD", "CDD", "CDG", "CSG", "CSS", "STH", "SFL")

BOLTZMANN = 1.380649e-23

# Bisection steps of an inverse lookup, enough to split a 10 mV step below 1 nV
BISECTIONS = 24


class TableError(Exception):
    pass


class Table:
    """One device at one process corner and temperature."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise TableError(f"table {self.path} is missing (build it with `empix tables KIT`)")
        try:
            with np.load(self.path, allow_pickle=False) as content:
                data = {name: content[name] for name in content.files}
            self.settings = json.loads(str(data.pop("settings")))
        except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile) as error:
            raise TableError(f"table {self.path} is truncated or garbled ({error})") from error

        if self.settings.get("format") != FORMAT:
            raise TableError(f"table {self.path} has format {self.settings.get('format')}, "
                             f"and {FORMAT} is read (rebuild it)")
        try:
            self.axes = {name: data.pop(f"axis_{name}") for name in AXES + NOISE_AXES[2:]}
            self.values = {name: data.pop(name).astype(np.float64) for name in QUANTITIES + NOISE_QUANTITIES}
        except KeyError as error:
            raise TableError(f"table {self.path} lacks {error}") from error
        shape = tuple(len(self.axes[name]) for name in AXES)
        noise_shape = tuple(len(self.axes[name]) for name in NOISE_AXES)
        for name, values in self.values.items():
            wanted = noise_shape if name in NOISE_QUANTITIES else shape
            if values.shape != wanted:
                raise TableError(f"table {self.path}: {name} has shape {values.shape}, {wanted} expected")
        for name, axis in self.axes.items():
            if len(axis) < 2 or not np.all(np.diff(axis) > 0):
                raise TableError(f"table {self.path}: axis {name} does not rise")

        self.polarity = int(self.settings["polarity"])
        self.width = float(self.settings["width_um"])
        self.temp = float(self.settings["temp_c"])
        self.device = self.settings["device"]
        self._grids = {}

    def __repr__(self):
        return f"Table({self.device}, W = {self.width:g} um, {self.settings['process']}, {self.temp:g} C)"

    def _length_stencil(self, where):
        """The table length itself; lengths between them are refused."""
        lengths = self.axes["L"]
        index = np.argmin(np.abs(lengths[:, None] - where.reshape(1, -1)), axis=0).reshape(where.shape)
        off = ~np.isfinite(where) | (np.abs(lengths[index] - where) > 1e-6)
        if np.any(off):
            bad = where[off].flat[0]
            known = ", ".join(f"{length:g}" for length in lengths)
            raise TableError(f"{self.device}: L = {bad:g} um is not a table length, and lengths are "
                             f"not interpolated (choose one of {known})")
        return [(index, np.ones(where.shape))]

    def _stencil(self, name, axis, where):
        """Neighbours and weights of points on one axis."""
        low, high = axis[0], axis[-1]
        outside = ~np.isfinite(where) | (where < low - 1e-9) | (where > high + 1e-9)
        if np.any(outside):
            bad = where[outside].flat[0]
            label = name.replace("NOISE_", "")
            raise TableError(f"{self.device}: {label} = {bad:g} is outside the table "
                             f"({low:g} to {high:g}{' for noise' if 'NOISE' in name else ''})")
        where = np.clip(where, low, high)

        # Fit a parabola through three V_SB points, because the body effect bends every
        # quantity between the 0.2 V steps
        if name == "VSB" and len(axis) >= 3:
            first = np.clip(np.searchsorted(axis, where) - 1, 0, len(axis) - 3)
            points = [first + offset for offset in range(3)]
            stencil = []
            for number, own in enumerate(points):
                weight = np.ones(where.shape)
                for other in points[:number] + points[number + 1:]:
                    weight = weight * (where - axis[other]) / (axis[own] - axis[other])
                stencil.append((own, weight))
            return stencil

        index = np.clip(np.searchsorted(axis, where, side="right") - 1, 0, len(axis) - 2)
        fraction = (where - axis[index]) / (axis[index + 1] - axis[index])
        return [(index, 1.0 - fraction), (index + 1, fraction)]

    # Quantities
    def known(self):
        return QUANTITIES + NOISE_QUANTITIES + ("W", "FT", "GAMMA")

    def _grid(self, quantity):
        # Keep each signed grid once, because a solve looks it up tens of thousands of times
        if quantity not in self._grids:
            values = self.values[quantity]
            if quantity in SIGNED:
                values = self.polarity * values
            axes = NOISE_AXES if quantity in NOISE_QUANTITIES else AXES
            self._grids[quantity] = values, [self.axes[name] for name in axes]
        return self._grids[quantity]

    def _point(self, quantity, point):
        """One quantity at points given as arrays of L, V_SB, V_DS and V_GS."""
        values, axes = self._grid(quantity)
        names = NOISE_AXES if quantity in NOISE_QUANTITIES else AXES
        where = [np.asarray(value, dtype=float) for value in np.broadcast_arrays(*point)]
        stencils = [self._length_stencil(where[0])]
        stencils += [self._stencil(name, axis, value) for name, axis, value in zip(names[1:], axes[1:], where[1:])]

        # Weigh the neighbours, on a log scale where all of them are positive
        shape = where[0].shape
        linear = np.zeros(shape)
        logarithm = np.zeros(shape)
        positive = np.ones(shape, dtype=bool)
        for choice in itertools.product(*stencils):
            weight = np.ones(shape)
            for _, part in choice:
                weight = weight * part
            neighbour = values[tuple(index for index, _ in choice)]
            linear = linear + weight * neighbour
            positive &= neighbour > 0
            logarithm = logarithm + weight * np.log(np.where(neighbour > 0, neighbour, 1.0))
        if quantity in LOG_SCALE:
            return np.where(positive, np.exp(logarithm), linear)
        return linear

    def quantity(self, name, L, VDS, VSB, VGS):
        """A quantity, a ratio of two (GM_ID, ID_W) or FT and GAMMA, at given V_GS."""
        point = (L, VSB, VDS, VGS)
        if name in QUANTITIES + NOISE_QUANTITIES:
            return self._point(name, point)
        if name == "W":
            return np.full(np.broadcast(*point).shape, self.width)
        if name == "FT":
            return self._point("GM", point) / (2 * math.pi * self._point("CGG", point))
        if name == "GAMMA":
            kelvin = self.temp + 273.15
            return self._point("STH", point) / (4 * BOLTZMANN * kelvin * self._point("GM", point))
        parts = name.split("_")
        if len(parts) == 2 and all(part in self.known() for part in parts):
            return self.quantity(parts[0], L, VDS, VSB, VGS) / self.quantity(parts[1], L, VDS, VSB, VGS)
        raise TableError(f"unknown quantity '{name}' (known: {', '.join(self.known())}, "
                         "and ratios of two such as GM_ID)")

    def lookup(self, name, L, VDS, VSB=0.0, VGS=None, **target):
        """A quantity at V_GS, or at the V_GS where another quantity takes a value.

        lookup("GM_ID", L=0.5, VDS=0.6, VSB=0, ID_W=2e-6) finds the V_GS that gives 2 uA/um and
        returns gm/ID there. Where the value is crossed more than once, the crossing at the highest
        V_GS is used.
        """
        if (VGS is None) == (len(target) != 1):
            raise TableError("give either VGS or exactly one target such as ID_W=2e-6")
        if VGS is None:
            VGS = self.vgs_for(L=L, VDS=VDS, VSB=VSB, **target)
        return self.quantity(name, L, VDS, VSB, VGS)

    def vgs_for(self, L, VDS, VSB=0.0, **target):
        """The V_GS at which one quantity takes a value, without extrapolation."""
        if len(target) != 1:
            raise TableError("give exactly one target such as ID_W=2e-6")
        (name, value), = target.items()
        for label, given in (("L", L), ("VDS", VDS), ("VSB", VSB), (name, value)):
            if np.ndim(given) != 0:
                raise TableError(f"{label} must be one number in an inverse lookup")
        vgs = self.axes["VGS"]
        curve = self.quantity(name, L, VDS, VSB, vgs)

        # Take the crossing at the highest V_GS, which is above the leakage floor of I_D and on
        # the strong-inversion side of the gm/ID peak
        side = np.sign(curve - value)
        crossings = np.flatnonzero((side[:-1] * side[1:] <= 0) & np.isfinite(curve[:-1]) & np.isfinite(curve[1:]))
        if len(crossings) == 0:
            raise TableError(f"{self.device}: {name} = {value:g} is outside the table at L = {L:g}, "
                             f"V_DS = {VDS:g}, V_SB = {VSB:g} ({np.nanmin(curve):g} to {np.nanmax(curve):g})")
        index = crossings[-1]

        # Bisect between the grid points, on the lookup's own interpolation
        lower, upper = vgs[index], vgs[index + 1]
        rising = curve[index + 1] > curve[index]
        for _ in range(BISECTIONS):
            middle = 0.5 * (lower + upper)
            if (self.quantity(name, L, VDS, VSB, middle) < value) == rising:
                lower = middle
            else:
                upper = middle
        return float(0.5 * (lower + upper))


@lru_cache(maxsize=64)
def _cached(path, stamp):
    return Table(path)


def load_table(kit_name, device, process="tt", temp=27, width=None, root=None):
    """The table of a device at a process corner, temperature and width of a kit's sweep.

    width is in um, and None takes the sweep's own width.
    """
    try:
        kit = load_kit(kit_name)
        sweep = load_sweep(kit)
        extra = table_width(kit, sweep, device_of(kit, sweep, device), width)
    except KitError as error:
        raise TableError(str(error)) from error
    if process not in sweep.processes:
        raise TableError(f"kit {kit.name} has no tables at corner '{process}' (known: {', '.join(sweep.processes)})")
    if float(temp) not in sweep.temperatures:
        known = ", ".join(f"{value:g}" for value in sweep.temperatures)
        raise TableError(f"kit {kit.name} has no tables at {temp:g} C (known: {known} C)")
    path = table_folder(kit.name, root) / table_name(device, process, float(temp), extra)
    if not path.is_file():
        raise TableError(f"table {path} is missing (build it with `empix tables {kit.name}`)")
    table = _cached(str(path), path.stat().st_mtime_ns)

    # Refuse a table filed under another width's name
    wanted = sweep.width if extra is None else extra
    if abs(table.width - wanted) > 1e-6:
        raise TableError(f"table {path} holds W = {table.width:g} um, {wanted:g} um expected (rebuild it)")
    return table


def lookup(kit_name, device, name, process="tt", temp=27, width=None, root=None, **point):
    """lookup("sky130", "nfet_01v8_lvt", "GM_ID", L=0.5, VDS=0.6, VSB=0, ID_W=2e-6)"""
    return load_table(kit_name, device, process, temp, width, root).lookup(name, **point)
