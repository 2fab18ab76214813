import pathlib
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import edges  # noqa: E402
import loop  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = 20e-9


class PlacementTest(unittest.TestCase):

    def test_reference_leads_the_predicted_edge(self):
        # divider slow by 1%, last edge before the pause at 50 ns, so the one after it is too soon
        divider = 9.6e-9 + numpy.arange(3) * 20.2e-9
        release, first = loop.placement(divider, pause=60e-9, start_error=1.5e-9)
        target = divider[-1] + 2 * 20.2e-9
        self.assertAlmostEqual(first, target - 1.5e-9, delta=1e-15)
        self.assertAlmostEqual(release, first - PERIOD / 2, delta=1e-15)
        self.assertGreaterEqual(release, 60e-9 + loop.GUARD)

    def test_next_edge_when_it_leaves_room(self):
        divider = 19.5e-9 + numpy.arange(3) * 19.9e-9
        release, first = loop.placement(divider, pause=60e-9, start_error=1.5e-9)
        self.assertAlmostEqual(first, divider[-1] + 19.9e-9 - 1.5e-9, delta=1e-15)
        self.assertAlmostEqual(release, 67.7e-9, delta=1e-15)

    def test_edges_after_the_pause_are_not_used(self):
        divider = 12e-9 + numpy.arange(5) * 20e-9
        self.assertEqual(loop.placement(divider, pause=60e-9), loop.placement(divider[:3], pause=60e-9))

    def test_late_start_keeps_three_edges_before_release(self):
        # the edge at 77.9 ns leaves room for the release, but only two edges would come before it
        divider = numpy.array([38e-9, 57.95e-9])
        release, first = loop.placement(divider, pause=60e-9, start_error=1.5e-9)
        self.assertAlmostEqual(first, 57.95e-9 + 2 * 19.95e-9 - 1.5e-9, delta=1e-15)
        predicted = divider[0] + numpy.arange(4) * 19.95e-9
        self.assertEqual(numpy.count_nonzero(predicted < release), loop.START_EDGES)

    def test_too_few_edges_fail(self):
        for divider in (numpy.array([50e-9]), numpy.array([]), numpy.array([61e-9, 81e-9])):
            with self.subTest(divider=divider):
                with self.assertRaises(edges.WaveformError):
                    loop.placement(divider, pause=60e-9)

    def test_divider_far_from_the_reference_fails(self):
        for cycle in (10e-9, 30e-9):
            with self.subTest(cycle=cycle):
                with self.assertRaises(edges.WaveformError):
                    loop.placement(numpy.arange(3) * cycle, pause=60e-9 + 2 * cycle)

    def test_script_moves_both_sources_and_sets_the_end(self):
        text = loop.place_script(70e-9, 80e-9, 1.8)
        lines = text.splitlines()
        self.assertEqual(lines[0], "*ng_script")
        self.assertIn("alter @vref_source[pulse] = [ 0 1.8 7.995000e-08 100p 100p", text)
        self.assertIn("alter @vpfd_rst[pwl] = [ 0 1.8 7.000000e-08 1.8 7.010000e-08 0 ]", text)
        end = float(lines[-1].split()[-1])
        self.assertAlmostEqual(end, 80e-9 + (loop.LOOP_CYCLES - 0.75) * PERIOD, delta=1e-15)

    def test_end_is_rounded_up_to_six_digits(self):
        # ngspice keeps six digits of a variable, and the run stops on it, so a placed end of
        # 1.459872335 us must not become 1.45987 us
        first = 74.872335146e-9
        field = loop.place_script(first - 10e-9, first, 1.8).splitlines()[-1].split()[-1]
        self.assertEqual(field, "1.45988e-06")
        self.assertGreaterEqual(float(field), loop.end_of_run(first))
        self.assertAlmostEqual(loop.rounded_up(-2.0000001), -2.0, delta=1e-12)
        self.assertAlmostEqual(loop.rounded_up(1.23456e-9), 1.23456e-9, delta=1e-21)


class FrequencyErrorTest(unittest.TestCase):

    def test_fast_and_slow_divider(self):
        fast = 5e-9 + numpy.arange(5) * 19.95e-9
        error, cycle = loop.start_frequency_error(fast, release=80e-9)
        self.assertAlmostEqual(cycle, 19.95e-9, delta=1e-16)
        # 20 VCO cycles in 19.95 ns is 1.002506 GHz
        self.assertAlmostEqual(error * 1e-6, 2.506, delta=0.001)
        slow, _ = loop.start_frequency_error(5e-9 + numpy.arange(5) * 20.05e-9, release=80e-9)
        self.assertAlmostEqual(slow * 1e-6, -2.494, delta=0.001)

    def test_edges_after_release_are_not_used(self):
        divider = numpy.array([5.01e-9, 25e-9, 45e-9, 64.9e-9])
        error, cycle = loop.start_frequency_error(divider, release=60e-9)
        self.assertAlmostEqual(cycle, 20e-9, delta=1e-16)
        self.assertAlmostEqual(error, 0.0, delta=1.0)

    def test_first_period_alone_fails(self):
        with self.assertRaises(edges.WaveformError):
            loop.start_frequency_error(numpy.array([5e-9, 25e-9, 70e-9]), release=60e-9)


