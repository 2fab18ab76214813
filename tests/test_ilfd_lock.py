import pathlib
import sys
import unittest

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import edges  # noqa: E402
import ilfd  # noqa: E402

INPUT = 1e-9
STEP = ilfd.RESOLUTION_GHZ


class FreeRunningTest(unittest.TestCase):

    def test_mean_frequency(self):
        rises = 5e-9 + 2.1e-9 * numpy.arange(12)
        hz = ilfd.free_running_hz(rises, 4e-9, 40e-9)
        self.assertAlmostEqual(hz / 1e6, 1e3 / 2.1, places=6)

    def test_edges_outside_the_window_are_ignored(self):
        rises = numpy.concatenate([[0.5e-9, 1.0e-9], 10e-9 + 2e-9 * numpy.arange(12)])
        self.assertAlmostEqual(ilfd.free_running_hz(rises, 5e-9, 40e-9) / 1e6, 500.0, places=6)

    def test_stopped_divider_reads_its_count(self):
        self.assertEqual(ilfd.free_running_hz([], 0, 20e-9), 0)
        self.assertAlmostEqual(ilfd.free_running_hz([10e-9, 12e-9], 0, 20e-9), 1e8)

    def test_empty_window_fails(self):
        with self.assertRaises(edges.WaveformError):
            ilfd.free_running_hz([1e-9, 2e-9, 3e-9], 5e-9, 5e-9)


class TrimCountTest(unittest.TestCase):
    WINDOW = 64 / 50e6

    def count(self, fin_period, phase=0.3e-9):
        rises = phase + fin_period * numpy.arange(30)
        return ilfd.trim_count(rises, 1e-9, 1e-9 + 16 * fin_period)

    def test_count_at_the_target_rate(self):
        # div at exactly 50 MHz fits 64 periods in 64 reference cycles
        self.assertEqual(self.count(2e-9), 64)

    def test_whole_periods_only(self):
        # 0.4958 GHz at fin gives 63.46 div periods: the window opens on a div edge, so 63
        self.assertEqual(self.count(1 / 0.4958e9), 63)
        self.assertEqual(self.count(1 / 0.5e9 * 0.999), 64)
        self.assertEqual(self.count(1 / 0.5e9 * 1.001), 63)

    def test_rate_and_count_move_together(self):
        self.assertEqual(self.count(1e-9), 128)
        self.assertEqual(self.count(4e-9), 32)

    def test_phase_of_the_edges_does_not_matter(self):
        for phase in (0.0, 0.5e-9, 1.3e-9, 1.99e-9):
            self.assertEqual(self.count(1 / 0.4958e9, phase), 63)

    def test_stopped_divider_counts_zero(self):
        self.assertEqual(ilfd.trim_count([], 0, 20e-9), 0)
        self.assertEqual(ilfd.trim_count([3e-9], 0, 20e-9), 6)

    def test_empty_window_fails(self):
        with self.assertRaises(edges.WaveformError):
            ilfd.trim_count([1e-9, 2e-9, 3e-9], 5e-9, 4e-9)

    def test_threshold_decides_too_slow(self):
        self.assertFalse(self.count(2e-9) < ilfd.TARGET_COUNT)
        self.assertTrue(self.count(2.002e-9) < ilfd.TARGET_COUNT)


