import sys
import unittest

from tests.benches import bench, test_track
from tests.benches.bench import ROOT

BENCH = ROOT / "benches" / "linearity.sp"
TEMPERATURES = (0, 25, 50, 75, 100)
SAMPLED = tuple(f"dveb{temperature}_mv" for temperature in TEMPERATURES)
DC = tuple(f"dc_dveb{temperature}_mv" for temperature in TEMPERATURES)
FIGURES = ("slope_mv_per_degc", "residual_degc", *SAMPLED, *DC)
TEMPERATURE_LINE = "option temp=$temperature"
VOID_MESSAGE = "Error: linearity has no valid sweep and prints no figures"

SLOPE_WINDOW = (0.3441, 0.3727)  # mV/degC
RESIDUAL_LIMIT = 0.3  # degC
ERROR_LIMIT = test_track.ERROR_LIMIT  # mV, sampled against DC

# STAND-IN TOLERANCES
# E2 settles through 26 kOhm from a start up to 200 mV away, which leaves the sampled dVEB up to 12 nV below
# its DC value at 100 degC. The bench prints eight digits, 10 nV at 100 mV.
SAMPLED_TOLERANCE = 5e-5  # mV
DC_TOLERANCE = 1e-5  # mV
SLOPE_TOLERANCE = 1e-6  # mV/degC
RESIDUAL_TOLERANCE = 1e-5  # degC


def deck(circuit, vdd=3.3, corner="tt", step=None, models=True, params="", bench_edit=None):
    """The linearity bench on the circuit text, as test_track.deck builds it."""
    return test_track.deck(circuit, vdd, corner, step=step, models=models, params=params, bench=BENCH,
                           edits=[bench_edit] if bench_edit else [])


def standin(params="", edits=(), bench_edit=None):
    """The bench on the stand-in of ideal parts, with some of its parameters or lines changed."""
    text = test_track.case("linearity_standin.spice")
    for old, new in edits:
        assert old in text, f"the stand-in has no line {old!r}"
        text = text.replace(old, new)
    return deck(text, models=False, params=params, bench_edit=bench_edit)


class BenchCase(bench.BenchCase):
    names = FIGURES
    runs = {}  # figures by deck, so the schematic at 10 ns runs once for two classes

    def measure(self, deck):
        if deck not in self.runs:
            self.runs[deck] = super().measure(deck)
        return self.runs[deck]

    def assertLine(self, found, slope, residual):
        self.assertLess(abs(found["slope_mv_per_degc"] - slope), SLOPE_TOLERANCE, found)
        self.assertLess(abs(found["residual_degc"] - residual), RESIDUAL_TOLERANCE, found)

    def assertSweep(self, found, sampled, dc=None):
        for name, value in zip(SAMPLED, sampled):
            self.assertLess(abs(found[name] - value), SAMPLED_TOLERANCE, f"{name} = {found[name]}, not {value}")
        for name, value in zip(DC, dc or sampled):
            self.assertLess(abs(found[name] - value), DC_TOLERANCE, f"{name} = {found[name]}, not {value}")


