//! Array of res_xhigh_po_0p35 segments with end dummies.
//!
//! Segments of one length stand side by side as vertical poly bodies in one row, with as many
//! dummy segments at each end of the row, so every active segment has the same neighbours. A
//! segment is a poly strip 0.35 um wide: a contact head at each end holds a licon slot of
//! 0.19 by 2 um under li1, and a column of mcons to a met1 pad. The body marker (poly_rs) runs
//! from slot to slot, and that length is the l of the schematic, as Magic extracts it. In
//! series the heads are joined on met1 alternately at the top and the bottom; in parallel all
//! top heads are joined, and all bottom heads. The dummies' heads are tied to a closed p-tap
//! ring around the row, which holds the substrate, the body of every segment, at VSS.

use crate::draw::{around, cut_array, tap_ring, MCON_CUT, TAP_RING_WIDTH};
use crate::{net, parameter_error, CellView, PrimError};
use layout::lef::PortUse;
use layout::{Cell, Rect};
use netlist::Subckt;
use sky130::layers::*;
use sky130::rules::*;
use sky130::{Device, Res};
use units::{Length, Multiplier, Net, Nm};

/// The model's fixed width.
const BODY_WIDTH: Nm = Nm(350);
/// Poly beyond the body at each end: the slot and licon.8a's 0.08 um past it.
const HEAD: Nm = Nm(RES_LICON_LENGTH.0 + POLY_ENCLOSE_LICON_END.0);
const PITCH: Nm = Nm(BODY_WIDTH.0 + RES_SPACE.0);
const PAD_WIDTH: Nm = Nm(MCON_SIZE.0 + 2 * MET1_ENCLOSE_MCON.0);
/// Past this, further dummies leave the active segments' surroundings as they are.
pub const MAX_DUMMIES_PER_END: u32 = 4;

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum Connection {
    /// Segments in a chain, every junction a port: T0 to TN.
    Series,
    /// Segments side by side between ports A and B.
    Parallel,
}

/// Every parameter must be given; a description that leaves one out does not compile.
///
/// ```
/// use prims::resistor::{Connection, ResistorArray};
/// use units::Length;
/// let array = ResistorArray {
///     name: "array".into(),
///     segment_length: Length::from_um(20.0).unwrap(),
///     segments: 4,
///     dummies_per_end: 1,
///     connection: Connection::Parallel,
/// };
/// assert!(array.build().is_ok());
/// ```
///
/// ```compile_fail
/// use prims::resistor::{Connection, ResistorArray};
/// use units::Length;
/// let array = ResistorArray {
///     name: "array".into(),
///     segment_length: Length::from_um(20.0).unwrap(),
///     segments: 4,
///     connection: Connection::Parallel,
/// };
/// ```
#[derive(Clone, Debug)]
pub struct ResistorArray {
    pub name: String,
    /// The body of each segment between its contact slots: the model's l.
    pub segment_length: Length,
    /// Active segments.
    pub segments: u32,
    pub dummies_per_end: u32,
    pub connection: Connection,
}

/// R_th of the plan: 10 MOhm at tt and 27 C, as 10 series segments of 1 MOhm.
///
/// The kit's model (continuous/models_resistors.spice, parameters_res_nom.spice) at W 0.35 um:
/// weff = 0.35 - 0.056 = 0.294 um, less 0.0672 x (0.69 - 0.35) for current crowding, leaves
/// 0.27115 um. The body is rsh 2000 ohm/sq over leff = l - 0.0592 um, 7375.94 ohm per um, and
/// each head 188.2 / (0.27115 + 1.41) = 111.95 ohm. For 1 MOhm a segment,
/// leff = (1e6 - 223.89) / 7375.94 = 135.547 um and l = 135.606 um, on the grid 135.605 um:
/// 223.89 + 7375.94 x 135.5458 = 1,000,001 ohm, 10.00001 MOhm for the string.
///
/// The model gives the body tc1 = -2.47e-3/K about 25 C, which would take 0.49% off at 27 C,
/// but ngspice applies no temperature coefficient to a resistor whose value is an expression of
/// node voltages, as the body's is: the simulated string reads the same at every temperature.
pub fn threshold_resistor() -> Result<ResistorArray, PrimError> {
    Ok(ResistorArray {
        name: "threshold_resistor".into(),
        segment_length: Length::from_um(135.605)?,
        segments: 10,
        dummies_per_end: 2,
        connection: Connection::Series,
    })
}

/// One drawn segment: its poly, and the met1 pads of its bottom and top heads.
struct Segment {
    poly: Rect,
    bottom: Rect,
    top: Rect,
}

