import math
import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import mmd  # noqa: E402

PERIOD = 1e-9
VDD = 1.8


def sampled(function, stop, step=PERIOD / 50):
    times = [i * step for i in range(int(stop / step) + 1)]
    return times, [function(t) for t in times]


def input_edges(count, start=0.25 * PERIOD):
    return [start + k * PERIOD for k in range(count)]


def div_edges(moduli, delay, start=2.25 * PERIOD):
    """Div edges that a perfect divider gives, DELAY after the input edge that ends each period."""
    edges = [start + delay]
    for modulus in moduli:
        edges.append(edges[-1] + modulus * PERIOD)
    return edges


class CodeTest(unittest.TestCase):

    def test_code_bits_in_order(self):
        times = [0.0, 1.0, 2.0]
        bits = ([VDD] * 3, [0.0] * 3, [VDD] * 3)
        self.assertEqual(mmd.code_at(times, bits, 1.0, 0.36, 1.44), 5)
        self.assertEqual(mmd.code_at(times, bits[::-1], 1.0, 0.36, 1.44), 5)
        self.assertEqual(mmd.code_at(times, (bits[1], bits[0], bits[0]), 1.0, 0.36, 1.44), 6)

    def test_mid_level_bit_fails(self):
        with self.assertRaises(mmd.CountError):
            mmd.code_at([0.0, 1.0, 2.0], ([0.9] * 3, [0.0] * 3, [0.0] * 3), 1.0, 0.36, 1.44)

    def test_time_outside_the_run_fails(self):
        with self.assertRaises(mmd.CountError):
            mmd.code_at([0.0, 1.0, 2.0], ([0.0] * 3,) * 3, 5.0, 0.36, 1.44)


class CountTest(unittest.TestCase):

    def test_each_modulus_counted(self):
        moduli = [8, 15, 9, 14, 10, 13, 11, 12]
        edges = div_edges(moduli, 0.4 * PERIOD)
        periods = mmd.count_cycles(input_edges(130), edges, [m - 8 for m in moduli] + [0])
        self.assertEqual([counted for _, _, counted, _ in periods], moduli)
        self.assertEqual([expected for _, expected, _, _ in periods], moduli)

    def test_delay_longer_than_an_input_period(self):
        moduli = [8, 9, 10, 11]
        periods = mmd.count_cycles(input_edges(60), div_edges(moduli, 2.7 * PERIOD), [0, 1, 2, 3, 0])
        self.assertEqual([counted for _, _, counted, _ in periods], moduli)

    def test_delay_near_an_input_edge(self):
        moduli = [15, 8, 15, 8]
        for delay in (0.02 * PERIOD, 0.98 * PERIOD):
            periods = mmd.count_cycles(input_edges(60), div_edges(moduli, delay), [7, 0, 7, 0, 0])
            self.assertEqual([counted for _, _, counted, _ in periods], moduli)

    def test_swallowed_and_extra_cycles_are_seen(self):
        edges = div_edges([10, 10, 10], 0.4 * PERIOD)
        edges[1] -= PERIOD
        periods = mmd.count_cycles(input_edges(60), edges, [2, 2, 2, 2])
        self.assertEqual([counted for _, _, counted, _ in periods], [9, 11, 10])
        edges[1] += 2 * PERIOD
        periods = mmd.count_cycles(input_edges(60), edges, [2, 2, 2, 2])
        self.assertEqual([counted for _, _, counted, _ in periods], [11, 9, 10])

    def test_half_rate_input_is_caught(self):
        moduli = [10, 10, 10]
        edges = div_edges(moduli, 0.4 * PERIOD)
        doubled = [edge for k, edge in enumerate(input_edges(60)) if k % 2 == 0]
        periods = mmd.count_cycles(doubled, edges, [2, 2, 2, 2])
        self.assertEqual([counted for _, _, counted, _ in periods], [5, 5, 5])

    def test_previous_code_is_reported(self):
        periods = mmd.count_cycles(input_edges(60), div_edges([8, 9, 9], 0.4 * PERIOD), [0, 1, 1, 3])
        self.assertEqual([previous for _, _, _, previous in periods], [None, 0, 1])

    def test_missing_input_fails(self):
        with self.assertRaises(mmd.CountError):
            mmd.count_cycles([], div_edges([8, 8], 0.0), [0, 0, 0])
        with self.assertRaises(mmd.CountError):
            mmd.count_cycles(input_edges(40), [], [])
        with self.assertRaises(mmd.CountError):
            mmd.count_cycles(input_edges(40), div_edges([8, 8], 0.0), [0, 0])


