use super::geometry::{contact_array, snap_down, Cell, Layer, Library, Orientation, Rect};
use super::mim::{self, BOTTOM, TOP};
use super::rules::*;
use crate::description::Pair;

/// Ports of the boot switch, in the order their risers are placed.
pub const BOOT_PORTS: [&str; 5] = ["E", "VH", "CLK", "VDD", "VSS"];

/// Channel tracks from the switches upward. Each hold track runs out to the cell's edge between two VSS
/// tracks, because beside its emitter's track, or under the emitter capacitor's top plate terminal, it
/// coupled 16 fF and 6 fF across the open switch. Ports, risers and drops use the lowest track of a net.
const TRACKS: [&str; 6] = ["CLK", "VDD", "E", "VSS", "VH", "VSS"];

/// Height of the pads that carry a port up to met4, set by one via3 with its met3 enclosure.
const STACK: i64 = VIA3_SIZE + 2 * MET3_ENCLOSE_VIA3;

/// A piece of the pair's own wiring on one net, named as at the pair's ports.
#[derive(Debug, Clone, PartialEq)]
pub struct Wire {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

// GRID HELPERS
fn snap_up(value: i64) -> i64 {
    -snap_down(-value)
}

fn half(length: i64) -> i64 {
    snap_up((length + 1) / 2)
}

fn mirror(rect: Rect) -> Rect {
    Rect::new(-rect.x1, rect.y0, -rect.x0, rect.y1)
}

/// Net of the right half that mirrors a net of the left half.
fn partner(net: &str) -> String {
    match net {
        "E1" => "E2".into(),
        "VH1" => "VH2".into(),
        shared => shared.into(),
    }
}

/// Left-half name of a boot switch port.
fn left(port: &str) -> String {
    match port {
        "E" | "VH" => format!("{port}1"),
        shared => shared.into(),
    }
}

fn of_layer(shapes: &[(Layer, Rect)], layer: Layer) -> Vec<Rect> {
    shapes.iter().filter(|(l, _)| *l == layer).map(|(_, rect)| *rect).collect()
}

/// First of `obstacles` that comes closer than `space` to `rect`, grown by that space.
fn blocker(rect: &Rect, obstacles: &[Rect], space: i64) -> Option<Rect> {
    obstacles.iter().map(|obstacle| obstacle.grow(space)).find(|grown| grown.intersection(rect).is_some())
}

/// Cuts in `area` with their own enclosure along x and along y.
fn cuts(area: Rect, size: i64, space: i64, along_x: i64, along_y: i64) -> Vec<Rect> {
    let (x0, x1, y0, y1) = (area.x0 + along_x, area.x1 - along_x, area.y0 + along_y, area.y1 - along_y);
    if x1 - x0 < size || y1 - y0 < size {
        return Vec::new();
    }
    contact_array(Rect::new(x0, y0, x1, y1), size, space, 0)
}

// BOOT SWITCH PORTS
struct Port {
    name: &'static str,
    layer: Layer,
    label: Rect,
    metal: Rect, // the widest drawn shape under the label
}

fn boot_port(boot: &Library, shapes: &[(Layer, Rect)], name: &'static str) -> Port {
    let cell = boot.top();
    let label = cell.label_rect(name).unwrap_or_else(|| panic!("{} has no {name} port", cell.name));
    let layer = cell.labels.iter().find(|found| found.text == name).map(|found| found.layer).expect("labelled");
    assert!(
        matches!(layer, Layer::Met1 | Layer::Met2),
        "{name} of {} is on {layer:?}, and the pair lands on met1 and met2 ports only",
        cell.name
    );
    let metal = of_layer(shapes, layer)
        .into_iter()
        .filter(|rect| rect.intersection(&label) == Some(label))
        .max_by_key(|rect| rect.width() * rect.height())
        .unwrap_or_else(|| panic!("{name} of {} is labelled off its metal", cell.name));
    Port { name, layer, label, metal }
}

/// Pads and cuts that carry a port up to a met4 column, and the column itself up to the switch's top.
struct Riser {
    port: &'static str,
    net: String,
    pad: Rect,
    column: Rect,
    wires: Vec<Wire>,
}

/// What the boot switch holds near a riser, in its own frame.
struct Obstacles {
    met2: Vec<Rect>,
    met3: Vec<Rect>,
    met4: Vec<Rect>,
    capm: Vec<Rect>,
}

/// The cuts that join the port to its pad, none if the pad leaves no room.
fn port_cuts(port: &Port, pad: Rect) -> Vec<(Layer, Rect)> {
    let Some(area) = pad.intersection(&port.metal) else { return Vec::new() };
    match port.layer {
        Layer::Met1 => {
            let below = cuts(area, VIA1_SIZE, VIA1_SPACE, MET1_ENCLOSE_VIA1, MET1_ENCLOSE_VIA1);
            if below.is_empty() {
                return Vec::new();
            }
            let enclosure = MET2_ENCLOSE_VIA2.max(MET3_ENCLOSE_VIA2);
            let above = contact_array(pad, VIA2_SIZE, VIA2_SPACE, enclosure);
            let mut all: Vec<(Layer, Rect)> = below.into_iter().map(|cut| (Layer::Via1, cut)).collect();
            all.extend(above.into_iter().map(|cut| (Layer::Via2, cut)));
            all
        }
        _ => {
            // via2.5 asks 85 nm on two opposite sides only, which lets a via2 sit on a narrow met2 track
            let inside = pad.grow(-MET3_ENCLOSE_VIA2);
            let fits = |along_x, along_y| -> Vec<Rect> {
                cuts(area, VIA2_SIZE, VIA2_SPACE, along_x, along_y)
                    .into_iter()
                    .filter(|cut| inside.intersection(cut) == Some(*cut))
                    .collect()
            };
            let wide = fits(MET2_ENCLOSE_VIA2, MET2_ENCLOSE_VIA2_ACROSS);
            let tall = fits(MET2_ENCLOSE_VIA2_ACROSS, MET2_ENCLOSE_VIA2);
            let best = if tall.len() > wide.len() { tall } else { wide };
            best.into_iter().map(|cut| (Layer::Via2, cut)).collect()
        }
    }
}

/// Finds the leftmost column above `port` that lands on it and keeps clear of the switch's own
/// upper metal, its capacitor plates and the columns already taken.
fn rise(port: &Port, bounds: Rect, obstacles: &Obstacles, taken: &[Rect], route: i64) -> Riser {
    let (_, centre) = port.label.centre();
    let bottom = snap_down(centre - STACK / 2);
    let column_space = MET3_SPACE.max(MET4_SPACE);
    let mut x = bounds.x0.max(port.metal.x0 - route + GRID);
    let last = (bounds.x1 - route).min(port.metal.x1 - GRID);
    while x <= last {
        let pad = Rect::new(x, bottom, x + route, bottom + STACK);
        let column = Rect::new(x, bottom, x + route, bounds.y1.max(pad.y1));
        let landed = port_cuts(port, pad);
        if landed.is_empty() {
            x += GRID;
            continue;
        }
        let mut in_the_way = vec![
            blocker(&pad, &obstacles.met3, MET3_WIDE_SPACE),
            blocker(&pad, &obstacles.capm, CAPM_SPACE_MET3),
            blocker(&column, &obstacles.met4, MET4_WIDE_SPACE),
            blocker(&column, taken, column_space),
        ];
        if port.layer == Layer::Met1 {
            let others: Vec<Rect> = obstacles.met2.iter().filter(|rect| rect.intersection(&port.label).is_none()).copied().collect();
            in_the_way.push(blocker(&pad, &others, MET2_SPACE));
        }
        if let Some(grown) = in_the_way.into_iter().flatten().max_by_key(|grown| grown.x1) {
            x = snap_up(grown.x1).max(x + GRID);
            continue;
        }

        let net = left(port.name);
        let mut wires = vec![Wire { net: net.clone(), layer: Layer::Met3, rect: pad }];
        if port.layer == Layer::Met1 {
            wires.push(Wire { net: net.clone(), layer: Layer::Met2, rect: pad });
        }
        for (layer, cut) in landed {
            wires.push(Wire { net: net.clone(), layer, rect: cut });
        }
        let enclosure = MET3_ENCLOSE_VIA3.max(MET4_ENCLOSE_VIA3);
        for cut in contact_array(pad, VIA3_SIZE, VIA3_SPACE, enclosure) {
            wires.push(Wire { net: net.clone(), layer: Layer::Via3, rect: cut });
        }
        return Riser { port: port.name, net, pad, column, wires };
    }
    panic!("no clear met4 column rises from the {} port of the boot switch", port.name);
}

// CAPACITORS
/// A capacitor cell turned so that its top plate terminal faces the switches below it.
struct Capacitor<'a> {
    name: &'a str,
    orientation: Orientation,
    outline: Rect,              // turned, not yet placed
    band: Rect,                 // met4 top plate terminal
    tab: Rect,                  // met3 bottom plate terminal
    shapes: Vec<(Layer, Rect)>, // every shape, turned
}

