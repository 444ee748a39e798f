"""Injected charge of every deck"""

import re

import pytest

from empix.headroom import logical_lines
from empix.kit import load_kit
from empix.study import ROOT, STUDY_FOLDER, StudyError, run_study
from study_pool import CASES, CORNERS, KIT_NAME, NETLISTS, pool, say

TOLERANCE = 0.001
DECKS = sorted((ROOT / "benches").glob("*.sp")) + sorted(CASES.glob("*.sp"))
SOURCE = re.compile(r"^(I\w*)\s+\S+\s+\S+\s+(?:dc\s+\S+\s+)?pulse\s*\((.*?)\)", re.I)
CHARGE = re.compile(r"^\{\s*(\w+)\s*/")


def charge_sources(deck):
    """Current pulses of a deck as (name, charge parameter, pulse arguments)."""
    if not deck.is_file():
        raise StudyError(f"deck {deck} is missing")
    found = []
    for line in logical_lines(deck.read_text()):
        match = SOURCE.match(line)
        if not match:
            if line[0] in "iI" and "pulse" in line.lower():
                raise StudyError(f"{deck.name}: a current pulse cannot be read ('{line}')")
            continue
        name, arguments = match.groups()
        words = arguments.split()
        charge = CHARGE.match(words[1]) if len(words) >= 6 else None
        if charge is None:
            raise StudyError(f"{deck.name}: {name} is a current pulse whose amplitude names no charge "
                             f"parameter ('{arguments}')")
        found.append((name, charge[1], words))
    return found


def integrating_deck(deck, name, charge, words):
    """A deck that drives one source of another deck into a sensing source and integrates it.

    ngspice merges breakpoints closer than a small share of the largest step, so the step is
    held to 20 ns, or a late pulse's 10 ps edges would be lost. The run ends 1 us after the
    pulse because $&tend passes only six digits.
    """
    params = [line for line in logical_lines(deck.read_text()) if line.lower().startswith(".param")]
    bare = [word[1:-1] if word.startswith("{") else word for word in words]
    delay, rise, fall, width = bare[2], bare[3], bare[4], bare[5]
    return "\n".join([
        f"* charge check, {name} of {deck.name}",
        *params,
        f".csparam stated={{{charge}}}",
        f".csparam tend={{({delay})+({rise})+({width})+({fall})+1u}}",
        "Vsense sense 0 0",
        f"{name} 0 sense pulse({' '.join(words)})",
        ".control",
        "set num_threads=1",
        "let tstep = tend/2000",
        "tran $&tstep $&tend 0 20n",
        "meas tran carried integ i(Vsense) from=0 to=$&tend",
        "let carried_ac = carried*1e18",
        "let stated_ac = stated*1e18",
        'echo "carried_ac = $&carried_ac"',
        'echo "stated_ac = $&stated_ac"',
        ".endc",
        ".end",
    ]) + "\n"


def carried_charge(deck, source, folder):
    """Charge that a source carries and the charge its deck states, in aC."""
    name, charge, words = source
    folder.mkdir(parents=True, exist_ok=True)
    generated = folder / f"{deck.stem}-{name}.sp"
    generated.write_text(integrating_deck(deck, name, charge, words))
    figures = run_study(generated, NETLISTS["schematic"], load_kit(KIT_NAME), CORNERS["tt"],
                        expected=("carried_ac", "stated_ac"), folder=folder / generated.stem)
    return figures["carried_ac"], figures["stated_ac"]


def exact(carried, stated):
    if stated <= 0:
        raise StudyError(f"stated charge {stated} aC is not positive")
    return abs(carried / stated - 1) <= TOLERANCE


def charged_decks():
    return [deck for deck in DECKS if charge_sources(deck)]


@pytest.mark.parametrize("deck", charged_decks(), ids=lambda deck: deck.name)
def test_each_pulse_carries_its_charge(deck, capsys):
    for source in charge_sources(deck):
        folder = STUDY_FOLDER / "charge" / deck.stem
        carried, stated = pool.call(("charge", deck, source[0]),
                                    lambda: carried_charge(deck, source, folder)).result()
        say(capsys, f"charge {deck.name} {source[0]}: {carried:.2f} aC carried, {stated:.2f} aC stated")
        assert exact(carried, stated), f"{deck.name} {source[0]} carries {carried:.2f} aC for {stated:.2f} aC"


def test_benches_carry_charge():
    names = {deck.name for deck in charged_decks()}
    print(f"decks with charge pulses: {', '.join(sorted(names))}")
    assert {"charge.sp", "noise.sp", "supply.sp"} <= names


# The check itself

@pytest.mark.parametrize("width, met", [("990.8p", True), ("991.2p", False), ("988.8p", False)])
def test_pulse_just_inside_and_past_the_tolerance(tmp_path, width, met):
    deck = tmp_path / "pulse.sp"
    deck.write_text((CASES / "pulse.sp").read_text().replace("10p 10p 990p 1)", f"10p 10p {width} 1)"))
    carried, stated = carried_charge(deck, charge_sources(deck)[0], tmp_path / "run")
    print(f"flat top {width}: {carried:.3f} aC for {stated:.3f} aC")
    assert exact(carried, stated) is met


def test_garbled_sources_are_refused(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("* plain\nIq 0 IN pulse(0 1u 20n 10p 10p 990p 1)\n.end\n")
    with pytest.raises(StudyError, match="names no charge parameter"):
        charge_sources(deck)
    with pytest.raises(StudyError, match="missing"):
        charge_sources(tmp_path / "none.sp")
    deck.write_text("* split\nIq 0 IN\n+ pulse(0 {qin/1n} 20n 10p 10p 990p 1)\n.end\n")
    assert charge_sources(deck)[0][:2] == ("Iq", "qin")
    deck.write_text("* odd\nIq 0 IN sin(0 1u 1meg) pulse 1\n.end\n")
    with pytest.raises(StudyError, match="cannot be read"):
        charge_sources(deck)
    with pytest.raises(StudyError, match="not positive"):
        exact(1.0, 0.0)
