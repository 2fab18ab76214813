import pathlib
import sys
import unittest

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import edges  # noqa: E402
import ilfd  # noqa: E402

INPUT = 1e-9


class FreeRunningTest(unittest.TestCase):

    def test_mean_frequency(self):
        rises = 5e-9 + 21e-9 * numpy.arange(6)
        hz = ilfd.free_running_hz(rises, 4e-9, 120e-9)
        self.assertAlmostEqual(hz / 1e6, 1e3 / 21, places=6)

    def test_edges_outside_the_window_are_ignored(self):
        rises = numpy.concatenate([[0.5e-9, 1.0e-9], 10e-9 + 20e-9 * numpy.arange(4)])
        self.assertAlmostEqual(ilfd.free_running_hz(rises, 5e-9, 80e-9) / 1e6, 50.0, places=6)

    def test_stopped_divider_counts_zero(self):
        self.assertEqual(ilfd.free_running_hz([], 0, 64e-9), 0)
        self.assertAlmostEqual(ilfd.free_running_hz([10e-9, 50e-9], 0, 64e-9), 2 / 64e-9)

    def test_empty_window_fails(self):
        with self.assertRaises(edges.WaveformError):
            ilfd.free_running_hz([1e-9, 2e-9, 3e-9], 5e-9, 5e-9)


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


class EdgeSearchTest(unittest.TestCase):

    @staticmethod
    def band(low, high):
        return lambda ghz: low <= ghz <= high

    def test_edges_within_resolution(self):
        divides_at = self.band(0.62, 1.37)
        low = ilfd.edge_search(divides_at, 1.0, 0.45)
        high = ilfd.edge_search(divides_at, 1.0, 1.6)
        self.assertTrue(0.62 <= low <= 0.63)
        self.assertTrue(1.36 <= high <= 1.37)

    def test_span_end_is_returned_when_it_divides(self):
        calls = []

        def divides_at(ghz):
            calls.append(ghz)
            return True

        self.assertEqual(ilfd.edge_search(divides_at, 1.0, 1.6), 1.6)
        self.assertEqual(calls, [1.6])

    def test_step_count_is_fixed(self):
        calls = []

        def divides_at(ghz):
            calls.append(ghz)
            return ghz > 0.8

        ilfd.edge_search(divides_at, 1.0, 0.45)
        # the span end, then ceil(log2(0.55 / 0.01)) = 6 steps
        self.assertEqual(len(calls), 7)

    def test_no_span_fails(self):
        with self.assertRaises(ValueError):
            ilfd.edge_search(lambda ghz: True, 1.0, 1.0)
        with self.assertRaises(ValueError):
            ilfd.edge_search(lambda ghz: True, 1.0, 1.6, resolution=0)


class ConfirmTest(unittest.TestCase):

    def test_edge_that_divides_is_kept(self):
        self.assertEqual(ilfd.confirm_edge(lambda ghz: True, 1.42, 1.0), 1.42)

    def test_steps_inwards_on_both_sides(self):
        self.assertAlmostEqual(ilfd.confirm_edge(lambda ghz: ghz <= 1.405, 1.42, 1.0), 1.40)
        self.assertAlmostEqual(ilfd.confirm_edge(lambda ghz: ghz >= 0.615, 0.60, 1.0), 0.62)

    def test_disagreement_fails(self):
        with self.assertRaises(edges.WaveformError):
            ilfd.confirm_edge(lambda ghz: False, 1.42, 1.0)


class WorstRangeTest(unittest.TestCase):

    def test_worst_of_unequal_ranges_in_both_orders(self):
        cold, hot = (0.52, 1.48), (0.61, 1.39)
        self.assertEqual(ilfd.worst_range([cold, hot]), (0.61, 1.39))
        self.assertEqual(ilfd.worst_range([hot, cold]), (0.61, 1.39))
        self.assertEqual(ilfd.worst_range([(0.5, 1.3), (0.6, 1.5)]), (0.6, 1.3))

    def test_no_range_fails(self):
        with self.assertRaises(ValueError):
            ilfd.worst_range([])


if __name__ == "__main__":
    unittest.main()
