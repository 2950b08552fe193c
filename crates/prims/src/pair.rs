//! Differential pair with dummies.
//!
//! Two rows of fingers share one channel. The lower row runs A B B A, the upper B A A B, each
//! repeated, so both devices share one centroid in both directions. Neighbouring fingers share
//! their source on the tail, and each row ends in a dummy finger on each side whose source and
//! drain both sit on the drain next to it and whose gate is on the body, so every active finger
//! has a neighbour of the same kind on both sides.

use crate::mos::{self, Block, Body, Island, Row, Wiring};
use crate::{net, parameter_error, CellView, PrimError};
use layout::lef::PortUse;
use layout::Cell;
use netlist::Subckt;
use sky130::{Device, DeviceKind, Mos};
use units::{Length, Multiplier, Net, Nm, Width};

/// Every parameter must be given; a description that leaves one out does not compile.
///
/// ```
/// use prims::pair::DifferentialPair;
/// use sky130::DeviceKind;
/// use units::{Length, Width};
/// let pair = DifferentialPair {
///     name: "pair".into(),
///     kind: DeviceKind::Nfet01v8,
///     w: Width::from_um(1.0).unwrap(),
///     l: Length::from_um(2.0).unwrap(),
///     fingers: 4,
/// };
/// assert!(pair.build().is_ok());
/// ```
///
/// ```compile_fail
/// use prims::pair::DifferentialPair;
/// use sky130::DeviceKind;
/// use units::{Length, Width};
/// let pair = DifferentialPair {
///     name: "pair".into(),
///     kind: DeviceKind::Nfet01v8,
///     w: Width::from_um(1.0).unwrap(),
///     l: Length::from_um(2.0).unwrap(),
/// };
/// ```
#[derive(Clone, Debug)]
pub struct DifferentialPair {
    pub name: String,
    /// pfet_01v8 in an n-well, or nfet_01v8 on the substrate.
    pub kind: DeviceKind,
    pub w: Width,
    pub l: Length,
    /// Fingers of each device, a multiple of four: each row holds A B B A groups.
    pub fingers: u32,
}

/// The comparator's input pair: pfet_01v8, four fingers of W 3 um and L 4 um a side. The
/// kit's threshold mismatch of 5.856 mV um over 48 um2 a side gives 1.2 mV of offset sigma,
/// 3.6 mV at 3 sigma, inside the 5 mV the design's mismatch budget takes for the comparator.
pub fn input_pair() -> Result<DifferentialPair, PrimError> {
    Ok(DifferentialPair {
        name: "input_pair".into(),
        kind: DeviceKind::Pfet01v8,
        w: Width::from_um(3.0)?,
        l: Length::from_um(4.0)?,
        fingers: 4,
    })
}

impl DifferentialPair {
    pub fn ports(&self) -> Vec<Net> {
        ["INP", "INN", "DP", "DN", "TAIL", "BODY"].iter().map(|n| net(n)).collect()
    }

    fn body(&self) -> Body {
        if self.kind == DeviceKind::Pfet01v8 {
            Body::NWell
        } else {
            Body::Substrate
        }
    }

    fn validate(&self) -> Result<(), PrimError> {
        let name = &self.name;
        if !matches!(self.kind, DeviceKind::Pfet01v8 | DeviceKind::Nfet01v8) {
            return Err(parameter_error(name, format!("{} is not a pair device; use pfet_01v8 or nfet_01v8", self.kind.model_name())));
        }
        if self.fingers == 0 || self.fingers % 4 != 0 {
            return Err(parameter_error(name, format!("fingers must be a positive multiple of 4 for A B B A rows, got {}", self.fingers)));
        }
        if self.l.nm() < mos::MIN_GATE_LENGTH {
            return Err(parameter_error(name, format!("L = {} um is under the {} um this drawing contacts over a finger", self.l, mos::MIN_GATE_LENGTH)));
        }
        Mos::new(self.kind, self.w, self.l, Multiplier::new(self.fingers as i64)?)?;
        Ok(())
    }

    /// One row: a dummy, then A B B A groups (B A A B when `flipped`), then a dummy.
    fn row(&self, flipped: bool) -> Island {
        let (inp, inn, dp, dn, tail, body) = (net("INP"), net("INN"), net("DP"), net("DN"), net("TAIL"), net("BODY"));
        let (a, b, da, db) = if flipped { (inn, inp, dn, dp) } else { (inp, inn, dp, dn) };
        let mut gates = vec![body.clone()];
        let mut regions = vec![da.clone(), da.clone()];
        for _ in 0..self.fingers / 4 {
            for (g, d) in [(&a, &tail), (&b, &db), (&b, &tail), (&a, &da)] {
                gates.push(g.clone());
                regions.push(d.clone());
            }
        }
        gates.push(body);
        regions.push(da);
        Island { regions, gates }
    }

