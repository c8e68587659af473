import math
import re
import sys
import unittest

import numpy

from tests.benches.bench import CASES, ERROR, KIT_LIBRARY, NUMBER, ROOT, simulate
from tests.benches import bench

BENCH = ROOT / "benches" / "array_dc.sp"
FIGURES = ("slope_mv_per_degc", "residual_degc", "dveb25_mv")
TEMPERATURES = (0, 25, 50, 75, 100)
SLOPE_WINDOW = (0.3441, 0.3727)
RESIDUAL_LIMIT = 0.3
KIT_SLOPE = 0.3667  # mV/degC at tt


def figures(log):
    return bench.figures(log, FIGURES)


def bench_with(*lines):
    """The bench with lines put in after its title."""
    title, rest = BENCH.read_text().split("\n", 1)
    return "\n".join([title, *lines, rest])


def standin(name):
    return bench_with(f'.include "{CASES / name}"')


def kit_bench():
    return bench_with(f".lib {KIT_LIBRARY} tt", f'.include "{CASES / "pnp_array_schematic.spice"}"')


class BenchCase(bench.BenchCase):
    names = FIGURES


# STAND-INS WITH KNOWN ANSWERS
# For dVEB = a + b*T + c*(T - 50)^2 + d*(T - 50)^3 sampled at T = 0, 25, 50, 75 and 100 degC, the least-squares
# slope is b + 2125*d and the deviations from the line are c*(1250, -625, -1250, -625, 1250) + d*(-18750, 37500, 0, -37500, 18750).
class StandIns(BenchCase):

    def test_curved(self):
        found, _ = self.measure(standin("standin_curved.spice"))  # b = 0.36 mV/degC, c = 5e-8 V/degC^2
        self.assertClose(found["slope_mv_per_degc"], 0.36)
        self.assertClose(found["residual_degc"], 0.1736111)  # 62.5 uV at both ends / 0.36 mV/degC
        self.assertClose(found["dveb25_mv"], 109.03125)

    def test_residual_past_limit(self):
        found, _ = self.measure(standin("standin_past_limit.spice"))  # c = 8.928e-8 V/degC^2
        self.assertClose(found["slope_mv_per_degc"], 0.36)
        self.assertClose(found["residual_degc"], 0.31)  # 111.6 uV / 0.36 mV/degC
        self.assertGreater(found["residual_degc"], RESIDUAL_LIMIT)

    def test_residual_inside_limit(self):
        found, _ = self.measure(standin("standin_inside_limit.spice"))  # c = 8.352e-8 V/degC^2
        self.assertClose(found["residual_degc"], 0.29)  # 104.4 uV / 0.36 mV/degC
        self.assertLess(found["residual_degc"], RESIDUAL_LIMIT)

    # c = -8e-8 V/degC^2 and d = +-1e-9 V/degC^3 give the deviations (-118.75, 87.5, 100, 12.5, -81.25) uV and their
    # mirror. The largest positive deviation (100 uV, 0.2778 degC) and the far end (0.2257 degC) would both read wrong.
    def test_worst_deviation_coldest(self):
        found, _ = self.measure(standin("standin_worst_cold.spice"))  # b = 0.357875 mV/degC, d = +1e-9
        self.assertClose(found["slope_mv_per_degc"], 0.36)
        self.assertClose(found["residual_degc"], 0.3298611)  # 118.75 uV / 0.36 mV/degC
        self.assertClose(found["dveb25_mv"], 108.88125)

    def test_worst_deviation_hottest(self):
        found, _ = self.measure(standin("standin_worst_hot.spice"))  # b = 0.362125 mV/degC, d = -1e-9
        self.assertClose(found["slope_mv_per_degc"], 0.36)
        self.assertClose(found["residual_degc"], 0.3298611)
        self.assertClose(found["dveb25_mv"], 109.01875)


# FAILED AND GARBLED RUNS
class VoidRuns(BenchCase):

    def test_floating_e2(self):
        self.assertVoid(standin("standin_floating_e2.spice"))

    def test_error_at_hottest_point(self):
        self.assertVoid(standin("standin_error_hot.spice"))  # sqrt of a negative number at 100 degC only

    def test_missing_subcircuit(self):
        self.assertVoid(bench_with())

    def test_wrong_port_count(self):
        self.assertVoid(standin("standin_two_ports.spice"))


class Parser(unittest.TestCase):

    def test_nan_figure(self):
        with self.assertRaises(ValueError):
            figures("slope_mv_per_degc = nan\n")

    def test_repeated_figure(self):
        with self.assertRaises(ValueError):
            figures("residual_degc = 0.1\nresidual_degc = 0.2\n")

    def test_text_figure(self):
        with self.assertRaises(ValueError):
            figures("dveb25_mv = failed\n")


# KIT
class Kit(BenchCase):

    def setUp(self):
        self.assertTrue(KIT_LIBRARY.is_file(), f"no kit library at {KIT_LIBRARY}")

    def test_tt(self):
        found, seconds = self.measure(kit_bench())
        print(f"\nkit tt: slope_mv_per_degc = {found['slope_mv_per_degc']:.6g}, residual_degc = {found['residual_degc']:.6g}, "
              f"dveb25_mv = {found['dveb25_mv']:.6g}, {seconds:.1f} s", file=sys.stderr)
        self.assertLess(abs(found["slope_mv_per_degc"] - KIT_SLOPE), 0.002)
        self.assertGreaterEqual(found["slope_mv_per_degc"], SLOPE_WINDOW[0])
        self.assertLessEqual(found["slope_mv_per_degc"], SLOPE_WINDOW[1])
        self.assertLess(found["residual_degc"], RESIDUAL_LIMIT)

    def test_sweep_equals_separate_runs(self):
        found, _ = self.measure(kit_bench())
        dveb_mv = []
        for temperature in TEMPERATURES:
            deck = "\n".join([f"array_dc at {temperature} degC", f".lib {KIT_LIBRARY} tt", f'.include "{CASES / "pnp_array_schematic.spice"}"',
                              f".temp {temperature}", "Xdut e1 e2 0 magpie_pnp_array", "Ie1 0 e1 8u", "Ie2 0 e2 1u",
                              ".control", "set num_threads=1", "op", "print v(e1) v(e2)", ".endc", ".end", ""])
            log, code, _ = simulate(deck)
            self.assertEqual(code, 0, log)
            self.assertNotRegex(log, ERROR)
            volts = dict(re.findall(rf"(?m)^v\((e[12])\) = ({NUMBER})\s*$", log))
            self.assertEqual(sorted(volts), ["e1", "e2"], log)
            self.assertRegex(log, rf"Doing analysis at TEMP = {temperature}\.0+ ")
            dveb_mv.append(1000 * (float(volts["e1"]) - float(volts["e2"])))
        slope, intercept = numpy.polyfit(TEMPERATURES, dveb_mv, 1)
        residual = max(abs(value - intercept - slope * temperature) for value, temperature in zip(dveb_mv, TEMPERATURES)) / slope
        self.assertClose(found["slope_mv_per_degc"], slope, 1e-5)
        self.assertLess(abs(found["residual_degc"] - residual), 1e-4)
        self.assertLess(abs(found["dveb25_mv"] - dveb_mv[1]), 1e-5)


if __name__ == "__main__":
    unittest.main()
