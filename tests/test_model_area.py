import os
import pathlib
import sys
import unittest
from unittest import mock

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import area  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "area"


def subcircuits(*names):
    return area.read_subcircuits([CASES / name for name in names])


class DeviceAreaTest(unittest.TestCase):

    def test_each_kind(self):
        self.assertAlmostEqual(area.device_area("sky130_fd_pr__nfet_01v8", {"w": 2, "l": 1, "mult": 3}), 12)
        self.assertAlmostEqual(area.device_area("sky130_fd_pr__pfet_01v8_lvt", {"w": 4, "l": 0.5}), 4)
        self.assertAlmostEqual(area.device_area("sky130_fd_pr__res_high_po", {"w": 1, "l": 10}), 15)
        self.assertAlmostEqual(area.device_area("sky130_fd_pr__cap_mim_m3_1", {"w": 10, "l": 10}), 11.12 ** 2)
        self.assertAlmostEqual(area.device_area("sky130_fd_pr__pnp_05v5_W0p68L0p68", {}), 3.98 ** 2)
        self.assertIsNone(area.device_area("leaf", {}))

    def test_m_counts_without_mult(self):
        self.assertAlmostEqual(area.device_area("sky130_fd_pr__nfet_01v8", {"w": 1, "l": 1, "m": 4}), 8)

    def test_missing_size_fails(self):
        with self.assertRaises(area.AreaError):
            area.device_area("sky130_fd_pr__nfet_01v8", {"w": 1})


class HierarchyTest(unittest.TestCase):

    def test_known_total(self):
        cells = area.cell_areas(CASES / "cells.lef")
        self.assertAlmostEqual(cells["test_cell_1"], 1.38 * 2.72)
        self.assertAlmostEqual(cells["test_cell_2"], 9.2 * 2.72)
        found = subcircuits("leaf.spice", "top.spice")
        self.assertAlmostEqual(area.area_um2("leaf", found, cells), 31)
        expected = 2 * 31 + 2 * 11.12 ** 2 + 3.98 ** 2 + 1.38 * 2.72
        self.assertAlmostEqual(area.area_um2("top", found, cells), expected)

    def test_comments_and_wire_estimates_count_nothing(self):
        found = subcircuits("leaf.spice")
        self.assertEqual(len(found["leaf"]), 3)
        self.assertEqual(found["leaf"][1], ("sky130_fd_pr__pfet_01v8_lvt",
                                            {"w": 4, "l": 0.5, "ad": 1.16, "as": 1.16, "pd": 8.58, "ps": 8.58}))

    def test_project_estimate(self):
        total, parts = area.estimate_mm2()
        self.assertGreater(parts["analog"], 0.03)
        self.assertLess(parts["analog"], 0.1)
        self.assertGreater(parts["logic"], 0.005)
        self.assertLess(parts["logic"], 0.05)
        self.assertAlmostEqual(total, parts["analog"] + parts["logic"])


class LogicTest(unittest.TestCase):

    def test_two_flops(self):
        # two sky130_fd_sc_hd__dfrtp_1 of 9.20 x 2.72 um and nothing else
        self.assertAlmostEqual(area.logic_um2([CASES / "two_flops.sv"], top="two_flops"), 2 * 9.2 * 2.72, delta=1e-3)

    def test_printed_area(self):
        text = "   Chip area for module '\\two_flops': 50.048000\n"
        self.assertAlmostEqual(area.read_chip_area(text, "two_flops"), 50.048)
        self.assertAlmostEqual(area.read_chip_area("Chip area for top module '\\top': 12.5", "top"), 12.5)

    def test_missing_or_garbled_area_fails(self):
        for text in ("", "Chip area for module '\\other': 50.0", "Chip area for module '\\top': 0.0",
                     "Chip area for module '\\top': 1.0\nChip area for module '\\top': 2.0"):
            with self.subTest(text=text), self.assertRaises(area.AreaError):
                area.read_chip_area(text, "top")

    def test_broken_sources_fail(self):
        for sources in ([CASES / "no_such.sv"], [CASES / "broken.sv"]):
            with self.subTest(sources=sources), self.assertRaises(area.AreaError):
                area.logic_um2(sources, top="two_flops")
        with self.assertRaises(area.AreaError):
            area.logic_um2([CASES / "two_flops.sv"], liberty=CASES / "no_such.lib", top="two_flops")

    def test_missing_yosys_fails(self):
        with mock.patch.dict(os.environ, {"PATH": str(CASES)}), self.assertRaises(area.AreaError):
            area.logic_um2([CASES / "two_flops.sv"], top="two_flops")


class BrokenInputTest(unittest.TestCase):

    def test_broken_netlists_fail(self):
        for name in ("garbled.spice", "unclosed.spice", "element.spice", "no_such.spice"):
            with self.subTest(name=name), self.assertRaises(area.AreaError):
                subcircuits(name)

    def test_unknown_device_fails(self):
        with self.assertRaises(area.AreaError):
            area.area_um2("unknown", subcircuits("unknown.spice"), {})

    def test_missing_child_or_cell_fails(self):
        found = subcircuits("top.spice")
        with self.assertRaises(area.AreaError):
            area.area_um2("top", found, area.cell_areas(CASES / "cells.lef"))
        found = subcircuits("leaf.spice", "top.spice")
        with self.assertRaises(area.AreaError):
            area.area_um2("top", found, {})

    def test_loop_and_missing_top_fail(self):
        with self.assertRaises(area.AreaError):
            area.area_um2("first", subcircuits("loop.spice"), {})
        with self.assertRaises(area.AreaError):
            area.area_um2("absent", subcircuits("leaf.spice"), {})

    def test_bad_cell_library_fails(self):
        for name in ("empty.lef", "no_such.lef"):
            with self.subTest(name=name), self.assertRaises(area.AreaError):
                area.cell_areas(CASES / name)


if __name__ == "__main__":
    unittest.main()
