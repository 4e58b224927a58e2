"""Known-answer tests of the model bench's measurements, on synthetic waveforms."""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import model  # noqa: E402
import stimulus  # noqa: E402
from test_posts import VDD, table  # noqa: E402
from waves import WaveError, Waves  # noqa: E402

NS = 1e-9
STOP = stimulus.edge_ns(len(stimulus.model_pattern()) + 1)


def edge(n, after_ns):
    return stimulus.edge_ns(n) + after_ns


def pulses(reads, rise_ns, fall_ns=9.0):
    """A signal high from rise_ns to fall_ns after the edge of each read."""
    points = [(0.0, 0.0)]
    for n in reads:
        points += [(edge(n, rise_ns), VDD), (edge(n, fall_ns), 0.0)]
    return points


def q_levels(bit, flip_ns):
    """Q of one bit: the word of each read from flip_ns[n] after its edge."""
    points = [(0.0, VDD)]
    for n in model.READS:
        word = stimulus.MODEL_WORDS[stimulus.model_pattern()[n].address]
        points.append((edge(n, flip_ns[n]), VDD * ((word >> bit) & 1)))
    return points


def control_table(wlen_ns=1.4, rdone_ns=2.5, rlat_ns=2.8, q_ns=None):
    q_ns = q_ns or [3.2, 3.4, 3.3, 3.1]
    clock = [(0.0, 0.0)]
    for n in range(len(stimulus.model_pattern()) - 1):
        clock += [(edge(n, -0.05), VDD), (edge(n, 9.95), 0.0)]
    signals = {"v(clk)": clock, "v(wlen)": pulses(range(6), wlen_ns), "v(rdone)": pulses(model.READS, rdone_ns),
               "v(rlat)": pulses(model.READS, rlat_ns)}
    for bit in range(stimulus.BITS):
        signals[f"v(q{bit})"] = q_levels(bit, {n: q_ns[bit] for n in model.READS})
    return table(STOP, signals)


def array_table(wlen_ns=1.4, word_ns=1.6, rdone_ns=2.5, sense_ns=(2.1, 2.2)):
    signals = {"v(wlen)": pulses(range(6), wlen_ns), "v(rdone)": pulses(model.READS, rdone_ns)}
    for n in model.READS:
        signals[f"v(wl{model.read_row(n)})"] = pulses([n], word_ns)
    for c in range(model.SIMULATED_COLUMNS):
        reads = [n for n in model.READS if c in model.discharging_columns(n)]
        signals[f"v(so{c})"] = pulses(reads, sense_ns[c % 2])
    return table(STOP, signals)


class DecimateTest(unittest.TestCase):
    def test_a_ramp_needs_its_corners_only(self):
        time = [k * 0.01 * NS for k in range(1001)]
        values = [min(max((t / NS - 4.0) * 1.8, 0.0), 1.8) for t in time]
        points = model.decimate(time, values, 0.01)
        self.assertEqual([round(t / NS, 2) for t, _ in points], [0.0, 4.0, 5.0, 10.0])

    def test_points_follow_a_curve_within_the_tolerance(self):
        time = [k * 0.01 * NS for k in range(1001)]
        values = [1.8 * (t / (10 * NS)) ** 2 for t in time]
        points = model.decimate(time, values, 0.01)
        replayed = Waves(["time", "v"], [[t for t, _ in points], [v for _, v in points]])
        self.assertLess(max(abs(replayed.at("v", t) - v) for t, v in zip(time, values)), 0.0101)
        self.assertLess(len(points), 40)

    def test_too_short_a_waveform_fails(self):
        with self.assertRaises(WaveError):
            model.decimate([0.0], [0.0], 0.01)


