use super::geometry::{contact_array, snap_down, Cell, Layer, Rect};
use super::rules::*;
use crate::kit::MimCorner;

/// Width of the met4 straps, and height of both terminals: the met4 band above the bottom plate
/// and the bottom plate's tab below the plates.
pub const STRAP_WIDTH: i64 = 1000;

pub const TOP: &str = "TOP";
pub const BOTTOM: &str = "BOT";

/// cap_mim_m3_1 plates in columns and rows on one shared met3 bottom plate, sizes in nm.
/// Width runs along x and length along y.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct MimArray {
    pub unit_width: i64,
    pub unit_length: i64,
    pub columns: i64,
    pub rows: i64,
}

/// A drawn capacitor and the shapes that a cell above wires to.
#[derive(Debug, Clone, PartialEq)]
pub struct Capacitor {
    pub cell: Cell,
    pub bottom: Rect, // met3 tab along the bottom edge, clear of every plate
    pub top: Rect,    // met4 band along the top edge, clear of the bottom plate
}

impl MimArray {
    pub fn new(unit_width: i64, unit_length: i64, columns: i64, rows: i64) -> MimArray {
        assert!(unit_width >= CAPM_WIDTH && unit_length >= CAPM_WIDTH, "unit {unit_width} x {unit_length} is under capm.1");
        assert!(unit_width % GRID == 0 && unit_length % GRID == 0, "unit {unit_width} x {unit_length} is off the grid");
        assert!(columns >= 1 && rows >= 1, "{columns} x {rows} units");
        MimArray { unit_width, unit_length, columns, rows }
    }

    pub fn units(&self) -> i64 {
        self.columns * self.rows
    }

    /// Capacitance in F from the kit's model, one device per plate.
    pub fn capacitance(&self, corner: &MimCorner) -> f64 {
        let micrometres = |nanometres: i64| nanometres as f64 / 1000.0;
        self.units() as f64 * corner.capacitance(micrometres(self.unit_width), micrometres(self.unit_length))
    }

    /// The shared bottom plate, which starts at the origin.
    pub fn bottom_plate(&self) -> Rect {
        let width = self.columns * self.unit_width + (self.columns - 1) * CAPM_SPACE + 2 * MET3_ENCLOSE_CAPM;
        let height = self.rows * self.unit_length + (self.rows - 1) * CAPM_SPACE + 2 * MET3_ENCLOSE_CAPM + STRAP_WIDTH;
        Rect::new(0, 0, width, height)
    }

    /// The cell's outline: the bottom plate and the met4 band above it.
    pub fn outline(&self) -> Rect {
        let plate = self.bottom_plate();
        Rect::new(plate.x0, plate.y0, plate.x1, plate.y1 + STRAP_WIDTH)
    }

    /// The plate in `column` and `row`, both counted from the lower left.
    pub fn plate(&self, column: i64, row: i64) -> Rect {
        let x = MET3_ENCLOSE_CAPM + column * (self.unit_width + CAPM_SPACE);
        let y = STRAP_WIDTH + MET3_ENCLOSE_CAPM + row * (self.unit_length + CAPM_SPACE);
        Rect::new(x, y, x + self.unit_width, y + self.unit_length)
    }

    /// Every plate, row after row from the lower left.
    pub fn plates(&self) -> Vec<Rect> {
        (0..self.rows).flat_map(|row| (0..self.columns).map(move |column| self.plate(column, row))).collect()
    }

