"""Mismatch spreads"""

import argparse
import math
import os
import re
import sys
from dataclasses import replace

import numpy as np

from empix.chain.bias import Devices, read_points, solve
from empix.chain.channel import NOISE_POINTS_PER_DECADE, STEP_POINTS, build, pulse
from empix.chain.design import ELECTRON, STRING_ROLE, STRING_TERMINALS, TRANSISTORS, DesignError, Operating
from empix.chain.network import NetworkError, Response, integrate, noise_density
from empix.kit import KitError
from empix.predict import PredictError, corner_of, load_channel, setting
from empix.study import ROOT, StudyError, run_study
from empix.tables.build import BuildError
from empix.tables.lookup import TableError

FIGURES = ("peak_mv", "peaking_ns", "power_uw", "enc_e", "excursion_e")

# Rows of the specification that each spread belongs to
ROWS = {"peak_mc": "peak_mv", "peaking_mc": "peaking_ns", "power_mc": "power_uw", "enc_mc": "enc_e",
        "supply_step_mc": "excursion_e", "gain_sigma": "gain_sigma"}

# Copies of each role's unit in the Monte Carlo run
# The sigma of 100 copies is within 7 % of the true one for one standard error. The run of 2900
# devices took 6 s to 8 s of ngspice CPU in the runs of 7a2fd79, nearly all of it spent reading
# the kit's binned models for each instance, so the cost grows with the count of copies.
COPIES = 100

# Branch currents of the solved bias by the group that draws each one from VDDA
# The reference pins' currents are the strip's own and do not move.
BRANCHES = {"csa core": "csa_header", "shaper core": "sh_header", "replica core": "rep_header",
            "bias branch": "bias_p", "VBP branch": "vbp_diode", "IREF_FB mirror": "fb_mirror"}
HELD = ("IREF_CSA", "IREF_SH", "IREF_FB")

RAW_FILE = "units.raw"
RAW_VARIABLE = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s*$")
RAW_VALUE = re.compile(r"^\s*(?:(\d+)\s+)?(\S+)\s*$")


class MismatchError(Exception):
    pass


def folder_of(kit_name, corner_name):
    return ROOT / "build" / kit_name / "mismatch" / corner_name


def unit_entries(design, operating):
    """Each role's unit at its own bias, and each unit of the string, as Monte Carlo entries."""
    entries = []
    for role in TRANSISTORS:
        group, point = design.group(role), operating.points[role]
        entries.append({"name": role, "role": role, "group": group, "vgs": point["VGS"], "vds": point["VDS"],
                        "vsb": point["VSB"], "gm_id": point["GM"] / point["ID"]})
    string = design.group(STRING_ROLE)
    for index, (_, _, point) in enumerate(operating.string):
        entries.append({"name": f"{STRING_ROLE}_{index}", "role": STRING_ROLE, "group": string,
                        "vgs": point["VGS"], "vds": point["VDS"], "vsb": point["VSB"],
                        "gm_id": point["GM"] / point["ID"]})
    return entries


def copies_netlist(entries, copies):
    """Copies of every entry's unit, each with its own drain source, on their entry's gate and body."""
    lines = ["* copies of each unit at its own bias"]
    for index, entry in enumerate(entries):
        group, sign = entry["group"], entry["group"].polarity
        lines += [f"* {entry['name']}",
                  f"vg{index} g{index} 0 {sign * entry['vgs']:.9g}",
                  f"vb{index} b{index} 0 {-sign * entry['vsb']:.9g}"]
        for copy in range(copies):
            lines += [f"x{index}_{copy} d{index}_{copy} g{index} 0 b{index} {group.model} "
                      f"w={group.width:g} l={group.length:g}",
                      f"vd{index}_{copy} d{index}_{copy} 0 {sign * entry['vds']:.9g}"]
    return "\n".join(lines) + "\n"


def kit_expression(kit, model, width, length):
    models = (kit.mismatch or {}).get("models", {})
    if model not in models:
        raise MismatchError(f"kit {kit.name} gives no mismatch expression for {model}")
    return models[model].format(w=f"{width:g}", l=f"{length:g}")


