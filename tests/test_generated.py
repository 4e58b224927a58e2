"""The committed generated files equal what their generators write now."""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import make_macro  # noqa: E402
import scale_wiring  # noqa: E402
import stimulus  # noqa: E402


def wrong_bits(cycles, wiring):
    """Bits of Q that differ from the expected ones when written data passes through wiring."""
    faulty = [stimulus.Cycle(c.enable, c.write, c.address, wiring(c.data)) if c.enable and c.write else c
              for c in cycles]
    expected = stimulus.expected_outputs(cycles)
    seen = stimulus.expected_outputs(faulty)
    return sum(bin(a ^ b).count("1") for (_, a), (_, b) in zip(expected, seen))


class GeneratedTest(unittest.TestCase):
    def test_macro_netlist(self):
        self.assertEqual((ROOT / "spice" / "kensel_macro.spice").read_text(), make_macro.macro())

    def test_core_netlist(self):
        self.assertEqual((ROOT / "spice" / "kensel_core.spice").read_text(), make_macro.core())

    def test_the_core_is_the_macro_less_its_control(self):
        def instances(text):
            return {line for line in text.splitlines() if line.startswith("X")}
        macro, core = instances(make_macro.macro()), instances(make_macro.core())
        self.assertEqual(macro - core, {line for line in macro if line.startswith("XCTRL ")})
        self.assertLessEqual(core, macro)

    def test_stimulus(self):
        for name, text in stimulus.stimulus_files().items():
            with self.subTest(name=name):
                self.assertEqual((ROOT / "tests" / "cases" / f"{name}.inc").read_text(), text)

    def test_every_read_follows_a_write(self):
        for pattern in (stimulus.macro_pattern(), stimulus.access_pattern()):
            self.assertTrue(stimulus.expected_outputs(pattern))
        with self.assertRaises(ValueError):
            stimulus.expected_outputs([stimulus.read(3)])


