use super::geometry::{contact_array, snap_down, Cell, Layer, Rect};
use super::rules::*;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

/// Thick-oxide devices that the generator draws, with their polarity.
pub const DEVICES: &[(&str, Polarity)] = &[
    ("sky130_fd_pr__nfet_g5v0d10v5", Polarity::N),
    ("sky130_fd_pr__pfet_g5v0d10v5", Polarity::P),
];

pub(crate) const fn larger(a: i64, b: i64) -> i64 {
    if a > b { a } else { b }
}

/// Diffusion beyond the gate on either side, which holds one column of contacts.
pub const EXTENSION: i64 = LICON_SPACE_GATE + LICON_SIZE + DIFF_ENCLOSE_LICON;

/// Narrowest finger, set by the channel width rule or by one licon with its enclosure.
pub const NARROWEST: i64 = larger(
    larger(GATE_WIDTH, HV_DIFF_WIDTH),
    LICON_SIZE + 2 * larger(LI_ENCLOSE_LICON, DIFF_ENCLOSE_LICON),
);

// The gate contacts sit in a row above the diffusion. The row keeps licon.9 to the
// finger's own implant, which reaches IMPLANT_ENCLOSE_DIFF past the diffusion.
const ROW_OFFSET: i64 = larger(IMPLANT_ENCLOSE_DIFF + POLY_LICON_SPACE_PSDM, POLY_LICON_SPACE_DIFF);
const ROW_TOP: i64 = ROW_OFFSET + LICON_SIZE;
const POLY_TOP: i64 = ROW_TOP + POLY_ENCLOSE_LICON;

// The gate's met1 strap is tall enough to land a via1.
const STRAP: i64 = larger(MCON_SIZE + 2 * MET1_ENCLOSE_MCON, VIA1_LANDING);
const STRAP_TOP: i64 = ROW_OFFSET + LICON_SIZE / 2 + STRAP / 2;

/// Space between the diffusions of fingers stacked one above the other.
/// The poly of neighbouring fingers stays apart, so any two gate nets can meet.
pub const STACK_GAP: i64 = larger(
    larger(POLY_TOP + POLY_SPACE + POLY_EXTEND_DIFF, HV_DIFF_SPACE),
    larger(2 * IMPLANT_ENCLOSE_DIFF + IMPLANT_SPACE, STRAP_TOP + MET1_SPACE),
);

/// Least space between the diffusions of fingers side by side. The diffusion rule sets it;
/// the facing li and met1 columns of the two fingers are checked against it too.
pub const SIDE_GAP: i64 = larger(
    HV_DIFF_SPACE,
    larger(LI_SPACE - 2 * (LI_ENCLOSE_LICON - DIFF_ENCLOSE_LICON), MET1_SPACE - 2 * (MET1_ENCLOSE_MCON - DIFF_ENCLOSE_LICON)),
);

pub fn polarity(device: &str) -> Option<Polarity> {
    DEVICES.iter().find(|(name, _)| *name == device).map(|(_, polarity)| *polarity)
}

/// A contact column on the diffusion, or the contact row on the gate.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Terminal {
    pub li: Rect,
    pub met1: Rect,
}

/// One drawn finger, in the frame of the cell it was drawn into.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Finger {
    pub channel: Rect,
    pub diffusion: Rect,
    pub drain: Terminal,  // left of the gate
    pub source: Terminal, // right of the gate
    pub gate: Terminal,   // above the diffusion
    pub extent: Rect,
}

/// A thick-oxide MOSFET finger of drawn width and length, channel along x.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Mos {
    pub polarity: Polarity,
    pub width: i64,
    pub length: i64,
}

impl Mos {
    pub fn new(device: &str, width: i64, length: i64) -> Mos {
        let polarity = polarity(device).unwrap_or_else(|| panic!("no MOS generator for {device}"));
        assert!(width >= NARROWEST, "finger width {width} nm is below {NARROWEST} nm");
        assert!(length >= HV_GATE_LENGTH, "gate length {length} nm is below {HV_GATE_LENGTH} nm");
        assert!(width % GRID == 0 && length % GRID == 0, "finger {width} x {length} nm is off the grid");
        Mos { polarity, width, length }
    }

    pub fn pitch(&self) -> i64 {
        self.width + STACK_GAP
    }

