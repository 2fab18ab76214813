import pathlib
import sys
import unittest
from unittest import mock

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
from model import filter as loop_filter  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


class ImpedanceFileTest(unittest.TestCase):

    def test_reads_sweep(self):
        f, z = blocks.read_impedance(CASES / "filter_sweep.txt")
        self.assertEqual(f.size, 25)
        r1, c1, c2, _ = loop_filter.fit(f, z)
        self.assertAlmostEqual(r1 / 6.5e3, 1, delta=1e-4)
        self.assertAlmostEqual(c1 / 68e-12, 1, delta=1e-4)
        self.assertAlmostEqual(c2 / 1.7e-12, 1, delta=1e-4)

    def test_garbled_and_missing_files_fail(self):
        for name in ("filter_sweep_garbled.txt", "filter_sweep_header.txt", "no_such_sweep.txt"):
            with self.subTest(name=name), self.assertRaises(blocks.BenchError):
                blocks.read_impedance(CASES / name)


class ModulusFileTest(unittest.TestCase):

    def test_reads_moduli(self):
        with mock.patch.object(blocks, "SPREAD_PERIODS", 6):
            self.assertEqual(list(blocks.read_moduli(CASES / "spread_moduli.txt")), [10, 10, 11, 9, 8, 12])

    def test_wrong_count_fails(self):
        with mock.patch.object(blocks, "SPREAD_PERIODS", 7), self.assertRaises(blocks.BenchError):
            blocks.read_moduli(CASES / "spread_moduli.txt")

    def test_garbled_and_missing_moduli_fail(self):
        for name in ("spread_moduli_garbled.txt", "no_such_moduli.txt"):
            with self.subTest(name=name), mock.patch.object(blocks, "SPREAD_PERIODS", 6), \
                    self.assertRaises(blocks.BenchError):
                blocks.read_moduli(CASES / name)


class SettingTest(unittest.TestCase):

    def test_names_follow_the_pins(self):
        self.assertEqual(blocks.setting_name((0, 1)), "isel01")
        self.assertEqual(blocks.setting_name((1, 0)), "isel10")


if __name__ == "__main__":
    unittest.main()
