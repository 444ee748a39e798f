"""Test session"""

from collections import defaultdict

from empix.study import RUN_TIMES


def pytest_terminal_summary(terminalreporter):
    """Print the CPU time of the study runs, by deck."""
    if not RUN_TIMES:
        return
    decks = defaultdict(lambda: [0, 0.0])
    for deck, _, seconds in RUN_TIMES:
        decks[deck][0] += 1
        decks[deck][1] += seconds
    terminalreporter.section("ngspice CPU time of the study runs")
    for deck, (count, seconds) in sorted(decks.items(), key=lambda item: -item[1][1]):
        terminalreporter.write_line(f"{seconds:8.1f} s  {count:3d} runs  {deck}")
    total = sum(seconds for _, _, seconds in RUN_TIMES)
    terminalreporter.write_line(f"{total:8.1f} s  {len(RUN_TIMES):3d} runs  in all")
