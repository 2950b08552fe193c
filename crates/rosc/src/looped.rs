//! The blocks that close the oscillator's loop: comparator, reset switch, reset timer, toggle
//! and logic row, and the tile `rosc` that joins them to `rosc_core` and `timing_capacitor`.
//!
//! Every memory in the loop is a node with picofarads on it, written hard and held by a weak
//! current. Cross-coupled latches, of the kit's cells or of our own, lost their state under
//! ngspice's long time steps during the ramp (doc/rosc_loop.md), while a held capacitor cannot
//! move further in one step than its holding current allows.

use crate::blocks::{expect_kind, mos, net, Schematic};
use crate::{parameter_error, RoscError};
use netlist::Subckt;
use sky130::{Device, DeviceKind, Mos};
use units::Net;

fn nets(names: &[&str]) -> Vec<Net> {
    names.iter().map(|n| net(n)).collect()
}

/// A six-transistor Schmitt trigger: an inverter whose stacks each have a feedback device
/// from the output, so its input threshold moves away from the side it last switched to.
#[derive(Clone, Debug)]
pub struct Schmitt {
    pub n: Mos,
    pub p: Mos,
}

pub fn schmitt() -> Result<Schmitt, RoscError> {
    Ok(Schmitt { n: mos(DeviceKind::Nfet01v8, 0.5, 0.5, 1)?, p: mos(DeviceKind::Pfet01v8, 0.5, 0.5, 1)? })
}

impl Schmitt {
    pub const NAME: &'static str = "schmitt";

    pub fn schematic(&self) -> Result<Subckt, RoscError> {
        expect_kind(Self::NAME, "the n device", &self.n, DeviceKind::Nfet01v8)?;
        expect_kind(Self::NAME, "the p device", &self.p, DeviceKind::Pfet01v8)?;
        let [vdd, vss, input, out] = ["VDD", "VSS", "IN", "OUT"].map(net);
        let (upper, lower) = (net("P1"), net("N1"));
        let mut sch = Subckt::new(Self::NAME, nets(&["VDD", "VSS", "IN", "OUT"]));
        let (n, p) = (Device::Mos(self.n), Device::Mos(self.p));
        sch.add("P1", p, &[&upper, &input, &vdd, &vdd]);
        sch.add("P2", p, &[&out, &input, &upper, &vdd]);
        sch.add("P3", p, &[&upper, &out, &vss, &vdd]);
        sch.add("N1", n, &[&lower, &input, &vss, &vss]);
        sch.add("N2", n, &[&out, &input, &lower, &vss]);
        sch.add("N3", n, &[&lower, &out, &vdd, &vss]);
        Ok(sch)
    }
}

/// The comparator: `input_pair` as a PMOS input stage with its tail from PBIAS, an NMOS mirror
/// load, an NMOS gain stage with a PBIAS load, hysteresis from a switched PBIAS current into
/// the first stage's output, and a Schmitt trigger before any standard cell. OUT is high while
/// INN (the ramp) is above INP (the threshold).
#[derive(Clone, Debug)]
pub struct Comparator {
    pub pair: prims::pair::DifferentialPair,
    pub tail: Mos,
    pub load: Mos,
    pub gain: Mos,
    pub gain_load: Mos,
    pub hysteresis: Mos,
    pub switch: Mos,
    pub disable: Mos,
    pub schmitt: Schmitt,
}

pub fn comparator() -> Result<Comparator, RoscError> {
    use DeviceKind::*;
    let copy = crate::blocks::bias_core()?.mirror;
    Ok(Comparator {
        pair: prims::pair::input_pair()?,
        tail: copy,
        load: mos(Nfet01v8, 2.0, 8.0, 2)?,
        gain: mos(Nfet01v8, 2.0, 8.0, 4)?,
        gain_load: copy,
        hysteresis: mos(Pfet01v8, 4.0, 1.0, 1)?,
        switch: mos(Pfet01v8, 0.5, 0.5, 1)?,
        disable: mos(Pfet01v8, 0.5, 0.5, 1)?,
        schmitt: schmitt()?,
    })
}

impl Comparator {
    pub const NAME: &'static str = "comparator";

    pub fn ports() -> Vec<Net> {
        nets(&["VDD", "VSS", "EN", "INP", "INN", "PBIAS", "OUT"])
    }

