//! The six device kinds of the brief, each with its model name and the sizes the kit models.

use std::fmt;
use units::{Length, Multiplier, Nm, Terminal, Width};

#[derive(Copy, Clone, Debug, PartialEq, Eq, Hash)]
pub enum DeviceKind {
    Nfet01v8,
    Pfet01v8,
    Nfet01v8Lvt,
    CapMimM3_1,
    ResXhighPo0p35,
    PnpW3p40L3p40,
}

/// The legal sizes of a device kind, in nanometres, both ends included.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct SizeRange {
    pub w_min: Nm,
    pub w_max: Nm,
    pub l_min: Nm,
    pub l_max: Nm,
}

impl DeviceKind {
    pub const ALL: [DeviceKind; 6] = [
        DeviceKind::Nfet01v8,
        DeviceKind::Pfet01v8,
        DeviceKind::Nfet01v8Lvt,
        DeviceKind::CapMimM3_1,
        DeviceKind::ResXhighPo0p35,
        DeviceKind::PnpW3p40L3p40,
    ];

    pub fn model_name(self) -> &'static str {
        match self {
            DeviceKind::Nfet01v8 => "sky130_fd_pr__nfet_01v8",
            DeviceKind::Pfet01v8 => "sky130_fd_pr__pfet_01v8",
            DeviceKind::Nfet01v8Lvt => "sky130_fd_pr__nfet_01v8_lvt",
            DeviceKind::CapMimM3_1 => "sky130_fd_pr__cap_mim_m3_1",
            DeviceKind::ResXhighPo0p35 => "sky130_fd_pr__res_xhigh_po_0p35",
            DeviceKind::PnpW3p40L3p40 => "sky130_fd_pr__pnp_05v5_W3p40L3p40",
        }
    }

    /// The terminals in the order of the model's subcircuit.
    pub fn terminals(self) -> &'static [Terminal] {
        use Terminal::*;
        match self {
            DeviceKind::Nfet01v8 | DeviceKind::Pfet01v8 | DeviceKind::Nfet01v8Lvt => {
                &[Drain, Gate, Source, Body]
            }
            DeviceKind::CapMimM3_1 => &[Top, Bottom],
            DeviceKind::ResXhighPo0p35 => &[Plus, Minus, Body],
            DeviceKind::PnpW3p40L3p40 => &[Collector, Base, Emitter],
        }
    }

    /// Sizes with a model bin in the kit's ngspice models, whose bins end below L 20.2 um and
    /// W 1010 um. The MiM limits are the range of the kit's device generator; the resistor's
    /// width and the PNP's emitter are fixed by the model.
    pub fn legal_sizes(self) -> SizeRange {
        let r = |w0, w1, l0, l1| SizeRange { w_min: Nm(w0), w_max: Nm(w1), l_min: Nm(l0), l_max: Nm(l1) };
        match self {
            DeviceKind::Nfet01v8 | DeviceKind::Pfet01v8 | DeviceKind::Nfet01v8Lvt => r(420, 1_009_995, 150, 20_195),
            DeviceKind::CapMimM3_1 => r(2_000, 30_000, 2_000, 30_000),
            DeviceKind::ResXhighPo0p35 => r(350, 350, 500, 1_000_000),
            DeviceKind::PnpW3p40L3p40 => r(3_400, 3_400, 3_400, 3_400),
        }
    }

    pub fn check(self, w: Width, l: Length) -> Result<(), DeviceError> {
        let range = self.legal_sizes();
        if w.nm() < range.w_min || w.nm() > range.w_max {
            return Err(DeviceError::OutOfRange { kind: self, what: "W", value: w.nm(), low: range.w_min, high: range.w_max });
        }
        if l.nm() < range.l_min || l.nm() > range.l_max {
            return Err(DeviceError::OutOfRange { kind: self, what: "L", value: l.nm(), low: range.l_min, high: range.l_max });
        }
        Ok(())
    }

    pub fn is_mos(self) -> bool {
        matches!(self, DeviceKind::Nfet01v8 | DeviceKind::Pfet01v8 | DeviceKind::Nfet01v8Lvt)
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum DeviceError {
    OutOfRange { kind: DeviceKind, what: &'static str, value: Nm, low: Nm, high: Nm },
    WrongKind { expected: &'static str, kind: DeviceKind },
}

impl fmt::Display for DeviceError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            DeviceError::OutOfRange { kind, what, value, low, high } => write!(
                f,
                "{} {what} = {value} um is outside the kit's range {low} to {high} um",
                kind.model_name()
            ),
            DeviceError::WrongKind { expected, kind } => {
                write!(f, "{} is not a {expected}", kind.model_name())
            }
        }
    }
}

impl std::error::Error for DeviceError {}

/// A MOS transistor of one of the three MOS kinds.
#[derive(Copy, Clone, Debug, PartialEq, Eq, Hash)]
pub struct Mos {
    pub kind: DeviceKind,
    pub w: Width,
    pub l: Length,
    pub m: Multiplier,
}

impl Mos {
    pub fn new(kind: DeviceKind, w: Width, l: Length, m: Multiplier) -> Result<Mos, DeviceError> {
        if !kind.is_mos() {
            return Err(DeviceError::WrongKind { expected: "MOS transistor", kind });
        }
        kind.check(w, l)?;
        Ok(Mos { kind, w, l, m })
    }

    pub fn is_p(self) -> bool {
        self.kind == DeviceKind::Pfet01v8
    }
}

/// A MiM capacitor plate of W by L.
#[derive(Copy, Clone, Debug, PartialEq, Eq, Hash)]
pub struct Mim {
    pub w: Width,
    pub l: Length,
    pub m: Multiplier,
}