class PresetTest(unittest.TestCase):

    def test_fast_oscillator_moves_the_preset_up(self):
        # 2.5 MHz fast at -0.6 GHz/V wants 4.17 mV more
        self.assertAlmostEqual(loop.corrected_preset(0.9, 2.5e6, -0.6e9), 0.9 + 2.5e6 / 0.6e9, delta=1e-12)
        self.assertAlmostEqual(loop.corrected_preset(0.9, -2.5e6, -0.5e9), 0.895, delta=1e-12)

    def test_large_move_or_rising_gain_fails(self):
        with self.assertRaises(edges.WaveformError):
            loop.corrected_preset(0.9, 40e6, -0.6e9)
        for gain in (0.6e9, 0.0, float("nan")):
            with self.subTest(gain=gain):
                with self.assertRaises(edges.WaveformError):
                    loop.corrected_preset(0.9, 1e6, gain)


class WindowMeanTest(unittest.TestCase):

    def test_ramp_and_step(self):
        time = numpy.linspace(0, 10e-9, 101)
        self.assertAlmostEqual(loop.window_mean(time, time * 1e9, 2e-9, 6e-9), 4.0, delta=1e-9)
        # ends between samples are interpolated
        self.assertAlmostEqual(loop.window_mean(time, time * 1e9, 2.05e-9, 6.05e-9), 4.05, delta=1e-9)
        step = numpy.where(time < 5e-9, 1.0, 3.0)
        self.assertAlmostEqual(loop.window_mean(time, step, 0, 10e-9), 2.0, delta=0.02)

    def test_repeated_time_points(self):
        time = numpy.array([0, 1e-9, 1e-9, 2e-9, 4e-9])
        value = numpy.array([1.0, 1.0, 1.0, 1.0, 1.0])
        self.assertAlmostEqual(loop.window_mean(time, value, 0, 4e-9), 1.0, delta=1e-12)

    def test_window_outside_the_run_fails(self):
        time = numpy.linspace(0, 10e-9, 11)
        for start, stop in ((-1e-9, 5e-9), (5e-9, 11e-9), (6e-9, 5e-9)):
            with self.subTest(start=start, stop=stop):
                with self.assertRaises(edges.WaveformError):
                    loop.window_mean(time, time, start, stop)

    def test_ragged_input_fails(self):
        with self.assertRaises(edges.WaveformError):
            loop.window_mean(numpy.arange(5.0), numpy.arange(4.0), 1, 2)


def square(edges_at, stop, high=1.8, step=10e-12, width=10e-9):
    """A divider-like wave rising at EDGES_AT, high for WIDTH, sampled every STEP up to STOP."""
    time = numpy.arange(0, stop, step)
    value = numpy.zeros_like(time)
    for edge in edges_at:
        value[(time >= edge) & (time < edge + width)] = high
    return time, value


def write_wave(path, time, value):
    lines = ["time v(div_clk)"] + [f"{moment:.6e} {level:.6e}" for moment, level in zip(time, value)]
    path.write_text("\n".join(lines) + "\n")


