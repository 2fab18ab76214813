import math
import pathlib
import sys
import unittest

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import edges  # noqa: E402
import trim_top  # noqa: E402

VDD = 1.8


class LogicCountTest(unittest.TestCase):

    def test_target_rate_counts_the_target(self):
        self.assertEqual(trim_top.logic_count(50e6), 64)

    def test_whole_periods_only(self):
        # 0.4958 GHz at fin is 63.46 div periods in the window
        self.assertEqual(trim_top.logic_count(49.58e6), 63)
        self.assertEqual(trim_top.logic_count(49.99e6), 63)
        self.assertEqual(trim_top.logic_count(50.01e6), 64)

    def test_count_follows_the_rate(self):
        self.assertEqual(trim_top.logic_count(25e6), 32)
        self.assertEqual(trim_top.logic_count(100e6), 128)

    def test_threshold_keeps_a_slow_code_only(self):
        self.assertTrue(trim_top.logic_count(49.9e6) < trim_top.TARGET_COUNT)
        self.assertFalse(trim_top.logic_count(50.1e6) < trim_top.TARGET_COUNT)

    def test_bad_rate_fails(self):
        for rate in (-1.0, math.nan, math.inf):
            with self.assertRaises(edges.WaveformError):
                trim_top.logic_count(rate)


class DivRateTest(unittest.TestCase):

    def test_rate_from_one_period(self):
        rises = 3e-9 + 20.5e-9 * numpy.arange(5)
        self.assertAlmostEqual(trim_top.div_rate(rises, 20e-9) / 1e6, 1e3 / 20.5, places=6)

    def test_edges_before_the_settle_are_left_out(self):
        rises = [1e-9, 9e-9, 21e-9, 41e-9]
        self.assertAlmostEqual(trim_top.div_rate(rises, 20e-9) / 1e6, 50.0, places=6)

    def test_too_few_edges_fail(self):
        with self.assertRaises(edges.WaveformError):
            trim_top.div_rate([1e-9, 25e-9], 20e-9)
        with self.assertRaises(edges.WaveformError):
            trim_top.div_rate([], 0)

    def test_slipped_period_fails(self):
        with self.assertRaises(edges.WaveformError):
            trim_top.div_rate([0, 20e-9, 60e-9], 0, count=3)
        with self.assertRaises(edges.WaveformError):
            trim_top.div_rate([0, 40e-9, 60e-9], 0, count=3)


class SearchTest(unittest.TestCase):
    CODES = 1 << trim_top.BITS
    TOP = 1 << (trim_top.BITS - 1)

    def run_search(self, counts):
        return trim_top.search(lambda code: counts[code])

    def test_rising_rate_finds_the_last_slow_code(self):
        # count 40 + 3 x code: codes up to 7 are below 64
        code, count, ok, trials = self.run_search([40 + 3 * code for code in range(self.CODES)])
        self.assertEqual(code, 7)
        self.assertEqual(count, 61)
        self.assertTrue(ok)
        self.assertEqual(trials[0][0], self.TOP)
        self.assertEqual(trials[-1], (7, 61))
        self.assertEqual(len(trials), trim_top.BITS + 1)

    def test_count_at_the_target_is_not_kept(self):
        counts = [56 + code for code in range(self.CODES)]
        code, count, ok, _ = self.run_search(counts)
        self.assertEqual(code, 7)
        self.assertEqual(count, 63)
        self.assertTrue(ok)

    def test_msb_kept_when_slow(self):
        counts = [64 - 2 * self.TOP - 1 + 2 * code for code in range(self.CODES)]
        code, count, ok, trials = self.run_search(counts)
        self.assertEqual((code, count, ok), (self.TOP, 63, True))
        self.assertEqual(trials[0], (self.TOP, 63))

    def test_verify_window_is_the_logic_rule(self):
        self.assertEqual(trim_top.TOLERANCE, (5, 1))
        for low, ok in ((59, True), (58, False)):
            counts = [low if code <= 3 else 66 for code in range(self.CODES)]
            self.assertEqual(self.run_search(counts)[1:3], (low, ok))

    def test_falling_rate_runs_to_an_end(self):
        code, _, ok, _ = self.run_search([100 - 2 * code for code in range(self.CODES)])
        self.assertEqual(code, 0)
        self.assertFalse(ok)


class TrimStepTest(unittest.TestCase):

    def test_slope_of_a_line(self):
        rates = {8: 0.48e9, 12: 0.62e9, 10: 0.55e9, 9: 0.515e9}
        self.assertAlmostEqual(trim_top.trim_step(rates) / 1e6, 35.0, places=3)

    def test_order_does_not_matter(self):
        forward = {4: 0.3e9, 6: 0.4e9, 7: 0.46e9}
        backward = {7: 0.46e9, 6: 0.4e9, 4: 0.3e9}
        self.assertAlmostEqual(trim_top.trim_step(forward), trim_top.trim_step(backward))

    def test_falling_or_single_rate_fails(self):
        with self.assertRaises(edges.WaveformError):
            trim_top.trim_step({8: 0.5e9, 12: 0.4e9})
        with self.assertRaises(edges.WaveformError):
            trim_top.trim_step({8: 0.5e9})


