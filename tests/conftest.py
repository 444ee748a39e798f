"""Test session"""

from collections import defaultdict

from empix.study import RUN_TIMES


def pytest_terminal_summary(terminalreporter):
    """Print the CPU time of the study runs by study, with each study's longest run."""
    if not RUN_TIMES:
        return
    studies = defaultdict(list)
    for study, folder, seconds in RUN_TIMES:
        studies[study].append((seconds, folder))
    terminalreporter.section("ngspice CPU time of the study runs")
    for study, runs in sorted(studies.items(), key=lambda item: -sum(seconds for seconds, _ in item[1])):
        longest, folder = max(runs)
        terminalreporter.write_line(f"{sum(seconds for seconds, _ in runs):8.1f} s  {len(runs):3d} runs  {study}, "
                                    f"longest {longest:.1f} s ({folder})")
    total = sum(seconds for _, _, seconds in RUN_TIMES)
    terminalreporter.write_line(f"{total:8.1f} s  {len(RUN_TIMES):3d} runs  in all")
