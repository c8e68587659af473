import subprocess
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "tests" / "faults" / "schematic_fault.sh"


def run(patch, row="fe_sample_error_typical"):
    return subprocess.run([str(SCRIPT), patch, row, "tt", "27", "2.5"], cwd=ROOT, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=600)


class BrokenInputs(unittest.TestCase):

    def test_missing_patch_fails(self):
        done = run("tests/faults/no_such.patch")
        self.assertNotEqual(done.returncode, 0, done.stdout)

    def test_garbled_patch_fails(self):
        done = run("tests/cases/faults/garbled.patch")
        self.assertNotEqual(done.returncode, 0, done.stdout)
        self.assertNotIn("missed", done.stdout)


if __name__ == "__main__":
    unittest.main()