fn turned(library: &Library) -> Capacitor<'_> {
    let cell = library.top();
    let port = |text: &str| cell.label_rect(text).unwrap_or_else(|| panic!("{} has no {text} terminal", cell.name));
    let (band, tab) = (port(TOP), port(BOTTOM));
    let orientation = if band.centre().1 > tab.centre().1 { Orientation::MirrorX } else { Orientation::Normal };
    let outline = orientation.apply(library.bounding_box(cell));
    let band = orientation.apply(band);
    let tab = orientation.apply(tab);
    assert!(band.y0 == outline.y0 && tab.y1 == outline.y1, "{} has its terminals off its lower and upper edges", cell.name);
    let shapes = library.flatten(cell).into_iter().map(|(layer, rect)| (layer, orientation.apply(rect))).collect();
    Capacitor { name: &cell.name, orientation, outline, band, tab, shapes }
}

impl Capacitor<'_> {
    /// Height above the channel's top track at which the cell's lower edge may sit.
    fn clearance(&self) -> i64 {
        let lowest = |layer: Layer| of_layer(&self.shapes, layer).iter().map(|rect| rect.y0 - self.outline.y0).min();
        let mut least = MET4_SPACE;
        if let Some(offset) = lowest(Layer::Capm) {
            least = least.max(CAPM_SPACE_MET3 - offset);
        }
        if let Some(offset) = lowest(Layer::Met3) {
            least = least.max(MET3_WIDE_SPACE - offset);
        }
        least
    }

    /// Origin that puts the turned outline's right edge at `right` and its lower edge at `bottom`.
    fn origin(&self, right: i64, bottom: i64) -> (i64, i64) {
        (right - self.outline.x1, bottom - self.outline.y0)
    }
}

