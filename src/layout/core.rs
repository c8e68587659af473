use super::geometry::{contact_array, snap_down, Cell, Layer, Library, Rect};
use super::rules::*;
use super::array;
use crate::description::{Core, PnpArray};

fn port(cell: &Cell, text: &str) -> Rect {
    cell.label_rect(text).unwrap_or_else(|| panic!("{} has no {text} port", cell.name))
}

/// The PNP array on the left and the mirror on the right, each output routed to its emitter on met3.
/// The two children come already drawn, so the block reuses the libraries of their own cells.
pub fn draw(core: &Core, pnp_array: &PnpArray, array_library: &Library, bias_library: &Library) -> Library {
    let array_cell = array_library.top();
    let bias_cell = bias_library.top();
    let route = core.route_width_nm;

    // PLACEMENT
    // The rings stand spacing_nm apart and the two cells share one centre line.
    let array_ring = array::ring_outline(pnp_array);
    let bias_ring = bias_cell.outline(Layer::Tap).expect("mirror ring");
    let bias_x = array_ring.x1 + core.spacing_nm - bias_ring.x0;
    let array_height = array_library.bounding_box(array_cell).height();
    let bias_height = bias_library.bounding_box(bias_cell).height();
    let offset = snap_down((bias_height - array_height) / 2);
    let (array_y, bias_y) = if offset >= 0 { (offset, 0) } else { (0, -offset) };

    let mut top = Cell::new(&core.cell);
    top.place(&pnp_array.cell, 0, array_y);
    top.place(&bias_cell.name, bias_x, bias_y);
    let in_array = |rect: Rect| rect.shift(0, array_y);
    let in_bias = |rect: Rect| rect.shift(bias_x, bias_y);
    let array_box = in_array(array_library.bounding_box(array_cell));
    let bias_box = in_bias(bias_library.bounding_box(bias_cell));
    let upper = bias_box.y1.max(array_box.y1 + route);
    let lower = bias_box.y0.min(array_box.y0 - route);

    // EMITTER ROUTES
    // Each emitter leaves its edge of the array, turns onto its bus just outside the array,
    // and goes on to the block's edge as the port.
    let vias = |landing: Rect| {
        let vias = contact_array(landing, VIA2_SIZE, VIA2_SPACE, MET2_ENCLOSE_VIA2.max(MET3_ENCLOSE_VIA2));
        assert!(!vias.is_empty(), "no via2 fits {landing:?}");
        vias
    };

    let e1 = in_array(port(array_cell, "E1"));
    let io1 = in_bias(port(bias_cell, "IO1"));
    let x = snap_down((e1.x0 + e1.x1 - route) / 2);
    let run = Rect::new(x, array_box.y1, io1.x1, array_box.y1 + route);
    let landing = run.y1.min(bias_box.y1);
    top.add(Layer::Met3, run);
    top.add(Layer::Met3, Rect::new(io1.x0, landing - route, io1.x1, run.y1));
    top.add_all(Layer::Via2, vias(Rect::new(io1.x0, landing - route, io1.x1, landing)));
    top.add(Layer::Met3, Rect::new(x, array_box.y1 - route, x + route, upper));
    top.label("E1", Layer::Met3, Rect::new(x, upper - route, x + route, upper));

    let e2 = in_array(port(array_cell, "E2"));
    let io2 = in_bias(port(bias_cell, "IO2"));
    let x = snap_down((e2.x0 + e2.x1 - route) / 2);
    let run = Rect::new(x, array_box.y0 - route, io2.x1, array_box.y0);
    let landing = run.y0.max(bias_box.y0);
    top.add(Layer::Met3, run);
    top.add(Layer::Met3, Rect::new(io2.x0, run.y0, io2.x1, landing + route));
    top.add_all(Layer::Via2, vias(Rect::new(io2.x0, landing, io2.x1, landing + route)));
    top.add(Layer::Met3, Rect::new(x, lower, x + route, array_box.y0 + route));
    top.label("E2", Layer::Met3, Rect::new(x, lower, x + route, lower + route));

    // PORTS
    // The children's port shapes are drawn again here, because a port is labelled in the top cell.
    for (text, layer, rect) in [
        ("VDD", Layer::Met1, in_bias(port(bias_cell, "VDD"))),
        ("VSS", Layer::Met1, in_array(port(array_cell, "VSS"))),
        ("IREF", Layer::Met2, in_bias(port(bias_cell, "IREF"))),
    ] {
        top.add(layer, rect);
        top.label(text, layer, rect);
    }

    top.translate(0, -lower);
    let mut cells = array_library.cells.clone();
    cells.extend(bias_library.cells.iter().cloned());
    cells.push(top);
    Library::assemble(cells)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::description::tests_support::{array, bias, core, MIRROR};
    use crate::description::Bias;

    fn draw_all(core: &Core, pnp_array: &PnpArray, mirror: &Bias) -> Library {
        draw(core, pnp_array, &array::draw(pnp_array), &crate::layout::bias::draw(mirror))
    }

    fn library(width: i64, placement: &str) -> Library {
        let mut mirror = bias(placement);
        mirror.finger_width_nm = width;
        draw_all(&core(), &array(["222", "212", "222"]), &mirror)
    }

    fn shapes(library: &Library, layer: Layer) -> Vec<Rect> {
        library.flatten(library.top()).into_iter().filter(|(l, _)| *l == layer).map(|(_, rect)| rect).collect()
    }

    #[test]
    fn cells_start_at_the_origin_on_the_grid() {
        for (width, placement) in [(2250, MIRROR), (1000, "DABRRBAD"), (8000, MIRROR)] {
            library(width, placement).assert_on_grid_from_origin();
        }
    }

    #[test]
    fn names_are_unique_and_children_come_first() {
        let library = library(2250, MIRROR);
        let names: Vec<&str> = library.cells.iter().map(|cell| cell.name.as_str()).collect();
        assert_eq!(names, ["magpie_pnp_unit", "magpie_pnp_array", "magpie_bias", "magpie_dveb_core"]);
    }

    #[test]
    fn rings_stand_the_spacing_apart() {
        let library = library(2250, MIRROR);
        let top = library.top();
        let ring = |name: &str| {
            let instance = top.instances.iter().find(|instance| instance.cell == name).unwrap();
            library.cell(name).unwrap().outline(Layer::Tap).unwrap().shift(instance.x, instance.y)
        };
        let (left, right) = (ring("magpie_pnp_array"), ring("magpie_bias"));
        assert_eq!(right.x0 - left.x1, core().spacing_nm);
        assert!(core().spacing_nm >= HV_NWELL_SPACE_PTAP + HV_NWELL_ENCLOSE_NTAP);
    }

    #[test]
    fn ports_are_labelled_on_metal_at_the_edges() {
        for (width, placement) in [(2250, MIRROR), (1000, "DABRRBAD")] {
            let library = library(width, placement);
            let top = library.top();
            let bounds = library.bounding_box(top);
            let mut texts: Vec<&str> = top.labels.iter().map(|label| label.text.as_str()).collect();
            texts.sort();
            assert_eq!(texts, ["E1", "E2", "IREF", "VDD", "VSS"]);
            assert_eq!(top.label_rect("E1").unwrap().y1, bounds.y1);
            assert_eq!(top.label_rect("E2").unwrap().y0, bounds.y0);
            // VSS on the array's ring, whose implant alone reaches the left edge
            assert_eq!(top.label_rect("VSS").unwrap().x0, bounds.x0 + IMPLANT_ENCLOSE_TAP);
        }
    }

    #[test]
    fn each_emitter_lands_on_its_own_bus() {
        for (width, placement) in [(2250, MIRROR), (1000, "DABRRBAD")] {
            let library = library(width, placement);
            let top = library.top();
            let bias = top.instances.iter().find(|instance| instance.cell == "magpie_bias").unwrap();
            let bus = |text: &str| {
                let end = library.cell("magpie_bias").unwrap().label_rect(text).unwrap().shift(bias.x, bias.y);
                let height = library.bounding_box(library.cell("magpie_bias").unwrap()).height();
                Rect::new(end.x0, bias.y, end.x1, bias.y + height)
            };
            let vias = shapes(&library, Layer::Via2);
            let landed = |bus: Rect| vias.iter().filter(|via| bus.intersection(via) == Some(**via)).count();
            let all_top: Vec<Rect> = top.shapes.iter().filter(|(l, _)| *l == Layer::Via2).map(|(_, r)| *r).collect();
            assert_eq!(all_top.len(), 4, "{placement}");
            assert_eq!(landed(bus("IO1")), 2);
            assert_eq!(landed(bus("IO2")), 2);
            assert_eq!(landed(bus("IREF")), 0);
        }
    }

    #[test]
    fn thick_oxide_well_keeps_clear_of_the_pnp_wells() {
        for (width, placement) in [(2250, MIRROR), (1000, "DABRRBAD")] {
            let mut mirror = bias(placement);
            mirror.finger_width_nm = width;
            let mut close = core();
            close.spacing_nm = HV_NWELL_SPACE_PTAP + HV_NWELL_ENCLOSE_NTAP;
            let library = draw_all(&close, &array(["222", "212", "222"]), &mirror);
            let top = library.top();
            let placed = |name: &str| top.instances.iter().find(|instance| instance.cell == name).unwrap();
            let bias_at = placed("magpie_bias");
            let hv = library.cell("magpie_bias").unwrap().outline(Layer::Nwell).unwrap().shift(bias_at.x, bias_at.y);
            let array_at = placed("magpie_pnp_array");
            let array_cell = library.cell("magpie_pnp_array").unwrap();
            let nearest = library
                .flatten(array_cell)
                .iter()
                .filter(|(layer, _)| *layer == Layer::Nwell)
                .map(|(_, well)| hv.x0 - well.shift(array_at.x, array_at.y).x1)
                .min()
                .unwrap();
            assert!(nearest >= HV_NWELL_SPACE, "{nearest}");
        }
    }
}
