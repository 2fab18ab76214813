import dataclasses
import math
import pathlib
import sys
import unittest

import numpy
from scipy import signal

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import spice  # noqa: E402
from model import loop, noise  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23
STEP = 2  # oscillator cycles a unit of modulus behind the divide-by-2


def nominal():
    return loop.Loop(icp=50e-6, kvco=-0.5e9, r1=6.5e3, c1=68e-12, c2=1.7e-12)


def weak():
    """A loop whose bandwidth is far below the band, so the VCO runs free across it."""
    return loop.Loop(icp=1e-12, kvco=-0.5e9, r1=6.5e3, c1=68e-12, c2=1.7e-12)


class IntegrationTest(unittest.TestCase):

    def test_white_phase_noise(self):
        # 1e-10 rad^2/Hz over 10 kHz to 25 MHz is 0.04999 rad, 7.956 ps at 1 GHz
        grid = noise.band_grid()
        level = numpy.full(grid.size, 1e-10)
        self.assertAlmostEqual(noise.jitter_ps(grid, level, 1e9), 7.9561, delta=1e-3)
        self.assertAlmostEqual(noise.jitter_ps(grid, 4 * level, 0.5e9), 4 * 7.9561, delta=4e-3)

    def test_free_running_white_frequency_noise(self):
        # S_f / f^2 from 10 kHz to 25 MHz: S_f (1 / 10 kHz - 1 / 25 MHz)
        grid = noise.band_grid()
        power = 1e4  # Hz^2/Hz
        phase = noise.output_phase(weak(), grid, "vco", numpy.full(grid.size, power))
        expected = math.sqrt(power * (1 / 10e3 - 1 / 25e6)) / (2 * math.pi * 1e9) * 1e12
        self.assertAlmostEqual(noise.jitter_ps(grid, phase, 1e9) / expected, 1, delta=1e-3)

    def test_interpolation_keeps_a_slope(self):
        frequency = numpy.array([1e3, 1e5, 1e8])
        density = numpy.sqrt(1e-6 / frequency)  # 1/f power
        grid = numpy.array([1e4, 1e6, 1e7])
        self.assertTrue(numpy.allclose(noise.power_on_grid(frequency, density, grid), 1e-6 / grid, rtol=1e-9))

    def test_spectrum_short_of_the_band_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.power_on_grid(numpy.array([1e4, 1e7]), numpy.array([1.0, 1.0]), noise.band_grid())
        with self.assertRaises(noise.NoiseError):
            noise.power_on_grid(numpy.array([1e3, 1e8]), numpy.array([1.0, 0.0]), noise.band_grid())


class ShapingTest(unittest.TestCase):

    def test_vco_noise_is_high_passed(self):
        model = nominal()
        low, high = numpy.array([2e4]), numpy.array([200e6])
        self.assertLess(noise.output_phase(model, low, "vco", 1.0)[0] * low[0] ** 2, 1e-4)
        self.assertAlmostEqual(noise.output_phase(model, high, "vco", 1.0)[0] * high[0] ** 2, 1, delta=0.02)

    def test_reference_noise_is_low_passed(self):
        model = nominal()
        low, high = numpy.array([2e4]), numpy.array([200e6])
        self.assertAlmostEqual(noise.output_phase(model, low, "reference", 1.0)[0], model.n ** 2, delta=0.01 * 400)
        self.assertLess(noise.output_phase(model, high, "reference", 1.0)[0], 1e-3 * model.n ** 2)

    def test_vctl_noise_meets_the_detector_gain(self):
        model = nominal()
        low = numpy.array([2e4])
        expected = (2 * math.pi * model.n / model.icp) ** 2
        self.assertAlmostEqual(noise.output_phase(model, low, "vctl", 1.0)[0] / expected, 1, delta=0.01)
        doubled = loop.Loop(icp=2 * model.icp, kvco=model.kvco, r1=model.r1, c1=model.c1, c2=model.c2)
        self.assertAlmostEqual(noise.output_phase(doubled, low, "vctl", 1.0)[0] / expected, 0.25, delta=0.01)

    def test_wrong_side_is_caught(self):
        # the same white level on the two sides differs by decades at both ends of the band
        model = nominal()
        grid = noise.band_grid()
        power = numpy.full(grid.size, 1e4)
        oscillator = noise.output_phase(model, grid, "vco", power)
        reference = noise.output_phase(model, grid, "reference", power / grid ** 2 / model.n ** 2)
        self.assertGreater(reference[0] / oscillator[0], 1e3)
        self.assertLess(reference[-1] / oscillator[-1], 1e-1)
        with self.assertRaises(noise.NoiseError):
            noise.output_phase(model, grid, "pump", power)

    def test_mash_step_and_slope(self):
        model = nominal()
        f = numpy.array([1e4, 1e5])
        single = noise.mash_reference_power(model, f, 1)
        doubled = noise.mash_reference_power(model, f, 2)
        self.assertTrue(numpy.allclose(doubled / single, 4))
        expected = (2 * math.pi / model.n) ** 2 * (2 * math.pi * f * model.tref) ** 2 * model.tref / 6
        self.assertTrue(numpy.allclose(single, expected, rtol=1e-3))