def units_deck(kit, entries, passives):
    """Deck of the copies: one .op, the branch currents written to a raw file, and the kit's own sigmas."""
    switch = (kit.mismatch or {}).get("switch")
    if not switch:
        raise MismatchError(f"kit {kit.name} names no mismatch switch")
    lines = ["* unit mismatch at the chain's bias", f".param {switch}=1"]
    names = []

    # Evaluate the kit's sigma of each unit in its own expression
    for entry in entries:
        group = entry["group"]
        lines.append(f".csparam kit_{entry['name']}={{{kit_expression(kit, group.model, group.width, group.length)}}}")
        names.append(f"kit_{entry['name']}")
    for role, (model, width, length) in passives.items():
        lines.append(f".csparam kit_{role}={{{kit_expression(kit, model, width, length)}}}")
        names.append(f"kit_{role}")

    lines += [".control", "op", "set filetype=ascii", f"write {RAW_FILE}"]
    lines += [f"print {name}" for name in names]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", switch, names


def read_raw(path, names):
    """Values of the named vectors of a one-point ASCII raw file, strictly."""
    if not path.is_file():
        raise MismatchError(f"the run wrote no {path}")
    lines = path.read_text(errors="replace").splitlines()

    # Read the header up to the variable list
    header = {}
    position = 0
    while position < len(lines) and lines[position].strip() != "Variables:":
        key, _, value = lines[position].partition(":")
        header[key.strip()] = value.strip()
        position += 1
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise MismatchError(f"{path}: the header gives no count of variables and points") from None
    if points != 1 or position == len(lines):
        raise MismatchError(f"{path}: expected one point and a variable list, found {points} points")

    # Read every variable and every value in order
    variables = lines[position + 1:position + 1 + count]
    if len(variables) != count or lines[position + 1 + count:position + 2 + count] != ["Values:"]:
        raise MismatchError(f"{path}: the variable list does not hold {count} entries followed by the values")
    values = [line for line in lines[position + 2 + count:] if line.strip()]
    if len(values) != count:
        raise MismatchError(f"{path}: {count} variables but {len(values)} value lines")
    found = {}
    for index, (variable, value) in enumerate(zip(variables, values)):
        name_match, value_match = RAW_VARIABLE.match(variable), RAW_VALUE.match(value)
        if not name_match or int(name_match.group(1)) != index:
            raise MismatchError(f"{path}: variable line '{variable}' cannot be read as entry {index}")
        if not value_match or (index == 0) != (value_match.group(1) is not None):
            raise MismatchError(f"{path}: value line '{value}' of {name_match.group(2)} cannot be read")
        try:
            number = float(value_match.group(2))
        except ValueError:
            raise MismatchError(f"{path}: {name_match.group(2)} has no number: '{value.strip()}'") from None
        if not math.isfinite(number):
            raise MismatchError(f"{path}: {name_match.group(2)} is not finite")
        found[name_match.group(2).lower()] = number

    missing = [name for name in names if name not in found]
    if missing:
        raise MismatchError(f"{path} lacks {len(missing)} currents, the first {missing[0]}")
    return {name: found[name] for name in names}


def spread_of(currents, name):
    """Sigma of ln I over the copies of one unit, which must all conduct the same way."""
    currents = np.asarray(currents, dtype=float)
    if len(currents) < 2:
        raise MismatchError(f"{name}: a spread needs two copies or more")
    if np.any(currents == 0) or len(set(np.sign(currents))) != 1:
        raise MismatchError(f"{name}: the copies' currents are not all of one sign and nonzero")
    spread = float(np.std(np.log(np.abs(currents)), ddof=1))
    if spread == 0:
        raise MismatchError(f"{name}: every copy carries the same current, so the mismatch is off")
    return spread


def unit_sigmas(kit, corner, entries, passives, copies=COPIES, folder=None):
    """Sigma of each role's unit: a transistor's equivalent gate offset from the copies, a passive's from the kit.

    A copy's offset is its ln I_D off the mean over the chain's g_m/I_D, so that the chain, which
    reads the offset through its own tables, moves the unit's current as ngspice does.
    """
    folder = folder or folder_of(kit.name, corner.name)
    folder.mkdir(parents=True, exist_ok=True)
    deck, switch, names = units_deck(kit, entries, passives)
    (folder / "units.sp").write_text(deck)
    (folder / "copies.spice").write_text(copies_netlist(entries, copies))
    run = folder / "run"
    try:
        kit_sigmas = run_study(folder / "units.sp", folder / "copies.spice", kit, corner, {switch: 1}, names,
                               folder=run)
    except StudyError as error:
        raise MismatchError(str(error)) from None
    currents = read_raw(run / RAW_FILE, [f"i(vd{index}_{copy})" for index in range(len(entries))
                                         for copy in range(copies)])

    units = {}
    for index, entry in enumerate(entries):
        spread = spread_of([currents[f"i(vd{index}_{copy})"] for copy in range(copies)], entry["name"])
        units[entry["name"]] = {"role": entry["role"], "spread": spread, "gm_id": entry["gm_id"],
                                "sigma": spread / entry["gm_id"], "kit": kit_sigmas[f"kit_{entry['name']}"]}
    for role in passives:
        units[role] = {"role": role, "sigma": kit_sigmas[f"kit_{role}"], "kit": kit_sigmas[f"kit_{role}"]}
    return units


