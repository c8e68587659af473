use super::rules::GRID;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Li,
    Mcon,
    Met1,
    Via1,
    Met2,
    Via2,
    Met3,
    Via3,
    Capm,
    Met4,
    Nsdm,
    Psdm,
    Hvi,
    Hvntm,
    Npc,
    PnpMarker,
    Boundary,
}

impl Layer {
    /// GDS layer and datatype of the drawing purpose.
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Licon => (66, 44),
            Layer::Li => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via1 => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
            Layer::Via3 => (70, 44),
            Layer::Capm => (89, 44),
            Layer::Met4 => (71, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Hvi => (75, 20),
            Layer::Hvntm => (125, 20),
            Layer::Npc => (95, 20),
            Layer::PnpMarker => (82, 44),
            Layer::Boundary => (235, 4),
        }
    }

    /// Label and pin datatypes of a routing layer.
    pub fn label_gds(self) -> Option<(i16, i16, i16)> {
        match self {
            Layer::Li => Some((67, 5, 16)),
            Layer::Met1 => Some((68, 5, 16)),
            Layer::Met2 => Some((69, 5, 16)),
            Layer::Met3 => Some((70, 5, 16)),
            Layer::Met4 => Some((71, 5, 16)),
            _ => None,
        }
    }

    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Li => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Met2 => Some("met2"),
            Layer::Met3 => Some("met3"),
            Layer::Met4 => Some("met4"),
            _ => None,
        }
    }
}

