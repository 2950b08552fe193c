//! The analog core of the oscillator as typed descriptions: bias core, quiet rail, threshold
//! and charge array, and `rosc_core` that joins them. Each writes its schematic through the
//! primitives' netlist writer; their layouts come with the tile.

use crate::{parameter_error, RoscError};
use netlist::Subckt;
use prims::mirror::BinaryMirror;
use prims::pnp::PnpArray;
use prims::resistor::{Connection, ResistorArray};
use sky130::{Device, DeviceKind, Mos, Res};
use units::{Length, Multiplier, Net, Width};

pub(crate) fn net(name: &str) -> Net {
    Net::new(name).expect("block net names are fixed and valid")
}

/// A MOS size in um, for the descriptions below.
pub fn mos(kind: DeviceKind, w: f64, l: f64, m: i64) -> Result<Mos, RoscError> {
    Ok(Mos::new(kind, Width::from_um(w)?, Length::from_um(l)?, Multiplier::new(m)?)?)
}

/// The same device with another multiplier.
fn times(device: Mos, m: u32) -> Result<Device, RoscError> {
    Ok(Device::Mos(Mos { m: Multiplier::new(m as i64)?, ..device }))
}

/// The n + 1 nodes of a chain of n elements from `first` to `last`, the inner ones named
/// `prefix` and their index.
fn chain(first: &Net, last: &Net, prefix: &str, n: usize) -> Vec<Net> {
    (0..=n)
        .map(|k| if k == 0 { first.clone() } else if k == n { last.clone() } else { net(&format!("{prefix}{k}")) })
        .collect()
}

pub(crate) fn expect_kind(block: &str, role: &str, device: &Mos, kind: DeviceKind) -> Result<(), RoscError> {
    if device.kind != kind {
        return Err(parameter_error(block, format!("{role} must be {}, not {}", kind.model_name(), device.kind.model_name())));
    }
    Ok(())
}

/// A block's subcircuit and the subcircuits it instances.
#[derive(Clone, Debug)]
pub struct Schematic {
    pub top: Subckt,
    pub parts: Vec<Subckt>,
}

impl Schematic {
    /// The block first, then each part it instances.
    pub fn spice(&self, title: &str) -> Result<String, RoscError> {
        let mut all: Vec<&Subckt> = vec![&self.top];
        all.extend(self.parts.iter());
        Ok(netlist::spice_file(title, &all)?)
    }

    pub fn name(&self) -> &str {
        &self.top.name
    }
}

/// The PTAT core: I_b = (kT/q) ln 8 / R1 from the 1:8 PNP array, a PMOS mirror of L near 1 um
/// for headroom at 1.62 V, and an NMOS diode that gives the VSS-referenced bias.
#[derive(Clone, Debug)]
pub struct BiasCore {
    pub pnp: PnpArray,
    pub resistor: ResistorArray,
    /// The NMOS pair whose sources sit on the single emitter and on R1.
    pub pair: Mos,
    /// The PMOS mirror of the core, and every copy of I_b from `PBIAS`.
    pub mirror: Mos,
    pub startup_diode: Mos,
    pub startup_switch: Mos,
    pub disable: Mos,
    pub nbias_diode: Mos,
    pub pbias_decap: Mos,
    pub nbias_decap: Mos,
}

/// R1 of 5.5 MOhm: twelve segments of l = 62.17 um, each 458.35 kOhm by the kit's model at
/// W 0.35 um (7375.94 ohm per um of l less 0.0592 um, and 223.9 ohm of heads), 5.50017 MOhm in
/// all. Twelve short segments rather than six long ones keep the string 68 um long, so that the
/// bias core fits its place in the floorplan.
pub fn bias_resistor() -> Result<ResistorArray, RoscError> {
    Ok(ResistorArray {
        name: "bias_resistor".into(),
        segment_length: Length::from_um(62.17)?,
        segments: 12,
        dummies_per_end: 2,
        connection: Connection::Series,
    })
}

pub fn bias_core() -> Result<BiasCore, RoscError> {
    use DeviceKind::*;
    Ok(BiasCore {
        pnp: prims::pnp::pnp_array()?,
        resistor: bias_resistor()?,
        pair: mos(Nfet01v8, 4.0, 4.0, 2)?,
        mirror: mos(Pfet01v8, 4.0, 1.0, 4)?,
        startup_diode: mos(Nfet01v8Lvt, 2.0, 0.5, 1)?,
        startup_switch: mos(Nfet01v8, 0.5, 0.5, 1)?,
        disable: mos(Pfet01v8, 0.5, 0.5, 1)?,
        nbias_diode: mos(Nfet01v8, 2.0, 8.0, 2)?,
        pbias_decap: mos(Pfet01v8, 10.0, 10.0, 1)?,
        nbias_decap: mos(Nfet01v8, 10.0, 10.0, 1)?,
    })
}

