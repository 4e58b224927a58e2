"""Known-answer tests of the bench posts, on synthetic waveforms."""

import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import dead_row  # noqa: E402
import decode  # noqa: E402
import post_access  # noqa: E402
import post_coldrv  # noqa: E402
import post_core  # noqa: E402
import post_droop  # noqa: E402
import post_macro  # noqa: E402
import post_power  # noqa: E402
import post_snm  # noqa: E402
import post_standby  # noqa: E402
import post_wm  # noqa: E402
import stimulus  # noqa: E402
import waves  # noqa: E402
from stimulus import idle, read, write  # noqa: E402
from waves import WaveError, Waves  # noqa: E402

NS = 1e-9
VDD = 1.8


def steps(points, stop):
    """Piecewise-linear waveform from (time in ns, level) corners, 0.1 ns edges, as (times, values)."""
    times, values = [0.0], [points[0][1]]
    for t, level in points[1:]:
        times += [t * NS, (t + 0.1) * NS]
        values += [values[-1], level]
    times.append(stop * NS)
    values.append(values[-1])
    return times, values


def table(stop, signals):
    """A Waves table on a common 0.05 ns grid from {name: [(ns, level), ...]}."""
    grid = [k * 0.05 * NS for k in range(int(stop / 0.05) + 1)]
    names, columns = ["time"], [grid]
    for name, points in signals.items():
        times, values = steps(points, stop)
        names.append(name)
        columns.append([waves.value_at(times, values, t) for t in grid])
    return Waves(names, columns)


def clock(count):
    points = [(0.0, 0.0)]
    for n in range(count + 1):
        points += [(stimulus.edge_ns(n) - 0.05, VDD), (stimulus.edge_ns(n) + 9.95, 0.0)]
    return points


def word_lines(cycles, glitch=None):
    """The selected WL high from 2 to 10 ns into each read or write; glitch = (cycle, row,
    volts) adds a 0.5 ns pulse 1 ns into that cycle."""
    signals = {f"v(xmacro.wl{row})": [(0.0, 0.0)] for row in range(16)}
    for n, cycle in enumerate(cycles):
        edge = stimulus.edge_ns(n)
        if cycle.enable:
            signals[f"v(xmacro.wl{stimulus.word_row(cycle.address)})"] += [(edge + 2.0, VDD), (edge + 10.0, 0.0)]
        if glitch is not None and glitch[0] == n:
            signals[f"v(xmacro.wl{glitch[1]})"] += [(edge + 1.0, glitch[2]), (edge + 1.5, 0.0)]
    return signals


