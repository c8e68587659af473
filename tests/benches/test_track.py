import re
import sys
import unittest

from tests.benches import bench
from tests.benches.bench import CASES, KIT_LIBRARY, ROOT

BENCH = ROOT / "benches" / "track.sp"
FIGURES = ("dc_dveb_mv", "dveb_mv", "dveb_error_signed_mv", "dveb_error_mv", "dveb_degc", "ron1_ohm", "ron2_ohm", "ron_ohm",
           "ron_gate1_v", "ron_gate2_v", "ron_emitter1_v", "ron_emitter2_v", "ron_hold1_v", "ron_hold2_v", "droop_mv", "idd_ua",
           "gate_stress_v", "turnoff_margin_ns", "pass")
VIEWS = ROOT / "build" / "views" / "cells"
STEP = "tran 1n 12.4u 0 10n"
ITEST = 10e-6  # A, the bench's test current
DEGREE = 0.358384  # mV of dVEB per degree

RON_LIMIT = 500  # Ohm
ERROR_LIMIT = 0.15  # mV
IDD_LIMIT = 25  # uA
STRESS_LIMIT = 5.0  # V
DROOP_LIMIT = 0.1  # mV
MARGIN_LIMIT = 0.5  # ns


def deck(circuit, vdd=3.3, corner="tt", temp=27, step=None, models=True, params="", bench=BENCH, edits=()):
    """A bench on the circuit text, with what signoff would add: models, corner, temperature, supply.
    edits are (old, new) lines of the bench's own text."""
    title, rest = bench.read_text().split("\n", 1)
    rest = rest.replace(".param vdd=3.3", f".param vdd={vdd}")
    edits = list(edits)
    if step:
        edits.append((STEP, f"tran 1n 12.4u 0 {step}"))
    for old, new in edits:
        assert old in rest, f"the bench has no line {old!r}"
        rest = rest.replace(old, new)
    header = [f".lib {KIT_LIBRARY} {corner}"] if models else []
    return "\n".join([title, *header, ".option reltol=1e-5 klu", f".temp {temp}", circuit, params, rest])


def case(name):
    return (CASES / name).read_text()


def standin(params="", edit=None):
    """The bench on the stand-in of ideal parts, with some of its parameters redefined."""
    text = case("track_standin.spice")
    if edit:
        old, new = edit
        assert old in text, f"the stand-in has no line {old!r}"
        text = text.replace(old, new)
    return deck(text, models=False, params=params)


def schematic():
    """Every cell that make views drew, the front end among them."""
    assert (VIEWS / "magpie_frontend.spice").is_file(), f"run make views first: no magpie_frontend.spice in {VIEWS}"
    return "\n".join(f'.include "{path}"' for path in sorted(VIEWS.glob("*.spice")))


class BenchCase(bench.BenchCase):
    names = FIGURES

    def assertPass(self, found, verdict):
        self.assertEqual(found["pass"], verdict, found)


# STAND-INS WITH KNOWN ANSWERS
# Emitters of 0.70 and 0.59 V, ideal switches of 300 and 400 ohm, 4 V gates, 9 uA of load beside the 1 uA
# reference, no leak, PE 10 ns after the gate (margin 9.1 ns). The emitter behind 26 kOhm recovers slowly from
# the test current, which makes the bench read its Ron 0.16 % low.
#
# Each figure that the bench takes from one of the two switches is set once by each. 62.5 pA for 8 us on 5 pF is
# 0.1 mV of droop.
ORDERS = {
    "Ron of the first switch": (".param ron1=450 ron2=350", "ron_ohm", 450, 2e-3),
    "Ron of the second switch": (".param ron1=350 ron2=450", "ron_ohm", 450, 2e-3),
    "first channel high": (".param offset1=0.12m", "dveb_error_signed_mv", 0.12, 2e-3),
    "second channel high": (".param offset2=0.12m", "dveb_error_signed_mv", -0.12, 2e-3),
    "droop of the first node": (".param leak1=40p leak2=20p", "droop_mv", 0.064, 2e-3),
    "droop of the second node": (".param leak1=20p leak2=40p", "droop_mv", 0.064, 2e-3),
    "stress of the first gate": (".param gate1=4.5 gate2=4.2", "gate_stress_v", 4.5, 1e-6),
    "stress of the second gate": (".param gate1=4.2 gate2=4.5", "gate_stress_v", 4.5, 1e-6),
    "margin of the first switch": (".param pe_fall1=12.105u", "turnoff_margin_ns", 4.1, 1e-4),
    "margin of the second switch": (".param pe_fall2=12.105u", "turnoff_margin_ns", 4.1, 1e-4),
}


