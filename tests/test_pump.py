import math
import pathlib
import sys
import unittest

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import pump  # noqa: E402

PERIOD = 20e-9


def ripple(time, amplitude, second=0.0, slope=0.0, offset=0.9):
    """A tone at the reference, an optional second harmonic and a drift in V/s."""
    phase = 2 * math.pi * time / PERIOD
    return offset + amplitude * numpy.sin(phase + 0.3) + second * numpy.cos(2 * phase) + slope * time


class BisectTest(unittest.TestCase):

    def test_finds_root_of_falling_line(self):
        # charge against skew falls, as in the pump: zero at 37 ps
        root = pump.bisect(lambda skew: -50e-6 * (skew - 37e-12), -100e-12, 100e-12, 6)
        self.assertAlmostEqual(root, 37e-12, delta=0.1e-12)

    def test_finds_root_of_rising_curve(self):
        root = pump.bisect(lambda x: x ** 3 - 8, 0, 5, 20)
        self.assertAlmostEqual(root, 2.0, delta=1e-4)

    def test_counts_calls(self):
        calls = []

        def line(x):
            calls.append(x)
            return x - 0.3

        pump.bisect(line, 0, 1, 5)
        self.assertEqual(len(calls), 2 + 5)
        calls.clear()
        pump.bisect(line, 0, 1, 5, f_low=-0.3, f_high=0.7)
        self.assertEqual(len(calls), 5)

    def test_no_sign_change_fails(self):
        with self.assertRaises(pump.BenchError):
            pump.bisect(lambda x: x + 1, 0, 1, 4)

    def test_not_a_number_fails(self):
        with self.assertRaises(pump.BenchError):
            pump.bisect(lambda x: float("nan"), 0, 1, 4)


class RippleTest(unittest.TestCase):

    def test_fundamental_amplitude(self):
        time = numpy.linspace(0, 10 * PERIOD, 20001)
        wave = ripple(time, 3e-4, second=5e-4)
        samples = pump.periodic_part(time, wave, 2 * PERIOD, PERIOD, 4)
        self.assertAlmostEqual(pump.harmonic_amplitude(samples, 4), 3e-4, delta=3e-7)
        self.assertAlmostEqual(pump.harmonic_amplitude(samples, 4, harmonic=2), 5e-4, delta=5e-7)

    def test_drift_is_removed(self):
        time = numpy.linspace(0, 10 * PERIOD, 20001)
        # 1 mV a cycle of drift would read as a large fundamental if left in
        wave = ripple(time, 1e-5, slope=1e-3 / PERIOD)
        samples = pump.periodic_part(time, wave, 3 * PERIOD, PERIOD, 4)
        self.assertAlmostEqual(pump.harmonic_amplitude(samples, 4), 1e-5, delta=2e-7)

    def test_uneven_time_steps(self):
        time = numpy.sort(numpy.concatenate([numpy.linspace(0, 6 * PERIOD, 3001),
                                             numpy.linspace(PERIOD, 1.1 * PERIOD, 500)]))
        samples = pump.periodic_part(time, ripple(time, 2e-4), PERIOD, PERIOD, 4)
        self.assertAlmostEqual(pump.harmonic_amplitude(samples, 4), 2e-4, delta=1e-6)

    def test_window_outside_waveform_fails(self):
        time = numpy.linspace(0, 5 * PERIOD, 1001)
        with self.assertRaises(pump.BenchError):
            pump.periodic_part(time, ripple(time, 1e-4), 2 * PERIOD, PERIOD, 4)

    def test_empty_or_ragged_fails(self):
        with self.assertRaises(pump.BenchError):
            pump.periodic_part([], [], 0, PERIOD, 1)
        with self.assertRaises(pump.BenchError):
            pump.periodic_part([0, 1e-9, 2e-9], [0, 1], 0, PERIOD, 1)

    def test_garbled_samples_fail(self):
        samples = numpy.zeros(2048)
        samples[100] = float("nan")
        with self.assertRaises(pump.BenchError):
            pump.harmonic_amplitude(samples, 4)


