//! The hand analysis of the oscillator, from the sizes in the descriptions alone.
//!
//! f = N I_u / (2 C_T V_th) with V_th = I_th R_th and I_u = I_th / K, so f = N / (2 K R_th C_T).

use crate::blocks::RoscCore;
use crate::parameter_error;
use crate::RoscError;
use prims::resistor::ResistorArray;
use sky130::{DeviceKind, Mos};
use std::fmt::Write;

pub const CODES: u32 = 8;
pub const LOWEST_HZ: f64 = 15.3;
pub const HIGHEST_HZ: f64 = 23.8;
pub const TEMPERATURES: [f64; 3] = [0.0, 27.0, 60.0];

/// The kit's res_xhigh_po_0p35 at W 0.35 um: sheet resistance over the effective width, the
/// body shortened by dl, a contact head at each end, and the body's coefficients about 25 C.
const SHEET_OHM: f64 = 2000.0;
const BODY_DL_UM: f64 = 0.0592;
const HEAD_OHM_UM: f64 = 188.2;
const HEAD_WIDTH_UM: f64 = 1.41;
const TC1: f64 = -1.47e-3 - 5e-7 * SHEET_OHM;
const TC2: f64 = 2.7e-6;
const TC_REFERENCE_C: f64 = 25.0;

/// cap_mim_m3_1: 2 fF/um2 over the plate grown by 0.15 um a side, as the kit's model computes.
const MIM_F_PER_UM2: f64 = 2.0e-15;
const MIM_GROWTH_UM: f64 = 0.15;

/// Threshold mismatch of the kit, mV um.
const AVT_NFET_MV_UM: f64 = 3.36;
const AVT_PFET_MV_UM: f64 = 5.86;

/// Slope factor and specific current per square at tt and 27 C, from the gate moves of the
/// diodes in doc/study/gm_over_id.sp: weak-inversion gm/Id of 26.11 /V (nfet) and 28.43 /V
/// (pfet), and 20.33 /V for an nfet of W/L 1/15 at 20 nA and 13.03 /V for the threshold unit
/// (pfet W/L 2/60 at 10 nA).
const SLOPE_NFET: f64 = 1.481;
const SLOPE_PFET: f64 = 1.360;
const SPECIFIC_NFET_A: f64 = 822e-9;
const SPECIFIC_PFET_A: f64 = 116e-9;

/// Gate oxide of nfet_01v8 (toxe 4.148 nm) and its gate-drain overlap, from the kit's tt model.
const COX_NFET_F_PER_UM2: f64 = 3.9 * 8.854e-12 / 4.148e-9 * 1e-12;
const CGDO_NFET_F_PER_UM: f64 = 2.449e-10 * 1e-6;
/// Threshold of nfet_01v8 at zero body bias, vth0 of the tt model.
const VT_NFET: f64 = 0.519;
const SUPPLY: f64 = 1.8;

const BOLTZMANN: f64 = 1.380649e-23;
const CHARGE: f64 = 1.602176634e-19;

pub fn thermal_voltage(celsius: f64) -> f64 {
    BOLTZMANN * (celsius + 273.15) / CHARGE
}

/// How the xhigh_po body follows temperature.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum Resistors {
    /// As ngspice 45 simulates the kit: no coefficient on the body (design review finding 14).
    Flat,
    /// With the kit's tc1 and tc2 about 25 C.
    Kit,
}

/// One xhigh_po segment of body length `l_um`, at 25 C.
pub fn segment_ohm(l_um: f64) -> f64 {
    let width = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35);
    SHEET_OHM * (l_um - BODY_DL_UM) / width + 2.0 * HEAD_OHM_UM / (width + HEAD_WIDTH_UM)
}

fn string_ohm(array: &ResistorArray) -> f64 {
    array.segments as f64 * segment_ohm(array.segment_length.um())
}

/// A ratio stage's unit: one device, `stack` of them in series, carrying `current` a unit.
#[derive(Copy, Clone, Debug, PartialEq)]
pub struct Unit {
    pub device: Mos,
    pub stack: u32,
    pub current: f64,
}

impl Unit {
    /// gm/Id at 27 C by the EKV interpolation: 1 / (n kT/q) x 2 / (1 + sqrt(1 + 4 IC)).
    pub fn gm_over_id(&self) -> f64 {
        let (n, specific) = match self.device.kind {
            DeviceKind::Pfet01v8 => (SLOPE_PFET, SPECIFIC_PFET_A),
            _ => (SLOPE_NFET, SPECIFIC_NFET_A),
        };
        let squares = self.device.w.um() / (self.device.l.um() * self.stack as f64);
        let ic = self.current / (specific * squares);
        1.0 / (n * thermal_voltage(27.0)) * 2.0 / (1.0 + (1.0 + 4.0 * ic).sqrt())
    }