// SPACING
/// Least spacing_nm between the two halves and between neighbouring capacitors.
/// The VSS risers between the capacitors keep the met4 space to the top plate terminals, and the
/// two switches keep their n-wells, which may be on different nets, the hvnwell.8 distance apart.
pub fn least_spacing(pair: &Pair, boot: &Library) -> i64 {
    let bounds = boot.bounding_box(boot.top());
    let wells = of_layer(&boot.flatten(boot.top()), Layer::Nwell);
    let well_inset = wells.iter().map(|well| bounds.x1 - well.x1).min();
    let mut least = mim::least_distance().max(2 * (half(pair.route_width_nm) + MET4_SPACE));
    if let Some(inset) = well_inset {
        least = least.max(HV_NWELL_SPACE - 2 * inset);
    }
    least
}

// CELL
/// The two bootstrapped switches side by side, their capacitors in a row above them and a channel
/// of met3 tracks between, joined by met4 columns. The right half is the mirror image of the left.
pub fn draw(pair: &Pair, boot: &Library, hold: &Library, emitter: &Library) -> Library {
    layout(pair, boot, hold, emitter).0
}

/// The drawn cell and every wire of its own, named by net.
pub fn layout(pair: &Pair, boot: &Library, hold: &Library, emitter: &Library) -> (Library, Vec<Wire>) {
    let route = pair.route_width_nm;
    assert!(route >= MET3_WIDTH.max(MET4_WIDTH) && route % GRID == 0, "route_width_nm = {route} is not a met3 and met4 width on the grid");
    let least = least_spacing(pair, boot);
    assert!(pair.spacing_nm >= least, "spacing_nm = {} is below the {least} nm that the pair needs", pair.spacing_nm);
    let half_gap = half(pair.spacing_nm);
    let gap = 2 * half_gap;
    let half_route = half(route);
    let pitch = route + MET3_SPACE.max(MET4_SPACE);

    // BOOT SWITCH PORTS
    let boot_cell = boot.top();
    let boot_shapes = boot.flatten(boot_cell);
    let boot_box = boot.bounding_box(boot_cell);
    let obstacles = Obstacles {
        met2: of_layer(&boot_shapes, Layer::Met2),
        met3: of_layer(&boot_shapes, Layer::Met3),
        met4: of_layer(&boot_shapes, Layer::Met4),
        capm: of_layer(&boot_shapes, Layer::Capm),
    };
    let mut risers: Vec<Riser> = Vec::new();
    for name in BOOT_PORTS {
        let port = boot_port(boot, &boot_shapes, name);
        let taken: Vec<Rect> = risers.iter().map(|riser| riser.column).collect();
        risers.push(rise(&port, boot_box, &obstacles, &taken, route));
    }

    // PLACEMENT
    // The left switch ends half a spacing left of the centre line, x = 0, with its lower edge at y = 0.
    let boot_at = (-half_gap - boot_box.x1, -boot_box.y0);
    let placed = |rect: Rect| rect.shift(boot_at.0, boot_at.1);
    let boot_placed = placed(boot_box);
    for riser in &mut risers {
        riser.pad = placed(riser.pad);
        riser.column = placed(riser.column);
        for wire in &mut riser.wires {
            wire.rect = placed(wire.rect);
        }
    }

    // The channel starts above the switch, its pads and any of its met3 or capacitor plates.
    let mut first = boot_placed.y1;
    for riser in &risers {
        first = first.max(riser.pad.y1 + MET3_SPACE);
    }
    for rect in &obstacles.met3 {
        first = first.max(placed(*rect).y1 + MET3_WIDE_SPACE);
    }
    for rect in &obstacles.capm {
        first = first.max(placed(*rect).y1 + CAPM_SPACE_MET3);
    }
    let track_at = |index: usize| first + index as i64 * pitch;
    let track_y = |net: &str| track_at(TRACKS.iter().position(|track| *track == net).expect("every port has a track"));
    let channel_top = track_at(TRACKS.len() - 1) + route;

    let hold_cap = turned(hold);
    let emitter_cap = turned(emitter);
    let cap_y = channel_top + hold_cap.clearance().max(emitter_cap.clearance());
    let hold_at = hold_cap.origin(-half_gap, cap_y);
    let hold_outline = hold_cap.outline.shift(hold_at.0, hold_at.1);
    let emitter_at = emitter_cap.origin(hold_outline.x0 - gap, cap_y);
    let emitter_outline = emitter_cap.outline.shift(emitter_at.0, emitter_at.1);
    let left_edge = boot_placed.x0.min(hold_outline.x0).min(emitter_outline.x0);

    let mut wires: Vec<Wire> = Vec::new();
    let mut add = |net: &str, layer: Layer, rect: Rect| wires.push(Wire { net: net.into(), layer, rect });
    let via3_enclosure = MET3_ENCLOSE_VIA3.max(MET4_ENCLOSE_VIA3);

    // SWITCH RISERS
    for riser in &mut risers {
        riser.column.y1 = track_y(riser.port) + route;
    }
    for riser in &risers {
        for wire in &riser.wires {
            add(&wire.net, wire.layer, wire.rect);
        }
        add(&riser.net, Layer::Met4, riser.column);
        let landing = Rect::new(riser.column.x0, riser.column.y1 - route, riser.column.x1, riser.column.y1);
        for cut in contact_array(landing, VIA3_SIZE, VIA3_SPACE, via3_enclosure) {
            add(&riser.net, Layer::Via3, cut);
        }
    }

    // CAPACITOR DROPS
    // Each drop leaves its top plate terminal straight down to its track, as near its own riser as the
    // other nets' columns allow.
    let mut verticals: Vec<(String, Rect)> = risers.iter().map(|riser| (riser.net.clone(), riser.column)).collect();
    let mut drops: Vec<(String, Rect)> = Vec::new();
    for (port, capacitor, outline) in [("E", &emitter_cap, emitter_outline), ("VH", &hold_cap, hold_outline)] {
        let band = capacitor.band.shift(outline.x0 - capacitor.outline.x0, outline.y0 - capacitor.outline.y0);
        let y = track_y(port);
        let riser = risers.iter().find(|riser| riser.port == port).expect("riser of every port");
        let net = riser.net.as_str();
        let span = |x: i64| Rect::new(x, y, x + route, band.y1);
        let blocked: Vec<Rect> = verticals.iter().filter(|(other, _)| other != net).map(|(_, rect)| rect.grow(MET4_SPACE)).collect();
        let (low, high) = (band.x0, band.x1 - route);
        let wanted = riser.column.x0.clamp(low, high);
        let mut candidates = vec![wanted];
        for rect in &blocked {
            candidates.extend([rect.x0 - route, rect.x1]);
        }
        let x = candidates
            .into_iter()
            .filter(|x| (low..=high).contains(x) && blocked.iter().all(|rect| rect.intersection(&span(*x)).is_none()))
            .min_by_key(|x| (x - wanted).abs())
            .unwrap_or_else(|| panic!("no clear drop from the {} terminal to its track", capacitor.name));
        let drop = span(x);
        verticals.push((net.into(), drop));
        drops.push((net.into(), drop));
        add(net, Layer::Met4, drop);
        for cut in contact_array(Rect::new(drop.x0, y, drop.x1, y + route), VIA3_SIZE, VIA3_SPACE, via3_enclosure) {
            add(net, Layer::Via3, cut);
        }
    }

    // CHANNEL TRACKS
    // The shared nets run across the whole cell, and each sampled net from its own edge to its column.
    for (index, net) in TRACKS.iter().enumerate() {
        let y = track_at(index);
        let name = left(net);
        let mut right = 0;
        if name.ends_with('1') {
            let riser = risers.iter().find(|riser| riser.net == name).expect("riser of every port");
            let drop = drops.iter().find(|(wanted, _)| *wanted == name).expect("drop of every sampled net").1;
            right = riser.column.x1.max(drop.x1);
        }
        add(&name, Layer::Met3, Rect::new(left_edge, y, right, y + route));
    }

    // BOTTOM PLATES
    // A met4 bus over each bottom plate terminal, kept the met4 space from the capacitor's own met4.
    // The two buses of a half meet in the gap between the capacitors, and the hold capacitor's bus
    // reaches the centre line, where a column drops through the VSS tracks.
    let mut buses: Vec<Rect> = Vec::new();
    for (capacitor, outline) in [(&hold_cap, hold_outline), (&emitter_cap, emitter_outline)] {
        let shift = |rect: Rect| rect.shift(outline.x0 - capacitor.outline.x0, outline.y0 - capacitor.outline.y0);
        let tab = shift(capacitor.tab);
        let metal: Vec<Rect> = of_layer(&capacitor.shapes, Layer::Met4).into_iter().map(shift).collect();
        let below = metal.iter().filter(|rect| rect.y1 <= tab.y1).map(|rect| rect.y1 + MET4_SPACE).max().unwrap_or(tab.y0);
        let bus = Rect::new(tab.x0, below.max(tab.y0), tab.x1, tab.y1);
        assert!(bus.height() >= MET4_WIDTH, "{} leaves no room for a met4 bus on its bottom plate terminal", capacitor.name);
        let plates: Vec<Rect> = of_layer(&capacitor.shapes, Layer::Capm).into_iter().map(shift).collect();
        let landed: Vec<Rect> = cuts(bus, VIA3_SIZE, VIA3_SPACE, via3_enclosure, via3_enclosure)
            .into_iter()
            .filter(|cut| blocker(cut, &plates, CAPM_SPACE_VIA3).is_none())
            .collect();
        assert!(!landed.is_empty(), "no via3 lands on the bottom plate terminal of {}", capacitor.name);
        for cut in landed {
            add("VSS", Layer::Via3, cut);
        }
        buses.push(bus);
    }
    let (hold_bus, emitter_bus) = (buses[0], buses[1]);
    let middle = hold_outline.x0 - half_gap;
    let joint = Rect::new(middle - half_route, hold_bus.y0.min(emitter_bus.y0), middle + half_route, hold_bus.y1.max(emitter_bus.y1));
    add("VSS", Layer::Met4, joint);
    add("VSS", Layer::Met4, Rect::new(joint.x0, hold_bus.y0, 0, hold_bus.y1));
    add("VSS", Layer::Met4, Rect::new(emitter_bus.x0, emitter_bus.y0, joint.x1, emitter_bus.y1));
    add("VSS", Layer::Met4, Rect::new(-half_route, track_y("VSS"), 0, hold_bus.y1));
    for (index, _) in TRACKS.iter().enumerate().filter(|(_, net)| **net == "VSS") {
        let y = track_at(index);
        for cut in cuts(Rect::new(-half_route, y, 0, y + route), VIA3_SIZE, VIA3_SPACE, via3_enclosure, via3_enclosure) {
            add("VSS", Layer::Via3, cut);
        }
    }

    // MIRROR
    let mut all = wires.clone();
    all.extend(wires.iter().map(|wire| Wire { net: partner(&wire.net), layer: wire.layer, rect: mirror(wire.rect) }));

    let mut top = Cell::new(&pair.cell);
    let instances = [
        (boot_cell.name.as_str(), boot_at, Orientation::Normal),
        (hold_cap.name, hold_at, hold_cap.orientation),
        (emitter_cap.name, emitter_at, emitter_cap.orientation),
    ];
    for (name, (x, y), orientation) in instances {
        top.place_oriented(name, x, y, orientation);
        top.place_oriented(name, -x, y, orientation.mirrored());
    }
    for wire in &all {
        top.add(wire.layer, wire.rect);
    }

    // PORTS
    // The outer end of each net's lowest track carries its port, so the shared nets have one on each side.
    for net in BOOT_PORTS {
        let y = track_y(net);
        let end = Rect::new(left_edge, y, left_edge + route, y + route);
        let name = left(net);
        top.label(&name, Layer::Met3, end);
        top.label(&partner(&name), Layer::Met3, mirror(end));
    }

    // GATES
    // The boosted gates are ports without wiring of their own: each is labelled on a copy of the
    // switch's own gate metal under its label, so no extra wire loads the gate.
    let gate = boot_port(boot, &boot_shapes, "G");
    for (net, rect) in [("G1", placed(gate.label)), ("G2", mirror(placed(gate.label)))] {
        top.add(gate.layer, rect);
        top.label(net, gate.layer, rect);
        all.push(Wire { net: net.into(), layer: gate.layer, rect });
    }

    let mut cells = boot.cells.clone();
    cells.extend(hold.cells.iter().cloned());
    cells.extend(emitter.cells.iter().cloned());
    cells.push(top);
    let mut library = Library::assemble(cells);
    let (dx, dy) = library.to_origin();
    for wire in &mut all {
        wire.rect = wire.rect.shift(dx, dy);
    }
    (library, all)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::description::tests_support::{capacitor, sized};
    use crate::layout::Cell;

    // STAND-IN SWITCH
    // A ring, a well, met2 tracks over the ring with the ports at their left ends, VSS on a met1 strap
    // and a small capacitor of its own, which the VSS column must step around.
    pub(crate) fn stand_in(well_right: i64) -> Library {
        let mut cell = Cell::new("magpie_boot_switch");
        cell.add_all(Layer::Tap, Rect::new(0, 0, 30000, 9000).ring(505));
        cell.add(Layer::Nwell, Rect::new(22000, 1500, well_right, 7500));
        cell.add(Layer::Met1, Rect::new(0, 0, 30000, 505));
        cell.label("VSS", Layer::Met1, Rect::new(0, 0, 505, 505));
        let track = |y: i64, x0: i64, x1: i64| Rect::new(x0, y, x1, y + 320);
        for (name, rect) in [
            ("E", track(9140, 2000, 12000)),
            ("VH", track(9140, 14000, 28000)),
            ("CLK", track(9600, 1000, 25000)),
            ("VDD", track(10060, 500, 29500)),
            ("G", track(10520, 3000, 9000)),
        ] {
            cell.add(Layer::Met2, rect);
            cell.label(name, Layer::Met2, Rect::new(rect.x0, rect.y0, rect.x0 + 320, rect.y1));
        }
        let boost = mim::MimArray::new(2000, 2000, 1, 1).draw("boost").cell;
        for (layer, rect) in boost.shapes {
            cell.add(layer, rect.shift(3500, 1500));
        }
        Library { cells: vec![cell] }
    }

    fn parts() -> (Pair, Library, Library, Library) {
        let sized = sized();
        let hold = Library { cells: vec![capacitor("magpie_hold_cap", 4, 3).array().draw("magpie_hold_cap").cell] };
        let emitter = Library { cells: vec![capacitor("magpie_emitter_cap", 6, 4).array().draw("magpie_emitter_cap").cell] };
        (sized.pair, stand_in(28000), hold, emitter)
    }

    /// The pair on the stand-in and on the boot switch generator's own layout.
    fn cases() -> Vec<(Library, Vec<Wire>)> {
        let (pair, boot, hold, emitter) = parts();
        let drawn = crate::layout::boot::draw(&crate::description::tests_support::boot());
        vec![layout(&pair, &boot, &hold, &emitter), layout(&pair, &drawn, &hold, &emitter)]
    }

    fn centre_twice(library: &Library) -> i64 {
        let bounds = library.bounding_box(library.top());
        bounds.x0 + bounds.x1
    }

    fn reflect(rect: Rect, twice: i64) -> Rect {
        Rect::new(twice - rect.x1, rect.y0, twice - rect.x0, rect.y1)
    }

    fn sorted(mut shapes: Vec<(Layer, Rect)>) -> Vec<(Layer, Rect)> {
        shapes.sort_by_key(|(layer, rect)| (*layer, rect.x0, rect.y0, rect.x1, rect.y1));
        shapes
    }

    /// Shapes of every placed cell, each with the instance that holds it.
    fn placed_shapes(library: &Library, cell: &str) -> Vec<Vec<(Layer, Rect)>> {
        let child = library.cell(cell).unwrap();
        library
            .top()
            .instances
            .iter()
            .filter(|instance| instance.cell == cell)
            .map(|instance| library.flatten(child).into_iter().map(|(layer, rect)| (layer, instance.transform(rect))).collect())
            .collect()
    }

    fn distance_squared(a: &Rect, b: &Rect) -> i64 {
        let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
        let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
        dx * dx + dy * dy
    }

    #[test]
    fn halves_reflect_about_the_centre_line() {
        for (library, _) in cases() {
            let twice = centre_twice(&library);
            let shapes = library.flatten(library.top());
            let reflected: Vec<(Layer, Rect)> = shapes.iter().map(|(layer, rect)| (*layer, reflect(*rect, twice))).collect();
            assert_eq!(sorted(shapes), sorted(reflected));

            let instances = &library.top().instances;
            assert_eq!(instances.len(), 6);
            for instance in instances {
                let partners: Vec<_> = instances
                    .iter()
                    .filter(|other| other.cell == instance.cell && other.x == twice - instance.x && other.y == instance.y)
                    .collect();
                assert_eq!(partners.len(), 1, "{instance:?}");
                assert_eq!(partners[0].orientation, instance.orientation.mirrored());
            }
            let boots: Vec<Orientation> =
                instances.iter().filter(|instance| instance.cell == "magpie_boot_switch").map(|instance| instance.orientation).collect();
            assert_eq!(boots, [Orientation::Normal, Orientation::MirrorY]);
        }
    }

    #[test]
    fn wires_are_exactly_the_top_cell_shapes() {
        for (library, wires) in cases() {
            let drawn: Vec<(Layer, Rect)> = wires.iter().map(|wire| (wire.layer, wire.rect)).collect();
            assert_eq!(sorted(library.top().shapes.clone()), sorted(drawn));
        }
    }

    /// Length of each layer's wiring of a net: the long side of each wire, and the count of cuts.
    fn lengths(wires: &[Wire], keep: impl Fn(&Wire) -> bool) -> Vec<(Layer, i64, usize)> {
        let mut layers: Vec<Layer> = wires.iter().filter(|wire| keep(wire)).map(|wire| wire.layer).collect();
        layers.sort();
        layers.dedup();
        layers
            .into_iter()
            .map(|layer| {
                let on: Vec<&Wire> = wires.iter().filter(|wire| wire.layer == layer && keep(wire)).collect();
                (layer, on.iter().map(|wire| wire.rect.width().max(wire.rect.height())).sum(), on.len())
            })
            .collect()
    }

    #[test]
    fn each_half_routes_the_same_lengths_on_the_same_layers() {
        for (library, wires) in cases() {
            let twice = centre_twice(&library);
            for (one, two) in [("E1", "E2"), ("VH1", "VH2")] {
                let first = lengths(&wires, |wire| wire.net == one);
                assert_eq!(first, lengths(&wires, |wire| wire.net == two), "{one} {two}");
                assert!(first.iter().any(|(layer, _, _)| *layer == Layer::Met3) && first.iter().any(|(layer, _, _)| *layer == Layer::Met4));
                let mut mirrored: Vec<Rect> = wires.iter().filter(|wire| wire.net == one).map(|wire| reflect(wire.rect, twice)).collect();
                let mut second: Vec<Rect> = wires.iter().filter(|wire| wire.net == two).map(|wire| wire.rect).collect();
                mirrored.sort_by_key(|rect| (rect.x0, rect.y0, rect.x1, rect.y1));
                second.sort_by_key(|rect| (rect.x0, rect.y0, rect.x1, rect.y1));
                assert_eq!(mirrored, second);
            }
            for net in ["CLK", "VDD", "VSS"] {
                let left = lengths(&wires, |wire| wire.net == net && 2 * wire.rect.x1 <= twice);
                let right = lengths(&wires, |wire| wire.net == net && 2 * wire.rect.x0 >= twice);
                assert_eq!(left, right, "{net}");
                let straddling = wires.iter().filter(|wire| wire.net == net && 2 * wire.rect.x0 < twice && 2 * wire.rect.x1 > twice).count();
                assert_eq!(straddling, 0, "{net}");
            }
        }
    }

    #[test]
    fn vss_shields_each_hold_track_from_the_emitter() {
        for (_, wires) in cases() {
            let tracks = |net: &str| -> Vec<Rect> {
                let mut found: Vec<Rect> =
                    wires.iter().filter(|wire| wire.net == net && wire.layer == Layer::Met3 && wire.rect.width() > 4 * wire.rect.height()).map(|wire| wire.rect).collect();
                found.sort_by_key(|rect| (rect.y0, rect.x0));
                found
            };
            // one piece of each shared track on either side of the centre line
            let ground = tracks("VSS");
            assert_eq!(ground.len(), 4);
            let (lower, upper) = (ground[0], ground[2]);
            for side in ["1", "2"] {
                let hold = tracks(&format!("VH{side}"))[0];
                let emitter = tracks(&format!("E{side}"))[0];
                assert_eq!(hold.y0 - lower.y1, MET3_SPACE.max(MET4_SPACE));
                assert_eq!(upper.y0 - hold.y1, MET3_SPACE.max(MET4_SPACE));
                assert!(emitter.y1 < lower.y0 && tracks("CLK")[0].y1 < emitter.y0);
            }
        }
    }

    #[test]
    fn every_shape_label_and_instance_on_the_grid() {
        for (library, _) in cases() {
            library.assert_on_grid_from_origin();
        }
    }

    #[test]
    fn ports_are_labelled_on_met3_at_the_edges() {
        for (library, wires) in cases() {
            let top = library.top();
            let bounds = library.bounding_box(top);
            let mut texts: Vec<&str> = top.labels.iter().map(|label| label.text.as_str()).collect();
            texts.sort();
            assert_eq!(texts, ["CLK", "CLK", "E1", "E2", "G1", "G2", "VDD", "VDD", "VH1", "VH2", "VSS", "VSS"]);
            for label in top.labels.iter().filter(|label| !label.text.starts_with('G')) {
                assert_eq!(label.layer, Layer::Met3);
                assert!(label.rect.x0 == bounds.x0 || label.rect.x1 == bounds.x1, "{label:?}");
                let own = wires.iter().any(|wire| wire.net == label.text && wire.layer == Layer::Met3 && wire.rect.intersection(&label.rect) == Some(label.rect));
                assert!(own, "{label:?}");
            }
            for (text, side) in [("E1", bounds.x0), ("VH1", bounds.x0), ("E2", bounds.x1), ("VH2", bounds.x1)] {
                let rect = top.label_rect(text).unwrap();
                assert!(rect.x0 == side || rect.x1 == side, "{text}");
            }
        }
    }

    #[test]
    fn capacitors_keep_their_distances_from_other_met3() {
        for (library, wires) in cases() {
            let mut plates: Vec<Rect> = Vec::new();
            let mut bottoms: Vec<Rect> = Vec::new();
            for cell in ["magpie_hold_cap", "magpie_emitter_cap"] {
                for shapes in placed_shapes(&library, cell) {
                    plates.extend(of_layer(&shapes, Layer::Capm));
                    bottoms.extend(of_layer(&shapes, Layer::Met3));
                }
            }
            assert_eq!(bottoms.len(), 4);
            for (index, a) in bottoms.iter().enumerate() {
                for b in &bottoms[index + 1..] {
                    assert!(distance_squared(a, b) >= mim::least_distance().pow(2));
                }
            }
            let mut other: Vec<Rect> = wires.iter().filter(|wire| wire.layer == Layer::Met3).map(|wire| wire.rect).collect();
            for shapes in placed_shapes(&library, "magpie_boot_switch") {
                other.extend(of_layer(&shapes, Layer::Met3));
            }
            for met3 in &other {
                assert!(plates.iter().all(|plate| distance_squared(met3, plate) >= CAPM_SPACE_MET3.pow(2)), "{met3:?}");
                assert!(bottoms.iter().all(|bottom| distance_squared(met3, bottom) >= MET3_WIDE_SPACE.pow(2)), "{met3:?}");
            }
            // via3 beside a plate, on the bottom plate terminals
            for via in wires.iter().filter(|wire| wire.layer == Layer::Via3) {
                assert!(plates.iter().all(|plate| plate.intersection(&via.rect).is_none() && distance_squared(&via.rect, plate) >= CAPM_SPACE_VIA3.pow(2)));
            }
        }
    }

    #[test]
    fn different_nets_keep_their_spacing() {
        for (library, wires) in cases() {
            for (layer, space) in [(Layer::Met3, MET3_SPACE), (Layer::Met4, MET4_SPACE)] {
                let on: Vec<&Wire> = wires.iter().filter(|wire| wire.layer == layer).collect();
                for (index, a) in on.iter().enumerate() {
                    for b in &on[index + 1..] {
                        if a.net != b.net {
                            assert!(distance_squared(&a.rect, &b.rect) >= space * space, "{a:?} {b:?}");
                        }
                    }
                }
            }

            // the switch's own met4 and the capacitors' top plate metal, which is a net of its own
            let met4: Vec<&Wire> = wires.iter().filter(|wire| wire.layer == Layer::Met4).collect();
            for shapes in placed_shapes(&library, "magpie_boot_switch") {
                for own in of_layer(&shapes, Layer::Met4) {
                    assert!(met4.iter().all(|wire| distance_squared(&wire.rect, &own) >= MET4_WIDE_SPACE.pow(2)));
                }
            }
            let twice = centre_twice(&library);
            for (cell, net) in [("magpie_hold_cap", "VH"), ("magpie_emitter_cap", "E")] {
                for shapes in placed_shapes(&library, cell) {
                    let outline = shapes.iter().map(|(_, rect)| *rect).reduce(|sum, rect| sum.union(&rect)).unwrap();
                    let side = if 2 * outline.x1 <= twice { "1" } else { "2" };
                    let top_net = format!("{net}{side}");
                    for plate in of_layer(&shapes, Layer::Met4) {
                        for wire in met4.iter().filter(|wire| wire.net != top_net) {
                            assert!(distance_squared(&wire.rect, &plate) >= MET4_SPACE.pow(2), "{wire:?} {plate:?}");
                        }
                    }
                    let touching = met4.iter().filter(|wire| wire.net == top_net && wire.rect.intersection(&outline).is_some()).count();
                    assert_eq!(touching, 1, "{cell}");
                }
            }
        }
    }

    /// Left edge of the VSS column in the switch's own frame.
    fn vss_column(boot: &Library) -> i64 {
        let (pair, _, hold, emitter) = parts();
        let (library, wires) = layout(&pair, boot, &hold, &emitter);
        let placed = library.top().instances.iter().find(|instance| instance.orientation == Orientation::Normal && instance.cell == "magpie_boot_switch").unwrap();
        let column = wires.iter().find(|wire| wire.net == "VSS" && wire.layer == Layer::Met4 && wire.rect.y0 < placed.y + 505).unwrap();
        column.rect.x0 - placed.x
    }

    #[test]
    fn columns_step_around_the_switch_capacitor() {
        // VSS rises from the lower strap right of the three columns of E, CLK and VDD, where the
        // stand-in's capacitor stands, so it moves on past the capacitor's met4
        let boot = stand_in(28000);
        assert_eq!(vss_column(&boot), 3500 + 2280 + MET4_WIDE_SPACE);
        let mut bare = boot.clone();
        bare.cells[0].shapes.retain(|(layer, _)| !matches!(layer, Layer::Met3 | Layer::Capm | Layer::Met4 | Layer::Via3));
        assert_eq!(vss_column(&bare), 2670 + 1000 + MET4_SPACE);
    }

    #[test]
    fn spacing_at_its_least_passes_and_one_grid_less_fails() {
        let (mut pair, _, hold, emitter) = parts();
        // the well near the switch's right edge makes hvnwell.8 the binding distance
        let boot = stand_in(29900);
        let least = least_spacing(&pair, &boot);
        assert_eq!(least, HV_NWELL_SPACE - 2 * 100);
        pair.spacing_nm = least;
        let library = draw(&pair, &boot, &hold, &emitter);
        let wells: Vec<Rect> = placed_shapes(&library, "magpie_boot_switch").iter().flat_map(|shapes| of_layer(shapes, Layer::Nwell)).collect();
        assert_eq!(wells[1].x0 - wells[0].x1, HV_NWELL_SPACE);

        pair.spacing_nm = least - GRID;
        let refused = std::panic::catch_unwind(|| draw(&pair, &boot, &hold, &emitter));
        assert!(refused.is_err());
    }

    #[test]
    fn least_spacing_takes_the_larger_of_its_rules() {
        let (pair, boot, _, _) = parts();
        assert_eq!(least_spacing(&pair, &boot), mim::least_distance().max(2 * (500 + MET4_SPACE)));
        let mut wide = pair.clone();
        wide.route_width_nm = 3000;
        assert_eq!(least_spacing(&wide, &boot), 2 * (1500 + MET4_SPACE));
    }

    #[test]
    #[should_panic(expected = "has no CLK port")]
    fn switch_without_a_port_is_refused() {
        let (pair, mut boot, hold, emitter) = parts();
        boot.cells[0].labels.retain(|label| label.text != "CLK");
        draw(&pair, &boot, &hold, &emitter);
    }

    #[test]
    #[should_panic(expected = "no clear met4 column")]
    fn port_under_met4_is_refused() {
        let (pair, mut boot, hold, emitter) = parts();
        boot.cells[0].add(Layer::Met4, Rect::new(0, 8000, 30000, 9000));
        draw(&pair, &boot, &hold, &emitter);
    }

    #[test]
    #[should_panic(expected = "met1 and met2 ports only")]
    fn port_on_met3_is_refused() {
        let (pair, mut boot, hold, emitter) = parts();
        boot.cells[0].add(Layer::Met3, Rect::new(0, 11000, 1000, 12000));
        boot.cells[0].labels.retain(|label| label.text != "E");
        boot.cells[0].label("E", Layer::Met3, Rect::new(0, 11000, 1000, 12000));
        draw(&pair, &boot, &hold, &emitter);
    }

    #[test]
    #[should_panic(expected = "has no TOP terminal")]
    fn capacitor_without_its_terminal_is_refused() {
        let (pair, boot, mut hold, emitter) = parts();
        hold.cells[0].labels.retain(|label| label.text != TOP);
        draw(&pair, &boot, &hold, &emitter);
    }
}

