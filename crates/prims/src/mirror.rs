use crate::{CellView, PrimError};
pub struct Mirror;
pub fn charge_mirror() -> Result<Mirror, PrimError> { Ok(Mirror) }
impl Mirror { pub fn build(&self) -> Result<CellView, PrimError> { Err(crate::parameter_error("charge_mirror", "not drawn yet")) } }