impl ResistorArray {
    fn validate(&self) -> Result<Res, PrimError> {
        if self.segments == 0 {
            return Err(parameter_error(&self.name, "segments must be at least 1, got 0"));
        }
        if self.dummies_per_end == 0 || self.dummies_per_end > MAX_DUMMIES_PER_END {
            return Err(parameter_error(
                &self.name,
                format!("dummies_per_end must be 1 to {MAX_DUMMIES_PER_END}, got {}", self.dummies_per_end),
            ));
        }
        Ok(Res::new(self.segment_length, Multiplier::new(1)?)?)
    }

    /// The port of junction `j` of a series string, T0 at the free bottom end of the first
    /// segment.
    fn tap(j: u32) -> Net {
        net(&format!("T{j}"))
    }

    /// Series taps at odd junctions join the tops of their two segments, even ones the bottoms.
    pub fn tap_is_at_top(j: u32) -> bool {
        j % 2 == 1
    }

    pub fn ports(&self) -> Vec<Net> {
        let mut p: Vec<Net> = match self.connection {
            Connection::Series => (0..=self.segments).map(Self::tap).collect(),
            Connection::Parallel => vec![net("A"), net("B")],
        };
        p.push(net("VSS"));
        p
    }

    pub fn build(&self) -> Result<CellView, PrimError> {
        let unit = self.validate()?;
        let l = self.segment_length.nm();
        let d = self.dummies_per_end as usize;
        let n = self.segments as usize;
        let total = n + 2 * d;
        let vss = net("VSS");
        let mut cell = Cell::new(&self.name);

        // Segments, from the left, bodies from y 0 to l
        let segments: Vec<Segment> = (0..total).map(|i| draw_segment(&mut cell, PITCH.times(i as i64), l)).collect();
        let row = segments.iter().map(|s| s.poly).reduce(|a, b| a.union(&b)).expect("at least three segments");
        cell.add(NPC, row.grow(NPC_ENCLOSE_RES));
        let mut urpm = row.grow(URPM_ENCLOSE_RES);
        if urpm.width() < URPM_WIDTH {
            let extra = URPM_WIDTH - urpm.width();
            urpm = Rect::new(urpm.x0 - extra.half_on_grid(), urpm.y0, urpm.x1 + (extra - extra.half_on_grid()), urpm.y1);
        }
        cell.add(URPM, urpm);

        // Ring
        let inner = row.grow(RES_SPACE_DIFF);
        let ring = draw_ring(&mut cell, inner);
        let outer = inner.grow(TAP_RING_WIDTH);
        cell.add(PSDM, outer.grow(IMPLANT_ENCLOSE_DIFF));

        // Dummies' heads to the ring's sides
        let left = &segments[..d];
        let right = &segments[n + d..];
        for (group, side) in [(left, ring.left), (right, ring.right)] {
            for pads in [group.iter().map(|s| s.bottom).collect::<Vec<_>>(), group.iter().map(|s| s.top).collect()] {
                let strap = pads.iter().fold(Rect::new(side.x0, pads[0].y0, side.x1, pads[0].y1), |a, r| a.union(r));
                cell.add(MET1, strap);
            }
        }

        // Active heads
        let active = &segments[d..n + d];
        match self.connection {
            Connection::Series => {
                for j in 0..=self.segments {
                    let pads: Vec<Rect> = [j.checked_sub(1), Some(j).filter(|k| *k < self.segments)]
                        .into_iter()
                        .flatten()
                        .map(|k| {
                            let s = &active[k as usize];
                            if Self::tap_is_at_top(j) {
                                s.top
                            } else {
                                s.bottom
                            }
                        })
                        .collect();
                    let strap = pads.iter().skip(1).fold(pads[0], |a, r| a.union(r));
                    cell.add(MET1, strap);
                    cell.add_pin(&Self::tap(j), MET1_METAL, strap);
                }
            }
            Connection::Parallel => {
                let top = active.iter().skip(1).fold(active[0].top, |a, s| a.union(&s.top));
                let bottom = active.iter().skip(1).fold(active[0].bottom, |a, s| a.union(&s.bottom));
                cell.add(MET1, top);
                cell.add(MET1, bottom);
                cell.add_pin(&net("A"), MET1_METAL, top);
                cell.add_pin(&net("B"), MET1_METAL, bottom);
            }
        }
        cell.add_pin(&vss, MET1_METAL, ring.bottom);
        cell.normalise();

        let schematic = self.schematic(unit)?;
        let uses = self
            .ports()
            .iter()
            .map(|p| (p.to_string(), if *p == vss { PortUse::Ground } else { PortUse::Signal }))
            .collect();
        Ok(CellView { layout: cell, schematic, uses })
    }

