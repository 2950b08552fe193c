//! Cascoded binary-weighted PMOS mirror.
//!
//! Unit devices of one size, in pairs that share a drain, fill a grid of rows. Each weight
//! group, and the reference, takes positions in point-symmetric pairs about the grid's centre,
//! from the centre outwards and interleaved by how much of each group is still to place, so
//! every group shares the centroid; a group with an odd count keeps one pair or one half pair
//! (a unit beside a finger held off) near the centre. Each row ends in a dummy finger, held
//! off. One cascode per group, with the enable as its gate, sits in the last row, and the
//! reference has its own cascode whose drain ties the unit gates (the diode connection).

use crate::mos::{self, Facing, Island, Straps};
use crate::{net, parameter_error, CellView, PrimError};
use layout::lef::PortUse;
use layout::{Cell, Rect};
use netlist::Subckt;
use sky130::layers::*;
use sky130::rules::*;
use sky130::{Device, DeviceKind, Mos};
use units::{Length, Multiplier, Net, Nm, Width};

/// Between the far sides of two rows: two poly end caps and the poly space, rounded up.
const BLOCK_GAP: Nm = Nm(600);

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

/// The charge-array mirror of the plan: weights 32 to 1 and a reference of 32 units.
pub fn charge_mirror() -> Result<BinaryMirror, PrimError> {
    Ok(BinaryMirror {
        name: "charge_mirror".into(),
        unit_w: Width::from_um(2.0)?,
        unit_l: Length::from_um(3.0)?,
        weights: vec![32, 16, 8, 4, 2, 1],
        reference: 32,
        cascode_w: Width::from_um(0.5)?,
        cascode_l: Length::from_um(1.0)?,
        cascode_fingers: vec![8, 4, 2, 1, 1, 1, 8],
        pairs_per_row: 12,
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
        let mut p = vec![net("VDDA"), net("REF"), net("VCAS")];
        p.extend(self.weights.iter().map(|w| net(&format!("EN{w}"))));
        p.extend(self.weights.iter().map(|w| net(&format!("OUT{w}"))));
        p
    }

    pub fn build(&self) -> Result<CellView, PrimError> {
        self.validate()?;
        let grid = self.placement();
        let vdda = net("VDDA");
        let refnet = net("REF");
        let (uw, ul) = (self.unit_w.nm(), self.unit_l.nm());
        let (cw, cl) = (self.cascode_w.nm(), self.cascode_l.nm());

        // Rows from the bottom: unit rows in twos, then the cascode row alone.
        let mut rows: Vec<(Vec<Island>, Nm, Nm)> = grid.iter().map(|slots| (vec![self.unit_row(slots)], uw, ul)).collect();
        rows.push((self.cascode_row(), cw, cl));

        let row_nets = |islands: &[Island]| {
            let mut v: Vec<Net> = Vec::new();
            for n in islands.iter().flat_map(|i| i.regions.iter().chain(i.gates.iter())) {
                if !v.contains(n) {
                    v.push(n.clone());
                }
            }
            let mut first = vec![vdda.clone(), refnet.clone()];
            first.retain(|n| v.contains(n));
            let mut rest: Vec<Net> = v.into_iter().filter(|n| !first.contains(n)).collect();
            rest.sort();
            first.extend(rest);
            first
        };

        let row_width = |islands: &[Island], l: Nm| {
            islands.iter().map(|i| mos::island_width(i.gates.len(), l)).sum::<Nm>() + mos::ISLAND_GAP.times(islands.len() as i64 - 1)
        };
        let x_end = rows.iter().map(|(i, _, l)| row_width(i, *l)).max().unwrap();
        let mut strap_nets: Vec<Net> = vec![vdda.clone()];
        for (islands, _, _) in &rows {
            for n in row_nets(islands) {
                if !strap_nets.contains(&n) {
                    strap_nets.push(n);
                }
            }
        }
        // Ports first, in port order, then the inner drains.
        let ports = self.ports();
        strap_nets.sort_by_key(|n| ports.iter().position(|p| p == n).unwrap_or(usize::MAX));
        let ring_clearance = Nm(2000);
        let straps = Straps { nets: strap_nets.clone(), x0: x_end + ring_clearance + Nm(1500) };

        let mut cell = Cell::new(&self.name);
        let mut bus_at: Vec<(Net, Nm)> = Vec::new();
        let mut y = Nm::ZERO;
        let mut i = 0;
        while i < rows.len() {
            let lower = &rows[i];
            let upper = if i + 1 < rows.len() && i + 1 < grid.len() { Some(&rows[i + 1]) } else { None };
            let drawn = mos::draw_row(&mut cell, &lower.0, lower.1, lower.2, Nm::ZERO, y, Facing::Up);
            let (mid, buses) = mos::channel_half(&mut cell, &drawn.risers, &row_nets(&lower.0), drawn.near, Nm::ZERO, &straps);
            bus_at.extend(buses);
            let mut top = mid;
            if let Some(upper) = upper {
                let nets = row_nets(&upper.0);
                let upper_y0 = mid + mos::channel_height(nets.len()) + mos::BAR_REACH;
                let drawn_up = mos::draw_row(&mut cell, &upper.0, upper.1, upper.2, Nm::ZERO, upper_y0, Facing::Down);
                let (_, buses) = mos::channel_half(&mut cell, &drawn_up.risers, &nets, mid, Nm::ZERO, &straps);
                bus_at.extend(buses);
                top = drawn_up.far;
                i += 2;
            } else {
                i += 1;
            }
            y = top + BLOCK_GAP;
        }
        let top_of_rows = y - BLOCK_GAP;

        // Straps, with the port pins at their top ends
        let pin_top = top_of_rows + Nm(2000);
        for n in &strap_nets {
            let ys: Vec<Nm> = bus_at.iter().filter(|(b, _)| b == n).map(|(_, y)| *y).collect();
            let lo = *ys.iter().min().unwrap() - Nm(300);
            let is_port = ports.contains(n);
            let hi = if is_port { pin_top } else { *ys.iter().max().unwrap() + Nm(300) };
            let x = straps.x_of(n);
            let strap = Rect::new(x, lo, x + mos::RISER, hi);
            cell.add(MET1, strap);
            if is_port {
                cell.add_pin(n, MET1_METAL, Rect::new(x, hi - Nm(1000), x + mos::RISER, hi));
            }
        }

        // Body: p implant over the devices, an n-tap ring around them, one n-well over all
        let devices = cell
            .shapes
            .iter()
            .filter(|s| [DIFF, POLY, NPC].contains(&s.layer))
            .map(|s| s.rect)
            .reduce(|a, b| a.union(&b))
            .unwrap();
        let diffs = cell.shapes_on(DIFF).copied().reduce(|a, b| a.union(&b)).unwrap();
        cell.add(PSDM, diffs.grow(IMPLANT_ENCLOSE_DIFF));
        let inner = devices.grow(Nm(500));
        self.tap_ring(&mut cell, inner, &bus_at);
        cell.normalise();

        let schematic = self.schematic(&grid)?;
        let mut uses = vec![("VDDA".to_string(), PortUse::Power)];
        uses.extend(ports.iter().skip(1).map(|p| (p.to_string(), PortUse::Signal)));
        Ok(CellView { layout: cell, schematic, uses })
    }

    /// An n-tap ring of tap, n implant, contacts and li1 just outside `inner`, tied to VDDA
    /// where each VDDA bus crosses its right side, and the n-well over all.
    fn tap_ring(&self, cell: &mut Cell, inner: Rect, buses: &[(Net, Nm)]) {
        let t = LICON_SIZE + TAP_ENCLOSE_LICON.times(2);
        let outer = inner.grow(t);
        let sides = [
            Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
            Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
            Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
            Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
        ];
        for s in &sides {
            cell.add(TAP, *s);
            cell.add(LI, *s);
            let area = s.grow(-TAP_ENCLOSE_LICON);
            crate::draw::cut_array(cell, crate::draw::LICON_CUT, area, 1000);
        }
        cell.add(NSDM, outer.grow(IMPLANT_ENCLOSE_DIFF));
        // the ring's inside is p implant; cut the n implant back to the ring itself
        cell.shapes.retain(|s| s.layer != NSDM);
        for s in &sides {
            cell.add(NSDM, s.grow(IMPLANT_ENCLOSE_DIFF));
        }
        cell.add(NWELL, outer.grow(NWELL_ENCLOSE_NTAP));
        // ties on the right side where VDDA buses cross it
        let right = sides[3];
        let vdda = net("VDDA");
        for (n, y) in buses {
            if *n != vdda {
                continue;
            }
            let cx = right.centre().x;
            let mcon = Rect::centred(cx, *y, MCON_SIZE, MCON_SIZE);
            cell.add(MCON, mcon);
            let via = Rect::centred(cx, *y, VIA1_SIZE, VIA1_SIZE);
            cell.add(VIA1, via);
            cell.add(MET1, mcon.grow_xy(Nm(60), Nm(60)).union(&via.grow(MET1_ENCLOSE_VIA1_END)));
        }
    }

    fn schematic(&self, grid: &[Vec<Slot>]) -> Result<Subckt, PrimError> {
        let vdda = net("VDDA");
        let refnet = net("REF");
        let unit = |m: u32| -> Result<Device, PrimError> {
            Ok(Device::Mos(Mos::new(DeviceKind::Pfet01v8, self.unit_w, self.unit_l, Multiplier::new(m as i64)?)?))
        };
        let mut sch = Subckt::new(&self.name, self.ports());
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