class MashTest(unittest.TestCase):

    @staticmethod
    def modulator(fraction):
        """Carries of a MASH 1-1 on FRACTION (units of 2^-20), c = c1 + c2 - c2 delayed, as in rtl/mash.sv."""
        first = second = last = 0
        out = []
        for value in fraction:
            first += int(value)
            carry_first, first = divmod(first, 1 << 20)
            second += first
            carry_second, second = divmod(second, 1 << 20)
            out.append(carry_first + carry_second - last)
            last = carry_second
        return numpy.array(out)

    def test_total_phase_variance(self):
        # the edge moves by the first difference of a uniform unit error, so by 2 / 12 unit^2 in all
        model = nominal()
        f = numpy.linspace(0, 0.5 / model.tref, 200001)
        for step in (1, 2):
            power = noise.mash_reference_power(model, f, step)
            area = float(numpy.sum((power[1:] + power[:-1]) / 2 * numpy.diff(f)))
            self.assertAlmostEqual(area / ((2 * math.pi * step / model.n) ** 2 / 6), 1, delta=1e-4)

    def test_modulator_sequence_agrees(self):
        # a down-spread ramp of the fraction from 1 to 0.95 and back, as the profile makes it
        count = 1 << 16
        ramp = numpy.abs((numpy.arange(count) % 1600) - 800) / 800
        fraction = numpy.round(((1 << 20) - 1) - 52800 * (1 - ramp))
        carries = self.modulator(fraction)
        model = dataclasses.replace(nominal(), n=19.95)
        edge = numpy.cumsum(carries - fraction / (1 << 20))
        phase = 2 * math.pi * STEP * (edge - edge.mean()) / model.n
        f, density = signal.welch(phase, fs=1 / model.tref, nperseg=1 << 13)
        grid = noise.band_grid()
        sequence = noise.power_on_grid(f[1:], numpy.sqrt(density[1:]), grid)
        carrier = model.n / model.tref
        found = noise.jitter_ps(grid, noise.output_phase(model, grid, "reference", sequence), carrier)
        formula = noise.mash_reference_power(model, grid, STEP)
        expected = noise.jitter_ps(grid, noise.output_phase(model, grid, "reference", formula), carrier)
        self.assertAlmostEqual(found / expected, 1, delta=0.05)
        self.assertGreater(expected, 50)