    fn schematic(&self, unit: Res) -> Result<Subckt, PrimError> {
        let vss = net("VSS");
        let mut sch = Subckt::new(&self.name, self.ports());
        for k in 0..self.segments {
            let (plus, minus) = match self.connection {
                Connection::Series => (Self::tap(k), Self::tap(k + 1)),
                Connection::Parallel => (net("A"), net("B")),
            };
            sch.add(&format!("R{k}"), Device::Res(unit), &[&plus, &minus, &vss]);
        }
        let dummies = Res { m: Multiplier::new(2 * self.dummies_per_end as i64)?, ..unit };
        sch.add("DUMMY", Device::Res(dummies), &[&vss, &vss, &vss]);
        Ok(sch)
    }
}

/// A segment with its left edge at x: poly, body marker, and at each end a licon slot, li1 over
/// the head and 0.08 um into the body, and a column of mcons under a met1 pad.
fn draw_segment(cell: &mut Cell, x: Nm, l: Nm) -> Segment {
    let x1 = x + BODY_WIDTH;
    let poly = Rect::new(x, -HEAD, x1, l + HEAD);
    cell.add(POLY, poly);
    cell.add(POLY_RS, Rect::new(x, Nm::ZERO, x1, l));
    let slot_x = x + (BODY_WIDTH - RES_LICON_WIDTH).half_on_grid();
    let mut head = |y0: Nm, y1: Nm, slot: Rect| {
        cell.add(LICON, slot);
        let li = Rect::new(x, y0, x1, y1);
        cell.add(LI, li);
        let column = Rect::new(x + (BODY_WIDTH - MCON_SIZE).half_on_grid(), li.y0, x + (BODY_WIDTH - MCON_SIZE).half_on_grid() + MCON_SIZE, li.y1)
            .grow_xy(Nm::ZERO, -MET1_ENCLOSE_MCON_END);
        let mcons = cut_array(cell, MCON_CUT, column, 1000);
        let pad = around(&mcons, (PAD_WIDTH - MCON_SIZE).half_on_grid(), MET1_ENCLOSE_MCON_END);
        cell.add(MET1, pad);
        pad
    };
    let bottom = head(-HEAD, LI_ENCLOSE_LICON_END, Rect::new(slot_x, -RES_LICON_LENGTH, slot_x + RES_LICON_WIDTH, Nm::ZERO));
    let top = head(l - LI_ENCLOSE_LICON_END, l + HEAD, Rect::new(slot_x, l, slot_x + RES_LICON_WIDTH, l + RES_LICON_LENGTH));
    Segment { poly, bottom, top }
}

/// The met1 of the ring's four sides.
struct Ring {
    bottom: Rect,
    left: Rect,
    right: Rect,
}

/// A closed p-tap ring just outside `inner`: tap, licons, li1, mcons and met1 on each side. The
/// top and bottom sides run the full width, the left and right sides between them.
fn draw_ring(cell: &mut Cell, inner: Rect) -> Ring {
    let sides = tap_ring(cell, inner);
    for s in &sides {
        cell.add(MET1, *s);
        cut_array(cell, MCON_CUT, s.grow(-TAP_ENCLOSE_LICON), 1000);
    }
    Ring { bottom: sides[0], left: sides[2], right: sides[3] }
}

#[cfg(test)]
mod tests {
    use super::*;
    use sky130::DeviceKind;

    fn names(nets: &[Net]) -> Vec<String> {
        nets.iter().map(|n| n.to_string()).collect()
    }

    #[test]
    fn the_threshold_resistor_is_ten_series_segments_with_taps() {
        let a = threshold_resistor().unwrap();
        let v = a.build().unwrap();
        let expected: Vec<String> = (0..=10).map(|j| format!("T{j}")).chain(["VSS".to_string()]).collect();
        assert_eq!(names(&v.schematic.ports), expected);
        assert_eq!(v.layout.port_names(), expected);
        assert_eq!(v.schematic.device_count(DeviceKind::ResXhighPo0p35), 10 + 4);
        for i in &v.schematic.instances {
            assert_eq!(i.device, Device::Res(Res { l: a.segment_length, m: i.device.multiplier() }));
        }
        // segment k runs from Tk to Tk+1
        let r3 = v.schematic.instances.iter().find(|i| i.name == "R3").unwrap();
        assert_eq!(names(&r3.nets), ["T3", "T4", "VSS"]);
        let dummy = v.schematic.instances.iter().find(|i| i.name == "DUMMY").unwrap();
        assert_eq!(names(&dummy.nets), ["VSS", "VSS", "VSS"]);
        assert_eq!(dummy.device.multiplier().get(), 4);
    }

