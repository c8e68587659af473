import sys
import unittest

from tests.benches import bench, test_track
from tests.benches.bench import CASES, ROOT

BENCH = ROOT / "benches" / "tg_pair.sp"
VIEWS = ROOT / "build" / "views" / "cells"
NETLIST = VIEWS / "magpie_tg_sampler.spice"
PNP_ARRAY = VIEWS / "magpie_pnp_array.spice"
FIGURES = ("tg_dc_dveb_mv", "tg_dveb_mv", "tg_sample_error_mv")
STEP = "tran 1n 12.4u 0 10n"
HELD = "meas tran held_error find sampled_error at=12.3u"

ERROR_LIMIT = test_track.ERROR_LIMIT  # mV, sampled against DC

# The ideal emitters of tg_pnp_standin.spice give exactly 110 mV. Their hold nodes settle through 26 kOhm onto
# 0.44 pF for 2 us, which leaves nothing that the bench's seven digits show.
STANDIN_DC = 110.0  # mV
STANDIN_TOLERANCE = 1e-4  # mV


def deck(circuit, vdd=2.5, corner="tt", temp=27, step=None, models=True, params="", edits=()):
    """The pair bench of the sampler on the circuit text, as test_track.deck builds it."""
    edits = list(edits)
    if step:
        edits.append((STEP, f"tran 1n 12.4u 0 {step}"))
    return test_track.deck(circuit, vdd, corner, temp, models=models, params=params, bench=BENCH, edits=edits)


def standin(params="", edits=(), bench_edits=(), pair="tg_pnp_standin.spice"):
    """The bench on the sampler of ideal parts and a PNP pair, the ideal one unless pair names a kit netlist.
    edits are (old, new) lines of the stand-ins."""
    ideal = pair == "tg_pnp_standin.spice"
    text = test_track.case("tg_standin.spice") + (test_track.case(pair) if ideal else f'\n.include "{CASES / pair}"\n')
    for old, new in edits:
        assert old in text, f"the stand-ins have no line {old!r}"
        text = text.replace(old, new)
    return deck(text, models=not ideal, params=params, edits=bench_edits)


def schematic():
    """The drawn sampler and PNP pair as make views wrote them."""
    for path in (NETLIST, PNP_ARRAY):
        assert path.is_file(), f"run make views first: no {path.name} in {path.parent}"
    return f'.include "{NETLIST}"\n.include "{PNP_ARRAY}"'


class BenchCase(bench.BenchCase):
    names = FIGURES

    def assertHeld(self, found, error, dc=STANDIN_DC, dc_tolerance=STANDIN_TOLERANCE):
        self.assertLess(abs(found["tg_dc_dveb_mv"] - dc), dc_tolerance, found)
        self.assertLess(abs(found["tg_sample_error_mv"] - error), STANDIN_TOLERANCE, found)
        self.assertLess(abs(found["tg_dveb_mv"] - found["tg_dc_dveb_mv"] - error), STANDIN_TOLERANCE, found)


# STAND-INS WITH KNOWN ANSWERS
# The stand-in adds offset_above to inputs above 0.645 V, which is E1, and offset_below to the rest, which is E2.
class StandIns(BenchCase):

    def test_no_offset(self):
        found, _ = self.measure(standin())
        self.assertHeld(found, 0.0)

    def test_first_channel_high(self):
        found, _ = self.measure(standin(".param offset_above=0.2m"))
        self.assertHeld(found, 0.2)
        self.assertClose(found["tg_dveb_mv"], 110.2, relative=1e-6)

    def test_second_channel_high(self):
        found, _ = self.measure(standin(".param offset_below=0.2m"))
        self.assertHeld(found, -0.2)
        self.assertClose(found["tg_dveb_mv"], 109.8, relative=1e-6)

    def test_equal_offsets_cancel(self):
        found, _ = self.measure(standin(".param offset_above=0.5m offset_below=0.5m"))
        self.assertHeld(found, 0.0)

    def test_kit_pair(self):
        # n VT ln 64 at 27 C with the kit's ideality of about 1.015 between 0.125 and 8 uA, as in test_pair_track
        found, _ = self.measure(standin(".param offset_above=0.2m", pair="pnp_array_schematic.spice"))
        self.assertHeld(found, 0.2, dc=109.19, dc_tolerance=0.05)


# FAILED AND GARBLED RUNS
class VoidRuns(BenchCase):

    def test_measure_after_the_run(self):
        self.assertVoid(standin(bench_edits=[(HELD, HELD.replace("12.3u", "13u"))]))

    def test_sampler_never_closes(self):
        self.assertVoid(standin(edits=[("Sgate O S CLK VSS closed", "Sgate O S VSS CLK closed")]))

    def test_dead_emitter(self):
        self.assertVoid(standin(edits=[("Vq1 Q1 VSS 0.6744", "Vq1 Q1 VSS 0.1")]))

    def test_wrong_port_count(self):
        self.assertVoid(standin(edits=[(".subckt magpie_tg_sampler VDD VSS CLK VIN VH", ".subckt magpie_tg_sampler VDD VSS CLK VIN")]))

    def test_missing_sampler(self):
        self.assertVoid(deck(test_track.case("tg_pnp_standin.spice"), models=False))

    def test_missing_pair(self):
        self.assertVoid(deck(test_track.case("tg_standin.spice"), models=False))


# CONVERGENCE
# A step four times finer, or a reading 100 ns later, must move the sampled error by less than a tenth of the
# front end's limit.
class Convergence(BenchCase):

    def test_schematic(self):
        circuit = schematic()
        coarse, seconds = self.measure(deck(circuit))
        fine, fine_seconds = self.measure(deck(circuit, step="2.5n"))
        late, _ = self.measure(deck(circuit, edits=[(HELD, HELD.replace("12.3u", "12.4u"))]))
        print(f"\nschematic of the pair at tt, 27 C, 2.5 V, {seconds:.1f} s at 10 ns and {fine_seconds:.1f} s at 2.5 ns:",
              file=sys.stderr)
        for figure in FIGURES:
            print(f"  {figure} {coarse[figure]:.7g} at 10 ns, {fine[figure]:.7g} at 2.5 ns, {late[figure]:.7g} read at 12.4 us",
                  file=sys.stderr)
        self.assertEqual(coarse["tg_dc_dveb_mv"], fine["tg_dc_dveb_mv"])
        self.assertLess(abs(fine["tg_sample_error_mv"] - coarse["tg_sample_error_mv"]), ERROR_LIMIT / 10)
        self.assertLess(abs(late["tg_sample_error_mv"] - coarse["tg_sample_error_mv"]), ERROR_LIMIT / 10)


class Parser(unittest.TestCase):

    def test_nan_figure(self):
        with self.assertRaises(ValueError):
            bench.figures("tg_sample_error_mv = nan\n", FIGURES)

    def test_dc_and_held_apart(self):
        found = bench.figures("tg_dc_dveb_mv = 109.2\ntg_dveb_mv = 111.7\n", FIGURES)
        self.assertEqual(found, {"tg_dc_dveb_mv": 109.2, "tg_dveb_mv": 111.7})


if __name__ == "__main__":
    unittest.main()
