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


class PauseWaveTest(unittest.TestCase):

    def test_place_writes_the_script(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            (folder / loop.PAUSE_WAVE).write_text((CASES / "loop_pause_wave.txt").read_text())
            loop.place(1.8, folder)
            text = (folder / loop.PLACE_SCRIPT).read_text()
        # an ngspice run at tt: divider edges at 16.34, 36.28 and 56.23 ns before the pause
        self.assertTrue(text.startswith("*ng_script\n"))
        self.assertIn("alter @vref_source[pulse] = [ 0 1.8 7.46", text)
        self.assertIn("alter @vpfd_rst[pwl] = [ 0 1.8 6.46", text)
        self.assertIn("set loop_end = 1.459", text)

    def test_missing_or_garbled_wave_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            with self.assertRaises(edges.WaveformError):
                loop.place(1.8, folder)
            (folder / loop.PAUSE_WAVE).write_text("time v(div_clk)\n0 0\n1e-12 zz\n2e-12 0\n")
            with self.assertRaises(edges.WaveformError):
                loop.place(1.8, folder)
            self.assertFalse((folder / loop.PLACE_SCRIPT).exists())


if __name__ == "__main__":
    unittest.main()
