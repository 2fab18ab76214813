import pathlib
import sys
import unittest

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import vco  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def ring(hz, stop=12e-9, step=5e-12, swing=0.4, centre=1.25):
    time = numpy.arange(0, stop, step)
    phase = 2 * numpy.pi * hz * time
    return time, centre + swing * numpy.sin(phase), centre - swing * numpy.sin(phase)


def bank(fast=2.0, ratio=1.04, codes=32, width=0.3, points=5):
    """Bands from fast to slow, each spanning WIDTH of its centre over POINTS control voltages."""
    centres = fast / ratio ** numpy.arange(codes)
    spread = numpy.linspace(1 + width / 2, 1 - width / 2, points)
    return numpy.outer(centres, spread)


class FrequencyTest(unittest.TestCase):

    def test_known_frequency(self):
        time, outp, outn = ring(1.234e9)
        self.assertAlmostEqual(vco.frequency(time, outp, outn, 2e-9) / 1e9, 1.234, delta=1e-4)

    def test_half_frequency_is_not_doubled(self):
        time, outp, outn = ring(0.6e9)
        self.assertAlmostEqual(vco.frequency(time, outp, outn, 2e-9) / 1e9, 0.6, delta=1e-4)

    def test_swapped_outputs_give_the_same_frequency(self):
        time, outp, outn = ring(0.9e9)
        self.assertAlmostEqual(vco.frequency(time, outn, outp, 2e-9) / 1e9, 0.9, delta=1e-4)

    def test_flat_waveform_fails(self):
        time = numpy.arange(0, 10e-9, 5e-12)
        with self.assertRaises(vco.BenchError):
            vco.frequency(time, numpy.full(time.shape, 1.2), numpy.full(time.shape, 1.2), 2e-9)

    def test_too_few_cycles_fail(self):
        time, outp, outn = ring(0.4e9, stop=8e-9)
        with self.assertRaises(vco.BenchError):
            vco.frequency(time, outp, outn, 2e-9)

    def test_garbled_waveform_fails(self):
        time, outp, outn = ring(1e9)
        outp[100] = numpy.nan
        with self.assertRaises(vco.BenchError):
            vco.frequency(time, outp, outn, 2e-9)

    def test_ragged_columns_fail(self):
        time, outp, outn = ring(1e9)
        with self.assertRaises(vco.BenchError):
            vco.frequency(time, outp[:-5], outn, 2e-9)

    def test_unsettled_ring_fails(self):
        time = numpy.arange(0, 12e-9, 5e-12)
        phase = 2 * numpy.pi * (0.8e9 * time + 0.04e9 * time ** 2 / 1e-9)
        with self.assertRaises(vco.BenchError):
            vco.frequency(time, numpy.sin(phase), -numpy.sin(phase), 2e-9)

    def test_steps_per_cycle(self):
        time, _, _ = ring(1e9, step=10e-12)
        self.assertAlmostEqual(vco.steps_per_cycle(time, 1e9, 2e-9), 100, delta=0.5)


class BandSearchTest(unittest.TestCase):

    def test_largest_code_at_or_above_target(self):
        table = bank()
        code, visited = vco.band_search(lambda trial: table[trial, 2])
        self.assertGreaterEqual(table[code, 2], 1.0)
        self.assertTrue(code == 31 or table[code + 1, 2] < 1.0)
        self.assertEqual(visited[0], 16)
        self.assertEqual(len(visited), 5)

    def test_known_code(self):
        centres = numpy.linspace(1.6, 0.7, 32)
        expected = int(numpy.nonzero(centres >= 1.0)[0][-1])
        self.assertEqual(vco.band_search(lambda trial: centres[trial])[0], expected)

    def test_slow_corner_visits_only_faster_codes(self):
        centres = numpy.linspace(1.2, 0.5, 32)
        code, visited = vco.band_search(lambda trial: centres[trial])
        self.assertTrue(all(trial <= 16 for trial in visited))
        self.assertEqual(visited[:2], [16, 8])
        self.assertEqual(code, int(numpy.nonzero(centres >= 1.0)[0][-1]))

    def test_fast_corner_visits_only_slower_codes(self):
        centres = numpy.linspace(2.0, 1.1, 32)
        code, visited = vco.band_search(lambda trial: centres[trial])
        self.assertEqual(visited, [16, 24, 28, 30, 31])
        self.assertEqual(code, 31)

    def test_band_at_the_target_is_not_kept(self):
        # code 30 runs at exactly 1 GHz, so its bit is tried, dropped, and the search ends on 29
        centres = (1600 - 20 * numpy.arange(32)) / 1000
        code, visited = vco.band_search(lambda trial: centres[trial])
        self.assertEqual(visited, [16, 24, 28, 30, 29])
        self.assertEqual(code, 29)

    def test_every_band_too_slow_gives_code_0(self):
        code, visited = vco.band_search(lambda trial: 0.5)
        self.assertEqual(visited, [16, 8, 4, 2, 1])
        self.assertEqual(code, 0)

    def test_not_a_number_fails(self):
        with self.assertRaises(vco.BenchError):
            vco.band_search(lambda trial: float("nan"))