class RingTest(unittest.TestCase):

    def crossings(self, shifts, places, period=1e-9, spacing=3):
        """Rising crossings of a ring with kicks at PLACES that leave SHIFTS, and the kick times."""
        edges = []
        kicks = []
        delay = 0.0
        time = 0.0
        for shift, place in zip(shifts, places):
            for _ in range(spacing):
                edges.append(time + delay)
                time += period
            kicks.append(edges[-1] + place * period)
            delay += shift
        for _ in range(spacing + 1):
            edges.append(time + delay)
            time += period
        return numpy.array(edges) + 5e-9, numpy.array(kicks) + 5e-9

    def test_shifts_and_places(self):
        places = numpy.array([0.1, 0.7, 0.35, 0.9, 0.5])
        shifts = numpy.array([2e-12, -1e-12, 3e-12, 0.5e-12, -2e-12])
        crossings, kicks = self.crossings(shifts, places)
        found_places, found, residual = noise.kick_shifts(crossings, kicks, 0.5e-9)
        self.assertTrue(numpy.allclose(found_places, places, atol=1e-6))
        self.assertTrue(numpy.allclose(found, shifts, atol=1e-16))
        self.assertLess(residual, 1e-16)

    def test_recovering_crossings_are_left_out(self):
        places = numpy.array([0.2, 0.6, 0.4, 0.8])
        shifts = numpy.array([2e-12, -1e-12, 1e-12, 3e-12])
        crossings, kicks = self.crossings(shifts, places)
        for kick in kicks:
            crossings[numpy.nonzero(crossings > kick)[0][0]] += 5e-12
        _, found, _ = noise.kick_shifts(crossings, kicks, 1.0e-9)
        self.assertTrue(numpy.allclose(found, shifts, atol=1e-16))

    def test_kicks_outside_the_run_fail(self):
        crossings, kicks = self.crossings([1e-12, 1e-12, 1e-12], [0.2, 0.5, 0.8])
        with self.assertRaises(noise.NoiseError):
            noise.kick_shifts(crossings, kicks + 20e-9, 0.5e-9)
        with self.assertRaises(noise.NoiseError):
            noise.kick_shifts(crossings[:5], kicks, 0.5e-9)

    def test_cycle_moments_in_any_order(self):
        places = numpy.arange(40) / 40
        values = 1 + numpy.sin(2 * math.pi * places)
        order = numpy.random.default_rng(3).permutation(40)
        for chosen in (numpy.arange(40), order, order[::-1]):
            mean, square = noise.cycle_moments(places[chosen], values[chosen])
            self.assertAlmostEqual(mean, 1, delta=1e-9)
            self.assertAlmostEqual(square, 1.5, delta=2e-3)

    def test_ring_power(self):
        # white only: stages f0^2 (square - mean^2) S_i; 1/f only through the mean
        power = noise.ring_frequency_power(1e3, 5e6, numpy.array([0.0]), 1e-24, 1e9, 3)
        self.assertAlmostEqual(power[0] / (3 * 1e18 * 4e6 * 1e-24), 1, delta=1e-12)
        power = noise.ring_frequency_power(1e3, 1e6, numpy.array([1e-22]), 0.0, 1e9, 3)
        self.assertAlmostEqual(power[0] / (3 * 1e18 * 1e6 * 1e-22), 1, delta=1e-12)
        with self.assertRaises(noise.NoiseError):
            noise.ring_frequency_power(2e3, 1e6, numpy.array([1.0]), 1.0, 1e9, 3)


class NoiseFileTest(unittest.TestCase):

    def test_reads_spectrum(self):
        frequency, density = noise.read_spectrum(CASES / "noise_spectrum.txt", "onoise_spectrum")
        self.assertEqual(frequency.size, 5)
        self.assertAlmostEqual(density[0], 2.87889442e-09, delta=1e-17)

    def test_divider_contributions(self):
        # two 1 k resistors halve each other's 4 k T R noise
        expected = math.sqrt(4 * BOLTZMANN * 300.15 * 1e3) / 2
        for name in ("noise_divider.txt", "noise_divider_dotted.txt"):
            with self.subTest(name=name):
                frequency, total, devices = noise.contributions(*spice.read_raw(CASES / name))
                self.assertEqual(frequency.size, 5)
                self.assertEqual(len(devices), 3)
                self.assertAlmostEqual(total[0] / (math.sqrt(2) * expected), 1, delta=1e-4)
                self.assertAlmostEqual(noise.contribution(devices, "r2")[0] / expected, 1, delta=1e-4)
                self.assertAlmostEqual(noise.contribution(devices, "r")[0] / total[0], 1, delta=1e-9)
                with self.assertRaises(noise.NoiseError):
                    noise.contribution(devices, "xbias")

    def test_garbled_and_missing_files_fail(self):
        for name in ("noise_spectrum_garbled.txt", "noise_spectrum_header.txt", "no_such_spectrum.txt"):
            with self.subTest(name=name), self.assertRaises(noise.NoiseError):
                noise.read_spectrum(CASES / name, "onoise_spectrum")
        for name in ("noise_divider_short.txt", "noise_spectrum.txt", "no_such.raw"):
            with self.subTest(name=name), self.assertRaises(spice.SimulationError):
                spice.read_raw(CASES / name)
        names, values = spice.read_raw(CASES / "noise_divider_unbalanced.txt")
        with self.assertRaises(noise.NoiseError):
            noise.contributions(names, values)
        with self.assertRaises(noise.NoiseError):
            noise.contributions(names, values[:1])
        with self.assertRaises(noise.NoiseError):
            noise.contributions(["time", "v(out)"], [[0.0, 1.0], [1e-9, 1.1]])


