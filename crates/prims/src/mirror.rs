//! Cascoded binary-weighted PMOS mirror.
//!
//! Unit devices of one size, in pairs that share a drain, fill a grid of rows. Each weight
//! group, and the reference, takes positions in point-symmetric pairs about the grid's centre,
//! from the centre outwards and interleaved by how much of each group is still to place, so
//! every group shares the centroid; a group with an odd count keeps one pair or one half pair
//! (a unit beside a finger held off) near the centre. Each row ends in a dummy finger, held
//! off. One cascode per group, with the enable as its gate, sits in the last row, and the
//! reference has its own cascode whose drain ties the unit gates (the diode connection).
//!
//! The outputs join the ramp in the oscillator, so nothing that follows the rail may run beside
//! them. The cascode row is split: its gates go down to a channel of their own between the unit
//! rows and the cascodes, and its sources and drains up to a channel above, where the output
//! buses lie together between two VSS shields. The output straps come first at the right, with
//! the VSS strap between them and the rest.

use crate::mos::{self, Block, Body, Island, Row, Wiring};
use crate::{net, parameter_error, CellView, PrimError};
use layout::lef::PortUse;
use layout::Cell;
use netlist::Subckt;
use sky130::{Device, DeviceKind, Mos};
use units::{Length, Multiplier, Net, Nm, Width};

#[derive(Clone, Debug)]
pub struct BinaryMirror {
    pub name: String,
    pub unit_w: Width,
    pub unit_l: Length,
    /// Units of each output, largest first.
    pub weights: Vec<u32>,
    /// Units of the diode-connected reference.
    pub reference: u32,
    pub cascode_w: Width,
    pub cascode_l: Length,
    /// Fingers of each output's cascode, in the order of `weights`, then the reference's.
    pub cascode_fingers: Vec<u32>,
    /// Unit pairs in one row.
    pub pairs_per_row: usize,
}

/// The charge-array mirror of the design: weights 32 to 1 and a reference of 32 units.
pub fn charge_mirror() -> Result<BinaryMirror, PrimError> {
    Ok(BinaryMirror {
        name: "charge_mirror".into(),
        unit_w: Width::from_um(3.0)?,
        unit_l: Length::from_um(4.0)?,
        weights: vec![32, 16, 8, 4, 2, 1],
        reference: 32,
        cascode_w: Width::from_um(0.5)?,
        cascode_l: Length::from_um(1.0)?,
        cascode_fingers: vec![8, 4, 2, 1, 1, 1, 8],
        pairs_per_row: 6,
    })
}

/// What sits at one pair position of the unit grid.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum Slot {
    /// Two units of a group sharing a drain; group index into the weights, or the reference
    /// at index `weights.len()`.
    Pair(usize),
    /// One unit of the group and one finger held off, sharing the drain.
    Half(usize),
    /// Two fingers held off on the supply.
    Dummy,
}

impl BinaryMirror {
    fn groups(&self) -> usize {
        self.weights.len() + 1
    }

    fn count(&self, group: usize) -> u32 {
        if group < self.weights.len() {
            self.weights[group]
        } else {
            self.reference
        }
    }

    fn label(&self, group: usize) -> String {
        if group < self.weights.len() {
            self.weights[group].to_string()
        } else {
            "REF".into()
        }
    }

    pub fn drain_net(&self, group: usize) -> Net {
        net(&format!("D{}", self.label(group)))
    }

    fn output_net(&self, group: usize) -> Net {
        if group < self.weights.len() {
            net(&format!("OUT{}", self.weights[group]))
        } else {
            net("REF")
        }
    }

    fn gate_net(&self, group: usize) -> Net {
        if group < self.weights.len() {
            net(&format!("EN{}", self.weights[group]))
        } else {
            net("VCAS")
        }
    }

