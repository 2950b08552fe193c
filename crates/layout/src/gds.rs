//! GDS out and back in, through gds21. Database unit 1 nm, user unit 1 um.

use crate::{label_metal, Cell, LayoutError, Rect, Turn};
use chrono::NaiveDate;
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits,
};
use sky130::Layer;
use std::collections::BTreeMap;
use std::path::Path;
use units::Nm;

// A fixed stamp keeps a rebuilt GDS byte-equal to the last one.
fn fixed_dates() -> GdsDateTimes {
    let t = NaiveDate::from_ymd_opt(2000, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
    GdsDateTimes { modified: t, accessed: t }
}

fn boundary(layer: Layer, r: &Rect) -> GdsElement {
    let (x0, y0, x1, y1) = (r.x0.0 as i32, r.y0.0 as i32, r.x1.0 as i32, r.y1.0 as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.layer,
        datatype: layer.datatype,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    })
}

fn text(layer: Layer, string: &str, x: Nm, y: Nm) -> GdsElement {
    GdsElement::GdsTextElem(GdsTextElem {
        string: string.to_string(),
        layer: layer.layer,
        texttype: layer.datatype,
        xy: GdsPoint::new(x.0 as i32, y.0 as i32),
        ..Default::default()
    })
}

/// The cell as a GDS structure: every shape, and for each pin its metal, pin shape and label.
pub fn to_struct(cell: &Cell) -> Result<GdsStruct, LayoutError> {
    cell.check_drawable()?;
    let mut s = GdsStruct::new(cell.name.clone());
    s.dates = fixed_dates();
    for shape in &cell.shapes {
        s.elems.push(boundary(shape.layer, &shape.rect));
    }
    for pin in &cell.pins {
        let c = pin.rect.centre();
        s.elems.push(boundary(pin.metal.drawing, &pin.rect));
        s.elems.push(boundary(pin.metal.pin, &pin.rect));
        s.elems.push(text(pin.metal.label, pin.net.as_str(), c.x, c.y));
    }
    for label in &cell.labels {
        s.elems.push(text(label.layer, &label.text, label.at.x, label.at.y));
    }
    for p in &cell.subcells {
        let strans = match p.turn {
            Turn::None => None,
            t => Some(GdsStrans { reflected: false, abs_mag: false, abs_angle: false, mag: None, angle: Some(t.degrees()) }),
        };
        s.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: p.cell.name.clone(),
            xy: GdsPoint::new(p.at.x.0 as i32, p.at.y.0 as i32),
            strans,
            ..Default::default()
        }));
    }
    Ok(s)
}

/// A library of the given cells and every cell placed under them, each once.
pub fn to_library(cells: &[&Cell]) -> Result<GdsLibrary, LayoutError> {
    let mut lib = GdsLibrary::new("cistern_forge");
    lib.dates = fixed_dates();
    lib.units = GdsUnits::new(1e-3, 1e-9);
    let mut written: Vec<Cell> = Vec::new();
    for c in cells {
        for d in c.descendants()? {
            match written.iter().find(|w| w.name == d.name) {
                Some(w) if *w != d => return Err(LayoutError::NameClash { cell: d.name.clone() }),
                Some(_) => {}
                None => {
                    lib.structs.push(to_struct(&d)?);
                    written.push(d);
                }
            }
        }
        lib.structs.push(to_struct(c)?);
    }
    Ok(lib)
}

pub fn write(cell: &Cell, path: &Path) -> Result<(), LayoutError> {
    let lib = to_library(&[cell])?;
    lib.save(path).map_err(|e| LayoutError::Io { path: path.display().to_string(), message: format!("{e:?}") })
}

/// What a cell of a GDS file holds, as read back: rectangles by (layer, datatype) and labels.
#[derive(Debug, Default)]
pub struct ReadCell {
    pub name: String,
    pub rects: BTreeMap<(i16, i16), Vec<Rect>>,
    pub labels: Vec<(String, i16, i16)>,
    pub bounding_box: Option<Rect>,
}

impl ReadCell {
    /// The label texts on metal label layers, each once, sorted.
    pub fn port_labels(&self) -> Vec<String> {
        let mut v: Vec<String> = self
            .labels
            .iter()
            .filter(|(_, l, d)| label_metal(*l, *d).is_some())
            .map(|(s, _, _)| s.clone())
            .collect();
        v.sort();
        v.dedup();
        v
    }

    pub fn count(&self, layer: Layer) -> usize {
        self.rects.get(&(layer.layer, layer.datatype)).map_or(0, |v| v.len())
    }
}

fn rect_of(points: &[GdsPoint]) -> Option<Rect> {
    let xs = points.iter().map(|p| p.x as i64);
    let ys = points.iter().map(|p| p.y as i64);
    let (x0, x1) = (xs.clone().min()?, xs.max()?);
    let (y0, y1) = (ys.clone().min()?, ys.max()?);
    Some(Rect::new(Nm(x0), Nm(y0), Nm(x1), Nm(y1)))
}

/// Reads one cell of a GDS file. Polygons other than rectangles are read as their boxes.
pub fn read(path: &Path, cell: &str) -> Result<ReadCell, LayoutError> {
    let shown = path.display().to_string();
    let bytes = std::fs::read(path).map_err(|e| LayoutError::Io { path: shown.clone(), message: e.to_string() })?;
    let lib = GdsLibrary::from_bytes(bytes).map_err(|e| LayoutError::Gds { path: shown.clone(), message: format!("{e:?}") })?;
    if (lib.units.db_unit() - 1e-9).abs() > 1e-15 {
        return Err(LayoutError::Gds { path: shown, message: format!("database unit is {} m, not 1 nm", lib.units.db_unit()) });
    }
    let s = lib
        .structs
        .iter()
        .find(|s| s.name == cell)
        .ok_or_else(|| LayoutError::NoCell { path: shown.clone(), cell: cell.to_string() })?;
    let mut out = ReadCell { name: s.name.clone(), ..Default::default() };
    for e in &s.elems {
        match e {
            GdsElement::GdsBoundary(b) => {
                let r = rect_of(&b.xy).ok_or_else(|| LayoutError::Gds { path: shown.clone(), message: "a boundary with no points".into() })?;
                out.bounding_box = Some(out.bounding_box.map_or(r, |bb| bb.union(&r)));
                out.rects.entry((b.layer, b.datatype)).or_default().push(r);
            }
            GdsElement::GdsTextElem(t) => out.labels.push((t.string.clone(), t.layer, t.texttype)),
            _ => {}
        }
    }
    Ok(out)
}