impl Mim {
    pub fn new(w: Width, l: Length, m: Multiplier) -> Result<Mim, DeviceError> {
        DeviceKind::CapMimM3_1.check(w, l)?;
        Ok(Mim { w, l, m })
    }

    pub fn area_um2(self) -> f64 {
        self.w.um() * self.l.um() * self.m.get() as f64
    }
}

/// A res_xhigh_po_0p35 segment: a poly body of fixed width 0.35 um and length L between its
/// contact heads.
#[derive(Copy, Clone, Debug, PartialEq, Eq, Hash)]
pub struct Res {
    pub l: Length,
    pub m: Multiplier,
}

impl Res {
    pub fn new(l: Length, m: Multiplier) -> Result<Res, DeviceError> {
        DeviceKind::ResXhighPo0p35.check(Width::from_nm(350).expect("the model's width is on the grid"), l)?;
        Ok(Res { l, m })
    }
}

/// A pnp_05v5_W3p40L3p40: its emitter is fixed at 3.40 by 3.40 um.
#[derive(Copy, Clone, Debug, PartialEq, Eq, Hash)]
pub struct Pnp {
    pub m: Multiplier,
}

/// Any device a cell holds.
#[derive(Copy, Clone, Debug, PartialEq, Eq, Hash)]
pub enum Device {
    Mos(Mos),
    Mim(Mim),
    Res(Res),
    Pnp(Pnp),
}

impl Device {
    pub fn kind(&self) -> DeviceKind {
        match self {
            Device::Mos(m) => m.kind,
            Device::Mim(_) => DeviceKind::CapMimM3_1,
            Device::Res(_) => DeviceKind::ResXhighPo0p35,
            Device::Pnp(_) => DeviceKind::PnpW3p40L3p40,
        }
    }

    pub fn multiplier(&self) -> Multiplier {
        match self {
            Device::Mos(m) => m.m,
            Device::Mim(c) => c.m,
            Device::Res(r) => r.m,
            Device::Pnp(q) => q.m,
        }
    }

    /// The instance parameters in SPICE, sizes in um under the kit's scale of 1u.
    pub fn spice_parameters(&self) -> Vec<(&'static str, String)> {
        match self {
            // The kit's threshold mismatch divides by sqrt(l*w*mult), and ngspice's m does not
            // reach mult, so without it a device of m fingers draws the mismatch of one. The
            // resistor's mult is its parallel count, so it gets m alone.
            Device::Mos(m) => vec![
                ("w", m.w.to_string()),
                ("l", m.l.to_string()),
                ("m", m.m.to_string()),
                ("mult", m.m.to_string()),
            ],
            Device::Mim(c) => vec![
                ("w", c.w.to_string()),
                ("l", c.l.to_string()),
                ("m", c.m.to_string()),
            ],
            Device::Res(r) => vec![("l", r.l.to_string()), ("m", r.m.to_string())],
            // The PNP's mismatch divides by sqrt(mult) too.
            Device::Pnp(q) => vec![("m", q.m.to_string()), ("mult", q.m.to_string())],
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn w(nm: i64) -> Width {
        Width::from_nm(nm).unwrap()
    }
    fn l(nm: i64) -> Length {
        Length::from_nm(nm).unwrap()
    }
    fn one() -> Multiplier {
        Multiplier::new(1).unwrap()
    }

    #[test]
    fn every_kind_names_its_model() {
        let names: Vec<_> = DeviceKind::ALL.iter().map(|k| k.model_name()).collect();
        assert_eq!(
            names,
            [
                "sky130_fd_pr__nfet_01v8",
                "sky130_fd_pr__pfet_01v8",
                "sky130_fd_pr__nfet_01v8_lvt",
                "sky130_fd_pr__cap_mim_m3_1",
                "sky130_fd_pr__res_xhigh_po_0p35",
                "sky130_fd_pr__pnp_05v5_W3p40L3p40",
            ]
        );
    }

    #[test]
    fn sizes_outside_the_kit_fail() {
        let p = DeviceKind::Pfet01v8;
        assert!(Mos::new(p, w(420), l(150), one()).is_ok());
        let e = Mos::new(p, w(415), l(150), one()).unwrap_err();
        assert_eq!(e.to_string(), "sky130_fd_pr__pfet_01v8 W = 0.415 um is outside the kit's range 0.42 to 1009.995 um");
        assert!(Mos::new(p, w(420), l(145), one()).is_err());
        assert!(Mos::new(DeviceKind::Nfet01v8Lvt, w(415), l(150), one()).is_err());
        assert!(Mos::new(DeviceKind::Nfet01v8, w(420), l(20_195), one()).is_ok());
        assert!(Mos::new(DeviceKind::Nfet01v8, w(420), l(20_200), one()).is_err());
        assert!(Mim::new(w(1995), l(2000), one()).is_err());
        assert!(Mim::new(w(30_000), l(30_005), one()).is_err());
        assert!(Mim::new(w(15_700), l(15_700), one()).is_ok());
    }

    #[test]
    fn a_resistor_segment_has_the_model_width_and_a_legal_length() {
        assert!(Res::new(l(500), one()).is_ok());
        let e = Res::new(l(495), one()).unwrap_err().to_string();
        assert!(e.contains("res_xhigh_po_0p35 L = 0.495 um"), "{e}");
        let r = Device::Res(Res::new(l(135_000), one()).unwrap());
        assert_eq!(r.spice_parameters(), [("l", "135".to_string()), ("m", "1".to_string())]);
        assert_eq!(Device::Pnp(Pnp { m: one() }).kind().terminals().len(), 3);
    }

    #[test]
    fn a_capacitor_is_no_transistor() {
        assert!(matches!(
            Mos::new(DeviceKind::CapMimM3_1, w(2000), l(2000), one()),
            Err(DeviceError::WrongKind { .. })
        ));
    }
}
