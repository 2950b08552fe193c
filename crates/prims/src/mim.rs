//! Common-centroid MiM capacitor array.
//!
//! Columns of unit capacitors alternate between two groups as A B B A, so both groups share one
//! centroid. Each group has its own met3 bottom plate: the plates are combs whose fingers carry
//! the columns, group A joined along the top edge and group B along the bottom edge. The top
//! plates (capm) are tied by met4 straps over each column to a met4 spine beside the bottom
//! plate's spine. A ring of narrow dummy plates, each tied to the bottom plate it sits on, gives
//! every unit the same neighbours.

use crate::draw::{cut_array, VIA3_CUT};
use crate::{net, parameter_error, CellView, PrimError};
use layout::lef::PortUse;
use layout::{Cell, Rect};
use netlist::Subckt;
use sky130::layers::*;
use sky130::rules::*;
use sky130::{Device, Mim};
use units::{Length, Multiplier, Nm, Width};

/// Neighbouring columns of different groups stand this far apart, capm to capm. Their met3
/// plates, grown 0.14 um around each capm and one of them stepped out, keep 1.22 um where
/// capm.2b asks 1.2 um, and each capm keeps 1.36 um from the other group's met3 where Magic's
/// capm.11 asks 1.34 um.
const GROUP_GAP: Nm = Nm(1700);
/// Where a plate faces the other group, half its edge steps out by this much: group A's upper
/// half, group B's lower half. Magic 8.3.629 checks capm.11 along a straight met3 edge by a
/// triggered rule that reads past the end of a list of eight when the edge passes more than
/// four rows of plates, and then crashes at random.
const EDGE_STEP: Nm = Nm(200);
const SPINE_GAP: Nm = Nm(1350);

#[derive(Clone, Debug)]
pub struct MimArray {
    pub name: String,
    /// Side of a square unit plate.
    pub unit: Nm,
    /// Columns of units, a multiple of four (A B B A).
    pub columns: usize,
    pub rows: usize,
    /// Space between unit plates on one bottom plate.
    pub gap: Nm,
    /// Width of the dummy plates of the ring.
    pub dummy: Nm,
    /// Width of the met3 and met4 spines and of the met4 column straps.
    pub spine: Nm,
    pub strap: Nm,
}

/// The timing capacitor of the plan: 60 units of 15.7 um in two groups of 30.
pub fn timing_capacitor() -> Result<MimArray, PrimError> {
    Ok(MimArray {
        name: "timing_capacitor".into(),
        unit: Nm::from_um(15.7)?,
        columns: 12,
        rows: 5,
        gap: Nm::from_um(1.3)?,
        dummy: Nm::from_um(3.0)?,
        spine: Nm::from_um(3.0)?,
        strap: Nm::from_um(2.0)?,
    })
}

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum Group {
    A,
    B,
}

impl MimArray {
    pub fn group_of(column: usize) -> Group {
        match column % 4 {
            0 | 3 => Group::A,
            _ => Group::B,
        }
    }

    fn validate(&self) -> Result<(), PrimError> {
        if self.columns == 0 || self.columns % 4 != 0 {
            return Err(parameter_error(&self.name, format!("columns must be a positive multiple of 4 for A B B A, got {}", self.columns)));
        }
        if self.rows == 0 {
            return Err(parameter_error(&self.name, "rows must be at least 1"));
        }
        if self.gap < CAPM_SPACE {
            return Err(parameter_error(&self.name, format!("gap {} um is under the capm spacing {} um", self.gap, CAPM_SPACE)));
        }
        if self.dummy < CAPM_WIDTH {
            return Err(parameter_error(&self.name, format!("dummy width {} um is under the capm width {} um", self.dummy, CAPM_WIDTH)));
        }
        // The dummy ties sit in the gaps: a via3 with capm.5 space on both sides.
        if self.gap < VIA3_SIZE + CAPM_SPACE_VIA3.times(2) {
            return Err(parameter_error(&self.name, "gap too narrow for a via3 between plates"));
        }
        for (what, v) in [("spine", self.spine), ("strap", self.strap)] {
            if v < MET4_WIDTH.max(MET3_WIDTH) {
                return Err(parameter_error(&self.name, format!("{what} width {v} um is under the met4 width")));
            }
        }
        Ok(())
    }

