"""Self-tests of doc/mc400.py on a four-sample run of the track bench (tests/cases/mc400), copied from a
signoff sim run at tt, 27 °C, 2.5 V and trimmed to the printed figures. The logs are kept as logs/seed_N.txt,
since the repository ignores *.log, and each test lays them out as signoff does."""
import importlib.util
import os
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASE = ROOT / "tests" / "cases" / "mc400"
CONFIG = ROOT / "signoff" / "magpie.toml"
DVEB_DEGC = [304.95886, 303.81706, 304.51268, 304.17847]  # seeds 1 to 4 of the case

spec = importlib.util.spec_from_file_location("mc400", ROOT / "doc" / "mc400.py")
mc400 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mc400)


class Case:
    """The case laid out as signoff's spec folder in a temporary folder, to be changed by a test."""

    def __init__(self, folder):
        self.folder = Path(folder) / "spec"
        self.folder.mkdir()
        self.values = self.folder / "values.csv"
        shutil.copyfile(CASE / "values.csv", self.values)
        for seed in range(1, len(DVEB_DEGC) + 1):
            self.log(seed).parent.mkdir(parents=True)
            shutil.copyfile(CASE / "logs" / f"seed_{seed}.txt", self.log(seed))

    def log(self, seed):
        return self.folder / "track" / f"tt_temp_27.0_vdd_2.5_sample_{seed}" / "run.log"

    def figure(self, seed, name, text):
        """Print NAME = TEXT in the sample's log in place of its value; None leaves the line out."""
        log = self.log(seed)
        old = log.read_text()
        line = re.compile(rf"(?m)^{name} = \S+\n")
        assert line.search(old), name
        log.write_text(line.sub("" if text is None else f"{name} = {text}\n", old))

    def value(self, row, text):
        """The value of ROW in values.csv."""
        lines = self.values.read_text().splitlines()
        for index, line in enumerate(lines):
            if line.startswith(f"{row},"):
                head, where, _, tail = re.fullmatch(r'([^,]+),("[^"]*"|[^,]*),([^,]*),(.*)', line).groups()
                lines[index] = f"{head},{where},{text},{tail}"
        self.values.write_text("\n".join(lines) + "\n")

    def figures(self, samples=4):
        return mc400.figures(self.values, CONFIG, ROOT, samples)


def judged(found, name):
    one, = [one for one in found["judged"] if one.row.name == name]
    return one


# FIGURES
class Figures(unittest.TestCase):

    def test_case(self):
        with tempfile.TemporaryDirectory() as folder:
            found = Case(folder).figures()
        self.assertEqual(found["count"], 4)
        self.assertEqual(found["point"], "tt temp=27.0 vdd=2.5")
        self.assertAlmostEqual(found["mean"], statistics.fmean(DVEB_DEGC), places=9)
        self.assertAlmostEqual(found["sigma"], statistics.stdev(DVEB_DEGC), places=9)
        self.assertEqual(found["dveb"], DVEB_DEGC)
        self.assertEqual(found["every"], 4)
        self.assertIsNone(found["first"])

    def test_rows_and_limits_from_both_files(self):
        limits = {}
        for path in (ROOT / "signoff" / "magpie.limits.toml", CONFIG):
            limits |= {entry["name"]: entry for entry in tomllib.loads(path.read_text())["spec"]}
        with tempfile.TemporaryDirectory() as folder:
            found = Case(folder).figures()
        rows = {one.row.name: one.row for one in found["judged"]}
        # droop is in the locked limits file, fe_turnoff_margin in the project's own
        for name in ("ron", "sample_error", "supply_current", "gate_stress", "droop", "fe_turnoff_margin", "fe_sample_error_typical"):
            with self.subTest(name=name):
                self.assertIn(name, found["plain"])
                self.assertEqual(rows[name].greatest, limits[name].get("max"))
                self.assertEqual(rows[name].least, limits[name].get("min"))
        self.assertEqual(rows["mismatch"].statistic, "sigma")
        self.assertEqual(rows["yield"].statistic, "mean")
        # rows without a limit are measured but stand in no yield
        for name in ("fe_ron1", "fe_ron2", "fe_dc_dveb", "fe_dveb"):
            self.assertIn(name, rows)
            self.assertNotIn(name, found["plain"])
        # rows of other benches and rows not at this point are left out
        for name in ("linearity", "tg_ron", "core_mismatch", "noise"):
            self.assertNotIn(name, rows)

    def test_sample_past_a_ceiling(self):
        with tempfile.TemporaryDirectory() as folder:
            case = Case(folder)
            case.figure(3, "dveb_error_mv", "1.6000000e-01")
            case.figure(3, "pass", "0.0000000e+00")
            case.value("yield", "0.75")
            found = case.figures()
        for name in ("sample_error", "fe_sample_error_typical"):
            with self.subTest(name=name):
                one = judged(found, name)
                self.assertEqual((one.met, one.worst, one.worst_seed), (3, 0.16, 3))
        self.assertEqual(judged(found, "ron").met, 4)
        self.assertEqual(found["every"], 3)
        one = judged(found, "yield")
        self.assertEqual(one.value, 0.75)
        self.assertFalse(one.row.meets(one.value))
        self.assertIn("3/4  0.7500", mc400.table(found))
        self.assertIn("NOT MET", mc400.table(found))

    def test_sample_past_a_floor(self):
        with tempfile.TemporaryDirectory() as folder:
            case = Case(folder)
            case.figure(2, "turnoff_margin_ns", "4.0000000e-01")
            found = case.figures()
        one = judged(found, "fe_turnoff_margin")
        self.assertEqual((one.met, one.worst, one.worst_seed), (3, 0.4, 2))
        self.assertEqual(found["every"], 3)

    def test_unequal_worst_in_both_orders(self):
        for first, last, seed in (("4.8e+02", "4.7e+02", 1), ("4.7e+02", "4.8e+02", 4)):
            with self.subTest(first=first, last=last), tempfile.TemporaryDirectory() as folder:
                case = Case(folder)
                case.figure(1, "ron_ohm", first)
                case.figure(4, "ron_ohm", last)
                one = judged(case.figures(), "ron")
                self.assertEqual((one.worst, one.worst_seed), (480.0, seed))

    def test_unequal_floor_worst_in_both_orders(self):
        for first, last, seed in (("0.6", "0.7", 1), ("0.7", "0.6", 4)):
            with self.subTest(first=first, last=last), tempfile.TemporaryDirectory() as folder:
                case = Case(folder)
                case.figure(1, "turnoff_margin_ns", first)
                case.figure(4, "turnoff_margin_ns", last)
                one = judged(case.figures(), "fe_turnoff_margin")
                self.assertEqual((one.worst, one.worst_seed), (0.6, seed))

    def test_equal_worst_takes_the_first_seed(self):
        with tempfile.TemporaryDirectory() as folder:
            case = Case(folder)
            case.figure(2, "ron_ohm", "4.8e+02")
            case.figure(3, "ron_ohm", "4.8e+02")
            self.assertEqual(judged(case.figures(), "ron").worst_seed, 2)

    def test_window(self):
        row = mc400.Row("slope", "slope_mv_per_degc", 0.3441, 0.3727)
        self.assertLess(row.margin(0.3700), row.margin(0.3600))
        self.assertLess(row.margin(0.3460), row.margin(0.3600))
        self.assertFalse(row.meets(0.3440))
        self.assertEqual(row.limit(), "at least 0.3441, at most 0.3727")

    def test_first_forty(self):
        self.assertEqual(mc400.FIRST_SEEDS, 40)
        self.assertEqual(mc400.folder_of("tt temp=27.0 vdd=2.5", 40), "tt_temp_27.0_vdd_2.5_sample_40")


