import math
import pathlib
import sys
import unittest

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import pump  # noqa: E402

PERIOD = 20e-9
CASES = pathlib.Path(__file__).resolve().parent / "cases"
CAPACITORS = (40e-12, 2e-12)  # C1, C2


def ripple(time, amplitude, second=0.0, slope=0.0, offset=0.9):
    """A tone at the reference, an optional second harmonic and a drift in V/s."""
    phase = 2 * math.pi * time / PERIOD
    return offset + amplitude * numpy.sin(phase + 0.3) + second * numpy.cos(2 * phase) + slope * time


class FilterChargeTest(unittest.TestCase):

    def setUp(self):
        self.time = numpy.linspace(0, 40e-9, 4001)

    def steps(self, zero_step, vctl_step):
        share = numpy.clip((self.time - 10e-9) / 5e-9, 0, 1)
        return 0.9 + vctl_step * share, 0.9 + zero_step * share

    def test_known_charge(self):
        # 10 uV on 40 pF and 20 uV on 2 pF: 400 aC and 40 aC
        vctl, zero = self.steps(1e-5, 2e-5)
        charge = pump.filter_charge(self.time, vctl, zero, 5e-9, 30e-9, CAPACITORS)
        self.assertAlmostEqual(charge, 4.4e-16, delta=1e-20)

    def test_swapped_nodes_differ(self):
        # 20 uV on 40 pF and 10 uV on 2 pF
        vctl, zero = self.steps(2e-5, 1e-5)
        charge = pump.filter_charge(self.time, vctl, zero, 5e-9, 30e-9, CAPACITORS)
        self.assertAlmostEqual(charge, 8.2e-16, delta=1e-20)

    def test_redistribution_moves_no_charge(self):
        # C2 discharging into C1 through R1: the charge stays in the filter
        decay = numpy.exp(-self.time / 11e-9)
        vctl = 0.9 + 1e-3 * decay
        zero = 0.9 - 1e-3 * 0.05 * decay
        self.assertAlmostEqual(pump.filter_charge(self.time, vctl, zero, 1e-9, 39e-9, CAPACITORS), 0.0,
                               delta=1e-21)

    def test_window_outside_waveform_fails(self):
        flat = numpy.full_like(self.time, 0.9)
        with self.assertRaises(pump.BenchError):
            pump.filter_charge(self.time, flat, flat, 5e-9, 50e-9, CAPACITORS)
        with self.assertRaises(pump.BenchError):
            pump.filter_charge(self.time, flat, flat, 20e-9, 10e-9, CAPACITORS)

    def test_ragged_or_garbled_fails(self):
        flat = numpy.full_like(self.time, 0.9)
        with self.assertRaises(pump.BenchError):
            pump.filter_charge(self.time, flat[:-1], flat, 5e-9, 30e-9, CAPACITORS)
        garbled = flat.copy()
        garbled[100] = float("nan")
        with self.assertRaises(pump.BenchError):
            pump.filter_charge(self.time, flat, garbled, 5e-9, 30e-9, CAPACITORS)


class FilterNetlistTest(unittest.TestCase):

    def lines(self, name="loop_filter_caps.spice"):
        return pump.subcircuit_lines((CASES / name).read_text(), "loop_filter")

    def test_capacitors_of_each_node(self):
        lines = self.lines()
        zero = pump.capacitors_on(lines, "zero")
        vctl = pump.capacitors_on(lines, "vctl")
        self.assertEqual([fields[0] for fields in zero], ["Xc1"])
        self.assertEqual(sorted(fields[0] for fields in vctl), ["Cw_vctl", "Xc2"])

    def test_continuation_keeps_parameters(self):
        zero = pump.capacitors_on(self.lines(), "zero")
        self.assertIn("m=23", zero[0])

    def test_other_subcircuit_is_not_read(self):
        # the same net names in another cell carry a 9 pF capacitor
        fields = [line.split()[0] for line in self.lines()]
        self.assertNotIn("Cdecoy", fields)

    def test_probe_copies(self):
        copies = pump.probe_copies(pump.capacitors_on(self.lines(), "vctl"), "vctl", "c2_probe")
        self.assertIn("Cw_vctl_c2_probe c2_probe 0 10f", copies)
        self.assertIn("Xc2_c2_probe c2_probe 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29", copies)

    def test_capacitor_on_the_other_side(self):
        # C1 drawn with the zero node second
        zero = pump.capacitors_on(self.lines("loop_filter_caps_flipped.spice"), "zero")
        copies = pump.probe_copies(zero, "zero", "c1_probe")
        self.assertEqual(copies, ["Xc1_c1_probe 0 c1_probe sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=23"])

    def test_missing_cell_fails(self):
        with self.assertRaises(pump.BenchError):
            pump.subcircuit_lines((CASES / "loop_filter_caps.spice").read_text(), "nocell")

    def test_unclosed_cell_fails(self):
        with self.assertRaises(pump.BenchError):
            self.lines("loop_filter_caps_unclosed.spice")

    def test_node_without_capacitor_fails(self):
        with self.assertRaises(pump.BenchError):
            pump.capacitors_on(self.lines(), "vmid")

    def test_garbled_capacitor_fails(self):
        with self.assertRaises(pump.BenchError):
            pump.capacitors_on(["Cbad zero 10f"], "zero")

    def test_capacitance_figure(self):
        self.assertEqual(pump.capacitance({"c1_farad": 4.76e-11}, "c1_farad"), 4.76e-11)
        for figures in ({}, {"c1_farad": float("nan")}, {"c1_farad": 0.0}, {"c1_farad": 2.0}):
            with self.assertRaises(pump.BenchError):
                pump.capacitance(figures, "c1_farad")


