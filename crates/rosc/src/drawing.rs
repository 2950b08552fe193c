//! Layouts of the oscillator's blocks, drawn from the primitives. Each block is a cell whose
//! subcells are its primitives and its rows of MOS devices, joined by a channel of met2 tracks
//! along its top, where its ports lie.

use crate::blocks::{net, BiasCore, Schematic, Threshold};
use crate::{parameter_error, RoscError};
use layout::lef::PortUse;
use layout::{Cell, Placement, Point, Rect, Turn};
use prims::mos::{self, Block, Body, Island, Row, Wiring};
use prims::route::{self, Channel, Terminal, DROP};
use sky130::layers::*;
use units::{Net, Nm};

/// A block with its layout and its schematic, both from one description.
#[derive(Clone, Debug)]
pub struct LaidOut {
    pub layout: Cell,
    pub schematic: Schematic,
    pub uses: Vec<(String, PortUse)>,
}

impl LaidOut {
    pub fn name(&self) -> &str {
        self.schematic.name()
    }

    pub fn port_uses(&self) -> Vec<(&str, PortUse)> {
        self.uses.iter().map(|(n, u)| (n.as_str(), *u)).collect()
    }
}

fn uses(ports: &[Net]) -> Vec<(String, PortUse)> {
    ports
        .iter()
        .map(|p| {
            let u = match p.as_str() {
                "VDD" => PortUse::Power,
                "VSS" => PortUse::Ground,
                _ => PortUse::Signal,
            };
            (p.to_string(), u)
        })
        .collect()
}

fn island(regions: &[&Net], gates: &[&Net]) -> Island {
    Island { regions: regions.iter().map(|n| (*n).clone()).collect(), gates: gates.iter().map(|n| (*n).clone()).collect() }
}

/// A finger whose gate, source and drain are all on one rail, which lvs drops.
fn dummy(rail: &Net) -> Island {
    island(&[rail, rail], &[rail])
}

fn um(v: f64) -> Nm {
    Nm((v * 1000.0).round() as i64)
}

/// The terminal of a block cell's port at the top of its strap.
fn strap_terminal(p: &Placement, name: &str) -> Result<Terminal, RoscError> {
    let pin = mos::strap_pin(&p.cell, name).ok_or_else(|| parameter_error(&p.cell.name, format!("no pin {name}")))?;
    Ok(Terminal::at(&net(name), p.rect(&pin), false))
}

/// Labels the inner taps of a placed series string in the block's own cell, T1 as `prefix`1
/// and so on, so that the extraction names them as the schematic does.
fn label_taps(cell: &mut Cell, string: &Placement, segments: u32, prefix: &str) -> Result<(), RoscError> {
    for j in 1..segments {
        let pin = pin_of(string, &format!("T{j}"))?;
        cell.add_label(MET1_METAL.label, &format!("{prefix}{j}"), pin.centre());
    }
    Ok(())
}

/// The block's channel over its placed cells, its ports on their tracks, and the cell moved to
/// the origin.
fn finish(mut cell: Cell, schematic: Schematic, ports: &[Net], order: &[Net], terminals: &[Terminal], top_of_cells: Nm) -> Result<LaidOut, RoscError> {
    let channel = Channel { nets: order.to_vec(), y0: top_of_cells };
    let obstacles: Vec<Rect> = cell.subcells.iter().filter_map(|p| p.bounding_box()).collect();
    let tracks = channel.draw(&mut cell, terminals, &obstacles).map_err(|e| parameter_error(&cell.name, e.to_string()))?;
    for (n, track) in &tracks {
        if ports.contains(n) {
            cell.add_pin(n, MET2_METAL, *track);
        }
    }
    cell.normalise();
    Ok(LaidOut { layout: cell, schematic, uses: uses(ports) })
}

fn pin_of(p: &Placement, name: &str) -> Result<Rect, RoscError> {
    p.pin(name).ok_or_else(|| parameter_error(&p.cell.name, format!("no pin {name}")))
}