impl BiasCore {
    pub const NAME: &'static str = "bias_core";

    pub fn ports() -> Vec<Net> {
        ["VDD", "VSS", "EN", "PBIAS", "NBIAS", "STARTUP"].iter().map(|p| net(p)).collect()
    }

    fn validate(&self) -> Result<(), RoscError> {
        use DeviceKind::*;
        let b = Self::NAME;
        expect_kind(b, "the pair", &self.pair, Nfet01v8)?;
        expect_kind(b, "the mirror", &self.mirror, Pfet01v8)?;
        expect_kind(b, "the start-up diode", &self.startup_diode, Nfet01v8Lvt)?;
        expect_kind(b, "the start-up switch", &self.startup_switch, Nfet01v8)?;
        expect_kind(b, "the disable switch", &self.disable, Pfet01v8)?;
        expect_kind(b, "the NBIAS diode", &self.nbias_diode, Nfet01v8)?;
        expect_kind(b, "the PBIAS decap", &self.pbias_decap, Pfet01v8)?;
        expect_kind(b, "the NBIAS decap", &self.nbias_decap, Nfet01v8)?;
        if self.resistor.connection != Connection::Series {
            return Err(parameter_error(b, "R1 must be a series string"));
        }
        Ok(())
    }

    pub fn schematic(&self) -> Result<Schematic, RoscError> {
        self.validate()?;
        let pnp = self.pnp.build()?.schematic;
        let r1 = self.resistor.build()?.schematic;
        let [vdd, vss, en, pbias, nbias, startup] = ["VDD", "VSS", "EN", "PBIAS", "NBIAS", "STARTUP"].map(net);
        let (gate, e1, e8, top) = (net("NGATE"), net("E1"), net("E8"), net("R1TOP"));
        let (s1, s2) = (net("SU1"), net("SU2"));
        let mut sch = Subckt::new(Self::NAME, Self::ports());
        sch.add_cell("Q", &pnp, &[&e1, &e8, &vss, &vss]);
        // R1 from the second NMOS's source down to the eight emitters
        let taps = chain(&top, &e8, "R1T", self.resistor.segments as usize);
        let mut r1_nets: Vec<&Net> = taps.iter().collect();
        r1_nets.push(&vss);
        sch.add_cell("R1", &r1, &r1_nets);
        let pair = Device::Mos(self.pair);
        let mirror = Device::Mos(self.mirror);
        sch.add("N1", pair, &[&gate, &gate, &e1, &vss]);
        sch.add("N2", pair, &[&pbias, &gate, &top, &vss]);
        sch.add("P1", mirror, &[&pbias, &pbias, &vdd, &vdd]);
        sch.add("P2", mirror, &[&gate, &pbias, &vdd, &vdd]);
        // Two diodes from PBIAS to the NMOS gate conduct while the core is off, when PBIAS sits
        // at VDD and the gate near VSS. Running, PBIAS is at most 0.4 V above the gate, and
        // they pass 23 pA at the most (ff_60, 1.98 V). Diodes of nfet_01v8 W 0.5 L 4 took 60 to
        // 80 ms to start the core at ss_0 and 1.62 V; these lvt diodes take 8 to 16 ms.
        let diode = Device::Mos(self.startup_diode);
        sch.add("S1", diode, &[&pbias, &pbias, &s1, &vss]);
        sch.add("S2", diode, &[&s1, &s1, &s2, &vss]);
        // S4 copies S2's current onto STARTUP, which the reset timer loads with a copy of
        // I_b / 4: STARTUP is low while the start-up branch conducts and rises once it is off.
        sch.add("S4", diode, &[&startup, &s1, &s2, &vss]);
        sch.add("S3", Device::Mos(self.startup_switch), &[&s2, &en, &gate, &vss]);
        sch.add("OFF", Device::Mos(self.disable), &[&pbias, &en, &vdd, &vdd]);
        sch.add("P3", mirror, &[&nbias, &pbias, &vdd, &vdd]);
        sch.add("N3", Device::Mos(self.nbias_diode), &[&nbias, &nbias, &vss, &vss]);
        sch.add("CP", Device::Mos(self.pbias_decap), &[&vdd, &pbias, &vdd, &vdd]);
        sch.add("CN", Device::Mos(self.nbias_decap), &[&vss, &nbias, &vss, &vss]);
        Ok(Schematic { top: sch, parts: vec![pnp, r1] })
    }
}

