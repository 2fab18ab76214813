import contextlib
import io
import pathlib
import sys
import tempfile
import tomllib
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ilfd  # noqa: E402

TEMPERATURES = {"tt": 27.0, "ss": 125.0, "ff": -40.0}


def environment(corner, temp, seed=None):
    environ = {"SIGNOFF_CORNER": corner, "SIGNOFF_TEMP": temp}
    if seed is not None:
        environ["SIGNOFF_SEED"] = seed
    return environ


def plan(corner, temp, seed=None):
    return ilfd.run_plan(environment(corner, temp, seed), TEMPERATURES)[0]


class CornerTemperatureTest(unittest.TestCase):

    def write(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = pathlib.Path(folder.name) / "corners.toml"
        path.write_text(text)
        return path

    def test_project_corners(self):
        found = ilfd.corner_temperatures()
        self.assertEqual((found["tt"], found["ss"], found["ff"]), (27.0, 125.0, -40.0))
        self.assertEqual(found["ss_cold"], -40.0)

    def test_missing_file_fails(self):
        with self.assertRaises(ilfd.PlanError):
            ilfd.corner_temperatures([ROOT / "tests" / "cases" / "no_such_corners.toml"])

    def test_garbled_file_fails(self):
        with self.assertRaises(ilfd.PlanError):
            ilfd.corner_temperatures([self.write("[[corner]\nname = 'tt'\n")])

    def test_corner_without_temperature_fails(self):
        with self.assertRaises(ilfd.PlanError):
            ilfd.corner_temperatures([self.write("[[corner]]\nname = 'tt'\nvdd = 1.8\n")])
        with self.assertRaises(ilfd.PlanError):
            ilfd.corner_temperatures([self.write("[[corner]]\nname = 'tt'\ntemp = 'warm'\n")])

    def test_no_corners_fails(self):
        with self.assertRaises(ilfd.PlanError):
            ilfd.corner_temperatures([self.write("kind = 'models'\n")])


class RunPlanTest(unittest.TestCase):

    def test_corner_run(self):
        groups = plan("tt", "27")
        self.assertTrue({"search", "boost", "drift", "supply", "step", "lowest", "highest", "lock"} <= groups)
        self.assertFalse({"running", "quarter", "steer"} & groups)

    def test_temperature_end_runs(self):
        for corner, temp in (("tt", "-40"), ("tt", "125"), ("ss", "-40"), ("ff", "125")):
            groups = plan(corner, temp)
            self.assertTrue({"search", "step", "lowest", "highest", "running", "lock", "quarter", "steer"} <= groups)
            self.assertFalse({"boost", "drift", "supply"} & groups)

    def test_corner_at_a_temperature_end_runs_both(self):
        for corner, temp in (("ss", "125"), ("ff", "-40"), ("ff", "-40.0")):
            self.assertEqual(plan(corner, temp), plan("tt", "27") | plan("tt", "125"))

    def test_sample_runs(self):
        self.assertEqual(plan("tt", "27", "3"), {"search", "step", "lowest", "lock"})
        self.assertEqual(plan("ss", "125", "12345"), {"search", "step", "lowest", "lock"})
        self.assertEqual(plan("ff", "-40", "1"), {"search", "step", "lowest", "lock"})

    def test_empty_seed_is_no_sample(self):
        self.assertEqual(plan("tt", "27", ""), plan("tt", "27"))

    def test_other_runs_get_every_group(self):
        every = plan("ss", "125")
        self.assertEqual(plan("tt", "85"), every)
        self.assertEqual(plan("tt", "125", "2"), every)

    def test_reason_names_the_kind(self):
        self.assertIn("sample", ilfd.run_plan(environment("tt", "27", "4"), TEMPERATURES)[1])
        self.assertIn("temperature-end", ilfd.run_plan(environment("tt", "-40"), TEMPERATURES)[1])
        self.assertIn("corner run", ilfd.run_plan(environment("tt", "27"), TEMPERATURES)[1])

    def test_garbled_environment_fails(self):
        for environ in (environment("nokit", "27"), environment("", "27"), {"SIGNOFF_TEMP": "27"},
                        environment("tt", "warm"), environment("tt", ""), environment("tt", "nan"),
                        {"SIGNOFF_CORNER": "tt"}, environment("tt", "27", "seven"), environment("tt", "27", "-1"),
                        environment("tt", "27", "1.5")):
            with self.subTest(environ=environ), self.assertRaises(ilfd.PlanError):
                ilfd.run_plan(environ, TEMPERATURES)


class FakeBench:
    """Every search answers at once, so report() prints what each plan gives."""

    def __init__(self):
        self.runs = 0
        self.currents = {(ilfd.LOCK_ROWS_GHZ[1], 12, False, temp, None, 1.0): (-300e-6, -40e-6)
                         for temp in (27, 125, -40)}
        self.asked = []

    def calibrate(self, temp, extras=frozenset()):
        self.asked.append(("calibrate", temp, frozenset(extras)))
        found = ilfd.CalibrationResult(12, 63, True, [(16, 70), (12, 63)], 0.492e9, 60e-9)
        if "step" in extras:
            found.step_counts = 2.0
        if "lowest" in extras:
            found.lowest, found.lowest_start = 0.29e9, 70e-9
        if "highest" in extras:
            found.highest = 0.73e9
            found.rates = {0: 0.29e9, 12: 0.492e9, 31: 0.73e9}
        if "running" in extras:
            found.running_hz = 0.492e9
        return found

    def trim(self, temp, keep=False):
        self.asked.append(("trim", temp))
        return 11, 0.49e9

    def confirmed_range(self, code, temp):
        return (0.45, True), (1.60, True)

    def lock_range(self, code, boost, temp, rows, span, rows_first=True):
        self.asked.append(("lock_range", boost, temp))
        return (span[0], True), (span[1], True)

    def supplies(self):
        return [1.71, 1.89]

    def supply_range(self, code, temp):
        return (0.90, True), (1.10, True)

    def quarter_range(self, code, temp):
        return (0.90, True), (1.10, True)

    def steer(self, code, temp, supply=None):
        return 60.0


def printed(groups, temp):
    bench = FakeBench()
    out = io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
        ilfd.report(bench, temp, groups)
    names = [line.split(" = ")[0] for line in out.getvalue().splitlines() if " = " in line]
    return names, bench


def ilfd_rows():
    rows = []
    for name in ("hazel.limits.toml", "hazel.toml"):
        rows += [row for row in tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
                 if row["figure"].startswith("ilfd.")]
    return rows


class ReportTest(unittest.TestCase):

    def test_every_row_judged_in_a_run_finds_its_figure(self):
        rows = ilfd_rows()
        self.assertGreater(len(rows), 20)
        for corner, own in TEMPERATURES.items():
            runs = [("corner", str(own), None)] + [("temperature", str(temp), None) for temp in ilfd.TEMPERATURE_ENDS]
            runs.append(("sample", str(own), "1"))
            for kind, temp, seed in runs:
                names, _ = printed(plan(corner, temp, seed), float(temp))
                for row in rows:
                    if kind == "corner":
                        judged = "at" not in row and "samples" not in row
                    elif kind == "temperature":
                        judged = "at" in row
                    else:
                        # signoff sim --corner judges every sample row at the corner it is given
                        judged = "samples" in row
                    if judged:
                        with self.subTest(corner=corner, kind=kind, temp=temp, row=row["name"]):
                            self.assertIn(row["figure"].split(".")[1], names)

    def test_sample_run_leaves_out_what_no_sample_row_judges(self):
        names, bench = printed(plan("ss", "125", "2"), 125.0)
        for name in ("boost_low_ghz", "drift_low_ghz", "supply_low_ghz", "quarter_low_ghz", "steer_min_pct",
                     "running_free_ghz", "free_highest_ghz"):
            self.assertNotIn(name, names)
        self.assertIn("free_ghz", names)
        self.assertIn("free_lowest_ghz", names)
        self.assertIn("lock_low_ghz", names)
        self.assertNotIn(("trim", 27), bench.asked)

    def test_temperature_end_searches_once(self):
        _, bench = printed(plan("tt", "125"), 125.0)
        self.assertEqual([entry for entry in bench.asked if entry[0] in ("calibrate", "trim")],
                         [("calibrate", 125.0, frozenset({"step", "lowest", "highest", "running"}))])
        self.assertFalse([entry for entry in bench.asked if entry[0] == "lock_range"])

    def test_corner_run_away_from_27_searches_at_27_for_the_drift(self):
        names, bench = printed(plan("ss", "125"), 125.0)
        self.assertIn(("trim", 27), bench.asked)
        self.assertIn("drift_trim_code", names)
        drift = [entry for entry in bench.asked if entry[0] == "lock_range" and not entry[1]]
        self.assertEqual([temp for _, _, temp in drift], list(ilfd.DRIFT_TEMPS))

    def test_corner_run_at_27_reuses_its_own_code(self):
        _, bench = printed(plan("tt", "27"), 27.0)
        self.assertNotIn(("trim", 27), bench.asked)


class PrintCalibrationTest(unittest.TestCase):

    def lines(self, found):
        out = io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
            ilfd.print_calibration(found)
        return dict(line.split(" = ") for line in out.getvalue().splitlines())

    def test_search_alone(self):
        found = ilfd.CalibrationResult(9, 62, True, [(16, 70)], 0.487e9, 70e-9)
        self.assertEqual(set(self.lines(found)), {"trim_code", "trim_count", "trim_ok", "free_ghz", "search_start_ns"})

    def test_extra_counts(self):
        found = ilfd.CalibrationResult(9, 62, True, [(16, 70)], 0.5e9, 70e-9)
        found.step_counts = 1.5
        found.running_hz = 0.49e9
        lines = self.lines(found)
        self.assertEqual(lines["step_counts"], "1.50")
        self.assertEqual(lines["running_gap_pct"], "2.00")
        self.assertNotIn("free_lowest_ghz", lines)


if __name__ == "__main__":
    unittest.main()
