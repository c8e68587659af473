use std::collections::BTreeMap;

use super::geometry::{contact_array, snap_down, Cell, Layer, Library, Rect};
use super::mim::{least_distance, MimArray};
use super::mos::{larger, polarity, Finger, GuardRing, Group, Mos, Polarity, SIDE_GAP};
use super::rules::*;
use crate::description::boot::Boot;
use crate::netlist::{self, Instance};

pub const PORTS: [&str; 6] = ["E", "VH", "G", "CLK", "VDD", "VSS"];

/// Inner nets that a testbench may probe, named on their tracks.
pub const PROBES: [&str; 10] = ["CT", "CB", "X", "Y", "YB", "PG", "PB", "PE", "PY", "PYB"];

/// Devices of the boost path, in row order between the logic well and the top-plate well.
const BOOST_NFETS: [&str; 5] = ["MYD", "MYBD", "MB", "ME", "MG"];
const TOP_PLATE_PFETS: [&str; 4] = ["MT", "MC", "MYBU", "MYU"];

/// Every track is tall enough to land a via1, so a drop can meet it anywhere.
pub const TRACK: i64 = VIA1_LANDING;
pub const TRACK_PITCH: i64 = TRACK + MET2_SPACE;

/// Diffusions side by side stand far enough apart for the via1 landings of two facing drops.
pub const FINGER_GAP: i64 = larger(SIDE_GAP, MET1_SPACE + VIA1_LANDING - MET1_WIDTH);

/// One kit transistor of the netlist, drain gate source bulk.
#[derive(Debug, Clone)]
struct Transistor {
    name: String,
    nets: [String; 4],
    mos: Mos,
}

fn nanometres(micrometres: &str) -> i64 {
    let value: f64 = micrometres.parse().unwrap_or_else(|_| panic!("size {micrometres} is no number"));
    (value * 1000.0).round() as i64
}

fn parameter(instance: &Instance, name: &str) -> i64 {
    let (_, value) = instance
        .parameters
        .iter()
        .find(|(key, _)| key == name)
        .unwrap_or_else(|| panic!("{} has no {name}", instance.name));
    nanometres(value)
}

fn transistors(instances: &[Instance]) -> Vec<Transistor> {
    instances
        .iter()
        .filter(|instance| polarity(&instance.subcircuit).is_some())
        .map(|instance| {
            let nets: [String; 4] = instance.nets.clone().try_into().unwrap_or_else(|_| panic!("{} needs four nets", instance.name));
            let mos = Mos::new(&instance.subcircuit, parameter(instance, "w"), parameter(instance, "l"));
            Transistor { name: instance.name.clone(), nets, mos }
        })
        .collect()
}

// ROW ORDER
/// Devices of one body, side by side: nfets in the substrate, or pfets in an n-well on `well`.
#[derive(Debug, Clone)]
struct Segment {
    well: Option<&'static str>,
    devices: Vec<Transistor>,
}

/// Logic nfets, the logic well, the boost nfets and the switch, then the top-plate well next to the capacitor.
/// G runs from MG over the switch to MT, and CT from its well straight to the capacitor.
fn segments(all: &[Transistor]) -> Vec<Segment> {
    let named = |names: &[&str]| -> Vec<Transistor> {
        names
            .iter()
            .map(|name| all.iter().find(|device| device.name == *name).unwrap_or_else(|| panic!("the netlist has no {name}")).clone())
            .collect()
    };
    let logic = |wanted: Polarity| -> Vec<Transistor> {
        all.iter().filter(|device| !device.name.starts_with('M') && device.mos.polarity == wanted).cloned().collect()
    };
    let mut boost = named(&BOOST_NFETS);
    boost.extend(all.iter().filter(|device| device.name.starts_with("MS")).cloned());
    let segments = vec![
        Segment { well: None, devices: logic(Polarity::N) },
        Segment { well: Some("VDD"), devices: logic(Polarity::P) },
        Segment { well: None, devices: boost },
        Segment { well: Some("CT"), devices: named(&TOP_PLATE_PFETS) },
    ];

    // every transistor once, on the body that the netlist gives it
    let placed: usize = segments.iter().map(|segment| segment.devices.len()).sum();
    assert_eq!(placed, all.len(), "the row does not hold every transistor once");
    for segment in &segments {
        let (polarity, body) = match segment.well {
            None => (Polarity::N, "VSS"),
            Some(net) => (Polarity::P, net),
        };
        for device in &segment.devices {
            assert!(device.mos.polarity == polarity && device.nets[3] == body, "{} has its body on {}, not {body}", device.name, device.nets[3]);
        }
    }
    segments
}