    fn unit_device(&self) -> Result<Mim, PrimError> {
        Ok(Mim::new(Width::from_nm(self.unit.0)?, Length::from_nm(self.unit.0)?, Multiplier::new(1)?)?)
    }

    /// Left edge of each column's unit plates.
    fn column_x(&self) -> Vec<Nm> {
        let mut xs = vec![Nm::ZERO];
        for c in 1..self.columns {
            let gap = if Self::group_of(c) == Self::group_of(c - 1) { self.gap } else { GROUP_GAP };
            xs.push(xs[c - 1] + self.unit + gap);
        }
        xs
    }

    pub fn build(&self) -> Result<CellView, PrimError> {
        self.validate()?;
        let unit = self.unit_device()?;
        let s = self.unit;
        let g = self.gap;
        let d = self.dummy;
        let xs = self.column_x();
        let pitch_y = s + g;
        let row_y: Vec<Nm> = (0..self.rows).map(|r| pitch_y.times(r as i64)).collect();
        let top_row_end = row_y[self.rows - 1] + s;
        let bottom_dummy = (-g - d, -g);
        let top_dummy = (top_row_end + g, top_row_end + g + d);
        let left_x = (xs[0] - g - d, xs[0] - g);
        let last = self.columns - 1;
        let right_x = (xs[last] + s + g, xs[last] + s + g + d);

        let (top_a, bot_a, top_b, bot_b) = (net("TOPA"), net("BOTA"), net("TOPB"), net("BOTB"));
        let mut cell = Cell::new(&self.name);
        let mut dummies: Vec<(Group, Rect, Rect)> = Vec::new(); // group, dummy plate, neighbour it faces

        // Unit plates, top plate contacts and the dummies above and below each column
        let mut units_of = |cell: &mut Cell, c: usize| {
            let x = xs[c];
            for y in &row_y {
                let plate = Rect::new(x, *y, x + s, *y + s);
                cell.add(CAPM, plate);
                let centre = plate.centre();
                let via_area = Rect::centred(centre.x, centre.y, self.strap - MET4_ENCLOSE_VIA3.times(2), self.strap - MET4_ENCLOSE_VIA3.times(2));
                cut_array(cell, VIA3_CUT, via_area, 2);
            }
            let group = Self::group_of(c);
            let below = Rect::new(x, bottom_dummy.0, x + s, bottom_dummy.1);
            let above = Rect::new(x, top_dummy.0, x + s, top_dummy.1);
            dummies.push((group, below, Rect::new(x, row_y[0], x + s, row_y[0] + s)));
            dummies.push((group, above, Rect::new(x, row_y[self.rows - 1], x + s, top_row_end)));
        };
        for c in 0..self.columns {
            units_of(&mut cell, c);
        }
        // Ring columns at both sides, with their corners; both sides sit on group A's plate.
        for (x0, x1, neighbour_x0, neighbour_x1) in [(left_x.0, left_x.1, xs[0], xs[0] + s), (right_x.0, right_x.1, xs[last], xs[last] + s)] {
            for y in &row_y {
                dummies.push((Group::A, Rect::new(x0, *y, x1, *y + s), Rect::new(neighbour_x0, *y, neighbour_x1, *y + s)));
            }
            for (y0, y1) in [bottom_dummy, top_dummy] {
                dummies.push((Group::A, Rect::new(x0, y0, x1, y1), Rect::new(neighbour_x0, y0, neighbour_x1, y1)));
            }
        }

        // Bottom plates: one finger for each run of columns of one group
        let e = MET3_ENCLOSE_CAPM;
        let spine_a = (top_dummy.1 + SPINE_GAP, top_dummy.1 + SPINE_GAP + self.spine);
        let spine_b = (bottom_dummy.0 - SPINE_GAP - self.spine, bottom_dummy.0 - SPINE_GAP);
        let mut fingers: Vec<(Group, Nm, Nm)> = Vec::new();
        let mut c = 0;
        while c < self.columns {
            let group = Self::group_of(c);
            let mut end = c;
            while end + 1 < self.columns && Self::group_of(end + 1) == group {
                end += 1;
            }
            let mut x0 = xs[c] - e;
            let mut x1 = xs[end] + s + e;
            if c == 0 {
                x0 = left_x.0 - e;
            }
            if end == last {
                x1 = right_x.1 + e;
            }
            fingers.push((group, x0, x1));
            c = end + 1;
        }
        let (array_x0, array_x1) = (left_x.0 - e, right_x.1 + e);
        let middle = (row_y[0] + top_row_end).half_on_grid();
        for (group, x0, x1) in &fingers {
            let (y0, y1) = match group {
                Group::A => (bottom_dummy.0 - e, spine_a.1),
                Group::B => (spine_b.0, top_dummy.1 + e),
            };
            cell.add(MET3, Rect::new(*x0, y0, *x1, y1));
            let (step_y0, step_y1) = match group {
                Group::A => (middle, top_dummy.1 + e),
                Group::B => (bottom_dummy.0 - e, middle),
            };
            let step_x0 = if *x0 == array_x0 { *x0 } else { *x0 - EDGE_STEP };
            let step_x1 = if *x1 == array_x1 { *x1 } else { *x1 + EDGE_STEP };
            cell.add(MET3, Rect::new(step_x0, step_y0, step_x1, step_y1));
        }
        let (a0, a1) = group_span(&fingers, Group::A);
        let (b0, b1) = group_span(&fingers, Group::B);
        let met3_spine_a = Rect::new(a0, spine_a.0, a1, spine_a.1);
        let met3_spine_b = Rect::new(b0, spine_b.0, b1, spine_b.1);
        cell.add(MET3, met3_spine_a);
        cell.add(MET3, met3_spine_b);

        // Top plates: a met4 strap over each column to its group's met4 spine
        let half = self.strap.half_on_grid();
        let mut strap_x: Vec<(Group, Nm, Nm)> = Vec::new();
        for (c, x) in xs.iter().enumerate() {
            let cx = *x + s.half_on_grid();
            let group = Self::group_of(c);
            let (y0, y1) = match group {
                Group::A => (row_y[0] + s.half_on_grid() - half, spine_a.1),
                Group::B => (spine_b.0, top_row_end - s.half_on_grid() + half),
            };
            cell.add(MET4, Rect::new(cx - half, y0, cx - half + self.strap, y1));
            strap_x.push((group, cx - half, cx - half + self.strap));
        }
        let (sa0, sa1) = group_span(&strap_x, Group::A);
        let (sb0, sb1) = group_span(&strap_x, Group::B);
        let met4_spine_a = Rect::new(sa0, spine_a.0, sa1, spine_a.1);
        let met4_spine_b = Rect::new(sb0, spine_b.0, sb1, spine_b.1);
        cell.add(MET4, met4_spine_a);
        cell.add(MET4, met4_spine_b);

        // Dummy plates, each tied to its bottom plate through a via3 in the gap beside it
        let mut dummy_devices: Vec<(Group, Mim)> = Vec::new();
        for (group, plate, neighbour) in &dummies {
            cell.add(CAPM, *plate);
            let tie = self.dummy_tie(plate, neighbour);
            for r in tie {
                cell.add(r.0, r.1);
            }
            let (w, l) = (plate.width().max(plate.height()), plate.width().min(plate.height()));
            dummy_devices.push((*group, Mim::new(Width::from_nm(w.0)?, Length::from_nm(l.0)?, Multiplier::new(1)?)?));
        }

        cell.add_pin(&top_a, MET4_METAL, met4_spine_a);
        cell.add_pin(&bot_a, MET3_METAL, met3_spine_a);
        cell.add_pin(&top_b, MET4_METAL, met4_spine_b);
        cell.add_pin(&bot_b, MET3_METAL, met3_spine_b);
        cell.normalise();

        // Schematic: the same units and dummies
        let per_group = (self.rows * self.columns / 2) as i64;
        let mut sch = Subckt::new(&self.name, vec![top_a.clone(), bot_a.clone(), top_b.clone(), bot_b.clone()]);
        let group_device = Mim { m: Multiplier::new(per_group)?, ..unit };
        sch.add("CA", Device::Mim(group_device), &[&top_a, &bot_a]);
        sch.add("CB", Device::Mim(group_device), &[&top_b, &bot_b]);
        let mut kinds: Vec<(Group, Mim, i64)> = Vec::new();
        for (group, dev) in dummy_devices {
            match kinds.iter_mut().find(|k| k.0 == group && k.1 == dev) {
                Some(k) => k.2 += 1,
                None => kinds.push((group, dev, 1)),
            }
        }
        for (i, (group, dev, count)) in kinds.iter().enumerate() {
            let bottom = if *group == Group::A { &bot_a } else { &bot_b };
            let device = Mim { m: Multiplier::new(*count)?, ..*dev };
            sch.add(&format!("DUMMY{i}"), Device::Mim(device), &[bottom, bottom]);
        }
        Ok(CellView {
            layout: cell,
            schematic: sch,
            uses: vec![
                ("TOPA".into(), PortUse::Signal),
                ("BOTA".into(), PortUse::Signal),
                ("TOPB".into(), PortUse::Signal),
                ("BOTB".into(), PortUse::Signal),
            ],
        })
    }