class DivisionTest(unittest.TestCase):
    RATIO = 20

    def locked(self, count=9, phase=0.37e-9):
        return phase + self.RATIO * INPUT * numpy.arange(count)

    def check(self, rises):
        return ilfd.divides(rises, INPUT, 0.1e-9, self.RATIO, 6)

    def test_locked_train_divides(self):
        self.assertTrue(self.check(self.locked()))

    def test_small_jitter_divides(self):
        rises = self.locked() + 0.05 * INPUT * numpy.array([1, -1, 1, -1, 1, -1, 1, -1, 1])
        self.assertTrue(self.check(rises))

    def test_missing_edge_fails(self):
        self.assertFalse(self.check(numpy.delete(self.locked(12), 4)))

    def test_extra_edge_fails(self):
        rises = numpy.sort(numpy.append(self.locked(), self.locked()[3] + 7 * INPUT))
        self.assertFalse(self.check(rises))

    def test_slipped_divider_cycle_fails(self):
        rises = self.locked()
        rises[5:] += 2 * INPUT
        self.assertFalse(self.check(rises))

    def test_half_and_double_rate_fail(self):
        self.assertFalse(self.check(0.37e-9 + 2 * self.RATIO * INPUT * numpy.arange(9)))
        self.assertFalse(self.check(0.37e-9 + 0.5 * self.RATIO * INPUT * numpy.arange(18)))

    def test_slow_drift_fails_on_the_grid(self):
        # each period 0.15 input periods long passes one by one, but the phase walks 0.9 periods
        rises = 0.37e-9 + (self.RATIO + 0.15) * INPUT * numpy.arange(9)
        self.assertFalse(self.check(rises))

    def test_settling_edges_are_left_out(self):
        rises = numpy.concatenate([[0.2e-9, 3.1e-9], 10e-9 + self.locked()])
        self.assertTrue(ilfd.divides(rises, INPUT, 9e-9, self.RATIO, 6))
        self.assertFalse(ilfd.divides(rises, INPUT, 0, self.RATIO, 6))

    def test_too_few_edges_fail(self):
        self.assertFalse(self.check(self.locked(6)))
        self.assertFalse(self.check([]))

    def test_bad_arguments_fail(self):
        with self.assertRaises(edges.WaveformError):
            ilfd.divides(self.locked(), 0, 0, self.RATIO, 6)
        with self.assertRaises(edges.WaveformError):
            ilfd.divides(self.locked(), INPUT, 0, self.RATIO, 0)


class TrimSearchTest(unittest.TestCase):

    @staticmethod
    def divider(threshold):
        """A divider whose rate rises with the code and crosses the target above THRESHOLD."""
        return lambda code: code <= threshold

    def test_tried_codes_and_result(self):
        code, tried = ilfd.search_trim(self.divider(5))
        self.assertEqual(tried, [8, 4, 6, 5])
        self.assertEqual(code, 5)

    def test_every_crossing_gives_the_largest_slow_code(self):
        for threshold in range(-1, 16):
            code, tried = ilfd.search_trim(self.divider(threshold))
            self.assertEqual(code, max(threshold, 0))
            self.assertEqual(tried[0], 8)
            self.assertEqual(len(tried), 4)

    def test_verdict_sign_matters(self):
        # a search that keeps bits when the divider is fast would run to the other end
        self.assertEqual(ilfd.search_trim(lambda code: True)[0], 15)
        self.assertEqual(ilfd.search_trim(lambda code: False)[0], 0)
        self.assertNotEqual(ilfd.search_trim(lambda code: code > 5)[0], 5)


class SteerShareTest(unittest.TestCase):

    def test_known_share(self):
        self.assertAlmostEqual(ilfd.steer_percent(-1.5e-6, -3.5e-6), 30.0)
        self.assertAlmostEqual(ilfd.steer_percent(3e-6, 1e-6), 75.0)

    def test_sides_in_both_orders(self):
        # the vref side is the one that feeds the unit current
        self.assertAlmostEqual(ilfd.steer_percent(1e-6, 4e-6), 20.0)
        self.assertAlmostEqual(ilfd.steer_percent(4e-6, 1e-6), 80.0)

    def test_limits_show(self):
        self.assertEqual(ilfd.steer_percent(0.0, -5e-6), 0.0)
        self.assertEqual(ilfd.steer_percent(-5e-6, 0.0), 100.0)

    def test_bad_currents_fail(self):
        for ref, rep in ((0.0, 0.0), (1e-6, -1e-6), (float("nan"), 1e-6), (1e-6, float("inf")), ("1e-6", 1e-6),
                         (None, 1e-6)):
            with self.assertRaises(edges.WaveformError):
                ilfd.steer_percent(ref, rep)


