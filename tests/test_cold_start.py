import pathlib
import shutil
import sys
import tempfile
import unittest
from unittest import mock

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import cold_start  # noqa: E402
import ilfd  # noqa: E402
import ilfd_ports  # noqa: E402
import spice  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "cold_start"


def read_rates(name):
    """{code: Hz} from a case file of code and GHz columns."""
    rates = {}
    for line in (CASES / name).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            code, ghz = line.split()
            rates[int(code)] = float(ghz) * 1e9
    return rates


def model_run(name="model_tt.txt"):
    """Block figures, divider figures, band ends, MMD bound and lock time from a model bench's printed lines."""
    found = spice.figures((CASES / name).read_text())
    setting = blocks.setting_name(blocks.DEFAULT_SETTING)
    measured = {"currents": {blocks.DEFAULT_SETTING: (found[f"icp_up_ua_{setting}"] * 1e-6,
                                                      found[f"icp_dn_ua_{setting}"] * 1e-6)},
                "kvco": found["kvco_ghz_per_v"] * 1e9, "r1": found["r1_kohm"] * 1e3,
                "c1": found["c1_pf"] * 1e-12, "c2": found["c2_pf"] * 1e-12}
    divider = {"code": int(found["start_trim_code"]), "free": found["start_free_ghz"] * 1e9,
               "lowest": found["start_free_lowest_ghz"] * 1e9, "highest": found["start_free_highest_ghz"] * 1e9,
               "step": found["start_trim_step_ghz"] * 1e9}
    ends = (found["start_fast_ghz"], found["start_slow_ghz"])
    return measured, divider, ends, found["start_fmax_ghz"], found["start_us"]


class TableRun:
    """Stands in for ilfd.Calibration: each count reads its code's rate from a case table."""

    def __init__(self, rates):
        self.table = rates
        self.rates = {}
        self.start = 70e-9
        self.tried = []

    def count(self, code, first_wait=None, running=False, wait=None):
        self.tried.append(code)
        self.rates[code] = self.table[code]
        return ilfd.count_from_rate(self.table[code])

    def close(self):
        pass


class TrimTest(unittest.TestCase):

    def calibrate(self, name):
        """ilfd.calibrate over a case table, and the codes counted in order."""
        runs = []

        def table_run(corner, temp, label):
            runs.append(TableRun(read_rates(name)))
            return runs[-1]

        with mock.patch.object(ilfd, "Calibration", table_run):
            found = ilfd.calibrate(None, 27, blocks.DIVIDER_COUNTS)
        return found, [code for run in runs for code in run.tried]

    def test_search_order_at_four_bits(self):
        # the release 0.2 tables, searched at their own width
        for name, code in (("rates_even.txt", 4), ("rates_uneven.txt", 6), ("rates_slow.txt", 15)):
            rates = read_rates(name)
            with self.subTest(name=name):
                found, _, _, trials = ilfd.search_trim(lambda trial: ilfd.count_from_rate(rates[trial]), bits=4)
                self.assertEqual(found, code)
        rates = read_rates("rates_even.txt")
        trials = ilfd.search_trim(lambda trial: ilfd.count_from_rate(rates[trial]), bits=4)[3]
        self.assertEqual([code for code, _ in trials[:4]], [8, 4, 6, 5])

    def test_even_rates(self):
        found, tried = self.calibrate("rates_even_5bit.txt")
        figures = blocks.divider_figures(found)
        self.assertEqual(figures["code"], 19)
        self.assertAlmostEqual(figures["free"], 0.49e9)
        self.assertAlmostEqual(figures["step"], 0.01e9, delta=1)
        self.assertAlmostEqual(figures["lowest"], 0.30e9)
        self.assertAlmostEqual(figures["highest"], 0.61e9)
        self.assertEqual(tried[:5], [16, 24, 20, 18, 19])

    def test_uneven_rates_take_the_step_at_the_code(self):
        figures = blocks.divider_figures(self.calibrate("rates_uneven_5bit.txt")[0])
        self.assertEqual(figures["code"], 12)
        self.assertAlmostEqual(figures["free"], 0.4922e9)
        self.assertAlmostEqual(figures["step"], 0.0156e9, delta=1)
        self.assertAlmostEqual(figures["lowest"], 0.2853e9)
        self.assertAlmostEqual(figures["highest"], 0.7293e9)

    def test_top_code_takes_the_step_below(self):
        figures = blocks.divider_figures(self.calibrate("rates_slow_5bit.txt")[0])
        self.assertEqual(figures["code"], 31)
        self.assertAlmostEqual(figures["free"], 0.49e9)
        self.assertAlmostEqual(figures["step"], 0.01e9, delta=1)

    def test_dead_or_falling_divider_fails(self):
        for name in ("rates_dead_5bit.txt", "rates_falling_5bit.txt"):
            with self.subTest(name=name), self.assertRaises(blocks.BenchError):
                blocks.divider_figures(self.calibrate(name)[0])

    def test_calibration_without_its_extra_counts_fails(self):
        rates = read_rates("rates_even_5bit.txt")
        code, count, ok, trials = ilfd.search_trim(lambda trial: ilfd.count_from_rate(rates[trial]))
        found = ilfd.CalibrationResult(code, count, ok, trials, rates[code], 70e-9)
        with self.assertRaises(blocks.BenchError):
            blocks.divider_figures(found)

    def test_window_count(self):
        rises = [1e-9 * k for k in range(2000)]
        self.assertEqual(ilfd.window_count(rises, 0.0), 128)
        self.assertEqual(ilfd.window_count(rises[::2], 0.0), 64)
        self.assertEqual(ilfd.window_count([3e-9], 0.0), 0)