    fn implant(&self) -> Layer {
        match self.polarity {
            Polarity::N => Layer::Nsdm,
            Polarity::P => Layer::Psdm,
        }
    }

    /// Draws one finger whose channel starts at (x, y). Wells and markers are left to `body`.
    pub fn draw_into(&self, cell: &mut Cell, x: i64, y: i64) -> Finger {
        let (w, l) = (self.width, self.length);
        let at = |x0: i64, y0: i64, x1: i64, y1: i64| Rect::new(x + x0, y + y0, x + x1, y + y1);

        // DIFFUSION
        let channel = at(0, 0, l, w);
        let diffusion = at(-EXTENSION, 0, l + EXTENSION, w);
        cell.add(Layer::Diff, diffusion);
        let implant = diffusion.grow(IMPLANT_ENCLOSE_DIFF);
        cell.add(self.implant(), implant);

        // SOURCE AND DRAIN
        let mut column = |x0: i64| {
            let li = at(x0 - LI_ENCLOSE_LICON, 0, x0 + LICON_SIZE + LI_ENCLOSE_LICON, w);
            cell.add(Layer::Li, li);
            cell.add_all(Layer::Licon, contact_array(li, LICON_SIZE, LICON_SPACE, LI_ENCLOSE_LICON.max(DIFF_ENCLOSE_LICON)));
            let met1 = at(x0 - MET1_ENCLOSE_MCON, 0, x0 + LICON_SIZE + MET1_ENCLOSE_MCON, w);
            cell.add(Layer::Met1, met1);
            cell.add_all(Layer::Mcon, contact_array(met1, MCON_SIZE, MCON_SPACE, MET1_ENCLOSE_MCON));
            Terminal { li, met1 }
        };
        let drain = column(-LICON_SPACE_GATE - LICON_SIZE);
        let source = column(l + LICON_SPACE_GATE);

        // GATE
        let poly = at(0, -POLY_EXTEND_DIFF, l, w + POLY_TOP);
        cell.add(Layer::Poly, poly);
        let row = at(0, w + ROW_OFFSET - POLY_ENCLOSE_LICON, l, w + POLY_TOP);
        let contacts = contact_array(row, LICON_SIZE, LICON_SPACE, POLY_ENCLOSE_LICON);
        assert!(!contacts.is_empty(), "no gate contact fits a {l} nm gate");
        let npc = contacts.iter().fold(contacts[0], |sum, contact| sum.union(contact)).grow(NPC_ENCLOSE_POLY_LICON);
        cell.add_all(Layer::Licon, contacts);
        cell.add(Layer::Npc, npc);

        // li meets licon.5 at the row's ends and is flush along it, which keeps it clear of the drain and source li
        let li = at(0, w + ROW_OFFSET, l, w + ROW_TOP);
        cell.add(Layer::Li, li);
        let met1 = at(0, w + STRAP_TOP - STRAP, l, w + STRAP_TOP);
        cell.add(Layer::Met1, met1);
        let mcon_row = at(0, w + ROW_OFFSET - MET1_ENCLOSE_MCON, l, w + ROW_TOP + MET1_ENCLOSE_MCON);
        cell.add_all(Layer::Mcon, contact_array(mcon_row, MCON_SIZE, MCON_SPACE, MET1_ENCLOSE_MCON));
        let gate = Terminal { li, met1 };

        let extent = [drain.li, source.li, poly, npc, met1].iter().fold(implant, |sum, rect| sum.union(rect));
        Finger { channel, diffusion, drain, source, gate, extent }
    }

    /// Well and markers over a group of fingers whose diffusion spans `diffusion`.
    pub fn body(&self, diffusion: Rect) -> Vec<(Layer, Rect)> {
        body(self.polarity, diffusion)
    }

    /// One finger alone with its body, channel at the origin.
    pub fn draw(&self, name: &str) -> (Cell, Finger) {
        let mut cell = Cell::new(name);
        let finger = self.draw_into(&mut cell, 0, 0);
        for (layer, rect) in self.body(finger.diffusion) {
            cell.add(layer, rect);
        }
        (cell, finger)
    }
}