    #[test]
    fn every_segment_and_dummy_has_one_body_of_the_described_length() {
        let v = threshold_resistor().unwrap().build().unwrap();
        let bodies: Vec<&Rect> = v.layout.shapes_on(POLY_RS).collect();
        assert_eq!(bodies.len(), 14);
        for b in &bodies {
            assert_eq!((b.width(), b.height()), (BODY_WIDTH, Nm(135_605)));
        }
        assert_eq!(v.layout.shapes_on(POLY).count(), 14);
        // one licon slot at each end of each body, touching it
        let slots = v.layout.shapes_on(LICON).filter(|r| r.width() == RES_LICON_WIDTH && r.height() == RES_LICON_LENGTH).count();
        assert_eq!(slots, 28);
    }

    #[test]
    fn parallel_arrays_have_ports_a_and_b() {
        let mut a = threshold_resistor().unwrap();
        a.connection = Connection::Parallel;
        a.segments = 3;
        a.dummies_per_end = 1;
        let v = a.build().unwrap();
        assert_eq!(names(&v.schematic.ports), ["A", "B", "VSS"]);
        assert_eq!(v.layout.port_names(), ["A", "B", "VSS"]);
        assert!(v.schematic.instances.iter().filter(|i| i.name.starts_with('R')).all(|i| names(&i.nets) == ["A", "B", "VSS"]));
        assert_eq!(v.schematic.device_count(DeviceKind::ResXhighPo0p35), 3 + 2);
        assert_eq!(v.layout.shapes_on(POLY_RS).count(), 5);
    }

    #[test]
    fn series_taps_alternate_between_the_ends() {
        let mut a = threshold_resistor().unwrap();
        a.segments = 3;
        let v = a.build().unwrap();
        assert_eq!(v.layout.port_names(), ["T0", "T1", "T2", "T3", "VSS"]);
        let pin = |name: &str| v.layout.pins.iter().find(|p| p.net.as_str() == name).unwrap().rect;
        let middle = v.layout.bounding_box().unwrap().centre().y;
        assert!(pin("T0").y1 < middle && pin("T2").y1 < middle);
        assert!(pin("T1").y0 > middle && pin("T3").y0 > middle);
        // T1 and T2 join two heads, the ends one
        assert!(pin("T1").width() > PITCH && pin("T2").width() > PITCH);
        assert_eq!(pin("T0").width(), PAD_WIDTH);
        assert_eq!(pin("T3").width(), PAD_WIDTH);
    }

    #[test]
    fn one_segment_builds_in_both_connections() {
        for connection in [Connection::Series, Connection::Parallel] {
            let a = ResistorArray { name: "one".into(), segment_length: Length::from_um(10.0).unwrap(), segments: 1, dummies_per_end: 1, connection };
            let v = a.build().unwrap();
            assert_eq!(v.schematic.device_count(DeviceKind::ResXhighPo0p35), 3);
            assert!(v.layout.shapes_on(URPM).all(|r| r.width() >= URPM_WIDTH));
        }
    }

    #[test]
    fn bad_parameters_fail_clearly() {
        let mut a = threshold_resistor().unwrap();
        a.segments = 0;
        assert_eq!(a.build().unwrap_err().to_string(), "threshold_resistor: segments must be at least 1, got 0");
        let mut a = threshold_resistor().unwrap();
        a.dummies_per_end = 0;
        assert_eq!(a.build().unwrap_err().to_string(), "threshold_resistor: dummies_per_end must be 1 to 4, got 0");
        a.dummies_per_end = 5;
        assert_eq!(a.build().unwrap_err().to_string(), "threshold_resistor: dummies_per_end must be 1 to 4, got 5");
        a.dummies_per_end = 4;
        assert!(a.build().is_ok());
        let mut a = threshold_resistor().unwrap();
        a.segment_length = Length::from_um(0.495).unwrap();
        let e = a.build().unwrap_err();
        assert!(matches!(e, PrimError::Device(_)));
        assert_eq!(e.to_string(), "sky130_fd_pr__res_xhigh_po_0p35 L = 0.495 um is outside the kit's range 0.5 to 1000 um");
        a.segment_length = Length::from_um(1000.005).unwrap();
        assert!(a.build().unwrap_err().to_string().contains("L = 1000.005 um is outside"));
    }

    #[test]
    fn the_cell_is_on_the_grid_and_starts_at_the_origin() {
        let v = threshold_resistor().unwrap().build().unwrap();
        v.layout.check_drawable().unwrap();
        let bb = v.layout.bounding_box().unwrap();
        assert_eq!((bb.x0, bb.y0), (Nm::ZERO, Nm::ZERO));
    }
}