    fn validate(&self) -> Result<(), PrimError> {
        let name = &self.name;
        if self.weights.is_empty() {
            return Err(parameter_error(name, "needs at least one weight"));
        }
        if self.weights.iter().any(|w| *w == 0) || self.reference == 0 {
            return Err(parameter_error(name, "a weight or the reference has zero units"));
        }
        let mut sorted = self.weights.clone();
        sorted.sort_unstable_by(|a, b| b.cmp(a));
        sorted.dedup();
        if sorted != self.weights {
            return Err(parameter_error(name, "weights must be distinct and largest first"));
        }
        if self.cascode_fingers.len() != self.groups() {
            return Err(parameter_error(name, format!("cascode_fingers needs {} entries, one per output and one for the reference", self.groups())));
        }
        if self.cascode_fingers.iter().any(|f| *f == 0) {
            return Err(parameter_error(name, "a cascode finger count is zero"));
        }
        if self.pairs_per_row == 0 {
            return Err(parameter_error(name, "pairs_per_row is zero"));
        }
        for l in [self.unit_l, self.cascode_l] {
            if l.nm() < mos::MIN_GATE_LENGTH {
                return Err(parameter_error(name, format!("L = {l} um is under the {} um this drawing contacts over a finger", mos::MIN_GATE_LENGTH)));
            }
        }
        Mos::new(DeviceKind::Pfet01v8, self.unit_w, self.unit_l, Multiplier::new(1)?)?;
        Mos::new(DeviceKind::Pfet01v8, self.cascode_w, self.cascode_l, Multiplier::new(1)?)?;
        Ok(())
    }

    /// The pair grid, row by row from the bottom. Rows come in twos, each two sharing a channel.
    pub fn placement(&self) -> Vec<Vec<Slot>> {
        let cols = self.pairs_per_row;
        let mut singles: Vec<Slot> = Vec::new();
        let mut orbit_need: Vec<usize> = Vec::new();
        for g in 0..self.groups() {
            let n = self.count(g) as usize;
            let pairs = n / 2;
            orbit_need.push(pairs / 2);
            if pairs % 2 == 1 {
                singles.push(Slot::Pair(g));
            }
            if n % 2 == 1 {
                singles.push(Slot::Half(g));
            }
        }
        let needed = orbit_need.iter().sum::<usize>() * 2 + singles.len();
        let mut rows = needed.div_ceil(cols);
        rows += rows % 2;
        let centre = |r: usize, c: usize| {
            let dx = 2.0 * c as f64 - (cols as f64 - 1.0);
            let dy = 2.0 * r as f64 - (rows as f64 - 1.0);
            // pairs are about two units wide and a row about one pair high
            dx * dx + 4.0 * dy * dy
        };
        // orbits of a position and its point mirror, from the centre outwards
        let mut orbits: Vec<((usize, usize), (usize, usize))> = Vec::new();
        for r in 0..rows {
            for c in 0..cols {
                let m = (rows - 1 - r, cols - 1 - c);
                if (r, c) <= m {
                    orbits.push(((r, c), m));
                }
            }
        }
        orbits.sort_by(|a, b| centre(a.0 .0, a.0 .1).partial_cmp(&centre(b.0 .0, b.0 .1)).unwrap().then(a.cmp(b)));
        let mut grid = vec![vec![Slot::Dummy; cols]; rows];
        let mut next = orbits.into_iter();
        // singles first, two to an orbit
        let mut pending = singles.into_iter();
        while let Some(first) = pending.next() {
            let (p, q) = next.next().expect("grid holds every single");
            grid[p.0][p.1] = first;
            if let Some(second) = pending.next() {
                grid[q.0][q.1] = second;
            }
        }
        // then whole orbits, to the group furthest behind its share
        let mut left = orbit_need.clone();
        while left.iter().any(|n| *n > 0) {
            let g = (0..self.groups())
                .filter(|g| left[*g] > 0)
                .max_by(|a, b| {
                    let fa = left[*a] as f64 / orbit_need[*a] as f64;
                    let fb = left[*b] as f64 / orbit_need[*b] as f64;
                    fa.partial_cmp(&fb).unwrap().then(orbit_need[*a].cmp(&orbit_need[*b])).then(b.cmp(a))
                })
                .unwrap();
            let (p, q) = next.next().expect("grid holds every orbit");
            grid[p.0][p.1] = Slot::Pair(g);
            grid[q.0][q.1] = Slot::Pair(g);
            left[g] -= 1;
        }
        grid
    }