/// Rectangle in integer nanometres, x0 < x1 and y0 < y1.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        assert!(x0 < x1 && y0 < y1, "empty rectangle {x0} {y0} {x1} {y1}");
        Rect { x0, y0, x1, y1 }
    }

    /// Square of half-side `half` about (x, y).
    pub fn centred(x: i64, y: i64, half_width: i64, half_height: i64) -> Rect {
        Rect::new(x - half_width, y - half_height, x + half_width, y + half_height)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn grow(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let (x0, y0) = (self.x0.max(other.x0), self.y0.max(other.y0));
        let (x1, y1) = (self.x1.min(other.x1), self.y1.min(other.y1));
        (x0 < x1 && y0 < y1).then(|| Rect::new(x0, y0, x1, y1))
    }

    pub fn contains(&self, x: i64, y: i64) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }

    pub fn centre(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v % GRID == 0)
    }

    /// The four sides of a closed ring of width `width` whose outside is `self`.
    /// Top and bottom run the full length, so the corners are drawn once.
    pub fn ring(&self, width: i64) -> [Rect; 4] {
        [
            Rect::new(self.x0, self.y0, self.x1, self.y0 + width),
            Rect::new(self.x0, self.y1 - width, self.x1, self.y1),
            Rect::new(self.x0, self.y0 + width, self.x0 + width, self.y1 - width),
            Rect::new(self.x1 - width, self.y0 + width, self.x1, self.y1 - width),
        ]
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Label {
    pub text: String,
    pub layer: Layer,
    pub rect: Rect, // the pin shape, drawn on the layer's pin purpose
    pub port: bool, // a probe of an inner net has text only, and no pin
}

/// How a placed cell is turned about its own origin before it is moved to its place.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Default)]
pub enum Orientation {
    #[default]
    Normal,
    MirrorX,   // reflected about the x axis, y becomes -y
    MirrorY,   // reflected about the y axis, x becomes -x
    Rotate180,
    Rotate90,  // counter-clockwise, (x, y) becomes (-y, x)
    Rotate270, // (x, y) becomes (y, -x)
    MirrorXRotate90,  // (x, y) becomes (y, x)
    MirrorXRotate270, // (x, y) becomes (-y, -x)
}

impl Orientation {
    pub fn apply(self, rect: Rect) -> Rect {
        match self {
            Orientation::Normal => rect,
            Orientation::MirrorX => Rect::new(rect.x0, -rect.y1, rect.x1, -rect.y0),
            Orientation::MirrorY => Rect::new(-rect.x1, rect.y0, -rect.x0, rect.y1),
            Orientation::Rotate180 => Rect::new(-rect.x1, -rect.y1, -rect.x0, -rect.y0),
            Orientation::Rotate90 => Rect::new(-rect.y1, rect.x0, -rect.y0, rect.x1),
            Orientation::Rotate270 => Rect::new(rect.y0, -rect.x1, rect.y1, -rect.x0),
            Orientation::MirrorXRotate90 => Rect::new(rect.y0, rect.x0, rect.y1, rect.x1),
            Orientation::MirrorXRotate270 => Rect::new(-rect.y1, -rect.x1, -rect.y0, -rect.x0),
        }
    }

    /// The orientation of the mirror image about a vertical line.
    pub fn mirrored(self) -> Orientation {
        match self {
            Orientation::Normal => Orientation::MirrorY,
            Orientation::MirrorY => Orientation::Normal,
            Orientation::MirrorX => Orientation::Rotate180,
            Orientation::Rotate180 => Orientation::MirrorX,
            Orientation::Rotate90 => Orientation::MirrorXRotate90,
            Orientation::MirrorXRotate90 => Orientation::Rotate90,
            Orientation::Rotate270 => Orientation::MirrorXRotate270,
            Orientation::MirrorXRotate270 => Orientation::Rotate270,
        }
    }

    /// GDS reflection about the x axis, then the angle counter-clockwise in degrees.
    pub fn gds(self) -> (bool, f64) {
        match self {
            Orientation::Normal => (false, 0.0),
            Orientation::MirrorX => (true, 0.0),
            Orientation::MirrorY => (true, 180.0),
            Orientation::Rotate180 => (false, 180.0),
            Orientation::Rotate90 => (false, 90.0),
            Orientation::Rotate270 => (false, 270.0),
            Orientation::MirrorXRotate90 => (true, 90.0),
            Orientation::MirrorXRotate270 => (true, 270.0),
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub x: i64,
    pub y: i64,
    pub orientation: Orientation,
}

impl Instance {
    /// A rectangle of the placed cell, in the frame of the cell that places it.
    pub fn transform(&self, rect: Rect) -> Rect {
        self.orientation.apply(rect).shift(self.x, self.y)
    }
}

#[derive(Debug, Clone, PartialEq, Default)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
    pub labels: Vec<Label>,
    pub instances: Vec<Instance>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Cell {
        Cell { name: name.into(), ..Default::default() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        assert!(rect.on_grid(), "{layer:?} {rect:?} is off the grid");
        self.shapes.push((layer, rect));
    }

    pub fn add_all(&mut self, layer: Layer, rects: impl IntoIterator<Item = Rect>) {
        for rect in rects {
            self.add(layer, rect);
        }
    }

    pub fn label(&mut self, text: &str, layer: Layer, rect: Rect) {
        self.add_label(text, layer, rect, true);
    }

    /// Names an inner net on its metal without making it a port.
    pub fn probe(&mut self, text: &str, layer: Layer, rect: Rect) {
        self.add_label(text, layer, rect, false);
    }

    fn add_label(&mut self, text: &str, layer: Layer, rect: Rect, port: bool) {
        assert!(layer.label_gds().is_some(), "{layer:?} takes no label");
        assert!(rect.on_grid(), "label {text} is off the grid");
        assert!(
            self.shapes.iter().any(|(l, r)| *l == layer && r.contains(rect.x0, rect.y0) && r.contains(rect.x1, rect.y1)),
            "label {text} is not on drawn {layer:?}"
        );
        self.labels.push(Label { text: text.into(), layer, rect, port });
    }

    pub fn place(&mut self, cell: &str, x: i64, y: i64) {
        self.place_oriented(cell, x, y, Orientation::Normal);
    }

    pub fn place_oriented(&mut self, cell: &str, x: i64, y: i64, orientation: Orientation) {
        assert!(x % GRID == 0 && y % GRID == 0, "{cell} placed off the grid");
        self.instances.push(Instance { cell: cell.into(), x, y, orientation });
    }

    /// Moves everything in the cell, shapes, labels and placed cells alike.
    pub fn translate(&mut self, dx: i64, dy: i64) {
        assert!(dx % GRID == 0 && dy % GRID == 0, "{} moved off the grid", self.name);
        for (_, rect) in &mut self.shapes {
            *rect = rect.shift(dx, dy);
        }
        for label in &mut self.labels {
            label.rect = label.rect.shift(dx, dy);
        }
        for instance in &mut self.instances {
            instance.x += dx;
            instance.y += dy;
        }
    }

    /// Bounding box of the cell's own shapes on one layer.
    pub fn outline(&self, layer: Layer) -> Option<Rect> {
        self.shapes.iter().filter(|(l, _)| *l == layer).map(|(_, rect)| *rect).reduce(|sum, rect| sum.union(&rect))
    }

    pub fn label_rect(&self, text: &str) -> Option<Rect> {
        self.labels.iter().find(|label| label.text == text).map(|label| label.rect)
    }
}

/// Cells of one block, children before parents, the top cell last.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Library {
    pub cells: Vec<Cell>,
}

impl Library {
    /// Children before parents, the top cell last; a cell name may stand once only.
    pub fn assemble(cells: Vec<Cell>) -> Library {
        let names: Vec<&str> = cells.iter().map(|cell| cell.name.as_str()).collect();
        assert!(names.iter().enumerate().all(|(i, name)| !names[..i].contains(name)), "cell names repeat: {names:?}");
        Library { cells }
    }

    /// Moves the top cell so that its bounding box starts at the origin, and gives the move.
    pub fn to_origin(&mut self) -> (i64, i64) {
        let bounds = self.bounding_box(self.top());
        self.cells.last_mut().expect("top cell").translate(-bounds.x0, -bounds.y0);
        (-bounds.x0, -bounds.y0)
    }

    pub fn top(&self) -> &Cell {
        self.cells.last().expect("library has a top cell")
    }

    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|cell| cell.name == name)
    }

    /// Every shape of `cell` and below, moved into the cell's own frame.
    pub fn flatten(&self, cell: &Cell) -> Vec<(Layer, Rect)> {
        let mut shapes = cell.shapes.clone();
        for instance in &cell.instances {
            let child = self.cell(&instance.cell).expect("placed cell exists");
            shapes.extend(self.flatten(child).into_iter().map(|(layer, rect)| (layer, instance.transform(rect))));
        }
        shapes
    }

    pub fn bounding_box(&self, cell: &Cell) -> Rect {
        let shapes = self.flatten(cell);
        let mut boxes = shapes.iter().map(|(_, rect)| *rect);
        let first = boxes.next().expect("cell has shapes");
        boxes.fold(first, |sum, rect| sum.union(&rect))
    }
}

