//! 1:N array of sky130_fd_pr__pnp_05v5_W3p40L3p40 for a PTAT core.
//!
//! The devices stand in a square grid of odd side, the single device in the centre and the N
//! others around it, so both groups share one centroid. Each device is the kit's vertical PNP
//! as its model knows it: a p+ emitter of 3.40 um square, an n-tap base ring at the kit's
//! distance from it, and a 5.17 um square n-well, the base, under the PNPID marker. Neighbours
//! share the p-tap strips between their wells, which form the collector (the substrate tie) as
//! one grid inside an outer p-tap ring.
//!
//! The bases are joined on met1, over each base ring and across the strips between them. The
//! emitters of the N devices are joined by a met2 line over each column down to a bus over the
//! bottom of the ring; the centre emitter leaves upwards on its own met2 line beside the one
//! of its column.

use crate::draw::{cut_array, LICON_CUT, MCON_CUT, VIA1_CUT};
use crate::{net, parameter_error, CellView, PrimError};
use layout::lef::PortUse;
use layout::{Cell, Rect};
use netlist::Subckt;
use sky130::layers::*;
use sky130::rules::*;
use sky130::{Device, DeviceKind, Pnp};
use units::{Multiplier, Net, Nm};

/// The kit device's base ring: its inner edge stands this far from the emitter, and it is this
/// wide. The n-well encloses it by the n-tap rule, which makes the model's 5.17 um well.
const BASE_GAP: Nm = Nm(345);
const BASE_RING: Nm = Nm(360);
/// Width of the met2 emitter lines and of the bus that joins them.
const EMITTER_LINE: Nm = Nm(800);
/// Width of the met1 bridges between base rings.
const BASE_BRIDGE: Nm = Nm(600);
/// The met1 emitter pad stands this far inside the emitter, so it clears the base ring's met1.
const PAD_INSET: Nm = Nm(100);
/// Each emitter line stands this far to one side of its column's centre.
const LINE_OFFSET: Nm = Nm(500);
/// Base contacts on the ring's left and right sides keep this far from its corners.
const CORNER_CLEAR: Nm = Nm(300);

/// Every parameter must be given; a description that leaves one out does not compile.
///
/// ```
/// use prims::pnp::PnpArray;
/// use units::Nm;
/// let array = PnpArray {
///     name: "array".into(),
///     grid: 3,
///     dummy_ring: false,
///     collector_width: Nm::from_um(1.27).unwrap(),
///     outer_width: Nm::from_um(1.27).unwrap(),
/// };
/// assert!(array.build().is_ok());
/// ```
///
/// ```compile_fail
/// use prims::pnp::PnpArray;
/// use units::Nm;
/// let array = PnpArray {
///     name: "array".into(),
///     grid: 3,
///     collector_width: Nm::from_um(1.27).unwrap(),
///     outer_width: Nm::from_um(1.27).unwrap(),
/// };
/// ```
#[derive(Clone, Debug)]
pub struct PnpArray {
    pub name: String,
    /// Devices along each side, odd: the centre one is the single device, the others the group.
    pub grid: usize,
    /// A ring of dummy devices, emitter and base tied to the collector, around the grid.
    pub dummy_ring: bool,
    /// Width of the p-tap strips between neighbouring wells.
    pub collector_width: Nm,
    /// Width of the outer p-tap ring.
    pub outer_width: Nm,
}

/// The PTAT core's 1:8 array of the plan: a 3 x 3 grid with strips that space the devices at
/// the kit device's own pitch of 6.70 um. It has no dummy ring: every emitter has the same base
/// ring, well and 1.27 um of p-tap on all four sides, the outer ring being as wide as the inner
/// strips, so the outer devices differ from the centre one only beyond their collector.
pub fn pnp_array() -> Result<PnpArray, PrimError> {
    Ok(PnpArray {
        name: "pnp_array".into(),
        grid: 3,
        dummy_ring: false,
        collector_width: Nm::from_um(1.27)?,
        outer_width: Nm::from_um(1.27)?,
    })
}