    fn unit_row(&self, slots: &[Slot]) -> Island {
        let vdda = net("VDDA");
        let gate = net("REF");
        let mut regions = vec![vdda.clone(), vdda.clone()];
        let mut gates = vec![vdda.clone()];
        for s in slots {
            let (a, b, d) = match s {
                Slot::Pair(g) => (gate.clone(), gate.clone(), self.drain_net(*g)),
                Slot::Half(g) => (gate.clone(), vdda.clone(), self.drain_net(*g)),
                Slot::Dummy => (vdda.clone(), vdda.clone(), vdda.clone()),
            };
            gates.push(a);
            regions.push(d);
            gates.push(b);
            regions.push(vdda.clone());
        }
        gates.push(vdda.clone());
        regions.push(vdda);
        Island { regions, gates }
    }

    fn cascode_row(&self) -> Vec<Island> {
        (0..self.groups())
            .map(|g| {
                let f = self.cascode_fingers[g] as usize;
                let regions = (0..=f).map(|i| if i % 2 == 0 { self.drain_net(g) } else { self.output_net(g) }).collect();
                Island { regions, gates: vec![self.gate_net(g); f] }
            })
            .collect()
    }

    pub fn ports(&self) -> Vec<Net> {
        let mut p = vec![net("VDDA"), net("VSS"), net("REF"), net("VCAS")];
        p.extend(self.weights.iter().map(|w| net(&format!("EN{w}"))));
        p.extend(self.weights.iter().map(|w| net(&format!("OUT{w}"))));
        p
    }

    /// The cascode row's two channels, from the bottom up. Below the row: the cascode bias and
    /// the enables. Above it: the reference and the cascode sources nearest the row, then the
    /// outputs between two VSS shields.
    pub fn cascode_wiring(&self) -> Wiring {
        let groups = 0..self.weights.len();
        let mut gates = vec![net("VCAS")];
        gates.extend(groups.clone().map(|g| self.gate_net(g)));
        let shield = net("VSS");
        let mut regions = vec![net("REF"), self.drain_net(self.weights.len())];
        regions.extend(groups.clone().map(|g| self.drain_net(g)));
        regions.push(shield.clone());
        regions.extend(groups.map(|g| self.output_net(g)));
        regions.push(shield);
        Wiring::Split { gates, regions }
    }

    /// Straps at the right: the outputs first, then the VSS shield, then the rest.
    fn straps_first(&self) -> Vec<Net> {
        let mut v: Vec<Net> = (0..self.weights.len()).map(|g| self.output_net(g)).collect();
        v.push(net("VSS"));
        v
    }

    pub fn build(&self) -> Result<CellView, PrimError> {
        self.validate()?;
        let grid = self.placement();
        let mut cell = Cell::new(&self.name);
        let drawn = self.draw(&mut cell, &grid);
        let vdda = net("VDDA");
        let inner = mos::devices_box(&cell).grow(Nm(500));
        mos::body_ring(&mut cell, Body::NWell, inner, &vdda, &drawn);
        cell.normalise();

        let schematic = self.schematic(&grid)?;
        let uses = self
            .ports()
            .iter()
            .map(|p| {
                let port_use = match p.as_str() {
                    "VDDA" => PortUse::Power,
                    "VSS" => PortUse::Ground,
                    _ => PortUse::Signal,
                };
                (p.to_string(), port_use)
            })
            .collect();
        Ok(CellView { layout: cell, schematic, uses })
    }

    /// The rows and their buses: unit rows in twos from the bottom, then the cascode row.
    pub fn draw(&self, cell: &mut Cell, grid: &[Vec<Slot>]) -> mos::Drawn {
        let (uw, ul) = (self.unit_w.nm(), self.unit_l.nm());
        let (cw, cl) = (self.cascode_w.nm(), self.cascode_l.nm());
        let mut rows: Vec<Row> = grid.iter().map(|slots| Row { islands: vec![self.unit_row(slots)], w: uw, l: ul, wiring: Wiring::Together }).collect();
        rows.push(Row { islands: self.cascode_row(), w: cw, l: cl, wiring: self.cascode_wiring() });
        let ports = self.ports();
        let first = [net("VDDA"), net("REF")];
        let straps_first = self.straps_first();
        let block = Block { rows: &rows, paired: grid.len(), first: &first, ports: &ports, straps_first: &straps_first, strap_clearance: Nm(3500), tap_bands: true, trim: false };
        mos::draw_block(cell, &block)
    }

