//! The layout primitives. Each builds one description of a cell: its devices with their nets,
//! from which the schematic is written, and the drawing of those same devices with their wiring.

pub mod draw;
pub mod guard;
pub mod mim;
pub mod mirror;
pub mod mos;
pub mod pair;
pub mod resistor;
pub mod route;
pub mod pnp;

use layout::lef::PortUse;
use layout::Cell;
use netlist::Subckt;
use std::fmt;

/// A generated cell: the layout and the schematic of one description, and how its ports are used.
#[derive(Clone, Debug)]
pub struct CellView {
    pub layout: Cell,
    pub schematic: Subckt,
    pub uses: Vec<(String, PortUse)>,
}

impl CellView {
    pub fn name(&self) -> &str {
        &self.schematic.name
    }

    pub fn port_uses(&self) -> Vec<(&str, PortUse)> {
        self.uses.iter().map(|(n, u)| (n.as_str(), *u)).collect()
    }
}

#[derive(Debug, Clone, PartialEq)]
pub enum PrimError {
    Parameter { cell: String, message: String },
    Unit(units::UnitError),
    Device(sky130::DeviceError),
}

impl fmt::Display for PrimError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            PrimError::Parameter { cell, message } => write!(f, "{cell}: {message}"),
            PrimError::Unit(e) => write!(f, "{e}"),
            PrimError::Device(e) => write!(f, "{e}"),
        }
    }
}

impl std::error::Error for PrimError {}

impl From<units::UnitError> for PrimError {
    fn from(e: units::UnitError) -> Self {
        PrimError::Unit(e)
    }
}

impl From<sky130::DeviceError> for PrimError {
    fn from(e: sky130::DeviceError) -> Self {
        PrimError::Device(e)
    }
}

pub(crate) fn parameter_error(cell: &str, message: impl Into<String>) -> PrimError {
    PrimError::Parameter { cell: cell.to_string(), message: message.into() }
}

pub(crate) fn net(name: &str) -> units::Net {
    units::Net::new(name).expect("generator net names are fixed and valid")
}

/// The cells signed off in signoff/prims.toml, as built by `forge`.
pub fn library() -> Result<Vec<CellView>, PrimError> {
    Ok(vec![
        mirror::charge_mirror()?.build()?,
        mim::timing_capacitor()?.build()?,
        pair::input_pair()?.build()?,
        resistor::threshold_resistor()?.build()?,
        pnp::pnp_array()?.build()?,
        guard::ptap_ring_cell().build()?,
        guard::deep_nwell_ring_cell().build()?,
        guard::guarded_timing_capacitor()?.build()?,
        guard::guarded_input_pair()?.build()?,
    ])
}