    fn validate(&self) -> Result<(), RoscError> {
        use DeviceKind::*;
        let b = Self::NAME;
        if self.pair.kind != Pfet01v8 {
            return Err(parameter_error(b, "the input pair must be pfet_01v8, for an input range near VSS"));
        }
        for (role, d) in [("the tail", &self.tail), ("the gain load", &self.gain_load), ("the hysteresis source", &self.hysteresis), ("the hysteresis switch", &self.switch), ("the disable switch", &self.disable)] {
            expect_kind(b, role, d, Pfet01v8)?;
        }
        expect_kind(b, "the load", &self.load, Nfet01v8)?;
        expect_kind(b, "the gain device", &self.gain, Nfet01v8)?;
        // the gain device sinks the gain load's current at the load diode's gate voltage
        if (self.gain.w, self.gain.l) != (self.load.w, self.load.l) || self.gain.m.get() != 2 * self.load.m.get() {
            return Err(parameter_error(b, "the gain device must be the load device at twice its multiplier"));
        }
        if self.tail != self.gain_load {
            return Err(parameter_error(b, "the tail and the gain load must be the same copy of I_b"));
        }
        Ok(())
    }

    pub fn schematic(&self) -> Result<Schematic, RoscError> {
        self.validate()?;
        let pair = self.pair.build()?.schematic;
        let schmitt = self.schmitt.schematic()?;
        let [vdd, vss, en, inp, inn, pbias, out] = ["VDD", "VSS", "EN", "INP", "INN", "PBIAS", "OUT"].map(net);
        let [tail, dp, dn, stage2, source] = ["TAIL", "DP", "DN", "STAGE2", "HSRC"].map(net);
        let mut sch = Subckt::new(Self::NAME, Self::ports());
        sch.add("TAIL", Device::Mos(self.tail), &[&tail, &pbias, &vdd, &vdd]);
        sch.add_cell("PAIR", &pair, &[&inp, &inn, &dp, &dn, &tail, &vdd]);
        sch.add("LD", Device::Mos(self.load), &[&dn, &dn, &vss, &vss]);
        sch.add("LO", Device::Mos(self.load), &[&dp, &dn, &vss, &vss]);
        sch.add("G", Device::Mos(self.gain), &[&stage2, &dp, &vss, &vss]);
        sch.add("GL", Device::Mos(self.gain_load), &[&stage2, &pbias, &vdd, &vdd]);
        // Once fired, STAGE2 is low and this current holds DP up until the ramp falls well
        // below the threshold; before firing it is off, so it moves no crossing.
        sch.add("HS", Device::Mos(self.hysteresis), &[&source, &pbias, &vdd, &vdd]);
        sch.add("HW", Device::Mos(self.switch), &[&dp, &stage2, &source, &vdd]);
        sch.add("OFF", Device::Mos(self.disable), &[&stage2, &en, &vdd, &vdd]);
        sch.add_cell("S", &schmitt, &[&vdd, &vss, &stage2, &out]);
        Ok(Schematic { top: sch, parts: vec![pair, schmitt] })
    }
}

/// The reset switch: two long NMOS in series from the ramp to VSS.
#[derive(Clone, Debug)]
pub struct ResetSwitch {
    pub device: Mos,
    pub stack: u32,
}

pub fn reset_switch() -> Result<ResetSwitch, RoscError> {
    Ok(ResetSwitch { device: mos(DeviceKind::Nfet01v8, 2.0, 1.0, 1)?, stack: 2 })
}

impl ResetSwitch {
    pub const NAME: &'static str = "reset_switch";

    pub fn schematic(&self) -> Result<Schematic, RoscError> {
        expect_kind(Self::NAME, "the switch", &self.device, DeviceKind::Nfet01v8)?;
        if self.stack < 2 {
            return Err(parameter_error(Self::NAME, "the switch needs at least two devices in series, for its leakage"));
        }
        let [ramp, gate, vss] = ["RAMP", "GATE", "VSS"].map(net);
        let mut sch = Subckt::new(Self::NAME, nets(&["RAMP", "GATE", "VSS"]));
        let nodes: Vec<Net> = (0..=self.stack).map(|k| if k == 0 { ramp.clone() } else if k == self.stack { vss.clone() } else { net(&format!("MID{k}")) }).collect();
        for k in 0..self.stack as usize {
            sch.add(&format!("S{}", k + 1), Device::Mos(self.device), &[&nodes[k], &gate, &nodes[k + 1], &vss]);
        }
        Ok(Schematic { top: sch, parts: vec![] })
    }
}