    /// A via3 on the dummy plate near the end it shares with its neighbour's gap, a via3 on the
    /// bottom plate in that gap, and a met4 patch over both.
    fn dummy_tie(&self, plate: &Rect, neighbour: &Rect) -> Vec<(sky130::Layer, Rect)> {
        let v = VIA3_SIZE;
        let inset = CAPM_ENCLOSE_VIA3 + Nm(60);
        let (on_plate, in_gap) = if neighbour.y0 >= plate.y1 || neighbour.y1 <= plate.y0 {
            // neighbour above or below: tie near the left end of the plate
            let x = plate.x0 + inset;
            let (py, gy) = tie_across((plate.y0, plate.y1), (neighbour.y0, neighbour.y1), inset);
            (Rect::new(x, py, x + v, py + v), Rect::new(x, gy, x + v, gy + v))
        } else {
            // neighbour to the side: tie near the bottom end of the plate
            let y = plate.y0 + inset;
            let (px, gx) = tie_across((plate.x0, plate.x1), (neighbour.x0, neighbour.x1), inset);
            (Rect::new(px, y, px + v, y + v), Rect::new(gx, y, gx + v, y + v))
        };
        let patch = on_plate.union(&in_gap).grow(MET4_ENCLOSE_VIA3);
        vec![(VIA3, on_plate), (VIA3, in_gap), (MET4, patch)]
    }
}

