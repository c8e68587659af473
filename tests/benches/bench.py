import math
import os
import re
import subprocess
import tempfile
import time
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "benches"
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|^warning from checkvalid|timestep too small")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"
TIMEOUT = 600  # s


# RUNNING NGSPICE
def simulate(deck):
    """Run one deck in a folder of its own and return its merged log, exit code and run time in seconds."""
    with tempfile.TemporaryDirectory(prefix="bench_") as folder:
        (Path(folder) / ".spiceinit").write_text(SPICEINIT)
        (Path(folder) / "deck.sp").write_text(deck)
        environment = dict(os.environ, SPICE_USERINIT_DIR=folder, OMP_NUM_THREADS="1")
        start = time.monotonic()
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT)
        return done.stdout, done.returncode, time.monotonic() - start


def figures(log, names):
    """The figure lines of a log as numbers. A figure printed twice or not as a finite number raises ValueError."""
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if not match or match[1].lower() not in names:
            continue
        name, text = match[1].lower(), match[2]
        if name in found or not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
            raise ValueError(f"unparsed figure line {line!r}")
        found[name] = float(text)
    return found


class BenchCase(unittest.TestCase):
    names = ()  # the figures that the bench prints

    def measure(self, deck):
        log, code, seconds = simulate(deck)
        errors = [match[0].strip() for match in ERROR.finditer(log)]
        self.assertEqual(code, 0, log)
        self.assertEqual(errors, [], log)
        found = figures(log, self.names)
        self.assertEqual(sorted(found), sorted(self.names), log)
        return found, seconds

    def assertVoid(self, deck):
        log, _, _ = simulate(deck)
        for line in log.splitlines():
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if match and match[1].lower() in self.names:
                self.assertFalse(re.fullmatch(NUMBER, match[2]) and math.isfinite(float(match[2])), f"valid figure in a void run: {line}")
        self.assertRegex(log, ERROR, "a void run must report an error")

    def assertClose(self, got, want, relative=1e-3):
        self.assertLessEqual(abs(got - want), relative * abs(want), f"{got} is not {want}")
