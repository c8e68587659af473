import re
import sys
import unittest

from tests.benches import bench
from tests.benches.bench import CASES, KIT_LIBRARY, ROOT

BENCH = ROOT / "benches" / "pair_track.sp"
FIGURES = ("dc_dveb_mv", "dveb_error_signed_mv", "dveb_error_mv", "droop_mv")
VIEWS = ROOT / "build" / "views" / "cells"
ERROR_LIMIT = 0.15  # mV
DROOP_LIMIT = 0.1  # mV
STEP = "tran 0.1n 19u 0 0.5n"


def deck(pair, vdd=3.3, corner="tt", temp=27, step=None):
    """The bench on the pair text `pair`, with what signoff would add: models, corner, temperature, supply."""
    title, rest = BENCH.read_text().split("\n", 1)
    rest = rest.replace(".param vdd=3.3", f".param vdd={vdd}")
    if step:
        assert STEP in rest, "the bench's transient line changed"
        rest = rest.replace(STEP, f"tran 0.1n 19u 0 {step}")
    return "\n".join([title, f".lib {KIT_LIBRARY} {corner}", ".option reltol=1e-5", f".temp {temp}", pair, rest])


def case(name):
    return (CASES / name).read_text()


class BenchCase(bench.BenchCase):
    names = FIGURES


# STAND-INS WITH KNOWN ANSWERS
class StandIns(BenchCase):

    def test_first_channel_high(self):
        found, _ = self.measure(deck(case("pair_standin_offset.spice")))
        self.assertClose(found["dveb_error_signed_mv"], 0.151, relative=5e-3)
        self.assertClose(found["dveb_error_mv"], 0.151, relative=5e-3)
        self.assertGreater(found["dveb_error_mv"], ERROR_LIMIT)

    def test_second_channel_high(self):
        found, _ = self.measure(deck(case("pair_standin_offset_second.spice")))
        self.assertClose(found["dveb_error_signed_mv"], -0.151, relative=5e-3)
        self.assertClose(found["dveb_error_mv"], 0.151, relative=5e-3)

    def test_dc_dveb_of_the_kit_pair(self):
        # n VT ln 64 at 27 C with the kit's ideality of about 1.015 between 0.125 and 8 uA
        found, _ = self.measure(deck(case("pair_standin_offset.spice")))
        self.assertLess(abs(found["dc_dveb_mv"] - 109.19), 0.05)

    def test_droop_of_the_second_node(self):
        # 12.75 pA for 8 us on 1 pF is 0.102 mV
        found, _ = self.measure(deck(case("pair_standin_leak.spice")))
        self.assertClose(found["droop_mv"], 0.102, relative=5e-3)
        self.assertGreater(found["droop_mv"], DROOP_LIMIT)

    def test_droop_of_the_first_node(self):
        found, _ = self.measure(deck(case("pair_standin_leak.spice").replace("ileak vh2 vss", "ileak vh1 vss")))
        self.assertClose(found["droop_mv"], 0.102, relative=5e-3)


# DESIGN REVIEW DR-1
# Two plain switches with an ideal boost. From the bare emitters onto 1 pF, the unequal emitter impedances
# show several millivolts of error; our bench reads the figures below, against +4.95 mV (tt, 27 C, 3.3 V)
# and +6.56 mV (ff, 0 C, 3.6 V) in the review's own deck and +6.72 mV where the review read -1.70 mV
# (ff, 100 C, 3.6 V). Equal 5 pF emitter capacitors with 2.5 pF hold capacitors close it to 0.1 mV.
REVIEW_POINTS = {("tt", 27, 2.5): 3.53, ("tt", 27, 3.6): 6.79, ("ff", 100, 3.6): 6.72, ("ff", 0, 2.5): 4.08}


class Review(BenchCase):

    def test_unequal_emitters_fail(self):
        for (corner, temp, vdd), error in REVIEW_POINTS.items():
            with self.subTest(corner=corner, temp=temp, vdd=vdd):
                found, _ = self.measure(deck(case("pair_review_unequal.spice"), vdd, corner, temp))
                self.assertClose(found["dveb_error_signed_mv"], error, relative=0.15)
                self.assertGreater(found["dveb_error_mv"], 10 * ERROR_LIMIT)

    def test_equal_emitter_capacitors_pass(self):
        for corner, temp, vdd in REVIEW_POINTS:
            with self.subTest(corner=corner, temp=temp, vdd=vdd):
                found, _ = self.measure(deck(case("pair_review_equal.spice"), vdd, corner, temp))
                self.assertLess(found["dveb_error_mv"], 0.1)


# CONVERGENCE (DR-2)
# Halving the maximum step must move the sampled error by less than a tenth of the limit.
class Convergence(BenchCase):

    def assertConverged(self, pair, label):
        coarse, _ = self.measure(deck(pair, 2.5))
        fine, seconds = self.measure(deck(pair, 2.5, step="0.25n"))
        change = abs(fine["dveb_error_signed_mv"] - coarse["dveb_error_signed_mv"])
        print(f"\n{label}: {coarse['dveb_error_signed_mv']:.5f} mV at 0.5 ns, {fine['dveb_error_signed_mv']:.5f} mV at 0.25 ns "
              f"({seconds:.0f} s)", file=sys.stderr)
        self.assertLess(change, ERROR_LIMIT / 10)

    def test_review_deck(self):
        self.assertConverged(case("pair_review_equal.spice"), "review deck")

    def test_drawn_pair(self):
        cells = ("magpie_boot_switch", "magpie_hold_cap", "magpie_emitter_cap", "magpie_switch_pair")
        for cell in cells:
            self.assertTrue((VIEWS / f"{cell}.spice").is_file(), f"run make views first: no {cell}.spice")
        self.assertConverged("\n".join(f'.include "{VIEWS / cell}.spice"' for cell in cells), "schematic of the pair")


# FAILED AND GARBLED RUNS
class VoidRuns(BenchCase):

    def test_wrong_port_count(self):
        self.assertVoid(deck(case("pair_standin_port_short.spice")))

    def test_missing_subcircuit(self):
        self.assertVoid(deck(""))


if __name__ == "__main__":
    unittest.main()