/// Along the axis from a plate to its neighbour: where the via3 on the plate starts, `inset`
/// inside the edge that faces the neighbour, and where the via3 centred in the gap starts.
fn tie_across(plate: (Nm, Nm), neighbour: (Nm, Nm), inset: Nm) -> (Nm, Nm) {
    let v = VIA3_SIZE;
    if neighbour.0 >= plate.1 {
        (plate.1 - inset - v, plate.1 + (neighbour.0 - plate.1 - v).half_on_grid())
    } else {
        (plate.0 + inset, neighbour.1 + (plate.0 - neighbour.1 - v).half_on_grid())
    }
}

/// From the left edge of a group's first piece to the right edge of its last.
fn group_span(pieces: &[(Group, Nm, Nm)], group: Group) -> (Nm, Nm) {
    let mut mine = pieces.iter().filter(|p| p.0 == group);
    let first = mine.next().expect("every group has a piece");
    let last = mine.last().unwrap_or(first);
    (first.1, last.2)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn groups_alternate_abba() {
        let g: Vec<_> = (0..8).map(MimArray::group_of).collect();
        assert_eq!(g, [Group::A, Group::B, Group::B, Group::A, Group::A, Group::B, Group::B, Group::A]);
    }

    #[test]
    fn groups_share_a_centroid() {
        let a = timing_capacitor().unwrap();
        let xs = a.column_x();
        let centroid = |group| {
            let v: Vec<i64> = (0..a.columns).filter(|c| MimArray::group_of(*c) == group).map(|c| xs[c].0).collect();
            v.iter().sum::<i64>() as f64 / v.len() as f64
        };
        assert!((centroid(Group::A) - centroid(Group::B)).abs() < 1.0);
    }

    #[test]
    fn bad_parameters_fail_clearly() {
        let mut a = timing_capacitor().unwrap();
        a.columns = 6;
        assert_eq!(a.build().unwrap_err().to_string(), "timing_capacitor: columns must be a positive multiple of 4 for A B B A, got 6");
        let mut a = timing_capacitor().unwrap();
        a.rows = 0;
        assert!(a.build().is_err());
        let mut a = timing_capacitor().unwrap();
        a.unit = Nm(1500);
        assert!(matches!(a.build(), Err(PrimError::Device(_))));
    }

    #[test]
    fn no_straight_met3_edge_facing_the_other_group_passes_more_than_four_rows() {
        let a = timing_capacitor().unwrap();
        let v = a.build().unwrap();
        let bb = v.layout.bounding_box().unwrap();
        let plates: Vec<Rect> = v.layout.shapes_on(CAPM).copied().filter(|r| r.width() == a.unit).collect();
        let met3: Vec<Rect> = v.layout.shapes_on(MET3).copied().collect();
        let mut facing = 0;
        for (x, side) in met3.iter().flat_map(|r| [(r.x0, -1), (r.x1, 1)]) {
            if x == bb.x0 || x == bb.x1 {
                continue;
            }
            // the stretches of this x where met3 lies on one side and not the other
            let inside = |y: Nm| met3.iter().any(|m| m.y0 <= y && y < m.y1 && if side < 0 { m.x0 <= x && x < m.x1 } else { m.x0 < x && x <= m.x1 });
            let outside = |y: Nm| met3.iter().any(|m| m.y0 <= y && y < m.y1 && if side < 0 { m.x0 < x && x <= m.x1 } else { m.x0 <= x && x < m.x1 });
            let mut ys: Vec<Nm> = met3.iter().flat_map(|m| [m.y0, m.y1]).collect();
            ys.sort();
            ys.dedup();
            let mut run: Option<Nm> = None;
            for pair in ys.windows(2) {
                let edge = inside(pair[0]) && !outside(pair[0]);
                match (edge, run) {
                    (true, None) => run = Some(pair[0]),
                    (false, Some(start)) => {
                        let mut bands: Vec<Nm> = plates
                            .iter()
                            .filter(|p| p.y0 < pair[0] && start < p.y1 && ((p.x0 - x).0.abs() < 2000 || (x - p.x1).0.abs() < 2000))
                            .map(|p| p.y0)
                            .collect();
                        bands.sort();
                        bands.dedup();
                        let rows = bands.len();
                        assert!(rows <= 4, "a met3 edge at x {x} from y {start} to {} passes {rows} rows", pair[0]);
                        facing += 1;
                        run = None;
                    }
                    _ => {}
                }
            }
            assert!(run.is_none(), "a met3 edge at x {x} runs to the top of the array");
        }
        assert!(facing > 0, "no met3 edge was found beside a plate");
    }

    #[test]
    fn units_and_dummies_are_counted_in_the_schematic() {
        let v = timing_capacitor().unwrap().build().unwrap();
        let plates = v.layout.shapes_on(CAPM).count();
        let ring = 2 * 12 + 2 * 5 + 4;
        assert_eq!(plates, 60 + ring);
        assert_eq!(v.schematic.device_count(sky130::DeviceKind::CapMimM3_1) as usize, plates);
    }
}
