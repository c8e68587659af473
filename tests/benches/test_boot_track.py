import unittest

from tests.benches import bench
from tests.benches.bench import CASES, KIT_LIBRARY, ROOT

BENCH = ROOT / "benches" / "boot_track.sp"
FIGURES = ("ron1_ohm", "ron2_ohm", "ron_ohm", "gate_stress_v")


def standin(name, vdd=3.3, corner="tt"):
    """The bench on a stand-in switch, with the kit's models for the PNPs and the supply that signoff would set."""
    title, rest = BENCH.read_text().split("\n", 1)
    return "\n".join([title, f".lib {KIT_LIBRARY} {corner}", ".option reltol=1e-5", f'.include "{CASES / name}"',
                      rest.replace(".param vdd=3.3", f".param vdd={vdd}")])


class BenchCase(bench.BenchCase):
    names = FIGURES


# STAND-INS WITH KNOWN ANSWERS
# The stand-ins' resistance and gate follow the input, so each figure's source shows. The emitter that set
# a figure is found back from the resistance, 300 + 1000 (E - 0.6) ohm or 500 - 1000 (E - 0.6) ohm.
class StandIns(BenchCase):

    def test_first_switch_worst(self):
        found, _ = self.measure(standin("boot_standin_rising.spice"))
        self.assertGreater(found["ron1_ohm"], found["ron2_ohm"] + 50)
        self.assertEqual(found["ron_ohm"], found["ron1_ohm"])
        emitter = 0.6 + (found["ron1_ohm"] - 300) / 1000
        self.assertClose(found["gate_stress_v"], 4.2 + 5 * (emitter - 0.6))

    def test_second_switch_worst(self):
        found, _ = self.measure(standin("boot_standin_falling.spice"))
        self.assertGreater(found["ron2_ohm"], found["ron1_ohm"] + 50)
        self.assertEqual(found["ron_ohm"], found["ron2_ohm"])
        emitter = 0.6 - (found["ron2_ohm"] - 500) / 1000
        self.assertClose(found["gate_stress_v"], 4.2 - 5 * (emitter - 0.6))

    def test_resistance_hand_value(self):
        # Q1's emitter at tt, 27 C and 8 uA is 0.7343 V, so 300 + 134.3 ohm
        found, _ = self.measure(standin("boot_standin_rising.spice"))
        self.assertClose(found["ron1_ohm"], 434.3, relative=2e-3)

    def test_stress_just_past_the_rating(self):
        found, _ = self.measure(standin("boot_standin_stress_past.spice"))
        self.assertClose(found["gate_stress_v"], 5.01)
        self.assertGreater(found["gate_stress_v"], 5.0)

    def test_supply_is_the_floor(self):
        found, _ = self.measure(standin("boot_standin_rising.spice", vdd=3.6))
        self.assertGreaterEqual(found["gate_stress_v"], 3.6)


# FAILED AND GARBLED RUNS
class VoidRuns(BenchCase):

    def test_missing_probed_net(self):
        self.assertVoid(standin("boot_standin_no_pe.spice"))

    def test_missing_subcircuit(self):
        title, rest = BENCH.read_text().split("\n", 1)
        self.assertVoid("\n".join([title, f".lib {KIT_LIBRARY} tt", rest]))


if __name__ == "__main__":
    unittest.main()
