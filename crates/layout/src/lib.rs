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

/// A flat cell. Its shapes are drawn with the kit's layers; its pins are what the port list
/// of the schematic must name.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub labels: Vec<Label>,
}

#[derive(Debug)]
pub enum LayoutError {
    Empty { cell: String },
    OffGrid { cell: String, layer: &'static str, rect: Rect },
    Io { path: String, message: String },
    Gds { path: String, message: String },
    Lef { path: String, message: String },
    NoCell { path: String, cell: String },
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

    /// The box around every shape and pin.
    pub fn bounding_box(&self) -> Option<Rect> {
        let mut rects = self.shapes.iter().map(|s| s.rect).chain(self.pins.iter().map(|p| p.rect));
        let first = rects.next()?;
        Some(rects.fold(first, |a, r| a.union(&r)))
    }

    /// Moves the cell so that its bounding box starts at the origin.
    pub fn normalise(&mut self) {
        if let Some(b) = self.bounding_box() {
            let (dx, dy) = (-b.x0, -b.y0);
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

    /// Fails on an empty cell or any shape off the grid.
    pub fn check_drawable(&self) -> Result<(), LayoutError> {
        if self.shapes.is_empty() {
            return Err(LayoutError::Empty { cell: self.name.clone() });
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
    fn off_grid_and_empty_cells_fail() {
        let c = Cell::new("empty");
        assert!(matches!(c.check_drawable(), Err(LayoutError::Empty { .. })));
        let mut c = Cell::new("t");
        c.add(MET1, Rect::new(Nm(0), Nm(0), Nm(143), Nm(300)));
        let e = c.check_drawable().unwrap_err().to_string();
        assert!(e.contains("off the 5 nm grid"), "{e}");
    }
}