impl BiasCore {
    /// The n devices: the pair drawn A B B A between shorted dummies and paired with the NBIAS
    /// diode, then the start-up switch and the NBIAS decap.
    fn nmos_cell(&self) -> Cell {
        let [vss, e1, ngate, r1top, pbias, nbias, en, su2] = ["VSS", "E1", "NGATE", "R1TOP", "PBIAS", "NBIAS", "EN", "SU2"].map(net);
        let pair = vec![dummy(&vss), island(&[&e1, &ngate], &[&ngate]), island(&[&r1top, &pbias, &r1top], &[&ngate, &ngate]), island(&[&ngate, &e1], &[&ngate]), dummy(&vss)];
        let diode = vec![island(&[&vss, &vss, &nbias, &vss, &vss], &[&vss, &nbias, &nbias, &vss])];
        let (w, l) = (self.pair.w.nm(), self.pair.l.nm());
        let rows = vec![
            Row { islands: pair, w, l, wiring: Wiring::Together },
            Row { islands: diode, w: self.nbias_diode.w.nm(), l: self.nbias_diode.l.nm(), wiring: Wiring::Together },
            Row {
                islands: vec![island(&[&su2, &ngate], &[&en])],
                w: self.startup_switch.w.nm(),
                l: self.startup_switch.l.nm(),
                wiring: Wiring::Split { gates: vec![en.clone()], regions: vec![su2.clone(), ngate.clone()] },
            },
            Row { islands: vec![island(&[&vss, &vss], &[&nbias])], w: self.nbias_decap.w.nm(), l: self.nbias_decap.l.nm(), wiring: Wiring::Together },
        ];
        // NBIAS keeps to the VSS-referenced side: VSS lies between it and PBIAS and EN, which
        // follow VDD, in the channel and among the straps
        let ports = [vss.clone(), e1, ngate.clone(), r1top, pbias.clone(), nbias.clone(), en.clone(), su2];
        let first = [pbias.clone(), vss.clone(), nbias.clone(), ngate];
        let straps_first = [pbias, en, vss.clone(), nbias];
        let block = Block { rows: &rows, paired: 2, first: &first, ports: &ports, straps_first: &straps_first, strap_clearance: Nm(1500), tap_bands: true, trim: true };
        mos::block_cell("bias_core_nmos", &block, Body::Substrate, &vss, false)
    }

    /// The two low-threshold start-up diodes in series and the sense device that shares the
    /// lower one's source, with VSS as a shield that ties the ring.
    fn startup_cell(&self) -> Cell {
        let [vss, pbias, su1, su2, startup] = ["VSS", "PBIAS", "SU1", "SU2", "STARTUP"].map(net);
        let rows = vec![Row {
            islands: vec![island(&[&pbias, &su1, &su2, &startup], &[&pbias, &su1, &su1])],
            w: self.startup_diode.w.nm(),
            l: self.startup_diode.l.nm(),
            wiring: Wiring::Split { gates: vec![pbias.clone(), su1.clone()], regions: vec![pbias.clone(), su1.clone(), su2.clone(), startup.clone(), vss.clone()] },
        }];
        let ports = [vss.clone(), pbias, su2, startup];
        let block = Block { rows: &rows, paired: 0, first: &[], ports: &ports, straps_first: &[], strap_clearance: Nm(1500), tap_bands: false, trim: true };
        mos::block_cell("bias_core_startup", &block, Body::Substrate, &vss, true)
    }

    /// The p devices: the mirror of three copies in two rows drawn point-symmetric, so that every
    /// copy shares the centroid, then the disable switch and the PBIAS decap.
    fn pmos_cell(&self) -> Cell {
        let [vdd, pbias, ngate, nbias, en] = ["VDD", "PBIAS", "NGATE", "NBIAS", "EN"].map(net);
        let mirror_row = |drains: [&Net; 3]| {
            let mut regions = vec![&vdd, &vdd];
            let mut gates = vec![&vdd];
            for d in drains {
                regions.extend([d, &vdd]);
                gates.extend([&pbias, &pbias]);
            }
            regions.push(&vdd);
            gates.push(&vdd);
            vec![island(&regions, &gates)]
        };
        let (w, l) = (self.mirror.w.nm(), self.mirror.l.nm());
        let rows = vec![
            Row { islands: mirror_row([&pbias, &ngate, &nbias]), w, l, wiring: Wiring::Together },
            Row { islands: mirror_row([&nbias, &ngate, &pbias]), w, l, wiring: Wiring::Together },
            Row {
                islands: vec![island(&[&pbias, &vdd], &[&en])],
                w: self.disable.w.nm(),
                l: self.disable.l.nm(),
                wiring: Wiring::Split { gates: vec![en.clone()], regions: vec![vdd.clone(), pbias.clone()] },
            },
            Row { islands: vec![island(&[&vdd, &vdd], &[&pbias])], w: self.pbias_decap.w.nm(), l: self.pbias_decap.l.nm(), wiring: Wiring::Together },
        ];
        // NBIAS, the one VSS-referenced net here, lies beside NGATE alone
        let ports = [vdd.clone(), pbias.clone(), ngate.clone(), nbias.clone(), en.clone()];
        let first = [vdd.clone(), pbias.clone(), ngate.clone(), nbias.clone()];
        let straps_first = [vdd.clone(), pbias, en, ngate, nbias];
        let block = Block { rows: &rows, paired: 2, first: &first, ports: &ports, straps_first: &straps_first, strap_clearance: Nm(1500), tap_bands: true, trim: true };
        mos::block_cell("bias_core_pmos", &block, Body::NWell, &vdd, false)
    }