/// The quiet rail `VDDA` for the charge array: an lvt source follower with its body on VSS,
/// whose gate is a diode stack fed by a copy of I_b and filtered by R and C, and a MOS decap
/// under the rail. A bleeder keeps the follower's current above the array's.
#[derive(Clone, Debug)]
pub struct QuietRail {
    /// The copy of I_b that feeds the stack; the core's mirror device.
    pub copy: Mos,
    /// The gate stack from the top: an lvt diode like the follower, then two nfet diodes.
    pub stack: [Mos; 3],
    pub filter_resistor: Res,
    pub filter_cap: Mos,
    pub follower: Mos,
    pub decap: Mos,
    /// Devices of the NBIAS diode's size in series, from VDDA to VSS.
    pub bleeder: Mos,
    pub bleeder_stack: u32,
}

pub fn quiet_rail() -> Result<QuietRail, RoscError> {
    use DeviceKind::*;
    Ok(QuietRail {
        copy: bias_core()?.mirror,
        stack: [mos(Nfet01v8Lvt, 5.0, 4.0, 1)?, mos(Nfet01v8, 4.0, 4.0, 1)?, mos(Nfet01v8, 4.0, 4.0, 2)?],
        filter_resistor: Res::new(Length::from_um(135.605)?, Multiplier::new(1)?)?,
        filter_cap: mos(Nfet01v8, 10.0, 10.0, 6)?,
        follower: mos(Nfet01v8Lvt, 20.0, 4.0, 4)?,
        decap: mos(Nfet01v8, 10.0, 10.0, 27)?,
        bleeder: Mos { m: Multiplier::new(1)?, ..bias_core()?.nbias_diode },
        bleeder_stack: 2,
    })
}

impl QuietRail {
    pub const NAME: &'static str = "quiet_rail";

    pub fn ports() -> Vec<Net> {
        ["VDD", "VSS", "PBIAS", "NBIAS", "VDDA"].iter().map(|p| net(p)).collect()
    }

    fn validate(&self) -> Result<(), RoscError> {
        use DeviceKind::*;
        let b = Self::NAME;
        expect_kind(b, "the copy", &self.copy, Pfet01v8)?;
        expect_kind(b, "the top of the stack", &self.stack[0], Nfet01v8Lvt)?;
        expect_kind(b, "the follower", &self.follower, Nfet01v8Lvt)?;
        for d in [&self.stack[1], &self.stack[2], &self.filter_cap, &self.decap, &self.bleeder] {
            expect_kind(b, "a stack diode, decap or bleeder", d, Nfet01v8)?;
        }
        if self.bleeder_stack == 0 {
            return Err(parameter_error(b, "the bleeder needs at least one device"));
        }
        Ok(())
    }

    pub fn schematic(&self) -> Result<Schematic, RoscError> {
        self.validate()?;
        let [vdd, vss, pbias, nbias, vdda] = ["VDD", "VSS", "PBIAS", "NBIAS", "VDDA"].map(net);
        let (stack_top, gate) = (net("STACK"), net("VG"));
        let mut sch = Subckt::new(Self::NAME, Self::ports());
        sch.add("PQ", Device::Mos(self.copy), &[&stack_top, &pbias, &vdd, &vdd]);
        let levels = [stack_top.clone(), net("STACK1"), net("STACK2"), vss.clone()];
        for (k, d) in self.stack.iter().enumerate() {
            sch.add(&format!("D{}", k + 1), Device::Mos(*d), &[&levels[k], &levels[k], &levels[k + 1], &vss]);
        }
        sch.add("RF", Device::Res(self.filter_resistor), &[&stack_top, &gate, &vss]);
        sch.add("CF", Device::Mos(self.filter_cap), &[&vss, &gate, &vss, &vss]);
        sch.add("F", Device::Mos(self.follower), &[&vdd, &gate, &vdda, &vss]);
        sch.add("CD", Device::Mos(self.decap), &[&vss, &vdda, &vss, &vss]);
        let nodes = chain(&vdda, &vss, "BLEED", self.bleeder_stack as usize);
        for k in 0..self.bleeder_stack as usize {
            sch.add(&format!("B{}", k + 1), Device::Mos(self.bleeder), &[&nodes[k], &nbias, &nodes[k + 1], &vss]);
        }
        Ok(Schematic { top: sch, parts: vec![] })
    }
}