// DROPS
/// A vertical met1 wire from a terminal up to its net's track.
#[derive(Debug, Clone)]
struct Drop {
    net: String,
    x: i64,    // left edge of the wire, which is MET1_WIDTH wide
    from: i64, // bottom of the wire, on the terminal's own met1
}

impl Drop {
    fn landing(&self, track: i64) -> Rect {
        let centre = self.x + MET1_WIDTH / 2;
        Rect::new(centre - VIA1_LANDING / 2, track, centre + VIA1_LANDING / 2, track + TRACK)
    }
}

/// Drain on the left edge of the diffusion, gate in the middle of the channel, source on the right edge.
fn finger_drops(finger: &Finger, nets: &[String; 4]) -> [Drop; 3] {
    let (gate_x, _) = finger.channel.centre();
    [
        Drop { net: nets[0].clone(), x: finger.diffusion.x0, from: finger.drain.met1.y0 },
        Drop { net: nets[1].clone(), x: snap_down(gate_x - MET1_WIDTH / 2), from: finger.gate.met1.y0 },
        Drop { net: nets[2].clone(), x: finger.diffusion.x1 - MET1_WIDTH, from: finger.source.met1.y0 },
    ]
}

fn tie_drop(cell: &mut Cell, ring: &GuardRing, net: &str) -> Drop {
    let corner = ring.tie(cell);
    Drop { net: net.into(), x: snap_down(corner.centre().0 - MET1_WIDTH / 2), from: corner.y0 }
}

// PLACEMENT
/// What the last segment leaves for the next one to keep its distance from.
#[derive(Debug, Clone, Copy)]
enum Edge {
    Hole(i64), // inner edge of the substrate ring
    Substrate { diffusion: i64, extent: i64 },
    Well(i64), // the n-well's edge
}

/// Draws the fingers at the origin first, then moves them so the group starts where its neighbours allow.
fn place_group(cell: &mut Cell, devices: &[Transistor], start: impl Fn(&Group) -> i64) -> Group {
    let mut part = Cell::new("group");
    let mos: Vec<Mos> = devices.iter().map(|device| device.mos).collect();
    let group = Group::side_by_side(&mut part, &mos, 0, 0, FINGER_GAP);
    let dx = start(&group);
    part.translate(dx, 0);
    cell.shapes.extend(part.shapes);
    Group { polarity: group.polarity, fingers: group.fingers.iter().map(|finger| finger.shift(dx, 0)).collect() }
}