class StandIns(BenchCase):

    def test_typical(self):
        found, _ = self.measure(standin())
        self.assertClose(found["dc_dveb_mv"], 110.0, relative=1e-6)
        self.assertLess(found["dveb_error_mv"], 1e-3)
        self.assertClose(found["dveb_degc"], found["dveb_mv"] / DEGREE, relative=1e-6)
        self.assertClose(found["ron1_ohm"], 300, relative=2e-3)
        self.assertClose(found["ron2_ohm"], 400, relative=2e-3)
        self.assertLess(found["droop_mv"], 1e-3)
        self.assertClose(found["idd_ua"], 10.0, relative=1e-4)
        self.assertClose(found["gate_stress_v"], 4.0, relative=1e-6)
        self.assertClose(found["turnoff_margin_ns"], 9.1, relative=1e-4)
        self.assertPass(found, 1)

    def test_operating_point_of_ron(self):
        found, _ = self.measure(standin())
        self.assertClose(found["ron_gate1_v"], 4.0, relative=1e-6)
        self.assertLess(abs(found["ron_emitter1_v"] - 0.70), 1e-3)
        self.assertLess(abs(found["ron_emitter2_v"] - 0.59), 1e-3)
        self.assertClose(found["ron_hold1_v"] - found["ron_emitter1_v"], ITEST * 300, relative=2e-3)
        self.assertClose(found["ron_hold2_v"] - found["ron_emitter2_v"], ITEST * 400, relative=2e-3)

    def test_supply_is_the_floor(self):
        found, _ = self.measure(standin(".param gate1=2.0 gate2=2.0"))
        self.assertClose(found["gate_stress_v"], 3.3, relative=1e-6)

    def test_capacitor_leaves_first(self):
        found, _ = self.measure(standin(".param pe_fall2=12.1u"))
        self.assertClose(found["turnoff_margin_ns"], -0.9, relative=1e-4)
        self.assertPass(found, 0)

    def test_either_switch_sets_the_figure(self):
        for label, (params, figure, value, relative) in ORDERS.items():
            with self.subTest(label):
                found, _ = self.measure(standin(params))
                self.assertClose(found[figure], value, relative=relative)


# EACH LIMIT
# Just past and just inside each limit, with every other figure well inside. Ron is set on the second switch,
# which reads 0.16 % low, so 501 ohm still reads past the limit.
LIMITS = {
    "ron_ohm": (".param ron2=501", ".param ron2=499", 501, 499, 2e-3),
    "dveb_error_mv": (".param offset1=0.151m", ".param offset1=0.149m", 0.151, 0.149, 2e-3),
    "idd_ua": (".param load=24.1u", ".param load=23.9u", 25.1, 24.9, 1e-4),
    "gate_stress_v": (".param gate2=5.01", ".param gate2=4.99", 5.01, 4.99, 1e-6),
    "droop_mv": (".param leak2=63.125p", ".param leak2=61.875p", 0.101, 0.099, 2e-3),
    "turnoff_margin_ns": (".param pe_fall1=12.10139u", ".param pe_fall1=12.10141u", 0.49, 0.51, 1e-3),
}


class Limits(BenchCase):

    def test_just_past(self):
        for figure, (past, _, value, _, relative) in LIMITS.items():
            with self.subTest(figure=figure):
                found, _ = self.measure(standin(past))
                self.assertClose(found[figure], value, relative=relative)
                self.assertPass(found, 0)

    def test_just_inside(self):
        for figure, (_, inside, _, value, relative) in LIMITS.items():
            with self.subTest(figure=figure):
                found, _ = self.measure(standin(inside))
                self.assertClose(found[figure], value, relative=relative)
                self.assertPass(found, 1)


