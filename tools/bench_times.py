#!/usr/bin/env python3
"""Prints the wall time of every bench run of the last `signoff run`, by corner.

A run's time is taken from its folder: from the deck that signoff writes before it starts
ngspice to the last file written, the post's log included.
"""

import sys
import tomllib
from collections import defaultdict
from pathlib import Path


def bench_names(config):
    data = tomllib.loads(Path(config).read_text())
    return [bench["name"] for bench in data.get("bench", [])]


def run_seconds(folder):
    deck = folder / "run.sp"
    if not deck.is_file():
        return None
    return max(path.stat().st_mtime for path in folder.iterdir()) - deck.stat().st_mtime


def report(config):
    name = Path(config).stem
    spec = Path("build/signoff") / name / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec} is missing: run signoff first")
    missing = []
    for bench in bench_names(config):
        folder = spec / bench
        if not folder.is_dir():
            print(f"{name} {bench}: not run")
            continue
        seconds = defaultdict(float)
        runs = defaultdict(int)
        for run in sorted(path for path in folder.iterdir() if path.is_dir()):
            elapsed = run_seconds(run)
            if elapsed is None:
                missing.append(str(run))
                continue
            corner = run.name.split("_sample_")[0]
            seconds[corner] += elapsed
            runs[corner] += 1
        for corner in sorted(seconds):
            print(f"{name} {bench} {corner}: {seconds[corner]:.0f} s in {runs[corner]} runs")
    return missing


def main(configs):
    missing = [run for config in configs for run in report(config)]
    if missing:
        print("no deck in: " + ", ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
