use std::collections::BTreeMap;

use super::boot::{FINGER_GAP, TRACK, TRACK_PITCH};
use super::geometry::{contact_array, snap_down, Cell, Layer, Library, Orientation, Rect};
use super::mim::STRAP_WIDTH;
use super::mos::{body, Finger, GuardRing, Group, Mos, Polarity};
use super::rules::*;
use crate::description::tg::TgSized;
pub use crate::netlist::tg::PORTS;

/// Gate nets, named on their tracks.
pub const PROBES: [&str; 2] = ["GN", "GP"];

/// Clock tracks above the fingers, lowest first.
const TRACKS: [&str; 3] = ["GN", "GP", "CLK"];

/// Nets of a finger's left column, gate and right column.
type Nets = [&'static str; 3];

/// Switch fingers alternate, so neighbours face each other on one net.
fn switch_nets(index: usize, gate: &'static str) -> Nets {
    if index % 2 == 0 {
        ["VIN", gate, "VH"]
    } else {
        ["VH", gate, "VIN"]
    }
}

// DROPS
/// A met1 wire from a terminal up to its net's clock track.
struct Drop {
    net: &'static str,
    x: i64,    // left edge, MET1_WIDTH wide
    from: i64, // bottom, on the terminal's own met1
}

impl Drop {
    fn landing(&self, track: i64) -> Rect {
        let centre = self.x + MET1_WIDTH / 2;
        Rect::new(centre - VIA1_LANDING / 2, track, centre + VIA1_LANDING / 2, track + TRACK)
    }

    fn column(net: &'static str, finger: &Finger, left: bool) -> Drop {
        let x = if left { finger.diffusion.x0 } else { finger.diffusion.x1 - MET1_WIDTH };
        Drop { net, x, from: finger.diffusion.y0 }
    }

    fn gate(net: &'static str, finger: &Finger, from: i64) -> Drop {
        Drop { net, x: snap_down(finger.channel.centre().0 - MET1_WIDTH / 2), from }
    }
}

// SWITCH COLUMNS
/// Width that each end of a switch row grows by for a second contact column, one mcon pitch out.
const OUTER: i64 = MCON_SIZE + MCON_SPACE;

/// A diffusion contact column of its own beside a switch row's end, with its li, mcons and met1.
fn outer_column(cell: &mut Cell, licon_x: i64, diffusion: Rect) -> Rect {
    let at = |enclosure: i64| Rect::new(licon_x - enclosure, diffusion.y0, licon_x + LICON_SIZE + enclosure, diffusion.y1);
    cell.add(Layer::Li, at(LI_ENCLOSE_LICON));
    cuts(cell, Layer::Licon, at(LI_ENCLOSE_LICON), LICON_SIZE, LICON_SPACE, LI_ENCLOSE_LICON.max(DIFF_ENCLOSE_LICON));
    let met1 = at(MET1_ENCLOSE_MCON);
    cell.add(Layer::Met1, met1);
    cuts(cell, Layer::Mcon, met1, MCON_SIZE, MCON_SPACE, MET1_ENCLOSE_MCON);
    met1
}

/// Joins the switch fingers of one row into a single diffusion. Neighbours face each other on one net,
/// so the gap between them is filled, and each end grows by OUTER for a second contact column. Returns
/// the diffusion and the met1 pad of each source and drain, from the fingers' top down to `bottom`.
///
/// Magic's resistance extraction feeds a source or drain from one point of its diffusion, through 185 ohm
/// for each licon. With the fingers apart it put 45 ohm into the route of four 4.9 um nfets, and with the
/// row joined and a second column at each end 12 ohm.
fn switch_row(cell: &mut Cell, fingers: &[Finger], nets: &[Nets], bottom: i64) -> (Rect, Vec<(&'static str, Rect)>) {
    let (first, last) = (&fingers[0], &fingers[fingers.len() - 1]);
    let (y0, y1) = (first.diffusion.y0, first.diffusion.y1);
    let diffusion = Rect::new(first.diffusion.x0 - OUTER, y0, last.diffusion.x1 + OUTER, y1);
    cell.add(Layer::Diff, diffusion);

    let left = outer_column(cell, diffusion.x0 + DIFF_ENCLOSE_LICON, diffusion);
    let mut pads = vec![(nets[0][0], Rect::new(left.x0, bottom, first.drain.met1.x1, y1))];
    cell.add(Layer::Li, Rect::new(left.x0, y0, first.drain.li.x1, y1));
    for (index, pair) in fingers.windows(2).enumerate() {
        let (a, b) = (&pair[0], &pair[1]);
        assert_eq!(nets[index][2], nets[index + 1][0], "neighbouring switch fingers face each other on one net");
        cell.add(Layer::Li, Rect::new(a.source.li.x0, y0, b.drain.li.x1, y1));
        pads.push((nets[index][2], Rect::new(a.source.met1.x0, bottom, b.drain.met1.x1, y1)));
    }
    let right = outer_column(cell, diffusion.x1 - DIFF_ENCLOSE_LICON - LICON_SIZE, diffusion);
    cell.add(Layer::Li, Rect::new(last.source.li.x0, y0, right.x1, y1));
    pads.push((nets[nets.len() - 1][2], Rect::new(last.source.met1.x0, bottom, right.x1, y1)));
    (diffusion, pads)
}

fn span(rects: impl IntoIterator<Item = Rect>) -> Rect {
    rects.into_iter().reduce(|sum, rect| sum.union(&rect)).expect("at least one rectangle")
}

fn cuts(cell: &mut Cell, layer: Layer, area: Rect, size: i64, space: i64, enclosure: i64) {
    let cuts = contact_array(area, size, space, enclosure);
    assert!(!cuts.is_empty(), "no {layer:?} fits {area:?}");
    cell.add_all(layer, cuts);
}

/// Met1 and mcons along the ring's lower side, which ties it to its supply.
fn tie(cell: &mut Cell, ring: &GuardRing) -> Rect {
    let side = ring.outside.ring(ring.width)[0];
    cell.add(Layer::Met1, side);
    cuts(cell, Layer::Mcon, side, MCON_SIZE, MCON_SPACE, MET1_ENCLOSE_MCON);
    side
}

// CELL
/// The sampler of `netlist::tg::tg_sampler`: nfets in a p+ ring on the left, pfets in their n-well ring on the
/// right, the switch fingers of both next to each other in the middle, clock tracks above and the hold
/// capacitor below.
pub fn draw(sized: &TgSized) -> Library {
    let tg = &sized.tg;
    let gap = tg.ring_gap_nm;
    let width = tg.ring_width_nm;
    // The gap runs from the fingers' implant, which the ring's own implant must not meet.
    let least = (HV_NDIFF_SPACE_PTAP - IMPLANT_ENCLOSE_DIFF).max(IMPLANT_ENCLOSE_TAP).max(IMPLANT_SPACE_OPPOSITE);
    assert!(gap >= least, "ring gap {gap} nm is below {least} nm");
    let mut cell = Cell::new(&sized.block.name);

    // FINGERS
    // Every finger's top lies on y = 0. The nfets run I1N, I2N, MN1.. and the pfets MP1.., I2P, I1P.
    let inverter_nfet = Mos::new(&tg.nfet, tg.inverter_nfet.width_nm, tg.inverter_nfet.length_nm);
    let inverter_pfet = Mos::new(&tg.pfet, tg.inverter_pfet.width_nm, tg.inverter_pfet.length_nm);
    let switch_nfet = Mos::new(&tg.nfet, tg.nfet_finger_width_nm, tg.length_nm);
    let switch_pfet = Mos::new(&tg.pfet, tg.pfet_finger_width_nm, tg.length_nm);
    let (n_count, p_count) = (tg.nfet_fingers as usize, tg.pfet_fingers as usize);

    let n_inverters = Group::side_by_side(&mut cell, &[inverter_nfet; 2], 0, 0, FINGER_GAP);
    let n_start = n_inverters.diffusion().x1 + FINGER_GAP + OUTER;
    let n_switches = Group::side_by_side(&mut cell, &vec![switch_nfet; n_count], n_start, 0, FINGER_GAP).fingers;
    let n_nets: Vec<Nets> = (0..n_count).map(|index| switch_nets(index, "GN")).collect();

    let mut part = Cell::new("pfets");
    let p_switches = Group::side_by_side(&mut part, &vec![switch_pfet; p_count], 0, 0, FINGER_GAP).fingers;
    let p_start = p_switches[p_count - 1].diffusion.x1 + OUTER + FINGER_GAP;
    let p_inverters = Group::side_by_side(&mut part, &[inverter_pfet; 2], p_start, 0, FINGER_GAP);
    let p_nets: Vec<Nets> = (0..p_count).map(|index| switch_nets(index, "GP")).collect();

    // Each switch column reaches far enough down for a VIN and a VH stripe that each land a via2.
    let least_height = 2 * VIA2_LANDING + MET2_WIDE_SPACE;
    let n_height = switch_nfet.width.max(least_height);
    let p_height = switch_pfet.width.max(least_height);
    let (n_diffusion, n_pads) = switch_row(&mut cell, &n_switches, &n_nets, -n_height);
    let (p_diffusion, p_pads) = switch_row(&mut part, &p_switches, &p_nets, -p_height);

    // one implant over each row, and the thick-oxide markers over the nfets
    let n_row = n_inverters.diffusion().union(&n_diffusion);
    cell.add(Layer::Nsdm, n_row.grow(IMPLANT_ENCLOSE_DIFF));
    for (layer, rect) in body(Polarity::N, n_row) {
        cell.add(layer, rect);
    }
    let p_row = p_inverters.diffusion().union(&p_diffusion);
    part.add(Layer::Psdm, p_row.grow(IMPLANT_ENCLOSE_DIFF));

    // RINGS
    let inside = |fingers: &[&Finger], pads: &[(&str, Rect)], row: Rect| {
        let extent = span(fingers.iter().map(|finger| finger.extent).chain(pads.iter().map(|(_, pad)| *pad)));
        extent.union(&row.grow(IMPLANT_ENCLOSE_DIFF)).grow(gap)
    };
    let n_fingers: Vec<&Finger> = n_inverters.fingers.iter().chain(&n_switches).collect();
    let p_fingers: Vec<&Finger> = p_switches.iter().chain(&p_inverters.fingers).collect();
    let n_inside = inside(&n_fingers, &n_pads, n_row);
    let p_inside = inside(&p_fingers, &p_pads, p_row);
    let strap_top = n_fingers.iter().chain(&p_fingers).map(|finger| finger.gate.met1.y1).max().expect("fingers");
    let (bottom, top) = (n_inside.y0.min(p_inside.y0), n_inside.y1.max(p_inside.y1));
    let n_hole = Rect::new(n_inside.x0, bottom, n_inside.x1, top);
    let n_ring = GuardRing::draw(&mut cell, n_hole, width, Polarity::N);

    // the pfets move right until their well keeps its space to the p+ ring
    let dx = n_ring.outside.x1 + HV_NWELL_SPACE_PTAP + HV_NWELL_ENCLOSE_NTAP + width + gap - p_inside.x0;
    part.translate(dx, 0);
    cell.shapes.extend(part.shapes);
    let p_switches: Vec<Finger> = p_switches.iter().map(|finger| finger.shift(dx, 0)).collect();
    let p_inverters: Vec<Finger> = p_inverters.fingers.iter().map(|finger| finger.shift(dx, 0)).collect();
    let p_pads: Vec<(&'static str, Rect)> = p_pads.into_iter().map(|(net, pad)| (net, pad.shift(dx, 0))).collect();
    let p_hole = Rect::new(p_inside.x0 + dx, bottom, p_inside.x1 + dx, top);
    let p_ring = GuardRing::draw(&mut cell, p_hole, width, Polarity::P);
    let well = p_ring.well.expect("a pfet ring has its well");
    cell.add(Layer::Hvi, n_ring.outside.grow(HVI_ENCLOSE_DIFF).union(&well));

    // SUPPLIES
    // The inverters' facing sources are joined and run down to their ring's lower side.
    let vss = tie(&mut cell, &n_ring);
    let vdd = tie(&mut cell, &p_ring);
    let (i1n, i2n) = (&n_inverters.fingers[0], &n_inverters.fingers[1]);
    let (i2p, i1p) = (&p_inverters[0], &p_inverters[1]);
    cell.add(Layer::Met1, Rect::new(i1n.source.met1.x0, vss.y0, i2n.drain.met1.x1, 0));
    cell.add(Layer::Met1, Rect::new(i2p.source.met1.x0, vdd.y0, i1p.drain.met1.x1, 0));

    // SWITCH STRIPES
    // VIN runs on met2 over the upper part of every switch column and VH over the lower part, each
    // with a via1 column or two on every pad of its net.
    let common = n_height.min(p_height);
    let vin_height = snap_down((common - MET2_WIDE_SPACE) / 2);
    let vh_top = -vin_height - MET2_WIDE_SPACE;
    let (n_span, p_span) = (span(n_pads.iter().map(|(_, pad)| *pad)), span(p_pads.iter().map(|(_, pad)| *pad)));
    let vin = Rect::new(n_span.x0, -vin_height, p_span.x1, 0);
    let n_vh = Rect::new(n_span.x0, -n_height, n_span.x1, vh_top);
    let p_vh = Rect::new(p_span.x0, -p_height, p_span.x1, vh_top);
    cell.add_all(Layer::Met2, [vin, n_vh, p_vh, Rect::new(n_span.x0, -common, p_span.x1, vh_top)]);
    for (pads, vh) in [(&n_pads, n_vh), (&p_pads, p_vh)] {
        for (net, pad) in pads.iter() {
            cell.add(Layer::Met1, *pad);
            let stripe = if *net == "VIN" { vin } else { vh };
            let area = pad.intersection(&stripe).expect("every pad crosses its stripe");
            cuts(&mut cell, Layer::Via1, area, VIA1_SIZE, VIA1_SPACE, MET1_ENCLOSE_VIA1.max(MET2_ENCLOSE_VIA1));
        }
    }

    // GATES
    // One met1 bar joins the gate straps of each switch group.
    let bar = |fingers: &[Finger]| {
        let (first, last) = (fingers[0].gate.met1, fingers[fingers.len() - 1].gate.met1);
        Rect::new(first.x0, first.y0, last.x1, first.y1)
    };
    let (gn_bar, gp_bar) = (bar(&n_switches), bar(&p_switches));
    cell.add_all(Layer::Met1, [gn_bar, gp_bar]);

    // CLOCK TRACKS
    let drops = [
        Drop::column("GP", i1n, true),
        Drop::gate("CLK", i1n, i1n.gate.met1.y0),
        Drop::gate("GP", i2n, i2n.gate.met1.y0),
        Drop::column("GN", i2n, false),
        Drop::gate("GN", &n_switches[0], gn_bar.y0),
        Drop::gate("GP", &p_switches[p_count - 1], gp_bar.y0),
        Drop::column("GN", i2p, true),
        Drop::gate("GP", i2p, i2p.gate.met1.y0),
        Drop::gate("CLK", i1p, i1p.gate.met1.y0),
        Drop::column("GP", i1p, false),
    ];
    let height = |net: &str| {
        let index = TRACKS.iter().position(|track| *track == net).expect("a track for every net");
        strap_top + MET1_SPACE + TRACK_PITCH * index as i64
    };
    let mut tracks: BTreeMap<&str, Rect> = BTreeMap::new();
    for drop in &drops {
        let landing = drop.landing(height(drop.net));
        tracks.entry(drop.net).and_modify(|track| *track = track.union(&landing)).or_insert(landing);
        cell.add(Layer::Met1, Rect::new(drop.x, drop.from, drop.x + MET1_WIDTH, landing.y1));
        cell.add(Layer::Met1, landing);
        let vias = contact_array(landing, VIA1_SIZE, VIA1_SPACE, MET1_ENCLOSE_VIA1.max(MET2_ENCLOSE_VIA1));
        assert_eq!(vias.len(), 1, "one via1 on each landing");
        cell.add_all(Layer::Via1, vias);
    }
    cell.add_all(Layer::Met2, tracks.values().copied());

    // HOLD CAPACITOR
    // The capacitor is turned so that its bottom plate tab faces the row, right under the p+ ring, and the
    // top plate is reached through the ends of its own met4 straps, which stop just past the tab.
    let row = span(cell.shapes.iter().map(|(_, rect)| *rect));
    let name = format!("{}_hold_cap", sized.block.name);
    let capacitor = sized.hold_cap.array().draw(&name);
    let outline = sized.hold_cap.array().outline();
    let centred = snap_down((row.x0 + row.x1 - outline.width()) / 2);
    let (x, y) = (centred.min(n_ring.outside.x0), row.y0);
    cell.place_oriented(&name, x, y, Orientation::MirrorX);
    let placed = |rect: Rect| Orientation::MirrorX.apply(rect).shift(x, y);
    let tab = placed(capacitor.bottom);
    let straps: Vec<Rect> = capacitor
        .cell
        .shapes
        .iter()
        .filter(|(layer, rect)| *layer == Layer::Met4 && *rect != capacitor.top)
        .map(|(_, rect)| placed(*rect))
        .collect();

    // BOTTOM PLATE
    let sheet = Rect::new(n_ring.outside.x0, tab.y0, n_ring.outside.x1, vss.y1);
    cell.add(Layer::Met1, sheet);
    let pad = sheet.intersection(&tab).expect("the p+ ring lies over the tab");
    cell.add(Layer::Met2, pad);
    cuts(&mut cell, Layer::Via1, pad, VIA1_SIZE, VIA1_SPACE, MET1_ENCLOSE_VIA1.max(MET2_ENCLOSE_VIA1));
    cuts(&mut cell, Layer::Via2, pad, VIA2_SIZE, VIA2_SPACE, MET2_ENCLOSE_VIA2.max(MET3_ENCLOSE_VIA2));

    // TOP PLATE
    // A met3 sheet takes VH from its stripes down to a met4 bar that crosses the strap ends. The sheet
    // stops the wide met3 space short of the tab.
    let low = tab.y1 + MET3_WIDE_SPACE;
    let met3 = Rect::new(n_span.x0, low, p_span.x1, vh_top);
    cell.add(Layer::Met3, met3);
    for vh in [n_vh, p_vh] {
        cuts(&mut cell, Layer::Via2, vh, VIA2_SIZE, VIA2_SPACE, MET2_ENCLOSE_VIA2.max(MET3_ENCLOSE_VIA2));
    }
    let reach = span(straps.iter().copied().chain([met3]));
    let band = Rect::new(reach.x0, low, reach.x1, low + STRAP_WIDTH);
    cell.add(Layer::Met4, band);
    let landing = met3.intersection(&band).expect("the met4 bar crosses the met3");
    cuts(&mut cell, Layer::Via3, landing, VIA3_SIZE, VIA3_SPACE, MET3_ENCLOSE_VIA3.max(MET4_ENCLOSE_VIA3));
    for strap in &straps {
        cell.add(Layer::Met4, Rect::new(strap.x0, strap.y1 - MET4_WIDTH, strap.x1, band.y1));
    }

    // LABELS
    // VIN and VH are labelled over the middle of the nfets, which carry the current at the top of the input range.
    let centre = snap_down((n_span.x0 + n_span.x1) / 2);
    let pin = |y0: i64, y1: i64| {
        let half = snap_down((y1 - y0).min(n_span.width()) / 2);
        Rect::new(centre - half, y0, centre + half, y1)
    };
    cell.label("VIN", Layer::Met2, pin(vin.y0, vin.y1));
    cell.label("VH", Layer::Met2, pin(-common, vh_top));
    cell.label("VSS", Layer::Met1, Rect::new(vss.x0, vss.y0, vss.x0 + width, vss.y1));
    cell.label("VDD", Layer::Met1, Rect::new(vdd.x1 - width, vdd.y0, vdd.x1, vdd.y1));
    for net in ["CLK", "GN", "GP"] {
        let track = tracks[net];
        let end = Rect::new(track.x0, track.y0, track.x0 + TRACK, track.y1);
        if net == "CLK" {
            cell.label(net, Layer::Met2, end);
        } else {
            cell.probe(net, Layer::Met2, end);
        }
    }

    let mut library = Library::assemble(vec![capacitor.cell, cell]);
    library.to_origin();
    library
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::description::boot::{Device, NFET, PFET};
    use crate::description::tg::{HoldCap, PairBias, Tg};
    use crate::description::Block;
    use crate::layout::mim::{BOTTOM, TOP};
    use crate::netlist::tg::tg_sampler;

    fn sized(n_fingers: u32, p_fingers: u32, n_width: i64, p_width: i64) -> TgSized {
        let sized = TgSized {
            block: Block { name: "magpie_tg_sampler".into(), kit: "sky130".into() },
            tg: Tg {
                nfet: NFET.into(),
                pfet: PFET.into(),
                length_nm: 500,
                nfet_finger_width_nm: n_width,
                nfet_fingers: n_fingers,
                pfet_finger_width_nm: p_width,
                pfet_fingers: p_fingers,
                route_ohm: 0.0,
                inverter_nfet: Device { width_nm: 2000, length_nm: 500 },
                inverter_pfet: Device { width_nm: 4000, length_nm: 500 },
                ring_gap_nm: 500,
                ring_width_nm: 505,
            },
            hold_cap: HoldCap { unit_width_nm: 11000, unit_length_nm: 11000, columns: 2, rows: 1 },
            pair: PairBias { q1_current_ua: 8.0, q2_current_ua: 1.0, q1_units: 1, q2_units: 8 },
        };
        sized.validate().unwrap();
        sized
    }

    /// Today's sizes, one finger, seven, narrow fingers, and pfets unlike the nfets.
    fn cases() -> Vec<TgSized> {
        vec![
            sized(4, 4, 4935, 4935),
            sized(1, 1, 4935, 4935),
            sized(7, 7, 4935, 4935),
            sized(4, 4, 420, 420),
            sized(5, 2, 2500, 6005),
        ]
    }

    fn shapes(cell: &Cell, layer: Layer) -> Vec<Rect> {
        cell.shapes.iter().filter(|(l, _)| *l == layer).map(|(_, rect)| *rect).collect()
    }

    fn flat(library: &Library, layer: Layer) -> Vec<Rect> {
        library.flatten(library.top()).into_iter().filter(|(l, _)| *l == layer).map(|(_, rect)| rect).collect()
    }

    fn inside(outer: &Rect, inner: &Rect) -> bool {
        outer.union(inner) == *outer
    }

    fn distance_squared(a: &Rect, b: &Rect) -> i64 {
        let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
        let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
        dx * dx + dy * dy
    }

    /// Diffusions, leaving out each finger's own where a switch row covers it.
    fn diffusions(cell: &Cell) -> Vec<Rect> {
        let all = shapes(cell, Layer::Diff);
        all.iter().filter(|diff| !all.iter().any(|other| other != *diff && inside(other, diff))).copied().collect()
    }

    /// Gates as (width, length), nfets and pfets apart.
    fn gates(library: &Library) -> (Vec<(i64, i64)>, Vec<(i64, i64)>) {
        let top = library.top();
        let diffusion = diffusions(top);
        let wells = shapes(top, Layer::Nwell);
        let (mut nfets, mut pfets) = (Vec::new(), Vec::new());
        for poly in shapes(top, Layer::Poly) {
            for gate in diffusion.iter().filter_map(|diff| diff.intersection(&poly)) {
                let size = (gate.height(), gate.width());
                if wells.iter().any(|well| inside(well, &gate)) {
                    pfets.push(size);
                } else {
                    nfets.push(size);
                }
            }
        }
        nfets.sort();
        pfets.sort();
        (nfets, pfets)
    }

    #[test]
    fn every_transistor_of_the_netlist_is_drawn_once_at_its_size() {
        for sized in cases() {
            let tg = &sized.tg;
            let (nfets, pfets) = gates(&draw(&sized));
            let size = |device: Device| (device.width_nm, device.length_nm);
            let mut wanted_n = vec![size(tg.inverter_nfet); 2];
            wanted_n.extend(vec![(tg.nfet_finger_width_nm, tg.length_nm); tg.nfet_fingers as usize]);
            let mut wanted_p = vec![size(tg.inverter_pfet); 2];
            wanted_p.extend(vec![(tg.pfet_finger_width_nm, tg.length_nm); tg.pfet_fingers as usize]);
            wanted_n.sort();
            wanted_p.sort();
            assert_eq!(nfets, wanted_n);
            assert_eq!(pfets, wanted_p);
            let netlist = tg_sampler(&sized);
            let count = |device: &str| netlist.instances.iter().filter(|instance| instance.subcircuit == device).count();
            assert_eq!((count(&tg.nfet), count(&tg.pfet)), (nfets.len(), pfets.len()));
        }
    }

    #[test]
    fn shapes_labels_and_instances_lie_on_the_grid_from_the_origin() {
        for sized in cases() {
            draw(&sized).assert_on_grid_from_origin();
        }
    }

    #[test]
    fn every_port_and_probe_is_labelled_on_metal() {
        for sized in cases() {
            let library = draw(&sized);
            let top = library.top();
            let mut ports: Vec<&str> = top.labels.iter().filter(|label| label.port).map(|label| label.text.as_str()).collect();
            let mut probes: Vec<&str> = top.labels.iter().filter(|label| !label.port).map(|label| label.text.as_str()).collect();
            let mut wanted = PORTS.to_vec();
            ports.sort();
            probes.sort();
            wanted.sort();
            assert_eq!(ports, wanted);
            assert_eq!(probes, PROBES);
            for label in &top.labels {
                assert!(matches!(label.layer, Layer::Met1 | Layer::Met2), "{label:?}");
                assert!(shapes(top, label.layer).iter().any(|metal| inside(metal, &label.rect)), "{label:?}");
            }
        }
    }

    /// The two rings, each as its outside, found from the tap sides.
    fn rings(cell: &Cell, width: i64) -> Vec<Rect> {
        let taps = shapes(cell, Layer::Tap);
        assert_eq!(taps.len(), 8);
        let mut outsides = taps.clone();
        while let Some((a, b)) = (0..outsides.len())
            .flat_map(|a| (a + 1..outsides.len()).map(move |b| (a, b)))
            .find(|&(a, b)| outsides[a].grow(GRID).intersection(&outsides[b]).is_some())
        {
            let joined = outsides[a].union(&outsides[b]);
            outsides[a] = joined;
            outsides.remove(b);
        }
        assert_eq!(outsides.len(), 2);
        for outside in &outsides {
            let sides: Vec<&Rect> = taps.iter().filter(|side| inside(outside, side)).collect();
            let area: i64 = sides.iter().map(|side| side.width() * side.height()).sum();
            let hole = outside.grow(-width);
            assert_eq!(area, outside.width() * outside.height() - hole.width() * hole.height());
            for side in sides {
                assert!(shapes(cell, Layer::Licon).iter().any(|contact| inside(side, contact)));
                assert!(shapes(cell, Layer::Li).contains(side));
            }
        }
        outsides.sort_by_key(|outside| outside.x0);
        outsides
    }

    #[test]
    fn both_rings_are_closed_and_hold_their_own_fingers() {
        for sized in cases() {
            let width = sized.tg.ring_width_nm;
            let library = draw(&sized);
            let top = library.top();
            let outsides = rings(top, width);
            let (p_ring, n_ring) = (outsides[0], outsides[1]);
            let wells = shapes(top, Layer::Nwell);
            assert_eq!(wells, vec![n_ring.grow(HV_NWELL_ENCLOSE_NTAP)]);
            assert!(wells[0].x0 - p_ring.x1 >= HV_NWELL_SPACE_PTAP);

            // every diffusion lies in one hole, the pfets' in the well
            let diffusion = diffusions(top);
            let (left, right): (Vec<Rect>, Vec<Rect>) = diffusion.iter().partition(|diff| inside(&p_ring.grow(-width), diff));
            assert!(right.iter().all(|diff| inside(&n_ring.grow(-width), diff)));
            let (nfets, pfets) = gates(&library);
            let polys = shapes(top, Layer::Poly);
            let count = |group: &[Rect]| -> usize {
                polys.iter().map(|poly| group.iter().filter(|diff| diff.intersection(poly).is_some()).count()).sum()
            };
            assert_eq!((count(&left), count(&right)), (nfets.len(), pfets.len()));

            // the p+ ring lies under psdm and the n+ ring under nsdm, and thick oxide covers both
            for (ring, layer) in [(p_ring, Layer::Psdm), (n_ring, Layer::Nsdm)] {
                let implant = shapes(top, layer);
                for side in ring.ring(width) {
                    let covered: i64 = implant.iter().filter_map(|rect| rect.intersection(&side)).map(|part| part.width() * part.height()).sum();
                    assert_eq!(covered, side.width() * side.height());
                }
            }
            let hvi = shapes(top, Layer::Hvi);
            assert!(hvi.iter().any(|marker| inside(marker, &p_ring.grow(HVI_ENCLOSE_DIFF)) && inside(marker, &wells[0])));
        }
    }

    #[test]
    fn switch_fingers_of_each_row_share_one_diffusion() {
        for sized in cases() {
            let top = draw(&sized).cells.pop().unwrap();
            let polys = shapes(&top, Layer::Poly);
            let mut counts: Vec<usize> =
                diffusions(&top).iter().map(|diff| polys.iter().filter(|poly| poly.intersection(diff).is_some()).count()).collect();
            counts.sort();
            let mut wanted = vec![1, 1, 1, 1, sized.tg.nfet_fingers as usize, sized.tg.pfet_fingers as usize];
            wanted.sort();
            assert_eq!(counts, wanted);
        }
    }

    #[test]
    fn every_switch_column_lands_several_via1() {
        for sized in cases() {
            let top = draw(&sized).cells.pop().unwrap();
            let well = shapes(&top, Layer::Nwell)[0];
            let outside: Vec<Rect> = shapes(&top, Layer::Diff).into_iter().filter(|diff| diff.intersection(&well).is_none()).collect();
            let row = *outside.iter().max_by_key(|diff| diff.width()).unwrap();
            let fingers = sized.tg.nfet_fingers as usize;
            let columns: std::collections::BTreeSet<i64> =
                shapes(&top, Layer::Licon).iter().filter(|contact| inside(&row, contact)).map(|contact| contact.x0).collect();
            assert_eq!(columns.len(), 2 * fingers + 2);

            // at least two via1 on each of the row's fingers + 1 pads
            let reach = row.y1 - row.height().max(2 * VIA2_LANDING + MET2_WIDE_SPACE);
            let area = Rect::new(row.x0, reach, row.x1, row.y1);
            let pads = shapes(&top, Layer::Via1).iter().filter(|via| inside(&area, via)).count();
            assert!(pads >= 2 * (fingers + 1), "{pads} via1 for {fingers} fingers");
        }
    }

    #[test]
    fn capacitor_comes_first_and_keeps_its_distances() {
        for sized in cases() {
            let library = draw(&sized);
            assert_eq!(library.cells.len(), 2);
            assert_eq!(library.cells[0].name, "magpie_tg_sampler_hold_cap");
            assert_eq!(library.top().name, "magpie_tg_sampler");
            let plates = flat(&library, Layer::Capm);
            assert_eq!(plates.len() as u32, sized.hold_cap.columns * sized.hold_cap.rows);

            let top = library.top();
            let placed = &top.instances[0];
            let bottom_plate = placed.transform(shapes(&library.cells[0], Layer::Met3)[0]);
            for met3 in shapes(top, Layer::Met3) {
                assert!(plates.iter().all(|plate| distance_squared(&met3, plate) >= CAPM_SPACE_MET3.pow(2)));
                assert!(distance_squared(&met3, &bottom_plate) >= MET3_WIDE_SPACE.pow(2));
            }
            for via in shapes(top, Layer::Via3) {
                assert!(plates.iter().all(|plate| distance_squared(&via, plate) >= CAPM_SPACE_VIA3.pow(2)));
            }

            // the devices stay clear of the capacitor
            let outline = placed.transform(sized.hold_cap.array().outline());
            for layer in [Layer::Diff, Layer::Tap, Layer::Poly, Layer::Nwell] {
                assert!(shapes(top, layer).iter().all(|rect| rect.y0 >= outline.y1), "{layer:?}");
            }
        }
    }

    #[test]
    fn both_plates_are_reached() {
        for sized in cases() {
            let library = draw(&sized);
            let top = library.top();
            let capacitor = &library.cells[0];
            let placed = &top.instances[0];
            let tab = placed.transform(capacitor.label_rect(BOTTOM).unwrap());
            let inner = tab.grow(-MET3_ENCLOSE_VIA2);
            assert!(shapes(top, Layer::Via2).iter().filter(|via| inside(&inner, via)).count() >= 2);

            // met4 of the top cell meets the end of every strap
            let band = capacitor.label_rect(TOP).unwrap();
            let straps: Vec<Rect> =
                shapes(capacitor, Layer::Met4).into_iter().filter(|strap| *strap != band).map(|strap| placed.transform(strap)).collect();
            assert_eq!(straps.len() as u32, sized.hold_cap.columns);
            let met4 = shapes(top, Layer::Met4);
            assert!(straps.iter().all(|strap| met4.iter().any(|metal| metal.intersection(strap).is_some())));
            assert!(!shapes(top, Layer::Via3).is_empty());
        }
    }

    #[test]
    fn clock_tracks_keep_their_space() {
        let library = draw(&sized(4, 4, 4935, 4935));
        let top = library.top();
        let met2 = shapes(top, Layer::Met2);
        let track = |net: &str| {
            let end = top.label_rect(net).unwrap();
            *met2.iter().find(|rect| rect.x0 == end.x0 && rect.y0 == end.y0 && rect.height() == TRACK).unwrap()
        };
        let mut tracks: Vec<Rect> = TRACKS.iter().map(|net| track(net)).collect();
        tracks.sort_by_key(|track| track.y0);
        assert!(tracks.windows(2).all(|pair| pair[1].y0 - pair[0].y1 == MET2_SPACE));

        // CLK runs from the first inverter's nfet at one end of the row to its pfet at the other
        assert!(track("CLK").width() > library.bounding_box(top).width() / 2);
    }

    #[test]
    #[should_panic(expected = "ring gap 240 nm is below 245 nm")]
    fn ring_gap_just_under_the_tap_rule_is_refused() {
        let mut sized = sized(4, 4, 4935, 4935);
        sized.tg.ring_gap_nm = 240;
        draw(&sized);
    }
}
