import os
import re
import sys
import unittest
from pathlib import Path

from tests.benches import bench
from tests.benches.bench import CASES, ERROR, KIT_LIBRARY, NUMBER, ROOT, simulate

BENCH = ROOT / "benches" / "core_dc.sp"
FIGURES = ("idd_ua", "dc_dveb_mv", "dveb_degc")
VIEWS = ROOT / "build" / "views" / "cells"
SUPPLY_LIMIT = 25.0  # uA
DEGREE_MV = 0.358384  # (k/q) ln 64


def bench_with(*lines, vdd=3.3):
    """The bench with lines put in after its title, and the supply that signoff would set."""
    title, rest = BENCH.read_text().split("\n", 1)
    return "\n".join([title, f".param vdd={vdd}", *lines, rest])


def standin(name, vdd=3.3):
    return bench_with(f'.include "{CASES / name}"', vdd=vdd)


class BenchCase(bench.BenchCase):
    names = FIGURES


# STAND-INS WITH KNOWN ANSWERS
class StandIns(BenchCase):

    def test_typical(self):
        found, _ = self.measure(standin("core_standin_typical.spice"))
        self.assertClose(found["idd_ua"], 13.0)  # 3.3 V / 275 kOhm + 1 uA
        self.assertClose(found["dc_dveb_mv"], 110.0)
        self.assertClose(found["dveb_degc"], 110.0 / DEGREE_MV)

    def test_supply_follows_vdd(self):
        found, _ = self.measure(standin("core_standin_typical.spice", vdd=2.5))
        self.assertClose(found["idd_ua"], 2.5 / 0.275 + 1.0)

    def test_supply_past_limit(self):
        found, _ = self.measure(standin("core_standin_past_limit.spice"))
        self.assertClose(found["idd_ua"], 25.1)
        self.assertGreater(found["idd_ua"], SUPPLY_LIMIT)

    def test_emitters_swapped(self):
        found, _ = self.measure(standin("core_standin_q2_higher.spice"))
        self.assertClose(found["dc_dveb_mv"], -110.0)
        self.assertClose(found["dveb_degc"], -110.0 / DEGREE_MV)


# FAILED AND GARBLED RUNS
class VoidRuns(BenchCase):

    def test_dead_mirror(self):
        self.assertVoid(standin("core_standin_dead_mirror.spice"))

    def test_open_reference(self):
        self.assertVoid(standin("core_standin_open_reference.spice"))

    def test_missing_subcircuit(self):
        self.assertVoid(bench_with())

    def test_wrong_port_count(self):
        self.assertVoid(standin("core_standin_four_ports.spice"))


# KIT
# The schematic views that magpie views wrote, at tt, 3.3 V and 27 degC: 1 uA of reference and 9 uA into the emitters.
class Kit(BenchCase):

    def setUp(self):
        self.assertTrue(KIT_LIBRARY.is_file(), f"no kit library at {KIT_LIBRARY}")
        for cell in ("magpie_pnp_array", "magpie_bias", "magpie_dveb_core"):
            self.assertTrue((VIEWS / f"{cell}.spice").is_file(), f"run make views first: no {cell}.spice")

    def test_tt(self):
        cells = [f'.include "{VIEWS / cell}.spice"' for cell in ("magpie_pnp_array", "magpie_bias", "magpie_dveb_core")]
        found, seconds = self.measure(bench_with(f".lib {KIT_LIBRARY} tt", *cells))
        print(f"\nkit tt: idd_ua = {found['idd_ua']:.6g}, dc_dveb_mv = {found['dc_dveb_mv']:.6g}, {seconds:.1f} s", file=sys.stderr)
        self.assertLess(abs(found["idd_ua"] - 10.0), 0.5)
        self.assertLess(abs(found["dc_dveb_mv"] - 110.6), 1.5)


if __name__ == "__main__":
    unittest.main()