    pub fn draw(&self, name: &str) -> Capacitor {
        let mut cell = Cell::new(name);
        let bottom_plate = self.bottom_plate();
        let outline = self.outline();
        cell.add(Layer::Met3, bottom_plate);
        for plate in self.plates() {
            cell.add(Layer::Capm, plate);
        }

        // TOP PLATE STRAPS
        // One narrow met4 strap runs up each column. Magic counts met4 over a plate as coupling to
        // the bottom plate, 0.1 fF/um2, so a met4 sheet over the plates added about 5 % of false capacitance.
        let width = STRAP_WIDTH.min(self.unit_width);
        let enclosure = CAPM_ENCLOSE_VIA3.max(MET4_ENCLOSE_VIA3);
        for column in 0..self.columns {
            let plate = self.plate(column, 0);
            let x = snap_down(plate.x0 + (self.unit_width - width) / 2);
            let strap = Rect::new(x, plate.y0, x + width, outline.y1);
            cell.add(Layer::Met4, strap);
            for row in 0..self.rows {
                let landing = strap.intersection(&self.plate(column, row)).expect("strap crosses every plate of its column");
                let contacts = contact_array(landing, VIA3_SIZE, VIA3_SPACE, enclosure);
                assert!(!contacts.is_empty(), "no via3 fits {landing:?}");
                cell.add_all(Layer::Via3, contacts);
            }
        }

        // TERMINALS
        let top = Rect::new(outline.x0, bottom_plate.y1, outline.x1, outline.y1);
        let bottom = Rect::new(bottom_plate.x0, bottom_plate.y0, bottom_plate.x1, bottom_plate.y0 + STRAP_WIDTH);
        cell.add(Layer::Met4, top);
        cell.label(TOP, Layer::Met4, top);
        cell.label(BOTTOM, Layer::Met3, bottom);
        Capacitor { cell, bottom, top }
    }
}