class CoverageTest(unittest.TestCase):

    def test_union_ends(self):
        table = bank()
        low, high = vco.coverage(table)
        self.assertAlmostEqual(low, table[-1].min())
        self.assertAlmostEqual(high, table[0].max())

    def test_gap_limits_the_union(self):
        table = bank(width=0.1)
        table[:10] *= 1.5  # a gap well above 1 GHz
        low, high = vco.coverage(table)
        self.assertAlmostEqual(high, table[10].max())
        self.assertAlmostEqual(low, table[-1].min())

    def test_target_in_a_gap_fails(self):
        table = numpy.array([[1.3, 1.2], [0.9, 0.8]])
        with self.assertRaises(vco.BenchError):
            vco.coverage(table)

    def test_garbled_table_fails(self):
        table = bank()
        table[3, 1] = -1
        with self.assertRaises(vco.BenchError):
            vco.coverage(table)
        with self.assertRaises(vco.BenchError):
            vco.coverage(numpy.array([1.0, 0.9]))

    def test_case_file(self):
        table = numpy.loadtxt(CASES / "vco_bands.txt")
        low, high = vco.coverage(table)
        self.assertAlmostEqual(low, 0.5, places=6)
        self.assertAlmostEqual(high, 1.5, places=6)
        # each band reaches 0.1 GHz into its neighbour, and the step at the centre is 0.3 GHz
        self.assertAlmostEqual(vco.overlap_pct(table, 1), 100 / 3, places=6)


class OverlapTest(unittest.TestCase):

    def test_known_overlap(self):
        # steps of 0.1 at the centre, each band 0.2 wide: overlap 0.1, one full step
        table = numpy.array([[1.2, 1.1, 1.0], [1.1, 1.0, 0.9], [1.0, 0.9, 0.8]])
        self.assertAlmostEqual(vco.overlap_pct(table, 1), 100.0)

    def test_smallest_overlap_in_either_order(self):
        # the tight pair is the last one here and the first one below, 30% of a 0.1 GHz step
        last = numpy.array([[1.3, 1.2, 1.14], [1.2, 1.1, 1.0], [1.03, 1.0, 0.97]])
        first = numpy.array([[1.3, 1.2, 1.17], [1.2, 1.1, 1.0], [1.1, 1.0, 0.9]])
        self.assertAlmostEqual(vco.overlap_pct(last, 1), 30.0)
        self.assertAlmostEqual(vco.overlap_pct(first, 1), 30.0)

    def test_gap_is_negative(self):
        gap = numpy.array([[1.3, 1.25, 1.2], [1.1, 1.0, 0.9], [1.0, 0.95, 0.9]])
        self.assertAlmostEqual(vco.overlap_pct(gap, 1), -40.0)

    def test_non_monotonic_bank_fails(self):
        table = numpy.array([[1.2, 1.1, 1.0], [1.25, 1.15, 1.05]])
        with self.assertRaises(vco.BenchError):
            vco.overlap_pct(table, 1)

    def test_step_share(self):
        table = numpy.array([[1.0, 1.0], [0.96, 0.96], [0.94, 0.94]])
        self.assertAlmostEqual(vco.step_pct(table, 0), 4.0)


class CrossingControlTest(unittest.TestCase):

    def test_interpolated_control(self):
        controls = [0.45, 0.675, 0.9, 1.125, 1.35]
        ghz = [1.2, 1.1, 1.0, 0.9, 0.8]
        self.assertAlmostEqual(vco.crossing_control(controls, ghz, 1.05), 0.7875)

    def test_outside_gives_none(self):
        self.assertIsNone(vco.crossing_control([0.45, 1.35], [1.5, 1.2]))

    def test_rising_curve_fails(self):
        with self.assertRaises(vco.BenchError):
            vco.crossing_control([0.45, 1.35], [0.8, 1.2])


if __name__ == "__main__":
    unittest.main()
