#!/usr/bin/env python3
"""The model bench: read path and energies from block runs, the model in Icarus, the whole macro."""

import os
import re
import subprocess
import sys
from pathlib import Path

import stimulus
import waves
from waves import WaveError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
NS = 1e-9
PJ = 1e-12

# model_pattern: cycle 0 idle, 1 write, 2 read, 3 write, 4 read, 5 idle, 6 clock stopped
WRITES = (1, 3)
READS = (2, 4)
IDLE = 5
STOPPED = 6
WINDOW_LEAD_NS = 1.5
REPLAY_TOLERANCE = 0.01
REPLAY_OHMS = 100

CONTROL_OUTPUTS = ["aq2", "aq3", "aq4", "aq5", "dq0", "dq1", "dq2", "dq3", "wsel0", "wsel1",
                   "wsel2", "wsel3", "wlen", "wwlen", "preb", "rden"]
# the array run simulates columns 0 to 7; 8 to 15 repeat them (see array.sp)
SIMULATED_COLUMNS = stimulus.MODEL_COLUMNS
ARRAY_OUTPUTS = ["rdone"] + [f"so{c}" for c in range(SIMULATED_COLUMNS)]
CONTROL_SUPPLIES = {"ctrl": ("i(vctrl)", 1), "readmux": ("i(vmux)", 1)}
ARRAY_SUPPLIES = {"rowdec": ("i(vrowdec)", 1), "columns": ("i(varray)", 2), "coldrv": ("i(vcoldrv)", 2),
                  "replica": ("i(vreplica)", 1)}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise WaveError(f"{name} is not set")
    return value


# replaying one run's waveforms as the next run's sources

def decimate(time, values, tolerance):
    """PWL points that follow values within tolerance (Ramer, Douglas and Peucker).

    Every point is a breakpoint of the replaying source, so few points keep the run short.
    """
    if len(time) != len(values) or len(time) < 2:
        raise WaveError("a replayed waveform needs two or more points")
    keep = {0, len(time) - 1}
    spans = [(0, len(time) - 1)]
    while spans:
        first, last = spans.pop()
        slope = (values[last] - values[first]) / (time[last] - time[first])
        worst, index = 0.0, None
        for i in range(first + 1, last):
            error = abs(values[i] - values[first] - slope * (time[i] - time[first]))
            if error > worst:
                worst, index = error, i
        if index is not None and worst > tolerance:
            keep.add(index)
            spans += [(first, index), (index, last)]
    return [(time[i], values[i]) for i in sorted(keep)]


def replay_sources(table, nodes, copies=None):
    """Each node's waveform as a PWL source through REPLAY_OHMS; copies maps more nodes to it."""
    lines = []
    for node in nodes:
        points = decimate(table.time, table[f"v({node})"], REPLAY_TOLERANCE)
        body = " ".join(f"{t:.5e} {v:.4f}" for t, v in points)
        lines.append(f"VREPLAY_{node} {node}_replay 0 pwl({body})")
        for target in [node, *(copies or {}).get(node, [])]:
            lines.append(f"RREPLAY_{target} {node}_replay {target} {REPLAY_OHMS}")
    return lines


# runs

ANALYSIS_MARK = "* chain run;"
LEAKAGE_SETTLE_NS = 10.0
LEAKAGE_STOP_NS = 20.0