/// Half the side of the emitter, of the base ring's inner and outer edges and of the n-well.
fn emitter_half() -> Nm {
    DeviceKind::PnpW3p40L3p40.legal_sizes().w_min.half_on_grid()
}

fn ring_inner_half() -> Nm {
    emitter_half() + BASE_GAP
}

fn ring_outer_half() -> Nm {
    ring_inner_half() + BASE_RING
}

pub fn well_half() -> Nm {
    ring_outer_half() + NWELL_ENCLOSE_NTAP
}

/// The four sides of a square ring between two squares about one centre.
fn ring_sides(cx: Nm, cy: Nm, inner_half: Nm, outer_half: Nm) -> [Rect; 4] {
    let (i, o) = (inner_half, outer_half);
    [
        Rect::new(cx - o, cy - o, cx + o, cy - i),
        Rect::new(cx - o, cy + i, cx + o, cy + o),
        Rect::new(cx - o, cy - i, cx - i, cy + i),
        Rect::new(cx + i, cy - i, cx + o, cy + i),
    ]
}

impl PnpArray {
    /// Devices of the group around the centre.
    pub fn ratio(&self) -> usize {
        self.grid * self.grid - 1
    }

    fn group_net(&self) -> Net {
        net(&format!("E{}", self.ratio()))
    }

    pub fn ports(&self) -> Vec<Net> {
        vec![net("E1"), self.group_net(), net("B"), net("C")]
    }

    /// Devices along each side as drawn, dummies included.
    fn side(&self) -> usize {
        self.grid + if self.dummy_ring { 2 } else { 0 }
    }

    pub fn pitch(&self) -> Nm {
        (well_half() + NWELL_SPACE_PTAP).times(2) + self.collector_width
    }

    fn validate(&self) -> Result<(), PrimError> {
        let name = &self.name;
        if name.is_empty() {
            return Err(parameter_error("pnp array", "the cell needs a name"));
        }
        if self.grid == 0 {
            return Err(parameter_error(name, "grid is zero; it needs at least 3 devices a side"));
        }
        if self.grid % 2 == 0 || self.grid < 3 {
            return Err(parameter_error(name, format!("grid must be odd and at least 3, so that one device sits in the centre, got {}", self.grid)));
        }
        let ring_min = NWELL_SPACE - NWELL_SPACE_PTAP.times(2);
        let tap_min = LICON_SIZE + TAP_ENCLOSE_LICON.times(2);
        for (what, w) in [("collector_width", self.collector_width), ("outer_width", self.outer_width)] {
            if !w.is_on_grid() || w.0 <= 0 {
                return Err(parameter_error(name, format!("{what} {w} um must be positive and on the 5 nm grid")));
            }
            if w < tap_min {
                return Err(parameter_error(name, format!("{what} {w} um is under the {tap_min} um a contacted tap needs")));
            }
        }
        if self.collector_width < ring_min {
            return Err(parameter_error(
                name,
                format!("collector_width {} um leaves the wells closer than the n-well spacing {} um; it needs {} um", self.collector_width, NWELL_SPACE, ring_min),
            ));
        }
        Ok(())
    }

    /// Device centres by column and row, dummies included.
    fn centre(&self, column: usize, row: usize) -> (Nm, Nm) {
        let p = self.pitch();
        (p.times(column as i64), p.times(row as i64))
    }

    fn is_active(&self, column: usize, row: usize) -> bool {
        let d = usize::from(self.dummy_ring);
        (d..d + self.grid).contains(&column) && (d..d + self.grid).contains(&row)
    }

    /// Column and row of the single device.
    fn middle(&self) -> usize {
        usize::from(self.dummy_ring) + self.grid / 2
    }