class MoveTest(unittest.TestCase):

    def test_pause_after_two_settled_edges(self):
        # settled at 93.4 ns: edges at 113 and 133 ns, so the pause is 2 ns after 133
        self.assertAlmostEqual(loop.pause_after_move(33e-9 + numpy.arange(3) * 20e-9), 135e-9, delta=1e-15)
        # settled before the edge at 95 ns, which counts
        self.assertAlmostEqual(loop.pause_after_move(35e-9 + numpy.arange(3) * 20e-9), 117e-9, delta=1e-15)

    def test_pause_follows_the_last_period(self):
        slow = loop.pause_after_move(35e-9 + numpy.arange(3) * 20.1e-9)
        self.assertAlmostEqual(slow, 35e-9 + 4 * 20.1e-9 + 2e-9, delta=1e-15)

    def test_open_part_without_three_edges_fails(self):
        for divider in (numpy.array([50e-9, 70e-9]), numpy.array([50e-9, 70e-9, 95e-9]), numpy.arange(3) * 30e-9):
            with self.subTest(divider=divider):
                with self.assertRaises(edges.WaveformError):
                    loop.pause_after_move(divider)

    def test_move_charges_both_capacitors(self):
        # 4 mV on 47.6 pF and 1.8 pF: 190.4 and 7.2 uA for 1 ns
        text = loop.move_script(4e-3, (47.6e-12, 1.8e-12), 1.35e-7)
        lines = text.splitlines()
        self.assertEqual(lines[0], "*ng_script")
        self.assertIn("alter @ipreset_zero[pwl] = [ 0.000000e+00 0.000000e+00 9.020000e-08 0.000000e+00 "
                      "9.030000e-08 1.904000e-04", text)
        self.assertIn("9.030000e-08 7.200000e-06", lines[2])
        self.assertEqual(lines[-1], "set loop_pause = 1.35000e-07")

    def test_charge_of_the_pulse(self):
        for move, capacitor in ((4e-3, 47.6e-12), (-2.5e-3, 1.8e-12)):
            with self.subTest(move=move):
                line = loop.move_script(move, (capacitor, capacitor), 1e-7).splitlines()[1]
                values = [float(field) for field in line.split("= [")[1].split("]")[0].split()]
                time, current = numpy.array(values[0::2]), numpy.array(values[1::2])
                charge = numpy.sum(numpy.diff(time) * (current[1:] + current[:-1]) / 2)
                self.assertAlmostEqual(charge, capacitor * move, delta=abs(capacitor * move) * 1e-6)

    def test_deck_scripts_from_the_waves(self):
        # open part: edges at 33, 53 and 73 ns, 50 kHz slow at the divider (1 MHz at the VCO)
        cycle = 20e-9 * (1 + 1e-3)
        opened = 33e-9 + numpy.arange(3) * cycle
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            write_wave(folder / loop.PRESET_WAVE, *square(opened, loop.PRESET_RUN))
            loop.move(1.8, -0.6e9, (47.6e-12, 1.8e-12), folder)
            text = (folder / loop.MOVE_SCRIPT).read_text()
            pause = float(text.splitlines()[-1].split()[-1])
            # rounded up to six digits, from edges found between 10 ps samples
            self.assertAlmostEqual(pause, opened[-1] + 3 * cycle + 2e-9, delta=20e-12)
            # the move is -1 MHz / -0.6 GHz/V, 1.67 mV down: 79.3 uA out of C1's plate
            current = float(text.splitlines()[1].split()[9])
            self.assertAlmostEqual(current, -47.6e-12 * (1e6 * 1 / (1 + 1e-3)) / 0.6e9 / 1e-9, delta=1e-9)

            # the pause wave goes on at 20 ns from the move
            settled = opened[-1] + 2 * cycle + numpy.arange(2) * 20e-9
            write_wave(folder / loop.PAUSE_WAVE, *square(numpy.concatenate([opened, settled]), pause + 1e-10))
            loop.place(1.8, folder)
            place = (folder / loop.PLACE_SCRIPT).read_text()
            release, first = loop.placement(numpy.concatenate([opened, settled]), pause)
            placed = float(place.split("@vpfd_rst[pwl] = [ 0 1.8 ")[1].split()[0])
            self.assertAlmostEqual(placed, release, delta=20e-12)
            self.assertAlmostEqual(first, settled[-1] + 20e-9 - loop.START_ERROR, delta=1e-11)

    def test_move_from_an_ngspice_wave(self):
        # divider edges at 16.34, 36.29 and 56.24 ns of a run at tt: 19.949 ns, 2.56 MHz fast at the VCO,
        # so vctl goes up 4.27 mV at -0.6 GHz/V, and the pause is 2 ns after the edge near 116.08 ns
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            (folder / loop.PRESET_WAVE).write_text((CASES / "loop_pause_wave.txt").read_text())
            loop.move(1.8, -0.6e9, (47.6e-12, 1.8e-12), folder)
            lines = (folder / loop.MOVE_SCRIPT).read_text().splitlines()
        self.assertEqual(lines[-1], "set loop_pause = 1.18082e-07")
        self.assertAlmostEqual(float(lines[1].split()[9]), 47.6e-12 * 4.27e-3 / 1e-9, delta=0.5e-6)
        self.assertAlmostEqual(float(lines[2].split()[9]), 1.8e-12 * 4.27e-3 / 1e-9, delta=0.02e-6)

    def test_edges_before_the_move_do_not_place(self):
        opened = 33e-9 + numpy.arange(3) * 20e-9
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            write_wave(folder / loop.PRESET_WAVE, *square(opened, loop.PRESET_RUN))
            # the divider stops after the open part
            write_wave(folder / loop.PAUSE_WAVE, *square(opened, 140e-9))
            with self.assertRaises(edges.WaveformError):
                loop.place(1.8, folder)
            self.assertFalse((folder / loop.PLACE_SCRIPT).exists())

    def test_missing_or_garbled_wave_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            with self.assertRaises(edges.WaveformError):
                loop.move(1.8, -0.6e9, (47.6e-12, 1.8e-12), folder)
            (folder / loop.PRESET_WAVE).write_text("time v(div_clk)\n0 0\n1e-12 zz\n2e-12 0\n")
            with self.assertRaises(edges.WaveformError):
                loop.move(1.8, -0.6e9, (47.6e-12, 1.8e-12), folder)
            with self.assertRaises(edges.WaveformError):
                loop.place(1.8, folder)
            self.assertFalse((folder / loop.MOVE_SCRIPT).exists())