def write_file(folder, name, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{v:.6e}" for v in row) for row in rows]
    (Path(folder) / name).write_text("\n".join(lines) + "\n")


class WavesTest(unittest.TestCase):
    def test_reads_a_table(self):
        with tempfile.TemporaryDirectory() as folder:
            write_file(folder, "t.txt", ["time", "v(a)"], [(0, 0), (1e-9, 1), (2e-9, 2)])
            result = waves.read_table(Path(folder) / "t.txt")
            self.assertEqual(result["v(a)"], [0, 1, 2])
            self.assertAlmostEqual(result.at("v(a)", 1.5e-9), 1.5)

    def test_missing_and_garbled_tables_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(WaveError):
                waves.read_table(Path(folder) / "absent.txt")
            (Path(folder) / "bad.txt").write_text("time v(a)\n0 0\n1e-9 x\n2e-9 2\n")
            with self.assertRaises(WaveError):
                waves.read_table(Path(folder) / "bad.txt")
            (Path(folder) / "short.txt").write_text("time v(a)\n0 0\n1e-9\n2e-9 2\n")
            with self.assertRaises(WaveError):
                waves.read_table(Path(folder) / "short.txt")
            write_file(folder, "t.txt", ["time", "v(a)"], [(0, 0), (1e-9, 1), (2e-9, 2)])
            with self.assertRaises(WaveError):
                waves.read_table(Path(folder) / "t.txt")["v(b)"]

    def test_crossings_keep_direction(self):
        times = [k * 0.1 for k in range(101)]
        values = [math.sin(2 * math.pi * t / 5) for t in times]
        rising = waves.crossings(times, values, 0.5, direction=1)
        falling = waves.crossings(times, values, 0.5, direction=-1)
        self.assertAlmostEqual(rising[0], 5 / 12, places=2)
        self.assertAlmostEqual(falling[0], 25 / 12, places=2)
        self.assertEqual(len(rising), 2)

    def test_average_of_a_known_signal(self):
        times = [0.0, 1.0, 2.0, 3.0, 4.0]
        values = [0.0, 2.0, 2.0, 2.0, 0.0]
        self.assertAlmostEqual(waves.average(times, values, 1.0, 3.0), 2.0)
        self.assertAlmostEqual(waves.average(times, values, 0.0, 4.0), 1.5)


class MacroTest(unittest.TestCase):
    cycles = [idle(), write(0, 0b0101), write(5, 0b1111), read(0), read(5), idle(), read(0)]

    def outputs(self, flipped=None, pulse=None):
        """Q settles 3 ns after each edge; pulse = (cycle, bit) adds a 0.4 ns pulse at 2 ns."""
        signals = {}
        shown = dict(stimulus.expected_outputs(self.cycles))
        for bit in range(4):
            points = [(0.0, 0.0)]
            for edge, word in sorted(shown.items()):
                level = VDD * ((word >> bit) & 1)
                if flipped == (edge, bit):
                    level = VDD - level
                start = stimulus.edge_ns(edge - 1)
                if pulse == (edge - 1, bit):
                    points += [(start + 2.0, VDD - points[-1][1]), (start + 2.4, points[-1][1])]
                points.append((start + 3.0, level))
            signals[f"v(q{bit})"] = points
        return signals

    def write_lines(self, leads_ns, idle_pulses=()):
        """VVSS settles 0.9 ns after each write's edge and returns to 0 1.5 ns after the write
        line falls; the line rises lead after 1.0 ns. Each (cycle, column, volts) of idle_pulses
        puts a 0.5 ns pulse on that column's VVSS, 0.5 ns into the cycle."""
        signals = {}
        writes = [(n, c) for n, c in enumerate(self.cycles) if c.enable and c.write]
        for column in range(16):
            vvss, wwl, wwlb = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
            for (n, cycle), lead in zip(writes, leads_ns):
                edge = stimulus.edge_ns(n)
                bit = column // 4
                if stimulus.word_position(cycle.address) != column % 4:
                    continue
                one = (cycle.data >> bit) & 1
                vvss += [(edge + 0.9, VDD * one), (edge + 11.5, 0.0)]
                line = wwl if one else wwlb
                line += [(edge + 1.0 + lead, VDD), (edge + 10.0, 0.0)]
            for cycle_index, pulsed, volts in idle_pulses:
                if pulsed == column:
                    edge = stimulus.edge_ns(cycle_index)
                    vvss += [(edge + 0.5, volts), (edge + 1.0, 0.0)]
            vvss.sort()
            signals[f"v(xmacro.xcol{column}.vvss)"] = vvss
            signals[f"v(xmacro.wwl{column})"] = wwl
            signals[f"v(xmacro.wwlb{column})"] = wwlb
        return signals

    def run_post(self, flipped=None, leads=(1.0, 1.0), pulse=None, idle_pulses=(), glitch=None):
        stop = stimulus.stop_ns(self.cycles, 0.5)
        signals = {"v(clk)": clock(len(self.cycles)), **self.outputs(flipped, pulse),
                   **self.write_lines(leads, idle_pulses), **word_lines(self.cycles, glitch)}
        return post_macro.compute(table(stop, signals), self.cycles, VDD)

    def test_clean_pattern_has_no_error(self):
        self.assertEqual(self.run_post()["errors"], 0)

    def test_each_wrong_bit_counts(self):
        self.assertEqual(self.run_post(flipped=(5, 2))["errors"], 1)
        self.assertEqual(self.run_post(flipped=(6, 0))["errors"], 1)

    def test_lead_is_the_least_in_either_order(self):
        self.assertAlmostEqual(self.run_post(leads=(0.8, 1.6))["vvss_lead_ns"], 0.8, delta=0.06)
        self.assertAlmostEqual(self.run_post(leads=(1.6, 0.8))["vvss_lead_ns"], 0.8, delta=0.06)

    def test_late_vvss_gives_a_negative_lead(self):
        self.assertLess(self.run_post(leads=(-0.5, 1.0))["vvss_lead_ns"], -0.3)

    def test_vvss_moving_while_the_line_is_high_gives_a_negative_lead(self):
        cycles = self.cycles
        stop = stimulus.stop_ns(cycles, 0.5)
        signals = {"v(clk)": clock(len(cycles)), **self.outputs(), **self.write_lines((1.0, 1.0)),
                   **word_lines(cycles)}
        edge = stimulus.edge_ns(2)
        signals["v(xmacro.xcol0.vvss)"] = [(0.0, 0.0), (edge + 0.9, VDD), (edge + 5.0, 0.0)]
        self.assertLess(post_macro.compute(table(stop, signals), cycles, VDD)["vvss_lead_ns"], -1.0)

    def test_clean_pattern_has_no_idle_vvss_or_q_pulse(self):
        figures = self.run_post()
        self.assertLess(figures["vvss_idle_mv"], 1.0)
        self.assertEqual(figures["q_pulses"], 0)

    def test_idle_vvss_is_the_highest_pulse_in_either_order(self):
        # cycle 3 reads; cycle 2 writes word 5, columns 1, 5, 9 and 13, so not column 0
        low, high = (3, 1, 0.4), (2, 0, 0.9)
        self.assertAlmostEqual(self.run_post(idle_pulses=(low, high))["vvss_idle_mv"], 900, delta=1)
        self.assertAlmostEqual(self.run_post(idle_pulses=(high[:2] + (0.4,), low[:2] + (0.9,)))["vvss_idle_mv"],
                               900, delta=1)

    def test_a_planted_q_pulse_is_counted(self):
        # cycle 6 reads word 0 (0101) after word 5 (1111), so bit 0 must not move; cycle 5 is idle
        self.assertEqual(self.run_post(pulse=(6, 0))["q_pulses"], 2)
        self.assertEqual(self.run_post(pulse=(5, 3))["q_pulses"], 2)

    def test_clean_word_lines_have_no_glitch(self):
        self.assertLess(self.run_post()["wl_glitch_mv"], 1.0)

    def test_a_planted_word_line_glitch_is_the_peak(self):
        # cycle 3 reads word 0 in row 0; row 1 is word 5's, selected in cycles 2 and 4
        self.assertAlmostEqual(self.run_post(glitch=(3, 1, 0.3))["wl_glitch_mv"], 300, delta=1)
        self.assertAlmostEqual(self.run_post(glitch=(5, 0, 0.2))["wl_glitch_mv"], 200, delta=1)

    def test_the_selected_word_line_is_no_glitch(self):
        self.assertLess(self.run_post(glitch=(3, 0, 0.3))["wl_glitch_mv"], 1.0)

    def test_missing_clock_edges_fail(self):
        stop = stimulus.stop_ns(self.cycles, 0.5)
        signals = {"v(clk)": clock(2), **self.outputs(), **self.write_lines((1.0, 1.0)),
                   **word_lines(self.cycles)}
        with self.assertRaises(WaveError):
            post_macro.compute(table(stop, signals), self.cycles, VDD)

    def test_missing_word_lines_fail(self):
        stop = stimulus.stop_ns(self.cycles, 0.5)
        signals = {"v(clk)": clock(len(self.cycles)), **self.outputs(), **self.write_lines((1.0, 1.0))}
        with self.assertRaises(WaveError):
            post_macro.compute(table(stop, signals), self.cycles, VDD)


class AccessTest(unittest.TestCase):
    cycles = [idle(), write(0, 0), write(1, 0b1111), read(0), read(1), read(0), idle()]

    def outputs(self, delays_ns, ramp_ns=0.0):
        """Q of each read starts to move ramp_ns before it settles, delay after the edge."""
        signals = {f"v(q{bit})": [(0.0, 0.0)] for bit in range(4)}
        reads = [n for n, c in enumerate(self.cycles) if c.enable and not c.write]
        for n, delay in zip(reads, delays_ns):
            word = {0: 0, 1: 0b1111}[self.cycles[n].address]
            for bit in range(4):
                level = VDD * ((word >> bit) & 1)
                points = signals[f"v(q{bit})"]
                settle = stimulus.edge_ns(n) + delay - 0.05
                if ramp_ns and level != points[-1][1]:
                    points.append((settle - ramp_ns, (points[-1][1] + level) / 2))
                points.append((settle, level))
        return signals

    def figures(self, delays_ns, ramp_ns=0.0, glitch=None):
        stop = stimulus.stop_ns(self.cycles, 0.5)
        signals = {"v(clk)": clock(len(self.cycles)), **self.outputs(delays_ns, ramp_ns),
                   **word_lines(self.cycles, glitch)}
        return post_access.compute(table(stop, signals), self.cycles, VDD)

    def run_post(self, delays_ns):
        return self.figures(delays_ns)["t_access_ns"]

    def test_slowest_read_in_either_order(self):
        self.assertAlmostEqual(self.run_post((2.0, 3.0, 2.0)), 3.0, delta=0.06)
        self.assertAlmostEqual(self.run_post((2.0, 2.0, 3.0)), 3.0, delta=0.06)

    def test_wrong_data_fails(self):
        stop = stimulus.stop_ns(self.cycles, 0.5)
        signals = {"v(clk)": clock(len(self.cycles)), **self.outputs((2.0, 2.0, 2.0)),
                   **word_lines(self.cycles)}
        signals["v(q2)"] = [(0.0, 0.0)]
        with self.assertRaises(WaveError):
            post_access.compute(table(stop, signals), self.cycles, VDD)

    def test_hold_is_the_earliest_move_in_either_order(self):
        # a step to mid-supply starts 1.05 ns after the edge and leaves the band 0.02 ns later
        self.assertAlmostEqual(self.figures((3.0, 2.5, 3.0), ramp_ns=1.0)["t_hold_ns"], 1.47, delta=0.02)
        self.assertAlmostEqual(self.figures((3.0, 3.0, 2.5), ramp_ns=1.0)["t_hold_ns"], 1.47, delta=0.02)

    def test_a_read_that_moves_no_bit_has_no_hold(self):
        # the first read shows 0000 over the reset level 0000; the later reads set the figure
        self.assertAlmostEqual(self.figures((1.0, 3.0, 3.0))["t_hold_ns"], 2.96, delta=0.02)

    def test_a_planted_glitch_in_the_access_reads(self):
        self.assertLess(self.figures((2.0, 2.0, 2.0))["wl_glitch_mv"], 1.0)
        self.assertAlmostEqual(self.figures((2.0, 2.0, 2.0), glitch=(4, 3, 0.25))["wl_glitch_mv"], 250, delta=1)


class DecodeTest(unittest.TestCase):
    cycles = [idle(), read(15), read(16), idle()]

    def figures(self, falls_ns, settles_ns):
        """In read k, the new decode settles settles_ns[k] and PLENB falls falls_ns[k] after the edge."""
        signals = {"v(clk)": clock(len(self.cycles)), "v(wlen)": [(0.0, 0.0)], "v(rden)": [(0.0, 0.0)]}
        for group in range(4):
            signals[f"v(xrowdec.pl{group})"] = [(0.0, 0.0)]
            signals[f"v(xrowdec.phsupply{group})"] = [(0.0, 0.0)]
            signals[f"v(xrowdec.plenb{group})"] = [(0.0, VDD)]
        reads = [n for n, c in enumerate(self.cycles) if c.enable]
        for n, fall, settle in zip(reads, falls_ns, settles_ns):
            edge = stimulus.edge_ns(n)
            row = stimulus.word_row(self.cycles[n].address)
            for group in range(4):
                signals[f"v(xrowdec.pl{group})"].append((edge + settle, VDD * (row % 4 == group)))
                signals[f"v(xrowdec.phsupply{group})"].append((edge + settle, VDD * (row // 4 == group)))
            enable = signals[f"v(xrowdec.plenb{row % 4})"]
            enable += [(edge + fall, 0.0), (edge + 10.0, VDD)]
        stop = stimulus.stop_ns(self.cycles, 0.5)
        return decode.decode_leads(table(stop, signals), self.cycles, VDD)

    def test_lead_of_each_read_in_either_order(self):
        # PLENB passes 90% 0.01 ns into its fall; a line is in its band 0.09 ns into its step
        self.assertEqual([round(x / NS, 2) for x in self.figures((1.5, 1.5), (1.0, 0.8))], [0.42, 0.62])
        self.assertEqual([round(x / NS, 2) for x in self.figures((1.5, 1.5), (0.8, 1.0))], [0.62, 0.42])

    def test_a_late_decode_gives_a_negative_lead(self):
        self.assertLess(min(self.figures((1.0, 1.0), (0.5, 1.5))), -0.4 * NS)

    def test_a_read_with_no_row_enable_fails(self):
        with self.assertRaises(WaveError):
            self.figures((1.0, 30.0), (0.5, 0.5))

    def test_the_bench_fails_without_its_kit(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
            environment.update(SIGNOFF_DIR=folder, SIGNOFF_VDD="1.8")
            result = subprocess.run([sys.executable, str(ROOT / "benches" / "decode.py")],
                                    env=environment, capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn(" = ", result.stdout)


class DeadRowTest(unittest.TestCase):
    cycles = stimulus.dead_row_pattern()

    def judge(self, dead_points=None, first=0.0):
        """Q shows 0000 from the start and, in the dead row's read, rises 0.5 ns after the
        falling clock edge; dead_points replaces one bit's points there."""
        fall = stimulus.edge_ns(1) + 10.0
        signals = {"v(clk)": clock(len(self.cycles))}
        for bit in range(4):
            signals[f"v(q{bit})"] = [(0.0, first), (fall + 0.45, VDD)]
        if dead_points is not None:
            signals["v(q2)"] = dead_points
        errors, backup = dead_row.judge(table(stimulus.stop_ns(self.cycles, 0.5), signals), self.cycles, VDD)
        return errors, round(backup / NS, 2)

    def test_the_fixed_word_on_time(self):
        self.assertEqual(self.judge(), (0, 0.5))

    def test_a_bit_that_stays_at_the_old_word_counts_twice(self):
        # wrong before the next edge, and no crossing
        self.assertEqual(self.judge([(0.0, 0.0)])[0], 2)

    def test_a_bit_that_crosses_three_times_counts(self):
        fall = stimulus.edge_ns(1) + 10.0
        self.assertEqual(self.judge([(0.0, 0.0), (fall + 0.3, VDD), (fall + 0.8, 0.0), (fall + 1.2, VDD)])[0], 2)

    def test_a_dead_read_that_moves_no_bit_fails(self):
        with self.assertRaises(WaveError):
            self.judge(first=VDD)

    def test_the_copy_holds_the_dead_row_low(self):
        with tempfile.TemporaryDirectory() as folder:
            text = dead_row.dead_macro(Path(folder)).read_text()
        dead = f"WL{stimulus.DEAD_ROW}"
        self.assertTrue(text.startswith("* Deliberate test fault"))
        decoder = [line for line in text.splitlines() if line.startswith("XROWDEC ")]
        self.assertEqual(len(decoder), 1)
        self.assertIn(f"{dead}_OPEN", decoder[0].split())
        self.assertNotIn(dead, decoder[0].split())
        self.assertIn(f"VDEAD {dead} VSS 0", text)
        self.assertNotIn(".include", text.lower())

    def test_the_model_shows_the_word_of_the_run(self):
        model = (ROOT / "model" / "kensel_macro.sv").read_text()
        self.assertIn(f"parameter logic [3:0] DEAD_WORD = 4'b{stimulus.DEAD_WORD:04b},", model)


class CoreTest(unittest.TestCase):
    cycles = stimulus.core_pattern()

    def figures(self, wrong_bit=None):
        """Each read's word on Q 2.5 ns after its edge; wrong_bit flips one bit of the last read."""
        signals = {"v(clk)": clock(len(self.cycles))}
        memory = {}
        for bit in range(4):
            signals[f"v(q{bit})"] = [(0.0, 0.0)]
        for n, cycle in enumerate(self.cycles):
            if cycle.enable and cycle.write:
                memory[cycle.address] = cycle.data
            elif cycle.enable:
                word = memory[cycle.address]
                if wrong_bit is not None and n == len(self.cycles) - 1:
                    word ^= 1 << wrong_bit
                for bit in range(4):
                    signals[f"v(q{bit})"].append((stimulus.edge_ns(n) + 2.45, VDD * ((word >> bit) & 1)))
        return post_core.compute(table(stimulus.stop_ns(self.cycles, 0.5), signals), VDD)

    def test_pattern_reaches_every_bit_position_and_group(self):
        writes = [c for c in self.cycles if c.enable and c.write]
        self.assertEqual({stimulus.word_position(c.address) for c in writes}, {0, 1, 2, 3})
        self.assertEqual({stimulus.word_row(c.address) // 4 for c in writes}, {0, 1, 2, 3})
        for bit in range(4):
            self.assertEqual({(c.data >> bit) & 1 for c in writes}, {0, 1})

    def test_clean_reads(self):
        figures = self.figures()
        self.assertEqual(figures["errors"], 0)
        self.assertAlmostEqual(figures["t_access_ns"], 2.5, delta=0.06)

    def test_a_wrong_bit_counts_and_drops_the_access(self):
        self.assertEqual(self.figures(wrong_bit=2), {"errors": 1})


class ColdrvTest(unittest.TestCase):
    def table(self, leads_ns):
        """Each write of post_coldrv.WRITES: VVSS settles 0.9 ns into the cycle and returns
        after the write line, which rises lead after 1.0 ns and falls at 10 ns."""
        vvss, wwl, wwlb = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
        for (start, one), lead in zip(post_coldrv.WRITES, leads_ns):
            vvss += [(start + 0.9, VDD * one), (start + 11.5, 0.0)]
            line = wwl if one else wwlb
            line += [(start + 1.0 + lead, VDD), (start + 10.0, 0.0)]
        stop = post_coldrv.WRITES[-1][0] + 20.0
        return table(stop, {post_coldrv.VVSS: vvss, "v(wwl)": wwl, "v(wwlb)": wwlb})

    def leads(self, leads_ns):
        waves_table = self.table(leads_ns)
        return [post_coldrv.lead(waves_table, start * NS, one, VDD) / NS for start, one in post_coldrv.WRITES]

    def test_lead_of_each_write_in_either_order(self):
        # VVSS enters its band 0.09 ns into its step and a line passes 10% 0.01 ns into its
        # rise; in the write 0, VVSS stays low and counts as settled from the cycle's start
        self.assertEqual([round(x, 2) for x in self.leads((0.5, 1.0, 1.5))], [0.52, 2.01, 1.52])
        self.assertEqual([round(x, 2) for x in self.leads((1.5, 0.5, 1.0))], [1.52, 1.51, 1.02])

    def test_a_late_vvss_gives_a_negative_lead(self):
        self.assertLess(min(self.leads((-0.5, 1.0, 1.0))), -0.3)

    def test_a_write_line_that_never_rises_fails(self):
        waves_table = self.table((1.0, 1.0))
        with self.assertRaises(WaveError):
            post_coldrv.lead(waves_table, post_coldrv.WRITES[2][0] * NS, 1, VDD)


class DroopTest(unittest.TestCase):
    def run_post(self, dips_mv, dip_at_ns=4.0):
        cycles = stimulus.droop_pattern()
        n = 3
        edge = stimulus.edge_ns(n)
        signals = {"v(clk)": clock(len(cycles)),
                   f"v(xmacro.wl{stimulus.DROOP_ROW})": [(0.0, 0.0), (edge + 2.0, VDD), (edge + 10.2, 0.0)],
                   "v(xmacro.rlat)": [(0.0, 0.0), (edge + 1.8, VDD), (edge + 10.0, 0.0)]}
        for bit, dip in enumerate(dips_mv):
            column = 4 * bit + stimulus.DROOP_POSITION
            signals[f"v(xmacro.rbl{column})"] = [(0.0, VDD), (edge + dip_at_ns, VDD - dip / 1000),
                                                 (edge + dip_at_ns + 1.0, VDD)]
        return post_droop.compute(table(stimulus.stop_ns(cycles, 0.5), signals), VDD)["droop_mv"]

    def test_worst_column_in_either_order(self):
        self.assertAlmostEqual(self.run_post((40, 120, 60, 80)), 120, delta=1)
        self.assertAlmostEqual(self.run_post((120, 40, 80, 60)), 120, delta=1)

    def test_dip_outside_the_window_is_not_counted(self):
        self.assertAlmostEqual(self.run_post((90, 90, 90, 90), dip_at_ns=0.5), 0, delta=1)


class StandbyTest(unittest.TestCase):
    stopped = stimulus.stopped()
    cycles = [idle(), read(0), *[stopped] * 7, idle(), *[stopped] * 7, read(63),
              *[stopped] * stimulus.STANDBY_LONG_STOP]

    def state_table(self, currents_ua, clock_in=None, cycles=None):
        """Supply current of 50 uA, and of currents_ua in the windows from 1 ns before each;
        clock_in (window index) adds a clock pulse in that window."""
        cycles = cycles or self.cycles
        windows = stimulus.standby_windows(cycles)
        current = [(0.0, -50e-6)]
        for (first, last), value in zip(windows, currents_ua):
            current += [(stimulus.edge_ns(first) - 1, -value * 1e-6), (stimulus.edge_ns(last), -50e-6)]
        edges = [(0.0, 0.0)]
        for n, cycle in enumerate(cycles):
            if cycle.clocked or (clock_in is not None and n == windows[clock_in][0] + 1):
                edges += [(stimulus.edge_ns(n), VDD), (stimulus.edge_ns(n) + 10, 0.0)]
        return self.sparse_table(stimulus.stop_ns(cycles), {"v(clk)": edges, "i(vdd)": current})

    @staticmethod
    def sparse_table(stop, signals):
        """As table(), on the corners only, since the long stop is 10 us."""
        shapes = {name: steps(sorted(p for p in points if p[0] < stop), stop)
                  for name, points in signals.items()}
        grid = sorted({t for times, _ in shapes.values() for t in times})
        columns = [[waves.value_at(times, values, t) for t in grid] for times, values in shapes.values()]
        return Waves(["time", *shapes], [grid, *columns])

    def run_post(self, zeros, ones, clock_in=None):
        tables = [self.state_table(zeros), self.state_table(ones, clock_in)]
        return post_standby.compute(tables, self.cycles, VDD)

    def test_windows_of_the_short_and_the_long_stops(self):
        long_start = len(self.cycles) - stimulus.STANDBY_LONG_STOP
        self.assertEqual(stimulus.standby_windows(self.cycles),
                         [(7, 9), (15, 17), (long_start + 5, long_start + 10),
                          (len(self.cycles) - 5, len(self.cycles))])

    def test_largest_current_in_either_order(self):
        for zeros, ones in (((2.0, 3.0, 1.0, 1.0), (1.0, 1.5, 1.0, 1.0)),
                            ((3.0, 2.0, 1.0, 1.0), (1.0, 1.5, 1.0, 1.0)),
                            ((1.0, 1.5, 1.0, 1.0), (2.0, 3.0, 1.0, 1.0)),
                            ((1.0, 1.5, 1.0, 1.0), (3.0, 2.0, 1.0, 1.0))):
            self.assertAlmostEqual(self.run_post(zeros, ones)["i_standby_ua"], 3.0, places=6)

    def test_current_at_the_end_of_the_long_stop(self):
        figures = self.run_post((1.0, 1.0, 1.0, 4.0), (1.0, 1.0, 1.0, 2.5))
        self.assertAlmostEqual(figures["i_standby_ua"], 4.0, places=6)
        self.assertAlmostEqual(figures["i_long_stop_ua"], 4.0, places=6)
        figures = self.run_post((1.0, 3.0, 2.0, 1.2), (1.0, 1.0, 1.0, 1.5))
        self.assertAlmostEqual(figures["i_standby_ua"], 3.0, places=6)
        self.assertAlmostEqual(figures["i_long_stop_ua"], 1.5, places=6)

    def test_current_of_the_wrong_sign_fails(self):
        with self.assertRaises(WaveError):
            self.run_post((-2.0, 3.0, 1.0, 1.0), (1.0, 1.0, 1.0, 1.0))
        with self.assertRaises(WaveError):
            self.run_post((2.0, 3.0, 1.0, 1.0), (1.0, 1.0, 1.0, -1.0))

    def test_a_moving_clock_fails(self):
        for window in (1, 3):
            with self.subTest(window=window), self.assertRaises(WaveError):
                self.run_post((2.0, 3.0, 1.0, 1.0), (2.0, 3.0, 1.0, 1.0), clock_in=window)

    def test_a_missing_state_fails(self):
        with self.assertRaises(WaveError):
            post_standby.compute([self.state_table((1.0, 1.0, 1.0, 1.0))], self.cycles, VDD)

    def test_a_pattern_without_a_long_stop_after_a_read_fails(self):
        short = self.cycles[:17]
        after_idle = self.cycles[:17] + [idle()] + [self.stopped] * stimulus.STANDBY_LONG_STOP
        for cycles in (short, after_idle):
            with self.subTest(length=len(cycles)), self.assertRaises(WaveError):
                tables = [self.state_table((1.0,) * 4, cycles=cycles)] * 2
                post_standby.compute(tables, cycles, VDD)


class PowerTest(unittest.TestCase):
    def test_known_current_gives_known_power(self):
        count = stimulus.POWER_FIRST_CYCLE + stimulus.POWER_CYCLES + 1
        signals = {"v(clk)": clock(count), "i(vdd)": [(0.0, -100e-6)]}
        power = post_power.compute(table(stimulus.edge_ns(count) + 1, signals), VDD)["p_avg_uw"]
        self.assertAlmostEqual(power, 180.0, places=3)


class WriteMarginTest(unittest.TestCase):
    def run_post(self, flip_one, flip_zero):
        """WL ramps 0 to VDD over 10-110 ns and 140-240 ns; Q flips where WL reaches the given level."""
        t_one = 10 + 100 * flip_one / VDD
        t_zero = 140 + 100 * flip_zero / VDD
        ramp = [(0.0, 0.0)] + [(10 + k, VDD * k / 100) for k in range(1, 101)] + [(119.9, 0.0)]
        ramp += [(140 + k, VDD * k / 100) for k in range(1, 101)]
        signals = {"v(wl)": ramp, "v(xcell.q)": [(0.0, 0.0), (t_one, VDD), (t_zero, 0.0)]}
        return post_wm.compute(table(241, signals), VDD)["wm_mv"]

    def test_worse_write_in_either_order(self):
        self.assertAlmostEqual(self.run_post(1.2, 1.0), 600, delta=25)
        self.assertAlmostEqual(self.run_post(1.0, 1.2), 600, delta=25)

    def test_no_flip_fails(self):
        signals = {"v(wl)": [(0.0, 0.0), (10.0, VDD)], "v(xcell.q)": [(0.0, 0.0)]}
        with self.assertRaises(WaveError):
            post_wm.compute(table(241, signals), VDD)


def step_curve(trip_level, vdd=1.0, points=1001):
    """A sharp inverter: output VDD below the trip, 0 above, over a 1 mV transition."""
    sweep = [vdd * k / (points - 1) for k in range(points)]
    return sweep, [vdd * min(1.0, max(0.0, (trip_level + 0.0005 - s) / 0.001)) for s in sweep]


class NoiseMarginTest(unittest.TestCase):
    def test_ideal_inverters_give_half_the_supply(self):
        sweep, out = step_curve(0.5)
        snm = post_snm.butterfly_snm(list(zip(out, sweep)), list(zip(sweep, out)), 1.0)
        self.assertAlmostEqual(snm, 0.5, delta=0.005)

    def test_smaller_lobe_in_either_order(self):
        sweep, out_one = step_curve(0.4)
        _, out_two = step_curve(0.5)
        snm = post_snm.butterfly_snm(list(zip(out_one, sweep)), list(zip(sweep, out_two)), 1.0)
        self.assertAlmostEqual(snm, 0.4, delta=0.005)
        sweep, out_one = step_curve(0.6)
        snm = post_snm.butterfly_snm(list(zip(out_one, sweep)), list(zip(sweep, out_two)), 1.0)
        self.assertAlmostEqual(snm, 0.4, delta=0.005)

    def test_trip_of_a_linear_inverter(self):
        sweep = [k / 100 for k in range(101)]
        self.assertAlmostEqual(post_snm.trip(sweep, [1 - 1.5 * s for s in sweep]), 0.4, places=6)

    def tables(self, dip_to, rise_to):
        sweep, out = step_curve(VDD / 2, VDD)
        forced_qb = Waves(["v-sweep"] + [f"v({c}.q)" for c in post_snm.STATIC_CELLS] + [post_snm.RISING_Q],
                          [sweep] + [out] * 4)
        forced_q = Waves(["v-sweep"] + [f"v({c}.qb)" for c in post_snm.STATIC_CELLS] + [post_snm.DIPPING_QB],
                         [sweep] + [out] * 4)
        transient = Waves(["time", post_snm.DIPPING_Q, post_snm.RISING_QB],
                          [[0.0, 1e-9, 2e-9], [VDD, dip_to, VDD], [0.0, rise_to, 0.0]])
        return forced_qb, forced_q, transient

    def test_transient_margins_against_the_trip(self):
        figures = post_snm.margins(*self.tables(1.3, 0.2), VDD)
        self.assertAlmostEqual(figures["dip"], 1.3 - 0.9, delta=0.002)
        self.assertAlmostEqual(figures["rise"], 0.9 - 0.2, delta=0.002)
        self.assertAlmostEqual(figures["xrow.xcell"], 0.9, delta=0.01)

    def test_least_margin_is_reported(self):
        self.assertAlmostEqual(post_snm.compute(self.tables(1.1, 0.2), VDD)["hs_snm_mv"], 200, delta=2)
        self.assertAlmostEqual(post_snm.compute(self.tables(1.6, 0.75), VDD)["hs_snm_mv"], 150, delta=2)


class MissingInputTest(unittest.TestCase):
    def test_every_post_fails_without_its_table(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.8")
            for name in ("macro", "access", "droop", "snm", "wm", "standby", "power", "coldrv"):
                result = subprocess.run([sys.executable, str(ROOT / "benches" / f"post_{name}.py")],
                                        env=environment, capture_output=True, text=True)
                self.assertNotEqual(result.returncode, 0, name)
                self.assertNotIn(" = ", result.stdout, name)

    def test_a_post_fails_without_the_supply(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = {k: v for k, v in os.environ.items() if k != "SIGNOFF_VDD"}
            environment["SIGNOFF_DIR"] = folder
            result = subprocess.run([sys.executable, str(ROOT / "benches" / "post_power.py")],
                                    env=environment, capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
