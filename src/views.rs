use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result};
use chrono::NaiveDate;
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits,
};
use lef21::{
    LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse, LefPoint,
    LefPort, LefShape,
};
use rust_decimal::Decimal;

use crate::layout::geometry::Library;
use crate::layout::{Layer, Orientation, Rect};

// FILE WRITING
/// Writes through a temporary name, so a failed run leaves no half-written view.
pub fn write_atomic(path: &Path, bytes: &[u8]) -> Result<()> {
    let folder = path.parent().unwrap_or(Path::new("."));
    fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let name = path.file_name().context("view path has no file name")?.to_string_lossy();
    let temporary = folder.join(format!(".{name}.partial"));
    fs::write(&temporary, bytes).with_context(|| format!("cannot write {}", temporary.display()))?;
    fs::rename(&temporary, path).with_context(|| format!("cannot rename to {}", path.display()))?;
    Ok(())
}

pub struct ViewPaths {
    pub spice: PathBuf,
    pub gds: PathBuf,
    pub lef: PathBuf,
}

impl ViewPaths {
    pub fn new(out: &Path, cell: &str) -> ViewPaths {
        ViewPaths {
            spice: out.join("cells").join(format!("{cell}.spice")),
            gds: out.join("gds").join(format!("{cell}.gds")),
            lef: out.join("lef").join(format!("{cell}.lef")),
        }
    }
}

// GDS
fn boundary(layer: (i16, i16), rect: &Rect) -> GdsElement {
    let points = [(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1), (rect.x0, rect.y0)];
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: points.iter().map(|(x, y)| GdsPoint::new(*x as i32, *y as i32)).collect(),
        ..Default::default()
    })
}

/// No STRANS record for an unturned cell, so its reference reads as before.
fn strans(orientation: Orientation) -> Option<GdsStrans> {
    let (reflected, angle) = orientation.gds();
    (orientation != Orientation::Normal).then(|| GdsStrans {
        reflected,
        angle: (angle != 0.0).then_some(angle),
        ..Default::default()
    })
}

/// Every date of the GDS. gds21 stamps the current time by default, so each run wrote a different file.
fn fixed_dates() -> GdsDateTimes {
    let date = NaiveDate::from_ymd_opt(2000, 1, 1).and_then(|day| day.and_hms_opt(0, 0, 0)).expect("valid date");
    GdsDateTimes { modified: date, accessed: date }
}

/// GDS in nm database units, with fixed dates so the same library gives the same bytes.
pub fn gds(library: &Library) -> Result<Vec<u8>> {
    let mut gds = GdsLibrary::new(library.top().name.clone());
    gds.units = GdsUnits::new(1e-3, 1e-9);
    gds.dates = fixed_dates();
    for cell in &library.cells {
        let mut structure = GdsStruct::new(cell.name.clone());
        structure.dates = fixed_dates();
        for (layer, rect) in &cell.shapes {
            structure.elems.push(boundary(layer.gds(), rect));
        }
        for label in &cell.labels {
            let (number, text_type, pin_type) = label.layer.label_gds().expect("label layer");
            if label.port {
                structure.elems.push(boundary((number, pin_type), &label.rect));
            }
            let (x, y) = label.rect.centre();
            structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: label.text.clone(),
                layer: number,
                texttype: text_type,
                xy: GdsPoint::new(x as i32, y as i32),
                ..Default::default()
            }));
        }
        for instance in &cell.instances {
            structure.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: instance.cell.clone(),
                xy: GdsPoint::new(instance.x as i32, instance.y as i32),
                strans: strans(instance.orientation),
                ..Default::default()
            }));
        }
        gds.structs.push(structure);
    }
    let mut bytes = Vec::new();
    gds.write(&mut bytes).map_err(|error| anyhow::anyhow!("GDS write failed: {error:?}"))?;
    Ok(bytes)
}

// LEF
fn micrometres(nanometres: i64) -> Decimal {
    Decimal::new(nanometres, 3)
}

fn lef_rect(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(micrometres(rect.x0), micrometres(rect.y0)),
        LefPoint::new(micrometres(rect.x1), micrometres(rect.y1)),
    ))
}

fn layer_geometry(layer: Layer, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.lef_name().expect("routing layer").into(),
        geometries: rects.iter().map(lef_rect).collect(),
        vias: Vec::new(),
        except_pg_net: None,
        spacing: None,
        width: None,
    }
}

/// Use and direction of a block's pins; a pin in no list is an inout signal.
#[derive(Debug, Clone, Copy, Default)]
pub struct PinRoles<'a> {
    pub ground: &'a [&'a str],
    pub power: &'a [&'a str],
    pub inputs: &'a [&'a str],
    pub outputs: &'a [&'a str],
}

