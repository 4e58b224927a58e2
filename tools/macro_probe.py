#!/usr/bin/env python3
"""Figures and ngspice's work of a short macro probe, or of access, under given simulator settings."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import post_access  # noqa: E402
import post_macro  # noqa: E402
import stimulus  # noqa: E402
import waves  # noqa: E402

PROBE = Path("build/probe")
SNAPSHOT = PROBE / "spice"
RUNS = PROBE / "runs"
CONFIG = Path("signoff/kensel.toml")
LIMITS = Path("signoff/kensel.limits.toml")
CLOCK_TICKS = os.sysconf("SC_CLK_TCK")
CHANGE_LIMIT_PCT = 1.0

RUSAGE = {
    "Subckt and Param expansion time": "expansion_s",
    "Netlist parsing time": "parsing_s",
    "Maximum ngspice program size": "memory_mb",
    "Total analysis time (seconds)": "analysis_s",
    "Transient analysis time": "transient_s",
    "Transient load time": "load_s",
    "Transient factor time": "factor_s",
    "Transient solve time": "solve_s",
    "Transient trunc time": "trunc_s",
    "Transient timepoints": "points",
    "Rejected timepoints": "rejected",
    "Transient iterations": "iterations",
}


def probe_pattern():
    return [stimulus.idle(), stimulus.idle(),
            stimulus.write(9, 0b0000), stimulus.write(9, stimulus.ALL_ONES),
            # new word position with DQ high, where an early WSEL pulses VVSS of the old one
            stimulus.write(14, stimulus.ALL_ONES),
            stimulus.idle(22, 0b0101),
            stimulus.write(51, 0b0110), stimulus.write(30, 0b0000),
            stimulus.read(14),
            # bits 0 and 3 read 0 after 0, where an early RLAT pulses Q
            stimulus.read(30), stimulus.read(51), stimulus.read(30), stimulus.read(9),
            stimulus.idle()]


# Each plant is a copy of the control schematic with one edit that must match exactly once.
PLANTS = {
    "rlat": ("RLAT opened on WLEN alone, the RLATB gate's RDONE inputs tied to VDD",
             [("XMN_RLAT_DONE RLATB RDONE ", "XMN_RLAT_DONE RLATB VDD "),
              ("XMP_RLAT_DONE RLAT_PULL RDONE ", "XMP_RLAT_DONE RLAT_PULL VDD ")]),
    "wsel": ("DQ leading WSEL, the write window opened by CK in place of CLOCK_DELAYED",
             [("XWEN_N WRITE CLOCK_DELAYED ", "XWEN_N WRITE CK ")]),
}


class ProbeError(Exception):
    pass


def snapshot(folder):
    """The netlists, the configuration and the drawn layouts as they stood at the first run.

    Every run reads the snapshot, so that runs made while the schematics change still compare
    like with like. Delete it to probe the present design.
    """
    if not folder.is_dir():
        shutil.copytree(ROOT / "spice", folder)
    config = folder.parent / CONFIG.name
    if not config.is_file():
        shutil.copy(ROOT / CONFIG, config)
    layouts = folder.parent / "layout"
    layouts.mkdir(exist_ok=True)
    for cell in tomllib.loads(config.read_text()).get("cell", []):
        if "layout" in cell and not (layouts / Path(cell["layout"]).name).is_file():
            shutil.copy(ROOT / cell["layout"], layouts / Path(cell["layout"]).name)
    return folder


def planted_control(spice, plant, folder):
    reason, edits = PLANTS[plant]
    text = (spice / "kensel_ctrl.spice").read_text()
    for old, new in edits:
        if text.count(old) != 1:
            raise ProbeError(f"plant {plant}: {old.strip()!r} occurs {text.count(old)} times")
        text = text.replace(old, new)
    path = folder / "kensel_ctrl.spice"
    path.write_text(f"* Deliberate test fault, never part of the product: {reason}\n{text}")
    return path


def spec_limits(bench):
    """(min, max) of every row on a figure of the bench, from the configuration and its limits."""
    limits = {}
    for source in (LIMITS, CONFIG):
        for row in tomllib.loads((ROOT / source).read_text()).get("spec", []):
            prefix, _, figure = row["figure"].partition(".")
            if prefix != bench or row.get("stretch"):
                continue
            low, high = limits.get(figure, (None, None))
            if "min" in row:
                low = row["min"] if low is None else max(low, row["min"])
            if "max" in row:
                high = row["max"] if high is None else min(high, row["max"])
            limits[figure] = (low, high)
    return limits


def toml_value(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def write_config(path, bench, deck, spice, control):
    source = tomllib.loads((spice.parent / CONFIG.name).read_text())
    limits = tomllib.loads((ROOT / LIMITS).read_text())
    lines = [f'kind = "{limits["kind"]}"', f'kit = "{limits["kit"]}"', "",
             "[models]", f'no_liberty = {toml_value(limits["models"]["no_liberty"])}', ""]
    for corner in limits["corner"]:
        lines.append("[[corner]]")
        lines += [f"{key} = {toml_value(value)}" for key, value in corner.items()]
        lines.append("")
    schematic = source["library"]["schematic"].replace("spice/", f"{spice}/", 1)
    lines += ["[library]", f"cells = {toml_value(source['library']['cells'])}",
              f"schematic = {toml_value(schematic)}", ""]
    for cell in source.get("cell", []):
        if "layout" in cell:
            cell = {**cell, "layout": str(spice.parent / "layout" / Path(cell["layout"]).name)}
        lines.append("[[cell]]")
        lines += [f"{key} = {toml_value(value)}" for key, value in cell.items()]
        if cell["name"] == "kensel_ctrl" and control:
            lines.append(f"schematic = {toml_value(str(control))}")
        lines.append("")
    if control and not any(cell["name"] == "kensel_ctrl" for cell in source.get("cell", [])):
        lines += ["[[cell]]", 'name = "kensel_ctrl"', f"schematic = {toml_value(str(control))}", ""]
    lines += ["[[bench]]", f'name = "{bench}"', f"deck = {toml_value(str(deck))}", "minutes = 90", ""]
    path.write_text("\n".join(lines))


def control_lines(stops):
    """rusage after each stop (the clock edges in a profile) and at the end, then the CPU
    time of the ngspice process."""
    if not stops:
        return ["run", "rusage all"]
    lines = [f"stop when time > {stops[0]:.3f}n", "run", "rusage all"]
    for stop in stops[1:]:
        lines += ["delete all", f"stop when time > {stop:.3f}n", "resume", "rusage all"]
    return lines + ["delete all", "resume", "rusage all"]


def write_deck(path, bench, spice, stimulus_file, options, step, stop_ns, stops):
    lines = []
    for line in (ROOT / "benches" / f"{bench}.sp").read_text().splitlines():
        if line.startswith(".include spice/"):
            line = f".include {spice}/{line.removeprefix('.include spice/')}"
        elif line.startswith(".include tests/cases/"):
            line = f".include {stimulus_file}"
        elif line.startswith(".options"):
            while lines and lines[-1].startswith("*"):
                lines.pop()
            line = f".options {options}"
        elif line.startswith(".tran"):
            fields = line.split()
            stop = f"{stop_ns:.1f}n" if stop_ns else fields[2]
            line = f".tran {step or fields[1]} {stop}"
        elif line.strip() == "run":
            lines += control_lines(stops)
            lines.append(f"shell python3 {ROOT / 'tools' / 'macro_probe.py'} --cpu")
            continue
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")


def bench_settings(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    options = re.search(r"^\.options\s+(.*)$", text, re.M).group(1).strip()
    step = re.search(r"^\.tran\s+(\S+)", text, re.M).group(1)
    return options, step


def rusage_blocks(log):
    """The figures of each rusage in the log, in order."""
    blocks = []
    for line in log.splitlines():
        if line.startswith("Total elapsed time"):
            blocks.append({})
        key, _, value = line.partition(" = ")
        if blocks and key.strip() in RUSAGE:
            blocks[-1][RUSAGE[key.strip()]] = float(value.split()[0])
    if not blocks:
        raise ProbeError("the log holds no rusage")
    return blocks


def ngspice_cpu():
    """CPU seconds of the nearest ngspice process above this one."""
    pid = os.getppid()
    while pid > 1:
        fields = Path(f"/proc/{pid}/stat").read_text().rpartition(")")[2].split()
        if Path(f"/proc/{pid}/comm").read_text().strip() == "ngspice":
            print(f"ngspice_cpu_s = {(int(fields[11]) + int(fields[12])) / CLOCK_TICKS:.2f}")
            return
        pid = int(fields[1])
    raise ProbeError("no ngspice process above this one")


def figures(bench, folder, cycles):
    run_file = (folder / "run.sp").read_text()
    vdd = float(re.search(r"^\.param vdd=(\S+)", run_file, re.M).group(1))
    table = waves.read_table(folder / f"{bench}.txt")
    if bench == "macro":
        return post_macro.compute(table, cycles, vdd)
    return post_access.compute(table, cycles, vdd)


def profile(blocks, edges):
    """Time points, rejected points, iterations and transient CPU of each cycle."""
    keys = ("points", "rejected", "iterations", "transient_s", "load_s", "factor_s", "solve_s", "trunc_s")
    return [{key: after[key] - before[key] for key in keys}
            for before, after in zip(blocks[:len(edges) - 1], blocks[1:len(edges)])]


def run(args):
    name = args.name or "run"
    folder = RUNS / f"{args.bench}-{name}-{args.plant or 'good'}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spice = snapshot(Path(args.spice))
    control = planted_control(spice, args.plant, folder) if args.plant else None

    present_options, present_step = bench_settings(args.bench)
    options = args.options if args.options is not None else present_options
    step = args.step or present_step
    if args.bench == "macro":
        cycles = probe_pattern()
        stop_ns = stimulus.stop_ns(cycles, 0.5)
        lines = stimulus.sources(cycles, scramble=True)
    else:
        cycles = stimulus.access_pattern()
        stop_ns = None
        lines = stimulus.sources(cycles)
    stimulus_file = folder / f"{args.bench}.inc"
    stimulus_file.write_text("\n".join(["* Probe stimulus from benches/stimulus.py", *lines, ""]))
    edges = [stimulus.edge_ns(n) for n in range(len(cycles) + 1)] if args.profile else []
    deck = folder / f"{args.bench}.sp"
    write_deck(deck, args.bench, spice, stimulus_file, options, step, stop_ns, edges)
    config = folder / "probe.toml"
    write_config(config, args.bench, deck, spice, control)

    command = ["signoff", "sim", str(config), args.bench, "--corner", args.corner,
               "--out", str(folder / "out")]
    for setting in args.at:
        command += ["--at", setting]
    with open(folder / "signoff.log", "w") as log:
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    logs = sorted((ROOT / folder / "out" / "spec" / args.bench).glob("*/run.log"))
    if len(logs) != 1:
        raise ProbeError(f"{len(logs)} run logs in {folder}/out, not 1")
    log = logs[0].read_text()
    cpu = re.search(r"^ngspice_cpu_s = (\S+)", log, re.M)
    if not cpu:
        raise ProbeError(f"the run did not finish; see {logs[0]}")

    blocks = rusage_blocks(log)
    total = blocks[-1]
    periods = (stop_ns or stimulus.edge_ns(len(cycles))) / stimulus.PERIOD_NS
    result = {
        "bench": args.bench, "name": name, "plant": args.plant or "good", "corner": args.corner,
        "at": args.at, "options": options, "step": step, "periods": periods,
        "cpu_s": float(cpu.group(1)), **total,
        "figures": figures(args.bench, logs[0].parent, cycles),
    }
    if args.profile:
        result["cycles"] = profile(blocks, edges)
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    show(result)


def show(result):
    periods = result["periods"]
    for figure, value in result["figures"].items():
        print(f"{figure} = {value:.6g}")
    print(f"cpu_s = {result['cpu_s']:.1f}")
    print(f"transient_s_per_cycle = {result['transient_s'] / periods:.3f}")
    for key in ("points", "rejected", "iterations"):
        print(f"{key}_per_cycle = {result[key] / periods:.2f}")
    for cycle, stats in enumerate(result.get("cycles", [])):
        print(f"cycle {cycle}: " + " ".join(f"{key} = {value:.4g}" for key, value in stats.items()))


def flagged(figures, limits):
    """Figures beyond the limits of their rows."""
    over = []
    for figure, value in figures.items():
        low, high = limits.get(figure, (None, None))
        if (low is not None and value < low) or (high is not None and value > high):
            over.append(figure)
    return over


def change_pct(value, reference):
    if reference == 0:
        return 0.0 if value == 0 else float("inf")
    return 100 * (value - reference) / abs(reference)


def table(bench, reference):
    """Every setting of the bench against the reference, in Markdown.

    Cost is the Newton iterations against the reference's, because the CPU seconds of one
    run move by up to half with the load of a shared machine.
    """
    results = {}
    for path in sorted((ROOT / RUNS).glob(f"{bench}-*/result.json")):
        result = json.loads(path.read_text())
        results.setdefault(result["name"], {})[result["plant"]] = result
    if reference not in results or "good" not in results[reference]:
        raise ProbeError(f"no good run of {reference}")
    base = results[reference]["good"]
    limits = spec_limits(bench)
    names = list(base["figures"])
    plants = sorted({plant for runs in results.values() for plant in runs} - {"good"})
    header = ["setting", "options", "step", "CPU s/cycle", "points", "rejected", "iterations", "cost",
              *names, *(f"{plant} flagged" for plant in plants), "passes"]
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for name, runs in results.items():
        good = runs.get("good")
        if good is None:
            continue
        periods = good["periods"]
        row = [name, f"`{good['options']}`", good["step"], f"{good['transient_s'] / periods:.2f}",
               f"{good['points'] / periods:.1f}", f"{good['rejected'] / periods:.2f}",
               f"{good['iterations'] / periods:.0f}", f"{change_pct(good['iterations'], base['iterations']):+.0f}%"]
        moved = False
        for figure in names:
            value, change = good["figures"][figure], change_pct(good["figures"][figure], base["figures"][figure])
            moved |= abs(change) > CHANGE_LIMIT_PCT
            row.append(f"{value:.4g} ({change:+.2f}%)")
        caught = True
        for plant in plants:
            if plant not in runs:
                row.append("not run")
                caught = False
                continue
            over = flagged(runs[plant]["figures"], limits)
            row.append(", ".join(f"{figure} {runs[plant]['figures'][figure]:.4g}" for figure in over) or "no")
            caught &= bool(over)
        row.append("yes" if caught and not moved and not flagged(good["figures"], limits) else "no")
        print("| " + " | ".join(row) + " |")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bench", choices=["macro", "access"], default="macro")
    parser.add_argument("--name", help="the setting's name, for the run folder and the table")
    parser.add_argument("--options", help="the .options line (default: the bench's)")
    parser.add_argument("--step", help="the .tran step argument, which caps the step (default: the bench's)")
    parser.add_argument("--plant", choices=sorted(PLANTS))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", action="append", default=[], help="passed to signoff sim")
    parser.add_argument("--spice", default=str(SNAPSHOT), help="the netlists to run, copied from spice/ if missing")
    parser.add_argument("--profile", action="store_true", help="rusage at every clock edge")
    parser.add_argument("--table", metavar="REFERENCE", help="print every run of the bench against this one")
    parser.add_argument("--cpu", action="store_true", help=argparse.SUPPRESS)
    args = parser.parse_args()
    try:
        if args.cpu:
            ngspice_cpu()
        elif args.table:
            table(args.bench, args.table)
        else:
            os.chdir(ROOT)
            run(args)
    except (ProbeError, waves.WaveError) as error:
        print(f"macro_probe: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
