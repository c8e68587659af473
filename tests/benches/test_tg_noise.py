import math
import re
import sys
import tomllib
import unittest

from tests.benches import bench, test_noise, test_tg_pair, test_track
from tests.benches.bench import ROOT
from tests.benches.test_noise import BOLTZMANN, KELVIN, lorentz_power, sources_line

BENCH = ROOT / "benches" / "tg_noise.sp"
STATIC_BENCH = ROOT / "benches" / "tg_noise_static.sp"
SOURCES = ROOT / "benches" / "tg_noise_sources.sp"
SIZED = ROOT / "designs" / "tg_sampler.sized.toml"
FIGURES = ("tg_noise_uv", "tg_hold1_noise_uv", "tg_hold2_noise_uv", "noise_samples")
STATIC_FIGURES = ("tg_static_noise_uv", "tg_static_hold1_uv", "tg_static_hold2_uv", "tg_static_switch1_uv", "tg_static_switch2_uv",
                  "source_switch1_na", "source_emitter1_na", "source_switch2_na", "source_emitter2_na", "source_step_ns",
                  "emitter1_tau_ns", "emitter2_tau_ns")
TIMING = ".param period=0.4u track=0.3u samples=800 settle=2"
INCLUDE = ".include tg_noise_sources.sp"
BAND = (1e4, 1e11)  # Hz, the static bench's


def noise_deck(circuit, timing=TIMING, sources=None, models=True, edits=()):
    edits = [(TIMING, timing), (INCLUDE, sources or f'.include "{SOURCES}"'), *edits]
    return test_track.deck(circuit, vdd=2.5, corner="tt", temp=100, models=models, bench=BENCH, edits=edits)


def static_deck(circuit, models=True, edits=()):
    return test_track.deck(circuit, vdd=2.5, corner="tt", temp=100, models=models, bench=STATIC_BENCH, edits=list(edits))


# STAND-INS WITH KNOWN ANSWERS
# 25 kOhm on 4 pF of emitter and hold capacitance settle in 100 ns, and the track of 1.2 us covers twelve of them.
class StandIns(test_noise.SampledStandIn, bench.BenchCase):
    names = FIGURES
    case = "tg_noise_standin.spice"
    resistance, capacitance, step = 25e3, 4e-12, 10e-9
    timing = f".param period=1.5u track=1.2u samples={test_noise.STANDIN_SAMPLES} settle=2"
    short_timing = ".param period=1.5u track=1.2u samples=40 settle=2"
    total, node = "tg_noise_uv", "tg_hold{}_noise_uv"

    def deck(self, circuit, timing, line):
        return noise_deck(circuit, timing, line, models=False)


# FAILED AND GARBLED RUNS
class VoidRuns(test_noise.VoidSampled, bench.BenchCase):
    names = FIGURES
    case = "tg_noise_standin.spice"

    def deck(self, circuit, edits=(), sources=None):
        line = sources or sources_line({"switch1": 1, "emitter1": 1, "switch2": 1, "emitter2": 1}, "10n")
        return noise_deck(circuit, ".param period=1.5u track=1.2u samples=20 settle=2", line, models=False, edits=edits)

    def test_sampler_never_closes(self):
        self.void(circuit_edits=[("S1 VIN VH CLK VSS closed", "S1 VIN VH VSS CLK closed")])

    def test_wrong_port_count(self):
        self.void(edits=[("xtg2 vdd vss clk e2 vh2 magpie_tg_sampler", "xtg2 vdd vss clk e2 magpie_tg_sampler")])

    def test_garbled_source(self):
        self.void(edits=[("inemitter2 nemitter2 0 trnoise({emitter2_na * 1n} {step} 0 0)", "inemitter2 nemitter2 0 trnoise({emitter2_na * 1n}")])


# STATIC BENCH
# Every noise of the stand-in comes from a resistor at 100 C, so each hold node of 5 pF holds kT/C, and a gate
# alone gives its node kT Ce / (Ch (Ce + Ch)) with 2 pF on the emitter.
class StaticStandIn(bench.BenchCase):
    names = STATIC_FIGURES

    def test_ktc(self):
        found, _ = self.measure(static_deck(test_track.case("tg_noise_standin.spice"), models=False))
        ktc = BOLTZMANN * KELVIN / 5e-12
        switch = BOLTZMANN * KELVIN * 2e-12 / (5e-12 * 7e-12)
        for node in ("1", "2"):
            self.assertLess(abs(found[f"tg_static_hold{node}_uv"] / (1e6 * math.sqrt(ktc)) - 1), 0.01, found)
            self.assertLess(abs(found[f"tg_static_switch{node}_uv"] / (1e6 * math.sqrt(switch)) - 1), 0.01, found)
        self.assertLess(abs(found["tg_static_noise_uv"] / (1e6 * math.sqrt(2 * ktc)) - 1), 0.01, found)
        # 25 kOhm on 7 pF, which the gate's own pole lengthens by about 1.4 %
        self.assertLess(abs(found["emitter1_tau_ns"] / 175 - 1), 0.02, found)
        gain = lorentz_power(1.0, 25e3, 7e-12, BAND, found["source_step_ns"] * 1e-9)
        self.assertLess(abs(found["source_switch2_na"] / (1e9 * math.sqrt(switch / gain)) - 1), 0.01, found)
        self.assertLess(abs(found["source_emitter2_na"] / (1e9 * math.sqrt((ktc - switch) / gain)) - 1), 0.02, found)

    def test_missing_gate(self):
        self.assertVoid(static_deck(test_track.case("tg_noise_standin.spice"), models=False,
                                    edits=[("r2 e2 vh2 {ron2}", "rgate2 e2 vh2 {ron2}")]))

    def test_missing_cell(self):
        circuit = test_track.case("tg_noise_standin.spice").replace(".subckt magpie_pnp_array", ".subckt other_array")
        self.assertVoid(static_deck(circuit, models=False))


# SOURCES AGAINST .NOISE
# The committed sources on the static pair of the drawn PNP array, run as a transient of 40 us. The slower
# emitter's 22 ns then lets the RMS scatter by sqrt(22 ns / (2 * 40 us)) = 1.7 %.
class StaticCheck(test_noise.SourcesAgainstNoise, bench.BenchCase):
    names = STATIC_FIGURES + ("tran_noise_uv", "tran_hold1_uv", "tran_hold2_uv")
    prefix = "tg_"
    sources, static_bench = SOURCES, STATIC_BENCH

    def static(self):
        assert test_tg_pair.PNP_ARRAY.is_file(), f"run make views first: no {test_tg_pair.PNP_ARRAY}"
        return static_deck(f'.include "{test_tg_pair.PNP_ARRAY}"')

    def test_sources_give_the_noise(self):
        self.check(test_noise.with_sources(self.static(), SOURCES, "41u", "1u"))

    def test_step_and_track(self):
        self.names = STATIC_FIGURES
        self.step_and_track(TIMING)


# The static bench's hold capacitors are those of the sized sampler.
class HoldCapacitors(unittest.TestCase):
    def test_as_sized(self):
        hold = tomllib.loads(SIZED.read_text())["hold_cap"]
        width, length = hold["unit_width_nm"] / 1000, hold["unit_length_nm"] / 1000
        units = hold["columns"] * hold["rows"]
        text = STATIC_BENCH.read_text()
        for node in ("vh1", "vh2"):
            plates = re.findall(rf"(?m)^xhold\d+ {node} vss sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)$", text)
            self.assertEqual(len(plates), units, node)
            self.assertEqual({(float(w), float(l)) for w, l in plates}, {(width, length)}, node)


if __name__ == "__main__":
    unittest.main()