/// Well and markers over fingers of one polarity whose diffusion spans `diffusion`.
pub fn body(polarity: Polarity, diffusion: Rect) -> Vec<(Layer, Rect)> {
    match polarity {
        Polarity::P => {
            // hvi covers the whole thick-oxide nwell (hvnwell.9)
            let nwell = diffusion.grow(HV_NWELL_ENCLOSE_PDIFF);
            vec![(Layer::Nwell, nwell), (Layer::Hvi, nwell)]
        }
        Polarity::N => {
            let mut hvntm = diffusion.grow(HVNTM_ENCLOSE_NDIFF);
            let short = HVNTM_WIDTH - hvntm.height();
            if short > 0 {
                let below = snap_down(short / 2);
                hvntm = Rect::new(hvntm.x0, hvntm.y0 - below, hvntm.x1, hvntm.y1 + short - below);
            }
            vec![(Layer::Hvntm, hvntm), (Layer::Hvi, diffusion.grow(HVI_ENCLOSE_DIFF).union(&hvntm))]
        }
    }
}

impl Finger {
    pub fn shift(&self, dx: i64, dy: i64) -> Finger {
        let terminal = |terminal: Terminal| Terminal { li: terminal.li.shift(dx, dy), met1: terminal.met1.shift(dx, dy) };
        Finger {
            channel: self.channel.shift(dx, dy),
            diffusion: self.diffusion.shift(dx, dy),
            drain: terminal(self.drain),
            source: terminal(self.source),
            gate: terminal(self.gate),
            extent: self.extent.shift(dx, dy),
        }
    }
}

// GROUPS
/// Fingers of one polarity drawn together, one finger for each netlist instance.
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub polarity: Polarity,
    pub fingers: Vec<Finger>,
}

fn one_polarity(devices: &[Mos]) -> Polarity {
    let polarity = devices.first().expect("a group needs at least one finger").polarity;
    assert!(devices.iter().all(|mos| mos.polarity == polarity), "a group holds nfets or pfets, not both");
    polarity
}

impl Group {
    /// Fingers left to right from `x`, their diffusions `gap` apart and their tops on `top`,
    /// so every gate contact row lies at one height. One implant covers the group.
    pub fn side_by_side(cell: &mut Cell, devices: &[Mos], x: i64, top: i64, gap: i64) -> Group {
        assert!(gap >= SIDE_GAP, "fingers {gap} nm apart, below {SIDE_GAP} nm");
        let polarity = one_polarity(devices);
        let mut left = x;
        let mut fingers = Vec::new();
        for mos in devices {
            let finger = mos.draw_into(cell, left + EXTENSION, top - mos.width);
            left = finger.diffusion.x1 + gap;
            fingers.push(finger);
        }
        let group = Group { polarity, fingers };
        cell.add(devices[0].implant(), group.diffusion().grow(IMPLANT_ENCLOSE_DIFF));
        group.markers(cell);
        group
    }

    /// Fingers bottom to top from `y`, channels starting at `x`, STACK_GAP between diffusions.
    /// Each finger keeps its own implant, which stays clear of the gate contacts below it.
    pub fn stacked(cell: &mut Cell, devices: &[Mos], x: i64, y: i64) -> Group {
        let polarity = one_polarity(devices);
        let mut bottom = y;
        let mut fingers = Vec::new();
        for mos in devices {
            let finger = mos.draw_into(cell, x, bottom);
            bottom = finger.diffusion.y1 + STACK_GAP;
            fingers.push(finger);
        }
        let group = Group { polarity, fingers };
        group.markers(cell);
        group
    }

    pub fn diffusion(&self) -> Rect {
        self.fingers.iter().map(|finger| finger.diffusion).reduce(|sum, rect| sum.union(&rect)).expect("fingers")
    }

    pub fn extent(&self) -> Rect {
        self.fingers.iter().map(|finger| finger.extent).reduce(|sum, rect| sum.union(&rect)).expect("fingers")
    }

    /// Thick-oxide markers of an nfet group. A pfet group takes its n-well and marker from its ring.
    fn markers(&self, cell: &mut Cell) {
        if self.polarity == Polarity::N {
            for (layer, rect) in body(Polarity::N, self.diffusion()) {
                cell.add(layer, rect);
            }
        }
    }
}

// GUARD RINGS
/// A closed tap ring: p+ in the substrate around nfets, n+ in its own n-well around pfets.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct GuardRing {
    pub outside: Rect,
    pub width: i64,
    pub well: Option<Rect>,
}