class VerdictTest(unittest.TestCase):

    @staticmethod
    def periods(moduli, counted=None):
        counted = counted or moduli
        result = []
        for k, (expected, count) in enumerate(zip(moduli, counted)):
            result.append((k * 1e-8, expected, count, moduli[k - 1] - 8 if k else None))
        return result

    def test_counting_sequence_passes(self):
        self.assertTrue(mmd.verdict(self.periods(list(range(8, 16))), held=False))

    def test_one_wrong_count_fails_wherever_it_is(self):
        moduli = list(range(8, 16))
        for k in (0, 7):
            counted = list(moduli)
            counted[k] -= 1
            self.assertFalse(mmd.verdict(self.periods(moduli, counted), held=False))

    def test_counting_needs_every_code(self):
        self.assertFalse(mmd.verdict(self.periods(list(range(8, 15))), held=False))

    def test_counting_needs_a_change_every_cycle(self):
        self.assertFalse(mmd.verdict(self.periods([8, 9, 9, 10, 11, 12, 13, 14, 15]), held=False))

    def test_held_sequence_passes(self):
        moduli = [m for m in range(8, 16) for _ in range(2)]
        self.assertTrue(mmd.verdict(self.periods(moduli), held=True))

    def test_held_needs_each_code_twice_in_a_row(self):
        moduli = [m for m in range(8, 16) for _ in range(2)]
        self.assertFalse(mmd.verdict(self.periods(moduli[:-1]), held=True))
        self.assertFalse(mmd.verdict(self.periods(list(range(8, 16))), held=True))

    def test_no_periods_fail(self):
        self.assertFalse(mmd.verdict([], held=False))
        self.assertFalse(mmd.verdict([], held=True))


class SearchTest(unittest.TestCase):

    def test_converges_on_the_threshold(self):
        for threshold in (0.83, 1.41, 1.67):
            trials = []

            def trial(ghz):
                trials.append(ghz)
                return ghz <= threshold

            found, failing, bound = mmd.search(trial, 0.80, 1.68, 2)
            self.assertFalse(bound)
            self.assertLessEqual(found, threshold)
            self.assertGreater(failing, threshold)
            self.assertAlmostEqual(failing - found, 0.22)
            self.assertEqual(trials[:2], [1.68, 0.80])
            self.assertEqual(len(trials), 4)

    def test_edge_between_bisection_points(self):
        self.assertEqual(mmd.search(lambda ghz: ghz <= 1.405, 0.80, 1.68, 2), (1.24, 1.46, False))
        self.assertEqual(mmd.search(lambda ghz: ghz <= 1.0, 0.80, 1.68, 2), (0.80, 1.02, False))

    def test_top_that_divides_is_a_bound(self):
        trials = []

        def trial(ghz):
            trials.append(ghz)
            return True

        self.assertEqual(mmd.search(trial, 0.80, 1.68, 2), (1.68, None, True))
        self.assertEqual(trials, [1.68])

    def test_bottom_that_fails_raises(self):
        with self.assertRaises(mmd.CountError):
            mmd.search(lambda ghz: ghz < 0.5, 0.80, 1.68, 2)