def leakage_analysis(supplies, table):
    """Gear, since the trapezoidal rule leaves the supply currents ringing by uA around nA."""
    branches = " ".join(column for column, _ in supplies.values())
    names = " ".join(column.replace("i(", "").replace(")", "#branch") for column, _ in supplies.values())
    return [".options klu bypass=1 method=gear",
            f".tran 0.1n {LEAKAGE_STOP_NS}n 0 2n",
            ".control", f"save {names}", "run", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {table} {branches}", ".endc", ".end"]


def simulate(name, deck, extra, folder, header, netlist, analysis=None, title=None):
    """Writes folder/name.sp as deck with the kit, the cells and extra lines after its title.

    With analysis, those lines replace the deck's own from its chain-run mark on; title
    replaces the deck's own.
    """
    own_title, *body = (DECKS / deck).read_text().splitlines()
    title = title or own_title
    if analysis is not None:
        marks = [i for i, line in enumerate(body) if line.startswith(ANALYSIS_MARK)]
        if len(marks) != 1:
            raise WaveError(f"{deck} has no single line starting {ANALYSIS_MARK!r}")
        body = body[:marks[0]] + analysis
    lines = [title, f".include {header}", f".include {netlist}", *extra, *body]
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise WaveError(f"ngspice failed on {name}.sp (exit {result.returncode}), see {log}")
    for line in log.read_text().splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise WaveError(f"ngspice reported on {name}.sp: {line.strip()}")


def rising(table, node, level, start, stop):
    found = waves.crossings(table.time, table[f"v({node})"], level, start, stop, direction=1)
    if not found:
        raise WaveError(f"{node} does not rise between {start / NS:.2f} and {stop / NS:.2f} ns")
    return found[0]


def clock_edge(table, n, vdd):
    edge = stimulus.edge_ns(n) * NS
    return rising(table, "clk", vdd / 2, edge - NS, edge + NS)


def cycle_window(n):
    return ((stimulus.edge_ns(n) - WINDOW_LEAD_NS) * NS, (stimulus.edge_ns(n + 1) - WINDOW_LEAD_NS) * NS)


def leakage_power(table, supplies, vdd):
    """Per block: mean supply power once the leakage run has settled."""
    window = LEAKAGE_SETTLE_NS * NS, LEAKAGE_STOP_NS * NS
    return {block: copies * vdd * waves.average(table.time, table[column], *window)
            for block, (column, copies) in supplies.items()}


def block_energies(table, supplies, vdd, leakage):
    """Per block: leakage power and energy above it in a read, a write and an idle cycle."""
    period = stimulus.PERIOD_NS * NS
    result = {}
    for block, (column, copies) in supplies.items():
        current = table[column]

        def dynamic(n):
            energy = copies * vdd * waves.average(table.time, current, *cycle_window(n)) * period
            return energy - leakage[block] * period

        result[block] = {"leakage": leakage[block],
                         "read": sum(dynamic(n) for n in READS) / len(READS),
                         "write": sum(dynamic(n) for n in WRITES) / len(WRITES),
                         "idle": dynamic(IDLE)}
    return result


def quiet_sources():
    """RDONE and every sense output held low, for a control run without the array."""
    return ["VQUIET_rdone rdone 0 0"] + [f"VQUIET_so{c} so{c} 0 0" for c in range(stimulus.COLUMNS)]


def held_sources(table, nodes):
    """Each node held at its level at the end of the table, the clock stopped."""
    return [f"VHOLD_{node} {node} 0 {table[f'v({node})'][-1]:.4f}" for node in nodes]


def read_row(n):
    return stimulus.word_row(stimulus.model_pattern()[n].address)


def discharging_columns(n):
    """Columns whose cell on the read row holds 0, so its read device pulls RBL down."""
    row = stimulus.model_array()[read_row(n)]
    return [c for c in range(SIMULATED_COLUMNS) if not row[c]]


def array_timing(table, n, vdd):
    """WLEN to WL and WL to RDONE in read n; the data sense outputs must all rise first."""
    start, stop = stimulus.edge_ns(n) * NS, (stimulus.edge_ns(n) + stimulus.PERIOD_NS / 2) * NS
    wlen = rising(table, "wlen", vdd / 2, start, stop)
    word_line = rising(table, f"wl{read_row(n)}", vdd / 2, start, stop)
    done = rising(table, "rdone", vdd / 2, start, stop)
    sense = max(rising(table, f"so{c}", vdd / 2, start, stop) for c in discharging_columns(n))
    for c in sorted(set(range(SIMULATED_COLUMNS)) - set(discharging_columns(n))):
        if waves.maximum(table.time, table[f"v(so{c})"], start, stop) > vdd / 2:
            raise WaveError(f"read {n}: SO{c} rises, but its cell holds 1")
    return {"wlen": wlen, "wlen_to_wl": word_line - wlen, "wl_to_rdone": done - word_line,
            "sense_lead": done - sense}


def control_timing(table, n, vdd):
    """Clock to WLEN, RDONE to RLAT and RDONE to the last Q crossing in read n."""
    edge = clock_edge(table, n, vdd)
    stop = (stimulus.edge_ns(n + 1) - stimulus.SAMPLE_BEFORE_NS) * NS
    wlen = rising(table, "wlen", vdd / 2, edge, stop)
    done = rising(table, "rdone", vdd / 2, edge, stop)
    latch = rising(table, "rlat", vdd / 2, edge, stop)
    word = stimulus.MODEL_WORDS[stimulus.model_pattern()[n].address]
    settled = []
    for bit in range(stimulus.BITS):
        name = f"v(q{bit})"
        if (table.at(name, stop) > vdd / 2) != bool((word >> bit) & 1):
            raise WaveError(f"read {n}: Q{bit} does not show bit {bit} of {word:04b}")
        passes = waves.crossings(table.time, table[name], vdd / 2, edge, stop)
        if passes:
            settled.append(passes[-1])
    if not settled:
        raise WaveError(f"read {n}: no Q moved")
    return {"clock_to_wlen": wlen - edge, "rdone_to_rlat": latch - done,
            "rdone_to_q": max(settled) - done, "moved": len(settled)}


def chain(control, array, vdd):
    """The read path of the read in which every Q moves, and the earliest opening of the latch."""
    n = READS[-1]
    front = control_timing(control, n, vdd)
    if front["moved"] != stimulus.BITS:
        raise WaveError(f"read {n}: {front['moved']} of {stimulus.BITS} Q bits moved")
    middle = array_timing(array, n, vdd)
    for other in READS[:-1]:
        if array_timing(array, other, vdd)["sense_lead"] <= 0:
            raise WaveError(f"read {other}: RDONE rises before a data sense output")
    if middle["sense_lead"] <= 0:
        raise WaveError(f"read {n}: RDONE rises before a data sense output")
    to_rdone = front["clock_to_wlen"] + middle["wlen_to_wl"] + middle["wl_to_rdone"]
    return {"clock_to_wlen": front["clock_to_wlen"], "wlen_to_wl": middle["wlen_to_wl"],
            "wl_to_rdone": middle["wl_to_rdone"], "rdone_to_q": front["rdone_to_q"],
            "sense_lead": middle["sense_lead"], "access": to_rdone + front["rdone_to_q"],
            "output_hold": to_rdone + front["rdone_to_rlat"]}


# the model in Icarus

def run_model(folder, parameters):
    sources = [ROOT / "model" / "kensel_macro.sv", DECKS / "read_tb.sv"]
    command = ["iverilog", "-g2012", "-o", "model.vvp", "-s", "read_tb"]
    command += [f"-Pread_tb.{name}={value:.6f}" for name, value in parameters.items()]
    command += [str(path) for path in sources]
    for step in (command, ["vvp", "-n", "model.vvp"]):
        result = subprocess.run(step, cwd=folder, capture_output=True, text=True)
        (folder / "model.log").open("a").write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise WaveError(f"{step[0]} failed (exit {result.returncode}), see {folder / 'model.log'}")
    return parse_model(result.stdout)


def parse_model(text):
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, re.MULTILINE))
    report = re.search(r"^kensel_macro: reads=(\d+) writes=(\d+) idles=(\d+) "
                       r"dynamic_pj=([-+0-9.eE]+) leakage_pj=([-+0-9.eE]+)$", text, re.MULTILINE)
    for name in ("access_ns", "errors", "time_ns"):
        if name not in figures:
            raise WaveError(f"the model run printed no {name}")
    if report is None:
        raise WaveError("the model printed no energy report")
    if float(figures["errors"]) != 0:
        raise WaveError(f"the model read {figures['errors']} words wrong")
    energy = float(report.group(4)) + float(report.group(5))
    return {"access_ns": float(figures["access_ns"]),
            "power_uw": energy * PJ / (float(figures["time_ns"]) * NS) * 1e6}