    fn schematic(&self, grid: &[Vec<Slot>]) -> Result<Subckt, PrimError> {
        let vdda = net("VDDA");
        let refnet = net("REF");
        let unit = |m: u32| -> Result<Device, PrimError> {
            Ok(Device::Mos(Mos::new(DeviceKind::Pfet01v8, self.unit_w, self.unit_l, Multiplier::new(m as i64)?)?))
        };
        let mut sch = Subckt::new(&self.name, self.ports());
        // VSS holds the shields alone
        sch.ties.push(net("VSS"));
        for g in 0..self.groups() {
            let d = self.drain_net(g);
            sch.add(&format!("U{}", self.label(g)), unit(self.count(g))?, &[&d, &refnet, &vdda, &vdda]);
        }
        for g in 0..self.groups() {
            let c = Device::Mos(Mos::new(DeviceKind::Pfet01v8, self.cascode_w, self.cascode_l, Multiplier::new(self.cascode_fingers[g] as i64)?)?);
            let (o, e, d) = (self.output_net(g), self.gate_net(g), self.drain_net(g));
            sch.add(&format!("C{}", self.label(g)), c, &[&o, &e, &d, &vdda]);
        }
        let mut dummies = 2 * grid.len() as u32;
        for row in grid {
            for s in row {
                match s {
                    Slot::Half(g) => {
                        let d = self.drain_net(*g);
                        sch.add(&format!("OFF{}", self.label(*g)), unit(1)?, &[&d, &vdda, &vdda, &vdda]);
                    }
                    Slot::Dummy => dummies += 2,
                    Slot::Pair(_) => {}
                }
            }
        }
        sch.add("DUMMY", unit(dummies)?, &[&vdda, &vdda, &vdda, &vdda]);
        Ok(sch)
    }
}