class SupplyRangeTest(unittest.TestCase):

    def bench(self, low_fails_at):
        bench = ilfd.Bench(type("Corner", (), {"vdd": 1.8})())
        seen = []

        def fin_divides(ghz, code, boost, temp, supply=None):
            seen.append((ghz, supply))
            return not (supply == low_fails_at and ghz < 0.95)
        bench.fin_divides = fin_divides
        return bench, seen

    def test_rows_only_at_both_supplies(self):
        bench, seen = self.bench(None)
        self.assertEqual(bench.supply_range(7, 27), ((0.90, True), (1.10, True)))
        self.assertEqual(sorted(set(supply for _, supply in seen)), [1.71, 1.89])
        self.assertEqual(sorted(set(ghz for ghz, _ in seen)), [0.90, 1.10])

    def test_worst_supply_sets_the_edge(self):
        for supply in (1.71, 1.89):
            bench, _ = self.bench(supply)
            low, high = bench.supply_range(7, 27)
            self.assertFalse(low[1])
            self.assertGreater(low[0], 0.90)
            self.assertEqual(high, (1.10, True))


class TrimApiTest(unittest.TestCase):

    def test_trim_returns_the_code_and_the_rate(self):
        # the loop bench unpacks exactly these two
        bench = ilfd.Bench(None)
        bench.free_count = lambda code, temp: (60 + code if code <= 6 else 80, 0.49e9 + code * 1e6)
        code, hz = bench.trim(27)
        self.assertEqual(code, 3)
        self.assertAlmostEqual(hz, 0.493e9)


class EdgeSearchTest(unittest.TestCase):

    @staticmethod
    def band(low, high):
        return lambda ghz: low <= ghz <= high

    def test_edges_within_resolution(self):
        divides_at = self.band(0.62, 1.37)
        low, low_bound = ilfd.edge_search(divides_at, 0.9, 0.45)
        high, high_bound = ilfd.edge_search(divides_at, 1.1, 1.6)
        self.assertTrue(0.62 <= low <= 0.62 + STEP)
        self.assertTrue(1.37 - STEP <= high <= 1.37)
        self.assertFalse(low_bound or high_bound)

    def test_span_end_is_a_bound_when_it_divides(self):
        calls = []

        def divides_at(ghz):
            calls.append(ghz)
            return True

        self.assertEqual(ilfd.edge_search(divides_at, 1.1, 1.6), (1.6, True))
        self.assertEqual(calls, [1.6])

    def test_step_count_is_fixed(self):
        calls = []

        def divides_at(ghz):
            calls.append(ghz)
            return ghz > 0.8

        ilfd.edge_search(divides_at, 0.9, 0.45)
        # the span end, then ceil(log2(0.45 / 0.0625)) = 3 steps
        self.assertEqual(len(calls), 4)

    def test_no_span_fails(self):
        with self.assertRaises(ValueError):
            ilfd.edge_search(lambda ghz: True, 1.0, 1.0)
        with self.assertRaises(ValueError):
            ilfd.edge_search(lambda ghz: True, 1.0, 1.6, resolution=0)


