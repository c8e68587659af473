use super::geometry::{contact_array, snap_down, Cell, Layer, Library, Orientation, Rect};
use super::rules::*;
use crate::description::Frontend;

/// The pair's ports that reach the top cell's edges, with the side each one leaves on.
const EDGE_PORTS: [(&str, Side); 7] = [
    ("CLK", Side::Both),
    ("VDD", Side::Both),
    ("VSS", Side::Both),
    ("VH1", Side::Left),
    ("VH2", Side::Right),
    ("E1", Side::Left),
    ("E2", Side::Right),
];

#[derive(Clone, Copy, PartialEq)]
enum Side {
    Left,
    Right,
    Both,
}

fn label_rects(cell: &Cell, text: &str) -> Vec<Rect> {
    cell.labels.iter().filter(|label| label.text == text).map(|label| label.rect).collect()
}

fn label_layer(cell: &Cell, text: &str) -> Layer {
    cell.labels
        .iter()
        .find(|label| label.text == text)
        .map(|label| label.layer)
        .unwrap_or_else(|| panic!("{} has no {text} port", cell.name))
}

fn via_stack(cell: &mut Cell, landing: Rect, cuts: &[(Layer, i64, i64, i64)]) {
    for &(layer, size, space, enclosure) in cuts {
        let placed = contact_array(landing, size, space, enclosure);
        assert!(!placed.is_empty(), "no {layer:?} fits {landing:?}");
        cell.add_all(layer, placed);
    }
}

fn via3(cell: &mut Cell, landing: Rect) {
    via_stack(cell, landing, &[(Layer::Via3, VIA3_SIZE, VIA3_SPACE, MET3_ENCLOSE_VIA3.max(MET4_ENCLOSE_VIA3))]);
}

/// met1 up to met3 through met2.
fn via12(cell: &mut Cell, landing: Rect) {
    cell.add(Layer::Met2, landing);
    via_stack(
        cell,
        landing,
        &[
            (Layer::Via1, VIA1_SIZE, VIA1_SPACE, MET1_ENCLOSE_VIA1.max(MET2_ENCLOSE_VIA1)),
            (Layer::Via2, VIA2_SIZE, VIA2_SPACE, MET2_ENCLOSE_VIA2.max(MET3_ENCLOSE_VIA2)),
        ],
    );
}