class RuntTest(unittest.TestCase):
    STEP = 10e-12

    def square(self, period=2e-9, cycles=10):
        time = numpy.arange(0, cycles * period, self.STEP)
        return time, numpy.where((time % period) < period / 2, VDD, 0.0)

    def test_clean_clock_has_none(self):
        time, value = self.square()
        self.assertEqual(trim_top.runts(time, value, VDD, 0, time[-1])[0], 0)

    def test_narrow_pulse_is_caught(self):
        time, value = self.square()
        value[(time > 3.2e-9) & (time < 3.4e-9)] = VDD
        self.assertEqual(trim_top.runts(time, value, VDD, 0, time[-1])[0], 2)

    def test_narrow_gap_is_caught(self):
        time, value = self.square()
        value[(time > 4.1e-9) & (time < 4.3e-9)] = 0.0
        self.assertEqual(trim_top.runts(time, value, VDD, 0, time[-1])[0], 2)

    def test_partial_swing_is_caught(self):
        time, value = self.square()
        value[(time > 3.0e-9) & (time < 4.0e-9)] = 0.6 * VDD
        self.assertEqual(trim_top.runts(time, value, VDD, 0, time[-1])[0], 1)

    def test_small_bump_is_not_a_runt(self):
        time, value = self.square()
        value[(time > 3.3e-9) & (time < 3.7e-9)] = 0.25 * VDD
        self.assertEqual(trim_top.runts(time, value, VDD, 0, time[-1])[0], 0)
        self.assertAlmostEqual(trim_top.runts(time, value, VDD, 0, time[-1])[1], 0.25 * VDD)

    def test_levels_inside_the_rail_bands_are_no_excursion(self):
        time, value = self.square()
        value = numpy.where(value > 0, 0.9 * VDD, 0.15 * VDD)
        self.assertEqual(trim_top.runts(time, value, VDD, 0, time[-1]), (0, 0.0))

    def test_dip_from_high_is_caught(self):
        time, value = self.square()
        value[(time > 4.2e-9) & (time < 4.6e-9)] = 0.55 * VDD
        self.assertEqual(trim_top.runts(time, value, VDD, 0, time[-1])[0], 1)

    def test_pulse_outside_the_window_is_left_out(self):
        time, value = self.square()
        value[(time > 3.2e-9) & (time < 3.4e-9)] = VDD
        self.assertEqual(trim_top.runts(time, value, VDD, 5e-9, time[-1])[0], 0)

    def test_empty_window_fails(self):
        time, value = self.square()
        with self.assertRaises(edges.WaveformError):
            trim_top.runts(time, value, VDD, 30e-9, 40e-9)


if __name__ == "__main__":
    unittest.main()


class DividerStartTest(unittest.TestCase):

    def square(self, first_rise, period=2e-9, end=200e-9):
        time = numpy.arange(0, end, 10e-12)
        phase = numpy.mod(time - first_rise, period) < period / 2
        return time, numpy.where((time >= first_rise) & phase, VDD, 0.0)

    def test_known_start(self):
        time, value = self.square(100e-9)
        self.assertAlmostEqual(trim_top.divider_start(time, value, VDD), 100e-9 - trim_top.ENABLE_AT, delta=20e-12)

    def test_later_start_is_longer(self):
        early = trim_top.divider_start(*self.square(40e-9), VDD)
        late = trim_top.divider_start(*self.square(150e-9), VDD)
        self.assertAlmostEqual(late - early, 110e-9, delta=20e-12)

    def test_falling_edge_is_not_a_start(self):
        time, value = self.square(100e-9)
        self.assertAlmostEqual(trim_top.divider_start(time, VDD - value, VDD), 101e-9 - trim_top.ENABLE_AT, delta=20e-12)

    def test_no_edge_fails(self):
        time = numpy.arange(0, 200e-9, 10e-12)
        with self.assertRaises(edges.WaveformError):
            trim_top.divider_start(time, numpy.zeros_like(time), VDD)


class QuietCurrentTest(unittest.TestCase):

    def test_known_mean(self):
        time = numpy.linspace(0, 30e-9, 3001)
        current = numpy.where(time < 16e-9, 100e-6, 300e-6)
        self.assertAlmostEqual(trim_top.quiet_current(time, current, (12e-9, 20e-9)), 200e-6, delta=0.5e-6)

    def test_window_outside_the_run_fails(self):
        time = numpy.linspace(0, 10e-9, 101)
        with self.assertRaises(edges.WaveformError):
            trim_top.quiet_current(time, numpy.ones_like(time), (12e-9, 20e-9))