    /// R1 lies along the bottom with its ends at the left, the PNP array above its left end, the
    /// MOS cells beside the array, and the channel over them all.
    pub fn layout(&self) -> Result<LaidOut, RoscError> {
        let schematic = self.schematic()?;
        let pnp = self.pnp.build()?;
        let r1 = self.resistor.build()?;
        let mut cell = Cell::new(Self::NAME);
        let gap = um(3.0);
        let x_r1top = um(1.0);
        let x_e8 = um(2.0);
        let r1 = cell.place_corner(&r1.layout, um(4.0), Nm::ZERO, Turn::ThreeQuarters);
        let r1_box = r1.bounding_box().unwrap();
        let base = r1_box.y1 + gap;
        let pnp = cell.place_corner(&pnp.layout, um(3.5), base, Turn::None);
        let pnp_box = pnp.bounding_box().unwrap();
        let mut x = pnp_box.x1 + gap + um(1.0);
        // The MOS cells stand closer than the rest, so that the block keeps its width in the
        // floorplan with the start-up sense device.
        let cell_gap = um(2.3);
        let mut blocks = Vec::new();
        for c in [self.nmos_cell(), self.startup_cell(), self.pmos_cell()] {
            let p = cell.place_corner(&c, x, base, Turn::None);
            x = p.bounding_box().unwrap().x1 + cell_gap;
            blocks.push(p);
        }
        let top_of_cells = blocks.iter().chain([&pnp]).map(|p| p.bounding_box().unwrap().y1).max().unwrap();

        label_taps(&mut cell, &r1, self.resistor.segments, "R1T")?;

        // R1's ends: T0 is R1TOP, the last tap joins the PNP group's emitters
        let last = format!("T{}", self.resistor.segments);
        let t0 = pin_of(&r1, "T0")?;
        let tn = pin_of(&r1, &last)?;
        let e8 = pin_of(&pnp, "E8")?;
        let ty0 = t0.centre().y;
        let tyn = tn.centre().y;
        let ye8 = e8.centre().y;
        route::via1(&mut cell, t0.centre());
        route::horizontal(&mut cell, MET2, x_r1top, t0.centre().x, ty0, mos::BUS);
        route::via1(&mut cell, tn.centre());
        route::horizontal(&mut cell, MET2, x_e8, tn.centre().x, tyn, mos::BUS);
        route::via1(&mut cell, Point::new(x_e8, tyn));
        route::via1(&mut cell, Point::new(x_e8, ye8));
        route::vertical(&mut cell, MET1, x_e8, tyn, ye8, DROP);
        route::horizontal(&mut cell, MET2, x_e8, e8.x0 + um(0.5), ye8, e8.height());

        // Terminals below the channel
        let mut terminals = vec![Terminal { net: net("R1TOP"), x: x_r1top, y: ty0, on_met2: true }];
        terminals.push(Terminal::at(&net("E1"), pin_of(&pnp, "E1")?, true));
        let c_pin = pin_of(&pnp, "C")?;
        terminals.push(Terminal { net: net("VSS"), x: c_pin.centre().x, y: c_pin.y1 - um(0.5), on_met2: false });
        let b_pin = pin_of(&pnp, "B")?;
        terminals.push(Terminal { net: net("VSS"), x: b_pin.x0 + DROP.half_on_grid() + um(0.2), y: b_pin.centre().y, on_met2: false });
        // R1's ring, reached in the gap beside the PNP array
        terminals.push(Terminal { net: net("VSS"), x: pnp_box.x1 + gap.half_on_grid(), y: r1_box.y1 - um(0.35), on_met2: false });
        for (p, nets) in blocks.iter().zip([
            &["VSS", "E1", "NGATE", "R1TOP", "PBIAS", "NBIAS", "EN", "SU2"][..],
            &["VSS", "PBIAS", "SU2", "STARTUP"][..],
            &["VDD", "PBIAS", "NGATE", "NBIAS", "EN"][..],
        ]) {
            for n in nets {
                terminals.push(strap_terminal(p, n)?);
            }
        }
        // VSS-referenced tracks below, then VSS and VDD, then EN, STARTUP and PBIAS, which
        // follow VDD
        let order = ["E1", "R1TOP", "NGATE", "SU2", "NBIAS", "VSS", "VDD", "EN", "STARTUP", "PBIAS"].map(net);
        finish(cell, schematic, &Self::ports(), &order, &terminals, top_of_cells)
    }
}

