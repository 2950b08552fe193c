//! LEF abstracts through lef21: a block macro whose size is the cell's box, each pin on its own
//! metal, and every other metal shape as an obstruction.

use crate::{Cell, LayoutError, Rect};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinUse, LefPoint, LefPort, LefShape,
};
use sky130::layers::{self, Metal};
use std::collections::BTreeMap;
use std::path::Path;

fn um(nm: units::Nm) -> LefDecimal {
    LefDecimal::new(nm.0, 3).normalize()
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))))
}

fn layer_geometries(metal: Metal, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: metal.lef_name.to_string(),
        geometries: rects.iter().map(rect).collect(),
        vias: vec![],
        except_pg_net: None,
        spacing: None,
        width: None,
    }
}

/// How a port is used, for the LEF pin.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum PortUse {
    Signal,
    Power,
    Ground,
}

/// The abstract of a cell. `uses` gives the direction and use of each port; unlisted ports are
/// analog inout signals.
pub fn to_macro(cell: &Cell, uses: &[(&str, PortUse)]) -> Result<LefMacro, LayoutError> {
    cell.check_drawable()?;
    let bb = cell.bounding_box().ok_or(LayoutError::Empty { cell: cell.name.clone() })?;
    let mut m = LefMacro::new(cell.name.clone());
    m.class = Some(LefMacroClass::Block { tp: None });
    m.origin = Some(LefPoint::new(um(-bb.x0), um(-bb.y0)));
    m.size = Some((um(bb.width()), um(bb.height())));
    m.foreign = Some(lef21::LefForeign { cell_name: cell.name.clone(), pt: None, orient: Default::default() });
    for name in cell.port_names() {
        let mut by_metal: BTreeMap<Metal, Vec<Rect>> = BTreeMap::new();
        for p in cell.pins.iter().filter(|p| p.net.as_str() == name) {
            by_metal.entry(p.metal).or_default().push(p.rect);
        }
        let use_ = uses.iter().find(|(n, _)| *n == name).map(|(_, u)| *u).unwrap_or(PortUse::Signal);
        let mut pin = LefPin { name: name.clone(), ..Default::default() };
        pin.direction = Some(LefPinDirection::Inout);
        pin.use_ = Some(match use_ {
            PortUse::Signal => LefPinUse::Analog,
            PortUse::Power => LefPinUse::Power,
            PortUse::Ground => LefPinUse::Ground,
        });
        pin.ports = vec![LefPort {
            class: None,
            layers: by_metal.iter().map(|(m, r)| layer_geometries(*m, r)).collect(),
        }];
        m.pins.push(pin);
    }
    let mut obs: BTreeMap<Metal, Vec<Rect>> = BTreeMap::new();
    for s in &cell.flatten().shapes {
        if let Some(metal) = layers::metal_of(s.layer) {
            obs.entry(metal).or_default().push(s.rect);
        }
    }
    m.obs = obs.iter().map(|(metal, r)| layer_geometries(*metal, r)).collect();
    Ok(m)
}

/// Writes the abstract with a comment line naming what wrote it.
pub fn write(cell: &Cell, uses: &[(&str, PortUse)], header: &str, path: &Path) -> Result<(), LayoutError> {
    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.macros.push(to_macro(cell, uses)?);
    let text = lib.to_string().map_err(|e| LayoutError::Lef { path: path.display().to_string(), message: format!("{e:?}") })?;
    // lef21 writes "MACRO name ;", which is not LEF and which its own reader refuses.
    let text = text.replace(&format!("MACRO {} ; ", cell.name), &format!("MACRO {}", cell.name));
    std::fs::write(path, format!("# {header}\n{text}")).map_err(|e| LayoutError::Io { path: path.display().to_string(), message: e.to_string() })
}

/// Reads a LEF file back and returns the named macro.
pub fn read(path: &Path, cell: &str) -> Result<LefMacro, LayoutError> {
    let shown = path.display().to_string();
    if !path.exists() {
        return Err(LayoutError::Io { path: shown, message: "no such file".into() });
    }
    let lib = LefLibrary::open(path).map_err(|e| LayoutError::Lef { path: shown.clone(), message: format!("{e:?}") })?;
    lib.macros
        .into_iter()
        .find(|m| m.name == cell)
        .ok_or(LayoutError::NoCell { path: shown, cell: cell.to_string() })
}