/// Least distance between the bottom plates of two of these capacitors placed side by side.
/// The deck takes a bottom plate as capm grown by the capm.3 enclosure, which is where ours ends,
/// so capm.2b applies to the drawn met3. Magic also keeps the other capacitor's met3 off the plates.
pub fn least_distance() -> i64 {
    CAPM_BOTTOM_PLATE_SPACE.max(CAPM_SPACE_MET3 - MET3_ENCLOSE_CAPM).max(MET3_WIDE_SPACE)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::{MIM_LOW, MIM_TYPICAL};

    fn shapes(cell: &Cell, layer: Layer) -> Vec<Rect> {
        cell.shapes.iter().filter(|(l, _)| *l == layer).map(|(_, rect)| *rect).collect()
    }

    /// Gap between two rectangles that face each other along x or along y, none if they overlap in neither.
    fn facing_gap(a: &Rect, b: &Rect) -> Option<(char, i64)> {
        let overlap_x = a.x0.max(b.x0) < a.x1.min(b.x1);
        let overlap_y = a.y0.max(b.y0) < a.y1.min(b.y1);
        if overlap_y && !overlap_x {
            Some(('x', (b.x0 - a.x1).max(a.x0 - b.x1)))
        } else if overlap_x && !overlap_y {
            Some(('y', (b.y0 - a.y1).max(a.y0 - b.y1)))
        } else {
            None
        }
    }

    const CASES: &[(i64, i64, i64, i64)] =
        &[(11000, 11000, 4, 3), (11000, 11000, 5, 5), (1000, 1000, 2, 2), (10005, 12345, 3, 2), (15000, 4000, 1, 1), (2500, 1000, 1, 4)];

    #[test]
    fn neighbouring_plates_are_exactly_capm_space_apart() {
        for &(width, length, columns, rows) in CASES {
            let capacitor = MimArray::new(width, length, columns, rows).draw("cap");
            let plates = shapes(&capacitor.cell, Layer::Capm);
            assert_eq!(plates.len() as i64, columns * rows);
            let mut seen = (0, 0);
            for (index, a) in plates.iter().enumerate() {
                for b in &plates[index + 1..] {
                    match facing_gap(a, b) {
                        Some(('x', gap)) if gap < 2 * CAPM_SPACE => {
                            assert_eq!(gap, CAPM_SPACE);
                            seen.0 += 1;
                        }
                        Some(('y', gap)) if gap < 2 * CAPM_SPACE => {
                            assert_eq!(gap, CAPM_SPACE);
                            seen.1 += 1;
                        }
                        _ => {}
                    }
                }
            }
            assert_eq!(seen, ((columns - 1) * rows, columns * (rows - 1)), "{columns} x {rows}");
        }
    }

    #[test]
    fn every_shape_and_label_on_grid() {
        for &(width, length, columns, rows) in CASES {
            let capacitor = MimArray::new(width, length, columns, rows).draw("cap");
            assert!(capacitor.cell.shapes.iter().all(|(_, rect)| rect.on_grid()));
            assert!(capacitor.cell.labels.iter().all(|label| label.rect.on_grid()));
        }
    }

    #[test]
    fn one_bottom_plate_encloses_every_plate_by_capm_3() {
        for &(width, length, columns, rows) in CASES {
            let array = MimArray::new(width, length, columns, rows);
            let cell = array.draw("cap").cell;
            let bottom = shapes(&cell, Layer::Met3);
            assert_eq!(bottom, vec![array.bottom_plate()]);
            let plates = shapes(&cell, Layer::Capm).into_iter().reduce(|sum, rect| sum.union(&rect)).unwrap();
            let outline = array.bottom_plate();
            assert_eq!(plates.x0 - outline.x0, MET3_ENCLOSE_CAPM);
            assert_eq!(outline.x1 - plates.x1, MET3_ENCLOSE_CAPM);
            assert_eq!(outline.y1 - plates.y1, MET3_ENCLOSE_CAPM);
            assert_eq!(plates.y0 - outline.y0, MET3_ENCLOSE_CAPM + STRAP_WIDTH);
            assert_eq!((outline.x0, outline.y0), (0, 0));
        }
    }

    #[test]
    fn every_plate_carries_via3_to_the_met4() {
        for &(width, length, columns, rows) in CASES {
            let cell = MimArray::new(width, length, columns, rows).draw("cap").cell;
            let vias = shapes(&cell, Layer::Via3);
            let metal = shapes(&cell, Layer::Met4);
            for plate in shapes(&cell, Layer::Capm) {
                let inside: Vec<&Rect> = vias.iter().filter(|via| plate.intersection(via).is_some()).collect();
                assert!(!inside.is_empty());
                for via in inside {
                    assert!(via.x0 - plate.x0 >= CAPM_ENCLOSE_VIA3 && plate.x1 - via.x1 >= CAPM_ENCLOSE_VIA3);
                    assert!(via.y0 - plate.y0 >= CAPM_ENCLOSE_VIA3 && plate.y1 - via.y1 >= CAPM_ENCLOSE_VIA3);
                    assert!(metal.iter().any(|m4| m4.grow(-MET4_ENCLOSE_VIA3).intersection(via) == Some(*via)));
                }
            }

            // no via3 lands outside a plate, where capm.5 would apply
            let plates = shapes(&cell, Layer::Capm);
            assert!(vias.iter().all(|via| plates.iter().any(|plate| plate.intersection(via) == Some(*via))));

            // met4 covers one strap of each plate and no more
            for plate in &plates {
                let covered: i64 = metal.iter().filter_map(|m4| m4.intersection(plate)).map(|part| part.width() * part.height()).sum();
                assert_eq!(covered, STRAP_WIDTH.min(width) * length);
            }
        }
    }

    /// Groups of met4 shapes that touch or overlap.
    fn met4_groups(cell: &Cell) -> usize {
        let metal = shapes(cell, Layer::Met4);
        let mut group: Vec<usize> = (0..metal.len()).collect();
        fn find(group: &mut Vec<usize>, index: usize) -> usize {
            if group[index] != index {
                let root = find(group, group[index]);
                group[index] = root;
            }
            group[index]
        }
        let touch = |a: &Rect, b: &Rect| a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1;
        for i in 0..metal.len() {
            for j in i + 1..metal.len() {
                if touch(&metal[i], &metal[j]) {
                    let (a, b) = (find(&mut group, i), find(&mut group, j));
                    group[a] = b;
                }
            }
        }
        (0..metal.len()).filter(|&index| find(&mut group, index) == index).count()
    }

    #[test]
    fn met4_joins_every_top_plate() {
        for &(width, length, columns, rows) in CASES {
            let cell = MimArray::new(width, length, columns, rows).draw("cap").cell;
            assert_eq!(met4_groups(&cell), 1, "{columns} x {rows}");
            assert!(shapes(&cell, Layer::Met4).iter().all(|m4| m4.width() >= MET4_WIDTH && m4.height() >= MET4_WIDTH));
        }
    }

    #[test]
    fn terminals_are_labelled_on_their_metal() {
        let array = MimArray::new(11000, 11000, 4, 3);
        let capacitor = array.draw("magpie_hold_cap");
        let cell = &capacitor.cell;
        let labels: Vec<(&str, Layer)> = cell.labels.iter().map(|label| (label.text.as_str(), label.layer)).collect();
        assert_eq!(labels, [("TOP", Layer::Met4), ("BOT", Layer::Met3)]);
        assert_eq!(cell.label_rect(TOP), Some(capacitor.top));
        assert_eq!(cell.label_rect(BOTTOM), Some(capacitor.bottom));
        let outline = array.outline();
        assert_eq!(capacitor.top.y1, outline.y1);
        assert_eq!(capacitor.bottom.y0, outline.y0);
        assert_eq!((capacitor.top.width(), capacitor.bottom.width()), (outline.width(), outline.width()));

        // each terminal is clear of the other plate, so it can only be its own net
        assert!(shapes(cell, Layer::Capm).iter().all(|plate| plate.y0 - capacitor.bottom.y1 >= MET3_ENCLOSE_CAPM));
        assert_eq!(capacitor.top.y0, array.bottom_plate().y1);
        let library = crate::layout::geometry::Library { cells: vec![capacitor.cell.clone()] };
        assert_eq!(library.bounding_box(cell), outline);
    }

    #[test]
    fn capacitance_counts_every_unit() {
        let array = MimArray::new(10000, 10000, 4, 3);
        assert!((array.capacitance(&MIM_TYPICAL) - 12.0 * 206.045e-15).abs() < 1e-17);
        assert!(array.capacitance(&MIM_LOW) < array.capacitance(&MIM_TYPICAL));
    }

    #[test]
    fn two_capacitors_keep_capm_2b_apart() {
        // capm.2b is its own rule, used only between the bottom plates of two capacitors
        assert_ne!(CAPM_BOTTOM_PLATE_SPACE, CAPM_SPACE);
        assert!(least_distance() >= CAPM_BOTTOM_PLATE_SPACE);

        // two capacitors side by side, as a cell above would place them
        let left = MimArray::new(11000, 11000, 2, 2);
        let right = MimArray::new(4000, 6000, 3, 1);
        let shift = left.bottom_plate().x1 + least_distance();
        let left_plates = left.plates();
        let right_plates: Vec<Rect> = right.plates().iter().map(|plate| plate.shift(shift, 0)).collect();
        let right_outline = right.bottom_plate().shift(shift, 0);
        // the deck's bottom plate is capm grown by the capm.3 enclosure
        let grown = |plate: &Rect| plate.grow(MET3_ENCLOSE_CAPM);
        let nearest = |shift: i64| {
            let moved: Vec<Rect> = right_plates.iter().map(|plate| plate.shift(shift, 0)).collect();
            left_plates.iter().flat_map(|a| moved.iter().map(move |b| grown(b).x0 - grown(a).x1)).min().unwrap()
        };
        assert_eq!(nearest(0), CAPM_BOTTOM_PLATE_SPACE);
        assert!(nearest(-GRID) < CAPM_BOTTOM_PLATE_SPACE);

        // Magic's capm.11 from each bottom plate to the other capacitor's plates
        assert!(left_plates.iter().all(|a| right_outline.x0 - a.x1 >= CAPM_SPACE_MET3));
        assert!(right_plates.iter().all(|b| b.x0 - left.bottom_plate().x1 >= CAPM_SPACE_MET3));
    }

    #[test]
    #[should_panic(expected = "under capm.1")]
    fn unit_under_capm_1_is_refused() {
        MimArray::new(995, 11000, 1, 1);
    }

    #[test]
    #[should_panic(expected = "off the grid")]
    fn unit_off_the_grid_is_refused() {
        MimArray::new(11002, 11000, 1, 1);
    }

    #[test]
    #[should_panic(expected = "units")]
    fn empty_array_is_refused() {
        MimArray::new(11000, 11000, 0, 3);
    }
}
