import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import cold_start  # noqa: E402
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
    """Block figures, divider figures, band ends and MMD bound from a model bench's printed lines."""
    found = spice.figures((CASES / name).read_text())
    setting = blocks.setting_name(blocks.DEFAULT_SETTING)
    measured = {"currents": {blocks.DEFAULT_SETTING: (found[f"icp_up_ua_{setting}"] * 1e-6,
                                                      found[f"icp_dn_ua_{setting}"] * 1e-6)},
                "kvco": found["kvco_ghz_per_v"] * 1e9, "r1": found["r1_kohm"] * 1e3,
                "c1": found["c1_pf"] * 1e-12, "c2": found["c2_pf"] * 1e-12}
    divider = (int(found["start_trim_code"]), found["start_free_ghz"] * 1e9, found["start_trim_step_ghz"] * 1e9)
    ends = (found["start_fast_ghz"], found["start_slow_ghz"])
    return measured, divider, ends, found["start_fmax_ghz"], found["start_us"]


class TrimTest(unittest.TestCase):

    def figures(self, name):
        rates = read_rates(name)
        tried = []

        def rate_at(code):
            tried.append(code)
            return rates[code]

        # the case tables hold 16 codes, so they are searched at their own width
        return blocks.trim_figures(rate_at, bits=(len(rates) - 1).bit_length()), tried

    def test_count(self):
        self.assertEqual(blocks.logic_count(0.5e9), 64)
        self.assertEqual(blocks.logic_count(0.4999e9), 63)
        self.assertEqual(blocks.logic_count(0.25e9), 32)
        for bad in (-1.0, float("nan")):
            with self.subTest(rate=bad), self.assertRaises(blocks.BenchError):
                blocks.logic_count(bad)

    def test_even_rates(self):
        (code, rate, step), tried = self.figures("rates_even.txt")
        self.assertEqual(code, 4)
        self.assertAlmostEqual(rate, 0.48e9)
        self.assertAlmostEqual(step, 0.02e9, delta=1)
        self.assertEqual(tried[:4], [8, 4, 6, 5])

    def test_uneven_rates_take_the_step_at_the_code(self):
        (code, rate, step), _ = self.figures("rates_uneven.txt")
        self.assertEqual(code, 6)
        self.assertAlmostEqual(rate, 0.4909e9)
        self.assertAlmostEqual(step, 0.0399e9, delta=1)

    def test_top_code_takes_the_step_below(self):
        (code, rate, step), _ = self.figures("rates_slow.txt")
        self.assertEqual(code, 15)
        self.assertAlmostEqual(rate, 0.46e9)
        self.assertAlmostEqual(step, 0.02e9, delta=1)

    def test_dead_or_falling_divider_fails(self):
        for name in ("rates_dead.txt", "rates_falling.txt"):
            with self.subTest(name=name), self.assertRaises(blocks.BenchError):
                self.figures(name)

    def test_window_rate(self):
        rises = [1e-9 * k for k in range(10)]
        self.assertAlmostEqual(blocks.window_rate(rises, 2.5e-9, 9.5e-9), 1e9, delta=1)
        self.assertAlmostEqual(blocks.window_rate([3e-9], 0, 10e-9), 1e8, delta=1)
        with self.assertRaises(blocks.BenchError):
            blocks.window_rate(rises, 5e-9, 5e-9)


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
        self.assertEqual(values["FREE_CODE"], divider[0])
        self.assertAlmostEqual(values["FREE_GHZ"], divider[1] / 1e9)
        self.assertAlmostEqual(values["TRIM_STEP"], divider[2] / 1e9)
        self.assertEqual(values["FMAX_GHZ"], fmax)
        self.assertEqual((values["FAST_GHZ"], values["SLOW_GHZ"]), ends)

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
        self.assertEqual(trim, model_run()[1][0])

    def test_search_follows_the_free_rate(self):
        # one step slower at every code moves the search one code up
        _, divider, _, _, _ = model_run()
        _, trim = self.start(FREE_GHZ=divider[1] / 1e9 - divider[2] / 1e9)
        self.assertEqual(trim, divider[0] + 1)

    def test_slow_oscillator_locks_later_or_not_at_all(self):
        # band 0 at 0.9 GHz still locks, with vctl pulled away from vmid, but later
        lock_us, _ = self.start(FAST_GHZ=0.9, SLOW_GHZ=0.5)
        self.assertGreater(lock_us, model_run()[4] + 0.2)
        with self.assertRaises(cold_start.BenchError):
            self.start(FAST_GHZ=0.6, SLOW_GHZ=0.4)


if __name__ == "__main__":
    unittest.main()