# FAILED AND GARBLED RUNS
class VoidRuns(BenchCase):

    def test_missing_pe(self):
        self.assertVoid(standin(edit=("Vpe PE VSS", "* no PE")))

    def test_gate_never_falls(self):
        self.assertVoid(standin(".param gate_fall2=20u"))

    def test_dead_emitter(self):
        self.assertVoid(standin(".param emitter1=0.1"))

    def test_open_reference(self):
        self.assertVoid(standin(edit=("Rref VDD IREF 1meg", "Rref IREF VSS 1g")))

    def test_wrong_port_count(self):
        self.assertVoid(standin(edit=(".subckt magpie_frontend VDD VSS IREF CLK VH1 VH2", ".subckt magpie_frontend VDD VSS IREF CLK VH1")))

    def test_missing_subcircuit(self):
        self.assertVoid(deck("", models=False))

    def test_stand_in_cut_short(self):
        text = case("track_standin.spice")
        self.assertVoid(deck(text[:len(text) // 2], models=False))


# DESIGN REVIEW DR-1
# Two plain switches with an ideal boost on the kit PNPs at 8 uA and 1 uA. From the bare emitters onto 1 pF, the
# unequal emitter impedances show several millivolts of error; this bench reads the figures below (pair_track
# read 3.53, 6.79, 6.72 and 4.08 mV at the same points). Equal 5 pF emitter capacitors with 2.5 pF hold
# capacitors close it to under 0.1 mV.
REVIEW_POINTS = {("tt", 27, 2.5): 3.53, ("tt", 27, 3.6): 6.81, ("ff", 100, 3.6): 6.73, ("ff", 0, 2.5): 4.17}


class Review(BenchCase):

    def test_unequal_emitters_fail(self):
        for (corner, temp, vdd), error in REVIEW_POINTS.items():
            with self.subTest(corner=corner, temp=temp, vdd=vdd):
                found, _ = self.measure(deck(case("track_review_unequal.spice"), vdd, corner, temp))
                self.assertClose(found["dveb_error_signed_mv"], error, relative=0.05)
                self.assertGreater(found["dveb_error_mv"], 10 * ERROR_LIMIT)
                self.assertPass(found, 0)

    def test_equal_emitter_capacitors_pass(self):
        for corner, temp, vdd in REVIEW_POINTS:
            with self.subTest(corner=corner, temp=temp, vdd=vdd):
                found, _ = self.measure(deck(case("track_review_equal.spice"), vdd, corner, temp))
                self.assertLess(found["dveb_error_mv"], 0.1)


# CONVERGENCE (DR-2)
# Halving the maximum step must move each sampled figure by less than a tenth of its limit.
class Convergence(BenchCase):

    def assertConverged(self, circuit, label):
        coarse, _ = self.measure(deck(circuit, 2.5))
        fine, seconds = self.measure(deck(circuit, 2.5, step="5n"))
        print(f"\n{label}, {seconds:.0f} s at 5 ns:", file=sys.stderr)
        for figure, limit in (("dveb_error_signed_mv", ERROR_LIMIT), ("droop_mv", DROOP_LIMIT), ("ron1_ohm", RON_LIMIT),
                              ("ron2_ohm", RON_LIMIT), ("turnoff_margin_ns", MARGIN_LIMIT)):
            with self.subTest(figure=figure):
                print(f"  {figure} {coarse[figure]:.7g} at 10 ns, {fine[figure]:.7g} at 5 ns", file=sys.stderr)
                self.assertLess(abs(fine[figure] - coarse[figure]), limit / 10)

    def test_review_deck(self):
        self.assertConverged(case("track_review_equal.spice"), "review deck")

    def test_front_end_schematic(self):
        self.assertConverged(schematic(), "schematic of the front end")


# RON AGAINST A DIRECT OPERATING POINT
# The switch's own fingers, biased at the gate, emitter and drop that the bench reached, must give the Ron
# that the bench read.
SWITCH = re.compile(r"(?im)^(XMS\d*) +E +G +VH +VSS +(sky130_fd_pr__nfet_g5v0d10v5 .*)$")


class DirectRon(BenchCase):

    def test_front_end_schematic(self):
        circuit = schematic()
        fingers = SWITCH.findall((VIEWS / "magpie_boot_switch.spice").read_text())
        self.assertTrue(fingers, "no switch fingers XMS in magpie_boot_switch.spice")
        found, seconds = self.measure(deck(circuit, 3.3, "tt", 27))
        print(f"\ntrack on the schematic at tt, 27 C, 3.3 V, {seconds:.1f} s:", file=sys.stderr)
        for side in ("1", "2"):
            gate, emitter, hold = (found[f"ron_{name}{side}_v"] for name in ("gate", "emitter", "hold"))
            drop = hold - emitter
            lines = ["direct operating point of the switch", f".lib {KIT_LIBRARY} tt", ".option reltol=1e-5 klu", ".temp 27",
                     f"vg g 0 {gate!r}", f"ve e 0 {emitter!r}", f"vdrop vh e {drop!r}",
                     *(f"{name} e g vh 0 {model}" for name, model in fingers),
                     ".control", "set num_threads=1", "op", f"let direct_ohm = {drop!r} / abs(i(vdrop))", "print direct_ohm",
                     ".endc", ".end"]
            log, code, _ = bench.simulate("\n".join(lines))
            direct = bench.figures(log, ("direct_ohm",))
            self.assertEqual(code, 0, log)
            self.assertIn("direct_ohm", direct, log)
            bench_ohm = found[f"ron{side}_ohm"]
            print(f"  switch {side}: bench {bench_ohm:.2f} ohm, direct {direct['direct_ohm']:.2f} ohm at VG {gate:.4f} V, "
                  f"VE {emitter:.4f} V, drop {1000 * drop:.4f} mV", file=sys.stderr)
            self.assertClose(bench_ohm, direct["direct_ohm"], relative=0.05)


if __name__ == "__main__":
    unittest.main()
