#!/usr/bin/env python3
"""Cycle patterns of the macro benches, their PWL sources and their expected outputs.

Running this file writes tests/cases/*.inc. The posts import it for the expected
read data and the sample times, so a deck and its post cannot drift apart.
"""

from dataclasses import dataclass
from pathlib import Path

PERIOD_NS = 20.0
EDGE_NS = 0.2
SETUP_NS = 1.0
HOLD_NS = 0.1
RAMP_NS = 20.0
FIRST_EDGE_NS = 40.0
SAMPLE_BEFORE_NS = 0.3
ROWS = 16
COLUMNS = 16
BITS = 4
WORDS = 64
ALL_ONES = (1 << BITS) - 1


@dataclass(frozen=True)
class Cycle:
    enable: int
    write: int
    address: int = 0
    data: int = 0
    clocked: int = 1


def idle(address=0, data=0, write=1):
    return Cycle(0, write, address, data)


def stopped():
    """A cycle with CLK held low."""
    return Cycle(0, 0, clocked=0)


def write(address, data):
    return Cycle(1, 1, address, data)


def read(address):
    return Cycle(1, 0, address, 0)


def word_row(address):
    return address >> 2


def word_position(address):
    return address & 3


def cell_column(address, bit):
    return 4 * bit + word_position(address)


def checkerboard_word(address):
    """Physical checkerboard: cell (r, c) holds (r + c) mod 2, so a word is all 0 or all 1."""
    return ALL_ONES if (word_row(address) + word_position(address)) % 2 else 0