/// The reset timer: the comparator empties the node X through SET, a copy of I_b refills it,
/// and DONE rises when X passes the Schmitt trigger's upper threshold. The reset thus lasts
/// while the comparator is high and for C_X V_trip / I_b after.
///
/// The start hold: HOLD is high while EN is low, and after EN rises it stays high until the
/// bias core's STARTUP shows the start-up branch off and a copy of I_b / 64 has then charged
/// the node START to half of VDD. READY is its inverse, and holds the comparator off through
/// the hold.
#[derive(Clone, Debug)]
pub struct ResetTimer {
    pub source: Mos,
    pub set: Mos,
    pub disable: Mos,
    pub capacitor: Mos,
    pub schmitt: Schmitt,
    pub inverter: [Mos; 2],
    /// One unit of the bias mirror, a copy of I_b / 4: one loads STARTUP, and a stack of
    /// `hold_stack` of them charges START.
    pub hold_source: Mos,
    pub hold_stack: u32,
    pub hold_capacitor: Mos,
    /// The NAND of EN and STARTUP, n then p, whose output empties START.
    pub hold_gate: [Mos; 2],
    pub hold_reset: Mos,
}

pub fn reset_timer() -> Result<ResetTimer, RoscError> {
    use DeviceKind::*;
    let copy = crate::blocks::bias_core()?.mirror;
    let small = [mos(Nfet01v8, 0.5, 0.5, 1)?, mos(Pfet01v8, 0.5, 0.5, 1)?];
    Ok(ResetTimer {
        source: copy,
        set: mos(Nfet01v8, 0.5, 0.5, 1)?,
        disable: mos(Pfet01v8, 0.5, 0.5, 1)?,
        capacitor: mos(Nfet01v8, 3.0, 4.0, 1)?,
        schmitt: schmitt()?,
        inverter: small,
        hold_source: Mos { m: units::Multiplier::new(1).map_err(|e| parameter_error(ResetTimer::NAME, e.to_string()))?, ..copy },
        hold_stack: 16,
        hold_capacitor: mos(Nfet01v8, 10.0, 10.0, 2)?,
        hold_gate: small,
        hold_reset: mos(Nfet01v8, 0.5, 0.5, 1)?,
    })
}

impl ResetTimer {
    pub const NAME: &'static str = "reset_timer";

    pub fn ports() -> Vec<Net> {
        nets(&["VDD", "VSS", "EN", "FIRE", "PBIAS", "STARTUP", "DONE", "HOLD", "READY"])
    }

    pub fn schematic(&self) -> Result<Schematic, RoscError> {
        use DeviceKind::*;
        let b = Self::NAME;
        expect_kind(b, "the source", &self.source, Pfet01v8)?;
        expect_kind(b, "the set switch", &self.set, Nfet01v8)?;
        expect_kind(b, "the disable switch", &self.disable, Pfet01v8)?;
        expect_kind(b, "the capacitor", &self.capacitor, Nfet01v8)?;
        expect_kind(b, "the inverter's first device", &self.inverter[0], Nfet01v8)?;
        expect_kind(b, "the inverter's second device", &self.inverter[1], Pfet01v8)?;
        expect_kind(b, "the hold's source", &self.hold_source, Pfet01v8)?;
        expect_kind(b, "the hold's capacitor", &self.hold_capacitor, Nfet01v8)?;
        expect_kind(b, "the hold gate's first device", &self.hold_gate[0], Nfet01v8)?;
        expect_kind(b, "the hold gate's second device", &self.hold_gate[1], Pfet01v8)?;
        expect_kind(b, "the hold's reset", &self.hold_reset, Nfet01v8)?;
        if self.hold_stack == 0 {
            return Err(parameter_error(b, "the hold's source needs at least one device"));
        }
        let schmitt = self.schmitt.schematic()?;
        let [vdd, vss, en, fire, pbias, startup, done, hold, ready] = ["VDD", "VSS", "EN", "FIRE", "PBIAS", "STARTUP", "DONE", "HOLD", "READY"].map(net);
        let (x, xb) = (net("X"), net("XB"));
        let mut sch = Subckt::new(b, Self::ports());
        sch.add("SRC", Device::Mos(self.source), &[&x, &pbias, &vdd, &vdd]);
        sch.add("SET", Device::Mos(self.set), &[&x, &fire, &vss, &vss]);
        sch.add("OFF", Device::Mos(self.disable), &[&x, &en, &vdd, &vdd]);
        sch.add("CX", Device::Mos(self.capacitor), &[&vss, &x, &vss, &vss]);
        sch.add_cell("S", &schmitt, &[&vdd, &vss, &x, &xb]);
        sch.add("IN", Device::Mos(self.inverter[0]), &[&done, &xb, &vss, &vss]);
        sch.add("IP", Device::Mos(self.inverter[1]), &[&done, &xb, &vdd, &vdd]);
        // start hold
        let (start, waiting, stack) = (net("START"), net("WAITING"), net("WAITN"));
        sch.add("SL", Device::Mos(self.hold_source), &[&startup, &pbias, &vdd, &vdd]);
        let [n, p] = self.hold_gate;
        sch.add("WN1", Device::Mos(n), &[&waiting, &en, &stack, &vss]);
        sch.add("WN2", Device::Mos(n), &[&stack, &startup, &vss, &vss]);
        sch.add("WP1", Device::Mos(p), &[&waiting, &en, &vdd, &vdd]);
        sch.add("WP2", Device::Mos(p), &[&waiting, &startup, &vdd, &vdd]);
        // a stack of whole units rather than a narrow or long device, whose threshold would
        // differ from the mirror's and set another current in weak inversion
        let stack: Vec<Net> = (0..=self.hold_stack).map(|k| if k == 0 { vdd.clone() } else if k == self.hold_stack { start.clone() } else { net(&format!("HS{k}")) }).collect();
        for k in 0..self.hold_stack as usize {
            sch.add(&format!("HSRC{}", k + 1), Device::Mos(self.hold_source), &[&stack[k + 1], &pbias, &stack[k], &vdd]);
        }
        sch.add("HRST", Device::Mos(self.hold_reset), &[&start, &waiting, &vss, &vss]);
        sch.add("CH", Device::Mos(self.hold_capacitor), &[&vss, &start, &vss, &vss]);
        // Three inverters rather than a Schmitt trigger read START: it rises over milliseconds
        // in steps of a tenth of one, and a trigger in its hysteresis band has two solutions,
        // of which ngspice took the wrong one at START = 0.57 V in a run at ss_0.
        let starting = net("STARTING");
        let [n, p] = self.inverter;
        for (name, input, output) in [("H1", &start, &starting), ("H2", &starting, &ready), ("H3", &ready, &hold)] {
            sch.add(&format!("{name}N"), Device::Mos(n), &[output, input, &vss, &vss]);
            sch.add(&format!("{name}P"), Device::Mos(p), &[output, input, &vdd, &vdd]);
        }
        Ok(Schematic { top: sch, parts: vec![schmitt] })
    }
}