    pub fn build(&self) -> Result<CellView, PrimError> {
        self.validate()?;
        let n = self.side();
        let (e1, group, b, c) = (net("E1"), self.group_net(), net("B"), net("C"));
        let mut cell = Cell::new(&self.name);

        let eh = emitter_half();
        let (ri, ro, wh) = (ring_inner_half(), ring_outer_half(), well_half());
        let side = eh.times(2);
        for column in 0..n {
            for row in 0..n {
                let (cx, cy) = self.centre(column, row);
                // Emitter, its implant, contacts and li1
                let emitter = Rect::centred(cx, cy, side, side);
                cell.add(DIFF, emitter);
                cell.add(PSDM, emitter.grow(IMPLANT_ENCLOSE_DIFF));
                cut_array(&mut cell, LICON_CUT, emitter.grow(-LI_ENCLOSE_LICON_END), 1000);
                cell.add(LI, emitter);
                // Base ring and well
                let sides = ring_sides(cx, cy, ri, ro);
                for (k, s) in sides.iter().enumerate() {
                    cell.add(TAP, *s);
                    cell.add(LI, *s);
                    cell.add(NSDM, s.grow(IMPLANT_ENCLOSE_DIFF));
                    // contacts along each side, clear of the corners
                    let area = if k < 2 { s.grow_xy(-TAP_ENCLOSE_LICON, Nm::ZERO) } else { s.grow_xy(Nm::ZERO, -TAP_ENCLOSE_LICON) };
                    cut_array(&mut cell, LICON_CUT, area, 1000);
                }
                cell.add(NWELL, Rect::centred(cx, cy, wh.times(2), wh.times(2)));

                if self.is_active(column, row) {
                    // Emitter pad on met1, base ring on met1
                    let pad = emitter.grow(-PAD_INSET);
                    cell.add(MET1, pad);
                    cut_array(&mut cell, MCON_CUT, pad.grow(-MET1_ENCLOSE_MCON_END), 1000);
                    for (k, s) in sides.iter().enumerate() {
                        cell.add(MET1, *s);
                        let area = if k < 2 { Rect::new(cx - ri, s.y0, cx + ri, s.y1) } else { s.grow_xy(Nm::ZERO, -CORNER_CLEAR) };
                        cut_array(&mut cell, MCON_CUT, area, 1000);
                    }
                } else {
                    // A dummy: emitter, base and the strip below it joined on li1
                    let h = BASE_BRIDGE.half_on_grid();
                    cell.add(LI, Rect::new(cx - h, cy - wh - NWELL_SPACE_PTAP - TAP_ENCLOSE_LICON, cx + h, cy));
                }
            }
        }

        // Collector: p-tap strips between and around the wells, rows whole, columns in pieces
        let first = self.centre(0, 0).0;
        let last = self.centre(n - 1, 0).0;
        let edge = wh + NWELL_SPACE_PTAP;
        let mut bands: Vec<(Nm, Nm)> = vec![(first - edge - self.outer_width, first - edge)];
        for k in 0..n - 1 {
            let at = self.centre(k, 0).0;
            bands.push((at + edge, at + edge + self.collector_width));
        }
        bands.push((last + edge, last + edge + self.outer_width));
        let (lo, hi) = (bands[0].0, bands[n].1);
        let mut strips: Vec<Rect> = bands.iter().map(|(y0, y1)| Rect::new(lo, *y0, hi, *y1)).collect();
        for (x0, x1) in &bands {
            for row in 0..n {
                let cy = self.centre(0, row).1;
                strips.push(Rect::new(*x0, cy - edge, *x1, cy + edge));
            }
        }
        for s in &strips {
            cell.add(TAP, *s);
            cell.add(LI, *s);
            cell.add(PSDM, s.grow(IMPLANT_ENCLOSE_DIFF));
            cut_array(&mut cell, LICON_CUT, s.grow(-TAP_ENCLOSE_LICON), 1000);
        }
        let outline = Rect::new(lo, lo, hi, hi);
        cell.add(PNPID, outline);

        // Collector port: met1 over the right side of the outer ring
        let right = Rect::new(bands[n].0, lo, bands[n].1, hi);
        cut_array(&mut cell, MCON_CUT, right.grow(-MET1_ENCLOSE_MCON_END), 1000);
        cell.add_pin(&c, MET1_METAL, right);

        // Bases: met1 bridges between the rings of neighbours, and out to the left edge
        let h = BASE_BRIDGE.half_on_grid();
        for column in 0..n {
            for row in 0..n {
                if !self.is_active(column, row) {
                    continue;
                }
                let (cx, cy) = self.centre(column, row);
                if self.is_active(column + 1, row) {
                    let nx = self.centre(column + 1, row).0;
                    cell.add(MET1, Rect::new(cx + ri, cy - h, nx - ri, cy - h + BASE_BRIDGE));
                }
                if self.is_active(column, row + 1) {
                    let ny = self.centre(column, row + 1).1;
                    cell.add(MET1, Rect::new(cx - h, cy + ri, cx - h + BASE_BRIDGE, ny - ri));
                }
            }
        }
        let d = usize::from(self.dummy_ring);
        let (left_x, mid_y) = (self.centre(d, 0).0, self.centre(0, self.middle()).1);
        cell.add(MET1, Rect::new(bands[0].1, mid_y - h, left_x - ri, mid_y - h + BASE_BRIDGE));
        cell.add_pin(&b, MET1_METAL, Rect::new(lo, mid_y - h, bands[0].1, mid_y - h + BASE_BRIDGE));

        // Emitters: a group line over each column down to the bus, the centre line up
        let pad_half = eh - PAD_INSET;
        let bus = {
            let (y0, y1) = bands[0];
            let mid = y0 + (y1 - y0).half_on_grid();
            (mid - EMITTER_LINE.half_on_grid(), mid - EMITTER_LINE.half_on_grid() + EMITTER_LINE)
        };
        let line_x = |cx: Nm, right: bool| {
            let x0 = if right { cx + LINE_OFFSET } else { cx - LINE_OFFSET - EMITTER_LINE };
            (x0, x0 + EMITTER_LINE)
        };
        let mut bus_x: Option<(Nm, Nm)> = None;
        for column in d..d + self.grid {
            let (x0, x1) = line_x(self.centre(column, 0).0, false);
            let top_row = d + self.grid - 1;
            let top = self.centre(column, top_row).1 + pad_half;
            cell.add(MET2, Rect::new(x0, bus.0, x1, top));
            for row in d..d + self.grid {
                if column == self.middle() && row == self.middle() {
                    continue;
                }
                let cy = self.centre(column, row).1;
                let over = Rect::new(x0, cy - pad_half, x1, cy + pad_half);
                cut_array(&mut cell, VIA1_CUT, over.grow(-MET1_ENCLOSE_VIA1_END), 1000);
            }
            bus_x = Some(match bus_x {
                None => (x0, x1),
                Some((a, _)) => (a, x1),
            });
        }
        let (bx0, bx1) = bus_x.expect("the grid has a column");
        cell.add_pin(&group, MET2_METAL, Rect::new(bx0, bus.0, bx1, bus.1));
        let (mx, my) = self.centre(self.middle(), self.middle());
        let (x0, x1) = line_x(mx, true);
        let (top0, top1) = bands[n];
        cell.add(MET2, Rect::new(x0, my - pad_half, x1, top0));
        cut_array(&mut cell, VIA1_CUT, Rect::new(x0, my - pad_half, x1, my + pad_half).grow(-MET1_ENCLOSE_VIA1_END), 1000);
        cell.add_pin(&e1, MET2_METAL, Rect::new(x0, top0, x1, top1));
        cell.normalise();

        let schematic = self.schematic()?;
        let uses = vec![
            ("E1".to_string(), PortUse::Signal),
            (group.to_string(), PortUse::Signal),
            ("B".to_string(), PortUse::Signal),
            ("C".to_string(), PortUse::Ground),
        ];
        Ok(CellView { layout: cell, schematic, uses })
    }

