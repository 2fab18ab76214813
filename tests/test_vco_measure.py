import pathlib
import sys
import unittest

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import spice  # noqa: E402
import vco  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def ring(hz, stop=12e-9, step=5e-12, swing=0.4, centre=1.25):
    time = numpy.arange(0, stop, step)
    phase = 2 * numpy.pi * hz * time
    return time, centre + swing * numpy.sin(phase), centre - swing * numpy.sin(phase)


def bank(fast=2.0, ratio=1.04, codes=32, width=0.3, points=5):
    """Bands from fast to slow, each spanning WIDTH of its centre over POINTS control voltages."""
    centres = fast / ratio ** numpy.arange(codes)
    spread = numpy.linspace(1 + width / 2, 1 - width / 2, points)
    return numpy.outer(centres, spread)


class FrequencyTest(unittest.TestCase):

    def test_known_frequency(self):
        time, outp, outn = ring(1.234e9)
        self.assertAlmostEqual(vco.frequency(time, outp, outn, 2e-9) / 1e9, 1.234, delta=1e-4)

    def test_half_frequency_is_not_doubled(self):
        time, outp, outn = ring(0.6e9)
        self.assertAlmostEqual(vco.frequency(time, outp, outn, 2e-9) / 1e9, 0.6, delta=1e-4)

    def test_swapped_outputs_give_the_same_frequency(self):
        time, outp, outn = ring(0.9e9)
        self.assertAlmostEqual(vco.frequency(time, outn, outp, 2e-9) / 1e9, 0.9, delta=1e-4)

    def test_flat_waveform_fails(self):
        time = numpy.arange(0, 10e-9, 5e-12)
        with self.assertRaises(vco.BenchError):
            vco.frequency(time, numpy.full(time.shape, 1.2), numpy.full(time.shape, 1.2), 2e-9)

    def test_too_few_cycles_fail(self):
        time, outp, outn = ring(0.4e9, stop=8e-9)
        with self.assertRaises(vco.BenchError):
            vco.frequency(time, outp, outn, 2e-9)

    def test_garbled_waveform_fails(self):
        time, outp, outn = ring(1e9)
        outp[100] = numpy.nan
        with self.assertRaises(vco.BenchError):
            vco.frequency(time, outp, outn, 2e-9)

    def test_ragged_columns_fail(self):
        time, outp, outn = ring(1e9)
        with self.assertRaises(vco.BenchError):
            vco.frequency(time, outp[:-5], outn, 2e-9)

    def test_unsettled_ring_fails(self):
        time = numpy.arange(0, 12e-9, 5e-12)
        phase = 2 * numpy.pi * (0.8e9 * time + 0.04e9 * time ** 2 / 1e-9)
        with self.assertRaises(vco.BenchError):
            vco.frequency(time, numpy.sin(phase), -numpy.sin(phase), 2e-9)

    def test_steps_per_cycle(self):
        time, _, _ = ring(1e9, step=10e-12)
        self.assertAlmostEqual(vco.steps_per_cycle(time, 1e9, 2e-9), 100, delta=0.5)


