import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CHECK = ROOT / "checks" / "guard_rings.py"
MAKER = ROOT / "tests" / "cases" / "guard_rings" / "make_cases.py"
BUILT = ROOT / "build" / "views" / "gds"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

PASS = 0
MISSING = 1
ERROR = 2


def run_check(path, *options):
    result = subprocess.run([PYTHON, str(CHECK), str(path), *options],
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def group_lines(output):
    return [line for line in output.splitlines() if line.startswith(("pnp group", "mos group"))]


class TestGuardRings(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory(prefix="guard_rings_")
        subprocess.run([PYTHON, str(MAKER), cls.folder.name], check=True, timeout=300)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def check(self, name, *options):
        return run_check(Path(self.folder.name) / name, *options)

    def assertStatus(self, name, status, *options):
        code, output = self.check(name, *options)
        self.assertEqual(code, status, output)
        return output

    def assertMissing(self, name):
        output = self.assertStatus(name, MISSING)
        self.assertIn("guard ring missing", output)
        return output

    def line_at(self, output, corner):
        lines = [line for line in group_lines(output) if f"box {corner}" in line]
        self.assertEqual(len(lines), 1, output)
        return lines[0]

    # PNP ARRAYS

    def test_clean_array_passes(self):
        output = self.assertStatus("clean.gds", PASS)
        lines = group_lines(output)
        self.assertEqual(len(lines), 1, output)
        self.assertIn("9 pnp units", lines[0])
        self.assertIn("p+ ring present", lines[0])

    def test_ring_touching_units_passes(self):
        output = self.assertStatus("touching.gds", PASS)
        self.assertIn("p+ ring present", output)

    def test_five_nm_gap_fails(self):
        self.assertMissing("ring_gap.gds")

    def test_collector_rings_alone_fail(self):
        output = self.assertMissing("no_ring.gds")
        self.assertIn("9 pnp units", output)

    def test_side_without_licon_fails(self):
        output = self.assertMissing("no_licon_left.gds")
        self.assertIn("left side", output)

    def test_licon_five_nm_off_ring_fails(self):
        output = self.assertMissing("licon_off_top.gds")
        self.assertIn("top side", output)

    def test_licons_without_li_fail(self):
        output = self.assertMissing("no_li_bottom.gds")
        self.assertIn("bottom side", output)

    def test_n_ring_around_pnp_fails(self):
        self.assertMissing("n_ring_array.gds")

    def test_first_array_bare(self):
        output = self.assertMissing("first_bare.gds")
        self.assertIn("guard ring missing", self.line_at(output, "(0.000, 0.000)"))
        self.assertIn("p+ ring present", self.line_at(output, "(40.000, 0.000)"))

    def test_second_array_bare(self):
        output = self.assertMissing("second_bare.gds")
        self.assertIn("p+ ring present", self.line_at(output, "(0.000, 0.000)"))
        self.assertIn("guard ring missing", self.line_at(output, "(40.000, 0.000)"))

    def test_units_at_cluster_distance_form_one_group(self):
        lines = group_lines(self.assertStatus("units_2000.gds", PASS))
        self.assertEqual(len(lines), 1, lines)
        self.assertIn("2 pnp units", lines[0])

    def test_units_past_cluster_distance_form_two_groups(self):
        lines = group_lines(self.assertStatus("units_2005.gds", PASS))
        self.assertEqual(len(lines), 2, lines)

    # MOS GROUPS

    def test_nfet_in_p_ring_passes(self):
        output = self.assertStatus("nfet_ring.gds", PASS)
        self.assertIn("1 nfet", output)
        self.assertIn("p+ ring present", output)

    def test_thin_oxide_gate_fails(self):
        output = self.assertStatus("nfet_thin.gds", ERROR)
        self.assertIn("cannot be placed", output)
        self.assertIn("(0.500, 1.000)", output)

    def test_nfet_without_ring_fails(self):
        self.assertMissing("nfet_no_ring.gds")

    def test_pfet_in_n_ring_passes(self):
        output = self.assertStatus("pfet_n_ring.gds", PASS)
        self.assertIn("n+ ring present", output)

    def test_pfet_in_p_ring_fails(self):
        self.assertMissing("pfet_p_ring.gds")

    def test_pfet_group_in_n_ring_passes(self):
        lines = group_lines(self.assertStatus("pfet_group_ring.gds", PASS))
        self.assertEqual(len(lines), 1, lines)
        self.assertIn("3 pfets", lines[0])
        self.assertIn("n+ ring present", lines[0])

    def test_pfet_group_with_one_side_removed_fails(self):
        output = self.assertMissing("pfet_group_open.gds")
        self.assertIn("3 pfets", output)
        self.assertIn("no closed n+ tap ring", output)

    def test_nfets_at_cluster_distance_form_one_group(self):
        lines = group_lines(self.assertStatus("nfets_3000.gds", PASS))
        self.assertEqual(len(lines), 1, lines)
        self.assertIn("2 nfets", lines[0])

    def test_nfets_past_cluster_distance_form_two_groups(self):
        lines = group_lines(self.assertStatus("nfets_3005.gds", PASS))
        self.assertEqual(len(lines), 2, lines)

    # DEVICES THAT CANNOT BE PLACED

    def test_npn_marker_fails(self):
        self.assertIn("NPN marker", self.assertStatus("npn_marker.gds", ERROR))

    def test_marker_without_nwell_fails(self):
        self.assertIn("holds no nwell island", self.assertStatus("empty_marker.gds", ERROR))

    def test_island_without_emitter_fails(self):
        self.assertIn("no p+ emitter", self.assertStatus("no_emitter.gds", ERROR))

    def test_no_devices_fails(self):
        self.assertIn("no PNP units or MOS gates", self.assertStatus("no_devices.gds", ERROR))

    # INPUT FILES

    def test_two_top_cells_need_top_option(self):
        self.assertIn("2 top cells", self.assertStatus("two_tops.gds", ERROR))
        self.assertStatus("two_tops.gds", PASS, "--top", "array")

    def test_unknown_top_cell_fails(self):
        self.assertStatus("clean.gds", ERROR, "--top", "nocell")

    def test_missing_file_fails(self):
        self.assertStatus("absent.gds", ERROR)

    def test_random_bytes_fail(self):
        self.assertStatus("random_bytes.gds", ERROR)

    def test_garbled_body_fails(self):
        self.assertStatus("garbled_body.gds", ERROR)

    def test_truncated_file_fails(self):
        self.assertStatus("truncated.gds", ERROR)

    def test_empty_file_fails(self):
        self.assertStatus("empty.gds", ERROR)


class TestBuiltCells(unittest.TestCase):
    def check_built(self, cell, *verdicts):
        path = BUILT / f"{cell}.gds"
        self.assertTrue(path.is_file(), f"{path} has not been built, run make views first")
        code, output = run_check(path)
        self.assertEqual(code, PASS, output)
        for verdict in verdicts:
            self.assertIn(verdict, output)
        self.assertNotIn("guard ring missing", output)
        return output

    def test_project_array_passes(self):
        self.check_built("magpie_pnp_array", "p+ ring present")

    def test_project_mirror_passes(self):
        output = self.check_built("magpie_bias", "n+ ring present")
        self.assertEqual(len(group_lines(output)), 1, output)

    def test_project_core_passes(self):
        output = self.check_built("magpie_dveb_core", "p+ ring present", "n+ ring present")
        self.assertEqual(len(group_lines(output)), 2, output)


if __name__ == "__main__":
    unittest.main()
