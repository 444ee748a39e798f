"""Linearity study"""

import pytest

from empix.judge import relative_error, verdict, within, worst
from study_pool import QIN, pool, pulse, pending, say

TOLERANCE = 0.05
SMALL = 33.333e-18
TENTH = 100e-18


def plan(netlist):
    return [pulse(netlist, qin=charge) for charge in (QIN, SMALL, TENTH)]


@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
def test_linearity(netlist, request, capsys):
    pool.prepare(request.session)
    third, small, tenth = (pool.result(run) for run in plan(netlist))
    for charge, figures in ((QIN, third), (SMALL, small), (TENTH, tenth)):
        say(capsys, f"linearity {netlist} {charge * 1e15:.4g} fC: peak {figures['peak_mv']:.3f} mV, "
                    f"peaking {figures['peaking_ns']:.1f} ns")

    # Compare gains and peaking times with the 1/3 fC pulse
    errors = {
        "1/30 fC peak times ten": relative_error(10 * small["peak_mv"], third["peak_mv"]),
        "0.1 fC gain": relative_error(tenth["peak_mv"] / TENTH, third["peak_mv"] / QIN),
        "0.1 fC peaking time": relative_error(tenth["peaking_ns"], third["peaking_ns"]),
    }
    for name, error in errors.items():
        say(capsys, f"linearity {netlist}: {name} off by {error:.2%} (at most {TOLERANCE:.0%})")

    name, error = worst(errors, high=TOLERANCE)
    met = all(within(value, high=TOLERANCE) for value in errors.values())
    summary = f"{name} off by {error:.1%} against 1/3 fC (at most {TOLERANCE:.0%})"
    say(capsys, f"linearity {netlist}: {verdict(pending(), 'linearity', netlist, met, summary)}")


@pytest.mark.parametrize("first, second", [(("gain", 0.004), ("peaking", 0.011)),
                                           (("peaking", 0.011), ("gain", 0.004))])
def test_largest_error_in_both_orders(first, second):
    print(f"largest error of {first} and {second}")
    assert worst(dict([first, second]), high=TOLERANCE) == ("peaking", 0.011)
    assert worst({"gain": 0.0501, "peaking": 0.011}, high=TOLERANCE) == ("gain", 0.0501)
