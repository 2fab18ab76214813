import pathlib
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import edges  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = 20e-9
STEP = 10e-12


def square(time, delay, high=1.8, rise=80e-12, period=PERIOD, width=4e-9):
    """A pulse train with edges at delay + k period, sampled at TIME, with linear edges."""
    phase = numpy.mod(time - delay, period)
    wave = numpy.clip(phase / rise, 0, 1)
    wave = numpy.where(phase > width, numpy.clip(1 - (phase - width) / rise, 0, 1), wave)
    return high * wave


def write(path, columns, header="time ref div"):
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    path.write_text(header + "\n" + rows + "\n")


class CrossingTest(unittest.TestCase):

    def test_rising_edge_time(self):
        time = numpy.arange(0, 100e-9, STEP)
        found = edges.crossings(time, square(time, 5e-9), 0.9)
        # mid-swing of an 80 ps ramp is 40 ps after its start
        self.assertAlmostEqual(found[0], 5e-9 + 40e-12, delta=1e-13)
        self.assertEqual(len(found), 5)

    def test_falling_edge_is_not_rising(self):
        time = numpy.arange(0, 100e-9, STEP)
        wave = square(time, 5e-9)
        rising = edges.crossings(time, wave, 0.9)
        falling = edges.crossings(time, wave, 0.9, rising=False)
        self.assertAlmostEqual(falling[0] - rising[0], 4e-9, delta=1e-12)

    def test_wave_starting_high_has_no_first_rise(self):
        time = numpy.arange(0, 50e-9, STEP)
        wave = square(time, -2e-9)
        rising = edges.crossings(time, wave, 0.9)
        falling = edges.crossings(time, wave, 0.9, rising=False)
        self.assertEqual((len(rising), len(falling)), (2, 3))
        self.assertAlmostEqual(rising[0], 18.04e-9, delta=1e-13)
        self.assertAlmostEqual(falling[0], 2.04e-9, delta=1e-13)

    def test_zero_crossings_of_a_sine(self):
        time = numpy.arange(251) * 20e-12
        found = edges.crossings(time, 0.2 * numpy.sin(2 * numpy.pi * time / 1e-9), 0.0)
        numpy.testing.assert_allclose(found, [1e-9, 2e-9, 3e-9, 4e-9], atol=1e-13)

    def test_ragged_or_empty_input_fails(self):
        time = numpy.arange(0, 10e-9, STEP)
        with self.assertRaises(edges.WaveformError):
            edges.crossings(time, square(time, 1e-9)[:-1], 0.9)
        with self.assertRaises(edges.WaveformError):
            edges.crossings([], [], 0.9)


class PhaseErrorTest(unittest.TestCase):

    def setUp(self):
        self.time = numpy.arange(0, 400e-9, STEP)
        self.reference = edges.crossings(self.time, square(self.time, 2e-9), 0.9)

    def test_known_lag_and_its_sign(self):
        divider = edges.crossings(self.time, square(self.time, 5e-9), 0.9)
        errors = edges.phase_errors(self.reference, divider, PERIOD)
        numpy.testing.assert_allclose(errors, 3e-9, atol=1e-13)
        swapped = edges.phase_errors(divider, self.reference, PERIOD)
        numpy.testing.assert_allclose(swapped, -3e-9, atol=1e-13)

    def test_decaying_error_settles(self):
        cycles = numpy.arange(20)
        divider = self.reference + 3e-9 * numpy.exp(-cycles / 3.0)
        errors = edges.phase_errors(self.reference, divider, PERIOD)
        self.assertAlmostEqual(errors[0], 3e-9, delta=1e-15)
        self.assertAlmostEqual(edges.settled_error(errors, 5), 3e-9 * numpy.exp(-15 / 3.0), delta=1e-15)

    def test_worst_is_found_in_either_order(self):
        first = numpy.array([10e-12, -80e-12, 30e-12])
        self.assertAlmostEqual(edges.settled_error(first, 3), 80e-12)
        self.assertAlmostEqual(edges.settled_error(first[::-1], 3), 80e-12)

    def test_slipped_cycle_fails(self):
        divider = numpy.delete(self.reference + 1e-9, 7)
        with self.assertRaises(edges.WaveformError):
            edges.phase_errors(self.reference, divider, PERIOD)

    def test_extra_divider_edge_fails(self):
        divider = numpy.sort(numpy.append(self.reference + 1e-9, self.reference[5] + 11e-9))
        with self.assertRaises(edges.WaveformError):
            edges.phase_errors(self.reference, divider, PERIOD)

    def test_too_few_cycles_fails(self):
        with self.assertRaises(edges.WaveformError):
            edges.settled_error(numpy.zeros(5), 20)

    def test_no_edges_fails(self):
        with self.assertRaises(edges.WaveformError):
            edges.phase_errors(self.reference, numpy.array([]), PERIOD)

    def test_drift_per_cycle(self):
        drift = 1e-12 * numpy.arange(30)
        self.assertAlmostEqual(edges.slope_per_cycle(drift, 20), 1e-12, delta=1e-18)
        self.assertAlmostEqual(edges.slope_per_cycle(-drift, 20), -1e-12, delta=1e-18)


class ReadTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name) / "wave.txt"

    def tearDown(self):
        self.folder.cleanup()

    def test_round_trip(self):
        time = numpy.arange(0, 50e-9, STEP)
        write(self.path, [time, square(time, 1e-9), square(time, 4e-9)])
        waves = edges.read_wrdata(self.path, ["ref", "div"])
        reference = edges.crossings(waves["time"], waves["ref"], 0.9)
        divider = edges.crossings(waves["time"], waves["div"], 0.9)
        numpy.testing.assert_allclose(edges.phase_errors(reference, divider, PERIOD), 3e-9, atol=1e-12)

    def test_ngspice_vector_names(self):
        names = ["v(src_p)-v(src_n)", "v(fin)", "v(div)"]
        waves = edges.read_wrdata(CASES / "mmd_waves_short.dat", names)
        numpy.testing.assert_allclose(waves["v(src_p)-v(src_n)"], [-0.4, 0.4, -0.4])
        numpy.testing.assert_allclose(waves["v(div)"], [0.0, 0.0, 1.8])

    def test_missing_file_fails(self):
        with self.assertRaises(edges.WaveformError):
            edges.read_wrdata(self.path, ["ref", "div"])

    def test_short_ngspice_row_fails(self):
        with self.assertRaises(edges.WaveformError):
            edges.read_wrdata(CASES / "mmd_waves_garbled.dat", ["v(src_p)-v(src_n)", "v(fin)", "v(div)"])

    def test_bad_files_fail(self):
        bad = {
            "empty": "",
            "garbled line": "time ref div\n0 0 0\n1e-12 0.1 zz\n2e-12 0.2 0.2\n",
            "long row": "time ref div\n0 0 0\n1e-12 0.1 0.1 0.1\n2e-12 0.2 0.2\n",
            "wrong header": "time div ref\n0 0 0\n1e-12 0.1 0.1\n2e-12 0.2 0.2\n",
            "time going back": "time ref div\n0 0 0\n2e-12 0.1 0.1\n1e-12 0.2 0.2\n",
            "not a number": "time ref div\n0 0 0\n1e-12 nan 0.1\n2e-12 0.2 0.2\n",
        }
        for name, content in bad.items():
            with self.subTest(name):
                self.path.write_text(content)
                with self.assertRaises(edges.WaveformError):
                    edges.read_wrdata(self.path, ["ref", "div"])


if __name__ == "__main__":
    unittest.main()