def inverse_position(row):
    return (row + row // 4) % 4


# patterns

def macro_pattern():
    cycles = [idle(), idle()]

    # Checkerboard, then its inverse at one rotating word a row, then read-back. Each word
    # that takes the inverse is read just before, and the read-back reads the other 48 with
    # the checkerboard, so every word is read holding it once.
    for address in range(WORDS):
        cycles.append(write(address, checkerboard_word(address)))
    inverse_words = [4 * row + inverse_position(row) for row in range(ROWS)]
    for address in inverse_words:
        cycles.append(read(address))
        cycles.append(write(address, ALL_ONES ^ checkerboard_word(address)))
    for address in range(WORDS):
        cycles.append(read(address))

    # CE low with WE high must change nothing
    cycles += [idle(5, 0b1010), idle(22, 0b0101), idle(47, ALL_ONES), idle(60, 0)]
    cycles += [read(5), read(22), read(47), read(60)]

    # back-to-back writes of both orders to one word
    cycles += [write(9, ALL_ONES), write(9, 0), read(9), write(9, 0), write(9, ALL_ONES), read(9)]

    # write 1, then read another row of the same columns
    cycles += [write(14, ALL_ONES), read(30), read(14)]

    cycles += walking_pattern()
    cycles.append(idle())
    return cycles


# one bit against the other three, so swapped or shorted data bits show; the words reach
# every word position and every row group
WALKING_WORDS = (3, 17, 38, 52, 7, 25, 42, 63)
WALKING_VALUES = (0b0001, 0b0010, 0b0100, 0b1000, 0b1110, 0b1101, 0b1011, 0b0111)


def walking_pattern():
    cycles = [write(address, value) for address, value in zip(WALKING_WORDS, WALKING_VALUES)]
    # CE low straight after a write, WE high with the inverse word: read back below
    cycles.append(idle(WALKING_WORDS[-1], ALL_ONES ^ WALKING_VALUES[-1]))
    return cycles + [read(address) for address in WALKING_WORDS]


def core_pattern():
    return [idle(), *walking_pattern()]


def access_pattern():
    cycles = [idle(), idle()]
    cycles += [write(address, value) for address, value in ACCESS_WORDS.items()]
    cycles += access_reads()
    cycles.append(idle())
    return cycles


DROOP_ROW = 6
DROOP_POSITION = 1


def droop_pattern():
    address = 4 * DROOP_ROW + DROOP_POSITION
    return [idle(), idle(), write(address, ALL_ONES), read(address), idle()]


def droop_array():
    """Every cell of the droop columns holds 0 (QB high), but the one that is read."""
    array = [[1] * COLUMNS for _ in range(ROWS)]
    for bit in range(BITS):
        column = 4 * bit + DROOP_POSITION
        for row in range(ROWS):
            array[row][column] = 0
    return array


STANDBY_STOP = 10
STANDBY_SETTLE = 5
# the end window of the long stop starts 10 us after the clock's last fall
STANDBY_LONG_STOP = 505


def standby_pattern():
    """A read, the clock stopped, an idle cycle, the clock stopped again, then a read of
    another row and a long stop.

    The deck runs it twice, with the array preset to all 0 and to all 1. No stop follows a
    write, so every VVSS is back at 0, and a read leaves the read flag high through its stop.
    The long stop shows a cell that flips slowly after a read and then draws current.
    """
    cycles = [idle(), idle(), read(0)]
    cycles += [stopped()] * STANDBY_STOP
    cycles += [idle()]
    cycles += [stopped()] * STANDBY_STOP
    cycles += [read(WORDS - 1)]
    cycles += [stopped()] * STANDBY_LONG_STOP
    return cycles


def standby_stops(cycles):
    """(start, end) cycle indices of each run of stopped cycles, end excluded."""
    stops = []
    n = 0
    while n < len(cycles):
        if cycles[n].clocked:
            n += 1
            continue
        start = n
        while n < len(cycles) and not cycles[n].clocked:
            n += 1
        stops.append((start, n))
    return stops


def standby_windows(cycles):
    """(first, last) edge indices of the settled part of each clock stop, and of the end of
    each stop longer than STANDBY_STOP."""
    windows = []
    for start, end in standby_stops(cycles):
        windows.append((start + STANDBY_SETTLE, min(end, start + STANDBY_STOP)))
        if end - start > STANDBY_STOP:
            windows.append((end - STANDBY_STOP + STANDBY_SETTLE, end))
    return windows


def power_pattern():
    cycles = [idle(), idle()]
    for k in range(6):
        cycles.append(write(4 * (2 * k) + k % 4, 0))
        cycles.append(read(4 * (2 * k + 1) + (k + 1) % 4))
    cycles.append(idle())
    return cycles


POWER_FIRST_CYCLE = 4
POWER_CYCLES = 10


# decode race: reads that step the row group, the steps 3 to 4, 7 to 8, 15 to 0 and 0 to 5
# among them, a read after a write and a read after an idle cycle
DECODE_ROWS = (3, 4, 7, 8, 15, 0, 5)


def decode_pattern():
    cycles = [idle(), idle()]
    cycles += [read(4 * row + row % 4) for row in DECODE_ROWS]
    cycles += [write(4 * 3 + 3, ALL_ONES), read(4 * 4), idle(4 * 7 + 3), read(4 * 8), idle()]
    return cycles


# model chain: the two read rows hold opposite data, so every Q moves in the second read
MODEL_READS = (4 * 5 + 1, 4 * 9 + 2)
MODEL_COLUMNS = 8
MODEL_WORDS = {MODEL_READS[0]: 0b1010, MODEL_READS[1]: 0b0101}


def model_pattern():
    first, second = MODEL_READS
    cycles = [idle(), write(first, MODEL_WORDS[first]), read(first),
              write(second, MODEL_WORDS[second]), read(second), idle()]
    return cycles + [stopped()]


def model_array():
    """Each read row holds its word in all four word positions; the rest 0."""
    return words_array({4 * word_row(address) + position: word
                        for address, word in MODEL_WORDS.items() for position in range(4)})


# the model bench's own transistor read access: the words of the access pattern, preset
ACCESS_WORDS = {0: 0b0000, 21: 0b1111, 42: 0b0101, 63: 0b1010}


def access_reads():
    """Every bit rises and falls at least once."""
    return [read(0), read(21), read(42), read(63), read(0)]


def words_array(words):
    array = uniform_array(0)
    for address, word in words.items():
        for bit in range(BITS):
            array[word_row(address)][cell_column(address, bit)] = (word >> bit) & 1
    return array


# dead row: the array holds 0 everywhere, so a read that misses its row would show 0000
DEAD_ROW = 5
DEAD_ROW_READS = (4 * 10 + 1, 4 * DEAD_ROW + 2)
DEAD_WORD = ALL_ONES


def dead_row_pattern():
    """A good read of 0000, then a read of the dead row, whose Q must show DEAD_WORD."""
    return [read(address) for address in DEAD_ROW_READS]


# timing

def edge_ns(n):
    return FIRST_EDGE_NS + n * PERIOD_NS


def sample_ns(n):
    """Q is sampled just before rising edge n."""
    return edge_ns(n) - SAMPLE_BEFORE_NS


def stop_ns(cycles, settle_ns=0.0):
    return edge_ns(len(cycles)) + settle_ns


def expected_outputs(cycles, memory=None):
    """Expected Q before each rising edge: (edge index, word), from the first read on.

    Q shows the word of the last read and holds it through write and idle cycles.
    """
    memory = dict(memory or {})
    shown = None
    samples = []
    for n, cycle in enumerate(cycles):
        if cycle.enable and cycle.write:
            memory[cycle.address] = cycle.data
        elif cycle.enable:
            if cycle.address not in memory:
                raise ValueError(f"cycle {n} reads word {cycle.address} before it is written")
            shown = memory[cycle.address]
        if shown is not None:
            samples.append((n + 1, shown))
    return samples


# PWL sources

def pin_levels(cycles):
    """Level of each input pin in each cycle, in the order of the macro's ports."""
    levels = {"CE": [], "WE": []}
    levels.update({f"A{i}": [] for i in range(6)})
    levels.update({f"D{i}": [] for i in range(BITS)})
    for cycle in cycles:
        levels["CE"].append(cycle.enable)
        levels["WE"].append(cycle.write)
        for i in range(6):
            levels[f"A{i}"].append((cycle.address >> i) & 1)
        for i in range(BITS):
            levels[f"D{i}"].append((cycle.data >> i) & 1)
    return levels


def pwl_points(values, scramble):
    """Points (time in ns, level 0/1) of one input pin.

    Each value is valid from SETUP_NS before its edge to HOLD_NS after it. With
    scramble, the pin carries the inverted value outside that window.
    """
    points = [(0.0, 0)]
    level = 0
    for n, value in enumerate(values):
        start = edge_ns(n) - SETUP_NS - EDGE_NS
        if value != level:
            points += [(start, level), (start + EDGE_NS, value)]
            level = value
        if scramble:
            end = edge_ns(n) + HOLD_NS
            points += [(end, level), (end + EDGE_NS, 1 - level)]
            level = 1 - level
    return points


def clock_points(cycles):
    """CLK edges of every clocked cycle, and one more edge after the last cycle if it is clocked."""
    points = [(0.0, 0)]
    for n in range(len(cycles) + 1):
        if not (cycles[n] if n < len(cycles) else cycles[-1]).clocked:
            continue
        rise = edge_ns(n) - EDGE_NS / 2
        fall = rise + PERIOD_NS / 2
        points += [(rise, 0), (rise + EDGE_NS, 1), (fall, 1), (fall + EDGE_NS, 0)]
    return points


def pwl_source(name, node, points):
    body = " ".join(f"{t:.3f}n {'{vdd}' if v else '0'}" for t, v in points)
    return f"V{name} {node} 0 pwl({body})"


def sources(cycles, scramble=False, ramp=True):
    """Supply, CLK through 250 Ohm and the other inputs through 1 kOhm.

    A bench that presets the array with .ic must not ramp the supply, or the preset
    cells start above a supply of 0 V and lose their state.
    """
    if ramp:
        lines = [f"VDD vdd 0 pwl(0 0 {RAMP_NS:.1f}n {{vdd}})"]
    else:
        lines = ["VDD vdd 0 {vdd}"]
    lines.append(pwl_source("CLK", "clk_src", clock_points(cycles)))
    lines.append("RCLK clk_src clk 250")
    for pin, values in pin_levels(cycles).items():
        name = pin.lower()
        lines.append(pwl_source(pin, f"{name}_src", pwl_points(values, scramble)))
        lines.append(f"R{pin} {name}_src {name} 1k")
    return lines


def cell_conditions(levels, prefix="xmacro.", columns=COLUMNS):
    """Initial state of every cell, as .ic lines; levels(row, column) gives the (Q, QB) text.

    The names are those of the extracted column, whose inner nets are XCELLn_Q and XCELLn_QB.
    """
    lines = []
    for row in range(ROWS):
        for column in range(columns):
            cell = f"{prefix}xcol{column}.xcell{row}"
            q, qb = levels(row, column)
            lines.append(f".ic v({cell}_q)={q} v({cell}_qb)={qb}")
    return lines


def array_conditions(array, prefix="xmacro.", columns=COLUMNS):
    """Every cell as array[row][column], its stored Q."""
    return cell_conditions(lambda row, column: ("{vdd}", "0") if array[row][column] else ("0", "{vdd}"),
                           prefix, columns)


def uniform_array(value):
    return [[value] * COLUMNS for _ in range(ROWS)]


def state_conditions():
    """Every cell holds the deck's parameter state (0 or 1)."""
    return cell_conditions(lambda row, column: ("{state*vdd}", "{(1-state)*vdd}"))


# files

def stimulus_files():
    header = "* Generated by benches/stimulus.py; edit that script, not this file."
    files = {
        "macro": sources(macro_pattern(), scramble=True),
        "access": sources(access_pattern()),
        "droop": sources(droop_pattern(), ramp=False) + array_conditions(droop_array()),
        "standby": sources(standby_pattern(), ramp=False) + state_conditions(),
        "power": sources(power_pattern(), ramp=False) + array_conditions(uniform_array(0)),
        "model": sources(model_pattern(), ramp=False),
        "decode": sources(decode_pattern(), ramp=False),
        "model_array": ["VDD vdd 0 {vdd}"] + array_conditions(model_array(), "", MODEL_COLUMNS),
        "core": sources(core_pattern()),
        "dead_row": sources(dead_row_pattern(), ramp=False) + array_conditions(uniform_array(0)),
        "model_access": (sources(access_reads(), ramp=False)
                         + array_conditions(words_array(ACCESS_WORDS))),
    }
    return {name: "\n".join([header, *lines, ""]) for name, lines in files.items()}


def main():
    folder = Path(__file__).resolve().parent.parent / "tests" / "cases"
    folder.mkdir(exist_ok=True)
    for name, text in stimulus_files().items():
        (folder / f"{name}.inc").write_text(text)


if __name__ == "__main__":
    main()