impl GuardRing {
    /// Draws the ring around `hole`, with licons to li along every side. Metal 1 is left off,
    /// so wires on met1 can leave the ring anywhere.
    pub fn draw(cell: &mut Cell, hole: Rect, width: i64, around: Polarity) -> GuardRing {
        assert!(width >= TAP_RING_MIN_WIDTH, "ring {width} nm wide, below {TAP_RING_MIN_WIDTH} nm");
        assert!(width % GRID == 0, "ring width {width} nm is off the grid");
        let outside = hole.grow(width);
        for side in outside.ring(width) {
            cell.add(Layer::Tap, side);
            cell.add(Layer::Li, side);
            cell.add_all(Layer::Licon, contact_array(side, LICON_SIZE, LICON_SPACE, TAP_ENCLOSE_LICON));
        }
        let implant = outside.grow(IMPLANT_ENCLOSE_TAP);
        let (layer, well) = match around {
            Polarity::N => (Layer::Psdm, None),
            Polarity::P => (Layer::Nsdm, Some(outside.grow(HV_NWELL_ENCLOSE_NTAP))),
        };
        cell.add_all(layer, implant.ring(width + 2 * IMPLANT_ENCLOSE_TAP));
        if let Some(well) = well {
            cell.add(Layer::Nwell, well);
            cell.add(Layer::Hvi, well); // hvnwell.9
        }
        GuardRing { outside, width, well }
    }

    pub fn hole(&self) -> Rect {
        self.outside.grow(-self.width)
    }

