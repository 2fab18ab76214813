import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import corner_table  # noqa: E402

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "corner_report"


class CaseTree:
    """A scratch copy of the case report and its run logs."""

    def __enter__(self):
        self.folder = tempfile.TemporaryDirectory()
        self.top = pathlib.Path(self.folder.name) / "hazel"
        shutil.copytree(CASE, self.top)
        return self

    def __exit__(self, *exc):
        self.folder.cleanup()

    @property
    def report(self):
        return self.top / "report.json"

    def log(self, bench, corner):
        return self.top / "spec" / bench / corner / "command.log"

    def edit(self, bench, corner, old, new):
        log = self.log(bench, corner)
        text = log.read_text()
        if old not in text:
            raise AssertionError(f"{old!r} not in {log}")
        log.write_text(text.replace(old, new))


class RowsTest(unittest.TestCase):

    def test_known_rows(self):
        corner_rows, divider_rows = corner_table.rows(CASE / "report.json")
        self.assertEqual([row[0] for row in corner_rows], ["tt", "ss", "ff"])
        self.assertEqual(corner_rows[0], ["tt", "1.80", "-0.5923", "0.6104", "1.6819", "0.4909", "12", "0.02422",
                                          "1.6800", "0.114"])
        self.assertEqual(corner_rows[1][6], "19")
        self.assertEqual(corner_rows[2][6], "7")
        self.assertEqual(corner_rows[2][7], "0.03047")  # 3.90 counts over 128 counts a GHz
        self.assertEqual(divider_rows[1], ["ss", "0.3350", "0.6207", "61", "2.40", "0.5200", "1.6000"])
        self.assertEqual(divider_rows[2][1:3], ["0.3901", "0.8810"])

    def test_written_tables_are_read_as_the_logic_bench_reads_them(self):
        with tempfile.TemporaryDirectory() as folder:
            corners = pathlib.Path(folder) / "corners.txt"
            divider = pathlib.Path(folder) / "divider.txt"
            corner_table.write(CASE / "report.json", corners, divider)
            lines = corners.read_text().splitlines()
            self.assertTrue(lines[0].startswith("# Written by benches/corner_table.py"))
            self.assertTrue(divider.read_text().startswith("# Written by benches/corner_table.py"))
            corner_rows = read_as_logic_bench(corners, CORNER_FIELDS)
            divider_rows = read_as_logic_bench(divider, DIVIDER_FIELDS)
        self.assertEqual(sorted(corner_rows), ["ff", "ss", "tt"])
        self.assertEqual(sorted(divider_rows), ["ff", "ss", "tt"])
        self.assertEqual(corner_rows["ss"][5], 19)
        self.assertAlmostEqual(corner_rows["ss"][6], 2.40 / 128, places=5)
        self.assertEqual(divider_rows["ss"][2], 61)
        self.assertAlmostEqual(divider_rows["ss"][0], 0.3350)
        self.assertAlmostEqual(divider_rows["ss"][1], 0.6207)

    def test_logic_bench_reader_refuses_a_short_or_fractional_line(self):
        with tempfile.TemporaryDirectory() as folder:
            table = pathlib.Path(folder) / "divider.txt"
            for line in ("tt 0.2749 0.8149 62 2.30 0.45", "tt 0.2749 0.8149 62.5 2.30 0.45 1.60",
                         "tt 0.2749 0.8149 62 2.30 0.45 1.60 7"):
                table.write_text(f"# header\n{line}\n")
                with self.subTest(line=line), self.assertRaises(ValueError):
                    read_as_logic_bench(table, DIVIDER_FIELDS)


# The $sscanf formats of read_table in tests/rtl/logic_tb.sv, after the corner name
CORNER_FIELDS = "fffffdfff"
DIVIDER_FIELDS = "ffdfff"


def read_as_logic_bench(path, fields):
    """{corner: values} read line by line as logic_tb.sv reads its tables: lines starting with # are
    skipped, and every other line must hold the name and exactly FIELDS, %d as a whole number."""
    rows = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if len(line) < 2 or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != len(fields) + 1:
            raise ValueError(f"{len(words)} fields in {line!r}")
        rows[words[0]] = [int(word) if kind == "d" else float(word) for kind, word in zip(fields, words[1:])]
    return rows


class BrokenInputTest(unittest.TestCase):

    def assert_fails(self, tree, limits=corner_table.LIMITS):
        with self.assertRaises(corner_table.TableError):
            corner_table.rows(tree.report, limits)

    def test_missing_figure(self):
        with CaseTree() as tree:
            tree.edit("ilfd", "ss", "free_highest_ghz = 0.6207\n", "")
            self.assert_fails(tree)

    def test_missing_corner_run(self):
        with CaseTree() as tree:
            shutil.rmtree(tree.log("mmd", "ff").parent)
            self.assert_fails(tree)

    def test_garbled_figure(self):
        with CaseTree() as tree:
            tree.edit("vco", "tt", "kvco_ghz_per_v = -0.5923", "kvco_ghz_per_v = -0.59x3")
            self.assert_fails(tree)

    def test_fractional_trim_code(self):
        with CaseTree() as tree:
            tree.edit("ilfd", "tt", "trim_code = 12", "trim_code = 12.5")
            self.assert_fails(tree)

    def test_figure_printed_twice_with_two_values(self):
        for first, second in (("0.114", "0.214"), ("0.214", "0.114")):
            with self.subTest(first=first), CaseTree() as tree:
                tree.edit("pump", "tt", "mismatch_pct = 0.114", f"mismatch_pct = {first}\nmismatch_pct = {second}")
                self.assert_fails(tree)
        with CaseTree() as tree:
            tree.edit("pump", "tt", "mismatch_pct = 0.114", "mismatch_pct = 0.114\nmismatch_pct = 0.114")
            self.assertEqual(corner_table.rows(tree.report)[0][0][9], "0.114")

    def test_report_missing_garbled_or_without_spec(self):
        with CaseTree() as tree:
            tree.report.unlink()
            self.assert_fails(tree)
        with CaseTree() as tree:
            tree.report.write_text('{"checks": {"spec": ')
            self.assert_fails(tree)
        with CaseTree() as tree:
            tree.report.write_text('{"not_run": ["spec"], "checks": {"lock": {}}}')
            self.assert_fails(tree)

    def test_limits_without_a_corner_vdd(self):
        with CaseTree() as tree:
            limits = tree.top / "limits.toml"
            limits.write_text('[[corner]]\nname = "tt"\n')
            self.assert_fails(tree, limits)
            limits.write_text('kind = "models"\n')
            self.assert_fails(tree, limits)

    def test_corner_of_the_limits_missing_from_the_run(self):
        with CaseTree() as tree:
            limits = tree.top / "limits.toml"
            limits.write_text('[[corner]]\nname = "tt"\nvdd = 1.8\n[[corner]]\nname = "sf"\nvdd = 1.8\n')
            self.assert_fails(tree, limits)


if __name__ == "__main__":
    unittest.main()
