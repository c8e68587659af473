import random
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "pnp": (82, 44),
    "npn": (82, 20),
}

UNIT = 6700  # PNP unit pitch, nm
LICON = 170
IMPLANT = 125  # implant enclosure of tap and diff
SEED = 20240


class Sheet:
    def __init__(self, name="guard_test"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def add(self, layer, shape):
        self.top.shapes(self.layers[layer]).insert(shape)

    def licon(self, x, y, cover_li=True):
        half = LICON // 2
        self.add("licon", db.Box(x - half, y - half, x + half, y + half))
        if cover_li:
            self.add("li", db.Box(x - half - 80, y - half - 80, x + half + 80, y + half + 80))

    def write(self, path):
        self.layout.write(str(path))


def frame(outer, inner):
    return db.Region(outer) - db.Region(inner)


# PNP UNIT

def pnp_unit(sheet, x, y, emitter=True):
    def box(left, bottom, right, top):
        return db.Box(x + left, y + bottom, x + right, y + top)

    sheet.add("pnp", box(0, 0, UNIT, UNIT))

    # collector ring at the unit edge
    sheet.add("tap", frame(box(0, 0, UNIT, UNIT), box(450, 450, 6250, 6250)))
    sheet.add("psdm", frame(box(0, 0, UNIT, UNIT), box(575, 575, 6125, 6125)))
    sheet.add("li", frame(box(0, 0, UNIT, UNIT), box(450, 450, 6250, 6250)))
    for along in range(900, 5900, 500):
        for across in (225, UNIT - 225):
            sheet.licon(x + along, y + across, cover_li=False)
            sheet.licon(x + across, y + along, cover_li=False)

    # base nwell island and n+ tap ring
    sheet.add("nwell", box(700, 700, 6000, 6000))
    sheet.add("tap", frame(box(950, 950, 5750, 5750), box(1300, 1300, 5400, 5400)))
    sheet.add("nsdm", frame(box(825, 825, 5875, 5875), box(1425, 1425, 5275, 5275)))
    sheet.add("li", frame(box(950, 950, 5750, 5750), box(1300, 1300, 5400, 5400)))
    for along in range(1600, 5200, 500):
        for across in (1125, UNIT - 1125):
            sheet.licon(x + along, y + across, cover_li=False)
            sheet.licon(x + across, y + along, cover_li=False)

    if not emitter:
        return
    sheet.add("diff", box(1650, 1650, 5050, 5050))
    sheet.add("psdm", box(1525, 1525, 5175, 5175))
    sheet.add("li", box(1650, 1650, 5050, 5050))
    sheet.add("met1", box(1825, 1825, 4875, 4875))
    for column in range(1900, 4900, 550):
        for row in range(1900, 4900, 550):
            sheet.licon(x + column, y + row, cover_li=False)
            sheet.add("mcon", box(column - 85, row - 85, column + 85, row + 85))


def pnp_array(sheet, x, y, columns=3, rows=3, bare_unit=None):
    for column in range(columns):
        for row in range(rows):
            emitter = (column, row) != bare_unit
            pnp_unit(sheet, x + column * UNIT, y + row * UNIT, emitter)
    return db.Box(x, y, x + columns * UNIT, y + rows * UNIT)


# GUARD RING

def guard_ring(sheet, inner, kind="p", width=500, no_licon=(), no_li=(), licon_off=(), cut=False, removed=()):
    outer = inner.enlarged(width, width)
    implant = "psdm" if kind == "p" else "nsdm"
    strips = {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }

    tap = frame(outer, inner)
    if cut:
        # 5 nm gap across the right side, between two licons
        y = inner.bottom + 800
        tap -= db.Region(db.Box(inner.right, y, outer.right, y + 5))
    for side in removed:
        tap -= db.Region(strips[side])
    sheet.add("tap", tap)
    sheet.add(implant, frame(outer.enlarged(IMPLANT, IMPLANT), inner.enlarged(-IMPLANT, -IMPLANT)))
    if kind == "n":
        sheet.add("nwell", frame(outer.enlarged(400, 400), inner.enlarged(-400, -400)))

    no_li = tuple(no_li) + tuple(removed)
    no_licon = tuple(no_licon) + tuple(removed)
    for side, strip in strips.items():
        if side not in no_li:
            sheet.add("li", strip)

    # Licon centers sit mid-width. A shift of 170 nm puts their outer edge 5 nm past the ring.
    middle = width // 2
    shift = {side: (LICON if side in licon_off else 0) for side in strips}
    for x in range(inner.left + 300, inner.right - 200, 1000):
        if "bottom" not in no_licon:
            sheet.licon(x, inner.bottom - middle - shift["bottom"], cover_li=False)
        if "top" not in no_licon:
            sheet.licon(x, inner.top + middle + shift["top"], cover_li=False)
    for y in range(inner.bottom + 300, inner.top - 200, 1000):
        if "left" not in no_licon:
            sheet.licon(inner.left - middle - shift["left"], y, cover_li=False)
        if "right" not in no_licon:
            sheet.licon(inner.right + middle + shift["right"], y, cover_li=False)


# MOS

def mosfet(sheet, x, y, kind="n", thick=True):
    sheet.add("diff", db.Box(x, y, x + 1000, y + 2000))
    sheet.add("nsdm" if kind == "n" else "psdm", db.Box(x - IMPLANT, y - IMPLANT, x + 1000 + IMPLANT, y + 2000 + IMPLANT))
    sheet.add("poly", db.Box(x - 200, y + 750, x + 1200, y + 1250))
    if thick:
        sheet.add("hvi", db.Box(x - 600, y - 600, x + 1600, y + 2600))
    for row in (y + 300, y + 1700):
        sheet.licon(x + 500, row)
    return db.Box(x, y, x + 1000, y + 2000)


# CASES

def array_case(path, gap=1000, ring=True, **ring_options):
    sheet = Sheet()
    area = pnp_array(sheet, 0, 0)
    if ring:
        guard_ring(sheet, area.enlarged(gap, gap), **ring_options)
    sheet.write(path)


def two_arrays(path, bare):
    sheet = Sheet()
    for index, x in enumerate((0, 40000)):
        area = pnp_array(sheet, x, 0)
        if index != bare:
            guard_ring(sheet, area.enlarged(1000, 1000))
    sheet.write(path)


def spaced_units(path, gap):
    sheet = Sheet()
    pnp_unit(sheet, 0, 0)
    pnp_unit(sheet, UNIT + gap, 0)
    guard_ring(sheet, db.Box(0, 0, 2 * UNIT + gap, UNIT).enlarged(1000, 1000))
    sheet.write(path)


def mos_case(path, kind="n", ring_kind="p", thick=True, ring=True):
    sheet = Sheet()
    device = mosfet(sheet, 0, 0, kind, thick)
    if kind == "p":
        sheet.add("nwell", db.Box(-1800, -1800, 2800, 3800))
    if ring:
        guard_ring(sheet, device.enlarged(1000, 1000), kind=ring_kind)
    sheet.write(path)


def spaced_nfets(path, gap):
    sheet = Sheet()
    first = mosfet(sheet, 0, 0)
    second = mosfet(sheet, 1000 + gap, 0)
    guard_ring(sheet, (first + second).enlarged(1000, 1000))
    sheet.write(path)


def pfet_group(path, removed=()):
    # three stacked pfets in one nwell, as in the mirror
    sheet = Sheet()
    area = db.Box()
    for y in (0, 2800, 5600):
        area += mosfet(sheet, 0, y, "p")
    sheet.add("nwell", area.enlarged(1800, 1800))
    guard_ring(sheet, area.enlarged(1000, 1000), kind="n", removed=removed)
    sheet.write(path)


def extra_case(path, layer, box):
    sheet = Sheet()
    area = pnp_array(sheet, 0, 0)
    guard_ring(sheet, area.enlarged(1000, 1000))
    sheet.add(layer, box)
    sheet.write(path)


def no_emitter(path):
    sheet = Sheet()
    area = pnp_array(sheet, 0, 0, bare_unit=(1, 1))
    guard_ring(sheet, area.enlarged(1000, 1000))
    sheet.write(path)


def no_devices(path):
    sheet = Sheet()
    guard_ring(sheet, db.Box(0, 0, 5000, 5000))
    sheet.write(path)


def two_tops(path):
    sheet = Sheet("array")
    area = pnp_array(sheet, 0, 0)
    guard_ring(sheet, area.enlarged(1000, 1000))
    sheet.layout.create_cell("spare")
    sheet.write(path)


def garbled(folder):
    rng = random.Random(SEED)
    (folder / "random_bytes.gds").write_bytes(bytes(rng.randrange(256) for _ in range(8192)))

    clean = (folder / "clean.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(clean[: len(clean) // 2])
    noise = bytes(rng.randrange(256) for _ in range(len(clean) - 64))
    (folder / "garbled_body.gds").write_bytes(clean[:64] + noise)
    (folder / "empty.gds").write_bytes(b"")


def main():
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)

    array_case(folder / "clean.gds")
    array_case(folder / "touching.gds", gap=0)
    array_case(folder / "ring_gap.gds", cut=True)
    array_case(folder / "no_ring.gds", ring=False)
    array_case(folder / "no_licon_left.gds", no_licon=("left",))
    array_case(folder / "licon_off_top.gds", licon_off=("top",))
    array_case(folder / "no_li_bottom.gds", no_li=("bottom",))
    array_case(folder / "n_ring_array.gds", kind="n")
    two_arrays(folder / "first_bare.gds", bare=0)
    two_arrays(folder / "second_bare.gds", bare=1)
    spaced_units(folder / "units_2000.gds", 2000)
    spaced_units(folder / "units_2005.gds", 2005)

    mos_case(folder / "nfet_ring.gds")
    mos_case(folder / "nfet_thin.gds", thick=False)
    mos_case(folder / "nfet_no_ring.gds", ring=False)
    mos_case(folder / "pfet_n_ring.gds", kind="p", ring_kind="n")
    mos_case(folder / "pfet_p_ring.gds", kind="p", ring_kind="p")
    pfet_group(folder / "pfet_group_ring.gds")
    pfet_group(folder / "pfet_group_open.gds", removed=("right",))
    spaced_nfets(folder / "nfets_3000.gds", 3000)
    spaced_nfets(folder / "nfets_3005.gds", 3005)

    extra_case(folder / "npn_marker.gds", "npn", db.Box(30000, 0, 35000, 5000))
    extra_case(folder / "empty_marker.gds", "pnp", db.Box(30000, 0, 35000, 5000))
    no_emitter(folder / "no_emitter.gds")
    no_devices(folder / "no_devices.gds")
    two_tops(folder / "two_tops.gds")
    garbled(folder)


if __name__ == "__main__":
    main()
