"""Chain ENC terms against ngspice's noise generators"""

import math
import re

import pytest

from empix.chain.channel import figures
from empix.chain.design import REPLICA, STRING_ROLE
from empix.predict import PredictError, inputs, role_of
from empix.study import StudyError
from empix.tables.rawfile import read_plots
from study_pool import Run, pool, say
from test_poly import substituted

# Each term within this share of ngspice's, which still catches a factor of 2 in noise power
TERM_SHARE = 0.10
FIGURES = ("peak_mv", "peaking_ns", "enc_e", "volts_per_electron")
RAW = "enc_terms.raw"

# Integrated generators: onoise_total.m.PATH.MODEL.GEN for transistors, onoise_total_PATH_GEN otherwise
GENERATOR = re.compile(r"^onoise_total[._](?P<path>.+?)[._](?P<generator>id|1overf|rd|rs|rg|igs|igd|igb|"
                       r"rbdb|rbpb|rbpd|rbps|rbsb|thermal)$")
WRAPPER = re.compile(r"^[vi]\((.*)\)$")
PARALLEL_ROLES = set(REPLICA) | {STRING_ROLE, "rsh"}

# Bench elements with noise of their own: the leakage's junction and the discriminator's restorer
BENCH_SOURCES = {"dleak": "parallel", "rbl": "parallel"}


@pytest.fixture(scope="module")
def predicted():
    return figures(*inputs("sky130", "tt"))


def terms_run(netlist):
    return Run("enc_terms.sp", netlist, "tt", expected=FIGURES, weight=3)


def plan(netlist):
    return [terms_run(netlist), substituted(netlist, "tt")]


def group_of(path, generator):
    """The chain's ENC term of one ngspice generator."""
    if generator == "1overf":
        return "flicker"
    if path in BENCH_SOURCES:
        return BENCH_SOURCES[path]
    instance = next((word for word in path.split(".") if word.startswith("x") and word != "xdut"), None)
    if instance is None:
        raise StudyError(f"noise generator {path}.{generator} names no instance of the channel")
    try:
        role = role_of(instance)
    except PredictError as error:
        raise StudyError(str(error)) from error
    return "parallel" if role in PARALLEL_ROLES else "series"


def grouped(names, values):
    """Squared output noise of each term, with the generators checked against the total."""
    terms = {"parallel": 0.0, "series": 0.0, "flicker": 0.0}
    total = None
    for name, value in zip((WRAPPER.sub(r"\1", name) for name in names), values):
        if name == "onoise_total":
            total = value
            continue
        match = GENERATOR.match(name)
        if match:
            terms[group_of(match["path"], match["generator"])] += value ** 2
    if total is None:
        raise StudyError("the raw file holds no onoise_total")
    if not math.isclose(sum(terms.values()), total ** 2, rel_tol=1e-3):
        raise StudyError(f"the generators add up to {math.sqrt(sum(terms.values())):.4g} V, "
                         f"not the total {total:.4g} V")
    return terms


@pytest.mark.parametrize("netlist", ["schematic"])
def test_enc_terms_against_ngspice(netlist, predicted, request, capsys):
    pool.prepare(request.session)
    run = terms_run(netlist)
    simulated = pool.result(run)
    plots = [plot for plot in read_plots(pool.folder(run) / RAW) if plot[2].shape[0] == 1]
    if len(plots) != 1:
        raise StudyError(f"{RAW} holds {len(plots)} integrated noise plots, one expected")
    _, names, values = plots[0]
    terms = grouped(names, values[0])
    for name, value in terms.items():
        enc = math.sqrt(value) / simulated["volts_per_electron"]
        chain = predicted[f"enc_{name}_e"]
        say(capsys, f"{name} term at tt: chain {chain:.2f} e-, ngspice {enc:.2f} e-, "
                    f"{(chain / enc - 1) * 100:+.1f} % (at most {TERM_SHARE:.0%})")
        assert chain == pytest.approx(enc, rel=TERM_SHARE)


@pytest.mark.parametrize("netlist", ["schematic"])
def test_enc_with_thermal_strips_against_the_poly_substitute(netlist, predicted, request, capsys):
    pool.prepare(request.session)
    simulated = pool.result(substituted(netlist, "tt"))["enc_e"]
    chain = predicted["enc_strip_thermal_e"]
    say(capsys, f"ENC with the strips' 4kT/R at tt: chain {chain:.2f} e-, ngspice with the poly substitute "
                f"{simulated:.2f} e-, {(chain / simulated - 1) * 100:+.1f} % (at most {TERM_SHARE:.0%})")
    assert chain == pytest.approx(simulated, rel=TERM_SHARE)


def test_generators_are_grouped_as_the_chain_groups_them():
    names = ["v(onoise_total)", "v(onoise_total.m.xdut.xmn1_0.msky130_fd_pr__nfet_01v8_lvt.id)",
             "v(onoise_total.m.xdut.xmn1_0.msky130_fd_pr__nfet_01v8_lvt.1overf)",
             "v(onoise_total.m.xdut.xmrf3.msky130_fd_pr__nfet_01v8_lvt.id)", "v(onoise_total_dleak_id)",
             "v(onoise_total_r.xdut.xrsh7.rend1_thermal)", "v(onoise_total_r.xdut.xrfc0.rend2_thermal)",
             "v(onoise_total.m.xdut.xmn1_0.msky130_fd_pr__nfet_01v8_lvt)", "i(inoise_total)"]
    values = [math.sqrt(1 + 2 + 3 + 4 + 5 + 6), 1, 2, 3, 4, 5, 6, 9, 9]
    terms = grouped(names, [math.sqrt(value) if index else value for index, value in enumerate(values)])
    assert terms == pytest.approx({"series": 1 + 6, "flicker": 2, "parallel": 3 + 4 + 5})


@pytest.mark.parametrize("names, values, words", [
    (["v(onoise_total.m.xdut.xmn1_0.msky130_fd_pr__nfet_01v8_lvt.id)"], [1.0], "no onoise_total"),
    (["v(onoise_total)", "v(onoise_total.m.xdut.xmn1_0.msky130_fd_pr__nfet_01v8_lvt.id)"], [2.0, 1.0],
     "not the total"),
    (["v(onoise_total)", "v(onoise_total.m.xdut.xqq0.msky130_fd_pr__nfet_01v8_lvt.id)"], [1.0, 1.0],
     "xqq0 of the channel has no role"),
    (["v(onoise_total)", "v(onoise_total_vdet_id)"], [1.0, 1.0], "names no instance"),
])
def test_garbled_generators_are_refused(names, values, words):
    with pytest.raises(StudyError, match=words):
        grouped(names, values)
