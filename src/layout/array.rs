use super::geometry::{contact_array, snap_down, Cell, Layer, Library, Rect};
use super::pnp::PnpUnit;
use super::rules::*;
use crate::description::PnpArray;

pub const UNIT_CELL: &str = "magpie_pnp_unit";

/// Outer edge of the array's guard ring, from the sizes alone, so a cell above can place the array
/// the same way whether or not the ring is drawn.
pub fn ring_outline(array: &PnpArray) -> Rect {
    let pitch = PnpUnit::new(array.emitter_side_nm()).pitch();
    let margin = array.ring_gap_nm + array.ring_width_nm + IMPLANT_ENCLOSE_TAP;
    Rect::new(margin, margin, margin + 3 * pitch, margin + 3 * pitch).grow(array.ring_gap_nm + array.ring_width_nm)
}

/// The common-centroid PNP array with its substrate guard ring.
pub fn draw(array: &PnpArray) -> Library {
    let unit = PnpUnit::new(array.emitter_side_nm());
    let pitch = unit.pitch();
    let gap = array.ring_gap_nm;
    let ring = array.ring_width_nm;
    let route = array.route_width_nm;

    // the outer implant edge sits on the origin
    let margin = gap + ring + IMPLANT_ENCLOSE_TAP;
    let footprint = Rect::new(margin, margin, margin + 3 * pitch, margin + 3 * pitch);
    let centre = |(column, row): (i64, i64)| {
        (footprint.x0 + unit.half_pitch + column * pitch, footprint.y0 + unit.half_pitch + row * pitch)
    };

    let mut top = Cell::new(&array.cell);

    // UNITS
    let mut units = array.positions('1');
    units.extend(array.positions('2'));
    for position in &units {
        let (x, y) = centre(*position);
        top.place(UNIT_CELL, x, y);
    }

    // GUARD RING
    let ring_outer = footprint.grow(gap + ring);
    for side in ring_outer.ring(ring) {
        top.add(Layer::Tap, side);
        top.add(Layer::Li, side);
        top.add_all(Layer::Licon, contact_array(side, LICON_SIZE, LICON_SPACE, TAP_ENCLOSE_LICON));
        top.add_all(Layer::Mcon, contact_array(side, MCON_SIZE, MCON_SPACE, TAP_ENCLOSE_LICON));
    }

    // implant and met1 fill the gap, which keeps psd.2 and m1.2 clear at any gap
    let implant_outer = ring_outer.grow(IMPLANT_ENCLOSE_TAP);
    top.add_all(Layer::Psdm, implant_outer.ring(implant_outer.x1 - footprint.x1));
    top.add_all(Layer::Met1, ring_outer.ring(ring_outer.x1 - footprint.x1));

    // Q2 EMITTERS
    let corner_low = centre((0, 0));
    let corner_high = centre((2, 2));
    let loop_outer = Rect::new(corner_low.0, corner_low.1, corner_high.0, corner_high.1).grow(route / 2);
    top.add_all(Layer::Met2, loop_outer.ring(route));

    // EMITTER STRAPS
    let plate = unit.emitter_plate();
    let (q1_x, q1_y) = centre((1, 1));
    let (q2_x, q2_y) = centre((1, 0));
    let vias = contact_array(plate, VIA2_SIZE, VIA2_SPACE, MET2_ENCLOSE_VIA2.max(MET3_ENCLOSE_VIA2));
    for (x, y) in [(q1_x, q1_y), (q2_x, q2_y)] {
        top.add(Layer::Met3, plate.shift(x, y));
        top.add_all(Layer::Via2, vias.iter().map(|via| via.shift(x, y)));
    }
    let e1 = Rect::new(q1_x - route / 2, q1_y, q1_x + route / 2, implant_outer.y1);
    let e2 = Rect::new(q2_x - route / 2, implant_outer.y0, q2_x + route / 2, q2_y);
    top.add(Layer::Met3, e1);
    top.add(Layer::Met3, e2);

    // PORTS
    top.label("E1", Layer::Met3, Rect::new(e1.x0, e1.y1 - route, e1.x1, e1.y1));
    top.label("E2", Layer::Met3, Rect::new(e2.x0, e2.y0, e2.x1, e2.y0 + route));
    let left = ring_outer.ring(ring)[2];
    let low = snap_down(left.centre().1 - ring / 2);
    top.label("VSS", Layer::Met1, Rect::new(left.x0, low, left.x1, low + ring));

    Library { cells: vec![unit.draw(UNIT_CELL), top] }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::description::tests_support::array;

    #[test]
    fn nine_units_and_a_ring() {
        let library = draw(&array(["222", "212", "222"]));
        let top = library.top();
        assert_eq!(top.instances.len(), 9);
        assert_eq!(top.shapes.iter().filter(|(layer, _)| *layer == Layer::Tap).count(), 4);
        let labels: Vec<_> = top.labels.iter().map(|label| label.text.as_str()).collect();
        assert_eq!(labels, ["E1", "E2", "VSS"]);
    }

    #[test]
    fn ring_outline_is_the_drawn_ring() {
        let sized = array(["222", "212", "222"]);
        let library = draw(&sized);
        assert_eq!(library.top().outline(Layer::Tap), Some(ring_outline(&sized)));
    }

    #[test]
    fn four_unit_cross() {
        let library = draw(&array(["020", "212", "020"]));
        assert_eq!(library.top().instances.len(), 5);
    }

    #[test]
    fn layout_starts_at_the_origin() {
        let library = draw(&array(["222", "212", "222"]));
        let bounds = library.bounding_box(library.top());
        assert_eq!((bounds.x0, bounds.y0), (0, 0));
        assert_eq!(bounds.width(), bounds.height());
    }
}
