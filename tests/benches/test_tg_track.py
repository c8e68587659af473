import re
import sys
import unittest

from tests.benches import bench, test_track
from tests.benches.bench import KIT_LIBRARY, ROOT

BENCH = ROOT / "benches" / "tg_track.sp"
NETLIST = ROOT / "build" / "views" / "cells" / "magpie_tg_sampler.spice"
INPUTS = {"ron_0p40_ohm": 0.4, "ron_0p65_ohm": 0.65, "ron_0p90_ohm": 0.9}  # V
FIGURES = (*INPUTS, "ron_ohm")
STEP = "tran 1n 2.1u 0 10n"
ITEST = 10e-6  # A, the bench's test current

RON_LIMIT = 500  # Ohm

# The stand-in's node voltages are solved to about 1 uV, which is 0.03 % of its 4 mV drop.
STANDIN_TOLERANCE = 1e-3  # relative


def deck(circuit, vdd=2.5, corner="tt", temp=27, step=None, models=True, params="", edits=()):
    """The track bench of the sampler on the circuit text, as test_track.deck builds it."""
    edits = list(edits)
    if step:
        edits.append((STEP, f"tran 1n 2.1u 0 {step}"))
    return test_track.deck(circuit, vdd, corner, temp, models=models, params=params, bench=BENCH, edits=edits)


def standin(params="", edits=(), bench_edits=()):
    """The bench on the sampler of ideal parts, with some of its parameters or lines changed."""
    text = test_track.case("tg_standin.spice")
    for old, new in edits:
        assert old in text, f"the stand-in has no line {old!r}"
        text = text.replace(old, new)
    return deck(text, models=False, params=params, edits=bench_edits)


def resistances(low, mid, high):
    return f".param ron_low={low} ron_mid={mid} ron_high={high}"


def schematic():
    """The drawn sampler as make views wrote it."""
    assert NETLIST.is_file(), f"run make views first: no {NETLIST.name} in {NETLIST.parent}"
    return f'.include "{NETLIST}"'


class BenchCase(bench.BenchCase):
    names = FIGURES

    def assertResistances(self, found, low, mid, high):
        for name, value in zip(INPUTS, (low, mid, high)):
            self.assertClose(found[name], value, relative=STANDIN_TOLERANCE)
        self.assertClose(found["ron_ohm"], max(low, mid, high), relative=STANDIN_TOLERANCE)


# STAND-INS WITH KNOWN ANSWERS
# A 1 mV offset in series with the gate must cancel between the two signs of the test current.
class StandIns(BenchCase):

    def test_known_resistances(self):
        found, _ = self.measure(standin(resistances(200, 300, 400)))
        self.assertResistances(found, 200, 300, 400)

    def test_offset_cancels(self):
        found, _ = self.measure(standin(resistances(200, 300, 400) + "\n.param offset_above=1m offset_below=1m"))
        self.assertResistances(found, 200, 300, 400)

    def test_largest_at_lowest_input(self):
        found, _ = self.measure(standin(resistances(480, 300, 200)))
        self.assertResistances(found, 480, 300, 200)

    def test_largest_at_highest_input(self):
        found, _ = self.measure(standin(resistances(200, 300, 480)))
        self.assertResistances(found, 200, 300, 480)

    def test_largest_in_the_middle(self):
        found, _ = self.measure(standin(resistances(300, 480, 200)))
        self.assertResistances(found, 300, 480, 200)


# LIMIT
class Limits(BenchCase):

    def test_just_past(self):
        found, _ = self.measure(standin(resistances(200, 300, 501)))
        self.assertResistances(found, 200, 300, 501)
        self.assertGreater(found["ron_ohm"], RON_LIMIT)

    def test_just_inside(self):
        found, _ = self.measure(standin(resistances(200, 300, 499)))
        self.assertResistances(found, 200, 300, 499)
        self.assertLess(found["ron_ohm"], RON_LIMIT)


# FAILED AND GARBLED RUNS
class VoidRuns(BenchCase):

    def test_measure_after_the_run(self):
        self.assertVoid(standin(bench_edits=[("meas tran reverse find drop at=2.07u", "meas tran reverse find drop at=3u")]))

    def test_input_never_set(self):
        self.assertVoid(standin(bench_edits=[("alter vin dc=$level", "* no input")]))

    def test_wrong_port_count(self):
        self.assertVoid(standin(edits=[(".subckt magpie_tg_sampler VDD VSS CLK VIN VH", ".subckt magpie_tg_sampler VDD VSS CLK VIN")]))

    def test_missing_subcircuit(self):
        self.assertVoid(deck("", models=False))


# CONVERGENCE
# A step four times finer must move each Ron by less than 1 % of the limit.
class Convergence(BenchCase):

    def test_schematic(self):
        circuit = schematic()
        coarse, seconds = self.measure(deck(circuit))
        fine, fine_seconds = self.measure(deck(circuit, step="2.5n"))
        print(f"\nschematic of the sampler at tt, 27 C, 2.5 V, {seconds:.1f} s at 10 ns and {fine_seconds:.1f} s at 2.5 ns:",
              file=sys.stderr)
        for figure in FIGURES:
            with self.subTest(figure=figure):
                print(f"  {figure} {coarse[figure]:.7g} at 10 ns, {fine[figure]:.7g} at 2.5 ns", file=sys.stderr)
                self.assertLess(abs(fine[figure] - coarse[figure]), RON_LIMIT / 100)