class BiasNodeTest(unittest.TestCase):

    def test_nodes_follow_the_netlist(self):
        cells = blocks.subcircuits([ROOT / "circuits" / name for name in ("vco.spice", "vco_cell.spice",
                                                                           "vco_replica.spice")])
        nodes = blocks.bias_nodes(cells)
        self.assertEqual(nodes["vbn"], ["xvco.vbn"])
        self.assertEqual(nodes["vbp_fix"], ["xvco.vbp_fix"])
        self.assertEqual(nodes["vcasc"], ["xvco.vcasc"])
        self.assertEqual(nodes["shift"], [f"xvco.xstage{stage}.shift" for stage in (1, 2, 3)])
        self.assertEqual(blocks.tap_stage(cells), ("xstage3", 3))

    def test_shared_cascode_bias(self):
        cells = blocks.subcircuits([CASES / "netlist_vcasc_shared.spice"])
        nodes = blocks.bias_nodes(cells)
        self.assertEqual(nodes["vcasc"], ["xvco.vcasc"])
        self.assertEqual(nodes["shift"], ["xvco.xstage1.shift", "xvco.xstage2.shift"])
        self.assertEqual(blocks.tap_stage(cells), ("xstage2", 2))

    def test_missing_net_fails(self):
        cells = blocks.subcircuits([CASES / "netlist_vcasc_shared.spice"])
        ports, instances = cells["vco_cell"]
        cells["vco_cell"] = (ports, [item for item in instances if item[0] not in ("xfollow", "xsink", "xctlp")])
        with self.assertRaises(blocks.BenchError):
            blocks.bias_nodes(cells)


class DeckTest(unittest.TestCase):

    def test_weighted_sum_reads_every_node(self):
        card = blocks.weighted_sum("sum_vbias", {"xvco.vbn": 8e9, "xvco.vbp_fix": -7e8})
        self.assertEqual(card, "Esum_vbias sum_vbias 0 poly(2) xvco.vbn 0 xvco.vbp_fix 0 0 8.000000e+09 -7.000000e+08")

    def test_windows_come_before_the_kicks(self):
        class Ring(blocks.VcoNoise):
            def __init__(self):
                self.period = 1e-9

        windows, kicks, stop = Ring().schedule()
        spans = list(windows.values())
        self.assertEqual(list(windows), ["base", *blocks.BIAS_NETS, "steady"])
        for (start, begin, end), (following, _, _) in zip(spans, spans[1:]):
            self.assertLess(start, begin)
            self.assertLess(begin, end)
            self.assertAlmostEqual(end, following, delta=1e-18)
        self.assertGreater(kicks[0], spans[-1][2] + blocks.STEP_WINDOW[0] * 1e-9 - 1e-15)
        self.assertEqual(kicks.size, blocks.KICKS)
        places = numpy.mod((kicks - kicks[0]) / 1e-9, 1)
        self.assertAlmostEqual(float(numpy.max(numpy.diff(numpy.sort(places)))), 1 / blocks.KICKS, delta=1e-9)
        self.assertGreater(stop, kicks[-1] + blocks.KICK_SPACING * 1e-9)