/// The threshold: a long-L PMOS mirror whose diode of two units is fed with I_b, whose copy of
/// eight units drives R_th to VSS and whose copy of one unit is the divider's input. Every unit
/// is the same stack, so the ratio between the copies is set by matched units alone.
#[derive(Clone, Debug)]
pub struct Threshold {
    /// The NMOS that draws I_b from the mirror's diode; the core's NBIAS diode size.
    pub sink: Mos,
    /// One device of a unit; a unit is `unit_stack` of them in series.
    pub unit: Mos,
    pub unit_stack: u32,
    pub diode_units: u32,
    pub threshold_units: u32,
    pub divider_units: u32,
    pub resistor: ResistorArray,
    pub threshold_decap: Mos,
    pub gate_decap: Mos,
}

pub fn threshold() -> Result<Threshold, RoscError> {
    use DeviceKind::*;
    Ok(Threshold {
        sink: bias_core()?.nbias_diode,
        unit: mos(Pfet01v8, 2.0, 16.0, 1)?,
        unit_stack: 5,
        diode_units: 2,
        threshold_units: 8,
        divider_units: 1,
        resistor: prims::resistor::threshold_resistor()?,
        threshold_decap: mos(Nfet01v8Lvt, 10.0, 10.0, 12)?,
        gate_decap: mos(Pfet01v8, 10.0, 10.0, 1)?,
    })
}

impl Threshold {
    pub const NAME: &'static str = "threshold";

    pub fn ports() -> Vec<Net> {
        ["VDD", "VSS", "NBIAS", "VTH", "IDIV"].iter().map(|p| net(p)).collect()
    }

    fn validate(&self) -> Result<(), RoscError> {
        use DeviceKind::*;
        let b = Self::NAME;
        expect_kind(b, "the sink", &self.sink, Nfet01v8)?;
        expect_kind(b, "the unit", &self.unit, Pfet01v8)?;
        expect_kind(b, "the gate decap", &self.gate_decap, Pfet01v8)?;
        if self.threshold_decap.kind == Pfet01v8 {
            return Err(parameter_error(b, "the threshold decap must be an nfet, with its channel on VSS"));
        }
        if self.unit.m.get() != 1 {
            return Err(parameter_error(b, "the unit is one device; its copies set the multiplier"));
        }
        if [self.unit_stack, self.diode_units, self.threshold_units, self.divider_units].contains(&0) {
            return Err(parameter_error(b, "the stack and every copy need at least one unit"));
        }
        if self.resistor.connection != Connection::Series {
            return Err(parameter_error(b, "R_th must be a series string"));
        }
        Ok(())
    }

    /// `units` unit stacks in parallel from VDD to `drain`; `name` labels their devices.
    fn stack(&self, sch: &mut Subckt, name: &str, units: u32, drain: &Net, gate: &Net) -> Result<(), RoscError> {
        let vdd = net("VDD");
        let nodes = chain(&vdd, drain, name, self.unit_stack as usize);
        for k in 0..self.unit_stack as usize {
            sch.add(&format!("{name}{}", (b'A' + k as u8) as char), times(self.unit, units)?, &[&nodes[k + 1], gate, &nodes[k], &vdd]);
        }
        Ok(())
    }

    pub fn schematic(&self) -> Result<Schematic, RoscError> {
        self.validate()?;
        let rth = self.resistor.build()?.schematic;
        let [vdd, vss, nbias, vth, idiv] = ["VDD", "VSS", "NBIAS", "VTH", "IDIV"].map(net);
        let gate = net("PGATE");
        let mut sch = Subckt::new(Self::NAME, Self::ports());
        sch.add("NS", Device::Mos(self.sink), &[&gate, &nbias, &vss, &vss]);
        self.stack(&mut sch, "PD", self.diode_units, &gate, &gate)?;
        self.stack(&mut sch, "PT", self.threshold_units, &vth, &gate)?;
        self.stack(&mut sch, "PV", self.divider_units, &idiv, &gate)?;
        let taps = chain(&vth, &vss, "RT", self.resistor.segments as usize);
        let mut nets: Vec<&Net> = taps.iter().collect();
        nets.push(&vss);
        sch.add_cell("RTH", &rth, &nets);
        sch.add("CT", Device::Mos(self.threshold_decap), &[&vss, &vth, &vss, &vss]);
        sch.add("CG", Device::Mos(self.gate_decap), &[&vdd, &gate, &vdd, &vdd]);
        Ok(Schematic { top: sch, parts: vec![rth] })
    }
}