    /// The spread of one unit's current, in per cent: gm/Id times A_vt over the root of its gate area.
    pub fn sigma_pct(&self) -> f64 {
        let avt = if self.device.kind == DeviceKind::Pfet01v8 { AVT_PFET_MV_UM } else { AVT_NFET_MV_UM };
        let area = self.device.w.um() * self.device.l.um() * self.stack as f64;
        100.0 * self.gm_over_id() * avt * 1e-3 / area.sqrt()
    }
}

/// The design's own figures that the analysis needs, each read from a description.
#[derive(Clone, Debug, PartialEq)]
pub struct Parameters {
    /// R1 and R_th at 25 C, ohm.
    pub r1_ohm: f64,
    pub threshold_ohm: f64,
    pub capacitance_farad: f64,
    /// Emitter area ratio of the PNP array.
    pub pnp_ratio: f64,
    /// Copies of the threshold mirror, in units: its diode, the copy into R_th, the copy into
    /// the divider; the diode is fed with I_b.
    pub diode_units: u32,
    pub threshold_units: u32,
    pub divider_units: u32,
    /// The divider's input and output, in units.
    pub input_units: u32,
    pub output_units: u32,
    pub cascode_sink_units: u32,
    /// The mirror's reference and weight groups, in units.
    pub reference_units: u32,
    pub weights: Vec<u32>,
    pub threshold_unit: Unit,
    pub divider_unit: Unit,
    pub mirror_unit: Unit,
    /// Devices of the NBIAS diode's size that the bleeder stacks, and the multipliers of both.
    pub bleeder_fraction: f64,
}

impl Parameters {
    pub fn of(core: &RoscCore) -> Result<Parameters, RoscError> {
        let cap = prims::mim::timing_capacitor()?;
        let plate = cap.unit.um() + MIM_GROWTH_UM;
        let units = (cap.columns * cap.rows) as f64;
        let t = &core.threshold;
        let c = &core.charge;
        let m = &core.mirror;
        let ptat = thermal_voltage(27.0) * 8f64.ln() / string_ohm(&core.bias.resistor);
        let divider_current = ptat * t.divider_units as f64 / t.diode_units as f64;
        let reference = divider_current * c.output_units as f64 / c.input_units as f64;
        let nbias = core.bias.nbias_diode;
        let bleeder = core.rail.bleeder;
        let squares = |d: &Mos, stack: u32| d.m.get() as f64 * d.w.um() / (d.l.um() * stack as f64);
        Ok(Parameters {
            r1_ohm: string_ohm(&core.bias.resistor),
            threshold_ohm: string_ohm(&t.resistor),
            capacitance_farad: units * MIM_F_PER_UM2 * plate * plate,
            pnp_ratio: 8.0,
            diode_units: t.diode_units,
            threshold_units: t.threshold_units,
            divider_units: t.divider_units,
            input_units: c.input_units,
            output_units: c.output_units,
            cascode_sink_units: c.cascode_sink_units,
            reference_units: m.reference,
            weights: m.weights.clone(),
            threshold_unit: Unit { device: t.unit, stack: t.unit_stack, current: ptat / t.diode_units as f64 },
            divider_unit: Unit { device: c.unit, stack: 1, current: reference / c.output_units as f64 },
            mirror_unit: Unit {
                device: Mos { m: units::Multiplier::new(1)?, kind: DeviceKind::Pfet01v8, w: m.unit_w, l: m.unit_l },
                stack: 1,
                current: reference / m.reference as f64,
            },
            bleeder_fraction: squares(&bleeder, core.rail.bleeder_stack) / squares(&nbias, 1),
        })
    }
}

/// A row of a budget: what it is and its figure.
pub type Line = (String, f64);

#[derive(Clone, Debug)]
pub struct Analysis {
    pub parameters: Parameters,
}

/// What the loop adds to each ramp, from the sizes of the comparator, reset switch and timer.
#[derive(Clone, Debug, PartialEq)]
pub struct LoopTerms {
    /// Gate area of the comparator's gain device, um2, and the pair's tail current over I_b.
    pub gain_gate_um2: f64,
    pub tail_over_bias: f64,
    /// The reset switch device on the ramp: W and L in um.
    pub switch_w_um: f64,
    pub switch_l_um: f64,
    /// The timer's capacitor gate area, um2, its charging current over I_b, and the gate area
    /// of the Schmitt trigger's input devices on the same node.
    pub timer_gate_um2: f64,
    pub timer_over_bias: f64,
    pub schmitt_gate_um2: f64,
    /// The start hold's capacitor gate area, um2, its charging current over I_b, and the gate
    /// area of the inverter that reads it.
    pub hold_gate_um2: f64,
    pub hold_over_bias: f64,
    pub hold_reader_gate_um2: f64,
}

