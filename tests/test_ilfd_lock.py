import math
import pathlib
import sys
import unittest

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import edges  # noqa: E402
import ilfd  # noqa: E402

INPUT = 1e-9
STEP = ilfd.RESOLUTION_GHZ


class WindowCountTest(unittest.TestCase):
    WINDOW = 64 / 50e6

    def test_count_at_the_target_rate(self):
        # fin at 0.5 GHz gives 640 edges in the window, 64 div periods
        rises = 0.3e-9 + 2e-9 * numpy.arange(700)
        self.assertEqual(ilfd.window_count(rises, 0.2e-9), 64)

    def test_whole_periods_only(self):
        # 639 fin edges inside the window are 63 div periods
        rises = 1e-9 + 2e-9 * numpy.arange(639)
        self.assertEqual(ilfd.window_count(rises, 0.5e-9), 63)

    def test_edges_outside_the_window_are_left_out(self):
        rises = numpy.concatenate([0.1e-9 * numpy.arange(50), 10e-9 + 2e-9 * numpy.arange(400),
                                   10e-9 + self.WINDOW + 1e-9 * numpy.arange(100)])
        self.assertEqual(ilfd.window_count(rises, 10e-9), 40)

    def test_late_start_counts_less(self):
        rises = 300e-9 + 2e-9 * numpy.arange(700)
        self.assertEqual(ilfd.window_count(rises, 0), 49)

    def test_stopped_ring_counts_zero(self):
        self.assertEqual(ilfd.window_count([], 0), 0)


class CountFromRateTest(unittest.TestCase):

    def test_target_and_whole_periods(self):
        self.assertEqual(ilfd.count_from_rate(0.5e9), 64)
        self.assertEqual(ilfd.count_from_rate(0.4958e9), 63)
        self.assertEqual(ilfd.count_from_rate(0.25e9), 32)
        self.assertEqual(ilfd.count_from_rate(1e9), 128)

    def test_bad_rate_fails(self):
        for hz in (-1.0, math.nan, math.inf):
            with self.assertRaises(edges.WaveformError):
                ilfd.count_from_rate(hz)


class SteadyRateTest(unittest.TestCase):

    def test_rate_of_a_running_ring(self):
        rises = 0.7e-9 + 2.1e-9 * numpy.arange(60)
        self.assertAlmostEqual(ilfd.steady_rate(rises, 20e-9) / 1e6, 1e3 / 2.1, places=6)

    def test_ring_not_running_at_the_opening_is_refused(self):
        # starts 30 ns after the window opens
        rises = 50e-9 + 2e-9 * numpy.arange(60)
        self.assertIsNone(ilfd.steady_rate(rises, 20e-9))
        # stopped for a while across the opening
        rises = numpy.concatenate([2e-9 * numpy.arange(5), 19e-9 + 2e-9 * numpy.arange(60)])
        self.assertIsNone(ilfd.steady_rate(rises, 15e-9))

    def test_too_few_edges_are_refused(self):
        rises = 2e-9 * numpy.arange(20)
        self.assertIsNone(ilfd.steady_rate(rises, 5e-9))
        self.assertIsNone(ilfd.steady_rate([], 0))

    def test_rate_still_moving_is_refused(self):
        periods = numpy.linspace(2e-9, 2.4e-9, 60)
        self.assertIsNone(ilfd.steady_rate(numpy.cumsum(periods), 10e-9))


class RingStartTest(unittest.TestCase):

    def test_train_from_its_first_edge(self):
        rises = 70e-9 + 2e-9 * numpy.arange(200)
        self.assertAlmostEqual(ilfd.ring_start(rises, 2e-9, 400e-9, 2e-9), 68e-9)

    def test_enable_glitch_is_not_a_start(self):
        rises = numpy.concatenate([[8e-9], 150e-9 + 2.5e-9 * numpy.arange(100)])
        self.assertAlmostEqual(ilfd.ring_start(rises, 2e-9, 390e-9, 2.5e-9), 148e-9)

    def test_slow_growth_counts_from_the_first_regular_edge(self):
        rises = numpy.concatenate([[40e-9, 46e-9, 51e-9], 53e-9 + 2e-9 * numpy.arange(150)])
        self.assertAlmostEqual(ilfd.ring_start(rises, 0, 340e-9, 2e-9), 51e-9)

    def test_ring_that_stopped_is_no_start(self):
        rises = 20e-9 + 2e-9 * numpy.arange(50)
        self.assertEqual(ilfd.ring_start(rises, 0, 400e-9, 2e-9), math.inf)
        self.assertEqual(ilfd.ring_start([], 0, 400e-9, 2e-9), math.inf)
        self.assertEqual(ilfd.ring_start(rises, 0, 110e-9, 0), math.inf)