def group_sigmas(design, units):
    """Sigma of each group: its unit's over the square root of its count.

    Parallel units average their offsets, and strips in series their deviations, so every unit
    of a group is moved by the group's mean. The units of R_FED are taken to move together in
    the same way, by the mean of their offsets, whose sigma is the units' root mean square over
    the square root of their count. This holds where every unit carries an equal share of a
    figure. Where the shares differ, R_FED's part reads low, by at most the square root of the
    count when one unit carries all of it.
    """
    sigmas = {}
    for role, group in design.transistors.items():
        if role == STRING_ROLE:
            unit = math.sqrt(np.mean([entry["sigma"] ** 2 for entry in units.values()
                                      if entry["role"] == STRING_ROLE and "gm_id" in entry]))
        else:
            unit = units[role]["sigma"]
        sigmas[role] = unit / math.sqrt(group.count)
    for role, part in design.passives.items():
        sigmas[role] = units[role]["sigma"] / math.sqrt(part.count)
    return sigmas


def rows(design, operating, bench, **options):
    """Peak, peaking time, power, ENC and supply step of a solved bias, found as figures() finds them."""
    network = build(design, operating, bench, **options)
    peak, peaking, _, _ = pulse(Response(network), bench.charge, bench.window)
    per_electron = peak / (bench.charge / ELECTRON)

    # ENC over the noise bench's band
    low, high = bench.noise_band
    frequencies = np.logspace(np.log10(low), np.log10(high), int(NOISE_POINTS_PER_DECADE * np.log10(high / low)) + 1)
    noise = sum(integrate(frequencies, density) for density in noise_density(network, "OUT", frequencies).values())

    # Supply step with the strip's lines
    strip = Response(build(design, operating, bench, strip=True, **options))
    strip_peak = pulse(strip, bench.charge, bench.window)[0]
    times = np.linspace(0.0, bench.step_window, STEP_POINTS)
    excursion = np.max(np.abs(strip.step("vdd", bench.step, times, "OUT")))
    return {"peak_mv": peak * 1e3, "peaking_ns": peaking * 1e9,
            "power_uw": bench.vdd * sum(operating.currents.values()) * 1e6,
            "enc_e": np.sqrt(noise) / per_electron,
            "excursion_e": excursion / (strip_peak / (bench.charge / ELECTRON))}


def injections(design, operating, role, offset):
    """Currents into the nodes that a group's gate offset drives, as (node, amperes)."""
    if role == STRING_ROLE:
        units = operating.string
    else:
        drain, _, source, _ = TRANSISTORS[role]
        units = [(drain, source, operating.points[role])]

    # The network's stamp drives GM (v(gate) - v(source)) out of the drain, and a p-channel
    # group passes more current as its gate falls
    shift = design.group(role).polarity * offset
    currents = []
    for drain, source, point in units:
        currents += [(drain, -point["GM"] * shift), (source, point["GM"] * shift)]
    return currents


def branch_change(design, operating, shifts, role, offset, branch):
    """First-order change of a group's current in magnitude under node shifts and a gate offset."""
    drain, gate, source, body = TRANSISTORS[branch]
    point = operating.points[branch]
    group = design.group(branch)
    moved = {node: shifts.get(node, 0.0) for node in (drain, gate, source, body)}
    driven = moved[gate] - moved[source] + (group.polarity * offset if branch == role else 0.0)
    out = point["GM"] * driven + point["GDS"] * (moved[drain] - moved[source]) \
        + point["GMB"] * (moved[body] - moved[source])
    return group.polarity * out


