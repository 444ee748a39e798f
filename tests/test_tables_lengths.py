"""Lengths between table lengths"""

import numpy as np
import pytest

from empix.tables.direct import operating_points
from empix.tables.lookup import TableError, load_table
from study_pool import say

DEVICES = [("sky130", "nfet_01v8"), ("sky130", "pfet_01v8"), ("sky130", "nfet_01v8_lvt"),
           ("sg13g2", "sg13_lv_nmos")]
BIASES = [dict(VGS=0.5, VDS=0.6, VSB=0.0), dict(VGS=0.8, VDS=0.9, VSB=0.2), dict(VGS=1.2, VDS=1.0, VSB=0.0)]


@pytest.mark.parametrize("pair", DEVICES, ids=lambda pair: f"{pair[0]}-{pair[1]}")
def test_lengths_between_table_lengths_are_refused(pair, capsys):
    kit, device = pair
    table = load_table(kit, device)
    lengths = table.axes["L"]
    middles = np.round(np.sqrt(lengths[:-1] * lengths[1:]), 4)

    # Measure what interpolation between neighbouring lengths would give, on a log scale in L
    points = [dict(L=float(middle), **bias) for middle in middles for bias in BIASES]
    direct = operating_points(kit, device, "tt", 27, points, label="middles")
    worst = (0.0, None)
    for point, values in zip(points, direct):
        index = int(np.searchsorted(lengths, point["L"]))
        below, above = (table.quantity("ID", length, point["VDS"], point["VSB"], point["VGS"])
                        for length in lengths[index - 1:index + 1])
        share = np.log(point["L"] / lengths[index - 1]) / np.log(lengths[index] / lengths[index - 1])
        estimate = float(np.exp((1 - share) * np.log(below) + share * np.log(above)))
        error = abs(estimate / values["ID"] - 1)
        if error > worst[0]:
            worst = (error, point)
    say(capsys, f"{kit} {device}: interpolating I_D between table lengths would be up to "
                f"{worst[0] * 100:.1f} % off a direct .op ({worst[1]})")

    with pytest.raises(TableError, match="not a table length"):
        table.quantity("ID", float(middles[0]), 0.6, 0.0, 0.5)