impl LoopTerms {
    pub fn of(tile: &crate::looped::Rosc) -> LoopTerms {
        let area = |m: &Mos| m.w.um() * m.l.um() * m.m.get() as f64;
        let c = &tile.comparator;
        let core_mirror = tile.core.bias.mirror;
        let ratio = |m: &Mos| (m.w.um() * m.m.get() as f64 / m.l.um()) / (core_mirror.w.um() * core_mirror.m.get() as f64 / core_mirror.l.um());
        LoopTerms {
            gain_gate_um2: area(&c.gain),
            tail_over_bias: ratio(&c.tail),
            switch_w_um: tile.switch.device.w.um(),
            switch_l_um: tile.switch.device.l.um(),
            timer_gate_um2: area(&tile.timer.capacitor),
            timer_over_bias: ratio(&tile.timer.source),
            schmitt_gate_um2: 2.0 * (area(&tile.timer.schmitt.n) + area(&tile.timer.schmitt.p)),
            hold_gate_um2: area(&tile.timer.hold_capacitor),
            hold_over_bias: ratio(&tile.timer.hold_source) / tile.timer.hold_stack as f64,
            hold_reader_gate_um2: area(&tile.timer.inverter[0]) + area(&tile.timer.inverter[1]),
        }
    }

    /// The charge the switch releases onto the ramp when it opens, over C_T. Each device's
    /// channel charge at VDD on the gate splits between its two ends. The ramp-side device
    /// gives half of its own to the ramp, and the node between the two devices takes the other
    /// half and half of the lower device's, which the two devices, closing together, share out
    /// between the ramp and VSS. With equal devices that is one device's channel charge, and
    /// the ramp-side device's gate-drain overlap swinging by VDD adds to it. The ramp starts
    /// this far below zero.
    pub fn released_v(&self, capacitance: f64) -> f64 {
        let channel = COX_NFET_F_PER_UM2 * self.switch_w_um * self.switch_l_um * (SUPPLY - VT_NFET);
        -(channel + CGDO_NFET_F_PER_UM * self.switch_w_um * SUPPLY) / capacitance
    }

    /// The timer's charge time after the comparator falls: its capacitor, inverted above the
    /// nfet threshold, and the Schmitt trigger's input gates, charged by its copy of I_b to the
    /// trigger's upper threshold. With the output high, the trigger's feedback device holds
    /// its lower stack's middle node near VDD less a threshold, so the input must rise about
    /// half way from V_T to VDD, (VDD + V_T) / 2, to pull that node down.
    pub fn timer_s(&self, bias: f64) -> f64 {
        let upper = (SUPPLY + VT_NFET) / 2.0;
        let charge = COX_NFET_F_PER_UM2 * (self.timer_gate_um2 * (upper - VT_NFET) + self.schmitt_gate_um2 * upper);
        charge / (self.timer_over_bias * bias)
    }

    /// The start hold's length once the bias core's start-up branch has turned off: its node,
    /// an nfet capacitor inverted above the threshold and an inverter's gates, charged by the
    /// copy of I_b / 64 to half of VDD, where the inverter switches.
    pub fn start_hold_s(&self, bias: f64) -> f64 {
        let trip = SUPPLY / 2.0;
        let charge = COX_NFET_F_PER_UM2 * (self.hold_gate_um2 * (trip - VT_NFET) + self.hold_reader_gate_um2 * trip);
        charge / (self.hold_over_bias * bias)
    }

    /// The comparator's delay on a ramp of `slope` V/s: the first stage's output current grows
    /// as gm (V_ramp - V_th), and the gain device trips once its gate has risen by n U_T ln 2
    /// (twice the gain load's current), which takes sqrt(2 C ln2 n U_T / (gm slope)). C is the
    /// gain device's whole gate capacitance, which overstates it in weak inversion and leaves
    /// out the Miller term.
    pub fn delay_s(&self, bias: f64, slope: f64) -> f64 {
        let gate = COX_NFET_F_PER_UM2 * self.gain_gate_um2;
        let nut = SLOPE_NFET * thermal_voltage(27.0);
        let gm = self.tail_over_bias * bias / 2.0 / (SLOPE_PFET * thermal_voltage(27.0));
        (2.0 * gate * 2f64.ln() * nut / (gm * slope)).sqrt()
    }
}

impl Analysis {
    pub fn of(core: &RoscCore) -> Result<Analysis, RoscError> {
        Analysis::new(Parameters::of(core)?)
    }

