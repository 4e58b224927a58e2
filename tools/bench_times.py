#!/usr/bin/env python3
"""Prints the time of every bench run of the last `signoff run`, by corner, and the
CPU-minutes of the whole run.

A run's time is taken from its folder: from the deck (or, for a command bench, the command
line) that signoff writes before it starts to the last file written, the post's log
included. Each ngspice run holds one thread, so the sum of the runs is their CPU time;
the flow runs two threads for part of its time, which this counts once. The other checks (DRC, LVS, extraction),
in the run and in each planted fault's run, count with the seconds that their report.json
gives them.
"""

import json
import sys
from collections import defaultdict
from pathlib import Path

SIMULATED = ("spec", "faults")


STARTS = ("run.sp", "command.log.cmd")


def run_seconds(folder, start):
    return max(path.stat().st_mtime for path in folder.iterdir()) - (folder / start).stat().st_mtime


def run_folders(section):
    """(folder, its start file) of every deck and command run below section."""
    found = {}
    for start in STARTS:
        for path in section.rglob(start):
            found.setdefault(path.parent, start)
    return sorted(found.items())


def report(config):
    name = Path(config).stem
    root = Path("build/signoff") / name
    report_file = root / "report.json"
    if not report_file.is_file():
        raise SystemExit(f"{report_file} is missing: run signoff first")
    checks = json.loads(report_file.read_text())["checks"]
    seconds = defaultdict(float)
    runs = defaultdict(int)
    for section in SIMULATED:
        for folder, start in run_folders(root / section):
            parts = folder.relative_to(root).parts
            if section == "spec":
                key = f"{parts[1]} {folder.name.split('_sample_')[0]}"
            else:
                key = "faults"
            seconds[key] += run_seconds(folder, start)
            runs[key] += 1
    for key in sorted(seconds):
        print(f"{name} {key}: {seconds[key]:.0f} s in {runs[key]} runs")
    other = sum(check.get("seconds", 0.0) for group, check in checks.items() if group not in SIMULATED)
    for nested in sorted((root / "faults").glob("*/run/report.json")):
        nested_checks = json.loads(nested.read_text())["checks"]
        other += sum(check.get("seconds", 0.0) for group, check in nested_checks.items()
                     if group not in SIMULATED)
    total = sum(seconds.values()) + other
    print(f"{name}: other checks {other:.0f} s; {total / 60:.1f} CPU-minutes in all")
    return total


def main(configs):
    total = sum(report(config) for config in configs)
    print(f"whole run: {total / 60:.1f} CPU-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
