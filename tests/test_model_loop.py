import math
import pathlib
import sys
import unittest

# the project root goes first, so that "model" is the package and not benches/model.py
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import loop  # noqa: E402

NO_LAG = 1e-15  # s, a reference period so short that the detector's lag vanishes


def textbook(crossover_hz=1e6, tref=NO_LAG):
    """Type-II loop without C2 whose zero sits at the crossover, so the margin is 45 degrees.

    G = K (1 + s tau) / s^2 with K = Icp |Kvco| / (N C1); |G| = 1 at w_c = 1 / tau gives K = w_c^2 / sqrt(2).
    """
    omega = 2 * math.pi * crossover_hz
    kvco, n, c1 = -500e6, 20, 100e-12
    k = omega ** 2 / math.sqrt(2)
    return loop.Loop(icp=k * n * c1 / abs(kvco), kvco=kvco, r1=1 / (omega * c1), c1=c1, c2=0.0, n=n, tref=tref)


def second_order(case):
    """Natural frequency and damping of the textbook loop's closed form."""
    k = case.icp * abs(case.kvco) / (case.n * case.c1)
    natural = math.sqrt(k)
    return natural, case.r1 * case.c1 * natural / 2


class TextbookTest(unittest.TestCase):

    def test_crossover_and_margin(self):
        case = textbook()
        self.assertAlmostEqual(loop.crossover(case), 1e6, delta=1)
        self.assertAlmostEqual(loop.phase_margin(case), 45.0, delta=1e-3)

    def test_bandwidth_closed_form(self):
        case = textbook()
        natural, damping = second_order(case)
        term = 1 + 2 * damping ** 2
        expected = natural * math.sqrt(term + math.sqrt(term ** 2 + 1)) / (2 * math.pi)
        self.assertAlmostEqual(expected / 1e6, 1.4653, delta=1e-4)
        self.assertAlmostEqual(loop.bandwidth(case) / expected, 1.0, delta=1e-6)

    def test_peaking_closed_form(self):
        case = textbook()
        _, damping = second_order(case)
        # |T|^2 = (1 + 4 z^2 u) / ((1 - u)^2 + 4 z^2 u) peaks where 2 z^2 u^2 + u - 1 = 0
        u = (math.sqrt(1 + 8 * damping ** 2) - 1) / (4 * damping ** 2)
        peak = (1 + 4 * damping ** 2 * u) / ((1 - u) ** 2 + 4 * damping ** 2 * u)
        self.assertAlmostEqual(loop.peaking(case), 10 * math.log10(peak), delta=1e-4)

    def test_plan_nominal(self):
        # 50 uA, -0.5 GHz/V, N 20, R1 6.5 k, C1 68 pF, C2 1.7 pF: 1.9 MHz, 65 deg with the lag, 1.6 dB
        nominal = loop.Loop(icp=50e-6, kvco=-0.5e9, r1=6.5e3, c1=68e-12, c2=1.7e-12)
        figures = loop.figures(nominal)
        self.assertAlmostEqual(figures["bw_mhz"], 1.9, delta=0.05)
        self.assertAlmostEqual(figures["pm_deg"], 65, delta=0.5)
        self.assertAlmostEqual(figures["peaking_db"], 1.6, delta=0.05)


class FactorTest(unittest.TestCase):

    def test_lag_is_half_a_reference_period(self):
        case = textbook(tref=20e-9)
        # 10 ns at 1 MHz is 3.6 degrees
        self.assertAlmostEqual(loop.phase_margin(case, lag=False), 45.0, delta=1e-3)
        self.assertAlmostEqual(loop.phase_margin(case), 41.4, delta=1e-3)

    def test_lag_leaves_crossover(self):
        self.assertAlmostEqual(loop.crossover(textbook(tref=20e-9)), loop.crossover(textbook()), delta=1e-3)

    def test_pump_and_gain_enter_as_product(self):
        base = loop.Loop(icp=50e-6, kvco=-0.5e9, r1=6.5e3, c1=68e-12, c2=1.7e-12)
        doubled_pump = loop.Loop(icp=100e-6, kvco=-0.5e9, r1=6.5e3, c1=68e-12, c2=1.7e-12)
        doubled_gain = loop.Loop(icp=50e-6, kvco=-1.0e9, r1=6.5e3, c1=68e-12, c2=1.7e-12)
        doubled_n = loop.Loop(icp=100e-6, kvco=-0.5e9, r1=6.5e3, c1=68e-12, c2=1.7e-12, n=40)
        self.assertAlmostEqual(loop.bandwidth(doubled_pump), loop.bandwidth(doubled_gain), delta=1)
        self.assertAlmostEqual(loop.bandwidth(doubled_n), loop.bandwidth(base), delta=1)
        self.assertGreater(loop.bandwidth(doubled_pump) / loop.bandwidth(base), 1.4)

    def test_crossover_scales_with_pump(self):
        # far below the zero |G| falls as 1 / f^2, so four times the current doubles the crossover
        low = loop.Loop(icp=1e-9, kvco=-0.5e9, r1=1.0, c1=100e-12, c2=0.0, tref=NO_LAG)
        high = loop.Loop(icp=4e-9, kvco=-0.5e9, r1=1.0, c1=100e-12, c2=0.0, tref=NO_LAG)
        self.assertAlmostEqual(loop.crossover(high) / loop.crossover(low), 2.0, delta=1e-6)
        # |G| = Icp |Kvco| / (N C1 w^2) = 1
        expected = math.sqrt(1e-9 * 0.5e9 / (20 * 100e-12)) / (2 * math.pi)
        self.assertAlmostEqual(loop.crossover(low) / expected, 1.0, delta=1e-6)


class SignTest(unittest.TestCase):

    def test_swapped_capacitors_lose_the_margin(self):
        swapped = loop.Loop(icp=50e-6, kvco=-0.5e9, r1=6.5e3, c1=1.7e-12, c2=68e-12)
        self.assertLess(loop.phase_margin(swapped), 0)

    def test_margin_falls_with_smaller_series_capacitor(self):
        wide = loop.Loop(icp=50e-6, kvco=-0.5e9, r1=6.5e3, c1=68e-12, c2=1.7e-12)
        narrow = loop.Loop(icp=50e-6, kvco=-0.5e9, r1=6.5e3, c1=17e-12, c2=1.7e-12)
        self.assertGreater(loop.phase_margin(wide), loop.phase_margin(narrow))

    def test_positive_gain_fails(self):
        with self.assertRaises(loop.ModelError):
            loop.Loop(icp=50e-6, kvco=0.5e9, r1=6.5e3, c1=68e-12, c2=1.7e-12)


class GarbledTest(unittest.TestCase):

    def test_bad_values_fail(self):
        good = {"icp": 50e-6, "kvco": -0.5e9, "r1": 6.5e3, "c1": 68e-12, "c2": 1.7e-12}
        for key, value in (("icp", float("nan")), ("icp", -50e-6), ("r1", 0.0), ("c1", float("inf")),
                           ("c2", -1e-12), ("kvco", 0.0), ("icp", "50u"), ("n", 0), ("tref", -20e-9),
                           ("c1", None)):
            with self.subTest(key=key, value=value), self.assertRaises(loop.ModelError):
                loop.Loop(**{**good, key: value})


if __name__ == "__main__":
    unittest.main()