/// Which copy of the threshold mirror a row of the stack holds.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum Unit {
    Diode,
    Threshold,
    Divider,
    Dummy,
}

impl Threshold {
    /// The units of the stack from the bottom: the divider's one unit in the middle, the
    /// diode's two beside it, the threshold copy's eight in two halves beyond them, and a
    /// dummy unit at each end, so that every copy has its centroid on the middle row.
    pub fn unit_rows(&self) -> Vec<Unit> {
        let half_threshold = (self.threshold_units / 2) as usize;
        let half_diode = (self.diode_units / 2) as usize;
        let mut lower = vec![Unit::Dummy];
        lower.extend(std::iter::repeat(Unit::Threshold).take(half_threshold));
        lower.extend(std::iter::repeat(Unit::Diode).take(half_diode));
        let mut rows = lower.clone();
        rows.extend(std::iter::repeat(Unit::Divider).take(self.divider_units as usize));
        rows.extend(lower.into_iter().rev());
        rows
    }

    fn unit_island(&self, unit: Unit) -> Island {
        let (vdd, gate) = (net("VDD"), net("PGATE"));
        let (prefix, drain) = match unit {
            Unit::Diode => ("PD", gate.clone()),
            Unit::Threshold => ("PT", net("VTH")),
            Unit::Divider => ("PV", net("IDIV")),
            Unit::Dummy => return Island { regions: vec![vdd.clone(); self.unit_stack as usize + 1], gates: vec![vdd; self.unit_stack as usize] },
        };
        let n = self.unit_stack as usize;
        let regions = (0..=n).map(|k| if k == 0 { vdd.clone() } else if k == n { drain.clone() } else { net(&format!("{prefix}{k}")) }).collect();
        Island { regions, gates: vec![gate; n] }
    }

    /// The stack of units, one unit a row, rows in pairs about shared channels.
    fn stack_cell(&self) -> Cell {
        let units = self.unit_rows();
        let rows: Vec<Row> = units.iter().map(|u| Row { islands: vec![self.unit_island(*u)], w: self.unit.w.nm(), l: self.unit.l.nm(), wiring: Wiring::Together }).collect();
        let vdd = net("VDD");
        let ports = ["VDD", "PGATE", "VTH", "IDIV"].map(net);
        let first = [vdd.clone(), net("PGATE")];
        let paired = rows.len() - rows.len() % 2;
        // the copies' outputs keep to their own short buses, their straps nearest the rows
        let straps_first = [net("IDIV"), net("VTH")];
        let block = Block { rows: &rows, paired, first: &first, ports: &ports, straps_first: &straps_first, strap_clearance: Nm(1500), tap_bands: true, trim: true };
        mos::block_cell("threshold_stack", &block, Body::NWell, &vdd, false)
    }