#[cfg(test)]
impl Library {
    /// The top cell starts at the origin, and its shapes, labels and instances lie on the grid.
    pub fn assert_on_grid_from_origin(&self) {
        let top = self.top();
        let bounds = self.bounding_box(top);
        assert_eq!((bounds.x0, bounds.y0), (0, 0), "{} does not start at the origin", top.name);
        assert!(self.flatten(top).iter().all(|(_, rect)| rect.on_grid()), "{}: a shape off the grid", top.name);
        assert!(top.labels.iter().all(|label| label.rect.on_grid()), "{}: a label off the grid", top.name);
        assert!(top.instances.iter().all(|instance| instance.x % GRID == 0 && instance.y % GRID == 0), "{}: an instance off the grid", top.name);
    }
}

/// Positions of contacts of side `size` and space `space` that fit in `area`
/// with `enclosure` all round, centred on the grid.
pub fn contact_array(area: Rect, size: i64, space: i64, enclosure: i64) -> Vec<Rect> {
    let pitch = size + space;
    let count = |length: i64| ((length - 2 * enclosure + space) / pitch).max(0);
    let columns = count(area.width());
    let rows = count(area.height());
    let start = |from: i64, length: i64, n: i64| {
        let used = n * pitch - space;
        snap_down(from + (length - used) / 2)
    };
    let x_start = start(area.x0, area.width(), columns);
    let y_start = start(area.y0, area.height(), rows);
    let mut contacts = Vec::new();
    for row in 0..rows {
        for column in 0..columns {
            let x = x_start + column * pitch;
            let y = y_start + row * pitch;
            contacts.push(Rect::new(x, y, x + size, y + size));
        }
    }
    contacts
}

pub fn snap_down(value: i64) -> i64 {
    value.div_euclid(GRID) * GRID
}

#[cfg(test)]
mod tests {
    use super::*;

    const TURNS: [Orientation; 8] = [
        Orientation::Normal,
        Orientation::MirrorX,
        Orientation::MirrorY,
        Orientation::Rotate180,
        Orientation::Rotate90,
        Orientation::Rotate270,
        Orientation::MirrorXRotate90,
        Orientation::MirrorXRotate270,
    ];

    /// A point turned as GDS turns it: reflected about the x axis first, then rotated.
    fn turn_point(orientation: Orientation, x: i64, y: i64) -> (i64, i64) {
        let (reflected, angle) = orientation.gds();
        let y = if reflected { -y } else { y };
        match angle as i64 {
            0 => (x, y),
            90 => (-y, x),
            180 => (-x, -y),
            270 => (y, -x),
            other => panic!("{other}"),
        }
    }