class Linearized:
    """The bias moved to first order by any group's gate offset, through its DC conductance matrix.

    Every group is then read again from the tables at the moved levels and its own offset, so
    the small-signal network follows the bias as a full solve would, at a fraction of its cost.
    """

    def __init__(self, devices, design, operating, bench, **options):
        self.devices, self.design, self.operating, self.bench = devices, design, operating, bench

        # Refuse a bias whose branches are not all moved or held
        if set(operating.currents) != set(BRANCHES) | set(HELD):
            raise MismatchError(f"the bias draws {', '.join(sorted(operating.currents))}, but only "
                                f"{', '.join(sorted(set(BRANCHES) | set(HELD)))} are moved or held")
        self.network = build(design, operating, bench, **options)
        self.conductance = self.network.matrices()[0]

    def shifts(self, role, offset):
        vector = np.zeros(len(self.network.nodes))
        for node, current in injections(self.design, self.operating, role, offset):
            if node in self.network.nodes:
                vector[self.network.nodes[node]] += current
        moved = np.linalg.solve(self.conductance, vector)
        return {node: float(moved[index]) for node, index in self.network.nodes.items()}

    def moved(self, role, offset):
        """Design with the offset, and its operating point."""
        shifts = self.shifts(role, offset)
        design = self.design.with_transistors(**{role: replace(self.design.group(role), offset=offset)})
        result = Operating(voltages={node: value + shifts.get(node, 0.0)
                                     for node, value in self.operating.voltages.items()})
        result.currents = dict(self.operating.currents)
        for name, branch in BRANCHES.items():
            result.currents[name] += branch_change(self.design, self.operating, shifts, role, offset, branch)
        top, _, bottom, _ = STRING_TERMINALS
        result.drop = result.voltages[top] - result.voltages[bottom]
        read_points(self.devices, design, self.bench, result)
        return design, result


def sensitivities(devices, design, operating, bench, sigmas, **options):
    """Change of every figure when each group alone moves by its own sigma.

    The step is the group's own sigma, so that each difference spans the offset or deviation
    that a sample draws, where the figures are still close to linear in it, and stays far
    above the resolution of the peak reading and of the bias. Passives carry no DC current, so
    the bias stays where it was.
    """
    nominal = rows(design, operating, bench, **options)
    linear = Linearized(devices, design, operating, bench, **options)
    changes = {}
    for role, sigma in sigmas.items():
        if role in design.transistors:
            moved, result = linear.moved(role, sigma)
        else:
            part = design.passive(role)
            moved, result = design.with_passives(**{role: replace(part, value=part.value * (1 + sigma))}), operating
        figures = rows(moved, result, bench, **options)
        changes[role] = {figure: figures[figure] - nominal[figure] for figure in FIGURES}
    return nominal, changes


def combine(nominal, changes):
    """Sigma of each figure from its groups' parts, in quadrature, with the gain's sigma over its mean."""
    result = {}
    for figure in FIGURES:
        parts = {role: abs(change[figure]) for role, change in changes.items()}
        result[figure] = {"nominal": nominal[figure], "sigma": math.sqrt(sum(part ** 2 for part in parts.values())),
                          "parts": parts}
    peak = result["peak_mv"]
    result["gain_sigma"] = {"nominal": peak["nominal"], "sigma": peak["sigma"] / peak["nominal"],
                            "parts": {role: part / peak["nominal"] for role, part in peak["parts"].items()}}
    return result


