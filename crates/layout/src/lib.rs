//! Rectangles, cells, labels and pins, written to GDS through gds21 and to LEF through lef21.

pub mod gds;
pub mod lef;

use sky130::layers::{self, Metal};
use sky130::Layer;
use std::fmt;
use units::{Net, Nm};

#[derive(Copy, Clone, Debug, PartialEq, Eq, Hash)]
pub struct Point {
    pub x: Nm,
    pub y: Nm,
}

impl Point {
    pub fn new(x: Nm, y: Nm) -> Point {
        Point { x, y }
    }
}

/// An axis-aligned rectangle with x0 < x1 and y0 < y1.
#[derive(Copy, Clone, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    /// The rectangle spanned by two corners in any order.
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    /// A rectangle of the given size centred on a point; odd halves fall on the low side.
    pub fn centred(cx: Nm, cy: Nm, w: Nm, h: Nm) -> Rect {
        let x0 = cx - w.half_on_grid();
        let y0 = cy - h.half_on_grid();
        Rect::new(x0, y0, x0 + w, y0 + h)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn centre(&self) -> Point {
        Point::new(Nm((self.x0.0 + self.x1.0) / 2), Nm((self.y0.0 + self.y1.0) / 2))
    }

    /// This rectangle grown by d on every side (shrunk for negative d).
    pub fn grow(&self, d: Nm) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }

    /// Grown by dx on the left and right and dy at the bottom and top.
    pub fn grow_xy(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, o: &Rect) -> Rect {
        Rect::new(self.x0.min(o.x0), self.y0.min(o.y0), self.x1.max(o.x1), self.y1.max(o.y1))
    }

    pub fn translate(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    /// The same rectangle turned half a turn about the origin.
    pub fn rotate_half_turn(&self) -> Rect {
        Rect::new(-self.x1, -self.y1, -self.x0, -self.y0)
    }

    pub fn contains(&self, o: &Rect) -> bool {
        self.x0 <= o.x0 && self.y0 <= o.y0 && self.x1 >= o.x1 && self.y1 >= o.y1
    }

    pub fn overlaps(&self, o: &Rect) -> bool {
        self.x0 < o.x1 && o.x0 < self.x1 && self.y0 < o.y1 && o.y0 < self.y1
    }

    pub fn area_nm2(&self) -> i64 {
        self.width().0 * self.height().0
    }

    pub fn is_on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v.is_on_grid())
    }
}

impl fmt::Display for Rect {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "({}, {}) to ({}, {})", self.x0, self.y0, self.x1, self.y1)
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// A port drawn on metal: the shape, its pin shape and its label.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub net: Net,
    pub metal: Metal,
    pub rect: Rect,
}

/// A text on a layer that connects nothing, for rule checks to read.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub at: Point,
}

/// A quarter turn counts counter-clockwise, as GDS angles do.
#[derive(Copy, Clone, Debug, Default, PartialEq, Eq, Hash)]
pub enum Turn {
    #[default]
    None,
    Quarter,
    Half,
    ThreeQuarters,
}

impl Turn {
    pub fn degrees(self) -> f64 {
        match self {
            Turn::None => 0.0,
            Turn::Quarter => 90.0,
            Turn::Half => 180.0,
            Turn::ThreeQuarters => 270.0,
        }
    }

    /// A point turned about the origin.
    pub fn point(self, p: Point) -> Point {
        match self {
            Turn::None => p,
            Turn::Quarter => Point::new(-p.y, p.x),
            Turn::Half => Point::new(-p.x, -p.y),
            Turn::ThreeQuarters => Point::new(p.y, -p.x),
        }
    }

    pub fn rect(self, r: &Rect) -> Rect {
        let a = self.point(Point::new(r.x0, r.y0));
        let b = self.point(Point::new(r.x1, r.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }
}

/// A cell placed in another: turned about its own origin, then moved to `at`.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Placement {
    pub cell: Cell,
    pub at: Point,
    pub turn: Turn,
}

impl Placement {
    pub fn rect(&self, r: &Rect) -> Rect {
        self.turn.rect(r).translate(self.at.x, self.at.y)
    }

    pub fn point(&self, p: Point) -> Point {
        let q = self.turn.point(p);
        Point::new(q.x + self.at.x, q.y + self.at.y)
    }