    pub fn new(parameters: Parameters) -> Result<Analysis, RoscError> {
        let p = &parameters;
        let block = "analysis";
        for (what, value) in [("R1", p.r1_ohm), ("R_th", p.threshold_ohm)] {
            if !(value > 0.0 && value.is_finite()) {
                return Err(parameter_error(block, format!("{what} must be a positive resistance, got {value} ohm")));
            }
        }
        if !(p.capacitance_farad > 0.0 && p.capacitance_farad.is_finite()) {
            return Err(parameter_error(block, format!("the timing capacitance must be positive, got {} F", p.capacitance_farad)));
        }
        if !(p.pnp_ratio > 1.0) {
            return Err(parameter_error(block, format!("the PNP ratio must be above 1, got {}", p.pnp_ratio)));
        }
        let counts = [p.diode_units, p.threshold_units, p.divider_units, p.input_units, p.output_units, p.reference_units];
        if counts.contains(&0) || p.weights.is_empty() {
            return Err(parameter_error(block, "every ratio needs at least one unit on each side"));
        }
        let analysis = Analysis { parameters };
        for code in 0..CODES {
            let n = analysis.units(code)?;
            if n > analysis.parameters.weights.iter().sum::<u32>() {
                return Err(parameter_error(block, format!("code {code} needs {n} units, more than the weight groups hold")));
            }
        }
        Ok(analysis)
    }

    /// The rate step between codes: eight codes from 15.3 to 23.8 Hz.
    pub fn ratio() -> f64 {
        (HIGHEST_HZ / LOWEST_HZ).powf(1.0 / (CODES - 1) as f64)
    }

    fn check_code(code: u32) -> Result<(), RoscError> {
        if code >= CODES {
            return Err(parameter_error("analysis", format!("code {code} is outside 0 to {}", CODES - 1)));
        }
        Ok(())
    }

    pub fn nominal_hz(code: u32) -> Result<f64, RoscError> {
        Self::check_code(code)?;
        Ok(LOWEST_HZ * Self::ratio().powi(code as i32))
    }

    /// Units on at a code: the code-0 count, the reference's, times the ratio to the code, rounded.
    pub fn units(&self, code: u32) -> Result<u32, RoscError> {
        Self::check_code(code)?;
        Ok((self.parameters.reference_units as f64 * Self::ratio().powi(code as i32)).round() as u32)
    }

    /// The weight groups that make up a count, largest first.
    pub fn groups(&self, units: u32) -> Vec<u32> {
        let mut left = units;
        let mut on = Vec::new();
        for w in &self.parameters.weights {
            if *w <= left {
                on.push(*w);
                left -= w;
            }
        }
        on
    }

    pub fn resistance(&self, ohm_at_25: f64, celsius: f64, resistors: Resistors) -> f64 {
        match resistors {
            Resistors::Flat => ohm_at_25,
            Resistors::Kit => {
                let dt = celsius - TC_REFERENCE_C;
                ohm_at_25 * (1.0 + TC1 * dt + TC2 * dt * dt)
            }
        }
    }

    /// I_b = (kT/q) ln 8 / R1.
    pub fn bias_current(&self, celsius: f64, resistors: Resistors) -> f64 {
        thermal_voltage(celsius) * self.parameters.pnp_ratio.ln() / self.resistance(self.parameters.r1_ohm, celsius, resistors)
    }

    pub fn threshold_current(&self, celsius: f64, resistors: Resistors) -> f64 {
        let p = &self.parameters;
        self.bias_current(celsius, resistors) * p.threshold_units as f64 / p.diode_units as f64
    }

    pub fn threshold_voltage(&self, celsius: f64, resistors: Resistors) -> f64 {
        self.threshold_current(celsius, resistors) * self.resistance(self.parameters.threshold_ohm, celsius, resistors)
    }

    /// K = I_th / I_u.
    pub fn k(&self) -> f64 {
        let p = &self.parameters;
        p.threshold_units as f64 / p.divider_units as f64 * p.input_units as f64 / p.output_units as f64 * p.reference_units as f64
    }

    pub fn unit_current(&self, celsius: f64, resistors: Resistors) -> f64 {
        self.threshold_current(celsius, resistors) / self.k()
    }

    pub fn charge_current(&self, code: u32, celsius: f64, resistors: Resistors) -> Result<f64, RoscError> {
        Ok(self.units(code)? as f64 * self.unit_current(celsius, resistors))
    }

    /// f = N / (2 K R_th C_T).
    pub fn frequency(&self, code: u32, celsius: f64, resistors: Resistors) -> Result<f64, RoscError> {
        let r = self.resistance(self.parameters.threshold_ohm, celsius, resistors);
        Ok(self.units(code)? as f64 / (2.0 * self.k() * r * self.parameters.capacitance_farad))
    }

