import math
import pathlib
import sys
import unittest

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import loop, step  # noqa: E402

TREF = 20e-9
N = 20


def slow_loop(natural_hz=200e3, damping=0.7, icp_scale=1.0):
    """A second-order loop far below the reference, with C2 small enough to leave the closed form.

    Natural frequency w_n^2 = Icp |Kvco| / (N C1) and damping R1 C1 w_n / 2.
    """
    omega = 2 * math.pi * natural_hz
    kvco, c1 = -0.5e9, 100e-12
    return loop.Loop(icp=icp_scale * omega ** 2 * N * c1 / abs(kvco), kvco=kvco, r1=2 * damping / (omega * c1),
                     c1=c1, c2=c1 * 1e-4, n=N, tref=TREF)


def closed_form(start, slope, natural_hz=200e3, damping=0.7, edges=300):
    """Phase error of the continuous second-order loop at each reference edge from START and its SLOPE."""
    omega = 2 * math.pi * natural_hz
    ringing = omega * math.sqrt(1 - damping ** 2)
    time = numpy.arange(edges) * TREF
    return numpy.exp(-damping * omega * time) * (
        start * numpy.cos(ringing * time) + (slope + damping * omega * start) / ringing * numpy.sin(ringing * time))


class KnownAnswerTest(unittest.TestCase):

    def test_phase_step(self):
        case = slow_loop()
        model = step.step_response(case, 100e-12, 0.0, 300)
        # the pump's current through R1 gives the first slope, -2 zeta w_n times the error
        expected = closed_form(100e-12, -2 * 0.7 * 2 * math.pi * 200e3 * 100e-12)
        self.assertLess(numpy.max(numpy.abs(model - expected)) / 100e-12, 0.02)

    def test_frequency_step(self):
        case = slow_loop()
        model = step.step_response(case, 0.0, 1e6, 300)
        # a VCO 1 MHz fast brings each divider edge 1e6 / 1 GHz of a second earlier each second
        expected = closed_form(0.0, -1e6 / (N / TREF))
        self.assertLess(numpy.max(numpy.abs(model - expected)) / numpy.max(numpy.abs(expected)), 0.02)

    def test_double_current_is_caught(self):
        model = step.step_response(slow_loop(icp_scale=2.0), 100e-12, 0.0, 300)
        expected = closed_form(100e-12, -2 * 0.7 * 2 * math.pi * 200e3 * 100e-12)
        self.assertGreater(numpy.max(numpy.abs(model - expected)) / 100e-12, 0.1)

    def test_locked_loop_stays(self):
        model = step.step_response(slow_loop(), 0.0, 0.0, 50)
        self.assertLess(numpy.max(numpy.abs(model)), 1e-18)


class SignTest(unittest.TestCase):

    def test_lagging_divider_is_pulled_in(self):
        model = step.step_response(slow_loop(), 100e-12, 0.0, 3)
        self.assertTrue(0 < model[1] < model[0])
        model = step.step_response(slow_loop(), -100e-12, 0.0, 3)
        self.assertTrue(model[0] < model[1] < 0)

    def test_up_pulse_lowers_vctl_and_speeds_the_vco(self):
        case = slow_loop()
        state = step.advance(case, (0.0, 0.0, 0.0), -case.icp, 1e-9)
        self.assertLess(step.vctl(case, state), 0)
        self.assertAlmostEqual(state[0], -case.icp * 1e-9, delta=1e-24)
        self.assertGreater(state[2], N / TREF * 1e-9)

    def test_fast_vco_pulls_the_divider_ahead(self):
        model = step.step_response(slow_loop(), 0.0, 1e6, 3)
        self.assertLess(model[1], 0)
        self.assertLess(model[2], model[1])

    def test_mirror_steps_mirror(self):
        ahead = step.step_response(slow_loop(), 50e-12, 0.0, 200)
        behind = step.step_response(slow_loop(), -50e-12, 0.0, 200)
        self.assertLess(numpy.max(numpy.abs(ahead + behind)) / 50e-12, 0.01)


class AgreementTest(unittest.TestCase):

    def test_known_difference(self):
        model = [1e-9, 0.5e-9, 0.2e-9, 0.0]
        measured = [1e-9, 0.4e-9, 0.25e-9, 0.05e-9]
        self.assertAlmostEqual(step.agreement_pct(model, measured, 1e-9), 10.0, delta=1e-9)
        self.assertAlmostEqual(step.agreement_pct(measured, model, 1e-9), 10.0, delta=1e-9)
        self.assertAlmostEqual(step.agreement_pct(model, measured, -2e-9), 5.0, delta=1e-9)

    def test_model_against_itself_and_a_scaled_copy(self):
        case = slow_loop()
        model = step.step_response(case, 100e-12, 1e5, 120)
        self.assertAlmostEqual(step.agreement(case, model, 1e5), 0.0, delta=1e-6)
        scaled = model.copy()
        scaled[1:] *= 1.1
        expected = numpy.max(numpy.abs(model[1:])) * 0.1 / 100e-12 * 100
        self.assertAlmostEqual(step.agreement(case, scaled, 1e5), expected, delta=1e-6)

    def test_first_edge_is_not_judged(self):
        self.assertAlmostEqual(step.agreement_pct([1e-9, 0.0], [0.0, 0.0], 1e-9), 0.0)

    def test_garbled_input_fails(self):
        for model, measured, size in (([1e-9, 0.0], [1e-9], 1e-9), ([1e-9], [1e-9], 1e-9),
                                      ([1e-9, float("nan")], [1e-9, 0.0], 1e-9), ([1e-9, 0.0], [1e-9, 0.0], 0.0)):
            with self.subTest(model=model, measured=measured), self.assertRaises(loop.ModelError):
                step.agreement_pct(model, measured, size)


class GarbledTest(unittest.TestCase):

    def test_bad_starts_fail(self):
        case = slow_loop()
        for phase_error, frequency_error, edges in ((15e-9, 0.0, 10), (float("nan"), 0.0, 10), (0.0, float("inf"), 10),
                                                    (1e-9, 0.0, 1)):
            with self.subTest(phase_error=phase_error, edges=edges), self.assertRaises(loop.ModelError):
                step.step_response(case, phase_error, frequency_error, edges)

    def test_slipped_cycle_fails(self):
        with self.assertRaises(loop.ModelError):
            step.step_response(slow_loop(), 0.0, 200e6, 50)

    def test_no_pole_capacitor_fails(self):
        case = loop.Loop(icp=50e-6, kvco=-0.5e9, r1=6.5e3, c1=68e-12, c2=0.0)
        with self.assertRaises(loop.ModelError):
            step.step_response(case, 1e-9, 0.0, 10)


if __name__ == "__main__":
    unittest.main()