    #[test]
    fn turned_rectangles_follow_their_gds_turn() {
        let rect = Rect::new(100, 300, 700, 1200);
        for orientation in TURNS {
            let (a, b) = (turn_point(orientation, rect.x0, rect.y0), turn_point(orientation, rect.x1, rect.y1));
            let wanted = Rect::new(a.0.min(b.0), a.1.min(b.1), a.0.max(b.0), a.1.max(b.1));
            assert_eq!(orientation.apply(rect), wanted, "{orientation:?}");
            let mirrored = orientation.mirrored().apply(rect);
            let image = orientation.apply(rect);
            assert_eq!(mirrored, Rect::new(-image.x1, image.y0, -image.x0, image.y1), "{orientation:?}");
        }
    }

    #[test]
    fn ring_sides_close_and_do_not_overlap() {
        let sides = Rect::new(0, 0, 1000, 800).ring(100);
        let area: i64 = sides.iter().map(|r| r.width() * r.height()).sum();
        assert_eq!(area, 1000 * 800 - 800 * 600);
    }

    #[test]
    fn contact_array_keeps_its_enclosure() {
        let area = Rect::new(0, 0, 1000, 505);
        let contacts = contact_array(area, 170, 170, 80);
        assert_eq!(contacts.len(), 2);
        for contact in &contacts {
            assert!(contact.x0 - area.x0 >= 80 && area.x1 - contact.x1 >= 80);
            assert!(contact.y0 - area.y0 >= 80 && area.y1 - contact.y1 >= 80);
            assert!(contact.on_grid());
        }
        assert!(contacts[1].x0 - contacts[0].x1 >= 170);
    }

    fn child_and_parent(orientation: Orientation) -> Library {
        let mut child = Cell::new("child");
        child.add(Layer::Met1, Rect::new(100, 200, 700, 450));
        child.add(Layer::Met2, Rect::new(-300, 50, 150, 900));
        let mut parent = Cell::new("parent");
        parent.place_oriented("child", 5000, 2000, orientation);
        Library { cells: vec![child, parent] }
    }

    #[test]
    fn mirrored_instance_is_the_reflection_of_the_normal_one() {
        let normal = child_and_parent(Orientation::Normal);
        let mirrored = child_and_parent(Orientation::MirrorY);
        let reflected: Vec<(Layer, Rect)> = normal
            .flatten(normal.top())
            .into_iter()
            .map(|(layer, rect)| (layer, Rect::new(10000 - rect.x1, rect.y0, 10000 - rect.x0, rect.y1)))
            .collect();
        assert_eq!(mirrored.flatten(mirrored.top()), reflected);
        assert_eq!(reflected[0].1, Rect::new(4300, 2200, 4900, 2450));
    }

    #[test]
    fn every_orientation_keeps_the_size_and_moves_the_box() {
        let normal = child_and_parent(Orientation::Normal);
        let bounds = normal.bounding_box(normal.top());
        assert_eq!(bounds, Rect::new(4700, 2050, 5700, 2900));
        for (orientation, wanted) in [
            (Orientation::MirrorX, Rect::new(4700, 1100, 5700, 1950)),
            (Orientation::MirrorY, Rect::new(4300, 2050, 5300, 2900)),
            (Orientation::Rotate180, Rect::new(4300, 1100, 5300, 1950)),
        ] {
            let library = child_and_parent(orientation);
            assert_eq!(library.bounding_box(library.top()), wanted, "{orientation:?}");
        }
    }

    #[test]
    fn mirroring_twice_gives_the_orientation_back() {
        let rect = Rect::new(-300, 50, 150, 900);
        for orientation in [Orientation::Normal, Orientation::MirrorX, Orientation::MirrorY, Orientation::Rotate180] {
            assert_ne!(orientation.mirrored(), orientation);
            assert_eq!(orientation.mirrored().mirrored(), orientation);
            let image = orientation.apply(rect);
            assert_eq!(orientation.mirrored().apply(rect), Rect::new(-image.x1, image.y0, -image.x0, image.y1));
        }
    }

    #[test]
    fn contact_array_too_small_is_empty() {
        assert!(contact_array(Rect::new(0, 0, 300, 300), 170, 170, 80).is_empty());
    }
}