class RangeSearchTest(unittest.TestCase):

    @staticmethod
    def band(low, high, calls=None):
        def divides_at(ghz):
            if calls is not None:
                calls.append(ghz)
            return low <= ghz <= high
        return divides_at

    def test_rows_then_span_ends(self):
        calls = []
        found = ilfd.range_search(self.band(0.3, 1.9, calls), (0.9, 1.1), (0.45, 1.6))
        self.assertEqual(found, ((0.45, True), (1.6, True)))
        self.assertEqual(calls, [0.9, 0.45, 1.1, 1.6])

    def test_edges_inside_the_span_on_both_sides(self):
        (low, low_bound), (high, high_bound) = ilfd.range_search(self.band(0.7, 1.2), (0.9, 1.1), (0.45, 1.6))
        self.assertTrue(0.7 <= low <= 0.7 + STEP and 1.2 - STEP <= high <= 1.2)
        self.assertFalse(low_bound or high_bound)

    def test_row_at_the_span_end_is_a_bound(self):
        calls = []
        found = ilfd.range_search(self.band(0.5, 1.7, calls), (0.6, 1.6), (0.45, 1.6))
        self.assertEqual(found[1], (1.6, True))
        self.assertEqual(calls.count(1.6), 1)

    def test_failing_row_moves_the_search_inwards(self):
        (low, low_bound), (high, high_bound) = ilfd.range_search(self.band(0.95, 1.05), (0.9, 1.1), (0.45, 1.6))
        self.assertTrue(0.95 <= low < 1.0 and 1.0 < high <= 1.05)
        self.assertFalse(low_bound or high_bound)
        (low, _), (high, _) = ilfd.range_search(self.band(0.5, 1.55), (0.6, 1.6), (0.45, 1.6))
        self.assertTrue(1.55 - STEP <= high <= 1.55)
        self.assertTrue(0.5 <= low <= 0.5 + STEP)

    def test_span_ends_first(self):
        calls = []
        found = ilfd.range_search(self.band(0.3, 1.9, calls), (0.9, 1.1), (0.45, 1.6), rows_first=False)
        self.assertEqual(found, ((0.45, True), (1.6, True)))
        self.assertEqual(calls, [0.45, 1.6])

    def test_failing_span_end_runs_the_row_then_bisects(self):
        calls = []
        (low, low_bound), (high, high_bound) = ilfd.range_search(self.band(0.3, 1.21, calls), (0.9, 1.1), (0.45, 1.6),
                                                                 rows_first=False)
        self.assertEqual((low, low_bound), (0.45, True))
        self.assertFalse(high_bound)
        self.assertTrue(1.21 - STEP <= high <= 1.21)
        self.assertEqual(calls[:3], [0.45, 1.6, 1.1])

    def test_no_division_at_the_centre_fails(self):
        with self.assertRaises(edges.WaveformError):
            ilfd.range_search(self.band(1.2, 1.3), (0.9, 1.1), (0.45, 1.6))


class ConfirmTest(unittest.TestCase):

    def test_edge_that_divides_is_kept(self):
        self.assertEqual(ilfd.confirm_edge(lambda ghz: True, 1.42, 1.0), 1.42)

    def test_steps_inwards_on_both_sides(self):
        self.assertAlmostEqual(ilfd.confirm_edge(lambda ghz: ghz <= 1.405, 1.42, 1.0), 1.40)
        self.assertAlmostEqual(ilfd.confirm_edge(lambda ghz: ghz >= 0.615, 0.60, 1.0), 0.62)

    def test_steps_stop_at_the_inside_point(self):
        calls = []

        def divides_at(ghz):
            calls.append(ghz)
            return False

        with self.assertRaises(edges.WaveformError):
            ilfd.confirm_edge(divides_at, 1.02, 1.0)
        self.assertEqual(len(calls), 3)

    def test_disagreement_fails(self):
        with self.assertRaises(edges.WaveformError):
            ilfd.confirm_edge(lambda ghz: False, 1.42, 1.0)


