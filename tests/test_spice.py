import contextlib
import io
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import spice  # noqa: E402

RAWFILE = """Title: divider
Date: Mon Dec 21 05:27:59  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
	0	time	time
	1	v(b)	voltage
	2	i(v1)	current
Values:
 0	0.000000000000000e+00
	7.500000000000000e-01
	-2.500000000000000e-04
 1	1.000000000000000e-12
	1.500000000000000e+00
	-5.000000000000000e-04
"""


class RawfileTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name) / "divider.raw"

    def tearDown(self):
        self.folder.cleanup()

    def read(self, text):
        self.path.write_text(text)
        return spice.read_raw(self.path)

    def test_known_file(self):
        names, values = self.read(RAWFILE)
        self.assertEqual(names, ["time", "v(b)", "i(v1)"])
        self.assertEqual(values.shape, (2, 3))
        self.assertEqual(values[0].tolist(), [0.0, 0.75, -2.5e-4])
        self.assertEqual(values[1].tolist(), [1e-12, 1.5, -5e-4])

    def test_truncated_file_fails(self):
        with self.assertRaises(spice.SimulationError):
            self.read(RAWFILE.rsplit("\n", 2)[0] + "\n")
        with self.assertRaises(spice.SimulationError):
            self.read(RAWFILE.split("Values:")[0])

    def test_garbled_file_fails(self):
        for old, new in [("7.500000000000000e-01", "7.5e-01x"), ("1.500000000000000e+00", "nan"),
                         ("No. Variables: 3", "No. Variables: three"), ("No. Points: 2", "Points: 2"),
                         ("\t2\ti(v1)\tcurrent", "\t2\ti(v1)"), ("No. Points: 2", "No. Points: 3")]:
            with self.subTest(new=new), self.assertRaises(spice.SimulationError):
                self.read(RAWFILE.replace(old, new))

    def test_missing_file_fails(self):
        with self.assertRaises(spice.SimulationError):
            spice.read_raw(self.path)


class BenchMainTest(unittest.TestCase):

    def run_main(self, main, errors=()):
        printed, warned = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(warned):
            try:
                spice.bench_main("divider bench", main, errors)
            except SystemExit as end:
                return end.code, printed.getvalue(), warned.getvalue()
        return None, printed.getvalue(), warned.getvalue()

    def test_figures_then_cpu_time(self):
        code, printed, warned = self.run_main(lambda: print("gain = 0.75"))
        self.assertIsNone(code)
        lines = printed.splitlines()
        self.assertEqual(lines[0], "gain = 0.75")
        self.assertEqual(list(spice.figures(lines[1])), ["cpu_s"])
        self.assertEqual(warned, "")

    def test_listed_error_ends_with_exit_1(self):
        def main():
            print("gain = 0.75")
            raise KeyError("no ratio")

        code, printed, warned = self.run_main(main, (KeyError,))
        self.assertEqual(code, 1)
        self.assertNotIn("cpu_s", printed)
        self.assertEqual(warned, "divider bench: 'no ratio'\n")

    def test_simulation_error_is_always_listed(self):
        def main():
            raise spice.SimulationError("divider.sp: exit 1")

        code, _, warned = self.run_main(main)
        self.assertEqual(code, 1)
        self.assertEqual(warned, "divider bench: divider.sp: exit 1\n")

    def test_other_error_is_not_caught(self):
        def main():
            raise ZeroDivisionError("ratio")

        with self.assertRaises(ZeroDivisionError):
            self.run_main(main, (KeyError,))


if __name__ == "__main__":
    unittest.main()