    /// Where a pin of the placed cell lies in the parent, by net; the first drawn if several.
    pub fn pin(&self, net: &str) -> Option<Rect> {
        self.cell.pins.iter().find(|p| p.net.as_str() == net).map(|p| self.rect(&p.rect))
    }

    /// Every pin rectangle of a net in the placed cell, in the parent's coordinates.
    pub fn pins(&self, net: &str) -> Vec<Rect> {
        self.cell.pins.iter().filter(|p| p.net.as_str() == net).map(|p| self.rect(&p.rect)).collect()
    }

    pub fn bounding_box(&self) -> Option<Rect> {
        self.cell.bounding_box().map(|b| self.rect(&b))
    }
}

/// A cell: shapes drawn with the kit's layers, pins that the port list of the schematic must
/// name, and placed subcells, which keep their own pins and labels inside them.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub labels: Vec<Label>,
    pub subcells: Vec<Placement>,
}

#[derive(Debug)]
pub enum LayoutError {
    Empty { cell: String },
    OffGrid { cell: String, layer: &'static str, rect: Rect },
    Io { path: String, message: String },
    Gds { path: String, message: String },
    Lef { path: String, message: String },
    NoCell { path: String, cell: String },
    NameClash { cell: String },
}

impl fmt::Display for LayoutError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            LayoutError::Empty { cell } => write!(f, "cell {cell} has no shapes"),
            LayoutError::OffGrid { cell, layer, rect } => {
                write!(f, "cell {cell}: {layer} rectangle {rect} is off the 5 nm grid")
            }
            LayoutError::Io { path, message } => write!(f, "{path}: {message}"),
            LayoutError::Gds { path, message } => write!(f, "{path}: not a readable GDS file: {message}"),
            LayoutError::Lef { path, message } => write!(f, "{path}: not a readable LEF file: {message}"),
            LayoutError::NoCell { path, cell } => write!(f, "{path}: holds no cell named {cell}"),
            LayoutError::NameClash { cell } => write!(f, "two different cells are named {cell}"),
        }
    }
}

impl std::error::Error for LayoutError {}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell { name: name.to_string(), ..Default::default() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    pub fn add_pin(&mut self, net: &Net, metal: Metal, rect: Rect) {
        self.pins.push(Pin { net: net.clone(), metal, rect });
    }

    pub fn add_label(&mut self, layer: Layer, text: &str, at: Point) {
        self.labels.push(Label { layer, text: text.to_string(), at });
    }

