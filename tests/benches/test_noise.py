import math
import re
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

from benches import noise_agree, noise_sources
from tests.benches import bench, test_track
from tests.benches.bench import ROOT

BENCH = ROOT / "benches" / "noise.sp"
STATIC_BENCH = ROOT / "benches" / "noise_static.sp"
SOURCES = ROOT / "benches" / "noise_sources.sp"
FIGURES = ("dveb_noise_uv", "hold1_noise_uv", "hold2_noise_uv", "noise_samples")
STATIC_FIGURES = ("static_noise_uv", "static_hold1_uv", "static_hold2_uv", "static_switch1_uv", "static_switch2_uv",
                  "source_switch1_na", "source_emitter1_na", "source_switch2_na", "source_emitter2_na", "source_step_ns",
                  "emitter1_tau_ns", "emitter2_tau_ns")
TIMING = ".param period=3.7u track=3.4u samples=200 settle=2"
INCLUDE = ".include noise_sources.sp"
TRAN = "tran 1n $&stop 0 $&step"

BOLTZMANN = 1.380649e-23
KELVIN = 373.15  # the noise row's 100 C
BAND = (2e3, 10e9)  # Hz, the static bench's

# The RMS of N independent samples scatters by 1/sqrt(2 N), so a figure is held to four of those.
STANDIN_SAMPLES = 400
STANDIN_TOLERANCE = 4 / math.sqrt(2 * STANDIN_SAMPLES)


def sources_line(amplitudes, step):
    """The parameters that noise_sources.sp sets, here with the given amplitudes in nA."""
    names = ("switch1", "emitter1", "switch2", "emitter2")
    return f".param step={step} " + " ".join(f"{name}_na={amplitudes.get(name, 0)}" for name in names)


def noise_deck(circuit, timing=TIMING, sources=None, models=True, edits=()):
    """The noise bench at the row's point, tt, 100 C, 2.5 V, with its own sources or the given line."""
    edits = [(TIMING, timing), (INCLUDE, sources or f'.include "{SOURCES}"'), *edits]
    return test_track.deck(circuit, vdd=2.5, corner="tt", temp=100, models=models, bench=BENCH, edits=edits)


def static_deck(circuit, models=True, edits=()):
    return test_track.deck(circuit, vdd=2.5, corner="tt", temp=100, models=models, bench=STATIC_BENCH, edits=list(edits))


def lorentz_power(density, resistance, capacitance, band=None, step=None):
    """Power on a node of resistance R to a fixed source and capacitance C, for a current of the given flat density,
    or of a trnoise source's density 2 A^2 T sinc(f T)^4 when step is given (density is then A^2)."""
    low, high = band or (1.0, 1e13)
    frequency = numpy.geomspace(low, high, 200001)
    shape = numpy.sinc(frequency * step) ** 4 * 2 * step if step else 1.0
    impedance = resistance**2 / (1 + (2 * math.pi * frequency * resistance * capacitance) ** 2)
    return numpy.trapezoid(density * shape * impedance, frequency)


def transient_check(stop, settle):
    """Control lines that run the static deck as a transient and print the RMS of each hold node and of their
    difference after settle."""
    lines = ["option klu", f"tran 1n {stop} 0 $&step", "let difference = v(vh1) - v(vh2)"]
    for name, vector in (("middle", "difference"), ("middle1", "v(vh1)"), ("middle2", "v(vh2)")):
        lines.append(f"meas tran {name} avg {vector} from={settle} to={stop}")
    lines += ["let spread = difference - middle", "let spread1 = v(vh1) - middle1", "let spread2 = v(vh2) - middle2"]
    for name, vector in (("rms_difference", "spread"), ("rms1", "spread1"), ("rms2", "spread2")):
        lines.append(f"meas tran {name} rms {vector} from={settle} to={stop}")
    lines += ["let tran_noise_uv = 1e6 * rms_difference", "let tran_hold1_uv = 1e6 * rms1", "let tran_hold2_uv = 1e6 * rms2",
              "print tran_noise_uv tran_hold1_uv tran_hold2_uv", ".endc"]
    return "\n".join(lines)


