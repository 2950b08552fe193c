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

/// Reads one cell of a GDS file, with the rectangles of the cells it places turned and moved
/// into its own coordinates. The labels are the cell's own. Polygons other than rectangles are
/// read as their boxes.
pub fn read(path: &Path, cell: &str) -> Result<ReadCell, LayoutError> {
    let shown = path.display().to_string();
    let bytes = std::fs::read(path).map_err(|e| LayoutError::Io { path: shown.clone(), message: e.to_string() })?;
    let lib = GdsLibrary::from_bytes(bytes).map_err(|e| LayoutError::Gds { path: shown.clone(), message: format!("{e:?}") })?;
    if (lib.units.db_unit() - 1e-9).abs() > 1e-15 {
        return Err(LayoutError::Gds { path: shown, message: format!("database unit is {} m, not 1 nm", lib.units.db_unit()) });
    }
    let s = find_struct(&lib, cell, &shown)?;
    let mut out = ReadCell { name: s.name.clone(), ..Default::default() };
    for (key, r) in struct_rects(&lib, s, &shown, 0)? {
        out.bounding_box = Some(out.bounding_box.map_or(r, |bb| bb.union(&r)));
        out.rects.entry(key).or_default().push(r);
    }
    for e in &s.elems {
        if let GdsElement::GdsTextElem(t) = e {
            out.labels.push((t.string.clone(), t.layer, t.texttype));
        }
    }
    Ok(out)
}

fn find_struct<'a>(lib: &'a GdsLibrary, cell: &str, shown: &str) -> Result<&'a GdsStruct, LayoutError> {
    lib.structs.iter().find(|s| s.name == cell).ok_or_else(|| LayoutError::NoCell { path: shown.to_string(), cell: cell.to_string() })
}

/// Placements nest no deeper than this; a deeper chain is taken for a loop.
const MAX_DEPTH: usize = 32;

fn struct_rects(lib: &GdsLibrary, s: &GdsStruct, shown: &str, depth: usize) -> Result<Vec<((i16, i16), Rect)>, LayoutError> {
    let unreadable = |message: String| LayoutError::Gds { path: shown.to_string(), message };
    if depth > MAX_DEPTH {
        return Err(unreadable(format!("placements under {} nest deeper than {MAX_DEPTH}", s.name)));
    }
    let mut out = Vec::new();
    for e in &s.elems {
        match e {
            GdsElement::GdsBoundary(b) => {
                let r = rect_of(&b.xy).ok_or_else(|| unreadable("a boundary with no points".into()))?;
                out.push(((b.layer, b.datatype), r));
            }
            GdsElement::GdsStructRef(p) => {
                let turn = turn_of(p.strans.as_ref()).ok_or_else(|| unreadable(format!("{} places {} reflected, scaled or at an angle other than a quarter turn", s.name, p.name)))?;
                let child = find_struct(lib, &p.name, shown)?;
                let (x, y) = (Nm(p.xy.x as i64), Nm(p.xy.y as i64));
                for (key, r) in struct_rects(lib, child, shown, depth + 1)? {
                    out.push((key, turn.rect(&r).translate(x, y)));
                }
            }
            GdsElement::GdsArrayRef(a) => return Err(unreadable(format!("{} places {} as an array, which is not read", s.name, a.name))),
            _ => {}
        }
    }
    Ok(out)
}

fn turn_of(strans: Option<&GdsStrans>) -> Option<Turn> {
    let Some(t) = strans else { return Some(Turn::None) };
    if t.reflected || t.abs_mag || t.abs_angle || t.mag.is_some_and(|m| m != 1.0) {
        return None;
    }
    let angle = t.angle.unwrap_or(0.0).rem_euclid(360.0);
    [Turn::None, Turn::Quarter, Turn::Half, Turn::ThreeQuarters].into_iter().find(|q| q.degrees() == angle)
}

#[cfg(test)]
mod tests {
    use super::*;
    use sky130::layers::{MET1, MET2};

    fn scratch(file: &str) -> std::path::PathBuf {
        let dir = std::env::temp_dir().join(format!("layout_gds_{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        dir.join(file)
    }

    fn parent() -> Cell {
        let mut child = Cell::new("child");
        child.add(MET1, Rect::new(Nm(0), Nm(0), Nm(1_000), Nm(200)));
        let mut grandchild = Cell::new("grandchild");
        grandchild.add(MET2, Rect::new(Nm(0), Nm(0), Nm(300), Nm(300)));
        child.place(&grandchild, Nm(500), Nm(500), Turn::None);
        let mut top = Cell::new("top");
        top.add(MET1, Rect::new(Nm(0), Nm(0), Nm(100), Nm(100)));
        top.place(&child, Nm(5_000), Nm(5_000), Turn::Half);
        top.place(&child, Nm(10_000), Nm(0), Turn::Quarter);
        top
    }

    #[test]
    fn placed_cells_are_read_turned_and_moved_into_the_parent() {
        let top = parent();
        let path = scratch("placed.gds");
        write(&top, &path).unwrap();
        let read = read(&path, "top").unwrap();
        let met1 = &read.rects[&(MET1.layer, MET1.datatype)];
        assert_eq!(met1, &[Rect::new(Nm(0), Nm(0), Nm(100), Nm(100)), Rect::new(Nm(4_000), Nm(4_800), Nm(5_000), Nm(5_000)), Rect::new(Nm(9_800), Nm(0), Nm(10_000), Nm(1_000))]);
        let met2 = &read.rects[&(MET2.layer, MET2.datatype)];
        assert_eq!(met2, &[Rect::new(Nm(4_200), Nm(4_200), Nm(4_500), Nm(4_500)), Rect::new(Nm(9_200), Nm(500), Nm(9_500), Nm(800))]);
        assert_eq!(read.bounding_box, top.bounding_box());
    }

    #[test]
    fn a_reflected_placement_or_a_missing_cell_fails() {
        let path = scratch("reflected.gds");
        let mut lib = to_library(&[&parent()]).unwrap();
        let top = lib.structs.iter_mut().find(|s| s.name == "top").unwrap();
        if let Some(GdsElement::GdsStructRef(p)) = top.elems.iter_mut().find(|e| matches!(e, GdsElement::GdsStructRef(_))) {
            p.strans = Some(GdsStrans { reflected: true, abs_mag: false, abs_angle: false, mag: None, angle: None });
        }
        lib.save(&path).unwrap();
        assert!(read(&path, "top").unwrap_err().to_string().ends_with("top places child reflected, scaled or at an angle other than a quarter turn"));
        let mut lib = to_library(&[&parent()]).unwrap();
        lib.structs.retain(|s| s.name != "grandchild");
        let path = scratch("orphan.gds");
        lib.save(&path).unwrap();
        assert!(read(&path, "top").unwrap_err().to_string().ends_with("holds no cell named grandchild"));
    }
}