class SpurTest(unittest.TestCase):

    def test_known_spur(self):
        # 0.5 GHz/V and 0.2 mV at 50 MHz: beta = 2e-3, spur = beta / 2 = -60 dBc
        self.assertAlmostEqual(pump.spur_dbc(-0.5e9, 2e-4, 50e6), -60.0, places=6)

    def test_doubling_ripple_adds_six_db(self):
        difference = pump.spur_dbc(0.5e9, 4e-4, 50e6) - pump.spur_dbc(0.5e9, 2e-4, 50e6)
        self.assertAlmostEqual(difference, 20 * math.log10(2), places=6)

    def test_sign_of_gain_does_not_matter(self):
        self.assertEqual(pump.spur_dbc(-0.7e9, 1e-4, 50e6), pump.spur_dbc(0.7e9, 1e-4, 50e6))

    def test_no_ripple_fails(self):
        with self.assertRaises(pump.BenchError):
            pump.spur_dbc(-0.5e9, 0.0, 50e6)


class MismatchTest(unittest.TestCase):

    def setUp(self):
        self.vctl = numpy.linspace(0.3, 1.5, 121)

    def test_worst_point_inside_range(self):
        sink = numpy.full_like(self.vctl, 50e-6)
        source = numpy.full_like(self.vctl, 50e-6)
        source[self.vctl > 1.4] = 60e-6  # outside the range, ignored
        source[numpy.isclose(self.vctl, 1.0)] = 52e-6
        self.assertAlmostEqual(pump.mismatch_pct(self.vctl, sink, source, 0.45, 1.35), 2 / 51 * 100, places=6)

    def test_either_side_larger(self):
        base = numpy.full_like(self.vctl, 50e-6)
        high = base.copy()
        high[60] = 53e-6
        forward = pump.mismatch_pct(self.vctl, base, high, 0.45, 1.35)
        backward = pump.mismatch_pct(self.vctl, high, base, 0.45, 1.35)
        self.assertAlmostEqual(forward, backward, places=9)
        self.assertAlmostEqual(forward, 3 / 51.5 * 100, places=6)

    def test_sign_of_sink_does_not_matter(self):
        base = numpy.full_like(self.vctl, 50e-6)
        source = base * 1.04
        self.assertAlmostEqual(pump.mismatch_pct(self.vctl, -base, source, 0.45, 1.35),
                               pump.mismatch_pct(self.vctl, base, source, 0.45, 1.35), places=9)

    def test_empty_range_fails(self):
        base = numpy.full_like(self.vctl, 50e-6)
        with self.assertRaises(pump.BenchError):
            pump.mismatch_pct(self.vctl, base, base, 1.6, 1.7)

    def test_ragged_fails(self):
        with self.assertRaises(pump.BenchError):
            pump.mismatch_pct(self.vctl, numpy.ones(3), numpy.ones(3), 0.45, 1.35)


class RampTest(unittest.TestCase):

    def test_ringing_is_averaged_out(self):
        time = numpy.linspace(0, 2e-6, 201)
        vctl = 0.4 + 1.0 * time / 2e-6
        # trap ringing: alternate points 1 uA either side of a current that grows with vctl
        current = 50e-6 + 1e-6 * (vctl - 0.9) + 1e-6 * (-1) ** numpy.arange(time.size)
        points = numpy.linspace(0.45, 1.35, 10)
        found = pump.ramp_samples(time, vctl, current, 0, 2e-6, points)
        numpy.testing.assert_allclose(found, 50e-6 + 1e-6 * (points - 0.9), atol=2e-9)

    def test_falling_ramp(self):
        time = numpy.linspace(0, 2e-6, 201)
        vctl = 1.4 - 1.0 * time / 2e-6
        current = 20e-6 * vctl
        points = numpy.linspace(0.45, 1.35, 10)
        numpy.testing.assert_allclose(pump.ramp_samples(time, vctl, current, 0, 2e-6, points), 20e-6 * points,
                                      rtol=1e-9)

    def test_short_ramp_fails(self):
        time = numpy.linspace(0, 2e-6, 201)
        vctl = 0.4 + 0.5 * time / 2e-6
        with self.assertRaises(pump.BenchError):
            pump.ramp_samples(time, vctl, vctl, 0, 2e-6, numpy.linspace(0.45, 1.35, 10))
        with self.assertRaises(pump.BenchError):
            pump.ramp_samples(time, vctl, vctl, 0, 1e-8, numpy.linspace(0.45, 0.5, 10))


if __name__ == "__main__":
    unittest.main()