/// The toggle that makes OUT, from two nodes held on MOS capacitance. While PHASE1 is high,
/// in a reset that the comparator started, MASTER takes the inverse of STATE; while PHASE2 is
/// high, once that reset has ended and PHASE1 has closed, STATE takes MASTER, and OUT follows
/// STATE. The logic row keeps the phases apart, so OUT changes once a reset however long the
/// reset lasts. CLEAR empties both nodes.
///
/// Neither node has a keeper. Every device whose channel touches a held node is off while it
/// holds and has L of 1 um or more, so no solution of one time step can carry the node far.
#[derive(Clone, Debug)]
pub struct Toggle {
    /// The clocked devices of each write, n and p, beside the held node.
    pub write: [Mos; 2],
    /// The input devices of each write, n and p.
    pub input: [Mos; 2],
    pub clear: Mos,
    /// Each held node's n and p MOS capacitors.
    pub capacitors: [Mos; 2],
    pub inverter: [Mos; 2],
}

/// The least channel length of a device that touches a held node.
pub const HELD_NODE_LENGTH_UM: f64 = 1.0;

pub fn toggle() -> Result<Toggle, RoscError> {
    use DeviceKind::*;
    Ok(Toggle {
        write: [mos(Nfet01v8, 0.5, 1.0, 1)?, mos(Pfet01v8, 0.5, 1.0, 1)?],
        input: [mos(Nfet01v8, 0.5, 0.5, 1)?, mos(Pfet01v8, 0.5, 0.5, 1)?],
        clear: mos(Nfet01v8, 0.5, 1.0, 1)?,
        capacitors: [mos(Nfet01v8, 10.0, 10.0, 1)?, mos(Pfet01v8, 10.0, 10.0, 1)?],
        inverter: [mos(Nfet01v8, 0.5, 0.5, 1)?, mos(Pfet01v8, 0.5, 0.5, 1)?],
    })
}

impl Toggle {
    pub const NAME: &'static str = "toggle";

    pub fn ports() -> Vec<Net> {
        nets(&["VDD", "VSS", "CLEAR", "PHASE1", "PHASE1B", "PHASE2", "PHASE2B", "OUT"])
    }

    fn validate(&self) -> Result<(), RoscError> {
        use DeviceKind::*;
        let b = Self::NAME;
        for [n, p] in [self.write, self.input, self.capacitors, self.inverter] {
            expect_kind(b, "a pair's first device", &n, Nfet01v8)?;
            expect_kind(b, "a pair's second device", &p, Pfet01v8)?;
        }
        expect_kind(b, "the clear device", &self.clear, Nfet01v8)?;
        for (role, d) in [("a write device", &self.write[0]), ("a write device", &self.write[1]), ("the clear device", &self.clear)] {
            if d.l.um() < HELD_NODE_LENGTH_UM {
                return Err(parameter_error(b, format!("{role} touches a held node and needs L of {HELD_NODE_LENGTH_UM} um or more, not {} um", d.l.um())));
            }
        }
        Ok(())
    }

