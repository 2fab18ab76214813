import pathlib
import sys
import unittest

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import loop, spread, step  # noqa: E402

TREF = 20e-9
CARRIER = 1e9
PROFILE_EDGES = 1600  # reference edges in one profile period


def counts_of(frequency):
    """VCO cycles counted at successive reference edges for a frequency held over each period."""
    return numpy.concatenate([[0.0], numpy.cumsum(numpy.asarray(frequency) * TREF)])


def profile(depth=spread.DEPTH, periods=3, shift=0.0):
    time = (numpy.arange(periods * PROFILE_EDGES) + 0.5) * TREF
    return spread.triangle(time - shift, CARRIER, depth)


class TriangleTest(unittest.TestCase):

    def test_known_points(self):
        values = spread.triangle([0.0, 8e-6, 16e-6, 24e-6, 32e-6], CARRIER)
        numpy.testing.assert_allclose(values, [1e9, 0.9975e9, 0.995e9, 0.9975e9, 1e9], rtol=1e-12)


class MeasurementTest(unittest.TestCase):

    def test_steady_frequency(self):
        _, frequency = spread.output_frequency(counts_of(numpy.full(200, 0.995e9)), TREF)
        numpy.testing.assert_allclose(frequency, 0.995e9, rtol=1e-9)

    def test_ideal_triangle(self):
        time, frequency = spread.output_frequency(counts_of(profile()), TREF)
        time, frequency = spread.window(time, frequency, PROFILE_EDGES * TREF)
        # the measurement's own low-pass rounds each corner by about 0.0035% of the carrier
        self.assertAlmostEqual(spread.depth_pct(frequency, CARRIER), 0.493, delta=0.002)
        self.assertLess(spread.profile_error_pct(time, frequency, CARRIER), 0.005)

    def test_late_triangle_is_fitted(self):
        time, frequency = spread.output_frequency(counts_of(profile(shift=3.3e-6)), TREF)
        time, frequency = spread.window(time, frequency, PROFILE_EDGES * TREF)
        self.assertLess(spread.profile_error_pct(time, frequency, CARRIER), 0.005)

    def test_deep_triangle(self):
        time, frequency = spread.output_frequency(counts_of(profile(depth=0.006)), TREF)
        time, frequency = spread.window(time, frequency, PROFILE_EDGES * TREF)
        self.assertAlmostEqual(spread.depth_pct(frequency, CARRIER), 0.592, delta=0.003)
        self.assertGreater(spread.profile_error_pct(time, frequency, CARRIER), 0.04)

    def test_up_spread_is_wrong(self):
        upward = 2 * CARRIER - profile()
        time, frequency = spread.output_frequency(counts_of(upward), TREF)
        time, frequency = spread.window(time, frequency, PROFILE_EDGES * TREF)
        self.assertGreater(spread.profile_error_pct(time, frequency, CARRIER), 0.4)

    def test_garbled_input_fails(self):
        good = counts_of(profile())
        broken = good.copy()
        broken[100] = numpy.nan
        for counts in (good[:20], broken, good[::-1]):
            with self.subTest(size=counts.size), self.assertRaises(loop.ModelError):
                spread.output_frequency(counts, TREF)
        time, frequency = spread.output_frequency(good, TREF)
        with self.assertRaises(loop.ModelError):
            spread.window(time, frequency, 2.5 * PROFILE_EDGES * TREF)
        with self.assertRaises(loop.ModelError):
            spread.profile_error_pct(time[:800], frequency[:800], CARRIER)
        with self.assertRaises(loop.ModelError):
            spread.depth_pct([numpy.nan, 1e9], CARRIER)


class ThroughLoopTest(unittest.TestCase):

    def test_loop_follows_fractional_triangle(self):
        nominal = loop.Loop(icp=50e-6, kvco=-0.5e9, r1=6.5e3, c1=68e-12, c2=1.7e-12)
        moduli = 2 * 10 * profile() / CARRIER
        _, counts = step.run(nominal, 0.0, 0.0, moduli)
        time, frequency = spread.output_frequency(counts, TREF)
        time, frequency = spread.window(time, frequency, PROFILE_EDGES * TREF)
        self.assertAlmostEqual(spread.depth_pct(frequency, CARRIER), 0.5, delta=0.01)
        self.assertLess(spread.profile_error_pct(time, frequency, CARRIER), 0.01)

    def test_halved_moduli_fail_the_profile(self):
        # a divider period taken as M rather than 2 M pulls the VCO to half its rate
        nominal = loop.Loop(icp=50e-6, kvco=-0.5e9, r1=6.5e3, c1=68e-12, c2=1.7e-12)
        with self.assertRaises(loop.ModelError):
            step.run(nominal, 0.0, 0.0, 10 * profile() / CARRIER)


if __name__ == "__main__":
    unittest.main()