# STAND-INS WITH KNOWN ANSWERS
# For dVEB = a + b*T + c*(T - 50)^2 + d*(T - 50)^3 sampled at T = 0, 25, 50, 75 and 100 degC, the least-squares
# slope is b + 2125*d and the deviations from the line are c*(1250, -625, -1250, -625, 1250) + d*(-18750, 37500,
# 0, -37500, 18750). The stand-in's a is 100 mV.
class StandIns(BenchCase):

    def test_curved(self):
        found, _ = self.measure(standin(".param b=0.36m c=5e-8"))
        self.assertLine(found, 0.36, 0.1736111)  # 62.5 uV at both ends / 0.36 mV/degC
        self.assertSweep(found, (100.125, 109.03125, 118.0, 127.03125, 136.125))

    # c = -8e-8 V/degC^2 and d = +-1e-9 V/degC^3 give the deviations (-118.75, 87.5, 100, 12.5, -81.25) uV and their
    # mirror. The largest positive deviation (100 uV, 0.2778 degC) and the far end (0.2257 degC) would both read wrong.
    def test_worst_deviation_coldest(self):
        found, _ = self.measure(standin(".param b=0.357875m c=-8e-8 d=1e-9"))
        self.assertLine(found, 0.36, 0.3298611)  # 118.75 uV / 0.36 mV/degC
        self.assertSweep(found, (99.675, 108.88125, 117.89375, 126.80625, 135.7125))

    def test_worst_deviation_hottest(self):
        found, _ = self.measure(standin(".param b=0.362125m c=-8e-8 d=-1e-9"))
        self.assertLine(found, 0.36, 0.3298611)
        self.assertSweep(found, (99.925, 109.01875, 118.10625, 127.09375, 135.8875))

    def test_sampled_offset_at_hottest_point(self):
        # 50 uV on VH1 at 100 degC only. Its own line has the slope 50 uV * 50 / 6250 = 0.4 uV/degC and passes
        # through (-10, 0, 10, 20, 30) uV, which leaves the deviations (10, 0, -10, -20, 20) uV.
        found, _ = self.measure(standin(".param b=0.36m hot_offset=0.05m"))
        self.assertLine(found, 0.3604, 0.05549390)  # 20 uV / 0.3604 mV/degC
        self.assertSweep(found, (100.0, 109.0, 118.0, 127.0, 136.05), (100.0, 109.0, 118.0, 127.0, 136.0))


# EACH LIMIT
# The residual is set by c at a slope of 0.36 mV/degC, 1250*c at both ends, and the slope by b on a straight line.
class Limits(BenchCase):

    def test_residual_past_limit(self):
        found, _ = self.measure(standin(".param b=0.36m c=8.928e-8"))
        self.assertLine(found, 0.36, 0.31)  # 111.6 uV / 0.36 mV/degC
        self.assertGreater(found["residual_degc"], RESIDUAL_LIMIT)

    def test_residual_inside_limit(self):
        found, _ = self.measure(standin(".param b=0.36m c=8.352e-8"))
        self.assertLine(found, 0.36, 0.29)  # 104.4 uV / 0.36 mV/degC
        self.assertLess(found["residual_degc"], RESIDUAL_LIMIT)

    def test_slope_just_past(self):
        for slope in (0.3440, 0.3728):
            with self.subTest(slope=slope):
                found, _ = self.measure(standin(f".param b={slope}m"))
                self.assertLine(found, slope, 0)
                self.assertFalse(SLOPE_WINDOW[0] <= found["slope_mv_per_degc"] <= SLOPE_WINDOW[1], found)

    def test_slope_just_inside(self):
        for slope in (0.3442, 0.3726):
            with self.subTest(slope=slope):
                found, _ = self.measure(standin(f".param b={slope}m"))
                self.assertLine(found, slope, 0)
                self.assertTrue(SLOPE_WINDOW[0] <= found["slope_mv_per_degc"] <= SLOPE_WINDOW[1], found)