    /// f with the loop's terms: each ramp runs from the released voltage to V_th, then waits
    /// for the comparator's delay and the reset. At 27 C, resistors flat.
    pub fn frequency_with_loop(&self, code: u32, terms: &LoopTerms) -> Result<f64, RoscError> {
        let c = self.parameters.capacitance_farad;
        let vth = self.threshold_voltage(27.0, Resistors::Flat);
        let ic = self.charge_current(code, 27.0, Resistors::Flat)?;
        let ib = self.bias_current(27.0, Resistors::Flat);
        let charge = c * (vth - terms.released_v(c)) / ic;
        let delay = terms.delay_s(ib, ic / c);
        Ok(1.0 / (2.0 * (charge + delay + terms.timer_s(ib))))
    }

    pub fn error_pct(&self, code: u32, celsius: f64, resistors: Resistors) -> Result<f64, RoscError> {
        Ok(100.0 * (self.frequency(code, celsius, resistors)? / Self::nominal_hz(code)? - 1.0))
    }

    /// Supply current of the built blocks at 27 C, by branch, in A.
    pub fn supply_current(&self, code: u32) -> Result<Vec<Line>, RoscError> {
        let p = &self.parameters;
        let ib = self.bias_current(27.0, Resistors::Flat);
        let reference = self.unit_current(27.0, Resistors::Flat) * p.reference_units as f64;
        let divider_unit = reference / p.output_units as f64;
        Ok(vec![
            ("bias core, two branches and the NBIAS diode".into(), 3.0 * ib),
            ("threshold mirror diode".into(), ib),
            ("threshold branch".into(), self.threshold_current(27.0, Resistors::Flat)),
            ("divider input".into(), ib * p.divider_units as f64 / p.diode_units as f64),
            ("quiet rail gate stack".into(), ib),
            ("quiet rail bleeder".into(), ib * p.bleeder_fraction),
            ("charge array reference and cascode bias".into(), reference + divider_unit * p.cascode_sink_units as f64),
            (format!("charging current at code {code}"), self.charge_current(code, 27.0, Resistors::Flat)?),
        ])
    }

    /// Spread of f at code 0 by contributor, sigma in per cent.
    pub fn mismatch(&self) -> Vec<Line> {
        let p = &self.parameters;
        let pair = |unit: &Unit, a: u32, b: u32| unit.sigma_pct() * (1.0 / a as f64 + 1.0 / b as f64).sqrt();
        let code0 = self.units(0).unwrap_or(p.reference_units);
        vec![
            ("threshold copy against the divider input".into(), pair(&p.threshold_unit, p.threshold_units, p.divider_units)),
            ("divider output against its input".into(), pair(&p.divider_unit, p.output_units, p.input_units)),
            ("code-0 group against the mirror's reference".into(), pair(&p.mirror_unit, code0, p.reference_units)),
        ]
    }

    pub fn root_sum_square(lines: &[Line]) -> f64 {
        lines.iter().map(|(_, v)| v * v).sum::<f64>().sqrt()
    }

    /// The code whose error is largest in size, and that error; the lower code on a tie.
    pub fn worst_code(errors: &[f64]) -> Option<(u32, f64)> {
        let mut worst: Option<(u32, f64)> = None;
        for (code, e) in errors.iter().enumerate() {
            if worst.map_or(true, |(_, w)| e.abs() > w.abs()) {
                worst = Some((code as u32, *e));
            }
        }
        worst
    }