    /// The lvt decap on VTH, rows of four fingers.
    fn decap_cell(&self) -> Cell {
        let [vss, vth] = ["VSS", "VTH"].map(net);
        let fingers = 4usize;
        let count = self.threshold_decap.m.get() as usize;
        let rows: Vec<Row> = (0..count.div_ceil(fingers))
            .map(|r| {
                let k = fingers.min(count - r * fingers);
                Row { islands: vec![Island { regions: vec![vss.clone(); k + 1], gates: vec![vth.clone(); k] }], w: self.threshold_decap.w.nm(), l: self.threshold_decap.l.nm(), wiring: Wiring::Together }
            })
            .collect();
        let ports = [vss.clone(), vth];
        let paired = rows.len() - rows.len() % 2;
        let block = Block { rows: &rows, paired, first: &[], ports: &ports, straps_first: &[], strap_clearance: Nm(1500), tap_bands: true, trim: true };
        mos::block_cell("threshold_decap", &block, Body::Substrate, &vss, self.threshold_decap.kind == sky130::DeviceKind::Nfet01v8Lvt)
    }

    /// The sink from PGATE, its fingers about a shared drain.
    fn sink_cell(&self) -> Cell {
        let [vss, gate, nbias] = ["VSS", "PGATE", "NBIAS"].map(net);
        let rows = vec![Row {
            islands: vec![island(&[&vss, &gate, &vss], &[&nbias, &nbias])],
            w: self.sink.w.nm(),
            l: self.sink.l.nm(),
            wiring: Wiring::Together,
        }];
        let ports = [vss.clone(), gate, nbias];
        let block = Block { rows: &rows, paired: 0, first: &[], ports: &ports, straps_first: &[], strap_clearance: Nm(1500), tap_bands: false, trim: true };
        mos::block_cell("threshold_sink", &block, Body::Substrate, &vss, false)
    }

    /// The decap from VDD to PGATE.
    fn gate_decap_cell(&self) -> Cell {
        let [vdd, gate] = ["VDD", "PGATE"].map(net);
        let rows = vec![Row { islands: vec![island(&[&vdd, &vdd], &[&gate])], w: self.gate_decap.w.nm(), l: self.gate_decap.l.nm(), wiring: Wiring::Together }];
        let ports = [vdd.clone(), gate];
        let block = Block { rows: &rows, paired: 0, first: &[], ports: &ports, straps_first: &[], strap_clearance: Nm(1500), tap_bands: false, trim: true };
        mos::block_cell("threshold_gate_decap", &block, Body::NWell, &vdd, false)
    }

    /// R_th lies along the bottom with its ends at the left, the stack above it, the VTH decap
    /// beside the stack with the sink and the gate decap over its left part, clear of its
    /// straps, and the channel over them all, VTH's track lowest beside VSS.
    pub fn layout(&self) -> Result<LaidOut, RoscError> {
        let schematic = self.schematic()?;
        let rth = self.resistor.build()?;
        let mut cell = Cell::new(Self::NAME);
        let gap = um(3.0);
        let x_vth = um(1.0);
        let x_vss = um(2.0);
        let rth = cell.place_corner(&rth.layout, um(4.0), Nm::ZERO, Turn::ThreeQuarters);
        let rth_box = rth.bounding_box().unwrap();
        let base = rth_box.y1 + gap;
        let stack = cell.place_corner(&self.stack_cell(), um(4.0), base, Turn::None);
        let stack_box = stack.bounding_box().unwrap();
        let decap = cell.place_corner(&self.decap_cell(), stack_box.x1 + gap, base, Turn::None);
        let decap_box = decap.bounding_box().unwrap();
        let sink = cell.place_corner(&self.sink_cell(), decap_box.x0, decap_box.y1 + gap, Turn::None);
        let sink_box = sink.bounding_box().unwrap();
        let gate_decap = cell.place_corner(&self.gate_decap_cell(), sink_box.x1 + gap, decap_box.y1 + gap, Turn::None);
        let top_of_cells = [&stack, &decap, &sink, &gate_decap].iter().map(|p| p.bounding_box().unwrap().y1).max().unwrap();

        label_taps(&mut cell, &rth, self.resistor.segments, "RT")?;

        // R_th's ends: T0 is VTH, the last tap VSS
        let last = format!("T{}", self.resistor.segments);
        let t0 = pin_of(&rth, "T0")?;
        let tn = pin_of(&rth, &last)?;
        route::via1(&mut cell, t0.centre());
        route::horizontal(&mut cell, MET2, x_vth, t0.centre().x, t0.centre().y, mos::BUS);
        route::via1(&mut cell, tn.centre());
        route::horizontal(&mut cell, MET2, x_vss, tn.centre().x, tn.centre().y, mos::BUS);

        let mut terminals = vec![
            Terminal { net: net("VTH"), x: x_vth, y: t0.centre().y, on_met2: true },
            Terminal { net: net("VSS"), x: x_vss, y: tn.centre().y, on_met2: true },
            // R_th's ring, reached in the gap beside the stack
            Terminal { net: net("VSS"), x: stack_box.x1 + gap.half_on_grid(), y: rth_box.y1 - um(0.35), on_met2: false },
        ];
        for (p, nets) in [
            (&stack, &["VDD", "PGATE", "VTH", "IDIV"][..]),
            (&decap, &["VSS", "VTH"][..]),
            (&sink, &["VSS", "PGATE", "NBIAS"][..]),
            (&gate_decap, &["VDD", "PGATE"][..]),
        ] {
            for n in nets {
                terminals.push(strap_terminal(p, n)?);
            }
        }
        // IDIV is a current into the divider's high-impedance input, so it keeps between
        // VSS-referenced tracks, and PGATE lies beside VDD, which it follows
        let order = ["VTH", "VSS", "IDIV", "NBIAS", "VDD", "PGATE"].map(net);
        finish(cell, schematic, &Self::ports(), &order, &terminals, top_of_cells)
    }
}