    pub fn schematic(&self) -> Result<Schematic, RoscError> {
        self.validate()?;
        let [vdd, vss, clear, phase1, phase1b, phase2, phase2b, out] = ["VDD", "VSS", "CLEAR", "PHASE1", "PHASE1B", "PHASE2", "PHASE2B", "OUT"].map(net);
        let [master, masterb, state, stateb] = ["MASTER", "MASTERB", "STATE", "STATEB"].map(net);
        let mut sch = Subckt::new(Self::NAME, Self::ports());
        // one clocked inverter: held node, its input, its phase and inverse, and a prefix
        let mut write = |node: &Net, input: &Net, phase: &Net, phaseb: &Net, prefix: &str| {
            let (upper, lower) = (net(&format!("{prefix}P")), net(&format!("{prefix}N")));
            let ([wn, wp], [i_n, i_p]) = (self.write, self.input);
            sch.add(&format!("{prefix}IP"), Device::Mos(i_p), &[&upper, input, &vdd, &vdd]);
            sch.add(&format!("{prefix}WP"), Device::Mos(wp), &[node, phaseb, &upper, &vdd]);
            sch.add(&format!("{prefix}WN"), Device::Mos(wn), &[node, phase, &lower, &vss]);
            sch.add(&format!("{prefix}IN"), Device::Mos(i_n), &[&lower, input, &vss, &vss]);
            sch.add(&format!("{prefix}CL"), Device::Mos(self.clear), &[node, &clear, &vss, &vss]);
            let [n, p] = self.capacitors;
            sch.add(&format!("{prefix}CN"), Device::Mos(n), &[&vss, node, &vss, &vss]);
            sch.add(&format!("{prefix}CP"), Device::Mos(p), &[&vdd, node, &vdd, &vdd]);
        };
        write(&master, &state, &phase1, &phase1b, "M");
        write(&state, &masterb, &phase2, &phase2b, "S");
        let [n, p] = self.inverter;
        for (name, input, output) in [("MR", &master, &masterb), ("SR", &state, &stateb), ("O", &stateb, &out)] {
            sch.add(&format!("{name}N"), Device::Mos(n), &[output, input, &vss, &vss]);
            sch.add(&format!("{name}P"), Device::Mos(p), &[output, input, &vdd, &vdd]);
        }
        Ok(Schematic { top: sch, parts: vec![] })
    }
}

/// A cell of sky130_fd_sc_hd, named by its kit name with the kit's port order. The kit
/// supplies its netlist, so it is never written out.
pub fn kit_cell(name: &str, ports: &[&str]) -> Subckt {
    Subckt::new(&format!("sky130_fd_sc_hd__{name}"), nets(ports))
}

/// One gate of the logic row: its kit cell, instance name, input nets and output net.
pub struct Gate {
    pub cell: &'static str,
    pub name: &'static str,
    pub inputs: Vec<&'static str>,
    pub output: &'static str,
}