class PatternTest(unittest.TestCase):
    def test_checkerboard_words_are_uniform(self):
        for address in range(stimulus.WORDS):
            self.assertIn(stimulus.checkerboard_word(address), (0, stimulus.ALL_ONES))
        self.assertNotEqual(stimulus.checkerboard_word(0), stimulus.checkerboard_word(1))
        self.assertNotEqual(stimulus.checkerboard_word(0), stimulus.checkerboard_word(4))

    def test_inverse_writes_rotate_and_carry_both_values(self):
        positions = [stimulus.inverse_position(row) for row in range(stimulus.ROWS)]
        self.assertEqual(sorted(set(positions)), [0, 1, 2, 3])
        values = {stimulus.ALL_ONES ^ stimulus.checkerboard_word(4 * row + p) for row, p in enumerate(positions)}
        self.assertEqual(values, {0, stimulus.ALL_ONES})

    def test_every_word_is_read_with_the_checkerboard_and_each_inverse_is_read(self):
        memory, seen = {}, {}
        for cycle in stimulus.macro_pattern():
            if cycle.enable and cycle.write:
                memory[cycle.address] = cycle.data
            elif cycle.enable:
                seen.setdefault(cycle.address, set()).add(memory[cycle.address])
        for address in range(stimulus.WORDS):
            self.assertIn(stimulus.checkerboard_word(address), seen[address])
        for row in range(stimulus.ROWS):
            address = 4 * row + stimulus.inverse_position(row)
            self.assertIn(stimulus.ALL_ONES ^ stimulus.checkerboard_word(address), seen[address])

    def test_access_reads_move_every_bit_both_ways(self):
        words = [word for _, word in stimulus.expected_outputs(stimulus.access_pattern())]
        shown = [a for a, b in zip(words, [None] + words) if a != b]
        for bit in range(stimulus.BITS):
            levels = [(word >> bit) & 1 for word in shown]
            moves = list(zip(levels, levels[1:]))
            self.assertIn((0, 1), moves)
            self.assertIn((1, 0), moves)

    def test_single_bit_words_are_written_and_read(self):
        cycles = stimulus.macro_pattern()
        written = {c.data for c in cycles if c.enable and c.write}
        for bit in range(stimulus.BITS):
            self.assertIn(1 << bit, written)
            self.assertIn(stimulus.ALL_ONES ^ (1 << bit), written)

    def test_pattern_catches_swapped_and_shorted_data_bits(self):
        swapped = lambda word: (word & 0b1100) | ((word & 1) << 1) | ((word >> 1) & 1)
        shorted = lambda word: stimulus.ALL_ONES if word & 1 else 0
        full = stimulus.macro_pattern()
        uniform = [c for c in full if not (c.enable and c.write) or c.data in (0, stimulus.ALL_ONES)]
        for wiring in (swapped, shorted):
            self.assertGreater(wrong_bits(full, wiring), 0)
            self.assertEqual(wrong_bits(uniform, wiring), 0)

    def test_scrambled_pin_is_valid_only_in_its_window(self):
        points = stimulus.pwl_points([1, 1, 0], scramble=True)

        def level(t):
            last = 0
            for time, value in points:
                if time <= t:
                    last = value
            return last

        for n, value in enumerate([1, 1, 0]):
            edge = stimulus.edge_ns(n)
            self.assertEqual(level(edge - stimulus.SETUP_NS + 0.01), value)
            self.assertEqual(level(edge + stimulus.HOLD_NS - 0.01), value)
            self.assertEqual(level(edge + stimulus.HOLD_NS + stimulus.EDGE_NS + 0.01), 1 - value)


    def test_standby_ends_with_a_long_stop_after_a_read(self):
        cycles = stimulus.standby_pattern()
        start, end = stimulus.standby_stops(cycles)[-1]
        self.assertEqual(end, len(cycles))
        self.assertTrue(cycles[start - 1].enable and not cycles[start - 1].write)
        first, last = stimulus.standby_windows(cycles)[-1]
        self.assertEqual(last, end)
        last_fall = stimulus.edge_ns(start - 1) + stimulus.PERIOD_NS / 2
        self.assertGreaterEqual(stimulus.edge_ns(first) - last_fall, 10000.0)

    def test_standby_keeps_its_short_stops(self):
        cycles = stimulus.standby_pattern()
        stops = stimulus.standby_stops(cycles)
        self.assertEqual([end - start for start, end in stops[:2]], [stimulus.STANDBY_STOP] * 2)
        self.assertEqual([cycles[start - 1] for start, _ in stops[:2]], [stimulus.read(0), stimulus.idle()])
        self.assertEqual(len(stimulus.standby_windows(cycles)), 4)

    def test_standby_deck_runs_to_the_end_of_its_pattern(self):
        deck = (ROOT / "benches" / "standby.sp").read_text().splitlines()
        tran = [line.split() for line in deck if line.lower().startswith(".tran")]
        self.assertEqual(len(tran), 1)
        _, _, stop, _, maximum, *start = tran[0]
        self.assertEqual(start, ["uic"])
        self.assertEqual(stop, f"{stimulus.stop_ns(stimulus.standby_pattern()):.1f}n")
        window_ns = (stimulus.STANDBY_STOP - stimulus.STANDBY_SETTLE) * stimulus.PERIOD_NS
        self.assertLessEqual(float(maximum.rstrip("n")), window_ns)


class ScaleWiringTest(unittest.TestCase):
    def test_capacitors_are_scaled_and_devices_kept(self):
        text = "* column\nCw0 PREB RBL 2e-17\nX1 a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nc1 a 0 1e-15\n"
        lines = scale_wiring.scaled(text, 1.1).splitlines()
        self.assertAlmostEqual(float(lines[1].split()[3]), 2.2e-17)
        self.assertEqual(lines[2], "X1 a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")
        self.assertAlmostEqual(float(lines[3].split()[3]), 1.1e-15)

    def test_a_netlist_without_capacitors_fails(self):
        with self.assertRaises(SystemExit):
            scale_wiring.scaled("X1 a b c d nfet w=1\n", 0.9)


if __name__ == "__main__":
    unittest.main()