/// Units per group as placed, for tests: (group, units).
pub fn placed_units(m: &BinaryMirror, grid: &[Vec<Slot>]) -> Vec<u32> {
    let mut n = vec![0u32; m.groups()];
    for s in grid.iter().flatten() {
        match s {
            Slot::Pair(g) => n[*g] += 2,
            Slot::Half(g) => n[*g] += 1,
            Slot::Dummy => {}
        }
    }
    n
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_unit_is_placed_once() {
        let m = charge_mirror().unwrap();
        let grid = m.placement();
        assert_eq!(placed_units(&m, &grid), [32, 16, 8, 4, 2, 1, 32]);
        assert_eq!(grid.len() % 2, 0);
    }

    #[test]
    fn large_groups_share_the_centroid() {
        let m = charge_mirror().unwrap();
        let grid = m.placement();
        let rows = grid.len() as f64;
        let cols = m.pairs_per_row as f64;
        for g in [0usize, 1, 2, 3, 6] {
            let (mut sx, mut sy, mut n) = (0.0, 0.0, 0.0);
            for (r, row) in grid.iter().enumerate() {
                for (c, s) in row.iter().enumerate() {
                    if *s == Slot::Pair(g) {
                        sx += c as f64;
                        sy += r as f64;
                        n += 1.0;
                    }
                }
            }
            assert!((sx / n - (cols - 1.0) / 2.0).abs() < 1e-9, "group {g} x");
            assert!((sy / n - (rows - 1.0) / 2.0).abs() < 1e-9, "group {g} y");
        }
    }

    fn names(nets: &[Net]) -> Vec<String> {
        nets.iter().map(|n| n.to_string()).collect()
    }

    fn is_output(n: &str) -> bool {
        n.starts_with("OUT")
    }

    #[test]
    fn outputs_lie_together_between_shields_and_enables_have_a_channel_of_their_own() {
        let m = charge_mirror().unwrap();
        let Wiring::Split { gates, regions } = m.cascode_wiring() else { panic!("the cascode row is not split") };
        assert_eq!(names(&gates), ["VCAS", "EN32", "EN16", "EN8", "EN4", "EN2", "EN1"]);
        let regions = names(&regions);
        let outputs: Vec<&String> = regions.iter().filter(|n| is_output(n)).collect();
        assert_eq!(outputs, ["OUT32", "OUT16", "OUT8", "OUT4", "OUT2", "OUT1"]);
        for (k, n) in regions.iter().enumerate() {
            if !is_output(n) {
                continue;
            }
            for side in [k.checked_sub(1), Some(k + 1)] {
                let neighbour = side.and_then(|j| regions.get(j)).map(String::as_str).unwrap_or("none");
                assert!(is_output(neighbour) || neighbour == "VSS", "{n} has {neighbour} beside it");
            }
        }
        for n in ["VDDA", "VCAS", "EN32", "EN16", "EN8", "EN4", "EN2", "EN1"] {
            assert!(!regions.contains(&n.to_string()), "{n} has a bus in the outputs' channel");
        }
        // straps: the outputs first, and the VSS strap between them and the rest
        assert_eq!(names(&m.straps_first()), ["OUT32", "OUT16", "OUT8", "OUT4", "OUT2", "OUT1", "VSS"]);
    }

    #[test]
    fn each_drawn_output_bus_has_only_outputs_or_shields_beside_it() {
        let m = charge_mirror().unwrap();
        let mut cell = Cell::new("probe");
        let drawn = m.draw(&mut cell, &m.placement());
        let overlapping = |a: &mos::Bus, b: &mos::Bus| a.x0 < b.x1 && b.x0 < a.x1;
        let mut checked = 0;
        for bus in drawn.buses.iter().filter(|b| is_output(b.net.as_str())) {
            // the nearest bus above and below that runs alongside it
            let below = drawn.buses.iter().filter(|b| b.y < bus.y && overlapping(b, bus)).max_by_key(|b| b.y);
            let above = drawn.buses.iter().filter(|b| b.y > bus.y && overlapping(b, bus)).min_by_key(|b| b.y);
            for n in [below, above] {
                let n = n.expect("an output bus is between two others").net.as_str();
                assert!(is_output(n) || n == "VSS", "{} runs beside {n}", bus.net);
            }
            checked += 1;
        }
        assert_eq!(checked, 6);
        // the two shields run the whole channel, beyond every output bus at both ends
        let shields: Vec<&mos::Bus> = drawn.buses.iter().filter(|b| b.net.as_str() == "VSS").collect();
        assert_eq!(shields.len(), 2);
        for bus in drawn.buses.iter().filter(|b| is_output(b.net.as_str())) {
            assert!(shields.iter().all(|s| s.x0 <= bus.x0 && s.x1 >= bus.x1), "{} reaches past a shield", bus.net);
        }
    }

    #[test]
    fn bad_parameters_fail_clearly() {
        let mut m = charge_mirror().unwrap();
        m.weights = vec![];
        assert!(m.build().is_err());
        let mut m = charge_mirror().unwrap();
        m.weights[2] = 0;
        assert_eq!(m.build().unwrap_err().to_string(), "charge_mirror: a weight or the reference has zero units");
        let mut m = charge_mirror().unwrap();
        m.cascode_fingers.pop();
        assert!(m.build().unwrap_err().to_string().contains("cascode_fingers needs 7 entries"));
        let mut m = charge_mirror().unwrap();
        m.cascode_fingers[0] = 0;
        assert!(m.build().is_err());
        let mut m = charge_mirror().unwrap();
        m.unit_l = Length::from_um(0.5).unwrap();
        assert!(m.build().unwrap_err().to_string().contains("under the 0.6 um"));
        let mut m = charge_mirror().unwrap();
        m.pairs_per_row = 0;
        assert!(m.build().is_err());
        let mut m = charge_mirror().unwrap();
        m.weights = vec![4, 16];
        assert!(m.build().is_err());
    }
}