class AcceptanceTest(unittest.TestCase):

    def test_window_around_the_target(self):
        accepted = [count for count in range(40, 90) if ilfd.accepted(count)]
        self.assertEqual(accepted, list(range(59, 66)))

    def test_other_target(self):
        self.assertTrue(ilfd.accepted(75, 80))
        self.assertFalse(ilfd.accepted(74, 80))
        self.assertTrue(ilfd.accepted(81, 80))
        self.assertFalse(ilfd.accepted(82, 80))


class TapTest(unittest.TestCase):

    def wave(self, low, high, start=0.0):
        time = numpy.linspace(0, 12e-9, 1201)
        middle, half = 0.5 * (low + high), 0.5 * (high - low)
        tap = middle + half * numpy.sin(2 * numpy.pi * 1e9 * (time - start))
        tap[time < 2e-9] = 1.8
        return time, tap

    def test_levels_after_the_settle(self):
        low, high = ilfd.tap_levels(*self.wave(0.7, 1.65), 6e-9)
        self.assertAlmostEqual(low, 0.7, places=3)
        self.assertAlmostEqual(high, 1.65, places=3)

    def test_start_is_left_out(self):
        low, high = ilfd.tap_levels(*self.wave(1.2, 1.64), 3e-9)
        self.assertAlmostEqual(high, 1.64, places=3)

    def test_still_tap_fails(self):
        time = numpy.linspace(0, 12e-9, 1201)
        with self.assertRaises(edges.WaveformError):
            ilfd.tap_levels(time, numpy.full(time.size, 1.8), 6e-9)
        with self.assertRaises(edges.WaveformError):
            ilfd.tap_levels(time, numpy.full(time.size, 1.8), 13e-9)

    def test_source_resistance(self):
        self.assertAlmostEqual(ilfd.source_ohm(1.2, 1.64, 0.22e-3), 2000.0)
        self.assertAlmostEqual(ilfd.source_ohm(0.7, 1.6, 0.3e-3), 3000.0)
        for bad in ((1.6, 1.2, 1e-4), (1.2, 1.6, 0.0), (1.2, 1.6, float("nan"))):
            with self.assertRaises(edges.WaveformError):
                ilfd.source_ohm(*bad)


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
    def divider(counts):
        return lambda code: counts[code]

    def linear(self, offset, slope=3):
        return self.divider([offset + slope * code for code in range(1 << ilfd.TRIM_BITS)])

    def test_trials_and_result(self):
        top = 1 << (ilfd.TRIM_BITS - 1)
        code, count, ok, trials = ilfd.search_trim(self.linear(64 - 3 * 5 - 1))
        self.assertEqual(code, 5)
        self.assertEqual(count, 63)
        self.assertTrue(ok)
        self.assertEqual(trials[0][0], top)
        self.assertEqual(len(trials), ilfd.TRIM_BITS + 1)
        self.assertEqual(trials[-1], (5, 63))

    def test_every_crossing_gives_the_largest_slow_code(self):
        for last in range(1 << ilfd.TRIM_BITS):
            counts = [60 if code <= last else 67 for code in range(1 << ilfd.TRIM_BITS)]
            code, count, ok, _ = ilfd.search_trim(self.divider(counts))
            self.assertEqual((code, count, ok), (last, 60, True))

    def test_verify_window(self):
        # one step of 4 counts under the target is kept, a step of 6 is not
        self.assertTrue(ilfd.search_trim(self.linear(59 - 4 * 9, 4))[2])
        self.assertFalse(ilfd.search_trim(self.linear(58 - 6 * 9, 6))[2])

    def test_ends_of_the_range_fail_the_verify(self):
        code, count, ok, _ = ilfd.search_trim(self.divider([70] * (1 << ilfd.TRIM_BITS)))
        self.assertEqual((code, ok), (0, False))
        code, count, ok, _ = ilfd.search_trim(self.divider([20] * (1 << ilfd.TRIM_BITS)))
        self.assertEqual((code, ok), ((1 << ilfd.TRIM_BITS) - 1, False))

    def test_stopped_ring_reads_too_slow(self):
        counts = [0] * 4 + [50 + code for code in range(4, 1 << ilfd.TRIM_BITS)]
        code, count, ok, _ = ilfd.search_trim(self.divider(counts))
        self.assertEqual((code, count), (13, 63))

    def test_verdict_sign_matters(self):
        # a divider that slows with the code runs the search to an end
        falling = self.divider([90 - 3 * code for code in range(1 << ilfd.TRIM_BITS)])
        self.assertFalse(ilfd.search_trim(falling)[2])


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
        # the loop and trim_top benches unpack exactly these two
        bench = ilfd.Bench(None)
        bench.calibrations[27] = ilfd.CalibrationResult(3, 62, True, [], 0.493e9, 50e-9)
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