# STAND-INS WITH KNOWN ANSWERS
class SampledStandIn:
    """A sampled noise bench on a stand-in whose emitters sit behind `resistance` with `capacitance` of emitter
    and hold capacitance. A trnoise current of the resistor's own thermal density gives each hold node kT/C, less
    what the step leaves out."""
    case = ""
    resistance = capacitance = step = 0.0
    timing = short_timing = ""
    total = node = ""  # figure names, node with {} for the channel

    def deck(self, circuit, timing, line):
        raise NotImplementedError

    def thermal_amplitude(self):
        return math.sqrt(4 * BOLTZMANN * KELVIN / self.resistance / (2 * self.step))

    def line(self, parts):
        return sources_line(parts, f"{self.step * 1e9:g}n")

    def test_ktc_on_both_nodes(self):
        amplitude = 1e9 * self.thermal_amplitude()
        line = self.line({"emitter1": amplitude, "emitter2": amplitude})
        found, seconds = self.measure(self.deck(test_track.case(self.case), self.timing, line))
        node = 1e6 * math.sqrt(lorentz_power(self.thermal_amplitude() ** 2, self.resistance, self.capacitance, step=self.step))
        print(f"\n{self.case}, {STANDIN_SAMPLES} samples in {seconds:.1f} s: {found}, expected {node:.2f} uV per node "
              f"(kT/C is {1e6 * math.sqrt(BOLTZMANN * KELVIN / self.capacitance):.2f} uV)", file=sys.stderr)
        self.assertEqual(found["noise_samples"], STANDIN_SAMPLES)
        for figure, want in ((self.node.format(1), node), (self.node.format(2), node), (self.total, node * math.sqrt(2))):
            self.assertLess(abs(found[figure] / want - 1), STANDIN_TOLERANCE, (figure, found[figure], want))

    # One noisy channel at a time: the other node holds still and the difference carries the first exactly.
    def one_channel(self, noisy, quiet):
        line = self.line({f"switch{noisy}": 1e9 * self.thermal_amplitude()})
        found, _ = self.measure(self.deck(test_track.case(self.case), self.short_timing, line))
        self.assertLess(found[self.node.format(quiet)], 0.05, found)
        self.assertGreater(found[self.node.format(noisy)], 10, found)
        self.assertLess(abs(found[self.total] / found[self.node.format(noisy)] - 1), 1e-3, found)

    def test_first_channel_only(self):
        self.one_channel(1, 2)

    def test_second_channel_only(self):
        self.one_channel(2, 1)


# The emitter's 50 kOhm and 4 pF of emitter and hold capacitance settle in 200 ns.
class StandIns(SampledStandIn, bench.BenchCase):
    names = FIGURES
    case = "noise_standin.spice"
    resistance, capacitance, step = 50e3, 4e-12, 20e-9
    timing = f".param period=1.8u track=1.6u samples={STANDIN_SAMPLES} settle=2"
    short_timing = ".param period=1.8u track=1.6u samples=40 settle=2"
    total, node = "dveb_noise_uv", "hold{}_noise_uv"

    def deck(self, circuit, timing, line):
        return noise_deck(circuit, timing, line, models=False)


# FAILED AND GARBLED RUNS
class VoidSampled:
    """Runs of a sampled noise bench on its stand-in that must be void, beside the unchanged run that must not."""
    case = ""
    samples = 20

    def deck(self, circuit, edits=(), sources=None):
        raise NotImplementedError

    def void(self, edits=(), circuit_edits=()):
        circuit = test_track.case(self.case)
        for old, new in circuit_edits:
            assert old in circuit, f"the stand-in has no line {old!r}"
            circuit = circuit.replace(old, new)
        self.assertVoid(self.deck(circuit, edits))

    def test_unchanged_is_valid(self):
        found, _ = self.measure(self.deck(test_track.case(self.case)))
        self.assertEqual(found["noise_samples"], self.samples)

    def test_measure_after_the_run(self):
        self.void(edits=[(TRAN, "tran 1n 10u 0 $&step")])

    def test_missing_sources(self):
        self.assertVoid(self.deck(test_track.case(self.case), sources='.include "/nonexistent/sources.sp"'))


class VoidRuns(VoidSampled, bench.BenchCase):
    names = FIGURES
    case = "noise_standin.spice"

    def deck(self, circuit, edits=(), sources=None):
        line = sources or sources_line({"switch1": 1, "emitter1": 1, "switch2": 1, "emitter2": 1}, "20n")
        return noise_deck(circuit, ".param period=1.8u track=1.6u samples=20 settle=2", line, models=False, edits=edits)

    def test_switch_never_closes(self):
        self.void(circuit_edits=[("S1 E1 VH1 CLK VSS closed", "S1 E1 VH1 VSS CLK closed")])

    def test_wrong_port_count(self):
        self.void(edits=[("xdut vdd 0 iref clk vh1 vh2 magpie_frontend", "xdut vdd 0 iref clk vh1 magpie_frontend")])

    def test_garbled_source(self):
        self.void(edits=[("inswitch1 nswitch1 0 trnoise({switch1_na * 1n} {step} 0 0)", "inswitch1 nswitch1 0 trnoise({switch1_na * 1n}")])