class WindowTest(unittest.TestCase):

    def two_rates(self, first=1.0e9, second=1.2e9, change=6e-9):
        time = numpy.arange(0, 14e-9, 5e-12)
        phase = 2 * numpy.pi * numpy.where(time < change, first * time, first * change + second * (time - change))
        return time, numpy.sin(phase), -numpy.sin(phase)

    def test_exact_window_sees_only_its_periods(self):
        time, outp, outn = self.two_rates()
        self.assertAlmostEqual(vco.frequency(time, outp, outn, 0.5e-9, periods=3) / 1e9, 1.0, delta=1e-4)

    def test_whole_run_averages_both_rates(self):
        time, outp, outn = self.two_rates(second=1.04e9)
        hz = vco.frequency(time, outp, outn, 0.5e-9) / 1e9
        self.assertGreater(hz, 1.01)
        self.assertLess(hz, 1.035)

    def test_window_past_the_run_is_short(self):
        time, outp, outn = ring(1e9, stop=6.5e-9)
        with self.assertRaises(vco.ShortRun):
            vco.frequency(time, outp, outn, 1.2e-9, periods=5)
        self.assertAlmostEqual(vco.frequency(time, outp, outn, 1.2e-9, periods=4) / 1e9, 1.0, delta=1e-4)

    def test_rough_frequency_counts_every_cycle(self):
        time, outp, outn = ring(0.7e9, stop=4e-9)
        self.assertAlmostEqual(vco.rough_frequency(time, outp, outn) / 1e9, 0.7, delta=1e-3)
        time, outp, outn = ring(0.2e9, stop=4e-9)
        self.assertIsNone(vco.rough_frequency(time, outp, outn))

    def test_rough_frequency_of_garbled_run_fails(self):
        time, outp, outn = ring(1e9)
        outn[10] = numpy.inf
        with self.assertRaises(vco.BenchError):
            vco.rough_frequency(time, outp, outn)

    def test_span_window_matches_run_settings(self):
        settle, run = vco.span_window((2.4, 0.4))
        self.assertAlmostEqual(settle, 3e-9)
        self.assertAlmostEqual(run, 15.5e-9)

    def test_window_sizes_only_the_step(self):
        bench = vco.Vco(None, window=(3e-9, 15.5e-9))
        step, run, settle = bench.settings(1.05, 0.95)
        self.assertAlmostEqual(1 / (1.05e9 * step), vco.STEPS_PER_CYCLE)
        self.assertEqual((settle, run), (3e-9, 15.5e-9))
        step, run, settle = vco.Vco(None, periods=4).settings(1.05, 0.95)
        self.assertAlmostEqual(run - settle, 5 / 0.95e9)

    def test_tight_settings(self):
        step, run, settle = vco.tight_settings(1.25, 0.8, cycles=4)
        self.assertAlmostEqual(1 / (1.25e9 * step), vco.STEPS_PER_CYCLE)
        self.assertAlmostEqual(settle, vco.SETTLE_CYCLES / 0.8e9)
        self.assertAlmostEqual(run - settle, 5 / 0.8e9)


class BandSearchTest(unittest.TestCase):

    def test_largest_code_at_or_above_target(self):
        table = bank()
        code, visited = vco.band_search(lambda trial: table[trial, 2])
        self.assertGreaterEqual(table[code, 2], 1.0)
        self.assertTrue(code == 31 or table[code + 1, 2] < 1.0)
        self.assertEqual(visited[0], 16)
        self.assertEqual(len(visited), 5)

    def test_known_code(self):
        centres = numpy.linspace(1.6, 0.7, 32)
        expected = int(numpy.nonzero(centres >= 1.0)[0][-1])
        self.assertEqual(vco.band_search(lambda trial: centres[trial])[0], expected)

    def test_slow_corner_visits_only_faster_codes(self):
        centres = numpy.linspace(1.2, 0.5, 32)
        code, visited = vco.band_search(lambda trial: centres[trial])
        self.assertTrue(all(trial <= 16 for trial in visited))
        self.assertEqual(visited[:2], [16, 8])
        self.assertEqual(code, int(numpy.nonzero(centres >= 1.0)[0][-1]))

    def test_fast_corner_visits_only_slower_codes(self):
        centres = numpy.linspace(2.0, 1.1, 32)
        code, visited = vco.band_search(lambda trial: centres[trial])
        self.assertEqual(visited, [16, 24, 28, 30, 31])
        self.assertEqual(code, 31)

    def test_band_at_the_target_is_not_kept(self):
        # code 30 runs at exactly 1 GHz, so its bit is tried, dropped, and the search ends on 29
        centres = (1600 - 20 * numpy.arange(32)) / 1000
        code, visited = vco.band_search(lambda trial: centres[trial])
        self.assertEqual(visited, [16, 24, 28, 30, 29])
        self.assertEqual(code, 29)

    def test_every_band_too_slow_gives_code_0(self):
        code, visited = vco.band_search(lambda trial: 0.5)
        self.assertEqual(visited, [16, 8, 4, 2, 1])
        self.assertEqual(code, 0)

    def test_not_a_number_fails(self):
        with self.assertRaises(vco.BenchError):
            vco.band_search(lambda trial: float("nan"))