    /// The tables that `forge analysis` prints.
    pub fn report(&self) -> Result<String, RoscError> {
        let p = &self.parameters;
        let mut s = String::new();
        let na = |a: f64| a * 1e9;
        writeln!(s, "# Hand analysis of rosc_core\n").unwrap();
        writeln!(s, "Written by forge analysis from the descriptions; no simulation is read. Temperatures in C.\n").unwrap();
        writeln!(s, "| figure | value |\n|---|---|").unwrap();
        writeln!(s, "| R1 at 25 C | {:.4} MOhm |", p.r1_ohm * 1e-6).unwrap();
        writeln!(s, "| R_th at 25 C | {:.4} MOhm |", p.threshold_ohm * 1e-6).unwrap();
        writeln!(s, "| C_T | {:.3} pF |", p.capacitance_farad * 1e12).unwrap();
        writeln!(s, "| I_b = (kT/q) ln 8 / R1 at 27 C | {:.3} nA |", na(self.bias_current(27.0, Resistors::Flat))).unwrap();
        writeln!(s, "| I_th = ({} / {}) I_b | {:.3} nA |", p.threshold_units, p.diode_units, na(self.threshold_current(27.0, Resistors::Flat))).unwrap();
        writeln!(s, "| V_th = I_th R_th at 27 C | {:.4} V |", self.threshold_voltage(27.0, Resistors::Flat)).unwrap();
        writeln!(s, "| K = ({} / {}) x ({} / {}) x {} | {:.0} |", p.threshold_units, p.divider_units, p.input_units, p.output_units, p.reference_units, self.k()).unwrap();
        writeln!(s, "| I_u at 27 C | {:.3} pA |", self.unit_current(27.0, Resistors::Flat) * 1e12).unwrap();
        for code in [0, CODES - 1] {
            writeln!(s, "| I_c at code {code}, 27 C | {:.4} nA |", na(self.charge_current(code, 27.0, Resistors::Flat)?)).unwrap();
        }

        writeln!(s, "\n## Codes\n").unwrap();
        writeln!(s, "f = N / (2 K R_th C_T). Flat: the xhigh_po body held flat, as sign-off simulates it. Kit: the kit's tc1 {TC1:.3e} and tc2 {TC2:.1e} about 25 C.\n").unwrap();
        writeln!(s, "| code | N | groups | nominal Hz | flat 0 | flat 27 | flat 60 | kit 0 | kit 27 | kit 60 | error at 27, flat |").unwrap();
        writeln!(s, "|---|---|---|---|---|---|---|---|---|---|---|").unwrap();
        let mut errors = Vec::new();
        for code in 0..CODES {
            let n = self.units(code)?;
            let groups: Vec<String> = self.groups(n).iter().map(|g| g.to_string()).collect();
            let mut row = format!("| {code} | {n} | {} | {:.3} |", groups.join(" + "), Self::nominal_hz(code)?);
            for resistors in [Resistors::Flat, Resistors::Kit] {
                for t in TEMPERATURES {
                    write!(row, " {:.3} |", self.frequency(code, t, resistors)?).unwrap();
                }
            }
            let e = self.error_pct(code, 27.0, Resistors::Flat)?;
            errors.push(e);
            writeln!(s, "{row} {e:+.2}% |").unwrap();
        }
        if let Some((code, e)) = Self::worst_code(&errors) {
            writeln!(s, "\nLargest error at 27 C, resistors flat: code {code}, {e:+.2}%.").unwrap();
        }

        writeln!(s, "\n## Supply current at 27 C, code {}\n", CODES - 1).unwrap();
        writeln!(s, "| branch | nA |\n|---|---|").unwrap();
        let lines = self.supply_current(CODES - 1)?;
        for (what, amps) in &lines {
            writeln!(s, "| {what} | {:.2} |", na(*amps)).unwrap();
        }
        let total: f64 = lines.iter().map(|(_, a)| a).sum();
        writeln!(s, "| total of the blocks built | {:.1} |", na(total)).unwrap();
        writeln!(s, "\nThe comparator, reset timer, toggle and logic row are not in this sum.").unwrap();

        writeln!(s, "\n## Mismatch of f at code 0\n").unwrap();
        writeln!(s, "| contributor | unit | gm/Id (1/V) | sigma of a unit | sigma of f |\n|---|---|---|---|---|").unwrap();
        let units = [&p.threshold_unit, &p.divider_unit, &p.mirror_unit];
        let lines = self.mismatch();
        for ((what, sigma), unit) in lines.iter().zip(units) {
            let stack = if unit.stack > 1 { format!(", {} in series", unit.stack) } else { String::new() };
            writeln!(
                s,
                "| {what} | {} W {} L {}{stack} at {:.3} nA | {:.1} | {:.2}% | {:.2}% |",
                unit.device.kind.model_name().trim_start_matches("sky130_fd_pr__"),
                unit.device.w,
                unit.device.l,
                na(unit.current),
                unit.gm_over_id(),
                unit.sigma_pct(),
                sigma
            )
            .unwrap();
        }
        writeln!(s, "| root sum of squares | | | | {:.2}% |", Self::root_sum_square(&lines)).unwrap();
        writeln!(s, "\nThe comparator's offset and the matching of R_th and C_T are not in this sum.").unwrap();
        Ok(s)
    }

