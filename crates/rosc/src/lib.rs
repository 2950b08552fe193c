//! The oscillator's blocks and its hand analysis.

pub mod analysis;
pub mod blocks;
pub mod floorplan;
pub mod guard;
pub mod drawing;
pub mod looped;

use std::fmt;

#[derive(Debug, Clone, PartialEq)]
pub enum RoscError {
    Parameter { block: String, message: String },
    Prim(prims::PrimError),
    Netlist(netlist::NetlistError),
}

impl fmt::Display for RoscError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            RoscError::Parameter { block, message } => write!(f, "{block}: {message}"),
            RoscError::Prim(e) => write!(f, "{e}"),
            RoscError::Netlist(e) => write!(f, "{e}"),
        }
    }
}

impl std::error::Error for RoscError {}

impl From<prims::PrimError> for RoscError {
    fn from(e: prims::PrimError) -> Self {
        RoscError::Prim(e)
    }
}

impl From<netlist::NetlistError> for RoscError {
    fn from(e: netlist::NetlistError) -> Self {
        RoscError::Netlist(e)
    }
}

impl From<units::UnitError> for RoscError {
    fn from(e: units::UnitError) -> Self {
        RoscError::Prim(prims::PrimError::Unit(e))
    }
}

impl From<sky130::DeviceError> for RoscError {
    fn from(e: sky130::DeviceError) -> Self {
        RoscError::Prim(prims::PrimError::Device(e))
    }
}

pub(crate) fn parameter_error(block: &str, message: impl Into<String>) -> RoscError {
    RoscError::Parameter { block: block.to_string(), message: message.into() }
}