/// Abstract of a block: every label becomes a pin, every routing layer is obstructed over the block.
pub fn lef(library: &Library, roles: PinRoles, source: &str) -> Result<String> {
    let top = library.top();
    let bounds = library.bounding_box(top);
    assert_eq!((bounds.x0, bounds.y0), (0, 0), "block must start at the origin");

    let mut pins: BTreeMap<&str, Vec<(Layer, Rect)>> = BTreeMap::new();
    for label in top.labels.iter().filter(|label| label.port) {
        pins.entry(label.text.as_str()).or_default().push((label.layer, label.rect));
    }
    let mut block = LefMacro::new(top.name.clone());
    block.class = Some(LefMacroClass::Block { tp: None });
    block.origin = Some(LefPoint::new(micrometres(0), micrometres(0)));
    block.size = Some((micrometres(bounds.width()), micrometres(bounds.height())));
    for (name, shapes) in &pins {
        let mut layers: BTreeMap<Layer, Vec<Rect>> = BTreeMap::new();
        for (layer, rect) in shapes {
            layers.entry(*layer).or_default().push(*rect);
        }
        let mut pin = LefPin::default();
        pin.name = name.to_string();
        pin.direction = Some(if roles.inputs.contains(name) {
            LefPinDirection::Input
        } else if roles.outputs.contains(name) {
            LefPinDirection::Output { tristate: false }
        } else {
            LefPinDirection::Inout
        });
        pin.use_ = if roles.ground.contains(name) {
            Some(LefPinUse::Ground)
        } else if roles.power.contains(name) {
            Some(LefPinUse::Power)
        } else {
            Some(LefPinUse::Signal)
        };
        pin.ports = vec![LefPort {
            class: None,
            layers: layers.iter().map(|(layer, rects)| layer_geometry(*layer, rects)).collect(),
        }];
        block.pins.push(pin);
    }

    let mut used: Vec<Layer> = library.flatten(top).iter().map(|(layer, _)| *layer).filter(|l| l.lef_name().is_some()).collect();
    used.sort();
    used.dedup();
    block.obs = used.iter().map(|layer| layer_geometry(*layer, &[bounds])).collect();

    let mut lef = LefLibrary::new();
    lef.version = Some(Decimal::new(58, 1));
    lef.macros.push(block);
    let text = lef.to_string().map_err(|error| anyhow::anyhow!("LEF write failed: {error:?}"))?;
    Ok(format!("# {} generated by magpie views from {source}; do not edit\n{}", top.name, macro_line_mended(&text, &top.name)))
}