class PortTest(unittest.TestCase):

    def test_instance_follows_the_port_list(self):
        nets = {"iref": "iref_ilfd", "vss": "0"}
        fields = ilfd_ports.bias_instance("bias", nets).split()
        self.assertEqual(fields[0], "Xbias")
        self.assertEqual(fields[-1], "ilfd_bias")
        self.assertEqual(fields[1:-1], [nets.get(port, port) for port in ilfd_ports.ILFD_BIAS_PORTS])
        self.assertEqual(fields[2:2 + ilfd_ports.TRIM_BITS], list(ilfd_ports.TRIM_PINS))

    def test_unknown_port_fails(self):
        with self.assertRaises(ilfd_ports.PortError):
            ilfd_ports.bias_instance("bias", {"trim9": "x"})

    def test_trim_sources(self):
        lines = ilfd_ports.trim_sources(5, 1.8).splitlines()
        self.assertEqual(len(lines), ilfd_ports.TRIM_BITS)
        self.assertEqual([line.split()[-1] for line in lines[:3]], ["1.8", "0", "1.8"])


class ParameterTest(unittest.TestCase):

    def test_every_parameter_from_the_run(self):
        measured, divider, ends, fmax, _ = model_run()
        values = cold_start.parameters(1.8, ends, measured, divider, fmax)
        self.assertAlmostEqual(values["C1"], measured["c1"])
        self.assertAlmostEqual(values["KVCO"], measured["kvco"] / 1e9)
        self.assertEqual(values["FREE_CODE"], divider["code"])
        self.assertAlmostEqual(values["FREE_GHZ"], divider["free"] / 1e9)
        self.assertAlmostEqual(values["FREE_LOWEST_GHZ"], divider["lowest"] / 1e9)
        self.assertAlmostEqual(values["FREE_HIGHEST_GHZ"], divider["highest"] / 1e9)
        self.assertEqual(values["FMAX_GHZ"], fmax)
        self.assertEqual((values["FAST_GHZ"], values["SLOW_GHZ"]), ends)
        # the lock range stays at the testbench's span ends, because the model run does not measure it
        self.assertNotIn("LOCK_LOW_GHZ", values)
        self.assertNotIn("LOCK_HIGH_GHZ", values)

    def test_pump_scale_and_mismatch_sign(self):
        measured, divider, ends, fmax, _ = model_run()
        measured["currents"][blocks.DEFAULT_SETTING] = (41e-6, 39e-6)
        values = cold_start.parameters(1.8, ends, measured, divider, fmax)
        self.assertAlmostEqual(values["PUMP"], 0.8)
        self.assertAlmostEqual(values["MISMATCH"], 41 / 39 - 1)
        measured["currents"][blocks.DEFAULT_SETTING] = (39e-6, 41e-6)
        values = cold_start.parameters(1.8, ends, measured, divider, fmax)
        self.assertAlmostEqual(values["MISMATCH"], 39 / 41 - 1)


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
        measured, divider, ends, fmax, _ = model_run()
        values = cold_start.parameters(1.8, ends, measured, divider, fmax)
        values.update(changes)
        with tempfile.TemporaryDirectory() as folder:
            log = cold_start.run(folder, values)
            lock_us = cold_start.read_result(log)
            trim = spice.figures(pathlib.Path(log).read_text())["trim"]
        return lock_us, trim

    def test_typical_start_finds_the_measured_code(self):
        lock_us, trim = self.start()
        self.assertAlmostEqual(lock_us, model_run()[4], delta=0.05)
        self.assertEqual(trim, model_run()[1]["code"])

    def test_search_follows_the_free_rate(self):
        # one step slower at every code moves the search one code up
        _, divider, _, _, _ = model_run()
        step = divider["step"] / 1e9
        _, trim = self.start(FREE_GHZ=divider["free"] / 1e9 - step, FREE_LOWEST_GHZ=divider["lowest"] / 1e9 - step,
                             FREE_HIGHEST_GHZ=divider["highest"] / 1e9 - step)
        self.assertEqual(trim, divider["code"] + 1)

    def test_slow_oscillator_locks_later_or_not_at_all(self):
        # band 0 at 0.9 GHz still locks, with vctl pulled away from vmid, but later
        lock_us, _ = self.start(FAST_GHZ=0.9, SLOW_GHZ=0.5)
        self.assertGreater(lock_us, model_run()[4] + 0.2)
        with self.assertRaises(cold_start.BenchError):
            self.start(FAST_GHZ=0.6, SLOW_GHZ=0.4)


if __name__ == "__main__":
    unittest.main()