/// The charge array's bias: the divider that turns the threshold mirror's one-unit copy into
/// the mirror's reference, the cascode bias, and for each weight group a level stage on the
/// quiet rail and the switch that puts its cascode gate on `VCAS` or on `VDDA`.
#[derive(Clone, Debug)]
pub struct ChargeBias {
    pub weights: Vec<u32>,
    /// One NMOS unit of the divider; every device of the divider is this unit.
    pub unit: Mos,
    pub input_units: u32,
    pub output_units: u32,
    pub cascode_sink_units: u32,
    pub cascode_diode: Mos,
    pub cascode_decap: Mos,
    /// The first inverter, whose gates see the logic's VDD level: small, for its gate
    /// capacitance to the quiet rail.
    pub input_inverter: [Mos; 2],
    pub level_inverter: [Mos; 2],
    pub switch: [Mos; 2],
}

pub fn charge_bias() -> Result<ChargeBias, RoscError> {
    use DeviceKind::*;
    Ok(ChargeBias {
        weights: prims::mirror::charge_mirror()?.weights,
        unit: mos(Nfet01v8, 4.0, 16.0, 1)?,
        input_units: 27,
        output_units: 2,
        cascode_sink_units: 2,
        cascode_diode: mos(Pfet01v8, 0.5, 8.0, 1)?,
        cascode_decap: mos(Pfet01v8, 10.0, 10.0, 3)?,
        input_inverter: [mos(Nfet01v8, 0.42, 0.15, 1)?, mos(Pfet01v8, 0.42, 0.15, 1)?],
        level_inverter: [mos(Nfet01v8, 0.5, 0.5, 1)?, mos(Pfet01v8, 0.5, 0.5, 1)?],
        switch: [mos(Nfet01v8, 0.5, 0.5, 1)?, mos(Pfet01v8, 0.5, 0.5, 1)?],
    })
}

impl ChargeBias {
    pub const NAME: &'static str = "charge_bias";

    fn enable(weight: u32) -> Net {
        net(&format!("EN{weight}"))
    }

    fn cascode_gate(weight: u32) -> Net {
        net(&format!("CG{weight}"))
    }

    pub fn ports(&self) -> Vec<Net> {
        let mut p = vec![net("VDDA"), net("VSS"), net("IDIV")];
        p.extend(self.weights.iter().map(|w| Self::enable(*w)));
        p.extend([net("REF"), net("VCAS")]);
        p.extend(self.weights.iter().map(|w| Self::cascode_gate(*w)));
        p
    }

    fn validate(&self) -> Result<(), RoscError> {
        use DeviceKind::*;
        let b = Self::NAME;
        expect_kind(b, "the divider unit", &self.unit, Nfet01v8)?;
        expect_kind(b, "the cascode diode", &self.cascode_diode, Pfet01v8)?;
        expect_kind(b, "the cascode decap", &self.cascode_decap, Pfet01v8)?;
        for [n, p] in [self.input_inverter, self.level_inverter, self.switch] {
            expect_kind(b, "an inverter's or switch's first device", &n, Nfet01v8)?;
            expect_kind(b, "an inverter's or switch's second device", &p, Pfet01v8)?;
        }
        if self.unit.m.get() != 1 {
            return Err(parameter_error(b, "the divider unit is one device; its copies set the multiplier"));
        }
        if [self.input_units, self.output_units, self.cascode_sink_units].contains(&0) {
            return Err(parameter_error(b, "every divider copy needs at least one unit"));
        }
        if self.weights.is_empty() {
            return Err(parameter_error(b, "needs at least one weight group"));
        }
        Ok(())
    }