class ScheduleTest(unittest.TestCase):

    def test_held_codes_step_up_after_the_settle(self):
        changes, stop = mmd.held_schedule(PERIOD)
        self.assertEqual([code for _, code in changes], list(range(1, 8)))
        self.assertAlmostEqual(changes[0][0] / PERIOD, mmd.RUN_CYCLES + mmd.SETTLE_CYCLES + 24)
        for (time, code), (following, _) in zip(changes, changes[1:]):
            self.assertAlmostEqual((following - time) / PERIOD, 2 * (8 + code))
        self.assertAlmostEqual((stop - changes[-1][0]) / PERIOD, 64)

    def test_schedule_scales_with_the_period(self):
        slow, slow_stop = mmd.held_schedule(2 * PERIOD)
        fast, fast_stop = mmd.held_schedule(PERIOD)
        self.assertAlmostEqual(slow_stop, 2 * fast_stop)
        self.assertAlmostEqual(slow[3][0], 2 * fast[3][0])

    def test_pwl_steps(self):
        self.assertEqual(mmd.pwl([(1e-9, 1), (2e-9, 1), (3e-9, 0)], VDD, 1e-10),
                         "pwl(0 0 1.000000e-09 0 1.100000e-09 1.8 3.000000e-09 1.8 3.100000e-09 0)")

    def test_held_code_sources(self):
        self.assertEqual(mmd.code_sources(VDD, 2).splitlines(),
                         ["Vnext0 p_next0 0 0", "Vnext1 p_next1 0 1.8", "Vnext2 p_next2 0 0"])
        self.assertEqual(mmd.code_sources(VDD, 5).splitlines(),
                         ["Vnext0 p_next0 0 1.8", "Vnext1 p_next1 0 0", "Vnext2 p_next2 0 1.8"])


class MeasureTest(unittest.TestCase):

    def test_duty_cycle_both_ways(self):
        wave = sampled(lambda t: VDD if (t % PERIOD) < 0.3 * PERIOD else 0.0, 12 * PERIOD)
        self.assertAlmostEqual(mmd.duty_percent(*wave, VDD / 2, 0.5 * PERIOD), 30.0, delta=0.5)
        inverse = (wave[0], [VDD - v for v in wave[1]])
        self.assertAlmostEqual(mmd.duty_percent(*inverse, VDD / 2, 0.5 * PERIOD), 70.0, delta=0.5)

    def test_duty_cycle_needs_edges(self):
        with self.assertRaises(mmd.CountError):
            mmd.duty_percent(*sampled(lambda t: 0.0, 5 * PERIOD), VDD / 2, 0.0)

    def test_mean_current(self):
        times, values = sampled(lambda t: -1e-4 if (t % PERIOD) < 0.5 * PERIOD else -3e-4, 10 * PERIOD)
        self.assertAlmostEqual(mmd.mean_current(times, values, 0.0, 10 * PERIOD), -2e-4, delta=2e-6)



class DividerInputTest(unittest.TestCase):

    def tap_edges(self, count=40, period=0.5 * PERIOD):
        return [0.1 * PERIOD + k * period for k in range(count)]

    def test_halving_output_passes(self):
        taps = self.tap_edges()
        outs = taps[::2]
        self.assertTrue(mmd.halves(taps, outs, 0.0))

    def test_output_at_the_tap_rate_or_a_third_fails(self):
        taps = self.tap_edges()
        self.assertFalse(mmd.halves(taps, taps, 0.0))
        self.assertFalse(mmd.halves(taps, taps[::3], 0.0))

    def test_one_slipped_period_fails(self):
        taps = self.tap_edges()
        outs = taps[:20:2] + taps[21::2]
        self.assertFalse(mmd.halves(taps, outs, 0.0))

    def test_start_before_begin_is_left_out(self):
        taps = self.tap_edges()
        outs = [taps[0], taps[3]] + taps[6::2]
        self.assertFalse(mmd.halves(taps, outs, 0.0))
        self.assertTrue(mmd.halves(taps, outs, taps[5]))

    def test_stopped_divider_fails(self):
        self.assertFalse(mmd.halves(self.tap_edges(), [], 0.0))
        self.assertFalse(mmd.halves([], [], 0.0))

    def test_tap_levels_after_the_settle(self):
        times = [k * 0.01 * PERIOD for k in range(401)]
        values = [1.8 if t < PERIOD else 1.2 + 0.2 * math.sin(2 * math.pi * t / PERIOD) for t in times]
        low, high = mmd.tap_levels(times, values)
        self.assertAlmostEqual(low, 1.0, places=3)
        self.assertAlmostEqual(high, 1.4, places=3)

    def test_still_or_missing_tap_fails(self):
        times = [k * 0.01 * PERIOD for k in range(401)]
        with self.assertRaises(mmd.CountError):
            mmd.tap_levels(times, [1.8] * len(times))
        with self.assertRaises(mmd.CountError):
            mmd.tap_levels([], [])
        with self.assertRaises(mmd.CountError):
            mmd.tap_levels(times, [1.8] * 3)


if __name__ == "__main__":
    unittest.main()