# the whole macro

def macro_top(folder):
    """The top level without its .include lines, since the cells come from the netlist."""
    text = (ROOT / "spice" / "kensel_macro.spice").read_text().splitlines()
    path = folder / "kensel_macro.spice"
    path.write_text("\n".join(line for line in text if not line.lower().startswith(".include")) + "\n")
    return path


def transistor_access(folder, header, netlist, vdd):
    import post_access
    extra = [f".include {macro_top(folder)}", f".include {ROOT / 'tests/cases/model_access.inc'}",
             f".include {ROOT / 'benches/q_loads.inc'}"]
    simulate("macro", "macro.sp", extra, folder, header, netlist)
    table = waves.read_table(folder / "macro.txt")
    cycles = stimulus.access_reads()
    memory = dict(stimulus.ACCESS_WORDS)
    return max(post_access.access_times(table, cycles, vdd, memory)) / NS


def compute():
    folder = waves.run_folder()
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = waves.supply()
    stimuli = [f".include {ROOT / 'tests/cases/model.inc'}", f".include {ROOT / 'benches/q_loads.inc'}"]

    quiet = quiet_sources()
    simulate("control_first", "control.sp", stimuli + quiet, folder, header, netlist)
    first = waves.read_table(folder / "control.txt")
    (folder / "control.txt").rename(folder / "control_first.txt")

    array_stimuli = [f".include {ROOT / 'tests/cases/model_array.inc'}"]
    simulate("array", "array.sp", array_stimuli + replay_sources(first, CONTROL_OUTPUTS),
             folder, header, netlist)
    array = waves.read_table(folder / "array.txt")

    repeats = {f"so{c}": [f"so{c + SIMULATED_COLUMNS}"] for c in range(SIMULATED_COLUMNS)}
    simulate("control", "control.sp", stimuli + replay_sources(array, ARRAY_OUTPUTS, repeats),
             folder, header, netlist)
    control = waves.read_table(folder / "control.txt")

    # leakage with every input at its level of the stopped clock
    pins = ["clk", "ce", "we", *(f"a{i}" for i in range(6)), *(f"d{i}" for i in range(stimulus.BITS))]
    stopped = stimulus.model_pattern()[STOPPED]
    if stopped.clocked or stopped.enable or stopped.write or stopped.address or stopped.data:
        raise WaveError("the model pattern must end with every pin low and the clock stopped")
    simulate("control_leakage", "control.sp", ["VDD vdd 0 {vdd}", *(f"VHOLD_{pin} {pin} 0 0" for pin in pins),
                                               f".include {ROOT / 'benches/q_loads.inc'}", *quiet],
             folder, header, netlist, leakage_analysis(CONTROL_SUPPLIES, "control_leakage.txt"))
    leakage = leakage_power(waves.read_table(folder / "control_leakage.txt"), CONTROL_SUPPLIES, vdd)
    simulate("array_leakage", "array.sp", array_stimuli + held_sources(first, CONTROL_OUTPUTS),
             folder, header, netlist, leakage_analysis(ARRAY_SUPPLIES, "array_leakage.txt"))
    leakage.update(leakage_power(waves.read_table(folder / "array_leakage.txt"), ARRAY_SUPPLIES, vdd))

    path = chain(control, array, vdd)
    blocks = block_energies(control, CONTROL_SUPPLIES, vdd, leakage)
    blocks.update(block_energies(array, ARRAY_SUPPLIES, vdd, leakage))
    total = {kind: sum(block[kind] for block in blocks.values()) for kind in ("read", "write", "idle", "leakage")}

    model = run_model(folder, {"ACCESS_NS": path["access"] / NS, "OUTPUT_HOLD_NS": path["output_hold"] / NS,
                               "READ_PJ": total["read"] / PJ, "WRITE_PJ": total["write"] / PJ,
                               "IDLE_PJ": total["idle"] / PJ, "LEAKAGE_UW": total["leakage"] * 1e6})
    transistors = transistor_access(folder, header, netlist, vdd)

    figures = {
        "access_ns": model["access_ns"],
        "transistor_access_ns": transistors,
        "access_error_pct": abs(model["access_ns"] - transistors) / transistors * 100,
        "clock_to_wlen_ns": path["clock_to_wlen"] / NS,
        "wlen_to_wl_ns": path["wlen_to_wl"] / NS,
        "wl_to_rdone_ns": path["wl_to_rdone"] / NS,
        "rdone_to_q_ns": path["rdone_to_q"] / NS,
        "sense_lead_ns": path["sense_lead"] / NS,
        "output_hold_ns": path["output_hold"] / NS,
        "read_pj": total["read"] / PJ,
        "write_pj": total["write"] / PJ,
        "idle_pj": total["idle"] / PJ,
        "leakage_uw": total["leakage"] * 1e6,
        "power_uw": model["power_uw"],
    }
    for block, energy in blocks.items():
        figures[f"{block}_read_pj"] = energy["read"] / PJ
        figures[f"{block}_write_pj"] = energy["write"] / PJ
    return figures


if __name__ == "__main__":
    sys.path.insert(0, str(ROOT / "benches"))
    waves.main(compute)