    pub fn schematic(&self) -> Result<Schematic, RoscError> {
        self.validate()?;
        let [vdda, vss, idiv, reference, vcas] = ["VDDA", "VSS", "IDIV", "REF", "VCAS"].map(net);
        let mut sch = Subckt::new(Self::NAME, self.ports());
        sch.add("DIN", times(self.unit, self.input_units)?, &[&idiv, &idiv, &vss, &vss]);
        sch.add("DOUT", times(self.unit, self.output_units)?, &[&reference, &idiv, &vss, &vss]);
        sch.add("DCAS", times(self.unit, self.cascode_sink_units)?, &[&vcas, &idiv, &vss, &vss]);
        sch.add("PCAS", Device::Mos(self.cascode_diode), &[&vcas, &vcas, &vdda, &vdda]);
        sch.add("CCAS", Device::Mos(self.cascode_decap), &[&vdda, &vcas, &vdda, &vdda]);
        for w in &self.weights {
            let (en, cg) = (Self::enable(*w), Self::cascode_gate(*w));
            let (low, high) = (net(&format!("ENB{w}")), net(&format!("ENQ{w}")));
            let [n, p] = self.input_inverter;
            sch.add(&format!("IN{w}"), Device::Mos(n), &[&low, &en, &vss, &vss]);
            sch.add(&format!("IP{w}"), Device::Mos(p), &[&low, &en, &vdda, &vdda]);
            let [n, p] = self.level_inverter;
            sch.add(&format!("LN{w}"), Device::Mos(n), &[&high, &low, &vss, &vss]);
            sch.add(&format!("LP{w}"), Device::Mos(p), &[&high, &low, &vdda, &vdda]);
            let [n, p] = self.switch;
            sch.add(&format!("SN{w}"), Device::Mos(n), &[&cg, &high, &vcas, &vss]);
            sch.add(&format!("SP{w}"), Device::Mos(p), &[&cg, &high, &vdda, &vdda]);
        }
        Ok(Schematic { top: sch, parts: vec![] })
    }
}

/// The analog core: every block above and the charge mirror, whose outputs join at `ICHG`.
#[derive(Clone, Debug)]
pub struct RoscCore {
    pub bias: BiasCore,
    pub rail: QuietRail,
    pub threshold: Threshold,
    pub charge: ChargeBias,
    pub mirror: BinaryMirror,
}

pub fn rosc_core() -> Result<RoscCore, RoscError> {
    Ok(RoscCore {
        bias: bias_core()?,
        rail: quiet_rail()?,
        threshold: threshold()?,
        charge: charge_bias()?,
        mirror: prims::mirror::charge_mirror()?,
    })
}

impl RoscCore {
    pub const NAME: &'static str = "rosc_core";

    pub fn ports(&self) -> Vec<Net> {
        let mut p = vec![net("VDD"), net("VSS"), net("EN")];
        p.extend(self.mirror.weights.iter().map(|w| net(&format!("EN{w}"))));
        p.extend(["ICHG", "VTH", "PBIAS", "NBIAS", "STARTUP"].map(net));
        p
    }

    pub fn schematic(&self) -> Result<Schematic, RoscError> {
        if self.charge.weights != self.mirror.weights {
            return Err(parameter_error(Self::NAME, "the charge bias and the mirror have different weight groups"));
        }
        let bias = self.bias.schematic()?;
        let rail = self.rail.schematic()?;
        let threshold = self.threshold.schematic()?;
        let charge = self.charge.schematic()?;
        let mirror = self.mirror.build()?.schematic;
        let [vdd, vss, en, ichg, vth, pbias, nbias, startup] = ["VDD", "VSS", "EN", "ICHG", "VTH", "PBIAS", "NBIAS", "STARTUP"].map(net);
        let (vdda, idiv, reference, vcas) = (net("VDDA"), net("IDIV"), net("REF"), net("VCAS"));
        let enables: Vec<Net> = self.mirror.weights.iter().map(|w| net(&format!("EN{w}"))).collect();
        let gates: Vec<Net> = self.mirror.weights.iter().map(|w| net(&format!("CG{w}"))).collect();
        let mut sch = Subckt::new(Self::NAME, self.ports());
        sch.add_cell("BIAS", &bias.top, &[&vdd, &vss, &en, &pbias, &nbias, &startup]);
        sch.add_cell("RAIL", &rail.top, &[&vdd, &vss, &pbias, &nbias, &vdda]);
        sch.add_cell("TH", &threshold.top, &[&vdd, &vss, &nbias, &vth, &idiv]);
        let mut nets: Vec<&Net> = vec![&vdda, &vss, &idiv];
        nets.extend(enables.iter());
        nets.extend([&reference, &vcas]);
        nets.extend(gates.iter());
        sch.add_cell("CB", &charge.top, &nets);
        let mut nets: Vec<&Net> = vec![&vdda, &vss, &reference, &vcas];
        nets.extend(gates.iter());
        nets.extend(self.mirror.weights.iter().map(|_| &ichg));
        sch.add_cell("CM", &mirror, &nets);
        let mut parts = vec![bias.top];
        parts.extend(bias.parts);
        parts.push(rail.top);
        parts.push(threshold.top);
        parts.extend(threshold.parts);
        parts.push(charge.top);
        parts.push(mirror);
        Ok(Schematic { top: sch, parts })
    }
}