/// The switch pair on top and the DC core below it, turned a quarter so that its emitters leave on
/// the left and the right at the height of the array's centre, which sits on the pair's centre line.
/// Each emitter runs out to its own side and up a met4 column into the pair's emitter track, so the
/// two emitter routes are mirror images. VDD and VSS run on met3 rails above and below the core and up
/// columns on both sides into the pair's tracks, and every port leaves at the block's edges.
pub fn draw(name: &str, frontend: &Frontend, array_cell: &str, core_library: &Library, pair_library: &Library) -> Library {
    let core_cell = core_library.top();
    let pair_cell = pair_library.top();
    let route = frontend.route_width_nm;
    let spacing = frontend.spacing_nm;
    let mut top = Cell::new(name);

    // PLACEMENT
    let pair_box = pair_library.bounding_box(pair_cell);
    assert_eq!((pair_box.x0, pair_box.y0), (0, 0), "the pair starts at the origin");
    let axis = pair_box.x1 / 2;
    assert_eq!(axis % GRID, 0, "the pair's centre line is off the grid");
    let mirrored = |x: i64| 2 * axis - x;
    let reflect = |rect: Rect| Rect::new(mirrored(rect.x1), rect.y0, mirrored(rect.x0), rect.y1);
    top.place(&pair_cell.name, 0, 0);

    let core_box = core_library.bounding_box(core_cell);
    let array = core_cell
        .instances
        .iter()
        .find(|instance| instance.cell == array_cell)
        .unwrap_or_else(|| panic!("the core places no {array_cell}"));
    let array_box = array.transform(core_library.bounding_box(core_library.cell(&array.cell).expect("array cell")));
    let turn = Orientation::Rotate90;
    let core_top = -(2 * spacing + route);
    let core_x = snap_down(axis + array_box.centre().1);
    let core_y = core_top - core_box.x1;
    top.place_oriented(&core_cell.name, core_x, core_y, turn);
    let in_core = |rect: Rect| turn.apply(rect).shift(core_x, core_y);
    let core_port = |text: &str| in_core(core_cell.label_rect(text).unwrap_or_else(|| panic!("core has no {text} port")));

    // SIDE COLUMNS
    // From the pair outward: the emitter, VDD and VSS, each a met4 column a spacing apart.
    let pitch = route + spacing;
    let column = |index: i64| (-index * pitch, -index * pitch + route); // left edge and right edge
    let edge = -3 * pitch;
    let vdd_rail = Rect::new(column(2).0, core_top + spacing, mirrored(column(2).0), core_top + spacing + route);
    let vss_rail = Rect::new(column(3).0, core_y - spacing - route, mirrored(column(3).0), core_y - spacing);
    assert!(vdd_rail.y1 + spacing <= pair_box.y0, "the VDD rail runs into the pair");
    top.add(Layer::Met3, vdd_rail);
    top.add(Layer::Met3, vss_rail);

    // PAIR TRACKS
    // Each port track of the pair goes on to the block's edge on met3 at its own height.
    let mut tracks: Vec<(String, Rect)> = Vec::new();
    for (text, side) in EDGE_PORTS {
        for rect in label_rects(pair_cell, text) {
            let left = rect.x0 == pair_box.x0;
            assert!(left || rect.x1 == pair_box.x1, "{text} of the pair is not at its edge");
            let wanted = match side {
                Side::Both => true,
                Side::Left => left,
                Side::Right => !left,
            };
            assert!(wanted, "{text} of the pair is on the wrong side");
            let outer = if text.starts_with('E') { column(1).0 } else { edge };
            let track = if left { Rect::new(outer, rect.y0, rect.x1, rect.y1) } else { reflect(Rect::new(outer, rect.y0, reflect(rect).x1, rect.y1)) };
            top.add(label_layer(pair_cell, text), track);
            tracks.push((text.into(), track));
        }
    }
    let track = |text: &str, left: bool| {
        tracks
            .iter()
            .find(|(name, rect)| name == text && (rect.x0 < axis) == left)
            .map(|(_, rect)| *rect)
            .unwrap_or_else(|| panic!("no {text} track"))
    };

    // EMITTERS
    let e1 = core_port("E1");
    let e2 = core_port("E2");
    assert_eq!((e1.y0, e1.y1), (e2.y0, e2.y1), "the core's emitters leave at different heights");
    assert_eq!(reflect(e1), e2, "the core's emitters are not mirror images about the pair's centre line");
    let (column_x0, column_x1) = column(1);
    let run = Rect::new(column_x0, e1.y0, e1.x1, e1.y1);
    let rise = Rect::new(column_x0, e1.y0, column_x1, track("E1", true).y1);
    let landings = [
        Rect::new(rise.x0, e1.y0, rise.x1, e1.y1),
        Rect::new(rise.x0, track("E1", true).y0, rise.x1, track("E1", true).y1),
    ];
    for rect in [run, reflect(run)] {
        top.add(Layer::Met3, rect);
    }
    for rect in [rise, reflect(rise)] {
        top.add(Layer::Met4, rect);
    }
    for landing in landings {
        via3(&mut top, landing);
        via3(&mut top, reflect(landing));
    }

    // SUPPLIES
    // The core's VDD and VSS sit on its rings at the centre line, and go straight out to their rails.
    let vdd = core_port("VDD");
    let vss = core_port("VSS");
    assert_eq!(label_layer(core_cell, "VDD"), Layer::Met1, "the core's VDD is not on met1");
    assert_eq!(label_layer(core_cell, "VSS"), Layer::Met1, "the core's VSS is not on met1");
    top.add(Layer::Met1, Rect::new(vdd.x0, vdd.y0, vdd.x1, vdd_rail.y1));
    via12(&mut top, Rect::new(vdd.x0, vdd_rail.y0, vdd.x1, vdd_rail.y1));
    top.add(Layer::Met1, Rect::new(vss.x0, vss_rail.y0, vss.x1, vss.y1));
    via12(&mut top, Rect::new(vss.x0, vss_rail.y0, vss.x1, vss_rail.y1));
    for (rail, index, text) in [(vdd_rail, 2, "VDD"), (vss_rail, 3, "VSS")] {
        let pair_track = track(text, true);
        let rise = Rect::new(column(index).0, rail.y0, column(index).1, pair_track.y1);
        for rect in [rise, reflect(rise)] {
            top.add(Layer::Met4, rect);
        }
        for landing in [Rect::new(rise.x0, rail.y0, rise.x1, rail.y1), Rect::new(rise.x0, pair_track.y0, rise.x1, pair_track.y1)] {
            via3(&mut top, landing);
            via3(&mut top, reflect(landing));
        }
    }

    // REFERENCE
    let iref = core_port("IREF");
    let iref_layer = label_layer(core_cell, "IREF");
    let iref_run = Rect::new(edge, iref.y0, iref.x1, iref.y1);
    top.add(iref_layer, iref_run);

    // PORTS AND PROBES
    for (text, left) in [("CLK", true), ("CLK", false), ("VDD", true), ("VDD", false), ("VSS", true), ("VSS", false), ("VH1", true), ("VH2", false)] {
        let rect = track(text, left);
        let end = if left { Rect::new(rect.x0, rect.y0, rect.x0 + route, rect.y1) } else { Rect::new(rect.x1 - route, rect.y0, rect.x1, rect.y1) };
        top.label(text, Layer::Met3, end);
    }
    top.label("IREF", iref_layer, Rect::new(edge, iref.y0, edge + iref.height(), iref.y1));
    top.probe("E1", Layer::Met3, landings[0]);
    top.probe("E2", Layer::Met3, reflect(landings[0]));
    for text in ["G1", "G2"] {
        let rect = pair_cell.label_rect(text).unwrap_or_else(|| panic!("the pair has no {text} port"));
        let layer = label_layer(pair_cell, text);
        top.add(layer, rect);
        top.probe(text, layer, rect);
    }

    let mut cells = core_library.cells.clone();
    cells.extend(pair_library.cells.iter().filter(|cell| core_library.cell(&cell.name).is_none()).cloned());
    cells.push(top);
    let mut library = Library::assemble(cells);
    library.to_origin();
    library
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::blocks;
    use crate::description::tests_support::sized;

    fn whole() -> Library {
        blocks::frontend(&sized(), "frontend.sized.toml").pop().expect("top cell").library
    }

    #[test]
    fn ports_at_the_edges_and_probes_on_metal() {
        let library = whole();
        let top = library.top();
        let bounds = library.bounding_box(top);
        let mut ports: Vec<&str> = top.labels.iter().filter(|label| label.port).map(|label| label.text.as_str()).collect();
        ports.sort();
        ports.dedup();
        assert_eq!(ports, ["CLK", "IREF", "VDD", "VH1", "VH2", "VSS"]);
        for label in top.labels.iter().filter(|label| label.port) {
            assert!(label.rect.x0 == bounds.x0 || label.rect.x1 == bounds.x1, "{label:?}");
        }
        let mut probes: Vec<&str> = top.labels.iter().filter(|label| !label.port).map(|label| label.text.as_str()).collect();
        probes.sort();
        assert_eq!(probes, ["E1", "E2", "G1", "G2"]);
    }

    #[test]
    fn array_sits_on_the_centre_line_below_the_pair() {
        let library = whole();
        let top = library.top();
        let find = |name: &str| top.instances.iter().find(|instance| instance.cell == name).unwrap();
        let pair = find("magpie_switch_pair");
        let pair_box = pair.transform(library.bounding_box(library.cell("magpie_switch_pair").unwrap()));
        let core = find("magpie_dveb_core");
        let core_cell = library.cell("magpie_dveb_core").unwrap();
        let array = core_cell.instances.iter().find(|instance| instance.cell == "magpie_pnp_array").unwrap();
        let array_box = core.transform(array.transform(library.bounding_box(library.cell("magpie_pnp_array").unwrap())));
        assert!((array_box.centre().0 - pair_box.centre().0).abs() <= GRID);
        assert!(core.transform(library.bounding_box(core_cell)).y1 < pair_box.y0);
    }

    /// The met3 and met4 wiring, which carries the emitters, mirrors about the pair's centre line. The
    /// supply straps and the reference below met3 follow the core's own pins, which do not.
    #[test]
    fn upper_wiring_is_symmetric() {
        let library = whole();
        let top = library.top();
        let pair = top.instances.iter().find(|instance| instance.cell == "magpie_switch_pair").unwrap();
        let axis2 = pair.transform(library.bounding_box(library.cell("magpie_switch_pair").unwrap())).x0 * 2
            + library.bounding_box(library.cell("magpie_switch_pair").unwrap()).x1;
        let mut unmatched = Vec::new();
        let upper = [Layer::Met3, Layer::Via3, Layer::Met4];
        for (layer, rect) in top.shapes.iter().filter(|(layer, _)| upper.contains(layer)) {
            let image = Rect::new(axis2 - rect.x1, rect.y0, axis2 - rect.x0, rect.y1);
            if !top.shapes.contains(&(*layer, image)) {
                unmatched.push((*layer, *rect));
            }
        }
        assert_eq!(unmatched, []);
    }
}