/// The row of transistors inside its substrate ring, with every drop that leaves it.
fn draw_row(cell: &mut Cell, boot: &Boot, segments: &[Segment]) -> (GuardRing, Vec<Drop>) {
    let gap = boot.ring_gap_nm;
    let width = boot.ring_width_nm;
    // The gap runs from the fingers' implant, which the ring's own implant must not meet.
    let least = (HV_NDIFF_SPACE_PTAP - IMPLANT_ENCLOSE_DIFF).max(IMPLANT_ENCLOSE_TAP).max(IMPLANT_SPACE_OPPOSITE);
    assert!(gap >= least, "ring gap {gap} nm is below {least} nm");

    let mut drops = Vec::new();
    let mut edge = Edge::Hole(0);
    let mut substrate: Option<Rect> = None;
    let mut wells: Vec<Rect> = Vec::new();
    for segment in segments {
        match segment.well {
            None => {
                let group = place_group(cell, &segment.devices, |group| {
                    let diffusion = group.diffusion();
                    let extent = group.extent();
                    match edge {
                        Edge::Hole(x) => x + gap - extent.x0,
                        Edge::Substrate { diffusion: x, .. } => x + FINGER_GAP - diffusion.x0,
                        Edge::Well(x) => x + NDIFF_SPACE_NWELL - diffusion.x0,
                    }
                });
                let extent = group.extent();
                substrate = Some(substrate.map_or(extent, |sum| sum.union(&extent)));
                edge = Edge::Substrate { diffusion: group.diffusion().x1, extent: extent.x1 };
                for (finger, device) in group.fingers.iter().zip(&segment.devices) {
                    drops.extend(finger_drops(finger, &device.nets));
                }
            }
            Some(net) => {
                // the well's edge sits first, then the ring inside it and the fingers inside the ring
                let inset = HV_NWELL_ENCLOSE_NTAP + width + gap;
                let group = place_group(cell, &segment.devices, |group| {
                    let well_x0 = match edge {
                        Edge::Hole(x) => x + HV_NWELL_SPACE_PTAP,
                        Edge::Substrate { diffusion, .. } => diffusion + NDIFF_SPACE_NWELL,
                        Edge::Well(x) => x + HV_NWELL_SPACE,
                    };
                    well_x0 + inset - group.extent().x0
                });
                let ring = GuardRing::draw(cell, group.extent().grow(gap), width, Polarity::P);
                let well = ring.well.expect("a pfet ring has its well");
                wells.push(well);
                edge = Edge::Well(well.x1);
                drops.push(tie_drop(cell, &ring, net));
                for (finger, device) in group.fingers.iter().zip(&segment.devices) {
                    drops.extend(finger_drops(finger, &device.nets));
                }
            }
        }
    }

    // SUBSTRATE RING
    let right = match edge {
        Edge::Hole(x) => x,
        Edge::Substrate { extent, .. } => extent + gap,
        Edge::Well(x) => x + HV_NWELL_SPACE_PTAP,
    };
    let mut bounds = substrate.map(|extent| extent.grow(gap));
    for well in &wells {
        let kept = well.grow(HV_NWELL_SPACE_PTAP);
        bounds = Some(bounds.map_or(kept, |sum| sum.union(&kept)));
    }
    let bounds = bounds.expect("the row holds devices");
    let hole = Rect::new(0, bounds.y0, right, bounds.y1);
    let ring = GuardRing::draw(cell, hole, width, Polarity::N);
    drops.push(tie_drop(cell, &ring, "VSS"));
    cell.add(Layer::Hvi, ring.outside.grow(HVI_ENCLOSE_DIFF));
    (ring, drops)
}

// TRACKS
/// One met2 track for each net, packed so that nets whose spans do not meet share a height.
/// The first net given goes on the lowest track.
fn assign_tracks(spans: &BTreeMap<String, (i64, i64)>, first: &[&str]) -> BTreeMap<String, usize> {
    let mut order: Vec<&String> = spans.keys().collect();
    order.sort_by_key(|net| (first.iter().position(|wanted| wanted == net).unwrap_or(first.len()), spans[*net].0, (*net).clone()));
    let mut ends: Vec<i64> = Vec::new();
    let mut tracks = BTreeMap::new();
    for net in order {
        let (x0, x1) = spans[net];
        let track = match ends.iter().position(|end| x0 - end >= MET2_SPACE) {
            Some(track) => track,
            None => {
                ends.push(i64::MIN / 2);
                ends.len() - 1
            }
        };
        ends[track] = x1;
        tracks.insert(net.clone(), track);
    }
    tracks
}

/// Tracks above the row at `bottom`, each net's track reaching at least as far right as `reach` asks.
/// Returns each net's track.
fn route(cell: &mut Cell, drops: &[Drop], bottom: i64, reach: &[(&str, i64)]) -> BTreeMap<String, Rect> {
    let mut spans: BTreeMap<String, (i64, i64)> = BTreeMap::new();
    for drop in drops {
        let landing = drop.landing(0);
        let span = spans.entry(drop.net.clone()).or_insert((landing.x0, landing.x1));
        *span = (span.0.min(landing.x0), span.1.max(landing.x1));
    }
    for (net, x) in reach {
        let span = spans.get_mut(*net).unwrap_or_else(|| panic!("no terminal on {net}"));
        span.1 = span.1.max(*x);
    }
    // CB takes the lowest track, so its wire down to the capacitor crosses no other track
    let tracks = assign_tracks(&spans, &["CB"]);
    let height = |track: usize| bottom + track as i64 * TRACK_PITCH;

    let mut wires = BTreeMap::new();
    for (net, (x0, x1)) in &spans {
        let y = height(tracks[net]);
        let wire = Rect::new(*x0, y, *x1, y + TRACK);
        cell.add(Layer::Met2, wire);
        wires.insert(net.clone(), wire);
    }
    for drop in drops {
        let landing = drop.landing(height(tracks[&drop.net]));
        cell.add(Layer::Met1, Rect::new(drop.x, drop.from, drop.x + MET1_WIDTH, landing.y1));
        cell.add(Layer::Met1, landing);
        let vias = contact_array(landing, VIA1_SIZE, VIA1_SPACE, MET1_ENCLOSE_VIA1.max(MET2_ENCLOSE_VIA1));
        assert_eq!(vias.len(), 1, "one via1 on each landing");
        cell.add_all(Layer::Via1, vias);
    }
    wires
}