class WorstRangeTest(unittest.TestCase):

    @staticmethod
    def measured(low, high):
        return (low, False), (high, False)

    def test_worst_of_unequal_ranges_in_both_orders(self):
        cold, hot = self.measured(0.52, 1.48), self.measured(0.61, 1.39)
        self.assertEqual(ilfd.worst_range([cold, hot]), self.measured(0.61, 1.39))
        self.assertEqual(ilfd.worst_range([hot, cold]), self.measured(0.61, 1.39))
        crossed = [self.measured(0.5, 1.3), self.measured(0.6, 1.5)]
        self.assertEqual(ilfd.worst_range(crossed), self.measured(0.6, 1.3))
        self.assertEqual(ilfd.worst_range(crossed[::-1]), self.measured(0.6, 1.3))

    def test_bound_flag_follows_the_worst_edge(self):
        bounded = ((0.45, True), (1.6, True))
        hot = ((0.45, True), (1.19, False))
        self.assertEqual(ilfd.worst_range([bounded, hot]), ((0.45, True), (1.19, False)))
        self.assertEqual(ilfd.worst_range([hot, bounded]), ((0.45, True), (1.19, False)))
        self.assertEqual(ilfd.worst_range([bounded, bounded]), bounded)

    def test_no_range_fails(self):
        with self.assertRaises(ValueError):
            ilfd.worst_range([])


class RunCommandTest(unittest.TestCase):

    def lines(self, code, boost, ghz):
        return ilfd.run_commands(1.8, code, boost, ghz, -40, 20e-9, 20e-12, "v(fin)")

    def test_code_bits_and_boost(self):
        lines = self.lines(9, True, 1.1)
        self.assertIn("alter vtrim0 = 1.8", lines)
        self.assertIn("alter vtrim1 = 0", lines)
        self.assertIn("alter vtrim2 = 0", lines)
        self.assertIn("alter vtrim3 = 1.8", lines)
        self.assertIn("alter vboost = 1.8", lines)
        self.assertIn("alter vtrim0 = 0", self.lines(6, False, 1.1))
        self.assertIn("alter vboost = 0", self.lines(6, False, 1.1))

    def test_temperature_and_input(self):
        lines = self.lines(8, False, 1.1)
        self.assertEqual(lines[0], "option temp=-40")
        self.assertIn("alter @vtap_p[sin] = [ 1.42 0.22 1.100000e+09 ]", lines)
        self.assertIn("alter @vtap_n[sin] = [ 1.42 -0.22 1.100000e+09 ]", lines)

    def test_stopped_input_sits_at_vdd(self):
        lines = self.lines(8, False, None)
        self.assertIn("alter @vtap_p[sin] = [ 1.8 0 1.000000e+09 ]", lines)
        self.assertIn("alter @vtap_n[sin] = [ 1.8 -0 1.000000e+09 ]", lines)

    def test_supply_moves_vdda_and_the_taps(self):
        lines = ilfd.run_commands(1.8, 8, False, 1.1, 27, 20e-9, 20e-12, "v(fin)", 1.71)
        for source in ("vdda", "vcore", "vbias"):
            self.assertIn(f"alter {source} = 1.71", lines)
        self.assertIn("alter vtrim3 = 1.8", lines)
        self.assertIn("alter @vtap_p[sin] = [ 1.33 0.22 1.100000e+09 ]", lines)
        self.assertIn("alter @vtap_n[sin] = [ 1.33 -0.22 1.100000e+09 ]", lines)
        lines = ilfd.run_commands(1.8, 8, False, None, 27, 20e-9, 20e-12, "v(fin)", 1.89)
        self.assertIn("alter @vtap_p[sin] = [ 1.89 0 1.000000e+09 ]", lines)

    def test_nominal_supply_by_default(self):
        for source in ("vdda", "vcore", "vbias"):
            self.assertIn(f"alter {source} = 1.8", self.lines(8, False, 1.1))

    def test_run_and_waveform(self):
        lines = self.lines(8, False, 1.1)
        self.assertIn("tran 2.0000e-11 2.000000e-08 0 2.0000e-11", lines)
        self.assertIn("wrdata waves.dat v(fin)", lines)
        self.assertEqual(lines[-1], "destroy all")


if __name__ == "__main__":
    unittest.main()
