#!/usr/bin/env python3
"""Writes the datasheet plots in doc/ from the run folders of the access, snm and wm benches."""

import argparse
import io
import re
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import post_snm  # noqa: E402
import post_wm  # noqa: E402
import stimulus  # noqa: E402
import waves  # noqa: E402
from waves import WaveError  # noqa: E402

NS = 1e-9
WIDTH_IN = 8.0
DPI = 100

ACCESS_CORNER = "ss"
SNM_CORNER = "sf"
# signoff run names the folders ss_temp_-40_sample_N, signoff sim --at temp=-40 ss_temp_-40.0_sample_N
WM_CORNER = r"ss_temp_-40(?:\.0)?"

# the last write, a 0 over a cell that powers up at 1, and the read of that word after one
# that shows 1 in the bit, so that its cell discharges RBL and Q falls
WRITE_CYCLE = 5
READ_CYCLE = 9
WRITE_BIT = 0
READ_BIT = 0

SNM_CELLS = (
    ("xrow.xcell", "row half-selected, read"),
    ("xwrite0.xcell", "column half-selected, write 0"),
    ("xwrite1.xcell", "column half-selected, write 1"),
)
WM_LIMIT_MV = 250

COLOURS = ("#1f4e79", "#c0504d", "#4f8f3a", "#8064a2", "#d08a1e", "#333333")


class PlotError(Exception):
    pass


# run folders

def bench_folder(roots, bench):
    """spec/BENCH of the first root that holds it."""
    for root in roots:
        folder = root / "spec" / bench
        if folder.is_dir():
            return folder
    searched = ", ".join(str(root) for root in roots)
    raise PlotError(f"no spec/{bench} folder in {searched}: run the {bench} bench")


def run_folder(roots, bench, corner):
    folder = bench_folder(roots, bench) / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing: run the {bench} bench at {corner}")
    return folder


def sample_folders(roots, bench, corner, description):
    """Folders CORNER_sample_1 to CORNER_sample_N, where corner is a regular expression."""
    parent = bench_folder(roots, bench)
    pattern = re.compile(corner + r"_sample_(\d+)$")
    found = {}
    for folder in parent.iterdir():
        match = pattern.match(folder.name)
        if match and folder.is_dir():
            found[int(match.group(1))] = folder
    if not found:
        raise PlotError(f"{parent} holds no samples at {description}: run the {bench} bench with samples")
    missing = sorted(set(range(1, max(found) + 1)) - set(found))
    if missing:
        raise PlotError(f"{parent} lacks samples {missing} at {description}")
    return [found[n] for n in sorted(found)]


