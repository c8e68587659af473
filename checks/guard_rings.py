import argparse
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "pnp": (82, 44),
    "npn": (82, 20),
}

SIDES = ("bottom", "right", "top", "left")


class CheckError(Exception):
    pass


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")

    if top_name:
        if not layout.has_cell(top_name):
            raise CheckError(f"no cell {top_name} in {path}")
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise CheckError(f"{path} has {len(tops)} top cells ({names}), pick one with --top")
        top = tops[0]

    shapes = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        shapes[name] = region.merged()
    return layout.dbu, shapes


def where(shape, dbu):
    center = shape.bbox().center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f}) um"


def box_text(region, dbu):
    box = region.bbox()
    return (f"box ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def count(number, word):
    return f"{number} {word}" + ("" if number == 1 else "s")


# DEVICES

def pnp_units(shapes, dbu, errors):
    markers = shapes["pnp"]
    nwell = shapes["nwell"]
    islands = nwell.inside(markers)

    for npn in shapes["npn"].each():
        errors.append(f"NPN marker 82/20 at {where(npn, dbu)} cannot be placed")

    for island in nwell.overlapping(markers).not_inside(markers).each():
        errors.append(f"nwell at {where(island, dbu)} crosses the edge of a PNP marker")

    for marker in markers.each():
        if islands.inside(db.Region(marker)).is_empty():
            errors.append(f"PNP marker at {where(marker, dbu)} holds no nwell island")

    emitters = shapes["diff"] & shapes["psdm"]
    for island in islands.each():
        if (emitters & db.Region(island)).is_empty():
            errors.append(f"PNP nwell island at {where(island, dbu)} has no p+ emitter")

    return markers, islands


def mos_gates(shapes, dbu, errors):
    nfets = db.Region()
    pfets = db.Region()
    for gate in (shapes["poly"] & shapes["diff"]).each():
        region = db.Region(gate)
        if region.inside(shapes["hvi"]).is_empty():
            errors.append(f"gate at {where(gate, dbu)} cannot be placed: thin oxide, outside hvi 75/20")
        elif not region.inside(shapes["nwell"]).is_empty():
            pfets.insert(gate)
        elif region.overlapping(shapes["nwell"]).is_empty():
            nfets.insert(gate)
        else:
            errors.append(f"gate at {where(gate, dbu)} cannot be placed: crosses the nwell edge")
    return nfets, pfets


# GROUPS

def cluster(footprints, distance, dbu):
    # Each footprint grows by half the distance, rounded up, so footprints exactly
    # one distance apart still touch on the 5 nm grid.
    grow = (round(distance / dbu) + 1) // 2
    halos = footprints.sized(grow).merged()
    groups = [footprints.interacting(db.Region(halo)) for halo in halos.each()]
    return sorted(groups, key=lambda group: (group.bbox().left, group.bbox().bottom))


# RINGS

def bare_sides(ring, hole, shapes):
    contacts = shapes["licon"].inside(db.Region(ring)).inside(shapes["li"])
    outer = ring.bbox()
    inner = hole.bbox()
    strips = {
        "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
        "top": db.Box(inner.left, inner.top, inner.right, outer.top),
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
    }
    return [side for side in SIDES if contacts.inside(db.Region(strips[side])).is_empty()]


def ring_verdict(footprint, taps, kind, shapes):
    # The merge keeps corner-touching pieces apart because a tap ring closed only
    # at a kissing corner is not a ring.
    rings = (taps - footprint).merged(True, 0)
    reason = f"no closed {kind} tap ring around it"
    for ring in rings.each():
        for index in range(ring.holes()):
            hole = db.Polygon(list(ring.each_point_hole(index)))
            if not (footprint - db.Region(hole)).is_empty():
                continue
            bare = bare_sides(ring, hole, shapes)
            if not bare:
                return f"{kind} ring present", True
            reason = f"{kind} ring has no licon under li on its {' and '.join(bare)} side"
    return f"guard ring missing ({reason})", False


# MAIN

def run(arguments):
    dbu, shapes = load(arguments.gds, arguments.top)
    errors = []

    markers, islands = pnp_units(shapes, dbu, errors)
    nfets, pfets = mos_gates(shapes, dbu, errors)
    gates = nfets + pfets
    if markers.is_empty() and gates.is_empty() and not errors:
        errors.append(f"no PNP units or MOS gates found in {arguments.gds}")

    ptaps = (shapes["tap"] & shapes["psdm"]) - shapes["nwell"]
    ntaps = shapes["tap"] & shapes["nsdm"] & shapes["nwell"]

    lines = []
    missing = 0
    for number, footprint in enumerate(cluster(markers, arguments.pnp_distance, dbu), 1):
        units = islands.inside(footprint).count()
        verdict, present = ring_verdict(footprint, ptaps, "p+", shapes)
        missing += not present
        lines.append(f"pnp group {number}: {count(units, 'pnp unit')}, "
                     f"{box_text(footprint, dbu)}: {verdict}")

    diffs = shapes["diff"].interacting(gates)
    for number, footprint in enumerate(cluster(diffs, arguments.mos_distance, dbu), 1):
        group_nfets = nfets.inside(footprint).count()
        group_pfets = pfets.inside(footprint).count()
        members = [count(total, word) for total, word in ((group_nfets, "nfet"), (group_pfets, "pfet")) if total]
        if group_nfets:
            verdict, present = ring_verdict(footprint, ptaps, "p+", shapes)
        else:
            verdict, present = ring_verdict(footprint, ntaps, "n+", shapes)
        missing += not present
        lines.append(f"mos group {number}: {' and '.join(members)}, "
                     f"{box_text(footprint, dbu)}: {verdict}")

    for line in lines:
        print(line)
    for error in errors:
        print(f"error: {error}")

    if errors:
        return 2
    return 1 if missing else 0


def main():
    parser = argparse.ArgumentParser(description="Guard-ring check for SKY130 device groups")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the file has more than one")
    parser.add_argument("--pnp-distance", type=float, default=2.0, help="PNP cluster distance in um")
    parser.add_argument("--mos-distance", type=float, default=3.0, help="MOS cluster distance in um")
    arguments = parser.parse_args()

    try:
        status = run(arguments)
    except CheckError as error:
        print(f"error: {error}")
        status = 2
    except Exception as error:
        print(f"error: check crashed: {type(error).__name__}: {error}")
        status = 2
    sys.exit(status)


if __name__ == "__main__":
    main()
