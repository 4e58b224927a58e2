#!/usr/bin/env python3
"""The bist bench: kensel_bist and the macro model in Icarus.

Runs March C- on a good array, on each planted array fault and on a copy of the model with
a dead row (benches/bist/dead_row.patch), the model's timing cases, and the controller's
reset test, in $SIGNOFF_DIR. Prints `failures` (failed expectations
of the first two) and `unknown_outputs` (unknown controller outputs in the reset test).
Exits non-zero when a compile or a simulation fails or a result is missing.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "model" / "kensel_macro.sv"
CONTROLLER = ROOT / "rtl" / "kensel_bist.sv"
BENCHES = ROOT / "benches" / "bist"
HARNESS = BENCHES / "harness.sv"
DEAD_ROW_PATCH = BENCHES / "dead_row.patch"

FAULTS = ["none", "stuck_at_0", "stuck_at_1", "transition", "coupling_inversion",
          "coupling_idempotent", "address"]
LEAKAGE_UW = 0.03
SECONDS_LIMIT = 300

REPORT = re.compile(r"^kensel_macro: reads=(\d+) writes=(\d+) idles=(\d+) "
                    r"dynamic_pj=([-+0-9.eE]+) leakage_pj=([-+0-9.eE]+)$", re.MULTILINE)


class BenchError(Exception):
    pass


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=SECONDS_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out, see {log}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"\berror\b|VVP ERROR|sorry", result.stdout + result.stderr,
                                           re.IGNORECASE):
        raise BenchError(f"{' '.join(map(str, command))} failed, see {log}")
    return result.stdout


def compile_bench(work, name, sources):
    image = work / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", image, *sources], work / f"{name}_compile.log")
    return image


def simulate(work, image, name, arguments=()):
    output = run(["vvp", "-n", image, *arguments], work / f"{name}.log")
    for line in output.splitlines():
        if line.startswith(("failed:", "unknown:")):
            print(f"{name}: {line}")
    return output


def dead_row_model(work):
    """A copy of the model with the dead row of DEAD_ROW_PATCH."""
    copy = work / "dead_row" / "model" / "kensel_macro.sv"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(MODEL.read_text())
    run(["patch", "-p1", "-d", copy.parent.parent, "-i", DEAD_ROW_PATCH], work / "dead_row_patch.log")
    if copy.read_text() == MODEL.read_text():
        raise BenchError(f"{DEAD_ROW_PATCH} changed nothing")
    return copy


def result(output, name, figure):
    found = re.findall(rf"^result {figure}=(\d+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name} printed no {figure}")
    return int(found[0])


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("SIGNOFF_DIR is not set")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)

    march = compile_bench(work, "march", [BENCHES / "march_tb.sv", HARNESS, MODEL, CONTROLLER])
    timing = compile_bench(work, "timing", [BENCHES / "timing_tb.sv", MODEL])
    reset = compile_bench(work, "reset", [BENCHES / "reset_tb.sv", HARNESS, MODEL, CONTROLLER])
    dead = compile_bench(work, "march_dead_row", [BENCHES / "march_tb.sv", HARNESS, dead_row_model(work),
                                                  CONTROLLER])

    failures = 0
    for fault in FAULTS:
        name = f"march_{fault}"
        failures += result(simulate(work, march, name, [f"+fault={fault}"]), name, "failures")

    failures += result(simulate(work, dead, "march_dead_row", ["+fault=dead_row"]), "march_dead_row",
                       "failures")

    output = simulate(work, timing, "timing")
    failures += result(output, "timing", "failures")
    report = REPORT.findall(output)
    end = re.findall(r"^end_ns ([0-9.]+)$", output, re.MULTILINE)
    if len(report) != 1 or len(end) != 1:
        print("timing: the model's report line is missing or malformed")
        failures += 1
    elif abs(float(report[0][4]) - LEAKAGE_UW * float(end[0]) * 1e-3) > 1e-5:
        print(f"timing: leakage energy {report[0][4]} pJ after {end[0]} ns is not {LEAKAGE_UW} uW")
        failures += 1

    unknown_outputs = result(simulate(work, reset, "reset"), "reset", "unknown_outputs")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"bist: {error}", file=sys.stderr)
        sys.exit(1)