# STATIC BENCH
# Every noise of the stand-in comes from a resistor at 100 C, so each hold node holds kT/C over the whole band, and
# a switch alone gives its node kT Ce / (Ch (Ce + Ch)).
class StaticStandIn(bench.BenchCase):
    names = STATIC_FIGURES

    def test_ktc(self):
        found, _ = self.measure(static_deck(test_track.case("noise_static_standin.spice"), models=False))
        ktc = BOLTZMANN * KELVIN / 5e-12
        switch = BOLTZMANN * KELVIN * 5e-12 / (5e-12 * 10e-12)
        # The band's ends leave out 0.3 % of the switch's power (its pole is near 64 MHz) and less of the rest.
        self.assertLess(abs(found["static_hold1_uv"] / (1e6 * math.sqrt(ktc)) - 1), 0.01, found)
        self.assertLess(abs(found["static_hold2_uv"] / (1e6 * math.sqrt(ktc)) - 1), 0.01, found)
        self.assertLess(abs(found["static_noise_uv"] / (1e6 * math.sqrt(2 * ktc)) - 1), 0.01, found)
        self.assertLess(abs(found["static_switch1_uv"] / (1e6 * math.sqrt(switch)) - 1), 0.01, found)
        self.assertLess(abs(found["static_switch2_uv"] / (1e6 * math.sqrt(switch)) - 1), 0.01, found)

        # 40 kOhm on 10 pF, and the switch's source sized to its part through the same node
        self.assertLess(abs(found["emitter1_tau_ns"] / 400 - 1), 0.01, found)
        step = found["source_step_ns"] * 1e-9
        gain = lorentz_power(1.0, 40e3, 10e-12, BAND, step)
        self.assertLess(abs(found["source_switch1_na"] / (1e9 * math.sqrt(switch / gain)) - 1), 0.01, found)
        self.assertLess(abs(found["source_emitter1_na"] / (1e9 * math.sqrt((ktc - switch) / gain)) - 1), 0.02, found)

    def test_missing_switch(self):
        self.assertVoid(static_deck(test_track.case("noise_static_standin.spice"), models=False,
                                    edits=[("r1 e1 vh1 {ron1}", "rsw1 e1 vh1 {ron1}")]))

    def test_missing_cell(self):
        circuit = test_track.case("noise_static_standin.spice").replace(".subckt magpie_hold_cap", ".subckt other_cap")
        self.assertVoid(static_deck(circuit, models=False))


# SOURCES AGAINST .NOISE
def with_sources(deck, sources, stop, settle):
    """A static deck with the committed trnoise sources on its emitters, run as a transient after its .noise."""
    lines = [f'.include "{sources}"'] + [f"in{part} {node} 0 trnoise({{{part}_na * 1n}} {{step}} 0 0)"
                                         for part, node in (("switch1", "e1"), ("emitter1", "e1"), ("switch2", "e2"), ("emitter2", "e2"))]
    assert "itest2 0 e2 dc 0 ac 0" in deck
    deck = deck.replace("itest2 0 e2 dc 0 ac 0", "itest2 0 e2 dc 0 ac 0\n" + "\n".join(lines), 1)
    return deck.replace(".endc", transient_check(stop, settle), 1)


class SourcesAgainstNoise:
    """The transient RMS of each hold node and of their difference within 10 % of .noise, and the step and track
    of the sampled bench against the emitters' time constants."""
    prefix = ""  # of the static figures
    sources = bench_text = static_bench = None

    def static(self):
        raise NotImplementedError

    def check(self, deck):
        found, seconds = self.measure(deck)
        print(f"\n{self.static_bench.name} with its sources in {seconds:.1f} s:", file=sys.stderr)
        for tran, static in (("tran_noise_uv", f"{self.prefix}static_noise_uv"), ("tran_hold1_uv", f"{self.prefix}static_hold1_uv"),
                             ("tran_hold2_uv", f"{self.prefix}static_hold2_uv")):
            print(f"  {tran} {found[tran]:.2f} uV against {static} {found[static]:.2f} uV", file=sys.stderr)
            self.assertLess(abs(found[tran] / found[static] - 1), 0.10, (tran, found[tran], found[static]))

    def step_and_track(self, timing):
        # The sources' step is the static bench's, a fifth or less of the slower emitter's time constant on the
        # drawn cells, and the sampled bench's track covers eight of it.
        step = float(re.search(r"(?m)^\.param step=(\S+)n$", self.sources.read_text())[1])
        self.assertIn(f".param step={step:g}n", self.static_bench.read_text())
        found, _ = self.measure(self.static())
        self.assertEqual(found["source_step_ns"], step)
        self.assertLessEqual(step, found["emitter2_tau_ns"] / 5)
        track = float(re.search(r"track=(\S+)u", timing)[1]) * 1e3
        self.assertGreaterEqual(track, 8 * max(found["emitter1_tau_ns"], found["emitter2_tau_ns"]))