def monitors(reference, up_widths, dn_widths, dn_delay=50e-12, stop=None, step=5e-12):
    """up_mon and dn_mon with one pulse of the given width at each reference edge, dn DN_DELAY later."""
    stop = stop or reference[-1] + PERIOD / 2
    time = numpy.arange(0, stop, step)
    up = numpy.zeros_like(time)
    dn = numpy.zeros_like(time)
    for edge, up_width, dn_width in zip(reference, up_widths, dn_widths):
        up[(time >= edge) & (time < edge + up_width)] = 1.8
        dn[(time >= edge + dn_delay) & (time < edge + dn_delay + dn_width)] = 1.8
    return time, up, dn


class MonitorTest(unittest.TestCase):

    def setUp(self):
        self.reference = 10e-9 + numpy.arange(5) * PERIOD

    def check(self, up_widths, dn_widths, **options):
        time, up, dn = monitors(self.reference, up_widths, dn_widths, **options)
        return loop.monitor_check(time, up, dn, 0.9, self.reference)

    def test_widest_pulses_in_lock(self):
        up, dn, errors = self.check([300e-12, 320e-12, 310e-12, 300e-12, 300e-12], [250e-12] * 5)
        self.assertAlmostEqual(up, 320e-12, delta=6e-12)
        self.assertAlmostEqual(dn, 250e-12, delta=6e-12)
        self.assertEqual(errors, 0)

    def test_up_and_dn_are_not_swapped(self):
        up, dn, _ = self.check([250e-12] * 5, [640e-12] * 5)
        self.assertAlmostEqual(up, 250e-12, delta=6e-12)
        self.assertAlmostEqual(dn, 640e-12, delta=6e-12)

    def test_window_edge(self):
        _, _, errors = self.check([4.9e-9] + [300e-12] * 4, [250e-12] * 5)
        self.assertEqual(errors, 0)
        up, _, errors = self.check([5.1e-9] + [300e-12] * 4, [250e-12] * 5)
        self.assertEqual(errors, 1)
        self.assertAlmostEqual(up, 5.1e-9, delta=6e-12)

    def test_each_cycle_counts_once(self):
        _, _, errors = self.check([300e-12, 6e-9, 300e-12, 7e-9, 300e-12], [250e-12, 6e-9, 250e-12, 250e-12, 9e-9])
        self.assertEqual(errors, 3)

    def test_pulse_high_at_the_end(self):
        # the last dn pulse has lasted 6 ns when the record ends: an error
        _, dn, errors = self.check([300e-12] * 5, [250e-12] * 4 + [8e-9], stop=self.reference[-1] + 6.05e-9)
        self.assertEqual(errors, 1)
        self.assertAlmostEqual(dn, 6e-9, delta=10e-12)
        # only 1 ns: undecided
        with self.assertRaises(edges.WaveformError):
            self.check([300e-12] * 5, [250e-12] * 4 + [8e-9], stop=self.reference[-1] + 1.05e-9)

    def test_missing_pulse_fails(self):
        with self.assertRaises(edges.WaveformError):
            self.check([300e-12, 300e-12, 0.0, 300e-12, 300e-12], [250e-12] * 5)
        with self.assertRaises(edges.WaveformError):
            self.check([300e-12] * 5, [0.0] * 5)

    def test_garbled_input_fails(self):
        time, up, dn = monitors(self.reference, [300e-12] * 5, [250e-12] * 5)
        with self.assertRaises(edges.WaveformError):
            loop.monitor_check(time, up[:-1], dn, 0.9, self.reference)
        with self.assertRaises(edges.WaveformError):
            loop.monitor_check(time, up, dn, 0.9, numpy.array([]))


if __name__ == "__main__":
    unittest.main()