fn gate(cell: &'static str, name: &'static str, inputs: &[&'static str], output: &'static str) -> Gate {
    Gate { cell, name, inputs: inputs.to_vec(), output }
}

/// The code decoder: CODE2 to CODE0 to the enables of the 16, 8, 4, 2 and 1 groups. The 32
/// group is on at every code and takes EN.
pub fn decoder() -> Vec<Gate> {
    vec![
        gate("nand2_1", "NAND10", &["CODE1", "CODE0"], "N10"),
        gate("and3_1", "AND16", &["CODE2", "CODE1", "CODE0"], "EN16"),
        gate("and2_1", "AND8", &["CODE2", "N10"], "EN8"),
        gate("xor2_1", "XOR10", &["CODE1", "CODE0"], "X10"),
        gate("mux2_1", "MUX4", &["CODE1", "X10", "CODE2"], "EN4"),
        gate("mux2_1", "MUX2", &["CODE0", "CODE1", "CODE2"], "EN2"),
        gate("inv_1", "INV10", &["N10"], "A10"),
        gate("inv_1", "INV0", &["CODE0"], "C0B"),
        gate("mux2_1", "MUX1", &["A10", "C0B", "CODE2"], "EN1"),
    ]
}

/// The reset's gate and the toggle's two phases. GATE closes the reset switch while the timer
/// runs, during the start hold or while EN is low. PHASE1 opens while the comparator is high
/// outside the start hold, and only once PHASE2 has closed; PHASE2 opens once GATE has fallen
/// and PHASE1 has closed. Each phase reaches the toggle through two inverters, and the far one
/// is what the other phase waits for, so the two never overlap at the toggle. PHASE2 passes a
/// buffer on its way back, since phase 1 would otherwise open one gate after phase 2 closes;
/// the other way round the timer keeps them about 10 us apart. The kit's delay cell
/// dlygate4sd3_1 drew 1.36 uA at ss_60 and 1.98 V in the models, through an hvt pfet of L 0.5
/// held off, so the row uses a plain buffer.
pub fn control() -> Vec<Gate> {
    vec![
        gate("nand3b_1", "GATE", &["HOLD", "EN", "DONE"], "GATE"),
        gate("inv_1", "CLEAR", &["EN"], "CLEAR"),
        gate("buf_1", "DELAY2", &["PHASE2"], "PHASE2_DELAYED"),
        gate("nor3b_1", "OPEN1", &["HOLD", "PHASE2_DELAYED", "FIRE"], "OPEN1"),
        gate("inv_1", "PHASE1B", &["OPEN1"], "PHASE1B"),
        gate("inv_1", "PHASE1", &["PHASE1B"], "PHASE1"),
        gate("nor2_1", "OPEN2", &["GATE", "PHASE1"], "OPEN2"),
        gate("inv_1", "PHASE2B", &["OPEN2"], "PHASE2B"),
        gate("inv_1", "PHASE2", &["PHASE2B"], "PHASE2"),
    ]
}

/// The kit's port order of each cell used, inputs first as `Gate` lists them.
fn kit_ports(cell: &str) -> Result<Vec<&'static str>, RoscError> {
    let inputs: &[&str] = match cell {
        "inv_1" | "buf_1" => &["A"],
        "nand2_1" | "and2_1" | "xor2_1" | "nor2_1" => &["A", "B"],
        "nand3_1" | "and3_1" => &["A", "B", "C"],
        "nand3b_1" => &["A_N", "B", "C"],
        "nor3b_1" => &["A", "B", "C_N"],
        "mux2_1" => &["A0", "A1", "S"],
        other => return Err(parameter_error(LogicRow::NAME, format!("no kit cell {other} in the logic row's list"))),
    };
    let output = match cell {
        "inv_1" | "nand2_1" | "nand3_1" | "nand3b_1" | "nor2_1" | "nor3b_1" => "Y",
        _ => "X",
    };
    let mut p = inputs.to_vec();
    p.extend(["VGND", "VNB", "VPB", "VPWR", output]);
    Ok(p)
}

/// The row of sky130_fd_sc_hd cells.
#[derive(Clone, Debug)]
pub struct LogicRow;

impl LogicRow {
    pub const NAME: &'static str = "logic_row";

    pub fn ports() -> Vec<Net> {
        nets(&["VDD", "VSS", "EN", "CODE2", "CODE1", "CODE0", "FIRE", "DONE", "HOLD", "GATE", "CLEAR", "PHASE1", "PHASE1B", "PHASE2", "PHASE2B", "EN16", "EN8", "EN4", "EN2", "EN1"])
    }

    pub fn schematic(&self) -> Result<Schematic, RoscError> {
        let (vdd, vss) = (net("VDD"), net("VSS"));
        let mut sch = Subckt::new(Self::NAME, Self::ports());
        for g in decoder().into_iter().chain(control()) {
            let ports = kit_ports(g.cell)?;
            if ports.len() != g.inputs.len() + 5 {
                return Err(parameter_error(Self::NAME, format!("{} has {} inputs, and {} takes {}", g.name, g.inputs.len(), g.cell, ports.len() - 5)));
            }
            let cell = kit_cell(g.cell, &ports);
            let mut pins: Vec<Net> = g.inputs.iter().map(|i| net(i)).collect();
            pins.extend([vss.clone(), vss.clone(), vdd.clone(), vdd.clone(), net(g.output)]);
            let refs: Vec<&Net> = pins.iter().collect();
            sch.add_cell(g.name, &cell, &refs);
        }
        Ok(Schematic { top: sch, parts: vec![] })
    }