# The committed sources on the static front end of the drawn cells, run as a transient of 600 us. The slower
# emitter's 402 ns then lets the RMS scatter by sqrt(402 ns / (2 * 600 us)) = 1.8 %.
class StaticCheck(SourcesAgainstNoise, bench.BenchCase):
    names = STATIC_FIGURES + ("tran_noise_uv", "tran_hold1_uv", "tran_hold2_uv")
    sources, static_bench = SOURCES, STATIC_BENCH

    def static(self):
        return static_deck(test_track.schematic())

    def test_sources_give_the_noise(self):
        self.check(with_sources(self.static(), SOURCES, "650u", "50u"))

    def test_step_and_track(self):
        self.names = STATIC_FIGURES
        self.step_and_track(TIMING)


# SOURCE FILE
class Sources(unittest.TestCase):
    log = "source_switch1_na = 1.5\nsource_emitter1_na = 2\nsource_step_ns = 80\nstatic_noise_uv = 37\n"

    def test_read(self):
        amplitudes, step = noise_sources.sources(self.log)
        self.assertEqual(amplitudes, {"switch1": 1.5, "emitter1": 2.0})
        self.assertEqual(step, 80.0)
        text = noise_sources.include(amplitudes, step, "a test")
        self.assertTrue(text.startswith("* Generated by benches/noise_sources.py from a test"))
        self.assertIn(".param step=80n\n.param switch1_na=1.5\n.param emitter1_na=2\n", text)

    def test_refused(self):
        for log in (self.log + "source_switch1_na = 1.6\n", self.log.replace("2\n", "nan\n"), self.log.replace("1.5", "-1.5"),
                    self.log.replace("source_step_ns = 80\n", ""), "source_step_ns = 80\n", self.log + "source_step_ns = 40\n"):
            with self.assertRaises(ValueError, msg=log):
                noise_sources.sources(log)

    def test_missing_log(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "sources.sp"
            self.assertEqual(noise_sources.main([str(Path(folder) / "none.log"), "--origin", "x", "--out", str(out)]), 2)
            self.assertFalse(out.exists())


# AGREEMENT OF TWO RUNS
class Agreement(unittest.TestCase):
    def logs(self, folder, *runs):
        paths = []
        for index, text in enumerate(runs):
            path = Path(folder) / f"run{index}.log"
            path.write_text(text)
            paths.append(str(path))
        return paths

    def run_both(self, first, second, samples=(900, 900)):
        with tempfile.TemporaryDirectory() as folder:
            texts = [f"dveb_noise_uv = {value}\nnoise_samples = {count}\n" for value, count in zip((first, second), samples)]
            return noise_agree.main(self.logs(folder, *texts))

    def test_edge_in_both_orders(self):
        # 10 % of the mean of 40 and 44 is 4.2
        for pair in ((40.0, 44.0), (44.0, 40.0), (40.0, 44.19), (44.19, 40.0)):
            self.assertEqual(self.run_both(*pair), 0, pair)
        for pair in ((40.0, 44.22), (44.22, 40.0)):
            self.assertEqual(self.run_both(*pair), 1, pair)

    def test_too_few_samples(self):
        self.assertEqual(self.run_both(40.0, 40.0, samples=(900, 899)), 2)
        self.assertEqual(self.run_both(40.0, 40.0, samples=(200, 900)), 2)

    def test_missing_and_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            good = "dveb_noise_uv = 40\nnoise_samples = 900\n"
            for bad in ("noise_samples = 900\n", "dveb_noise_uv = nan\nnoise_samples = 900\n",
                        good + "dveb_noise_uv = 41\n", "dveb_noise_uv = -40\nnoise_samples = 900\n"):
                self.assertEqual(noise_agree.main(self.logs(folder, good, bad)), 2, bad)
            self.assertEqual(noise_agree.main([str(Path(folder) / "none.log"), str(Path(folder) / "run0.log")]), 2)


if __name__ == "__main__":
    unittest.main()