class TimingTest(unittest.TestCase):
    def test_chain_of_known_delays(self):
        path = model.chain(control_table(), array_table(), VDD)
        self.assertAlmostEqual(path["clock_to_wlen"] / NS, 1.4 + 0.05, places=2)
        self.assertAlmostEqual(path["wlen_to_wl"] / NS, 0.2, places=2)
        self.assertAlmostEqual(path["wl_to_rdone"] / NS, 0.9, places=2)
        self.assertAlmostEqual(path["rdone_to_q"] / NS, 0.9, places=2)
        self.assertAlmostEqual(path["sense_lead"] / NS, 0.3, places=2)
        self.assertAlmostEqual(path["access"] / NS, 1.45 + 0.2 + 0.9 + 0.9, places=2)
        self.assertAlmostEqual(path["output_hold"] / NS, 1.45 + 0.2 + 0.9 + 0.3, places=2)

    def test_slowest_bit_in_either_order(self):
        early = model.chain(control_table(q_ns=[3.0, 3.6, 3.2, 3.2]), array_table(), VDD)
        late = model.chain(control_table(q_ns=[3.6, 3.0, 3.2, 3.2]), array_table(), VDD)
        self.assertAlmostEqual(early["rdone_to_q"] / NS, 1.1, places=2)
        self.assertAlmostEqual(late["rdone_to_q"] / NS, 1.1, places=2)

    def test_slowest_sense_output_in_either_order(self):
        for sense in ((2.1, 2.4), (2.4, 2.1)):
            path = model.chain(control_table(), array_table(sense_ns=sense), VDD)
            self.assertAlmostEqual(path["sense_lead"] / NS, 0.1, places=2)

    def test_replica_before_a_sense_output_fails(self):
        with self.assertRaises(WaveError):
            model.chain(control_table(), array_table(sense_ns=(2.1, 2.7)), VDD)

    def test_wrong_read_data_fails(self):
        wrong = control_table()
        wrong.columns["v(q0)"] = [VDD - v for v in wrong.columns["v(q0)"]]
        with self.assertRaises(WaveError):
            model.chain(wrong, array_table(), VDD)

    def test_missing_signal_fails(self):
        bare = array_table()
        del bare.columns["v(rdone)"]
        with self.assertRaises(WaveError):
            model.chain(control_table(), bare, VDD)


class EnergyTest(unittest.TestCase):
    def supply(self, read_ma, write_ma, idle_ma, leakage_ma):
        """A current of the given mA during the first 10 ns of each cycle of its kind, and leakage."""
        points = [(0.0, leakage_ma)]
        for n, cycle in enumerate(stimulus.model_pattern()):
            if not cycle.clocked:
                continue
            level = idle_ma if not cycle.enable else write_ma if cycle.write else read_ma
            points += [(edge(n, 0.0), leakage_ma + level), (edge(n, 10.0), leakage_ma)]
        return table(STOP, {"i(v)": [(t, i * 1e-3) for t, i in points]})

    def test_known_charge_gives_known_energy(self):
        leakage = {"block": VDD * 1e-6}
        energies = model.block_energies(self.supply(1.0, 2.0, 0.5, 0.001), {"block": ("i(v)", 1)}, VDD,
                                        leakage)["block"]
        self.assertAlmostEqual(energies["read"] / 1e-12, 18.0, delta=0.2)
        self.assertAlmostEqual(energies["write"] / 1e-12, 36.0, delta=0.2)
        self.assertAlmostEqual(energies["idle"] / 1e-12, 9.0, delta=0.2)
        self.assertAlmostEqual(energies["leakage"] * 1e6, 1.8, places=3)

    def test_copies_scale_the_energy(self):
        energies = model.block_energies(self.supply(1.0, 2.0, 0.5, 0.001), {"block": ("i(v)", 2)}, VDD,
                                        {"block": 2 * VDD * 1e-6})["block"]
        self.assertAlmostEqual(energies["read"] / 1e-12, 36.0, delta=0.4)

    def test_leakage_after_the_settling_time(self):
        stop = model.LEAKAGE_STOP_NS
        current = table(stop, {"i(v)": [(0.0, 5e-6), (model.LEAKAGE_SETTLE_NS - 1.0, 2e-9)]})
        power = model.leakage_power(current, {"block": ("i(v)", 2)}, VDD)["block"]
        self.assertAlmostEqual(power * 1e9, 2 * VDD * 2.0, places=3)

    def test_missing_supply_fails(self):
        with self.assertRaises(WaveError):
            model.leakage_power(table(40.0, {"i(x)": [(0.0, 1e-9)]}), {"block": ("i(v)", 1)}, VDD)


class ModelOutputTest(unittest.TestCase):
    GOOD = ("access_ns = 3.1000\nerrors = 0\ntime_ns = 1000.000\n"
            "kensel_macro: reads=32 writes=32 idles=2 dynamic_pj=200.000 leakage_pj=0.010000\n")

    def test_power_from_the_report(self):
        result = model.parse_model(self.GOOD)
        self.assertAlmostEqual(result["access_ns"], 3.1)
        self.assertAlmostEqual(result["power_uw"], 200.01, places=2)

    def test_missing_or_garbled_output_fails(self):
        for text in ("", self.GOOD.replace("errors = 0", "errors = 2"),
                     self.GOOD.replace("kensel_macro:", "macro:"), self.GOOD.replace("access_ns = 3.1000\n", "")):
            with self.subTest(text=text[:30]):
                with self.assertRaises(WaveError):
                    model.parse_model(text)


if __name__ == "__main__":
    unittest.main()