# RON AGAINST A DIRECT OPERATING POINT
# The gate's own fingers, with the nfet gates at VDD and the pfet gates at VSS, 0.9 V at VIN and 2 mV either way
# across, must give the Ron that the bench read at 0.9 V. The agreement must be tighter than one finger in the
# drawn count, which the same comparison with one nfet finger left out shows.
FINGER = re.compile(r"(?im)^(X\S+) +VIN +(\S+) +VH +(\S+) +(sky130_fd_pr__([np])fet_g5v0d10v5)((?: +\w+=\S+)*) *$")
DIRECT_TOLERANCE = 0.03  # relative


def fingers(text):
    """Each finger of the gate as (name, n or p, w, l) in um. A finger with any other parameter raises ValueError."""
    found = []
    for name, _, _, _, kind, parameters in FINGER.findall(text):
        values = dict(pair.lower().split("=") for pair in parameters.split())
        if sorted(values) != ["l", "w"]:
            raise ValueError(f"finger {name} has parameters {sorted(values)}, not w and l")
        found.append((name, kind.lower(), float(values["w"]), float(values["l"])))
    return found


def direct_deck(gate, vdd, level):
    lines = ["direct operating point of the gate", f".lib {KIT_LIBRARY} tt", ".option reltol=1e-5 klu", ".temp 27",
             f"vdd vdd 0 {vdd}", f"vin vin 0 {level}", "vdrop vh vin 0"]
    for name, kind, width, length in gate:
        if kind == "n":
            lines.append(f"{name} vin vdd vh 0 sky130_fd_pr__nfet_g5v0d10v5 w={width} l={length}")
        else:
            lines.append(f"{name} vin 0 vh vdd sky130_fd_pr__pfet_g5v0d10v5 w={width} l={length}")
    lines += [".control", "set num_threads=1", "set numdgt=10", "dc vdrop -2m 2m 4m",
              "let direct_ohm = 4m / abs(i(vdrop)[1] - i(vdrop)[0])", "print direct_ohm", ".endc", ".end"]
    return "\n".join(lines)


class DirectRon(BenchCase):

    def direct(self, gate, vdd, level):
        log, code, _ = bench.simulate(direct_deck(gate, vdd, level))
        self.assertEqual(code, 0, log)
        self.assertNotRegex(log, bench.ERROR)
        found = bench.figures(log, ("direct_ohm",))
        self.assertIn("direct_ohm", found, log)
        return found["direct_ohm"]

    def test_schematic(self):
        circuit = schematic()
        gate = fingers(NETLIST.read_text())
        nfets = [finger for finger in gate if finger[1] == "n"]
        pfets = [finger for finger in gate if finger[1] == "p"]
        self.assertTrue(nfets and pfets, f"no nfet or no pfet fingers between VIN and VH in {NETLIST.name}")
        found, seconds = self.measure(deck(circuit, 2.5, "tt", 27))
        direct = self.direct(gate, 2.5, 0.9)
        short = self.direct([finger for finger in gate if finger is not nfets[0]], 2.5, 0.9)
        print(f"\ntg_track on the schematic at tt, 27 C, 2.5 V, {seconds:.1f} s:", file=sys.stderr)
        print(f"  {len(nfets)} nfet fingers of {nfets[0][2]} x {nfets[0][3]} um, {len(pfets)} pfet fingers of "
              f"{pfets[0][2]} x {pfets[0][3]} um", file=sys.stderr)
        print(f"  bench {found['ron_0p90_ohm']:.3f} ohm, direct {direct:.3f} ohm, direct without one nfet finger "
              f"{short:.3f} ohm at 0.9 V", file=sys.stderr)
        self.assertClose(found["ron_0p90_ohm"], direct, relative=DIRECT_TOLERANCE)
        self.assertGreater(abs(short - found["ron_0p90_ohm"]), DIRECT_TOLERANCE * direct)


class Parser(unittest.TestCase):

    def test_nan_figure(self):
        with self.assertRaises(ValueError):
            bench.figures("ron_ohm = nan\n", FIGURES)

    def test_repeated_figure(self):
        with self.assertRaises(ValueError):
            bench.figures("ron_0p90_ohm = 400\nron_0p90_ohm = 401\n", FIGURES)

    def test_finger_with_multiplier(self):
        with self.assertRaises(ValueError):
            fingers("XMN1 VIN GN VH VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=2\n")

    def test_fingers_of_both_kinds(self):
        text = ("XI2N GN GP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5\n"
                "XMN1 VIN GN VH VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.5 l=0.5\n"
                "XMP1 VIN GP VH VDD sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=0.5\n")
        self.assertEqual(fingers(text), [("XMN1", "n", 4.5, 0.5), ("XMP1", "p", 4.5, 0.5)])


if __name__ == "__main__":
    unittest.main()