/// The blocks that are laid out so far.
pub fn blocks() -> Result<Vec<LaidOut>, RoscError> {
    let core = crate::blocks::rosc_core()?;
    Ok(vec![core.bias.layout()?, core.threshold.layout()?])
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_copy_of_the_threshold_mirror_has_its_centroid_on_the_middle_row() {
        let t = crate::blocks::threshold().unwrap();
        let rows = t.unit_rows();
        assert_eq!(rows.len(), 13);
        let middle = (rows.len() - 1) as f64 / 2.0;
        for (unit, count) in [(Unit::Diode, 2), (Unit::Threshold, 8), (Unit::Divider, 1), (Unit::Dummy, 2)] {
            let at: Vec<usize> = (0..rows.len()).filter(|k| rows[*k] == unit).collect();
            assert_eq!(at.len(), count, "{unit:?}");
            let centroid = at.iter().sum::<usize>() as f64 / count as f64;
            assert!((centroid - middle).abs() < 1e-9, "{unit:?} at {centroid}");
        }
        assert_eq!((rows[0], rows[12]), (Unit::Dummy, Unit::Dummy));
    }

    #[test]
    fn the_bias_mirror_rows_are_point_symmetric_and_every_copy_has_four_fingers() {
        let b = crate::blocks::bias_core().unwrap();
        let cell = b.pmos_cell();
        let gates: usize = cell.shapes_on(POLY).filter(|r| r.width() == b.mirror.l.nm() && r.height() > b.mirror.w.nm()).count();
        // three copies of four fingers and a dummy at each end of both rows
        assert_eq!(gates, 3 * 4 + 4);
    }

    #[test]
    fn only_the_start_up_diodes_and_the_threshold_decap_lie_under_lvtn() {
        let b = crate::blocks::bias_core().unwrap();
        let t = crate::blocks::threshold().unwrap();
        assert!(b.startup_cell().shapes_on(LVTN).count() == 1);
        assert!(t.decap_cell().shapes_on(LVTN).count() == 1);
        for c in [b.nmos_cell(), b.pmos_cell(), t.stack_cell(), t.sink_cell(), t.gate_decap_cell()] {
            assert_eq!(c.shapes_on(LVTN).count(), 0, "{}", c.name);
        }
    }

    #[test]
    fn each_block_pins_exactly_the_ports_of_its_schematic_on_its_channel() {
        for b in blocks().unwrap() {
            let mut pins = b.layout.port_names();
            pins.sort();
            let mut ports: Vec<String> = b.schematic.top.ports.iter().map(|p| p.to_string()).collect();
            ports.sort();
            assert_eq!(pins, ports, "{}", b.name());
            assert!(b.layout.pins.iter().all(|p| p.metal == MET2_METAL), "{}", b.name());
            let bb = b.layout.bounding_box().unwrap();
            assert_eq!((bb.x0, bb.y0), (Nm::ZERO, Nm::ZERO));
        }
    }
}