/// lef21 ends the MACRO line with a semicolon, which the LEF grammar does not have and OpenROAD's parser
/// refuses, so the line is written again without it.
fn macro_line_mended(text: &str, name: &str) -> String {
    let written = format!("MACRO {name} ;");
    text.lines()
        .map(|line| if line.trim_end() == written { format!("MACRO {name}") } else { line.to_string() })
        .collect::<Vec<_>>()
        .join("\n")
        + if text.ends_with('\n') { "\n" } else { "" }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::Cell;

    fn small() -> Library {
        let mut cell = Cell::new("small");
        cell.add(Layer::Met1, Rect::new(0, 0, 1000, 500));
        cell.label("A", Layer::Met1, Rect::new(0, 0, 200, 200));
        Library { cells: vec![cell] }
    }

    fn probed() -> Library {
        let mut library = small();
        library.cells[0].probe("INNER", Layer::Met1, Rect::new(400, 0, 600, 200));
        library
    }

    #[test]
    fn probe_is_text_without_pin() {
        let library = GdsLibrary::from_bytes(gds(&probed()).unwrap()).unwrap();
        let elements = &library.structs[0].elems;
        assert_eq!(elements.len(), 4);
        let texts: Vec<&str> = elements
            .iter()
            .filter_map(|element| match element {
                GdsElement::GdsTextElem(text) => Some(text.string.as_str()),
                _ => None,
            })
            .collect();
        assert_eq!(texts, ["A", "INNER"]);
        let pins = elements.iter().filter(|element| matches!(element, GdsElement::GdsBoundary(b) if b.datatype == 16)).count();
        assert_eq!(pins, 1);
    }

    #[test]
    fn probe_is_no_lef_pin() {
        let text = lef(&probed(), PinRoles::default(), "small.sized.toml").unwrap();
        assert!(text.contains("PIN A"));
        assert!(!text.contains("INNER"), "{text}");
    }

    #[test]
    fn gds_reads_back() {
        let bytes = gds(&small()).unwrap();
        let library = GdsLibrary::from_bytes(bytes).unwrap();
        assert_eq!(library.structs.len(), 1);
        assert_eq!(library.structs[0].elems.len(), 3);
        assert!((library.units.db_unit() - 1e-9).abs() < 1e-15);
    }

    #[test]
    fn turned_instances_carry_their_strans() {
        let mut library = small();
        let mut parent = Cell::new("parent");
        parent.place("small", 0, 0);
        parent.place_oriented("small", 3000, 0, Orientation::MirrorY);
        parent.place_oriented("small", 0, 3000, Orientation::MirrorX);
        parent.place_oriented("small", 3000, 3000, Orientation::Rotate180);
        library.cells.push(parent);
        let read = GdsLibrary::from_bytes(gds(&library).unwrap()).unwrap();
        let turns: Vec<Option<(bool, Option<f64>)>> = read.structs[1]
            .elems
            .iter()
            .map(|element| match element {
                GdsElement::GdsStructRef(reference) => reference.strans.as_ref().map(|strans| (strans.reflected, strans.angle)),
                other => panic!("{other:?}"),
            })
            .collect();
        assert_eq!(turns, [None, Some((true, Some(180.0))), Some((true, None)), Some((false, Some(180.0)))]);
    }

    #[test]
    fn lef_of_a_mirrored_block_starts_at_the_origin() {
        let mut library = small();
        let mut parent = Cell::new("parent");
        parent.place_oriented("small", 1000, 0, Orientation::MirrorY);
        parent.add(Layer::Met2, Rect::new(0, 0, 1000, 500));
        parent.label("B", Layer::Met2, Rect::new(0, 0, 200, 200));
        library.cells.push(parent);
        let text = lef(&library, PinRoles::default(), "small.sized.toml").unwrap();
        assert!(text.contains("SIZE 1.000 BY 0.500"), "{text}");
        assert!(text.contains("LAYER met1"), "{text}");
    }

    #[test]
    fn gds_is_reproducible() {
        let first = gds(&small()).unwrap();
        // the clock must move on between the two files, or a stamped time would pass
        std::thread::sleep(std::time::Duration::from_millis(1100));
        assert_eq!(first, gds(&small()).unwrap());
    }

    // Drop macro_line_mended when this fails: lef21 then writes the MACRO line as the grammar has it.
    #[test]
    fn lef21_still_ends_the_macro_line_with_a_semicolon() {
        let mut library = LefLibrary::new();
        library.macros.push(LefMacro::new("small".to_string()));
        let text = library.to_string().unwrap();
        assert!(text.lines().any(|line| line.trim_end() == "MACRO small ;"), "{text}");
    }

    #[test]
    fn macro_line_without_semicolon_and_pin_directions() {
        let mut library = small();
        library.cells[0].label("B", Layer::Met1, Rect::new(800, 0, 1000, 200));
        library.cells[0].label("C", Layer::Met1, Rect::new(400, 300, 600, 500));
        let roles = PinRoles { inputs: &["A"], outputs: &["B"], ..PinRoles::default() };
        let text = lef(&library, roles, "small.sized.toml").unwrap();
        assert!(text.lines().any(|line| line.trim_end() == "MACRO small"), "{text}");
        assert!(!text.contains("MACRO small ;"), "{text}");
        let direction = |pin: &str| {
            let body = text.split(&format!("PIN {pin}")).nth(1).unwrap();
            body.lines().find(|line| line.contains("DIRECTION")).unwrap().trim().to_string()
        };
        assert_eq!(direction("A"), "DIRECTION INPUT ;");
        assert_eq!(direction("B"), "DIRECTION OUTPUT ;");
        assert_eq!(direction("C"), "DIRECTION INOUT ;");
    }

    #[test]
    fn lef_has_size_pin_and_obstruction() {
        let text = lef(&small(), PinRoles::default(), "small.sized.toml").unwrap();
        assert!(text.starts_with("# small generated by magpie views from small.sized.toml"), "{text}");
        assert!(text.contains("SIZE 1.000 BY 0.500"), "{text}");
        assert!(text.contains("PIN A"));
        assert!(text.contains("OBS"));
        assert!(text.contains("RECT 0.000 0.000 0.200 0.200"), "{text}");
    }

    #[test]
    fn atomic_write_leaves_no_partial_file() {
        let folder = std::env::temp_dir().join(format!("magpie-views-{}", std::process::id()));
        let path = folder.join("view.txt");
        write_atomic(&path, b"text").unwrap();
        assert_eq!(fs::read(&path).unwrap(), b"text");
        assert!(!folder.join(".view.txt.partial").exists());
        fs::remove_dir_all(folder).unwrap();
    }
}
