import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import cold_start  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "cold_start"


def measured(sink=50.67e-6, source=50.64e-6):
    return {"currents": {blocks.DEFAULT_SETTING: (sink, source)}, "kvco": -0.5843e9, "r1": 6496.2,
            "c1": 68.221e-12, "c2": 1.716e-12}


class TableTest(unittest.TestCase):

    def test_rows_and_crossings(self):
        rows = cold_start.read_table()
        self.assertAlmostEqual(cold_start.table_row(rows, "tt")["free_ghz"], 0.4909)
        self.assertEqual(cold_start.table_row(rows, "ss_cold")["trim_code"], 10)
        self.assertEqual(cold_start.table_row(rows, "ff_high_passives")["trim_code"], 14)
        with self.assertRaises(cold_start.BenchError):
            cold_start.table_row(rows, "sf")

    def test_broken_tables_fail(self):
        for name in ("short_table.txt", "no_such_table.txt"):
            with self.subTest(name=name), self.assertRaises(cold_start.BenchError):
                cold_start.read_table(CASES / name)


class ParameterTest(unittest.TestCase):

    def test_pump_scale_and_mismatch_sign(self):
        row = cold_start.read_table()["tt"]
        values = cold_start.parameters(1.8, (1.3, 0.6), measured(41e-6, 39e-6), row)
        self.assertAlmostEqual(values["PUMP"], 0.8)
        self.assertAlmostEqual(values["MISMATCH"], 41 / 39 - 1)
        values = cold_start.parameters(1.8, (1.3, 0.6), measured(39e-6, 41e-6), row)
        self.assertAlmostEqual(values["MISMATCH"], 39 / 41 - 1)
        self.assertAlmostEqual(values["KVCO"], -0.5843)
        self.assertEqual((values["FAST_GHZ"], values["SLOW_GHZ"]), (1.3, 0.6))
        self.assertEqual(values["FREE_CODE"], 12)


class ResultTest(unittest.TestCase):

    def test_reads_lock_time(self):
        self.assertAlmostEqual(cold_start.read_result(CASES / "lock.log"), 21.78)

    def test_failed_or_broken_starts_fail(self):
        for name in ("cal_fail.log", "assertions.log", "no_lock.log", "garbled.log", "no_such.log"):
            with self.subTest(name=name), self.assertRaises(cold_start.BenchError):
                cold_start.read_result(CASES / name)


class IcarusTest(unittest.TestCase):

    def setUp(self):
        self.assertTrue(shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not installed")

    def start(self, **changes):
        values = cold_start.parameters(1.8, (1.34, 0.55), measured(), cold_start.read_table()["tt"])
        values.update(changes)
        with tempfile.TemporaryDirectory() as folder:
            return cold_start.read_result(cold_start.run(folder, values))

    def test_typical_start(self):
        self.assertAlmostEqual(self.start(), 27.80, delta=0.05)

    def test_slow_oscillator_locks_later_or_not_at_all(self):
        # band 0 at 0.9 GHz still locks, with vctl pulled 0.17 V below vmid, but later
        self.assertAlmostEqual(self.start(FAST_GHZ=0.9, SLOW_GHZ=0.5), 28.36, delta=0.1)
        with self.assertRaises(cold_start.BenchError):
            self.start(FAST_GHZ=0.6, SLOW_GHZ=0.4)


if __name__ == "__main__":
    unittest.main()