    pub fn shapes_on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |s| s.layer == layer).map(|s| &s.rect)
    }

    /// The box around every shape, pin and subcell.
    pub fn bounding_box(&self) -> Option<Rect> {
        let mut rects = self
            .shapes
            .iter()
            .map(|s| s.rect)
            .chain(self.pins.iter().map(|p| p.rect))
            .chain(self.subcells.iter().filter_map(|p| p.bounding_box()));
        let first = rects.next()?;
        Some(rects.fold(first, |a, r| a.union(&r)))
    }

    /// Places a copy of `cell` turned by `turn` with its origin at (x, y), and returns the
    /// placement.
    pub fn place(&mut self, cell: &Cell, x: Nm, y: Nm, turn: Turn) -> Placement {
        let p = Placement { cell: cell.clone(), at: Point::new(x, y), turn };
        self.subcells.push(p.clone());
        p
    }

    /// Places `cell` turned by `turn` so that its bounding box starts at (x, y).
    pub fn place_corner(&mut self, cell: &Cell, x: Nm, y: Nm, turn: Turn) -> Placement {
        let b = turn.rect(&cell.bounding_box().unwrap_or(Rect::new(Nm::ZERO, Nm::ZERO, Nm::ZERO, Nm::ZERO)));
        self.place(cell, x - b.x0, y - b.y0, turn)
    }

    /// Every shape of this cell and of its subcells in this cell's coordinates, with the pins
    /// of subcells as plain metal. Labels of subcells are left out.
    pub fn flatten(&self) -> Cell {
        let mut out = Cell { name: self.name.clone(), shapes: self.shapes.clone(), pins: self.pins.clone(), labels: self.labels.clone(), subcells: vec![] };
        for p in &self.subcells {
            let inner = p.cell.flatten();
            for s in &inner.shapes {
                out.shapes.push(Shape { layer: s.layer, rect: p.rect(&s.rect) });
            }
            for pin in &inner.pins {
                out.shapes.push(Shape { layer: pin.metal.drawing, rect: p.rect(&pin.rect) });
            }
        }
        out
    }

    /// Every distinct cell placed under this one, deepest first, each once by name. Two
    /// different cells under one name are an error.
    pub fn descendants(&self) -> Result<Vec<Cell>, LayoutError> {
        let mut out: Vec<Cell> = Vec::new();
        fn walk(c: &Cell, out: &mut Vec<Cell>) -> Result<(), LayoutError> {
            for p in &c.subcells {
                walk(&p.cell, out)?;
                match out.iter().find(|o| o.name == p.cell.name) {
                    Some(o) if *o != p.cell => return Err(LayoutError::NameClash { cell: p.cell.name.clone() }),
                    Some(_) => {}
                    None => out.push(p.cell.clone()),
                }
            }
            Ok(())
        }
        walk(self, &mut out)?;
        if out.iter().any(|c| c.name == self.name) {
            return Err(LayoutError::NameClash { cell: self.name.clone() });
        }
        Ok(out)
    }

    /// Moves the cell so that its bounding box starts at the origin.
    pub fn normalise(&mut self) {
        if let Some(b) = self.bounding_box() {
            let (dx, dy) = (-b.x0, -b.y0);
            for p in &mut self.subcells {
                p.at = Point::new(p.at.x + dx, p.at.y + dy);
            }
            for s in &mut self.shapes {
                s.rect = s.rect.translate(dx, dy);
            }
            for p in &mut self.pins {
                p.rect = p.rect.translate(dx, dy);
            }
            for l in &mut self.labels {
                l.at = Point::new(l.at.x + dx, l.at.y + dy);
            }
        }
    }

    /// Appends another cell's shapes and pins, moved by (dx, dy).
    pub fn merge(&mut self, other: &Cell, dx: Nm, dy: Nm) {
        for s in &other.shapes {
            self.shapes.push(Shape { layer: s.layer, rect: s.rect.translate(dx, dy) });
        }
        for p in &other.pins {
            self.pins.push(Pin { net: p.net.clone(), metal: p.metal, rect: p.rect.translate(dx, dy) });
        }
        for l in &other.labels {
            self.add_label(l.layer, &l.text, Point::new(l.at.x + dx, l.at.y + dy));
        }
        for p in &other.subcells {
            self.subcells.push(Placement { cell: p.cell.clone(), at: Point::new(p.at.x + dx, p.at.y + dy), turn: p.turn });
        }
    }

    /// The names of the ports, each once, in the order first drawn.
    pub fn port_names(&self) -> Vec<String> {
        let mut names: Vec<String> = Vec::new();
        for p in &self.pins {
            if !names.iter().any(|n| n == p.net.as_str()) {
                names.push(p.net.to_string());
            }
        }
        names
    }

    /// Fails on an empty cell or any shape off the grid, here or in a subcell.
    pub fn check_drawable(&self) -> Result<(), LayoutError> {
        if self.shapes.is_empty() && self.subcells.is_empty() {
            return Err(LayoutError::Empty { cell: self.name.clone() });
        }
        for p in &self.subcells {
            p.cell.check_drawable()?;
            if !p.at.x.is_on_grid() || !p.at.y.is_on_grid() {
                let at = Rect::new(p.at.x, p.at.y, p.at.x, p.at.y);
                return Err(LayoutError::OffGrid { cell: self.name.clone(), layer: "placement", rect: at });
            }
        }
        let all = self
            .shapes
            .iter()
            .map(|s| (s.layer.name, s.rect))
            .chain(self.pins.iter().map(|p| (p.metal.pin.name, p.rect)));
        for (layer, rect) in all {
            if !rect.is_on_grid() {
                return Err(LayoutError::OffGrid { cell: self.name.clone(), layer, rect });
            }
        }
        Ok(())
    }

    /// The area of the bounding box in um2.
    pub fn area_um2(&self) -> f64 {
        self.bounding_box().map(|b| b.area_nm2() as f64 * 1e-6).unwrap_or(0.0)
    }
}