// CAPACITOR
/// Side of a met3 landing that holds a via2 and a via3 and meets the met3 area rule.
fn stack_side() -> i64 {
    let mut side = (VIA3_SIZE + 2 * MET3_ENCLOSE_VIA3).max(VIA2_SIZE + 2 * MET3_ENCLOSE_VIA2.max(MET2_ENCLOSE_VIA2));
    while side * side < MET3_MIN_AREA {
        side += GRID;
    }
    side
}

fn vias(landing: Rect, size: i64, space: i64, enclosure: i64) -> Vec<Rect> {
    let vias = contact_array(landing, size, space, enclosure);
    assert!(!vias.is_empty(), "no via fits {landing:?}");
    vias
}

/// Where the capacitor and its two connections go, right of the substrate ring.
/// CB leaves the lowest track and runs down on met2 to the bottom plate's tab. CT leaves its track
/// through a via2 and via3 stack and reaches the top-plate band on met4, clear of every plate.
struct Boost {
    bottom_x: i64, // left edge of the CB wire down to the tab
    stack_x: i64,  // left edge of the CT stack's met3 and met4 landings
    origin: (i64, i64),
    array: MimArray,
}

impl Boost {
    fn new(boot: &Boot, ring: &GuardRing, bottom: i64) -> Boost {
        let cap = boot.boost_cap;
        let array = MimArray::new(cap.unit_width_nm, cap.unit_length_nm, cap.columns as i64, cap.rows as i64);
        let bottom_x = ring.outside.x1 + MET2_SPACE;
        let stack_x = bottom_x + TRACK + MET2_SPACE;
        // The stack's met3 keeps capm.2b and capm.11 from the plates, as a second capacitor would.
        let origin = (stack_x + stack_side() + least_distance(), bottom);
        Boost { bottom_x, stack_x, origin, array }
    }

    fn stack_centre(&self) -> i64 {
        self.stack_x + snap_down(stack_side() / 2)
    }