# FAILED AND GARBLED RUNS
class VoidRuns(BenchCase):

    def test_missing_e1(self):
        self.assertVoid(standin(edits=[("IREF E1 E2 magpie_dveb_core", "IREF EMITTER1 E2 magpie_dveb_core"),
                                       ("Xpair E1 E2", "Xpair EMITTER1 E2")]))

    def test_dead_emitter_at_hottest_point(self):
        self.assertVoid(standin(".param fall=4.6m"))  # E2 at 0.305 V at 75 degC and 0.19 V at 100 degC

    def test_error_at_hottest_point(self):
        self.assertVoid(standin(edits=[("Bq1 Q1 Q2 v = ", "Bq1 Q1 Q2 v = 1e-6*sqrt(90 - temper) + ")]))

    def test_open_reference(self):
        self.assertVoid(standin(edits=[("Rref VDD IREF 1meg", "Rref IREF VSS 1g")]))

    def test_stand_in_cut_short(self):
        text = test_track.case("linearity_standin.spice")
        self.assertVoid(deck(text[:len(text) // 2], models=False))

    def test_wrong_port_count(self):
        self.assertVoid(standin(edits=[(".subckt magpie_frontend VDD VSS IREF CLK VH1 VH2", ".subckt magpie_frontend VDD VSS IREF CLK VH1")]))

    def test_missing_subcircuit(self):
        self.assertVoid(deck("", models=False))

    def test_temperature_never_set(self):
        # Five equal runs at 27 degC leave no slope to divide by, besides the thermometer's 27 degC.
        self.assertVoid(standin(bench_edit=(TEMPERATURE_LINE, "* no temperature")))

    def test_temperature_one_run_behind(self):
        # Runs at 27, 0, 25, 50 and 75 degC give a valid-looking line, so only the thermometer can void them.
        lagging = standin(bench_edit=(f"{TEMPERATURE_LINE}\n  {test_track.STEP}", f"{test_track.STEP}\n  {TEMPERATURE_LINE}"))
        self.assertVoid(lagging)
        log, _, _ = bench.simulate(lagging)
        self.assertEqual([line.strip() for line in log.splitlines() if bench.ERROR.search(line)], [VOID_MESSAGE], log)


class Parser(unittest.TestCase):

    def test_nan_figure(self):
        with self.assertRaises(ValueError):
            bench.figures("dveb100_mv = nan\n", FIGURES)

    def test_repeated_figure(self):
        with self.assertRaises(ValueError):
            bench.figures("dc_dveb0_mv = 100.0\ndc_dveb0_mv = 100.1\n", FIGURES)

    def test_text_figure(self):
        with self.assertRaises(ValueError):
            bench.figures("slope_mv_per_degc = failed\n", FIGURES)

    def test_dc_and_sampled_apart(self):
        found = bench.figures("dc_dveb25_mv = 109.0\ndveb25_mv = 109.1\n", FIGURES)
        self.assertEqual(found, {"dc_dveb25_mv": 109.0, "dveb25_mv": 109.1})


# CONVERGENCE (DR-2)
# Halving the maximum step must move each figure by less than a tenth of its limit.
class Convergence(BenchCase):

    def test_front_end_schematic(self):
        circuit = test_track.schematic()
        coarse, _ = self.measure(deck(circuit, 2.5))
        fine, seconds = self.measure(deck(circuit, 2.5, step="5n"))
        print(f"\nschematic of the front end, {seconds:.0f} s at 5 ns:", file=sys.stderr)
        limits = {"slope_mv_per_degc": SLOPE_WINDOW[1] - SLOPE_WINDOW[0], "residual_degc": RESIDUAL_LIMIT}
        limits.update((name, ERROR_LIMIT) for name in SAMPLED)
        for figure, limit in limits.items():
            with self.subTest(figure=figure):
                print(f"  {figure} {coarse[figure]:.7g} at 10 ns, {fine[figure]:.7g} at 5 ns", file=sys.stderr)
                self.assertLess(abs(fine[figure] - coarse[figure]), limit / 10)


# SWEEP AGAINST SEPARATE RUNS
# option temp inside one process must give the figures of a track run of its own at that temperature. The DC
# figures agree to the last printed digit. The sampled ones differ by 0.1 uV at 0 degC and 0.9 uV at 100 degC,
# which is the track bench's test current in the first track, since a track run without it agrees to the last digit.
class SeparateRuns(BenchCase):

    def test_front_end_schematic(self):
        circuit = test_track.schematic()
        found, _ = self.measure(deck(circuit, 2.5))
        print("\nlinearity against track on the schematic at tt, 2.5 V:", file=sys.stderr)
        for temperature in (0, 100):
            with self.subTest(temperature=temperature):
                log, code, _ = bench.simulate(test_track.deck(circuit, 2.5, "tt", temperature))
                self.assertEqual(code, 0, log)
                self.assertNotRegex(log, bench.ERROR)
                track = bench.figures(log, ("dc_dveb_mv", "dveb_mv"))
                self.assertEqual(sorted(track), ["dc_dveb_mv", "dveb_mv"], log)
                dc, sampled = found[f"dc_dveb{temperature}_mv"], found[f"dveb{temperature}_mv"]
                print(f"  {temperature} degC: DC {dc:.7f} and {track['dc_dveb_mv']:.7f} mV, "
                      f"sampled {sampled:.7f} and {track['dveb_mv']:.7f} mV", file=sys.stderr)
                self.assertLess(abs(dc - track["dc_dveb_mv"]), 1e-4)
                self.assertLess(abs(sampled - track["dveb_mv"]), 2e-3)


if __name__ == "__main__":
    unittest.main()
