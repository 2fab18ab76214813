import math
import pathlib
import sys
import unittest

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import filter as loop_filter  # noqa: E402
from model.loop import ModelError  # noqa: E402
SWEEP = numpy.logspace(3, 9, 121)


class FitTest(unittest.TestCase):

    def test_recovers_the_network(self):
        z = loop_filter.impedance(6.5e3, 68e-12, 1.7e-12, SWEEP)
        r1, c1, c2, misfit = loop_filter.fit(SWEEP, z)
        self.assertAlmostEqual(r1 / 6.5e3, 1, delta=1e-6)
        self.assertAlmostEqual(c1 / 68e-12, 1, delta=1e-6)
        self.assertAlmostEqual(c2 / 1.7e-12, 1, delta=1e-6)
        self.assertLess(misfit, 1e-6)

    def test_keeps_swapped_capacitors_apart(self):
        z = loop_filter.impedance(6.5e3, 1.7e-12, 68e-12, SWEEP)
        r1, c1, c2, _ = loop_filter.fit(SWEEP, z)
        self.assertAlmostEqual(c1 / 1.7e-12, 1, delta=1e-6)
        self.assertAlmostEqual(c2 / 68e-12, 1, delta=1e-6)

    def test_impedance_at_known_points(self):
        # far below the zero: C1 + C2 alone; far above the pole: C2 alone
        low = loop_filter.impedance(6.5e3, 68e-12, 1.7e-12, [1.0])[0]
        high = loop_filter.impedance(6.5e3, 68e-12, 1.7e-12, [1e12])[0]
        self.assertAlmostEqual(-1 / (2 * math.pi * low.imag) / 69.7e-12, 1, delta=1e-6)
        self.assertAlmostEqual(-1 / (2 * math.pi * 1e12 * high.imag) / 1.7e-12, 1, delta=1e-6)

    def test_other_network_fails(self):
        # a second R-C section does not fit one zero and one pole
        s = 2j * math.pi * SWEEP
        z = loop_filter.impedance(6.5e3, 68e-12, 1.7e-12, SWEEP) / (1 + s * 20e3 * 1e-12)
        with self.assertRaises(ModelError):
            loop_filter.fit(SWEEP, z)

    def test_garbled_input_fails(self):
        z = loop_filter.impedance(6.5e3, 68e-12, 1.7e-12, SWEEP)
        bad_value = z.copy()
        bad_value[40] = complex("nan")
        for f, values in ((SWEEP, bad_value), (SWEEP[:-1], z), (SWEEP[:4], z[:4]), (SWEEP[::-1], z),
                          (SWEEP, numpy.full(SWEEP.size, 1e3 + 0j)), (SWEEP, -z)):
            with self.subTest(size=len(f)), self.assertRaises(ModelError):
                loop_filter.fit(f, values)


if __name__ == "__main__":
    unittest.main()