/// The label layer of a metal, for readers.
pub fn label_metal(layer: i16, datatype: i16) -> Option<Metal> {
    layers::METALS.iter().copied().find(|m| m.label.layer == layer && m.label.datatype == datatype)
}

#[cfg(test)]
mod tests {
    use super::*;
    use sky130::layers::*;

    #[test]
    fn rectangles_order_their_corners() {
        let r = Rect::new(Nm(10), Nm(40), Nm(0), Nm(20));
        assert_eq!((r.x0, r.y0, r.x1, r.y1), (Nm(0), Nm(20), Nm(10), Nm(40)));
        assert_eq!(r.width(), Nm(10));
        assert_eq!(r.height(), Nm(20));
    }

    #[test]
    fn normalise_moves_to_origin() {
        let mut c = Cell::new("t");
        c.add(MET1, Rect::new(Nm(-100), Nm(50), Nm(200), Nm(300)));
        c.normalise();
        assert_eq!(c.bounding_box().unwrap(), Rect::new(Nm(0), Nm(0), Nm(300), Nm(250)));
    }

    #[test]
    fn a_quarter_turn_is_counter_clockwise_and_four_come_back() {
        let r = Rect::new(Nm(10), Nm(0), Nm(30), Nm(5));
        assert_eq!(Turn::Quarter.rect(&r), Rect::new(Nm(-5), Nm(10), Nm(0), Nm(30)));
        assert_eq!(Turn::ThreeQuarters.rect(&r), Rect::new(Nm(0), Nm(-30), Nm(5), Nm(-10)));
        let back = Turn::Quarter.rect(&Turn::Quarter.rect(&Turn::Half.rect(&r)));
        assert_eq!(back, r);
    }

    #[test]
    fn a_placed_cell_moves_its_pins_and_box_and_flattens_into_the_parent() {
        let mut inner = Cell::new("inner");
        inner.add(MET1, Rect::new(Nm(0), Nm(0), Nm(100), Nm(20)));
        inner.add_pin(&Net::new("A").unwrap(), MET1_METAL, Rect::new(Nm(80), Nm(0), Nm(100), Nm(20)));
        let mut top = Cell::new("top");
        let p = top.place_corner(&inner, Nm(1000), Nm(2000), Turn::Quarter);
        assert_eq!(top.bounding_box().unwrap(), Rect::new(Nm(1000), Nm(2000), Nm(1020), Nm(2100)));
        assert_eq!(p.pin("A").unwrap(), Rect::new(Nm(1000), Nm(2080), Nm(1020), Nm(2100)));
        let flat = top.flatten();
        assert_eq!(flat.shapes.len(), 2);
        assert!(flat.pins.is_empty(), "a subcell's pins are not the parent's ports");
        top.normalise();
        assert_eq!(top.subcells[0].bounding_box().unwrap().x0, Nm(0));
    }

    #[test]
    fn two_different_cells_under_one_name_fail() {
        let mut a = Cell::new("part");
        a.add(MET1, Rect::new(Nm(0), Nm(0), Nm(100), Nm(20)));
        let mut b = Cell::new("part");
        b.add(MET2, Rect::new(Nm(0), Nm(0), Nm(100), Nm(20)));
        let mut top = Cell::new("top");
        top.place(&a, Nm(0), Nm(0), Turn::None);
        top.place(&a, Nm(0), Nm(500), Turn::None);
        assert_eq!(top.descendants().unwrap().len(), 1);
        top.place(&b, Nm(0), Nm(1000), Turn::None);
        assert!(matches!(top.descendants(), Err(LayoutError::NameClash { .. })));
    }

    #[test]
    fn off_grid_and_empty_cells_fail() {
        let c = Cell::new("empty");
        assert!(matches!(c.check_drawable(), Err(LayoutError::Empty { .. })));
        let mut c = Cell::new("t");
        c.add(MET1, Rect::new(Nm(0), Nm(0), Nm(143), Nm(300)));
        let e = c.check_drawable().unwrap_err().to_string();
        assert!(e.contains("off the 5 nm grid"), "{e}");
    }
}