    /// The enables of groups 16, 8, 4, 2 and 1 at a code, by evaluating the gates.
    pub fn enables(code: u32) -> Result<[bool; 5], RoscError> {
        if code > 7 {
            return Err(parameter_error(Self::NAME, format!("code {code} is outside 0 to 7")));
        }
        let mut value: std::collections::HashMap<&str, bool> = std::collections::HashMap::new();
        value.insert("CODE2", code & 4 != 0);
        value.insert("CODE1", code & 2 != 0);
        value.insert("CODE0", code & 1 != 0);
        for g in decoder() {
            let i: Vec<bool> = g.inputs.iter().map(|n| value.get(n).copied().ok_or_else(|| parameter_error(Self::NAME, format!("{} reads {n} before it is driven", g.name)))).collect::<Result<_, _>>()?;
            let out = match g.cell {
                "inv_1" => !i[0],
                "nand2_1" => !(i[0] && i[1]),
                "and2_1" => i[0] && i[1],
                "and3_1" => i[0] && i[1] && i[2],
                "xor2_1" => i[0] ^ i[1],
                "mux2_1" => if i[2] { i[1] } else { i[0] },
                other => return Err(parameter_error(Self::NAME, format!("no logic for {other}"))),
            };
            value.insert(g.output, out);
        }
        Ok(["EN16", "EN8", "EN4", "EN2", "EN1"].map(|n| value[n]))
    }
}

/// The tile: `rosc_core`, `timing_capacitor` with both groups on the ramp, the comparator,
/// the reset switch and timer, the toggle and the logic row.
#[derive(Clone, Debug)]
pub struct Rosc {
    pub core: crate::blocks::RoscCore,
    pub capacitor: prims::mim::MimArray,
    pub comparator: Comparator,
    pub switch: ResetSwitch,
    pub timer: ResetTimer,
    pub toggle: Toggle,
}

pub fn rosc() -> Result<Rosc, RoscError> {
    Ok(Rosc {
        core: crate::blocks::rosc_core()?,
        capacitor: prims::mim::timing_capacitor()?,
        comparator: comparator()?,
        switch: reset_switch()?,
        timer: reset_timer()?,
        toggle: toggle()?,
    })
}

impl Rosc {
    pub const NAME: &'static str = "rosc";

    pub fn ports() -> Vec<Net> {
        nets(&["VDD", "VSS", "EN", "CODE2", "CODE1", "CODE0", "OUT"])
    }

    /// Every block's schematic, in the order `forge` writes them, the tile last.
    pub fn blocks(&self) -> Result<Vec<Schematic>, RoscError> {
        Ok(vec![
            self.comparator.schematic()?,
            self.switch.schematic()?,
            self.timer.schematic()?,
            self.toggle.schematic()?,
            LogicRow.schematic()?,
            self.schematic()?,
        ])
    }

