import os
import pathlib
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import kit  # noqa: E402
import spice  # noqa: E402
import session  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


class KitTest(unittest.TestCase):

    def setUp(self):
        self.saved = os.environ.get("PDK_ROOT")

    def tearDown(self):
        if self.saved is None:
            os.environ.pop("PDK_ROOT", None)
        else:
            os.environ["PDK_ROOT"] = self.saved

    def test_named_cells_only(self):
        os.environ["PDK_ROOT"] = str(CASES / "kit")
        text = kit.subcircuits(["sky130_fd_sc_hd__buf_1"])
        self.assertTrue(text.startswith(".subckt sky130_fd_sc_hd__buf_1 "))
        self.assertTrue(text.endswith(".ends"))
        self.assertNotIn("inv_1", text)
        self.assertEqual(text.count(".subckt"), 1)
        both = kit.subcircuits(["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1"])
        self.assertEqual(both.count(".subckt"), 2)

    def test_missing_cell_fails(self):
        os.environ["PDK_ROOT"] = str(CASES / "kit")
        with self.assertRaises(kit.KitError):
            kit.subcircuits(["sky130_fd_sc_hd__inv_16"])
        with self.assertRaises(kit.KitError):
            kit.subcircuits(["sky130_fd_sc_hd__inv"])

    def test_missing_netlist_fails(self):
        os.environ["PDK_ROOT"] = str(CASES / "nokit")
        with self.assertRaises(kit.KitError):
            kit.subcircuits(["sky130_fd_sc_hd__inv_1"])


class SessionTest(unittest.TestCase):
    BODY = """
V1 a 0 1.0
R1 a b 1k
R2 b 0 3k
.control
set num_threads=1
.endc
"""

    def setUp(self):
        self.assertTrue(shutil.which("ngspice"), "ngspice is not installed")
        self.folder = tempfile.TemporaryDirectory()
        path = pathlib.Path(self.folder.name)
        (path / "header.spice").write_text("* no models\n")
        (path / "cells.spice").write_text("* no cells\n")
        self.corner = spice.Corner("tt", 1.8, 27, path / "header.spice", path / "cells.spice", path)

    def tearDown(self):
        self.folder.cleanup()

    def test_runs_keep_their_changes(self):
        with session.Session(self.corner, "divider", self.BODY) as running:
            first = running.figures(["op", "let out = v(b)", "print out"])
            second = running.figures(["alter v1 = 2.0", "op", "let out = v(b)", "print out"])
            third = running.figures(["alter r2 = 1k", "op", "let out = v(b)", "print out"])
        self.assertAlmostEqual(first["out"], 0.75, places=6)
        self.assertAlmostEqual(second["out"], 1.5, places=6)
        self.assertAlmostEqual(third["out"], 1.0, places=6)
        log = (pathlib.Path(self.folder.name) / "divider.log").read_text()
        self.assertIn("alter r2 = 1k", log)

    def test_error_fails(self):
        with session.Session(self.corner, "divider", self.BODY) as running:
            with self.assertRaises(spice.SimulationError):
                running.command(["op", "print v(nonode)"])
            with self.assertRaises(spice.SimulationError):
                running.command(["opp"])

    def test_ended_process_fails(self):
        with session.Session(self.corner, "divider", self.BODY) as running:
            with self.assertRaises(spice.SimulationError):
                running.command(["quit"])


if __name__ == "__main__":
    unittest.main()
