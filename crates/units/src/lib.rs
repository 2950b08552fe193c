//! Integer lengths on the SKY130 manufacturing grid, and the typed sizes of a device.
//!
//! A channel width, a channel length, a multiplier and a finger count are distinct types, so
//! one cannot be passed where another is expected:
//!
//! ```
//! use units::{Length, Width};
//! fn gate_area_um2(w: Width, l: Length) -> f64 { w.um() * l.um() }
//! let w = Width::from_nm(2000).unwrap();
//! let l = Length::from_nm(3000).unwrap();
//! assert_eq!(gate_area_um2(w, l), 6.0);
//! ```
//!
//! ```compile_fail
//! use units::{Length, Width};
//! fn gate_area_um2(w: Width, l: Length) -> f64 { w.um() * l.um() }
//! let w = Width::from_nm(2000).unwrap();
//! let l = Length::from_nm(3000).unwrap();
//! gate_area_um2(l, w);
//! ```
//!
//! ```compile_fail
//! use units::{Length, Width};
//! let w: Width = Length::from_nm(3000).unwrap();
//! ```

use std::fmt;
use std::ops::{Add, Neg, Sub};

/// The manufacturing grid of the kit, in nanometres.
pub const GRID_NM: i64 = 5;

/// What went wrong when a size was made.
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum UnitError {
    NotPositive { what: &'static str, value: String },
    OffGrid { what: &'static str, value: String },
    NotFinite { what: &'static str },
    BadName { what: &'static str, value: String, why: &'static str },
}

impl fmt::Display for UnitError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            UnitError::NotPositive { what, value } => {
                write!(f, "{what} must be positive, got {value}")
            }
            UnitError::OffGrid { what, value } => {
                write!(f, "{what} {value} is off the {GRID_NM} nm manufacturing grid")
            }
            UnitError::NotFinite { what } => write!(f, "{what} is not a finite number"),
            UnitError::BadName { what, value, why } => write!(f, "{what} '{value}' {why}"),
        }
    }
}

impl std::error::Error for UnitError {}

/// A coordinate or a distance in whole nanometres. It may be negative; the layout writers
/// refuse any value off the 5 nm grid.
#[derive(Copy, Clone, Debug, Default, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Nm(pub i64);

impl Nm {
    pub const ZERO: Nm = Nm(0);

    /// A distance that must lie on the grid.
    pub fn on_grid(value: i64) -> Result<Nm, UnitError> {
        if value % GRID_NM != 0 {
            return Err(UnitError::OffGrid { what: "distance", value: format!("{value} nm") });
        }
        Ok(Nm(value))
    }

    pub fn from_um(um: f64) -> Result<Nm, UnitError> {
        Ok(Nm(um_to_nm("distance", um)?))
    }

    pub fn um(self) -> f64 {
        self.0 as f64 / 1000.0
    }

    pub fn is_on_grid(self) -> bool {
        self.0 % GRID_NM == 0
    }

    pub fn max(self, other: Nm) -> Nm {
        Nm(self.0.max(other.0))
    }

    pub fn min(self, other: Nm) -> Nm {
        Nm(self.0.min(other.0))
    }

    /// Half of this distance, rounded down to the grid.
    pub fn half_on_grid(self) -> Nm {
        Nm((self.0 / 2).div_euclid(GRID_NM) * GRID_NM)
    }

    /// This distance rounded up to the next grid point.
    pub fn ceil_to_grid(self) -> Nm {
        Nm((self.0 + GRID_NM - 1).div_euclid(GRID_NM) * GRID_NM)
    }

    pub fn times(self, n: i64) -> Nm {
        Nm(self.0 * n)
    }
}

impl Add for Nm {
    type Output = Nm;
    fn add(self, other: Nm) -> Nm {
        Nm(self.0 + other.0)
    }
}

impl Sub for Nm {
    type Output = Nm;
    fn sub(self, other: Nm) -> Nm {
        Nm(self.0 - other.0)
    }
}

impl std::iter::Sum for Nm {
    fn sum<I: Iterator<Item = Nm>>(iter: I) -> Nm {
        Nm(iter.map(|n| n.0).sum())
    }
}

