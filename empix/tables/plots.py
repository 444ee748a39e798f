"""gm/ID charts"""

from pathlib import Path

import numpy as np

from empix.kit import load_kit
from empix.tables.lookup import load_table, table_folder
from empix.tables.sweep import device_of, load_sweep

PROCESS = "tt"
TEMP = 27.0
VDS = 0.6
VSB = 0.0
LENGTHS = (0.5, 1.0, 4.0)
SUMMARY_LENGTH = 0.5


class PlotError(Exception):
    pass


def _pyplot():
    try:
        import matplotlib
    except ImportError as error:
        raise PlotError("matplotlib is not installed (pip install -e '.[plots]')") from error
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def chosen_lengths(table):
    """The shortest length and three common ones, each the nearest table length."""
    lengths = table.axes["L"]
    picks = [lengths[0]] + [lengths[np.argmin(np.abs(lengths - length))] for length in LENGTHS]
    return sorted(set(float(length) for length in picks))


def curves(table, length):
    """gm/ID, I_D/W, g_m/g_ds and f_T over V_GS, in weak to strong inversion."""
    vgs = table.axes["VGS"]
    current = table.quantity("ID_W", length, VDS, VSB, vgs)
    # Leave out the leakage floor, where gm/ID means nothing
    keep = (current > 1e-12) & (vgs > 0.05)
    vgs = vgs[keep]
    return {"ID_W": table.quantity("ID_W", length, VDS, VSB, vgs),
            "GM_ID": table.quantity("GM_ID", length, VDS, VSB, vgs),
            "GM_GDS": table.quantity("GM_GDS", length, VDS, VSB, vgs),
            "FT": table.quantity("FT", length, VDS, VSB, vgs)}


def _panels(pyplot, title, width=10.5, height=3.2):
    figure, axes = pyplot.subplots(1, 3, figsize=(width, height), constrained_layout=True)
    figure.suptitle(title, fontsize=9)
    labels = [("I_D/W (A/um)", "g_m/I_D (1/V)"), ("g_m/I_D (1/V)", "g_m/g_ds"), ("g_m/I_D (1/V)", "f_T (Hz)")]
    for axis, (x_label, y_label) in zip(axes, labels):
        axis.set_xlabel(x_label, fontsize=8)
        axis.set_ylabel(y_label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_xscale("log")
    axes[2].set_yscale("log")
    return figure, axes


def _draw(axes, data, label):
    lines = axes[0].plot(data["ID_W"], data["GM_ID"], label=label, linewidth=1)
    colour = lines[0].get_color()
    axes[1].plot(data["GM_ID"], data["GM_GDS"], color=colour, linewidth=1)
    axes[2].plot(data["GM_ID"], data["FT"], color=colour, linewidth=1)


def plot_device(pyplot, kit_name, device, out):
    table = load_table(kit_name, device, PROCESS, TEMP)
    figure, axes = _panels(pyplot, f"{kit_name} {device}, W = {table.width:g} um, {PROCESS}, {TEMP:g} C, "
                                   f"V_DS = {VDS:g} V, V_SB = {VSB:g} V")
    for length in chosen_lengths(table):
        _draw(axes, curves(table, length), f"L = {length:g} um")
    axes[0].legend(fontsize=7)
    path = Path(out) / f"{device}_{PROCESS}_{TEMP:g}.png"
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
    return path


def plot_summary(pyplot, kit_name, devices, path):
    figure, axes = _panels(pyplot, f"{kit_name} at {PROCESS}, {TEMP:g} C, L = {SUMMARY_LENGTH:g} um, "
                                   f"V_DS = {VDS:g} V, V_SB = {VSB:g} V", width=8.0, height=2.6)
    for device in devices:
        table = load_table(kit_name, device, PROCESS, TEMP)
        lengths = table.axes["L"]
        if not np.any(np.isclose(lengths, SUMMARY_LENGTH)):
            raise PlotError(f"{device} has no table length of {SUMMARY_LENGTH:g} um")
        _draw(axes, curves(table, SUMMARY_LENGTH), device)
    axes[0].legend(fontsize=6)
    figure.savefig(path, dpi=90)
    pyplot.close(figure)
    return Path(path)


def plot_kit(kit_name, out=None, devices=None, summary=None):
    """One PNG per device, and on request one small figure of every device."""
    pyplot = _pyplot()
    kit = load_kit(kit_name)
    sweep = load_sweep(kit)
    devices = devices or list(sweep.devices)
    for device in devices:
        device_of(kit, sweep, device)
    out = Path(out or table_folder(kit.name) / "plots")
    out.mkdir(parents=True, exist_ok=True)

    paths = [plot_device(pyplot, kit.name, device, out) for device in devices]
    if summary:
        paths.append(plot_summary(pyplot, kit.name, devices, summary))
    return paths