    /// Metal 1 on the ring's upper left corner, tied to the ring through mcons.
    pub fn tie(&self, cell: &mut Cell) -> Rect {
        let outside = self.outside;
        let corner = Rect::new(outside.x0, outside.y1 - self.width, outside.x0 + self.width, outside.y1);
        let contacts = contact_array(corner, MCON_SIZE, MCON_SPACE, MET1_ENCLOSE_MCON);
        assert!(!contacts.is_empty(), "no mcon fits the ring's corner");
        cell.add(Layer::Met1, corner);
        cell.add_all(Layer::Mcon, contacts);
        corner
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const PFET: &str = "sky130_fd_pr__pfet_g5v0d10v5";
    const NFET: &str = "sky130_fd_pr__nfet_g5v0d10v5";

    fn shapes(cell: &Cell, layer: Layer) -> Vec<Rect> {
        cell.shapes.iter().filter(|(l, _)| *l == layer).map(|(_, rect)| *rect).collect()
    }

    fn gate_of(cell: &Cell) -> Rect {
        let diffusion = shapes(cell, Layer::Diff);
        let poly = shapes(cell, Layer::Poly);
        assert_eq!((diffusion.len(), poly.len()), (1, 1));
        diffusion[0].intersection(&poly[0]).unwrap()
    }

    fn on_diffusion(cell: &Cell, licon: &Rect) -> bool {
        shapes(cell, Layer::Diff).iter().any(|diff| diff.intersection(licon).is_some())
    }

    #[test]
    fn stacked_gap_of_the_kit_rules() {
        assert_eq!(EXTENSION, 285);
        assert_eq!(NARROWEST, 420);
        assert_eq!(STACK_GAP, 825);
        assert!(EXTENSION >= DIFF_EXTEND_POLY);
    }

    #[test]
    fn drawn_gate_is_the_sized_one() {
        for (width, length) in [(2250, 18000), (1000, 500), (8000, 20000), (420, 505), (3335, 7775)] {
            for device in [PFET, NFET] {
                let (cell, finger) = Mos::new(device, width, length).draw("finger");
                let gate = gate_of(&cell);
                assert_eq!((gate.width(), gate.height()), (length, width), "{device}");
                assert_eq!(gate, finger.channel);
            }
        }
    }

    #[test]
    fn every_shape_on_grid() {
        for (width, length) in [(2255, 18005), (1005, 515), (7995, 19995)] {
            let (cell, _) = Mos::new(PFET, width, length).draw("finger");
            assert!(cell.shapes.iter().all(|(_, rect)| rect.on_grid()));
        }
    }

    #[test]
    fn diffusion_contacts_keep_licon_11_to_the_gate() {
        for length in [500, 505, 18000] {
            let (cell, finger) = Mos::new(PFET, 2250, length).draw("finger");
            let gate = finger.channel;
            let on_diff: Vec<Rect> = shapes(&cell, Layer::Licon).into_iter().filter(|c| on_diffusion(&cell, c)).collect();
            assert!(!on_diff.is_empty());
            let nearest = on_diff.iter().map(|c| (gate.x0 - c.x1).max(c.x0 - gate.x1)).min().unwrap();
            assert_eq!(nearest, LICON_SPACE_GATE);
        }
    }

    #[test]
    fn gate_contacts_keep_clear_of_diffusion_and_implant() {
        let (cell, finger) = Mos::new(PFET, 2250, 18000).draw("finger");
        let implant = shapes(&cell, Layer::Psdm)[0];
        let row: Vec<Rect> = shapes(&cell, Layer::Licon).into_iter().filter(|c| !on_diffusion(&cell, c)).collect();
        assert_eq!(row.len(), 52);
        let poly = shapes(&cell, Layer::Poly)[0];
        for contact in &row {
            assert_eq!(contact.y0 - implant.y1, POLY_LICON_SPACE_PSDM);
            assert!(contact.y0 - finger.diffusion.y1 >= POLY_LICON_SPACE_DIFF);
            assert!(contact.x0 - poly.x0 >= POLY_ENCLOSE_LICON && poly.x1 - contact.x1 >= POLY_ENCLOSE_LICON);
            assert!(poly.y1 - contact.y1 >= POLY_ENCLOSE_LICON);
        }
        let npc = shapes(&cell, Layer::Npc)[0];
        assert!(row.iter().all(|c| c.x0 - npc.x0 >= NPC_ENCLOSE_POLY_LICON && c.y0 - npc.y0 >= NPC_ENCLOSE_POLY_LICON));
        assert!(npc.height() >= NPC_WIDTH);
    }

    #[test]
    fn shortest_gate_takes_one_contact() {
        let (cell, _) = Mos::new(PFET, 1000, HV_GATE_LENGTH).draw("finger");
        let row = shapes(&cell, Layer::Licon).into_iter().filter(|c| !on_diffusion(&cell, c)).count();
        assert_eq!(row, 1);
    }

    #[test]
    fn pfet_body_is_a_thick_oxide_nwell() {
        let (cell, finger) = Mos::new(PFET, 2250, 18000).draw("finger");
        let nwell = shapes(&cell, Layer::Nwell);
        assert_eq!(nwell, vec![finger.diffusion.grow(HV_NWELL_ENCLOSE_PDIFF)]);
        assert_eq!(shapes(&cell, Layer::Hvi), nwell);
        assert!(shapes(&cell, Layer::Hvntm).is_empty() && shapes(&cell, Layer::Nsdm).is_empty());
    }

    #[test]
    fn nfet_body_has_its_tip_implant_and_no_well() {
        let (cell, finger) = Mos::new(NFET, 420, 500).draw("finger");
        assert!(shapes(&cell, Layer::Nwell).is_empty() && shapes(&cell, Layer::Psdm).is_empty());
        let hvntm = shapes(&cell, Layer::Hvntm)[0];
        assert!(hvntm.height() >= HVNTM_WIDTH && hvntm.width() >= HVNTM_WIDTH);
        let grown = finger.diffusion.grow(HVNTM_ENCLOSE_NDIFF);
        assert_eq!(hvntm.union(&grown), hvntm);
        let hvi = shapes(&cell, Layer::Hvi)[0];
        assert_eq!(hvi.union(&finger.diffusion.grow(HVI_ENCLOSE_DIFF)), hvi);
    }

    #[test]
    fn stacked_fingers_keep_poly_apart() {
        let mos = Mos::new(PFET, 1000, 500);
        let mut cell = Cell::new("stack");
        let low = mos.draw_into(&mut cell, 0, 0);
        let high = mos.draw_into(&mut cell, 0, mos.pitch());
        let poly = shapes(&cell, Layer::Poly);
        assert_eq!(poly[1].y0 - poly[0].y1, POLY_SPACE);
        assert!(high.drain.met1.y0 - low.gate.met1.y1 >= MET1_SPACE);
        assert!(high.diffusion.y0 - low.diffusion.y1 >= HV_DIFF_SPACE);
    }

    fn gates(cell: &Cell) -> Vec<Rect> {
        let diffusion = shapes(cell, Layer::Diff);
        shapes(cell, Layer::Poly).iter().flat_map(|poly| diffusion.iter().filter_map(move |diff| diff.intersection(poly))).collect()
    }

    const MIXED: &[(i64, i64)] = &[(1000, 500), (420, 4000), (5000, 505), (2005, 1000)];

    fn devices(device: &str) -> Vec<Mos> {
        MIXED.iter().map(|&(width, length)| Mos::new(device, width, length)).collect()
    }

    #[test]
    fn side_by_side_fingers_keep_their_sizes() {
        for device in [NFET, PFET] {
            let mut cell = Cell::new("group");
            let group = Group::side_by_side(&mut cell, &devices(device), 0, 0, SIDE_GAP);
            let mut found = gates(&cell);
            found.sort_by_key(|gate| gate.x0);
            let sizes: Vec<(i64, i64)> = found.iter().map(|gate| (gate.height(), gate.width())).collect();
            assert_eq!(sizes, MIXED, "{device}");
            assert!(group.fingers.iter().all(|finger| finger.diffusion.y1 == 0));
            assert!(group.fingers.windows(2).all(|pair| pair[1].diffusion.x0 - pair[0].diffusion.x1 == SIDE_GAP));
            assert!(cell.shapes.iter().all(|(_, rect)| rect.on_grid()));
        }
    }

    #[test]
    fn neighbours_keep_li_and_met1_apart() {
        let mut cell = Cell::new("group");
        let group = Group::side_by_side(&mut cell, &devices(NFET), 0, 0, SIDE_GAP);
        for pair in group.fingers.windows(2) {
            assert!(pair[1].drain.li.x0 - pair[0].source.li.x1 >= LI_SPACE);
            assert!(pair[1].drain.met1.x0 - pair[0].source.met1.x1 >= MET1_SPACE);
            assert!(pair[1].diffusion.x0 - pair[0].diffusion.x1 >= HV_DIFF_SPACE);
        }
    }

    #[test]
    fn one_implant_and_one_tip_implant_cover_an_nfet_group() {
        let mut cell = Cell::new("group");
        let group = Group::side_by_side(&mut cell, &devices(NFET), 0, 0, SIDE_GAP);
        assert!(shapes(&cell, Layer::Nsdm).contains(&group.diffusion().grow(IMPLANT_ENCLOSE_DIFF)));
        let hvntm = shapes(&cell, Layer::Hvntm);
        assert_eq!(hvntm, vec![group.diffusion().grow(HVNTM_ENCLOSE_NDIFF)]);
        assert!(shapes(&cell, Layer::Psdm).is_empty() && shapes(&cell, Layer::Nwell).is_empty());
    }

    #[test]
    fn pfet_group_leaves_the_well_to_its_ring() {
        let mut cell = Cell::new("group");
        let group = Group::side_by_side(&mut cell, &devices(PFET), 0, 0, SIDE_GAP);
        assert!(shapes(&cell, Layer::Psdm).contains(&group.diffusion().grow(IMPLANT_ENCLOSE_DIFF)));
        assert!(shapes(&cell, Layer::Nwell).is_empty() && shapes(&cell, Layer::Hvntm).is_empty());
    }

    #[test]
    fn stacked_fingers_keep_their_sizes_and_gap() {
        for device in [NFET, PFET] {
            let mut cell = Cell::new("stack");
            let stack: Vec<Mos> = [(1000, 500), (2000, 500), (420, 505)].iter().map(|&(w, l)| Mos::new(device, w, l)).collect();
            let group = Group::stacked(&mut cell, &stack, 0, 0);
            let mut found = gates(&cell);
            found.sort_by_key(|gate| gate.y0);
            let sizes: Vec<(i64, i64)> = found.iter().map(|gate| (gate.height(), gate.width())).collect();
            assert_eq!(sizes, [(1000, 500), (2000, 500), (420, 505)]);
            assert!(group.fingers.windows(2).all(|pair| pair[1].diffusion.y0 - pair[0].diffusion.y1 == STACK_GAP));
        }
    }

    #[test]
    #[should_panic(expected = "below 300")]
    fn fingers_just_closer_than_the_side_gap_are_refused() {
        Group::side_by_side(&mut Cell::new("group"), &devices(PFET), 0, 0, SIDE_GAP - GRID);
    }

    #[test]
    #[should_panic(expected = "not both")]
    fn mixed_group_is_refused() {
        let mixed = [Mos::new(NFET, 1000, 500), Mos::new(PFET, 1000, 500)];
        Group::side_by_side(&mut Cell::new("group"), &mixed, 0, 0, SIDE_GAP);
    }

    fn closed(cell: &Cell, ring: &GuardRing) {
        let taps = shapes(cell, Layer::Tap);
        assert_eq!(taps.len(), 4);
        let area: i64 = taps.iter().map(|side| side.width() * side.height()).sum();
        let hole = ring.hole();
        assert_eq!(area, ring.outside.width() * ring.outside.height() - hole.width() * hole.height());
        let licons = shapes(cell, Layer::Licon);
        let li = shapes(cell, Layer::Li);
        for side in &taps {
            assert!(licons.iter().any(|c| side.intersection(c) == Some(*c)));
            assert!(li.contains(side));
        }
    }

    #[test]
    fn rings_are_closed_and_contacted_on_every_side() {
        for (around, tap, other) in [(Polarity::N, Layer::Psdm, Layer::Nsdm), (Polarity::P, Layer::Nsdm, Layer::Psdm)] {
            let mut cell = Cell::new("ring");
            let ring = GuardRing::draw(&mut cell, Rect::new(0, 0, 10000, 4005), 505, around);
            closed(&cell, &ring);
            assert!(cell.shapes.iter().all(|(_, rect)| rect.on_grid()));
            let implant = shapes(&cell, tap).into_iter().reduce(|sum, rect| sum.union(&rect)).unwrap();
            assert_eq!(implant, ring.outside.grow(IMPLANT_ENCLOSE_TAP));
            assert!(shapes(&cell, other).is_empty());
        }
    }

    #[test]
    fn pfet_ring_brings_its_thick_oxide_well() {
        let mut cell = Cell::new("ring");
        let ring = GuardRing::draw(&mut cell, Rect::new(0, 0, 10000, 4000), 505, Polarity::P);
        let well = ring.outside.grow(HV_NWELL_ENCLOSE_NTAP);
        assert_eq!(ring.well, Some(well));
        assert_eq!(shapes(&cell, Layer::Nwell), vec![well]);
        assert_eq!(shapes(&cell, Layer::Hvi), vec![well]);
        let mut substrate = Cell::new("ring");
        assert_eq!(GuardRing::draw(&mut substrate, Rect::new(0, 0, 10000, 4000), 505, Polarity::N).well, None);
        assert!(shapes(&substrate, Layer::Nwell).is_empty());
    }

    #[test]
    fn ring_around_a_group_and_its_tie() {
        let mut cell = Cell::new("ring");
        let group = Group::side_by_side(&mut cell, &devices(NFET), 0, 0, SIDE_GAP);
        let ring = GuardRing::draw(&mut cell, group.extent().grow(500), 505, Polarity::N);
        assert!(group.fingers.iter().all(|finger| ring.hole().union(&finger.extent) == ring.hole()));
        let corner = ring.tie(&mut cell);
        assert!(ring.outside.ring(505).iter().any(|side| side.union(&corner) == *side));
        let mcons: Vec<Rect> = shapes(&cell, Layer::Mcon).into_iter().filter(|c| corner.intersection(c) == Some(*c)).collect();
        assert_eq!(mcons.len(), 1);
        assert!(mcons[0].x0 - corner.x0 >= MET1_ENCLOSE_MCON && corner.y1 - mcons[0].y1 >= MET1_ENCLOSE_MCON);
    }

    #[test]
    #[should_panic(expected = "below 410")]
    fn ring_just_under_one_contact_is_refused() {
        GuardRing::draw(&mut Cell::new("ring"), Rect::new(0, 0, 1000, 1000), TAP_RING_MIN_WIDTH - GRID, Polarity::N);
    }

    #[test]
    #[should_panic(expected = "below 500")]
    fn gate_just_under_the_hv_length_is_refused() {
        Mos::new(PFET, 1000, HV_GATE_LENGTH - GRID);
    }

    #[test]
    #[should_panic(expected = "below 420")]
    fn finger_just_under_the_narrowest_is_refused() {
        Mos::new(PFET, NARROWEST - GRID, 1000);
    }

    #[test]
    #[should_panic(expected = "no MOS generator")]
    fn thin_oxide_device_is_refused() {
        Mos::new("sky130_fd_pr__pfet_01v8", 1000, 1000);
    }
}