impl Neg for Nm {
    type Output = Nm;
    fn neg(self) -> Nm {
        Nm(-self.0)
    }
}

impl fmt::Display for Nm {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}", format_um(self.0))
    }
}

/// Micrometres as SPICE, GDS and LEF want them: no trailing zeros, at most three decimals.
pub fn format_um(nm: i64) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    let a = nm.unsigned_abs();
    let whole = a / 1000;
    let frac = a % 1000;
    if frac == 0 {
        format!("{sign}{whole}")
    } else {
        let s = format!("{frac:03}");
        format!("{sign}{whole}.{}", s.trim_end_matches('0'))
    }
}

fn um_to_nm(what: &'static str, um: f64) -> Result<i64, UnitError> {
    if !um.is_finite() {
        return Err(UnitError::NotFinite { what });
    }
    let nm = um * 1000.0;
    let rounded = nm.round();
    // A value typed in um such as 0.15 is 150.00000000000003 nm in binary; anything further
    // from a whole nanometre than this is a request for a finer size.
    if (nm - rounded).abs() > 1e-6 {
        return Err(UnitError::OffGrid { what, value: format!("{um} um") });
    }
    Ok(rounded as i64)
}

macro_rules! positive_size {
    ($name:ident, $what:literal, $doc:literal) => {
        #[doc = $doc]
        #[derive(Copy, Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
        pub struct $name(Nm);

        impl $name {
            pub fn from_nm(nm: i64) -> Result<Self, UnitError> {
                if nm <= 0 {
                    return Err(UnitError::NotPositive {
                        what: $what,
                        value: format!("{nm} nm"),
                    });
                }
                if nm % GRID_NM != 0 {
                    return Err(UnitError::OffGrid { what: $what, value: format!("{nm} nm") });
                }
                Ok($name(Nm(nm)))
            }

            pub fn from_um(um: f64) -> Result<Self, UnitError> {
                if um.is_finite() && um <= 0.0 {
                    return Err(UnitError::NotPositive { what: $what, value: format!("{um} um") });
                }
                Self::from_nm(um_to_nm($what, um)?)
            }

            pub fn nm(self) -> Nm {
                self.0
            }

            pub fn um(self) -> f64 {
                self.0.um()
            }
        }

        impl fmt::Display for $name {
            fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
                write!(f, "{}", self.0)
            }
        }
    };
}

positive_size!(Width, "channel width", "The width W of a device, positive and on the grid.");
positive_size!(Length, "channel length", "The length L of a device, positive and on the grid.");

macro_rules! positive_count {
    ($name:ident, $what:literal, $doc:literal) => {
        #[doc = $doc]
        #[derive(Copy, Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
        pub struct $name(u32);

        impl $name {
            pub fn new(count: i64) -> Result<Self, UnitError> {
                if count <= 0 || count > u32::MAX as i64 {
                    return Err(UnitError::NotPositive {
                        what: $what,
                        value: count.to_string(),
                    });
                }
                Ok($name(count as u32))
            }

            pub fn get(self) -> u32 {
                self.0
            }
        }

        impl fmt::Display for $name {
            fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
                write!(f, "{}", self.0)
            }
        }
    };
}

positive_count!(Multiplier, "multiplier", "The SPICE multiplier m of a device: parallel copies.");
positive_count!(Fingers, "finger count", "The number of gate fingers of one drawn device.");

/// A terminal of a device, by name.
#[derive(Copy, Clone, Debug, PartialEq, Eq, Hash)]
pub enum Terminal {
    Drain,
    Gate,
    Source,
    Body,
    Top,
    Bottom,
    Plus,
    Minus,
    Collector,
    Base,
    Emitter,
}

impl Terminal {
    pub fn name(self) -> &'static str {
        match self {
            Terminal::Drain => "drain",
            Terminal::Gate => "gate",
            Terminal::Source => "source",
            Terminal::Body => "body",
            Terminal::Top => "top",
            Terminal::Bottom => "bottom",
            Terminal::Plus => "plus",
            Terminal::Minus => "minus",
            Terminal::Collector => "collector",
            Terminal::Base => "base",
            Terminal::Emitter => "emitter",
        }
    }
}