class CoverageTest(unittest.TestCase):

    def test_union_ends(self):
        table = bank()
        low, high = vco.coverage(table)
        self.assertAlmostEqual(low, table[-1].min())
        self.assertAlmostEqual(high, table[0].max())

    def test_gap_limits_the_union(self):
        table = bank(width=0.1)
        table[:10] *= 1.5  # a gap well above 1 GHz
        low, high = vco.coverage(table)
        self.assertAlmostEqual(high, table[10].max())
        self.assertAlmostEqual(low, table[-1].min())

    def test_target_in_a_gap_fails(self):
        table = numpy.array([[1.3, 1.2], [0.9, 0.8]])
        with self.assertRaises(vco.BenchError):
            vco.coverage(table)

    def test_garbled_table_fails(self):
        table = bank()
        table[3, 1] = -1
        with self.assertRaises(vco.BenchError):
            vco.coverage(table)
        with self.assertRaises(vco.BenchError):
            vco.coverage(numpy.array([1.0, 0.9]))

    def test_case_file(self):
        table = numpy.loadtxt(CASES / "vco_bands.txt")
        low, high = vco.coverage(table)
        self.assertAlmostEqual(low, 0.5, places=6)
        self.assertAlmostEqual(high, 1.5, places=6)
        # each band reaches 0.1 GHz into its neighbour, and the step at the centre is 0.3 GHz
        self.assertAlmostEqual(vco.overlap_pct(table, 1), 100 / 3, places=6)


class OverlapTest(unittest.TestCase):

    def test_known_overlap(self):
        # steps of 0.1 at the centre, each band 0.2 wide: overlap 0.1, one full step
        table = numpy.array([[1.2, 1.1, 1.0], [1.1, 1.0, 0.9], [1.0, 0.9, 0.8]])
        self.assertAlmostEqual(vco.overlap_pct(table, 1), 100.0)

    def test_smallest_overlap_in_either_order(self):
        # the tight pair is the last one here and the first one below, 30% of a 0.1 GHz step
        last = numpy.array([[1.3, 1.2, 1.14], [1.2, 1.1, 1.0], [1.03, 1.0, 0.97]])
        first = numpy.array([[1.3, 1.2, 1.17], [1.2, 1.1, 1.0], [1.1, 1.0, 0.9]])
        self.assertAlmostEqual(vco.overlap_pct(last, 1), 30.0)
        self.assertAlmostEqual(vco.overlap_pct(first, 1), 30.0)

    def test_gap_is_negative(self):
        gap = numpy.array([[1.3, 1.25, 1.2], [1.1, 1.0, 0.9], [1.0, 0.95, 0.9]])
        self.assertAlmostEqual(vco.overlap_pct(gap, 1), -40.0)

    def test_non_monotonic_bank_fails(self):
        table = numpy.array([[1.2, 1.1, 1.0], [1.25, 1.15, 1.05]])
        with self.assertRaises(vco.BenchError):
            vco.overlap_pct(table, 1)

    def test_step_share(self):
        table = numpy.array([[1.0, 1.0], [0.96, 0.96], [0.94, 0.94]])
        self.assertAlmostEqual(vco.step_pct(table, 0), 4.0)


class FallingTest(unittest.TestCase):

    def test_falling_bank_passes(self):
        vco.check_falling(bank(points=3))

    def test_first_rising_band_is_named_in_either_order(self):
        for bad in ((4, 20), (20, 4)):
            table = bank(points=3)
            for code in bad:
                table[code, 2] = table[code, 1] + 0.01
            with self.assertRaisesRegex(vco.BenchError, "code 4:"):
                vco.check_falling(table)

    def test_flat_band_fails(self):
        table = bank(points=3)
        table[7, 1] = table[7, 0]
        with self.assertRaises(vco.BenchError):
            vco.check_falling(table)

    def test_garbled_table_fails(self):
        table = bank(points=3)
        table[3, 1] = numpy.nan
        with self.assertRaises(vco.BenchError):
            vco.check_falling(table)
        with self.assertRaises(vco.BenchError):
            vco.check_falling(numpy.array([1.0, 0.9]))


