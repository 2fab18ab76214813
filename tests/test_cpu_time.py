import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import cpu_time  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "cpu_tree"


class CollectTest(unittest.TestCase):
    def test_command_and_deck_runs(self):
        rows = dict(cpu_time.collect(CASES))
        self.assertEqual(rows, {"spec/pfd_reset/ss": 73.906, "spec/vco/tt": 12.5})

    def test_fault_runs_count_and_signoff_logs_do_not(self):
        with tempfile.TemporaryDirectory() as folder:
            fault = pathlib.Path(folder) / "faults" / "filter_swap"
            (fault / "run" / "spec" / "model" / "ss").mkdir(parents=True)
            (fault / "run.log").write_text("SIGNOFF FAIL\n")
            (fault / "run" / "spec" / "model" / "ss" / "command.log").write_text("cpu_s = 99.5\n")
            self.assertEqual(cpu_time.collect(folder), [("faults/filter_swap/run/spec/model/ss", 99.5)])

    def test_last_line_counts(self):
        with tempfile.TemporaryDirectory() as folder:
            log = pathlib.Path(folder) / "command.log"
            log.write_text("cpu_s = 1.0\ncpu_s = 20.0\n")
            self.assertEqual(cpu_time.run_seconds(folder), 20.0)

    def test_run_without_time_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (pathlib.Path(folder) / "command.log").write_text("lock_err_ps = 23.7\n")
            with self.assertRaises(cpu_time.RecordError):
                cpu_time.collect(folder)

    def test_garbled_time_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (pathlib.Path(folder) / "command.log").write_text("cpu_s = twelve\n")
            with self.assertRaises(cpu_time.RecordError):
                cpu_time.run_seconds(folder)

    def test_empty_or_missing_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(cpu_time.RecordError):
                cpu_time.collect(folder)
            with self.assertRaises(cpu_time.RecordError):
                cpu_time.collect(pathlib.Path(folder) / "absent")


if __name__ == "__main__":
    unittest.main()