    pub fn build(&self) -> Result<CellView, PrimError> {
        self.validate()?;
        let (w, l) = (self.w.nm(), self.l.nm());
        let rows = [Row { islands: vec![self.row(false)], w, l, wiring: Wiring::Together }, Row { islands: vec![self.row(true)], w, l, wiring: Wiring::Together }];
        let ports = self.ports();
        let body = net("BODY");
        let first = [net("TAIL"), net("DP"), net("DN")];
        let block = Block { rows: &rows, paired: rows.len(), first: &first, ports: &ports, straps_first: &[], strap_clearance: Nm(3500), tap_bands: false, trim: false };

        let mut cell = Cell::new(&self.name);
        let drawn = mos::draw_block(&mut cell, &block);
        let inner = mos::devices_box(&cell).grow(Nm(500));
        mos::body_ring(&mut cell, self.body(), inner, &body, &drawn);
        cell.normalise();

        let device = |m: u32| -> Result<Device, PrimError> { Ok(Device::Mos(Mos::new(self.kind, self.w, self.l, Multiplier::new(m as i64)?)?)) };
        let [inp, inn, dp, dn, tail, body] = [0, 1, 2, 3, 4, 5].map(|i| ports[i].clone());
        let mut sch = Subckt::new(&self.name, ports.clone());
        sch.add("A", device(self.fingers)?, &[&dp, &inp, &tail, &body]);
        sch.add("B", device(self.fingers)?, &[&dn, &inn, &tail, &body]);
        // each drain has the two dummies at the ends of one row
        sch.add("DUMMYP", device(2)?, &[&dp, &body, &dp, &body]);
        sch.add("DUMMYN", device(2)?, &[&dn, &body, &dn, &body]);

        let body_use = if self.body() == Body::NWell { PortUse::Power } else { PortUse::Ground };
        let uses = ports.iter().map(|p| (p.to_string(), if *p == body { body_use } else { PortUse::Signal })).collect();
        Ok(CellView { layout: cell, schematic: sch, uses })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rows_are_common_centroid_with_dummies_at_both_ends() {
        let p = input_pair().unwrap();
        let names = |row: &Island| row.gates.iter().map(|g| g.to_string()).collect::<Vec<_>>().join(" ");
        assert_eq!(names(&p.row(false)), "BODY INP INN INN INP BODY");
        assert_eq!(names(&p.row(true)), "BODY INN INP INP INN BODY");
        let lower = p.row(false);
        let regions: Vec<String> = lower.regions.iter().map(|r| r.to_string()).collect();
        assert_eq!(regions, ["DP", "DP", "TAIL", "DN", "TAIL", "DP", "DP"]);
        // A's fingers sit at positions 1 and 4 below and 2 and 3 above: both centroids at 2.5
        let upper = p.row(true);
        for g in ["INP", "INN"] {
            let at: Vec<usize> = lower.gates.iter().chain(upper.gates.iter()).enumerate().filter(|(_, n)| n.as_str() == g).map(|(i, _)| i % lower.gates.len()).collect();
            assert_eq!(at.iter().sum::<usize>() as f64 / at.len() as f64, 2.5, "{g}");
        }
    }

    #[test]
    fn schematic_holds_both_devices_and_the_dummies() {
        let v = input_pair().unwrap().build().unwrap();
        let text = v.schematic.to_spice().unwrap();
        assert!(text.contains("XA DP INP TAIL BODY sky130_fd_pr__pfet_01v8 w=3 l=4 m=4 mult=4"), "{text}");
        assert!(text.contains("XB DN INN TAIL BODY sky130_fd_pr__pfet_01v8 w=3 l=4 m=4 mult=4"), "{text}");
        assert_eq!(v.schematic.device_count(DeviceKind::Pfet01v8), 4 + 4 + 2 + 2);
    }

    #[test]
    fn an_nfet_pair_builds_on_a_p_tap_ring() {
        let mut p = input_pair().unwrap();
        p.kind = DeviceKind::Nfet01v8;
        p.fingers = 8;
        let v = p.build().unwrap();
        assert_eq!(v.layout.shapes_on(sky130::layers::NWELL).count(), 0);
        assert!(v.layout.shapes_on(sky130::layers::TAP).count() > 0);
        assert_eq!(v.schematic.device_count(DeviceKind::Nfet01v8), 8 + 8 + 2 + 2);
    }

    #[test]
    fn bad_parameters_fail_clearly() {
        let mut p = input_pair().unwrap();
        p.fingers = 0;
        assert_eq!(p.build().unwrap_err().to_string(), "input_pair: fingers must be a positive multiple of 4 for A B B A rows, got 0");
        let mut p = input_pair().unwrap();
        p.fingers = 6;
        assert!(p.build().is_err());
        let mut p = input_pair().unwrap();
        p.kind = DeviceKind::CapMimM3_1;
        assert!(p.build().unwrap_err().to_string().contains("is not a pair device"));
        let mut p = input_pair().unwrap();
        p.l = Length::from_um(0.5).unwrap();
        assert!(p.build().unwrap_err().to_string().contains("under the 0.6 um"));
        let mut p = input_pair().unwrap();
        p.w = Width::from_um(0.4).unwrap();
        assert!(matches!(p.build(), Err(PrimError::Device(_))));
    }
}