class PredictionTest(unittest.TestCase):

    @staticmethod
    def periods(code, weights=(0.029, 0.056, 0.114, 0.226, 0.449)):
        return 1.0 + sum(weight for bit, weight in enumerate(weights) if (code >> bit) & 1)

    def test_line_through_two_codes(self):
        measured = {16: 1 / 1.5, 24: 1 / 1.75}  # periods 1.5 and 1.75 ns
        ghz, share = vco.expected_ghz(measured, 8)
        self.assertAlmostEqual(ghz, 1 / 1.25)
        self.assertEqual(share, vco.PREDICTION_MARGIN)

    def test_one_code_takes_the_nominal_slope_and_a_wider_margin(self):
        ghz, share = vco.expected_ghz({16: 1.0}, 31)
        slope = (vco.BANK_RATIO - 1) / 31
        self.assertAlmostEqual(1 / ghz, (1 + 31 * slope) / (1 + 16 * slope))
        self.assertGreater(share, vco.PREDICTION_MARGIN)

    def test_nothing_to_predict_from_fails(self):
        with self.assertRaises(vco.BenchError):
            vco.expected_ghz({}, 3)
        with self.assertRaises(vco.BenchError):
            vco.expected_ghz({3: -1.0, 4: 1.0}, 5)

    def test_bit_weights_predict_the_next_code(self):
        column = numpy.array([1 / self.periods(code) for code in range(32)])
        for code in (3, 5, 7, 11, 23, 31):
            ghz, share = vco.table_guess(column, code)
            self.assertAlmostEqual(ghz, column[code])
            self.assertEqual(share, vco.TABLE_MARGIN)

    def test_new_top_bit_brackets_the_code_before(self):
        column = numpy.array([1 / self.periods(code) for code in range(32)])
        ghz, share = vco.table_guess(column, 16)
        self.assertAlmostEqual(ghz * (1 + share), column[15])
        self.assertLessEqual(ghz / (1 + share), column[15] / (1 + vco.BAND_STEP))
        self.assertLess(ghz / (1 + share), column[16])


class OperatingPointTest(unittest.TestCase):

    def test_first_point_of_case_file(self):
        voltages = vco.read_first_point(CASES / "vco_op_point.txt")
        self.assertEqual(voltages, {"vctl": 0.9, "xvco.ring1p": 1.5, "xbias.vn": 0.449198})

    def test_short_or_missing_rawfile_fails(self):
        with self.assertRaises(spice.SimulationError):
            vco.read_first_point(CASES / "vco_op_point_short.txt")
        with self.assertRaises(spice.SimulationError):
            vco.read_first_point(CASES / "no_such.raw")
        with self.assertRaises(spice.SimulationError):
            vco.read_first_point(CASES / "vco_bands.txt")

    def test_nodeset_leaves_out_driven_nodes(self):
        line = vco.nodeset_line({"vctl": 0.9, "xbias.vn": 0.449198, "vco_p": 1.2}, {"vctl"})
        self.assertEqual(line, ".nodeset v(vco_p)=1.2 v(xbias.vn)=0.449198")
        with self.assertRaises(vco.BenchError):
            vco.nodeset_line({"vctl": 0.9}, {"vctl"})

    def test_driven_nodes_of_the_bench(self):
        driven = vco.driven_nodes(vco.circuit())
        for node in ("vdda", "en", "vctl", "band0", "band4", "trim3", "boost", "xvco.ring1p", "xvco.ring1n"):
            self.assertIn(node, driven)
        for node in ("vco_p", "iref_vco", "clk_out"):
            self.assertNotIn(node, driven)


class AmplifierTailTest(unittest.TestCase):

    def test_tails_of_case_file(self):
        tails = vco.amplifier_tails(vco.read_point(CASES / "vco_op_tails.txt"))
        self.assertAlmostEqual(tails["ota_tail_ua"], 38.97727, places=4)
        self.assertAlmostEqual(tails["bias_tail_ua"], 5.515324, places=5)

    def test_sign_of_the_current_does_not_matter(self):
        point = vco.read_point(CASES / "vco_op_tails.txt")
        flipped = {name: -value for name, value in point.items()}
        self.assertEqual(vco.amplifier_tails(flipped), vco.amplifier_tails(point))

    def test_voltages_are_not_taken_for_currents(self):
        voltages = vco.read_first_point(CASES / "vco_op_tails.txt")
        self.assertEqual(voltages, {"xvco.vbn": 0.6874333})

    def test_missing_tail_fails(self):
        with self.assertRaises(vco.BenchError):
            vco.amplifier_tails(vco.read_point(CASES / "vco_op_no_tails.txt"))