/// The blocks whose schematics `forge` writes: the core's, then the loop's, the tile last.
pub fn schematics() -> Result<Vec<Schematic>, RoscError> {
    let core = rosc_core()?;
    let mut all = vec![core.bias.schematic()?, core.rail.schematic()?, core.threshold.schematic()?, core.charge.schematic()?, core.schematic()?];
    all.extend(crate::looped::rosc()?.blocks()?);
    Ok(all)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_block_writes_its_schematic_with_its_parts() {
        let all = schematics().unwrap();
        let names: Vec<&str> = all.iter().map(|s| s.name()).collect();
        assert_eq!(names, ["bias_core", "quiet_rail", "threshold", "charge_bias", "rosc_core", "comparator", "reset_switch", "reset_timer", "toggle", "logic_row", "rosc"]);
        for s in &all {
            let text = s.spice(s.name()).unwrap();
            for part in &s.parts {
                assert!(text.contains(&format!(".subckt {} ", part.name)), "{} lacks {}", s.name(), part.name);
            }
        }
        let core = all.iter().find(|s| s.name() == "rosc_core").unwrap();
        let ports: Vec<String> = core.top.ports.iter().map(|p| p.to_string()).collect();
        assert_eq!(ports, ["VDD", "VSS", "EN", "EN32", "EN16", "EN8", "EN4", "EN2", "EN1", "ICHG", "VTH", "PBIAS", "NBIAS", "STARTUP"]);
    }

    #[test]
    fn the_threshold_copies_are_whole_units_of_one_stack() {
        let t = threshold().unwrap();
        let sch = t.schematic().unwrap().top;
        let count = |prefix: &str| -> Vec<u32> {
            sch.instances.iter().filter(|i| i.name.starts_with(prefix)).map(|i| i.device.multiplier().get()).collect()
        };
        assert_eq!(count("PT"), [8; 5]);
        assert_eq!(count("PV"), [1; 5]);
        assert_eq!(count("PD"), [2; 5]);
    }

    #[test]
    fn the_divider_is_made_of_one_unit() {
        let c = charge_bias().unwrap();
        let sch = c.schematic().unwrap().top;
        for name in ["DIN", "DOUT", "DCAS"] {
            let i = sch.instances.iter().find(|i| i.name == name).unwrap();
            let sky130::Device::Mos(m) = i.device else { panic!("{name} is no MOS") };
            assert_eq!((m.w, m.l), (c.unit.w, c.unit.l), "{name}");
        }
    }

    #[test]
    fn wrong_devices_and_counts_fail_clearly() {
        let mut t = threshold().unwrap();
        t.divider_units = 0;
        assert_eq!(t.schematic().unwrap_err().to_string(), "threshold: the stack and every copy need at least one unit");
        let mut t = threshold().unwrap();
        t.unit = mos(DeviceKind::Nfet01v8, 2.0, 16.0, 1).unwrap();
        assert!(t.schematic().unwrap_err().to_string().contains("the unit must be sky130_fd_pr__pfet_01v8"));
        let mut b = bias_core().unwrap();
        b.resistor.connection = Connection::Parallel;
        assert_eq!(b.schematic().unwrap_err().to_string(), "bias_core: R1 must be a series string");
        let mut q = quiet_rail().unwrap();
        q.follower = mos(DeviceKind::Nfet01v8, 20.0, 4.0, 4).unwrap();
        assert!(q.schematic().is_err());
        let mut c = charge_bias().unwrap();
        c.unit = mos(DeviceKind::Nfet01v8, 4.0, 16.0, 2).unwrap();
        assert!(c.schematic().is_err());
        let mut core = rosc_core().unwrap();
        core.charge.weights.pop();
        assert!(core.schematic().unwrap_err().to_string().contains("different weight groups"));
    }
}