def pump_line(root, current=50e-6, curve=0.0):
    """Charge per cycle against skew for a pump of CURRENT balancing at ROOT, with a bend CURVE in C/s^2."""
    return lambda skew: -current * (skew - root) + curve * (skew - root) ** 2


class BalanceSkewTest(unittest.TestCase):

    def search(self, charge, pair=(0.0, 10e-12), **options):
        calls = []

        def charge_at(skew):
            calls.append(skew)
            return charge(skew), f"run {len(calls)}"

        skew, kept = pump.balance_skew(pair, [charge(pair[0]), charge(pair[1])], charge_at, **options)
        return skew, kept, calls

    def test_straight_line_in_one_run(self):
        skew, kept, calls = self.search(pump_line(7e-12))
        self.assertAlmostEqual(skew, 7e-12, delta=1e-15)
        self.assertEqual(len(calls), 1)
        self.assertEqual(kept, "run 1")

    def test_root_on_either_side_of_the_pair(self):
        for root in (-20e-12, 4e-12, 30e-12):
            skew, _, _ = self.search(pump_line(root))
            self.assertAlmostEqual(skew, root, delta=1e-15)

    def test_bent_curve_settles(self):
        # slope 20% steeper 25 ps from the root
        charge = pump_line(23e-12, curve=2e5)
        skew, kept, calls = self.search(charge, tolerance=0.1e-12)
        self.assertAlmostEqual(skew, 23e-12, delta=0.1e-12)
        self.assertGreater(len(calls), 1)
        self.assertEqual(kept, f"run {len(calls)}")

    def test_rising_charge_fails(self):
        with self.assertRaises(pump.BenchError):
            self.search(lambda skew: 50e-6 * (skew - 3e-12))

    def test_flat_charge_fails(self):
        with self.assertRaises(pump.BenchError):
            self.search(lambda skew: 1e-16)

    def test_root_beyond_limit_fails(self):
        with self.assertRaises(pump.BenchError):
            self.search(pump_line(400e-12))

    def test_unsettled_search_fails(self):
        # every long run lands 3 ps from the last guess
        kick = iter([1.5e-16, -1.5e-16, 1.5e-16, -1.5e-16])
        with self.assertRaises(pump.BenchError):
            pump.balance_skew((0.0, 10e-12), [0.0, -5e-16], lambda skew: (next(kick), None), runs=3)

    def test_not_a_number_fails(self):
        with self.assertRaises(pump.BenchError):
            pump.balance_skew((0.0, 10e-12), [float("nan"), -5e-16], lambda skew: (0.0, None))
        with self.assertRaises(pump.BenchError):
            pump.balance_skew((0.0, 10e-12), [0.0, -5e-16], lambda skew: (float("nan"), None))


def locked_waves(cycles, charge_per_cycle, amplitude=3e-5):
    """A run of CYCLES reference edges: each edge adds CHARGE_PER_CYCLE to C1 and C2 alike, and vctl
    carries a tone that passes zero at mid-cycle."""
    time = numpy.linspace(0, pump.FIRST_EDGE + (cycles - 0.5) * PERIOD + pump.RUN_TAIL, 20001)
    edges_passed = numpy.clip(numpy.floor((time - pump.FIRST_EDGE) / PERIOD) + 1, 0, cycles)
    zero = 0.9 + edges_passed * charge_per_cycle / sum(CAPACITORS)
    vctl = zero + amplitude * numpy.sin(2 * math.pi * (time - pump.FIRST_EDGE) / PERIOD)
    return {"time": time, "v(vctl)": vctl, "v(xfilter.zero)": zero}


class CycleChargeTest(unittest.TestCase):

    def test_charge_per_cycle_of_a_long_run(self):
        waves = locked_waves(3, 2e-16)
        self.assertAlmostEqual(pump.cycle_charge(waves, 3, CAPACITORS), 2e-16, delta=1e-19)

    def test_opening_run_takes_its_one_edge(self):
        waves = locked_waves(1, -3e-16, amplitude=0.0)
        self.assertAlmostEqual(pump.cycle_charge(waves, 1, CAPACITORS), -3e-16, delta=1e-19)

    def test_short_waveform_fails(self):
        waves = locked_waves(2, 2e-16)
        with self.assertRaises(pump.BenchError):
            pump.cycle_charge(waves, 3, CAPACITORS)
        with self.assertRaises(pump.BenchError):
            pump.cycle_charge(waves, 0, CAPACITORS)

    def test_ripple_of_the_last_cycle(self):
        waves = locked_waves(pump.RIPPLE_CYCLES, 0.0, amplitude=3e-5)
        amplitude, peak_to_peak = pump.ripple_amplitude(waves)
        self.assertAlmostEqual(amplitude, 3e-5, delta=3e-8)
        self.assertAlmostEqual(peak_to_peak, 6e-5, delta=1e-7)

    def test_ripple_of_a_short_run_fails(self):
        with self.assertRaises(pump.BenchError):
            pump.ripple_amplitude(locked_waves(pump.RIPPLE_CYCLES - 1, 0.0))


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