    /// The loop's terms at codes 0 and 7, and the rate with them.
    pub fn loop_report(&self, terms: &LoopTerms) -> Result<String, RoscError> {
        let mut s = String::new();
        let c = self.parameters.capacitance_farad;
        let ib = self.bias_current(27.0, Resistors::Flat);
        writeln!(s, "\n## Loop at 27 C\n").unwrap();
        writeln!(s, "| figure | code 0 | code {} |\n|---|---|---|", CODES - 1).unwrap();
        let mut rows: Vec<(String, [f64; 2])> = vec![];
        let mut per_code = |what: &str, f: &dyn Fn(u32) -> Result<f64, RoscError>| -> Result<(), RoscError> {
            rows.push((what.to_string(), [f(0)?, f(CODES - 1)?]));
            Ok(())
        };
        per_code("ramp slope, V/ms", &|code| Ok(self.charge_current(code, 27.0, Resistors::Flat)? / c * 1e-3))?;
        per_code("comparator delay, us", &|code| Ok(terms.delay_s(ib, self.charge_current(code, 27.0, Resistors::Flat)? / c) * 1e6))?;
        per_code("timer after the comparator falls, us", &|_| Ok(terms.timer_s(ib) * 1e6))?;
        per_code("phase 1 closed to phase 2 open, us", &|_| Ok(terms.timer_s(ib) * 1e6))?;
        per_code("start hold after the start-up branch turns off, ms", &|_| Ok(terms.start_hold_s(ib) * 1e3))?;
        per_code("ramp start from the released charge, mV", &|_| Ok(terms.released_v(c) * 1e3))?;
        per_code("f without the loop, Hz", &|code| self.frequency(code, 27.0, Resistors::Flat))?;
        per_code("f with the loop, Hz", &|code| self.frequency_with_loop(code, terms))?;
        for (what, [a, b]) in rows {
            writeln!(s, "| {what} | {a:.4} | {b:.4} |").unwrap();
        }
        writeln!(s, "\nThe comparator's recovery before the timer starts is not counted; the codes bench prints the whole reset.").unwrap();
        writeln!(s, "Phase 1 is open while the comparator is high, and phase 2 opens when the timer ends the reset, so OUT changes at the end of the reset and the period is as above. The start hold adds to the first ramp alone.").unwrap();
        Ok(s)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn analysis() -> Analysis {
        Analysis::of(&crate::blocks::rosc_core().unwrap()).unwrap()
    }

    #[test]
    fn the_code_table_steps_geometrically_from_15_3_hz() {
        for code in 0..CODES {
            let want = 15.3 * 1.06515f64.powi(code as i32);
            assert!((Analysis::nominal_hz(code).unwrap() / want - 1.0).abs() < 1e-4, "code {code}");
        }
        let a = analysis();
        let n: Vec<u32> = (0..CODES).map(|c| a.units(c).unwrap()).collect();
        assert_eq!(n, [32, 34, 36, 39, 41, 44, 47, 50]);
        assert_eq!(a.groups(50), [32, 16, 2]);
        assert_eq!(a.groups(39), [32, 4, 2, 1]);
        // the rounding of N stays within 0.9% of the geometric step
        for code in 0..CODES {
            let exact = 32.0 * Analysis::ratio().powi(code as i32);
            assert!((n[code as usize] as f64 / exact - 1.0).abs() < 0.009, "code {code}");
        }
    }

    #[test]
    fn the_rate_follows_k_r_th_and_c_t() {
        let a = analysis();
        assert_eq!(a.k(), 3456.0);
        // f = N / (2 K R_th C_T) by hand, with R_th of 10 segments of 1 MOhm and C_T of
        // 60 units of (15.7 + 0.15) um squared at 2 fF/um2
        let c = 60.0 * 2e-15 * 15.85f64.powi(2);
        let by_hand = 32.0 / (2.0 * 3456.0 * 10.0e6 * c);
        let f = a.frequency(0, 27.0, Resistors::Flat).unwrap();
        assert!((f / by_hand - 1.0).abs() < 1e-4, "{f} Hz against {by_hand} Hz");
        // I_u, the threshold and the charging current agree with f
        let vth = a.threshold_voltage(27.0, Resistors::Flat);
        let ic = a.charge_current(0, 27.0, Resistors::Flat).unwrap();
        assert!((ic / (2.0 * c * vth) / f - 1.0).abs() < 1e-9);
        // the kit's coefficient slows the rate where R_th rises, at 0 C
        assert!(a.frequency(0, 0.0, Resistors::Kit).unwrap() < a.frequency(0, 0.0, Resistors::Flat).unwrap());
        assert!(a.frequency(0, 60.0, Resistors::Kit).unwrap() > a.frequency(0, 60.0, Resistors::Flat).unwrap());
    }

    #[test]
    fn bad_parameters_fail_with_clear_errors() {
        let good = analysis().parameters;
        let mut p = good.clone();
        p.capacitance_farad = 0.0;
        assert_eq!(Analysis::new(p).unwrap_err().to_string(), "analysis: the timing capacitance must be positive, got 0 F");
        let mut p = good.clone();
        p.threshold_ohm = -1e7;
        assert_eq!(Analysis::new(p).unwrap_err().to_string(), "analysis: R_th must be a positive resistance, got -10000000 ohm");
        let mut p = good.clone();
        p.r1_ohm = f64::NAN;
        assert!(Analysis::new(p).is_err());
        let mut p = good.clone();
        p.output_units = 0;
        assert!(Analysis::new(p).is_err());
        let mut p = good;
        p.weights = vec![32, 8];
        assert!(Analysis::new(p).unwrap_err().to_string().contains("more than the weight groups hold"));
        let a = analysis();
        assert_eq!(a.frequency(8, 27.0, Resistors::Flat).unwrap_err().to_string(), "analysis: code 8 is outside 0 to 7");
        assert!(a.units(8).is_err());
        assert!(Analysis::nominal_hz(8).is_err());
    }

    #[test]
    fn the_worst_code_is_the_largest_error_in_either_order() {
        let small_first = [0.5, -3.0, 1.0, 2.9];
        let large_first = [-3.0, 0.5, 2.9, 1.0];
        assert_eq!(Analysis::worst_code(&small_first), Some((1, -3.0)));
        assert_eq!(Analysis::worst_code(&large_first), Some((0, -3.0)));
        // a positive error larger than a negative one, in both orders
        assert_eq!(Analysis::worst_code(&[-1.0, 1.5]), Some((1, 1.5)));
        assert_eq!(Analysis::worst_code(&[1.5, -1.0]), Some((0, 1.5)));
        assert_eq!(Analysis::worst_code(&[]), None);
        // two designs whose worst codes differ, judged in both orders
        let a = analysis();
        let mut slow = a.parameters.clone();
        slow.capacitance_farad *= 1.2;
        let slow = Analysis::new(slow).unwrap();
        let errors = |x: &Analysis| (0..CODES).map(|c| x.error_pct(c, 27.0, Resistors::Flat).unwrap()).collect::<Vec<f64>>();
        let (_, e_design) = Analysis::worst_code(&errors(&a)).unwrap();
        let (_, e_slow) = Analysis::worst_code(&errors(&slow)).unwrap();
        assert!(e_slow < -15.0 && e_design.abs() < 3.0, "{e_design}% and {e_slow}%");
    }

    #[test]
    fn the_mismatch_budget_follows_pelgrom_at_the_unit_currents() {
        let a = analysis();
        let lines = a.mismatch();
        // a weak-inversion nfet unit of 64 um2 at about 0.18 nA, two against 27: gm/Id near
        // 1 / (n kT/q)
        let divider = a.parameters.divider_unit;
        assert!((divider.gm_over_id() - 26.1).abs() < 0.5, "{}", divider.gm_over_id());
        let by_hand = 100.0 * 26.1 * 3.36e-3 / 64f64.sqrt() * (1.0 / 2.0 + 1.0 / 27.0f64).sqrt();
        assert!((lines[1].1 / by_hand - 1.0).abs() < 0.03, "{} against {by_hand}", lines[1].1);
        // the threshold unit runs in moderate inversion, below the weak-inversion gm/Id
        let t = a.parameters.threshold_unit.gm_over_id();
        assert!(t > 10.0 && t < 16.0, "{t}");
        let total = Analysis::root_sum_square(&lines);
        assert!(total > 1.0 && total < 3.0, "{total}");
    }

    #[test]
    fn the_report_has_every_table() {
        let text = analysis().report().unwrap();
        for heading in ["## Codes", "## Supply current", "## Mismatch", "| 7 | 50 | 32 + 16 + 2 |"] {
            assert!(text.contains(heading), "no {heading}");
        }
    }

    #[test]
    fn the_start_hold_lasts_past_a_quarter_millisecond_by_hand() {
        let a = analysis();
        let terms = LoopTerms::of(&crate::looped::rosc().unwrap());
        // 200 um2 of gate above threshold and the inverter's 0.5 um2 to 0.9 V, on I_b / 64
        assert_eq!(terms.hold_over_bias, 1.0 / 64.0);
        let ib = a.bias_current(27.0, Resistors::Flat);
        let hold = terms.start_hold_s(ib);
        let by_hand = COX_NFET_F_PER_UM2 * (200.0 * (0.9 - VT_NFET) + 0.5 * 0.9) / (ib / 64.0);
        assert!((hold / by_hand - 1.0).abs() < 1e-9);
        assert!(hold > 3.0e-3 && hold < 6.0e-3, "{hold} s");
        let text = a.loop_report(&terms).unwrap();
        assert!(text.contains("| start hold after the start-up branch turns off, ms |"), "{text}");
    }
}