# FAILURES
class Failures(unittest.TestCase):
    """Each fails with exit status 2, one line of reason and no picture."""

    def run_script(self, values, samples=4):
        with tempfile.TemporaryDirectory() as out:
            picture = Path(out) / "mc400.png"
            done = subprocess.run([sys.executable, ROOT / "doc" / "mc400.py", values, picture, "--samples", str(samples),
                                   "--run", "test"], cwd=ROOT, capture_output=True, text=True,
                                  env={**os.environ, "PYTHONDONTWRITEBYTECODE": "1"})
            self.assertFalse(picture.exists())
        self.assertEqual(done.returncode, 2, done.stderr)
        self.assertEqual(done.stdout, "")
        lines = done.stderr.splitlines()
        self.assertEqual(len(lines), 1, done.stderr)
        self.assertTrue(lines[0].startswith("mc400: error: "), lines[0])
        return lines[0]

    def failing(self, change, samples=4):
        with tempfile.TemporaryDirectory() as folder:
            case = Case(folder)
            change(case)
            return self.run_script(case.values, samples)

    def test_missing_file(self):
        self.assertIn("No such file", self.run_script(CASE / "none.csv"))

    def test_missing_log(self):
        self.assertIn("fewer samples than asked for: no run of seed 3",
                      self.failing(lambda case: case.log(3).unlink()))

    def test_missing_column(self):
        def drop(case):
            text = case.values.read_text().replace("row,where,value,unit,netlist", "row,where,figure,unit,netlist")
            case.values.write_text(text)
        self.assertIn("no column value", self.failing(drop))

    def test_missing_figure(self):
        self.assertIn("prints no dveb_degc", self.failing(lambda case: case.figure(2, "dveb_degc", None)))

    def test_missing_figure_of_a_row(self):
        self.assertIn("prints no idd_ua", self.failing(lambda case: case.figure(4, "idd_ua", None)))

    def test_garbled_number(self):
        self.assertIn("not a number", self.failing(lambda case: case.figure(2, "dveb_degc", "3.04x9e+02")))

    def test_not_finite(self):
        self.assertIn("not a finite number", self.failing(lambda case: case.figure(1, "ron_ohm", "nan")))

    def test_garbled_value_in_values(self):
        self.assertIn("row mismatch", self.failing(lambda case: case.value("mismatch", "0.48x")))

    def test_fewer_samples_than_asked(self):
        self.assertIn("fewer samples than asked for", self.failing(lambda case: None, samples=5))

    def test_more_samples_than_asked(self):
        self.assertIn("4 samples, 3 asked for", self.failing(lambda case: None, samples=3))

    def test_sigma_disagrees_with_the_samples(self):
        self.assertIn("row mismatch reads", self.failing(lambda case: case.figure(1, "dveb_degc", "3.0550000e+02")))

    def test_printed_twice_differently(self):
        def twice(case):
            with open(case.log(2), "a") as log:
                log.write("ron_ohm = 4.0e+02\n")
        self.assertIn("ron_ohm 2 times", self.failing(twice))


if __name__ == "__main__":
    unittest.main()