class LoadedNetlistTest(unittest.TestCase):

    NETLIST = ".subckt vco vctl en outp outn vdda vss\nXa outp outn vss cell\n.ends\n"

    def test_every_ring_node_gets_the_load_inside_the_subcircuit(self):
        lines = vco.loaded_netlist(self.NETLIST).splitlines()
        caps = [line for line in lines if line.startswith("Cextra_")]
        self.assertEqual(len(caps), 6)
        self.assertIn("Cextra_ring2n ring2n vss 10f", caps)
        self.assertIn("Cextra_outp outp vss 10f", caps)
        self.assertLess(lines.index(caps[-1]), lines.index(".ends"))
        self.assertEqual(lines[0], ".subckt vco vctl en outp outn vdda vss")

    def test_load_follows_the_argument(self):
        self.assertIn("Cextra_ring1p ring1p vss 20f", vco.loaded_netlist(self.NETLIST, 20))

    def test_netlist_without_one_vco_subcircuit_fails(self):
        with self.assertRaises(vco.BenchError):
            vco.loaded_netlist("Xa outp outn vss cell\n")
        with self.assertRaises(vco.BenchError):
            vco.loaded_netlist(self.NETLIST + self.NETLIST)
        with self.assertRaises(vco.BenchError):
            vco.loaded_netlist(self.NETLIST.replace("subckt vco ", "subckt vco_cell "))

class FakeBench:
    """Frequencies from a formula, with every sizing request recorded."""

    def __init__(self, ghz_at):
        self.ghz_at = ghz_at
        self.calls = []

    def measure(self, requests, expected=None, span=None, margin=None):
        self.calls.append((list(requests), expected, span, margin))
        return [self.ghz_at(code, vctl) for code, vctl in requests]


class LockTest(unittest.TestCase):

    def test_secant_runs_are_sized_for_the_expected_frequency(self):
        bench = FakeBench(lambda code, vctl: 1.3 - 0.6 * vctl + 0.05 * (vctl - 0.9) ** 2)
        vctl, reached = vco.lock_point(bench, 8, 1.8, 0.45, margin=0.03)
        self.assertAlmostEqual(reached, 1.0, delta=vco.LOCK_TOLERANCE_GHZ)
        self.assertAlmostEqual(vctl, 0.5125, delta=0.001)
        self.assertEqual(bench.calls[0][2], (1.3, 0.75))
        for requests, expected, _, margin in bench.calls[1:]:
            self.assertEqual(margin, 0.03)
            self.assertAlmostEqual(expected[0], bench.ghz_at(8, requests[0][1]), delta=0.01)

    def test_slope_sizes_the_first_pair(self):
        bench = FakeBench(lambda code, vctl: 1.54 - 0.6 * vctl)
        vco.lock_point(bench, 8, 1.8, 0.9, margin=0.02, slope=-0.6)
        requests, expected, _, margin = bench.calls[0]
        self.assertEqual(margin, 0.04)
        self.assertAlmostEqual(expected[1] - expected[0], -0.6 * 0.05)

    def test_rising_curve_fails(self):
        bench = FakeBench(lambda code, vctl: 0.5 + 0.6 * vctl)
        with self.assertRaises(vco.BenchError):
            vco.lock_point(bench, 8, 1.8, 0.9, margin=0.03)

    def test_search_sizes_later_trials_from_the_first(self):
        periods = {code: 0.7 + 0.036 * code for code in range(32)}
        bench = FakeBench(lambda code, vctl: 1 / periods[code])
        code = vco.search_at_vmid(bench, 1.8, (1.6, 0.5))
        self.assertEqual(code, int(numpy.nonzero(numpy.array([1 / periods[c] for c in range(32)]) > 1.0)[0][-1]))
        self.assertEqual(bench.calls[0][2], (1.6, 0.5))
        for requests, expected, _, margin in bench.calls[1:]:
            self.assertLess(abs(expected[0] / bench.ghz_at(requests[0][0], 0.9) - 1), margin)


class CrossingControlTest(unittest.TestCase):

    def test_interpolated_control(self):
        controls = [0.45, 0.675, 0.9, 1.125, 1.35]
        ghz = [1.2, 1.1, 1.0, 0.9, 0.8]
        self.assertAlmostEqual(vco.crossing_control(controls, ghz, 1.05), 0.7875)

    def test_outside_gives_none(self):
        self.assertIsNone(vco.crossing_control([0.45, 1.35], [1.5, 1.2]))

    def test_rising_curve_fails(self):
        with self.assertRaises(vco.BenchError):
            vco.crossing_control([0.45, 1.35], [0.8, 1.2])


if __name__ == "__main__":
    unittest.main()
