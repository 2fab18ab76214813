import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import ilfd_sweep  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "ilfd_sweep"


class ReadRunTest(unittest.TestCase):

    def test_figures_and_trials(self):
        run = ilfd_sweep.read_run((CASES / "tt_sample_1" / "command.log").read_text())
        self.assertEqual(run["trim_code"], 12)
        self.assertEqual(run["trials"][0], (16, 70))
        self.assertEqual(run["trials"][-1], (12, 62))
        self.assertEqual(len(run["trials"]), 6)

    def test_missing_figure_or_trials_fail(self):
        with self.assertRaises(ilfd_sweep.SweepError):
            ilfd_sweep.read_run((CASES / "ff_sample_3" / "command.log").read_text())
        with self.assertRaises(ilfd_sweep.SweepError):
            ilfd_sweep.read_run("trim_code = 3\ntrim_count = 62\ntrim_ok = 1\nfree_ghz = 0.49\n")
        with self.assertRaises(ilfd_sweep.SweepError):
            ilfd_sweep.read_run("trials: none\ntrim_code = 3\ntrim_count = 62\ntrim_ok = 1\nfree_ghz = 0.49\n")


class CauseTest(unittest.TestCase):

    def run_of(self, trials, code, count):
        return {"trials": trials, "trim_code": code, "trim_count": count, "trim_ok": 0}

    def test_stopped_ring(self):
        run = self.run_of([(8, 0), (12, 88), (10, 78), (9, 72), (8, 0)], 8, 0)
        self.assertEqual(ilfd_sweep.cause(run), "ring stopped at code 8")

    def test_ends_of_the_range(self):
        top = self.run_of([(16, 40), (24, 49), (28, 53), (30, 55), (31, 56), (31, 56)], 31, 56)
        self.assertEqual(ilfd_sweep.cause(top), "highest code too slow")
        bottom = self.run_of([(16, 90), (8, 80), (4, 75), (2, 72), (1, 70), (0, 69)], 0, 69)
        self.assertEqual(ilfd_sweep.cause(bottom), "count over the window at the lowest code it reached")

    def test_large_step(self):
        run = self.run_of([(16, 68), (8, 50), (12, 57), (14, 65), (13, 65), (12, 57)], 12, 57)
        self.assertEqual(ilfd_sweep.cause(run), "trim step over the verify window")


class TableTest(unittest.TestCase):

    def test_counts_by_corner(self):
        text = ilfd_sweep.table(ilfd_sweep.collect(CASES))
        rows = {line.split("|")[1].strip(): line for line in text.splitlines()[2:]}
        self.assertIn("| tt | 2 | 1 |", rows["tt"])
        self.assertIn("2: 16 (68), 8 (50), 12 (57), 14 (65), 13 (65), 12 (57); trim step over the verify window", rows["tt"])
        self.assertIn("| ss | 2 | 1 |", rows["ss"])
        self.assertIn("ring stopped at code 8", rows["ss"])
        self.assertIn("| ff | 2 | 1 |", rows["ff"])
        self.assertIn("3: unread: no free_ghz", rows["ff"])

    def test_no_samples_fail(self):
        with self.assertRaises(ilfd_sweep.SweepError):
            ilfd_sweep.collect(CASES / "tt_temp_125")


if __name__ == "__main__":
    unittest.main()