def conditions(folder):
    """Corner, supply and temperature from the deck's first line, and the supply from its parameter."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise PlotError(f"{deck} is missing")
    text = deck.read_text()
    header = re.match(r"\* run at (.+)", text)
    supply = re.search(r"^\.param vdd=([0-9.eE+-]+)", text, re.MULTILINE)
    if not header or not supply:
        raise PlotError(f"{deck} does not give its corner and supply")
    corner = ", ".join(header.group(1).split(", ")[:3])
    return corner, float(supply.group(1))


def table(folder, name, columns):
    path = folder / name
    result = waves.read_table(path)
    for column in columns:
        if column.lower() not in result.columns:
            raise PlotError(f"{path} has no column {column}")
    return result


def figure(height_in):
    return plt.figure(figsize=(WIDTH_IN, height_in), dpi=DPI)


def picture(fig):
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)
    # a palette of 96 colours keeps each picture to a few tens of kB
    return Image.open(buffer).convert("RGB").quantize(colors=96)


# read and write

def access_cycles():
    cycles = stimulus.access_pattern()
    written, read = cycles[WRITE_CYCLE], cycles[READ_CYCLE]
    if not (written.enable and written.write and read.enable and not read.write):
        raise PlotError(f"cycles {WRITE_CYCLE} and {READ_CYCLE} of the access pattern are not a write "
                        "and a read")
    return written, read


def access_plot(roots):
    folder = run_folder(roots, "access", ACCESS_CORNER)
    corner, vdd = conditions(folder)
    written, read = access_cycles()
    row = stimulus.word_row(written.address)
    column = stimulus.cell_column(written.address, WRITE_BIT)
    value = (written.data >> WRITE_BIT) & 1
    line = "wwl" if value else "wwlb"
    read_row = stimulus.word_row(read.address)
    read_column = stimulus.cell_column(read.address, READ_BIT)
    cell = f"v(xmacro.xcol{column}.xcell{row}_q)"
    output = f"v(q{READ_BIT})"

    write_traces = [
        ("v(clk)", "CLK"),
        (f"v(xmacro.wl{row})", f"WL{row}"),
        (f"v(xmacro.xcol{column}.vvss)", f"VVSS{column}" + ("" if value else ", low in a write 0")),
        (f"v(xmacro.{line}{column})", f"{line.upper()}{column}"),
        (cell, f"cell Q, row {row}"),
    ]
    read_traces = [
        (f"v(xmacro.wl{read_row})", f"WL{read_row}"),
        (f"v(xmacro.rbl{read_column})", f"RBL{read_column}"),
        (f"v(xmacro.so{read_column})", f"SO{read_column}"),
        ("v(xmacro.rdone)", "RDONE"),
        ("v(xmacro.rlat)", "RLAT"),
        (output, f"Q{READ_BIT}"),
    ]
    outputs = table(folder, "access.txt", ["v(clk)", output])
    nodes = table(folder, "access_nodes.txt", [name for name, _ in write_traces + read_traces
                                               if name.lower() not in outputs.columns])

    def trace(name):
        source = outputs if name in outputs.columns else nodes
        return [t / NS for t in source.time], source[name]

    def crossing(name, start_ns, direction):
        time, values = trace(name)
        found = waves.crossings(time, values, vdd / 2, start_ns, start_ns + 10.0, direction)
        if not found:
            raise PlotError(f"{name} does not cross VDD/2 within 10 ns of {start_ns:.1f} ns")
        return found[0]

    write_edge = crossing("v(clk)", stimulus.edge_ns(WRITE_CYCLE) - 1.0, 1)
    read_edge = crossing("v(clk)", stimulus.edge_ns(READ_CYCLE) - 1.0, 1)
    flip = crossing(cell, write_edge, 1 if value else -1)
    access = crossing(output, read_edge, 0)

    fig = figure(6.4)
    top, bottom = fig.subplots(2, 1)
    bottom.plot(*trace("v(clk)"), color="#bbbbbb", linewidth=0.8, linestyle=":", label="CLK")
    for axes, traces in ((top, write_traces), (bottom, read_traces)):
        for (name, label), colour in zip(traces, COLOURS):
            axes.plot(*trace(name), color=colour, linewidth=1.2, label=label)
        axes.set_ylabel("V")
        axes.set_ylim(-0.15, vdd + 0.2)
        axes.grid(True, color="#dddddd", linewidth=0.6)
        axes.legend(loc="center right", bbox_to_anchor=(0.99, 0.5), fontsize=8, framealpha=1.0, edgecolor="#cccccc")
    arrows = ((top, write_edge, flip, "cell Q"), (bottom, read_edge, access, f"Q{READ_BIT}"))
    for axes, edge, event, label in arrows:
        axes.annotate("", xy=(event, vdd / 2), xytext=(edge, vdd / 2),
                      arrowprops={"arrowstyle": "<->", "color": "#000000", "linewidth": 0.8})
        axes.text(event + 0.6, vdd / 2, f"{label} {event - edge:.2f} ns after CLK", fontsize=8, va="center",
                  bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})
    top.set_title(f"Write {value} of word {written.address}, bit {WRITE_BIT}: column {column}, row {row}",
                  fontsize=9, loc="left")
    bottom.set_title(f"Read of word {read.address}, bit {READ_BIT}: column {read_column}, row {read_row}",
                     fontsize=9, loc="left")
    top.set_xlim(stimulus.edge_ns(WRITE_CYCLE) - 1.5, stimulus.edge_ns(WRITE_CYCLE) + 15.0)
    bottom.set_xlim(stimulus.edge_ns(READ_CYCLE) - 1.5, stimulus.edge_ns(READ_CYCLE) + 15.0)
    bottom.set_xlabel("time (ns)")
    fig.suptitle(f"Write and read at {corner}, drawn blocks extracted, nominal devices (1 sample, no mismatch)",
                 fontsize=10)
    fig.tight_layout()
    return picture(fig)


# half-select butterflies

def snm_plot(roots):
    folders = sample_folders(roots, "snm", SNM_CORNER, SNM_CORNER)
    corner, vdd = conditions(folders[0])
    fig = figure(3.6)
    panels = fig.subplots(1, len(SNM_CELLS), sharey=True)
    cells = {cell: [] for cell, _ in SNM_CELLS}
    worst = []
    for folder in folders:
        forced_qb = table(folder, "snm_qb.txt", [f"v({cell}.q)" for cell in cells] + [post_snm.RISING_Q])
        forced_q = table(folder, "snm_q.txt", [f"v({cell}.qb)" for cell in cells] + [post_snm.DIPPING_QB])
        transient = table(folder, "snm_tran.txt", [post_snm.DIPPING_Q, post_snm.RISING_QB])
        figures = post_snm.margins(forced_qb, forced_q, transient, vdd)
        worst.append(min(figures.values()) * 1000)
        for (cell, _), axes in zip(SNM_CELLS, panels):
            cells[cell].append(figures[cell] * 1000)
            axes.plot(forced_qb[f"v({cell}.q)"], forced_qb.time, color=COLOURS[0], linewidth=0.6, alpha=0.35)
            axes.plot(forced_q.time, forced_q[f"v({cell}.qb)"], color=COLOURS[1], linewidth=0.6, alpha=0.35)
    for (cell, label), axes in zip(SNM_CELLS, panels):
        mean, sigma = statistics.mean(cells[cell]), statistics.stdev(cells[cell])
        axes.set_title(f"{label}\nSNM mean {mean:.0f} mV, sigma {sigma:.1f} mV,\n"
                       f"mean - 3 sigma {mean - 3 * sigma:.0f} mV", fontsize=8)
        axes.set_xlim(-0.03, vdd + 0.03)
        axes.set_ylim(-0.03, vdd + 0.03)
        axes.set_aspect("equal")
        axes.set_xlabel("Q (V)")
        axes.grid(True, color="#dddddd", linewidth=0.6)
    panels[0].set_ylabel("QB (V)")
    panels[0].plot([], [], color=COLOURS[0], label="Q against forced QB")
    panels[0].plot([], [], color=COLOURS[1], label="QB against forced Q")
    panels[0].legend(loc="upper right", fontsize=7, frameon=False)
    mean, sigma = statistics.mean(worst), statistics.stdev(worst)
    fig.suptitle(f"Half-select butterflies at {corner}, {len(folders)} mismatch samples\n"
                 f"worst of each sample, static and transient: mean - 3 sigma {mean - 3 * sigma:.0f} mV",
                 fontsize=10)
    fig.tight_layout()
    return picture(fig)


# write margin

def wm_plot(roots):
    folders = sample_folders(roots, "wm", WM_CORNER, "ss, -40 C")
    corner, vdd = conditions(folders[0])
    split = post_wm.WRITE_ONE_END_NS * NS
    fig = figure(4.8)
    axes = fig.subplots()
    margins = []
    for folder in folders:
        sweep = table(folder, "wm.txt", ["v(wl)", "v(xcell.q)"])
        time, word_line, q = sweep.time, sweep["v(wl)"], sweep["v(xcell.q)"]
        second = next(i for i, t in enumerate(time) if t >= split)
        peak = max(range(second), key=lambda i: word_line[i])
        axes.plot(word_line[:peak + 1], q[:peak + 1], color=COLOURS[0], linewidth=0.7, alpha=0.4)
        axes.plot(word_line[second:], q[second:], color=COLOURS[1], linewidth=0.7, alpha=0.4)
        margins.append((vdd - max(post_wm.flipping_word_line(sweep, vdd))) * 1000)
    mean, sigma = statistics.mean(margins), statistics.stdev(margins)
    limit = vdd - WM_LIMIT_MV / 1000
    axes.axvline(limit, color=COLOURS[5], linestyle="--", linewidth=0.8)
    axes.text(limit, vdd / 2, f" limit: flip below\n VDD - {WM_LIMIT_MV} mV", fontsize=8, va="center")
    axes.plot([], [], color=COLOURS[0], label="write 1 (WWL and VVSS high)")
    axes.plot([], [], color=COLOURS[1], label="write 0 (WWLB high)")
    axes.legend(loc="center left", fontsize=8, frameon=False)
    axes.set_xlim(0, vdd)
    axes.set_ylim(-0.05, vdd + 0.05)
    axes.set_xlabel("WL (V)")
    axes.set_ylabel("cell Q (V)")
    axes.grid(True, color="#dddddd", linewidth=0.6)
    axes.set_title(f"Write margin at {corner}, {len(folders)} mismatch samples\n"
                   f"mean {mean:.0f} mV, sigma {sigma:.1f} mV, mean - 3 sigma {mean - 3 * sigma:.0f} mV",
                   fontsize=9)
    fig.tight_layout()
    return picture(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("roots", nargs="*", type=Path, default=[ROOT / "build/signoff/kensel"],
                        help="folders that hold spec/BENCH/CORNER, searched in order "
                        "(default: that of signoff run)")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc", help="folder for the pictures")
    arguments = parser.parse_args()
    plots = {"read_write_ss.png": access_plot, "butterfly.png": snm_plot, "write_margin.png": wm_plot}
    try:
        pictures = {name: plot(arguments.roots) for name, plot in plots.items()}
    except (PlotError, WaveError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
    arguments.doc.mkdir(parents=True, exist_ok=True)
    for name, image in pictures.items():
        path = arguments.doc / name
        image.save(path, optimize=True)
        print(f"wrote {path}, {image.width} by {image.height} px, {path.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