def cpu_seconds():
    """User and system seconds of this process and of the runs it waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def spreads(kit_name, corner="tt", netlist=None, copies=COPIES, folder=None, **figure_options):
    """Predicted sigma of each mismatch figure at a corner, with every group's part.

    Each figure maps to {"nominal", "sigma", "parts": {role: sigma}}. The gain_sigma entry
    holds the sigma over the mean of the peak, as its row does, with the peak as its nominal.
    The entry "units" holds each unit's sigma from the Monte Carlo and from the kit, and
    "groups" each group's. The Monte Carlo runs in folder, by default build/KIT/mismatch/CORNER.
    Figure options go to build() of the chain's network.
    """
    started = cpu_seconds()
    try:
        kit, known, _, units, table_devices = load_channel(kit_name, netlist)
        point = corner_of(kit, known, corner)
        design, tables, bench = setting(kit, point, units, table_devices)
        devices = Devices(tables)
        operating = solve(devices, design, bench)
        passives = {role: units[role][:3] for role in design.passives}
        sampled = unit_sigmas(kit, point, unit_entries(design, operating), passives, copies, folder)
        sigmas = group_sigmas(design, sampled)
        nominal, changes = sensitivities(devices, design, operating, bench, sigmas, **figure_options)
    except (KitError, TableError, BuildError, DesignError, NetworkError, PredictError) as error:
        raise MismatchError(str(error)) from error
    except np.linalg.LinAlgError as error:
        raise MismatchError(f"the channel's network cannot be solved ({error}), so a node floats") from error

    result = combine(nominal, changes)
    result["units"] = sampled
    result["groups"] = sigmas
    result["copies"] = copies
    result["cpu_seconds"] = cpu_seconds() - started
    return result


def chi_square_cdf(value, freedom):
    """Chi-square distribution function, as the regularized lower incomplete gamma by its series."""
    if value <= 0:
        return 0.0
    shape, half = freedom / 2, value / 2
    term = total = 1 / shape
    count = 0
    while term > 1e-16 * total:
        count += 1
        term *= half / (shape + count)
        total += term
    return total * math.exp(-half + shape * math.log(half) - math.lgamma(shape))


def sampling_band(samples, share=0.99):
    """Low and high ends of a sample sigma (n - 1) over the true sigma, which hold the share of draws."""
    if samples < 2 or not 0 < share < 1:
        raise MismatchError(f"a sampling band needs two samples or more and a share in (0, 1), "
                            f"not {samples} and {share}")
    freedom = samples - 1
    ends = []
    for target in ((1 - share) / 2, (1 + share) / 2):
        low, high = 0.0, freedom + 20 * math.sqrt(2 * freedom) + 20
        for _ in range(200):
            middle = (low + high) / 2
            low, high = (middle, high) if chi_square_cdf(middle, freedom) < target else (low, middle)
        ends.append(math.sqrt((low + high) / 2 / freedom))
    return tuple(ends)


def within_band(predicted, sampled, samples, share=0.99):
    """True when a sampled sigma lies where the share of samples of the predicted one would."""
    if not (predicted > 0 and sampled > 0):
        raise MismatchError(f"sigmas {predicted} and {sampled} must both be positive")
    low, high = sampling_band(samples, share)
    return low <= sampled / predicted <= high


UNITS = {"peak_mv": "mV", "peaking_ns": "ns", "power_uw": "uW", "enc_e": "e-", "excursion_e": "e-",
         "gain_sigma": ""}


def report(result, shares=3):
    """Lines of the predicted spreads, each with its largest parts."""
    lines = [f"{'figure':<14}{'nominal':>10}{'sigma':>10}  largest parts"]
    for figure, unit in UNITS.items():
        entry = result[figure]
        largest = sorted(entry["parts"].items(), key=lambda item: -item[1])[:shares]
        share = ", ".join(f"{role} {part / entry['sigma']:.0%}" if entry["sigma"] else role for role, part in largest)
        lines.append(f"{figure:<14}{entry['nominal']:>10.4g}{entry['sigma']:>10.3g}  {unit:<3} {share}")
    lines.append("")
    lines.append(f"{'unit':<16}{'sigma':>12}{'kit':>12}")
    for name, entry in result["units"].items():
        scale, unit = (1e3, "mV") if "gm_id" in entry else (100, "%")
        lines.append(f"{name:<16}{entry['sigma'] * scale:>9.3f} {unit:<2}{entry['kit'] * scale:>9.3f} {unit}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m empix.mismatch",
                                     description="Predict the mismatch spreads of the channel's figures.")
    parser.add_argument("kit")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", help="channel netlist to read (default: cells/KIT/channel.spice)")
    parser.add_argument("--copies", type=int, default=COPIES)
    options = parser.parse_args(argv)

    print(f"mismatch: {options.kit} at {options.corner}, {options.copies} copies of each unit", flush=True)
    try:
        result = spreads(options.kit, options.corner, options.netlist, options.copies)
    except MismatchError as error:
        print(f"MISMATCH FAIL: {error}", flush=True)
        return 1
    for line in report(result):
        print(line)
    print(f"mismatch: {result['cpu_seconds']:.1f} s of CPU, ngspice runs included")
    return 0


if __name__ == "__main__":
    sys.exit(main())