    fn schematic(&self) -> Result<Subckt, PrimError> {
        let (e1, group, b, c) = (net("E1"), self.group_net(), net("B"), net("C"));
        let pnp = |m: usize| -> Result<Device, PrimError> { Ok(Device::Pnp(Pnp { m: Multiplier::new(m as i64)? })) };
        let mut sch = Subckt::new(&self.name, self.ports());
        sch.add("Q1", pnp(1)?, &[&c, &b, &e1]);
        sch.add(&format!("Q{}", self.ratio()), pnp(self.ratio())?, &[&c, &b, &group]);
        if self.dummy_ring {
            let side = self.side();
            sch.add("DUMMY", pnp(side * side - self.grid * self.grid)?, &[&c, &c, &c]);
        }
        Ok(sch)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_device_has_the_kit_geometry() {
        assert_eq!(emitter_half(), Nm(1700));
        assert_eq!(well_half().times(2), Nm(5170));
        assert_eq!(pnp_array().unwrap().pitch(), Nm(6700));
        assert!(ring_inner_half() - (emitter_half() - PAD_INSET) >= MET1_HUGE_SPACE);
    }

    #[test]
    fn the_schematic_holds_one_and_eight() {
        let v = pnp_array().unwrap().build().unwrap();
        assert_eq!(v.schematic.device_count(DeviceKind::PnpW3p40L3p40), 9);
        let spice = v.schematic.to_spice().unwrap();
        assert!(spice.contains(".subckt pnp_array E1 E8 B C\n"), "{spice}");
        assert!(spice.contains("XQ1 C B E1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1\n"), "{spice}");
        assert!(spice.contains("XQ8 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8 mult=8\n"), "{spice}");
    }

    #[test]
    fn a_dummy_ring_adds_sixteen_tied_devices() {
        let mut a = pnp_array().unwrap();
        a.dummy_ring = true;
        let v = a.build().unwrap();
        assert_eq!(v.schematic.device_count(DeviceKind::PnpW3p40L3p40), 25);
        assert_eq!(v.layout.shapes_on(DIFF).count(), 25);
        assert!(v.schematic.to_spice().unwrap().contains("XDUMMY C C C sky130_fd_pr__pnp_05v5_W3p40L3p40 m=16 mult=16\n"));
    }

    #[test]
    fn a_larger_grid_names_its_group() {
        let mut a = pnp_array().unwrap();
        a.grid = 5;
        let v = a.build().unwrap();
        assert_eq!(v.schematic.ports.iter().map(|p| p.to_string()).collect::<Vec<_>>(), ["E1", "E24", "B", "C"]);
        assert_eq!(v.layout.port_names(), ["C", "B", "E24", "E1"]);
    }

    #[test]
    fn bad_parameters_fail_clearly() {
        let mut a = pnp_array().unwrap();
        a.grid = 0;
        assert_eq!(a.build().unwrap_err().to_string(), "pnp_array: grid is zero; it needs at least 3 devices a side");
        a.grid = 4;
        assert_eq!(a.build().unwrap_err().to_string(), "pnp_array: grid must be odd and at least 3, so that one device sits in the centre, got 4");
        a.grid = 1;
        assert!(a.build().is_err());
        let mut a = pnp_array().unwrap();
        a.name = String::new();
        assert_eq!(a.build().unwrap_err().to_string(), "pnp array: the cell needs a name");
        let mut a = pnp_array().unwrap();
        a.collector_width = Nm(1005);
        assert_eq!(
            a.build().unwrap_err().to_string(),
            "pnp_array: collector_width 1.005 um leaves the wells closer than the n-well spacing 1.27 um; it needs 1.01 um"
        );
        a.collector_width = Nm(1010);
        assert!(a.build().is_ok());
        a.outer_width = Nm(405);
        assert!(a.build().unwrap_err().to_string().contains("outer_width 0.405 um is under the 0.41 um"));
        a.outer_width = Nm(0);
        assert!(a.build().unwrap_err().to_string().contains("must be positive"));
        a.outer_width = Nm(1272);
        assert!(a.build().unwrap_err().to_string().contains("on the 5 nm grid"));
    }
}