/// The name of a net or port, as SPICE, GDS labels and LEF all accept it.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Net(String);

impl Net {
    pub fn new(name: &str) -> Result<Net, UnitError> {
        if name.is_empty() {
            return Err(UnitError::BadName { what: "net name", value: String::new(), why: "is empty" });
        }
        if !name.chars().next().unwrap().is_ascii_alphabetic() {
            return Err(UnitError::BadName {
                what: "net name",
                value: name.into(),
                why: "must start with a letter",
            });
        }
        if !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return Err(UnitError::BadName {
                what: "net name",
                value: name.into(),
                why: "may hold only letters, digits and underscores",
            });
        }
        Ok(Net(name.to_string()))
    }

    pub fn as_str(&self) -> &str {
        &self.0
    }
}

impl fmt::Display for Net {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn sizes_reject_negative_zero_and_off_grid() {
        assert!(matches!(Width::from_nm(-150), Err(UnitError::NotPositive { .. })));
        assert!(matches!(Width::from_nm(0), Err(UnitError::NotPositive { .. })));
        assert!(matches!(Width::from_nm(152), Err(UnitError::OffGrid { .. })));
        assert!(Width::from_nm(155).is_ok());
        assert!(matches!(Length::from_nm(-5), Err(UnitError::NotPositive { .. })));
        assert!(matches!(Length::from_nm(0), Err(UnitError::NotPositive { .. })));
        assert!(matches!(Length::from_nm(151), Err(UnitError::OffGrid { .. })));
        assert!(Length::from_nm(150).is_ok());
    }

    #[test]
    fn sizes_from_um() {
        assert_eq!(Width::from_um(0.15).unwrap().nm(), Nm(150));
        assert_eq!(Length::from_um(15.7).unwrap().nm(), Nm(15700));
        assert!(matches!(Width::from_um(0.1523), Err(UnitError::OffGrid { .. })));
        assert!(matches!(Width::from_um(0.152), Err(UnitError::OffGrid { .. })));
        assert!(matches!(Length::from_um(-1.0), Err(UnitError::NotPositive { .. })));
        assert!(matches!(Length::from_um(0.0), Err(UnitError::NotPositive { .. })));
        assert!(matches!(Length::from_um(f64::NAN), Err(UnitError::NotFinite { .. })));
        assert!(matches!(Nm::from_um(f64::INFINITY), Err(UnitError::NotFinite { .. })));
    }

    #[test]
    fn counts_reject_negative_and_zero() {
        assert!(Multiplier::new(-1).is_err());
        assert!(Multiplier::new(0).is_err());
        assert_eq!(Multiplier::new(32).unwrap().get(), 32);
        assert!(Fingers::new(-2).is_err());
        assert!(Fingers::new(0).is_err());
        assert_eq!(Fingers::new(1).unwrap().get(), 1);
    }

    #[test]
    fn distances_on_grid() {
        assert!(Nm::on_grid(-10).is_ok());
        assert!(Nm::on_grid(0).is_ok());
        assert!(Nm::on_grid(7).is_err());
        assert_eq!(Nm(305).half_on_grid(), Nm(150));
        assert_eq!(Nm(301).ceil_to_grid(), Nm(305));
    }

    #[test]
    fn error_messages_name_the_quantity() {
        let e = Width::from_nm(0).unwrap_err().to_string();
        assert_eq!(e, "channel width must be positive, got 0 nm");
        let e = Length::from_nm(152).unwrap_err().to_string();
        assert_eq!(e, "channel length 152 nm is off the 5 nm manufacturing grid");
    }

    #[test]
    fn micrometres_print_without_trailing_zeros() {
        assert_eq!(format_um(15700), "15.7");
        assert_eq!(format_um(150), "0.15");
        assert_eq!(format_um(-2005), "-2.005");
        assert_eq!(format_um(3000), "3");
        assert_eq!(format_um(0), "0");
    }

    #[test]
    fn net_names() {
        assert!(Net::new("OUT32").is_ok());
        assert!(Net::new("").is_err());
        assert!(Net::new("3x").is_err());
        assert!(Net::new("a b").is_err());
        assert!(Net::new("a/b").is_err());
    }
}
