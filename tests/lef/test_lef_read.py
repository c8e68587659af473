import importlib.util
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "lef"
spec = importlib.util.spec_from_file_location("lef_read", ROOT / "checks" / "lef_read.py")
lef_read = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lef_read)


class Read(unittest.TestCase):
    def test_committed_abstracts(self):
        files = sorted((ROOT / "lef").glob("*.lef"))
        self.assertGreaterEqual(len(files), 9)
        names = lef_read.read(files)
        self.assertIn("magpie_frontend", names)
        self.assertIn("magpie_tg_sampler", names)

    def test_macro_line_with_semicolon(self):
        with self.assertRaisesRegex(lef_read.ReadError, "LEFPARS"):
            lef_read.read([CASES / "macro_semicolon.lef"])

    def test_end_of_another_macro(self):
        with self.assertRaisesRegex(lef_read.ReadError, "LEFPARS"):
            lef_read.read([CASES / "end_mismatch.lef"])

    def test_one_bad_among_good(self):
        with self.assertRaises(lef_read.ReadError):
            lef_read.read([ROOT / "lef" / "magpie_bias.lef", CASES / "macro_semicolon.lef"])

    def test_missing_inputs(self):
        with tempfile.TemporaryDirectory() as folder:
            empty = Path(folder) / "empty.lef"
            empty.write_text("VERSION 5.8 ;\nEND LIBRARY\n")
            with self.assertRaisesRegex(lef_read.ReadError, "declares no macro"):
                lef_read.read([empty])
            with self.assertRaisesRegex(lef_read.ReadError, "does not exist"):
                lef_read.read([Path(folder) / "none.lef"])
            with self.assertRaisesRegex(lef_read.ReadError, "no technology LEF"):
                lef_read.read([ROOT / "lef" / "magpie_bias.lef"], technology=Path(folder) / "none.tlef")
        self.assertEqual(lef_read.main([str(CASES / "macro_semicolon.lef")]), 2)


if __name__ == "__main__":
    unittest.main()
