"""Sampled error of the switch pair's schematic with the boot switch changed one thing at a time."""
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VIEWS = ROOT / "build" / "views" / "cells"
BENCH = ROOT / "benches" / "pair_track.sp"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
POINTS = [("tt", 27, 2.5), ("ss", 100, 2.5), ("ff", 100, 3.6), ("ff", 0, 3.6)]


def cell(name):
    return (VIEWS / f"{name}.spice").read_text()


def swap(text, old, new):
    if old not in text:
        sys.exit(f"the netlist no longer holds {old!r}")
    return text.replace(old, new)


def hold_units(text, units):
    kept = [line for line in text.splitlines() if not re.match(r"XC(\d+) ", line) or int(line.split()[0][2:]) <= units]
    return "\n".join(kept) + "\n"


# VARIANTS
# Each takes the four cells' text and returns them changed.
def designed(boot, hold, emitter, pair):
    return boot, hold, emitter, pair


def bottom_plate_leaves_with_gate(boot, hold, emitter, pair):
    return swap(boot, "XME CB PE E VSS", "XME CB G E VSS"), hold, emitter, pair


def gate_falls_with_x(boot, hold, emitter, pair):
    boot = swap(boot, "XGGPB PG C1 GG_M VDD", "XGGPB PG C0 GG_M VDD")
    return swap(boot, "XGGNB PG C1 VSS VSS", "XGGNB PG C0 VSS VSS"), hold, emitter, pair


def charging_pfet_on_gate(boot, hold, emitter, pair):
    return swap(boot, "XMC CT Y VDD CT", "XMC CT G VDD CT"), hold, emitter, pair


def hold_of_twelve_plates(boot, hold, emitter, pair):
    return boot, hold_units(hold, 12), emitter, pair


def no_emitter_capacitors(boot, hold, emitter, pair):
    pair = swap(pair, "Xemitter1 E1 VSS magpie_emitter_cap\n", "")
    return boot, hold, emitter, swap(pair, "Xemitter2 E2 VSS magpie_emitter_cap\n", "")


VARIANTS = [designed, bottom_plate_leaves_with_gate, gate_falls_with_x, charging_pfet_on_gate,
            hold_of_twelve_plates, no_emitter_capacitors]


def run(job):
    variant, (corner, temp, vdd) = job
    cells = variant(*(cell(name) for name in ("magpie_boot_switch", "magpie_hold_cap", "magpie_emitter_cap",
                                              "magpie_switch_pair")))
    title, rest = BENCH.read_text().split("\n", 1)
    deck = "\n".join([title, f".lib {LIBRARY} {corner}", ".option reltol=1e-5", f".temp {temp}", *cells,
                      rest.replace(".param vdd=3.3", f".param vdd={vdd}")])
    with tempfile.TemporaryDirectory(prefix="boot_order_") as folder:
        (Path(folder) / "deck.sp").write_text(deck)
        log = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True).stdout
    found = re.search(r"^dveb_error_signed_mv = (\S+)", log, re.M)
    if not found or re.search(r"(?im)^\s*error", log):
        sys.exit(f"{variant.__name__} at {corner}, {temp} C, {vdd} V: no figure\n{log[-2000:]}")
    return variant.__name__, (corner, temp, vdd), float(found[1])


def main():
    jobs = [(variant, point) for variant in VARIANTS for point in POINTS]
    with ThreadPoolExecutor(int(os.environ.get("JOBS", "3"))) as pool:
        results = list(pool.map(run, jobs))
    print("variant".ljust(32) + "".join(f"{c} {t} C {v} V".rjust(16) for c, t, v in POINTS))
    for variant in VARIANTS:
        row = [error for name, _, error in results if name == variant.__name__]
        print(variant.__name__.ljust(32) + "".join(f"{error:+.4f} mV".rjust(16) for error in row))


if __name__ == "__main__":
    main()