    pub fn schematic(&self) -> Result<Schematic, RoscError> {
        let core = self.core.schematic()?;
        if self.core.mirror.weights != [32, 16, 8, 4, 2, 1] {
            return Err(parameter_error(Self::NAME, "the logic row decodes the weights 32, 16, 8, 4, 2 and 1 alone"));
        }
        let cap = self.capacitor.build()?.schematic;
        let comparator = self.comparator.schematic()?;
        let switch = self.switch.schematic()?;
        let timer = self.timer.schematic()?;
        let toggle = self.toggle.schematic()?;
        let logic = LogicRow.schematic()?;
        let n = |s: &str| net(s);
        let [vdd, vss, en, c2, c1, c0, out] = ["VDD", "VSS", "EN", "CODE2", "CODE1", "CODE0", "OUT"].map(n);
        let [ramp, vth, pbias, nbias, startup, fire, done, hold, ready, gate, clear] = ["RAMP", "VTH", "PBIAS", "NBIAS", "STARTUP", "FIRE", "DONE", "HOLD", "READY", "GATE", "CLEAR"].map(n);
        let [phase1, phase1b, phase2, phase2b] = ["PHASE1", "PHASE1B", "PHASE2", "PHASE2B"].map(n);
        let [e16, e8, e4, e2, e1] = ["EN16", "EN8", "EN4", "EN2", "EN1"].map(n);
        let mut sch = Subckt::new(Self::NAME, Self::ports());
        sch.add_cell("CORE", &core.top, &[&vdd, &vss, &en, &en, &e16, &e8, &e4, &e2, &e1, &ramp, &vth, &pbias, &nbias, &startup]);
        sch.add_cell("CT", &cap, &[&ramp, &vss, &ramp, &vss]);
        // the comparator is held off through the start hold, so that no firing spans its end
        sch.add_cell("CMP", &comparator.top, &[&vdd, &vss, &ready, &vth, &ramp, &pbias, &fire]);
        sch.add_cell("RST", &switch.top, &[&ramp, &gate, &vss]);
        sch.add_cell("TIM", &timer.top, &[&vdd, &vss, &en, &fire, &pbias, &startup, &done, &hold, &ready]);
        sch.add_cell("TOG", &toggle.top, &[&vdd, &vss, &clear, &phase1, &phase1b, &phase2, &phase2b, &out]);
        sch.add_cell("LOG", &logic.top, &[&vdd, &vss, &en, &c2, &c1, &c0, &fire, &done, &hold, &gate, &clear, &phase1, &phase1b, &phase2, &phase2b, &e16, &e8, &e4, &e2, &e1]);
        let mut parts = vec![core.top];
        parts.extend(core.parts);
        parts.push(cap);
        for block in [comparator, switch, timer, toggle] {
            parts.push(block.top);
            for p in block.parts {
                if !parts.iter().any(|q| q.name == p.name) {
                    parts.push(p);
                }
            }
        }
        parts.push(logic.top);
        Ok(Schematic { top: sch, parts })
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::analysis::{Analysis, CODES};

    #[test]
    fn the_decoder_switches_the_groups_of_the_n_table() {
        let a = Analysis::of(&crate::blocks::rosc_core().unwrap()).unwrap();
        for code in 0..CODES {
            let groups = a.groups(a.units(code).unwrap());
            assert_eq!(groups[0], 32, "code {code}");
            let want: Vec<bool> = [16, 8, 4, 2, 1].iter().map(|w| groups.contains(w)).collect();
            assert_eq!(LogicRow::enables(code).unwrap().to_vec(), want, "code {code}");
        }
        assert!(LogicRow::enables(8).is_err());
    }

    #[test]
    fn the_tile_writes_every_block_once_and_no_kit_cell() {
        let r = rosc().unwrap();
        let sch = r.schematic().unwrap();
        let text = sch.spice("rosc").unwrap();
        for name in ["rosc", "rosc_core", "timing_capacitor", "comparator", "input_pair", "schmitt", "reset_switch", "reset_timer", "toggle", "logic_row"] {
            assert_eq!(text.matches(&format!(".subckt {name} ")).count(), 1, "{name}");
        }
        assert!(!text.contains(".subckt sky130_fd_sc_hd"));
        assert_eq!(text.matches("sky130_fd_sc_hd__").count(), decoder().len() + control().len());
        let ports: Vec<String> = sch.top.ports.iter().map(|p| p.to_string()).collect();
        assert_eq!(ports, ["VDD", "VSS", "EN", "CODE2", "CODE1", "CODE0", "OUT"]);
    }

    #[test]
    fn wrong_devices_and_counts_fail_clearly() {
        let mut c = comparator().unwrap();
        c.gain = mos(DeviceKind::Nfet01v8, 2.0, 8.0, 2).unwrap();
        assert_eq!(c.schematic().unwrap_err().to_string(), "comparator: the gain device must be the load device at twice its multiplier");
        let mut c = comparator().unwrap();
        c.pair.kind = DeviceKind::Nfet01v8;
        assert!(c.schematic().is_err());
        let mut s = reset_switch().unwrap();
        s.stack = 1;
        assert!(s.schematic().unwrap_err().to_string().contains("at least two devices"));
        let mut t = reset_timer().unwrap();
        t.capacitor = mos(DeviceKind::Pfet01v8, 3.0, 4.0, 1).unwrap();
        assert!(t.schematic().is_err());
        let mut g = toggle().unwrap();
        g.write[0] = mos(DeviceKind::Nfet01v8, 0.5, 0.5, 1).unwrap();
        assert_eq!(g.schematic().unwrap_err().to_string(), "toggle: a write device touches a held node and needs L of 1 um or more, not 0.5 um");
        let mut g = toggle().unwrap();
        g.clear = mos(DeviceKind::Nfet01v8, 0.5, 0.99, 1).unwrap();
        assert!(g.schematic().unwrap_err().to_string().contains("the clear device touches a held node"));
        let mut r = rosc().unwrap();
        r.core.mirror.weights = vec![32, 16, 8, 4, 2];
        assert!(r.schematic().is_err());
        assert!(kit_ports("dfxtp_1").is_err());
        let mut sc = schmitt().unwrap();
        sc.p = mos(DeviceKind::Nfet01v8, 0.5, 0.5, 1).unwrap();
        assert_eq!(sc.schematic().unwrap_err().to_string(), "schmitt: the p device must be sky130_fd_pr__pfet_01v8, not sky130_fd_pr__nfet_01v8");
        let mut t = reset_timer().unwrap();
        t.source = mos(DeviceKind::Nfet01v8, 4.0, 1.0, 4).unwrap();
        assert!(t.schematic().unwrap_err().to_string().contains("the source must be"));
    }
}