    /// How far right CB and CT must run on their tracks.
    fn reach(&self) -> [(&'static str, i64); 2] {
        [("CB", self.bottom_x + TRACK), ("CT", self.stack_centre() + VIA2_LANDING / 2)]
    }

    fn draw(&self, cell: &mut Cell, name: &str, wires: &BTreeMap<String, Rect>) -> Cell {
        let capacitor = self.array.draw(name);
        let (x, y) = self.origin;
        cell.place(name, x, y);
        let tab = capacitor.bottom.shift(x, y);
        let band = capacitor.top.shift(x, y);

        // BOTTOM PLATE
        let cb = wires["CB"];
        let run = Rect::new(self.bottom_x, tab.y0, self.bottom_x + TRACK, cb.y1);
        let under = Rect::new(self.bottom_x, tab.y0, tab.x0 + tab.height(), tab.y1);
        cell.add_all(Layer::Met2, [run, under]);
        let landing = under.intersection(&tab).expect("the wire reaches under the tab");
        cell.add_all(Layer::Via2, vias(landing, VIA2_SIZE, VIA2_SPACE, MET2_ENCLOSE_VIA2.max(MET3_ENCLOSE_VIA2)));

        // TOP PLATE
        let ct = wires["CT"];
        let centre = self.stack_centre();
        let middle = snap_down((ct.y0 + ct.y1) / 2);
        let low = middle - snap_down(stack_side() / 2);
        let stack = Rect::new(self.stack_x, low, self.stack_x + stack_side(), low + stack_side());
        let pad = Rect::new(centre - VIA2_LANDING / 2, middle - VIA2_LANDING / 2, centre + VIA2_LANDING / 2, middle + VIA2_LANDING / 2);
        cell.add(Layer::Met2, pad);
        cell.add_all(Layer::Via2, vias(pad, VIA2_SIZE, VIA2_SPACE, MET2_ENCLOSE_VIA2));
        cell.add(Layer::Met3, stack);
        cell.add_all(Layer::Via3, vias(stack, VIA3_SIZE, VIA3_SPACE, MET3_ENCLOSE_VIA3.max(MET4_ENCLOSE_VIA3)));
        let riser = Rect::new(stack.x0, stack.y0.min(band.y0), stack.x1, stack.y1.max(band.y1));
        cell.add_all(Layer::Met4, [riser, Rect::new(stack.x0, band.y0, band.x0 + stack_side(), band.y1)]);
        capacitor.cell
    }
}

// CELL
/// The bootstrapped switch of `netlist::boot_switch`, one finger for each transistor of the netlist,
/// with its boost capacitor on the right.
pub fn draw(boot: &Boot) -> Library {
    let netlist = netlist::boot_switch(boot);
    let all = transistors(&netlist.instances);
    let mut cell = Cell::new(&boot.cell);

    let (ring, drops) = draw_row(&mut cell, boot, &segments(&all));
    let bottom = cell.outline(Layer::Hvi).expect("thick oxide over the row").y0;
    let boost = Boost::new(boot, &ring, bottom);
    let wires = route(&mut cell, &drops, ring.outside.y1 + MET1_SPACE, &boost.reach());
    let capacitor = boost.draw(&mut cell, &format!("{}_boost_cap", boot.cell), &wires);

    // LABELS
    for net in PORTS.iter().chain(PROBES.iter()) {
        let wire = wires.get(*net).unwrap_or_else(|| panic!("no track for {net}"));
        let end = Rect::new(wire.x0, wire.y0, wire.x0 + TRACK, wire.y1);
        if PORTS.contains(net) {
            cell.label(net, Layer::Met2, end);
        } else {
            cell.probe(net, Layer::Met2, end);
        }
    }

    let mut library = Library { cells: vec![capacitor, cell] };
    let bounds = library.bounding_box(library.top());
    library.cells[1].translate(-bounds.x0, -bounds.y0);
    library
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::description::tests_support::boot;
    use crate::layout::mos::NARROWEST;

    fn shapes(cell: &Cell, layer: Layer) -> Vec<Rect> {
        cell.shapes.iter().filter(|(l, _)| *l == layer).map(|(_, rect)| *rect).collect()
    }

    #[test]
    fn finger_gap_takes_two_landings() {
        assert_eq!(FINGER_GAP, 320);
        assert!(FINGER_GAP >= SIDE_GAP);
    }

    #[test]
    fn landings_of_the_shortest_fingers_keep_met1_apart() {
        let nets: [String; 4] = ["D", "G", "S", "B"].map(String::from);
        for width in [NARROWEST, 5000] {
            let mos = Mos::new(crate::description::boot::NFET, width, HV_GATE_LENGTH);
            let mut cell = Cell::new("pair");
            let group = Group::side_by_side(&mut cell, &[mos, mos], 0, 0, FINGER_GAP);
            let landings: Vec<Rect> = group.fingers.iter().flat_map(|finger| finger_drops(finger, &nets)).map(|drop| drop.landing(0)).collect();
            for (index, a) in landings.iter().enumerate() {
                for b in &landings[index + 1..] {
                    assert!((b.x0 - a.x1).max(a.x0 - b.x1) >= MET1_SPACE, "{a:?} {b:?}");
                }
            }
            // one grid step closer and the facing landings break the met1 space
            let mut closer = Cell::new("closer");
            let tight = Group::side_by_side(&mut closer, &[mos, mos], 0, 0, FINGER_GAP - GRID);
            let source = finger_drops(&tight.fingers[0], &nets)[2].landing(0);
            let drain = finger_drops(&tight.fingers[1], &nets)[0].landing(0);
            assert_eq!(drain.x0 - source.x1, MET1_SPACE - GRID);

            // every drop passes its own gate strap at the met1 space or more
            for finger in &group.fingers {
                for drop in finger_drops(finger, &nets).iter().filter(|drop| drop.net != "G") {
                    let wire = Rect::new(drop.x, drop.from, drop.x + MET1_WIDTH, drop.from + 1);
                    assert!((finger.gate.met1.x0 - wire.x1).max(wire.x0 - finger.gate.met1.x1) >= MET1_SPACE);
                }
            }
        }
    }

    #[test]
    fn sizes_read_back_from_the_netlist() {
        assert_eq!(nanometres("0.42"), 420);
        assert_eq!(nanometres("18"), 18000);
        assert_eq!(nanometres("20.01"), 20010);
    }

    #[test]
    #[should_panic(expected = "no number")]
    fn garbled_size_is_refused() {
        nanometres("0.4x2");
    }

    #[test]
    #[should_panic(expected = "the netlist has no MT")]
    fn missing_boost_device_is_refused() {
        let mut all = transistors(&netlist::boot_switch(&boot()).instances);
        all.retain(|device| device.name != "MT");
        segments(&all);
    }

    #[test]
    #[should_panic(expected = "MC has its body on VDD, not CT")]
    fn pfet_on_the_wrong_well_is_refused() {
        let mut all = transistors(&netlist::boot_switch(&boot()).instances);
        all.iter_mut().find(|device| device.name == "MC").unwrap().nets[3] = "VDD".into();
        segments(&all);
    }

    #[test]
    fn every_transistor_is_drawn_once_at_its_size() {
        let boot = boot();
        let library = draw(&boot);
        let top = library.top();
        let diffusion = shapes(top, Layer::Diff);
        let mut found: Vec<(i64, i64)> = shapes(top, Layer::Poly)
            .iter()
            .flat_map(|poly| diffusion.iter().filter_map(move |diff| diff.intersection(poly)))
            .map(|gate| (gate.height(), gate.width()))
            .collect();
        let mut wanted: Vec<(i64, i64)> = transistors(&netlist::boot_switch(&boot).instances)
            .iter()
            .map(|device| (device.mos.width, device.mos.length))
            .collect();
        found.sort();
        wanted.sort();
        assert_eq!(wanted.len(), 49);
        assert_eq!(found, wanted);
    }

    #[test]
    fn cell_starts_at_the_origin_on_the_grid() {
        let library = draw(&boot());
        let top = library.top();
        let bounds = library.bounding_box(top);
        assert_eq!((bounds.x0, bounds.y0), (0, 0));
        assert!(top.shapes.iter().all(|(_, rect)| rect.on_grid()));
        assert!(top.labels.iter().all(|label| label.rect.on_grid()));
    }

    #[test]
    fn ports_and_probes_are_labelled_on_metal() {
        let library = draw(&boot());
        let top = library.top();
        let ports: Vec<&str> = top.labels.iter().filter(|label| label.port).map(|label| label.text.as_str()).collect();
        assert_eq!(ports, PORTS);
        let mut probes: Vec<&str> = top.labels.iter().filter(|label| !label.port).map(|label| label.text.as_str()).collect();
        let mut wanted = PROBES.to_vec();
        probes.sort();
        wanted.sort();
        assert_eq!(probes, wanted);
    }

    #[test]
    fn two_wells_on_their_own_nets_stand_apart() {
        let library = draw(&boot());
        let wells = shapes(library.top(), Layer::Nwell);
        assert_eq!(wells.len(), 2);
        assert!(wells[1].x0 - wells[0].x1 >= HV_NWELL_SPACE);
    }

    #[test]
    fn substrate_ring_encloses_every_device() {
        let library = draw(&boot());
        let top = library.top();
        let taps = shapes(top, Layer::Tap);
        assert_eq!(taps.len(), 12);
        let outer = top.outline(Layer::Tap).unwrap();
        let hole = outer.grow(-boot().ring_width_nm);
        for diffusion in shapes(top, Layer::Diff) {
            assert_eq!(hole.union(&diffusion), hole);
        }
        for well in shapes(top, Layer::Nwell) {
            let kept = well.grow(HV_NWELL_SPACE_PTAP);
            assert_eq!(hole.union(&kept), hole);
        }
        // the outer ring is the p+ one: its sides lie wholly under psdm
        let psdm = shapes(top, Layer::Psdm);
        let outer_sides: Vec<&Rect> = taps.iter().filter(|tap| outer.ring(boot().ring_width_nm).contains(tap)).collect();
        assert_eq!(outer_sides.len(), 4);
        for side in outer_sides {
            let covered: i64 = psdm.iter().filter_map(|implant| implant.intersection(side)).map(|part| part.width() * part.height()).sum();
            assert_eq!(covered, side.width() * side.height());
        }
    }

    fn flat(library: &Library, layer: Layer) -> Vec<Rect> {
        library.flatten(library.top()).into_iter().filter(|(l, _)| *l == layer).map(|(_, rect)| rect).collect()
    }

    fn apart(a: &Rect, b: &Rect) -> i64 {
        let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
        let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
        dx.max(dy)
    }

    #[test]
    fn capacitor_has_every_plate_and_keeps_its_met3_apart() {
        let boot = boot();
        let library = draw(&boot);
        assert_eq!(library.cells[0].name, "magpie_boot_switch_boost_cap");
        let plates = flat(&library, Layer::Capm);
        assert_eq!(plates.len() as u32, boot.boost_cap.columns * boot.boost_cap.rows);

        // the CT stack is the only met3 of the top cell
        let stack = shapes(library.top(), Layer::Met3);
        assert_eq!(stack.len(), 1);
        assert!(plates.iter().all(|plate| apart(plate, &stack[0]) >= CAPM_SPACE_MET3));
        let bottom_plate = shapes(&library.cells[0], Layer::Met3)[0];
        let placed = &library.top().instances[0];
        assert!(apart(&bottom_plate.shift(placed.x, placed.y), &stack[0]) >= CAPM_BOTTOM_PLATE_SPACE.max(MET3_WIDE_SPACE));
    }

    #[test]
    fn both_plates_are_reached() {
        let library = draw(&boot());
        let capacitor = &library.cells[0];
        let placed = &library.top().instances[0];
        let tab = capacitor.label_rect("BOT").unwrap().shift(placed.x, placed.y);
        let band = capacitor.label_rect("TOP").unwrap().shift(placed.x, placed.y);
        let via2 = shapes(library.top(), Layer::Via2);
        let inner = tab.grow(-MET3_ENCLOSE_VIA2);
        assert!(via2.iter().filter(|via| inner.intersection(via) == Some(**via)).count() >= 1);
        let met4 = shapes(library.top(), Layer::Met4);
        assert!(met4.iter().any(|metal| metal.intersection(&band).is_some()));
        let via3 = shapes(library.top(), Layer::Via3);
        assert_eq!(via3.len(), 1);
        assert!(met4.iter().any(|metal| metal.intersection(&via3[0]) == Some(via3[0])));
    }

    #[test]
    fn upper_metals_stay_off_the_devices() {
        let library = draw(&boot());
        let ring = library.top().outline(Layer::Tap).unwrap();
        for layer in [Layer::Met3, Layer::Via3, Layer::Met4, Layer::Capm] {
            assert!(flat(&library, layer).iter().all(|rect| rect.x0 >= ring.x1), "{layer:?}");
        }
    }

    #[test]
    fn other_sizes_draw_as_well() {
        for (fingers, width, columns, rows) in [(1, 420, 1, 1), (6, 6000, 3, 2), (4, 4675, 2, 5)] {
            let mut boot = boot();
            boot.switch_fingers = fingers;
            boot.switch_finger_width_nm = width;
            boot.boost_cap.columns = columns;
            boot.boost_cap.rows = rows;
            let library = draw(&boot);
            let top = library.top();
            assert!(top.shapes.iter().all(|(_, rect)| rect.on_grid()));
            assert_eq!(flat(&library, Layer::Capm).len() as u32, columns * rows);
            let gates = shapes(top, Layer::Poly).len();
            assert_eq!(gates, 47 + fingers as usize);
            let bounds = library.bounding_box(top);
            assert_eq!((bounds.x0, bounds.y0), (0, 0));
        }
    }

    #[test]
    #[should_panic(expected = "ring gap 240 nm is below 245 nm")]
    fn ring_gap_just_under_the_tap_rule_is_refused() {
        let mut boot = boot();
        boot.ring_gap_nm = 240;
        draw(&boot);
    }

    #[test]
    fn packed_tracks_never_overlap() {
        let mut spans = BTreeMap::new();
        spans.insert("A".to_string(), (0, 1000));
        spans.insert("B".to_string(), (1000 + MET2_SPACE, 3000));
        spans.insert("C".to_string(), (1000 + MET2_SPACE - GRID, 2000));
        spans.insert("D".to_string(), (500, 4000));
        let tracks = assign_tracks(&spans, &["D"]);
        assert_eq!(tracks["D"], 0);
        assert_eq!(tracks["A"], 1);
        assert_eq!(tracks["C"], 2);
        assert_eq!(tracks["B"], 1);
    }
}
