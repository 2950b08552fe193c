//! The SKY130 facts the generators need: GDS layers, drawing rules and the device kinds.

pub mod devices;
pub mod layers;
pub mod rules;

pub use devices::{Device, DeviceError, DeviceKind, Mim, Mos, Pnp, Res};
pub use layers::Layer;
