use super::geometry::{contact_array, snap_down, Cell, Layer, Library, Rect};
use super::mos::{Finger, Mos};
use super::rules::*;
use crate::description::bias::{DUMMY, OUT_Q1, OUT_Q2, REFERENCE};
use crate::description::Bias;

/// The pfet mirror as one column of fingers in placement order, the first at the bottom.
/// Drains face left onto the output buses and sources face right onto the ring.
pub fn draw(bias: &Bias) -> Library {
    let mos = Mos::new(&bias.device, bias.finger_width_nm, bias.finger_length_nm);
    let route = bias.route_width_nm;
    let mut cell = Cell::new(&bias.cell);

    // FINGERS
    let fingers: Vec<(char, Finger)> = bias
        .placement
        .chars()
        .enumerate()
        .map(|(index, role)| (role, mos.draw_into(&mut cell, 0, index as i64 * mos.pitch())))
        .collect();
    let devices = fingers.iter().map(|(_, finger)| finger.extent).reduce(|sum, rect| sum.union(&rect)).expect("fingers");

    // RING AND WELL
    // IO2, IO1 and IREF run up the drain side on met2, in that order from the ring inwards
    let channel_x1 = devices.x0 - MET2_SPACE;
    let channel_x0 = channel_x1 - 3 * route - 2 * MET2_SPACE;
    let inside = Rect::new(channel_x0, devices.y0, devices.x1, devices.y1).grow(bias.ring_gap_nm);
    let ring = inside.grow(bias.ring_width_nm);
    let well = ring.grow(HV_NWELL_ENCLOSE_NTAP);
    for side in ring.ring(bias.ring_width_nm) {
        cell.add(Layer::Tap, side);
        cell.add(Layer::Li, side);
        cell.add(Layer::Met1, side);
        cell.add_all(Layer::Licon, contact_array(side, LICON_SIZE, LICON_SPACE, TAP_ENCLOSE_LICON));
        cell.add_all(Layer::Mcon, contact_array(side, MCON_SIZE, MCON_SPACE, TAP_ENCLOSE_LICON));
    }
    let implant = ring.grow(IMPLANT_ENCLOSE_TAP);
    cell.add_all(Layer::Nsdm, implant.ring(bias.ring_width_nm + 2 * IMPLANT_ENCLOSE_TAP));
    cell.add(Layer::Nwell, well);
    cell.add(Layer::Hvi, well); // hvnwell.9

    // OUTPUT BUSES
    let bus = |x0: i64| Rect::new(x0, well.y0, x0 + route, well.y1);
    let io2 = bus(channel_x0);
    let io1 = bus(channel_x0 + route + MET2_SPACE);
    let iref = bus(channel_x1 - route);
    cell.add_all(Layer::Met2, [io2, io1, iref]);

    // FINGER WIRING
    // Every output strap runs to the outermost bus, so the A and B drains see the same wire.
    let via = |cell: &mut Cell, strap: Rect, bus: Rect| {
        let landing = strap.intersection(&bus).expect("strap crosses its bus");
        let vias = contact_array(landing, VIA1_SIZE, VIA1_SPACE, MET1_ENCLOSE_VIA1.max(MET2_ENCLOSE_VIA1));
        assert!(!vias.is_empty(), "no via1 fits {landing:?}");
        cell.add_all(Layer::Via1, vias);
    };
    let strap_height = route.min(mos.width);
    for (role, finger) in &fingers {
        let (drain, source, gate) = (finger.drain, finger.source, finger.gate);
        if *role == DUMMY {
            cell.add(Layer::Li, Rect::new(ring.x0, drain.li.y0, drain.li.x1, drain.li.y1));
            cell.add(Layer::Li, Rect::new(source.li.x0, source.li.y0, ring.x1, gate.li.y1));
            continue;
        }
        cell.add(Layer::Li, Rect::new(source.li.x0, source.li.y0, ring.x1, source.li.y1));

        let target = match *role {
            OUT_Q1 => io1,
            OUT_Q2 => io2,
            REFERENCE => iref,
            other => panic!("placement letter {other} has no bus"),
        };
        let low = snap_down((drain.met1.y0 + drain.met1.y1 - strap_height) / 2);
        let strap = Rect::new(io2.x0, low, drain.met1.x1, low + strap_height);
        cell.add(Layer::Met1, strap);
        via(&mut cell, strap, target);

        let gate_strap = Rect::new(iref.x0, gate.met1.y0, gate.met1.x1, gate.met1.y1);
        cell.add(Layer::Met1, gate_strap);
        via(&mut cell, gate_strap, iref);
    }

    // PORTS
    cell.label("IO1", Layer::Met2, Rect::new(io1.x0, io1.y1 - route, io1.x1, io1.y1));
    cell.label("IO2", Layer::Met2, Rect::new(io2.x0, io2.y0, io2.x1, io2.y0 + route));
    cell.label("IREF", Layer::Met2, Rect::new(iref.x0, iref.y1 - route, iref.x1, iref.y1));
    let right = ring.ring(bias.ring_width_nm)[3];
    let low = snap_down(right.centre().1 - bias.ring_width_nm / 2);
    cell.label("VDD", Layer::Met1, Rect::new(right.x0, low, right.x1, low + bias.ring_width_nm));

    cell.translate(-well.x0, -well.y0);
    Library { cells: vec![cell] }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::description::tests_support::{bias, MIRROR};
    use crate::layout::mos::STACK_GAP;

    fn shapes(cell: &Cell, layer: Layer) -> Vec<Rect> {
        cell.shapes.iter().filter(|(l, _)| *l == layer).map(|(_, rect)| *rect).collect()
    }

    fn gates(cell: &Cell) -> Vec<Rect> {
        let diffusion = shapes(cell, Layer::Diff);
        let mut found: Vec<Rect> = shapes(cell, Layer::Poly)
            .iter()
            .flat_map(|poly| diffusion.iter().filter_map(move |diff| diff.intersection(poly)))
            .collect();
        found.sort_by_key(|gate| gate.y0);
        found
    }

    fn sized(width: i64, length: i64, placement: &str) -> Bias {
        let mut sized = bias(placement);
        sized.finger_width_nm = width;
        sized.finger_length_nm = length;
        sized.validate().unwrap();
        sized
    }

    const CASES: &[(i64, i64, &str)] = &[
        (2250, 18000, MIRROR),
        (1000, 500, "DABRRBAD"),
        (8000, 20000, "DDAAAAAAAAAAAAAAAABBRRRRBBAAAAAAAAAAAAAAAADD"),
        (1005, 2505, "DAADBRRBDAAD"),
        (4995, 12345, "DAAAABRRBAAAAD"),
        (8005, 20005, "DAADAAAAAABRRBAAAAAADAAD"),
    ];

    #[test]
    fn drawn_fingers_follow_the_sizes_and_the_placement() {
        for &(width, length, placement) in CASES {
            let library = draw(&sized(width, length, placement));
            let found = gates(library.top());
            assert_eq!(found.len(), placement.len(), "{placement}");
            for gate in &found {
                assert_eq!((gate.width(), gate.height()), (length, width));
            }
            // one column, first finger at the bottom, evenly stepped
            assert!(found.windows(2).all(|pair| pair[1].y0 - pair[0].y0 == width + STACK_GAP && pair[1].x0 == pair[0].x0));
        }
    }

    #[test]
    fn every_shape_on_grid_and_the_cell_at_the_origin() {
        for &(width, length, placement) in CASES {
            let library = draw(&sized(width, length, placement));
            let top = library.top();
            assert!(top.shapes.iter().all(|(_, rect)| rect.on_grid()));
            assert!(top.labels.iter().all(|label| label.rect.on_grid()));
            let bounds = library.bounding_box(top);
            assert_eq!((bounds.x0, bounds.y0), (0, 0));
            assert_eq!(shapes(top, Layer::Nwell), vec![bounds]);
            assert_eq!(shapes(top, Layer::Hvi), vec![bounds]);
        }
    }

    #[test]
    fn ring_is_closed_and_contacted_on_every_side() {
        let sized = sized(2250, 18000, MIRROR);
        let library = draw(&sized);
        let top = library.top();
        let taps = shapes(top, Layer::Tap);
        assert_eq!(taps.len(), 4);
        let outline = top.outline(Layer::Tap).unwrap();
        let area: i64 = taps.iter().map(|side| side.width() * side.height()).sum();
        let hole = outline.grow(-sized.ring_width_nm);
        assert_eq!(area, outline.width() * outline.height() - hole.width() * hole.height());
        for side in &taps {
            assert!(shapes(top, Layer::Licon).iter().any(|c| side.intersection(c) == Some(*c)));
        }

        // every finger lies inside the ring's hole
        let diffusion = shapes(top, Layer::Diff).into_iter().reduce(|sum, rect| sum.union(&rect)).unwrap();
        assert_eq!(hole.union(&diffusion), hole);
        assert_eq!(outline.grow(HV_NWELL_ENCLOSE_NTAP), library.bounding_box(top));
    }

    #[test]
    fn ports_are_labelled_on_metal() {
        let library = draw(&sized(2250, 18000, MIRROR));
        let top = library.top();
        let labels: Vec<(&str, Layer)> = top.labels.iter().map(|label| (label.text.as_str(), label.layer)).collect();
        assert_eq!(labels, [("IO1", Layer::Met2), ("IO2", Layer::Met2), ("IREF", Layer::Met2), ("VDD", Layer::Met1)]);
        let bounds = library.bounding_box(top);
        assert_eq!(top.label_rect("IO1").unwrap().y1, bounds.y1);
        assert_eq!(top.label_rect("IO2").unwrap().y0, bounds.y0);
    }

    #[test]
    fn output_straps_are_equal() {
        let sized = sized(2250, 18000, MIRROR);
        let library = draw(&sized);
        let top = library.top();
        let io2 = top.label_rect("IO2").unwrap();
        let straps: Vec<Rect> = shapes(top, Layer::Met1).into_iter().filter(|strap| strap.x0 == io2.x0).collect();
        // the A, B and R drains
        assert_eq!(straps.len(), 20);
        assert!(straps.iter().all(|strap| strap.width() == straps[0].width() && strap.height() == sized.route_width_nm));
        // one via per drain and per gate strap, on its own bus only
        assert_eq!(shapes(top, Layer::Via1).len(), 40);
    }

    #[test]
    fn dummies_are_tied_in_li_and_take_no_strap() {
        let library = draw(&sized(2250, 18000, MIRROR));
        let top = library.top();
        let ring = top.outline(Layer::Tap).unwrap();
        let tied = shapes(top, Layer::Li).into_iter().filter(|li| li.x0 == ring.x0).count();
        assert_eq!(tied, 3 + 2); // three sides of the ring and the two dummy drains
    }

    #[test]
    fn gate_contacts_keep_their_rule_in_the_mirror() {
        let library = draw(&sized(2250, 18000, MIRROR));
        let top = library.top();
        let psdm = shapes(top, Layer::Psdm);
        let diffusion = shapes(top, Layer::Diff);
        let gate_contacts: Vec<Rect> = shapes(top, Layer::Licon)
            .into_iter()
            .filter(|c| diffusion.iter().all(|diff| diff.intersection(c).is_none()))
            .filter(|c| shapes(top, Layer::Poly).iter().any(|poly| poly.intersection(c) == Some(*c)))
            .collect();
        assert_eq!(gate_contacts.len(), 22 * 52);
        let nearest = gate_contacts
            .iter()
            .flat_map(|c| psdm.iter().map(move |implant| (c.y0 - implant.y1).max(implant.y0 - c.y1)))
            .min()
            .unwrap();
        assert_eq!(nearest, POLY_LICON_SPACE_PSDM);
    }

    #[test]
    fn narrowest_ring_gap_keeps_the_implants_apart() {
        let mut mirror = sized(2250, 18000, MIRROR);
        mirror.ring_gap_nm = HV_DIFF_SPACE_TAP;
        mirror.validate().unwrap();
        let library = draw(&mirror);
        let top = library.top();
        let hole = top.outline(Layer::Tap).unwrap().grow(-mirror.ring_width_nm);
        let diffusion = shapes(top, Layer::Diff).into_iter().reduce(|sum, rect| sum.union(&rect)).unwrap();
        let psdm = shapes(top, Layer::Psdm).into_iter().reduce(|sum, rect| sum.union(&rect)).unwrap();
        let nsdm_hole = hole.grow(-IMPLANT_ENCLOSE_TAP);
        let inset = |outer: Rect, inner: Rect| (inner.x0 - outer.x0).min(inner.y0 - outer.y0).min(outer.x1 - inner.x1).min(outer.y1 - inner.y1);
        assert!(inset(hole, diffusion) >= HV_DIFF_SPACE_TAP);
        assert!(inset(hole, psdm) >= IMPLANT_SPACE_OPPOSITE);
        assert!(inset(nsdm_hole, diffusion) >= IMPLANT_SPACE_OPPOSITE);
    }

    #[test]
    #[should_panic(expected = "no bus")]
    fn unknown_placement_letter_is_refused() {
        let mut mirror = bias(MIRROR);
        mirror.placement = "DAAAAAAAABRXBAAAAAAAAD".into();
        draw(&mirror);
    }
}
