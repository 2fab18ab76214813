import pathlib
import sys
import unittest

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import supply  # noqa: E402

PERIOD = 1e-9
RIPPLE = 50e-9


def clock(time, high_share=0.5, wander=None, edge=30e-12, vdd=1.8):
    """A clock whose edge k sits at k PERIOD + wander(k PERIOD), with linear edges of EDGE."""
    wander = wander or (lambda t: 0 * t)
    ideal = numpy.arange(-1, int(time[-1] / PERIOD) + 2) * PERIOD
    rises = ideal + wander(ideal)
    wave = numpy.zeros_like(time)
    for rise in rises:
        fall = rise + high_share * PERIOD
        up = numpy.clip((time - rise) / edge, 0, 1)
        down = numpy.clip((time - fall) / edge, 0, 1)
        wave += up - down
    return vdd * numpy.clip(wave, 0, 1)


class TieTest(unittest.TestCase):

    def test_sinusoidal_wander(self):
        # 5 ps peak of wander at the ripple rate is 10 ps peak to peak; a cosine over whole ripple
        # periods has no part that the fitted line can take up
        index = numpy.arange(100)
        edges = index * PERIOD + 5e-12 * numpy.cos(2 * numpy.pi * index * PERIOD / RIPPLE)
        self.assertAlmostEqual(supply.tie_pp(edges) * 1e12, 10.0, delta=0.3)

    def test_frequency_offset_and_drift_are_not_jitter(self):
        index = numpy.arange(100)
        edges = 3e-9 + index * PERIOD * 1.002
        self.assertLess(supply.tie_pp(edges), 1e-15)

    def test_single_late_edge(self):
        edges = numpy.arange(50) * PERIOD
        edges[20] += 4e-12
        self.assertAlmostEqual(supply.tie_pp(edges) * 1e12, 4.0, delta=0.2)

    def test_from_waveform(self):
        time = numpy.arange(0, 120e-9, 2e-12)
        wave = clock(time, wander=lambda t: 6e-12 * numpy.cos(2 * numpy.pi * (t - 10e-9) / RIPPLE))
        found = supply.window(supply.rising_edges(time, wave, 0.9), 10e-9 - 0.2 * PERIOD, 2 * RIPPLE)
        self.assertEqual(len(found), 100)
        self.assertAlmostEqual(supply.tie_pp(found) * 1e12, 12.0, delta=0.3)

    def test_too_few_edges_fail(self):
        with self.assertRaises(supply.BenchError):
            supply.tie_pp([1e-9, 2e-9])

    def test_unordered_edges_fail(self):
        with self.assertRaises(supply.BenchError):
            supply.tie_pp([1e-9, 3e-9, 2e-9, 4e-9])

    def test_garbled_edges_fail(self):
        with self.assertRaises(supply.BenchError):
            supply.tie_pp([1e-9, float("nan"), 3e-9, 4e-9])

    def test_short_run_fails(self):
        with self.assertRaises(supply.BenchError):
            supply.window(numpy.arange(60) * PERIOD, 10e-9, 2 * RIPPLE)


class DutyTest(unittest.TestCase):

    def test_known_duty_both_ways(self):
        time = numpy.arange(0, 30e-9, 2e-12)
        self.assertAlmostEqual(supply.duty(time, clock(time, 0.45), 0.9, 5e-9), 45.0, delta=0.1)
        self.assertAlmostEqual(supply.duty(time, clock(time, 0.55), 0.9, 5e-9), 55.0, delta=0.1)

    def test_inverted_clock_gives_the_complement(self):
        time = numpy.arange(0, 30e-9, 2e-12)
        self.assertAlmostEqual(supply.duty(time, 1.8 - clock(time, 0.4), 0.9, 5e-9), 60.0, delta=0.1)

    def test_flat_clock_fails(self):
        time = numpy.arange(0, 30e-9, 2e-12)
        with self.assertRaises(supply.BenchError):
            supply.duty(time, numpy.zeros_like(time), 0.9, 5e-9)


class StepTest(unittest.TestCase):

    def test_fine_enough_run_passes(self):
        time = numpy.arange(0, 30e-9, PERIOD / 200)
        edges = supply.rising_edges(time, clock(time), 0.9)
        supply.check_steps(time, edges, 5e-9)

    def test_coarse_run_fails_on_its_shortest_period(self):
        time = numpy.arange(0, 30e-9, PERIOD / 190)
        edges = supply.rising_edges(time, clock(time), 0.9)
        with self.assertRaises(supply.BenchError):
            supply.check_steps(time, edges, 5e-9)
        time = numpy.arange(0, 30e-9, PERIOD / 200)
        squeezed = clock(time, wander=lambda t: numpy.where(t > 15e-9, -0.08 * (t - 15e-9), 0))
        edges = supply.rising_edges(time, squeezed, 0.9)
        with self.assertRaises(supply.BenchError):
            supply.check_steps(time, edges, 5e-9)

    def test_ripple_vector(self):
        self.assertEqual(supply.ripple_vector(1.71, 0.01), "[ 1.71 0.01 2e+07 0 0 0 ]")
        self.assertEqual(supply.ripple_vector(1.8, 0), "[ 1.8 0 2e+07 0 0 0 ]")


if __name__ == "__main__":
    unittest.main()
