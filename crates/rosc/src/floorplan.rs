//! The oscillator tile's floorplan as data, and the skeleton cell `rosc_floorplan` drawn from it.

use crate::blocks::Schematic;
use crate::{parameter_error, RoscError};
use layout::gds::ReadCell;
use layout::lef::PortUse;
use layout::{Cell, Point, Rect, Turn};
use netlist::Subckt;
use prims::draw::{cut_array, TAP_RING_WIDTH, VIA1_CUT, VIA2_CUT, VIA3_CUT};
use prims::guard::RING_CLEARANCE;
use prims::CellView;
use sky130::layers::*;
use sky130::{Device, Layer};
use std::fmt::Write;
use units::{Net, Nm};

pub const NAME: &str = "rosc_floorplan";

/// The specification's limit on the tile's area.
pub const AREA_LIMIT_UM2: f64 = 50_000.0;
/// The kit's density deck allows at most this share of the tile on each of li1 to met4.
pub const DENSITY_CAP: f64 = 0.60;

/// Each gate grown by this on every side takes in its contacts, end caps and spacing.
pub const GATE_MARGIN_UM: f64 = 0.5;
/// Wiring, taps and rings for each finger, over the grown gates. The drawn charge_mirror takes
/// 23.0 um2 a finger and input_pair 25.8 um2 (the test below holds both within 15%).
pub const WIRING_PER_FINGER_UM2: f64 = 24.0;

// The logic row: the widths in um of the kit cells it uses (sky130_fd_sc_hd.lef), a tap cell
// at its start and every 14 um, and one met1 track at 0.34 um for each of its nets above it.
const KIT_CELL_WIDTHS_UM: [(&str, f64); 11] = [
    ("inv_1", 1.38),
    ("buf_1", 1.38),
    ("nand2_1", 1.38),
    ("nand3_1", 1.84),
    ("nand3b_1", 2.76),
    ("nor2_1", 1.38),
    ("nor3b_1", 2.76),
    ("and2_1", 2.30),
    ("and3_1", 2.30),
    ("xor2_1", 3.22),
    ("mux2_1", 4.14),
];
const TAP_CELL_WIDTH_UM: f64 = 0.46;
const TAP_PITCH_UM: f64 = 14.0;
const ROW_HEIGHT_UM: f64 = 2.72;
const MET1_PITCH_UM: f64 = 0.34;

/// Supply straps: met4, over the blocks, which use li1 to met2 alone.
pub const STRAP_WIDTH: Nm = Nm(2_000);
/// The pad of a via stack from met1 to met4.
const STACK_PAD: Nm = Nm(1_600);
const STACK_INSET: Nm = Nm(200);

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum Side {
    Top,
    Bottom,
    Left,
    Right,
}

impl Side {
    pub fn name(self) -> &'static str {
        match self {
            Side::Top => "top",
            Side::Bottom => "bottom",
            Side::Left => "left",
            Side::Right => "right",
        }
    }

    /// The side of `outline` nearest to a point.
    pub fn nearest(outline: &Rect, at: Point) -> Side {
        let distances = [
            (Side::Top, outline.y1 - at.y),
            (Side::Bottom, at.y - outline.y0),
            (Side::Left, at.x - outline.x0),
            (Side::Right, outline.x1 - at.x),
        ];
        distances.iter().min_by_key(|(_, d)| d.0.abs()).unwrap().0
    }
}

#[derive(Clone, Debug, PartialEq)]
pub enum Size {
    /// As the cell's generator draws it.
    Drawn { cell: String },
    /// Not drawn yet: the area the block needs, and how that figure was found.
    Estimated { needed_um2: f64, basis: String },
}

#[derive(Clone, Debug, PartialEq)]
pub struct Block {
    pub name: String,
    /// In nm from the tile's origin.
    pub outline: Rect,
    /// How the block's own layout is turned in the tile.
    pub turn: Turn,
    pub under_capacitor: bool,
    pub ports_face: Vec<Side>,
    pub metals: Vec<Metal>,
    pub size: Size,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Strap {
    pub net: Net,
    pub metal: Metal,
    pub rect: Rect,
}

#[derive(Clone, Debug, PartialEq)]
pub struct TilePort {
    pub net: Net,
    pub metal: Metal,
    pub rect: Rect,
    pub port_use: PortUse,
}

/// A net that benches probe, and where the tile's top cell labels it.
#[derive(Clone, Debug, PartialEq)]
pub struct Probe {
    /// The label's text: the net's name as the flat extraction writes it.
    pub label: String,
    /// The net in the schematic of `rosc`.
    pub net: String,
    pub metal: Metal,
    pub at: Point,
    pub place: String,
}

/// Wiring planned at the tile's level, drawn in the skeleton as a mark alone.
#[derive(Clone, Debug, PartialEq)]
pub struct Route {
    pub name: String,
    pub net: String,
    pub metal: Layer,
    pub rect: Rect,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Floorplan {
    pub tile: Rect,
    pub blocks: Vec<Block>,
    /// Inside the capacitor's p-tap ring, less the ring's clearance: where blocks under the
    /// capacitor may lie.
    pub under_capacitor: Rect,
    pub straps: Vec<Strap>,
    /// Via stacks from met4 to met1 that join a strap to a block's metal.
    pub stacks: Vec<(Net, Rect)>,
    pub ports: Vec<TilePort>,
    pub probes: Vec<Probe>,
    pub routes: Vec<Route>,
}

/// What a schematic's devices take before wiring.
#[derive(Copy, Clone, Debug, Default, PartialEq)]
pub struct DeviceArea {
    pub gate_um2: f64,
    /// The gates grown by GATE_MARGIN_UM on every side.
    pub grown_um2: f64,
    pub fingers: u32,
    pub resistor_um2: f64,
}

impl DeviceArea {
    pub fn needed_um2(&self) -> f64 {
        self.grown_um2 + WIRING_PER_FINGER_UM2 * self.fingers as f64 + self.resistor_um2
    }

    fn add(&mut self, other: DeviceArea) {
        self.gate_um2 += other.gate_um2;
        self.grown_um2 += other.grown_um2;
        self.fingers += other.fingers;
        self.resistor_um2 += other.resistor_um2;
    }

    fn basis(&self, what: &str) -> String {
        let mut s = format!(
            "{what}: gate area {:.0} um2 in {} fingers, {:.0} um2 with each gate grown {GATE_MARGIN_UM} um a side, and {WIRING_PER_FINGER_UM2:.0} um2 of wiring a finger",
            self.gate_um2, self.fingers, self.grown_um2
        );
        if self.resistor_um2 > 0.0 {
            write!(s, ", and {:.0} um2 of resistor as threshold_resistor draws one segment with two dummies at each end", self.resistor_um2).unwrap();
        }
        write!(s, ": {:.0} um2", self.needed_um2()).unwrap();
        s
    }
}

/// The footprint of res_xhigh_po_0p35 for each um of segment, from the drawn threshold_resistor.
fn resistor_um2_per_um() -> Result<f64, RoscError> {
    let r = prims::resistor::threshold_resistor()?;
    let drawn = r.build()?.layout.area_um2();
    let segments = (r.segments + 2 * r.dummies_per_end) as f64;
    Ok(drawn / (segments * r.segment_length.um()))
}

/// The devices of a block's schematic whose top-level instance names pass `keep`, with those
/// of the subcircuits they instance.
pub fn device_area(sch: &Schematic, keep: &dyn Fn(&str) -> bool) -> Result<DeviceArea, RoscError> {
    let per_um = resistor_um2_per_um()?;
    subckt_area(&sch.top, &sch.parts, keep, per_um)
}

fn subckt_area(top: &Subckt, parts: &[Subckt], keep: &dyn Fn(&str) -> bool, per_um: f64) -> Result<DeviceArea, RoscError> {
    let mut a = DeviceArea::default();
    for i in top.instances.iter().filter(|i| keep(&i.name)) {
        match i.device {
            Device::Mos(m) => {
                let (w, l, n) = (m.w.um(), m.l.um(), m.m.get());
                let g = 2.0 * GATE_MARGIN_UM;
                a.gate_um2 += w * l * n as f64;
                a.grown_um2 += (w + g) * (l + g) * n as f64;
                a.fingers += n;
            }
            Device::Res(r) => a.resistor_um2 += per_um * r.l.um() * (r.m.get() + 4) as f64,
            other => return Err(parameter_error(&top.name, format!("no area rule for {} in {}", other.kind().model_name(), i.name))),
        }
    }
    for c in top.cells.iter().filter(|c| keep(&c.name)) {
        let part = parts
            .iter()
            .find(|p| p.name == c.cell)
            .ok_or_else(|| parameter_error(&top.name, format!("{} instances {}, which is not among its parts", c.name, c.cell)))?;
        a.add(subckt_area(part, parts, &|_| true, per_um)?);
    }
    Ok(a)
}

/// The logic row's width and height in um: its kit cells and tap cells on one row, and a met1
/// track for each net above it.
pub fn logic_row_size_um() -> Result<(f64, f64, String), RoscError> {
    let gates: Vec<crate::looped::Gate> = crate::looped::decoder().into_iter().chain(crate::looped::control()).collect();
    let mut cells = 0.0;
    let mut nets: Vec<&str> = Vec::new();
    for g in &gates {
        let width = KIT_CELL_WIDTHS_UM
            .iter()
            .find(|(c, _)| *c == g.cell)
            .map(|(_, w)| *w)
            .ok_or_else(|| parameter_error("logic_row", format!("no width for the kit cell {}", g.cell)))?;
        cells += width;
        for n in g.inputs.iter().chain(std::iter::once(&g.output)) {
            if !nets.contains(n) {
                nets.push(n);
            }
        }
    }
    let taps = (cells / TAP_PITCH_UM).floor() + 1.0;
    let width = cells + taps * TAP_CELL_WIDTH_UM;
    let height = ROW_HEIGHT_UM + nets.len() as f64 * MET1_PITCH_UM;
    let basis = format!(
        "{} kit cells of {cells:.2} um and {taps} tap cells on one row {ROW_HEIGHT_UM} um high, with a met1 track of {MET1_PITCH_UM} um for each of its {} nets above: {width:.2} x {height:.2} um",
        gates.len(),
        nets.len()
    );
    Ok((width, height, basis))
}

fn nm(value: i64) -> Nm {
    Nm(value)
}

fn rect(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
    Rect::new(nm(x0), nm(y0), nm(x1), nm(y1))
}

fn placed(size: Rect, x0: i64, y0: i64) -> Rect {
    Rect::new(nm(x0), nm(y0), nm(x0) + size.width(), nm(y0) + size.height())
}

fn net(name: &str) -> Net {
    crate::blocks::net(name)
}

const ROUTING: [Metal; 3] = [LI_METAL, MET1_METAL, MET2_METAL];

fn block(name: &str, outline: Rect, under_capacitor: bool, ports_face: &[Side], metals: &[Metal], size: Size) -> Block {
    Block { name: name.to_string(), outline, turn: Turn::None, under_capacitor, ports_face: ports_face.to_vec(), metals: metals.to_vec(), size }
}

fn estimated(what: &str, area: DeviceArea) -> Size {
    Size::Estimated { needed_um2: area.needed_um2(), basis: area.basis(what) }
}

/// The floorplan of the tile `rosc`.
pub fn rosc_floorplan() -> Result<Floorplan, RoscError> {
    use Side::*;
    let capacitor = prims::guard::guarded_timing_capacitor()?.build()?.layout;
    let capacitor_box = capacitor.bounding_box().ok_or_else(|| parameter_error(NAME, "the guarded capacitor is empty"))?;
    let mirror_box = prims::mirror::charge_mirror()?.build()?.layout.bounding_box().unwrap();
    let pair_box = prims::guard::guarded_input_pair()?.build()?.layout.bounding_box().unwrap();
    let laid_out = crate::drawing::blocks()?;
    let drawn_box = |name: &str| {
        let b = laid_out.iter().find(|b| b.name() == name).and_then(|b| b.layout.bounding_box());
        b.ok_or_else(|| parameter_error(NAME, format!("no drawn layout of {name}")))
    };
    let (bias_box, threshold_box) = (drawn_box("bias_core")?, drawn_box("threshold")?);
    let tile = rect(0, 0, 220_050, 221_605);

    // The capacitor along the top, and the region inside its ring. A copy with the ring taken
    // out (the no_ptap_ring fault) must still build, so that the guard-ring rule check is what
    // refuses it, so the region is then where the ring's 1 um gap would put it.
    let ring = capacitor.shapes_on(TAP).fold(None, |a: Option<Rect>, r| Some(a.map_or(*r, |a| a.union(r))));
    let (capacitor_box, ring_inside) = match ring {
        Some(ring) => (capacitor_box, ring.grow(-TAP_RING_WIDTH)),
        None => {
            let inside = capacitor_box.grow(Nm(1_000));
            (inside.grow(TAP_RING_WIDTH + sky130::rules::IMPLANT_ENCLOSE_DIFF), inside)
        }
    };
    let capacitor_outline = placed(capacitor_box, 1_500, 116_535);
    let under_capacitor = ring_inside.grow(-RING_CLEARANCE).translate(capacitor_outline.x0 - capacitor_box.x0, capacitor_outline.y0 - capacitor_box.y0);

    // Estimates from the schematics
    let core = crate::blocks::rosc_core()?;
    let tile_blocks = crate::looped::rosc()?;
    let rail = core.rail.schematic()?;
    let decap = device_area(&rail, &|n| n == "CD" || n == "CF")?;
    let rail_rest = device_area(&rail, &|n| n != "CD" && n != "CF")?;
    let charge = device_area(&core.charge.schematic()?, &|_| true)?;
    let comparator = device_area(&tile_blocks.comparator.schematic()?, &|n| n != "PAIR")?;
    let switch = device_area(&tile_blocks.switch.schematic()?, &|_| true)?;
    let timer = device_area(&tile_blocks.timer.schematic()?, &|_| true)?;
    let toggle = device_area(&tile_blocks.toggle.schematic()?, &|_| true)?;
    let (row_w, row_h, row_basis) = logic_row_size_um()?;
    let drawn = |cell: &str| Size::Drawn { cell: cell.into() };

    let blocks = vec![
        block("guarded_timing_capacitor", capacitor_outline, false, &[Top, Bottom], &[LI_METAL, MET1_METAL, MET3_METAL, MET4_METAL], drawn("guarded_timing_capacitor")),
        // Under the capacitor, inside its ring. The threshold is turned so that its channel
        // faces the band and VTH leaves at its lower right corner.
        Block { turn: Turn::Half, ..block("threshold", placed(threshold_box, 70_500, 118_500), true, &[Bottom], &ROUTING, drawn("threshold")) },
        block("quiet_rail", rect(3_500, 118_000, 67_500, 141_000), true, &[Top, Bottom], &ROUTING, estimated("quiet_rail without CD and CF, RF folded across the block", rail_rest)),
        block("quiet_decap", rect(3_500, 144_000, 67_500, 219_000), true, &[Bottom], &ROUTING, estimated("quiet_rail's decap CD and filter capacitor CF", decap)),
        // Top row of the band: the bias core under the quiet rail and the threshold's NBIAS,
        // the mirror under TOPB, and the comparator's column at TOPB's right end
        block("bias_core", placed(bias_box, 1_000, 60_775), false, &[Top], &ROUTING, drawn("bias_core")),
        block("charge_mirror", placed(mirror_box, 99_120, 39_500), false, &[Top], &ROUTING, drawn("charge_mirror")),
        block("reset_switch", rect(179_050, 104_035, 187_050, 112_035), false, &[Top], &ROUTING, estimated("reset_switch", switch)),
        block("guarded_input_pair", placed(pair_box, 180_740, 79_345), false, &[Top, Bottom], &ROUTING, drawn("guarded_input_pair")),
        block("comparator", rect(179_050, 50_345, 219_050, 76_345), false, &[Top, Bottom], &ROUTING, estimated("comparator without input_pair", comparator)),
        // Under the bias core the toggle, and in the corner the reset timer over the logic row
        block("toggle", rect(42_000, 1_000, 81_050, 44_000), false, &[Left, Top], &ROUTING, estimated("toggle", toggle)),
        block("reset_timer", rect(1_000, 18_000, 41_000, 59_000), false, &[Top, Bottom], &ROUTING, estimated("reset_timer", timer)),
        block("logic_row", rect(1_000, 1_000, 35_000, 16_500), false, &[Top, Right, Bottom], &ROUTING, Size::Estimated { needed_um2: row_w * row_h, basis: format!("logic_row: {row_basis}") }),
        // Under the mirror and the comparator
        block("charge_bias", rect(84_050, 1_000, 219_050, 36_500), false, &[Top, Left], &ROUTING, estimated("charge_bias", charge)),
    ];

    // Supplies: a VDD comb from the left edge and a VSS comb from the right, on met4
    let (vss, vdd) = (net("VSS"), net("VDD"));
    let w = STRAP_WIDTH.0;
    let (left, right) = (tile.x0.0, tile.x1.0);
    let band_top = 112_035;
    let strap = |n: &Net, r: Rect| Strap { net: n.clone(), metal: MET4_METAL, rect: r };
    let straps = vec![
        strap(&vss, rect(right - w, 0, right, 115_000)),
        strap(&vss, rect(left + w + 1_000, 0, right, w)),
        strap(&vss, rect(left + w + 1_000, 37_000, right, 37_000 + w)),
        strap(&vdd, rect(left, 0, left + w, band_top)),
        strap(&vdd, rect(left, 6_000, 81_050, 6_000 + w)),
        strap(&vdd, rect(left, 100_000, 96_120, 100_000 + w)),
    ];
    // The VSS comb meets the capacitor's ring at the ring's bottom right corner.
    let stacks = vec![(vss.clone(), rect(right - 200 - STACK_PAD.0, 113_200, right - 200, 113_200 + STACK_PAD.0))];

    // Tile ports on the bottom edge
    let port = |name: &str, metal: Metal, r: Rect, port_use: PortUse| TilePort { net: net(name), metal, rect: r, port_use };
    let mut ports = vec![
        port("VSS", MET4_METAL, rect(right - 4_000, 0, right, w), PortUse::Ground),
        port("VDD", MET4_METAL, rect(left, 0, left + w, w), PortUse::Power),
    ];
    for (k, name) in ["EN", "CODE2", "CODE1", "CODE0", "OUT"].iter().enumerate() {
        let x = 6_000 + 6_500 * k as i64;
        ports.push(port(name, MET2_METAL, rect(x - 150, 0, x + 150, 1_000), PortUse::Signal));
    }

    // Labels for the benches, in the tile's top cell
    let probe = |label: &str, net: &str, metal: Metal, x: i64, y: i64, place: &str| Probe {
        label: label.to_string(),
        net: net.to_string(),
        metal,
        at: Point::new(nm(x), nm(y)),
        place: place.to_string(),
    };
    let probes = vec![
        probe("RAMP", "RAMP", MET4_METAL, 183_050, 119_570, "on the capacitor's TOPB spine, above the reset switch"),
        probe("VTH", "VTH", MET2_METAL, 216_500, 114_300, "on VTH where it leaves the threshold across the ring"),
        probe("FIRE", "FIRE", MET1_METAL, 179_550, 56_000, "on the comparator's output at its block's left edge"),
        probe("DONE", "DONE", MET1_METAL, 30_000, 18_500, "on the reset timer's output at its block's bottom edge"),
        probe("GATE", "GATE", MET1_METAL, 183_050, 104_535, "on the reset switch's gate at its block's bottom edge"),
        probe("XTOG_STATE", "XTOG/STATE", MET1_METAL, 60_000, 22_000, "on the toggle's STATE node inside the toggle"),
        probe("PBIAS", "PBIAS", MET2_METAL, 80_000, 112_355, "on the bias core's PBIAS track at its block's top edge"),
    ];

    // The ramp joins TOPA to TOPB over the capacitor on met5, above the reset switch.
    let top_a = capacitor.pins.iter().find(|p| p.net.as_str() == "TOPA").map(|p| p.rect);
    let top_b = capacitor.pins.iter().find(|p| p.net.as_str() == "TOPB").map(|p| p.rect);
    let (top_a, top_b) = top_a.zip(top_b).ok_or_else(|| parameter_error(NAME, "the guarded capacitor lacks TOPA or TOPB"))?;
    let join_x = top_b.x1 - Nm(3_800) - Nm(1_600);
    let routes = vec![Route {
        name: "ramp_join".into(),
        net: "RAMP".into(),
        metal: MET5,
        rect: Rect::new(join_x, top_b.y0, join_x + Nm(1_600), top_a.y1).translate(capacitor_outline.x0, capacitor_outline.y0),
    }];

    Ok(Floorplan { tile, blocks, under_capacitor, straps, stacks, ports, probes, routes })
}

impl Floorplan {
    pub fn block(&self, name: &str) -> Option<&Block> {
        self.blocks.iter().find(|b| b.name == name)
    }

    pub fn capacitor(&self) -> Result<&Block, String> {
        self.block("guarded_timing_capacitor").ok_or_else(|| "the floorplan has no guarded_timing_capacitor".to_string())
    }

    /// Fails on the first block outside the tile, overlap, block under the capacitor outside
    /// its ring, or estimated outline smaller than its estimate.
    pub fn check(&self) -> Result<(), String> {
        let cap = self.capacitor()?;
        for b in &self.blocks {
            if !self.tile.contains(&b.outline) {
                return Err(format!("{} at {} is not inside the tile {}", b.name, b.outline, self.tile));
            }
            if b.under_capacitor && !self.under_capacitor.contains(&b.outline) {
                return Err(format!("{} is declared under the capacitor, but {} is not inside its ring {}", b.name, b.outline, self.under_capacitor));
            }
            if let Size::Estimated { needed_um2, .. } = &b.size {
                let area = b.outline.area_nm2() as f64 * 1e-6;
                if area < *needed_um2 {
                    return Err(format!("{} has {area:.0} um2 for an estimate of {needed_um2:.0} um2", b.name));
                }
            }
        }
        for (i, a) in self.blocks.iter().enumerate() {
            for b in &self.blocks[i + 1..] {
                if !a.outline.overlaps(&b.outline) {
                    continue;
                }
                let allowed = (a.name == cap.name && b.under_capacitor) || (b.name == cap.name && a.under_capacitor);
                if !allowed {
                    return Err(format!("{} at {} overlaps {} at {}", a.name, a.outline, b.name, b.outline));
                }
            }
        }
        for s in self.straps.iter().filter(|s| s.net.as_str() != "VSS") {
            if s.rect.overlaps(&cap.outline) {
                return Err(format!("the {} strap at {} runs over the capacitor", s.net, s.rect));
            }
        }
        for p in &self.ports {
            if p.rect.y0 != self.tile.y0 {
                return Err(format!("the port {} at {} is not on the tile's bottom edge", p.net, p.rect));
            }
        }
        Ok(())
    }

    /// The cells of the drawn blocks but the capacitor, whose metal the skeleton holds.
    pub fn drawn_cells(&self) -> Vec<&str> {
        let cap = "guarded_timing_capacitor";
        self.blocks
            .iter()
            .filter_map(|b| match &b.size {
                Size::Drawn { cell } if cell != cap => Some(cell.as_str()),
                _ => None,
            })
            .collect()
    }

    pub fn area_um2(&self) -> f64 {
        self.tile.area_nm2() as f64 * 1e-6
    }

    /// The blocks in Markdown, with the basis of each estimate below the table.
    pub fn block_table(&self) -> String {
        let mut s = String::from("| block | outline (um) | size (um) | turned | under the capacitor | ports face | metals | size from |\n|---|---|---|---|---|---|---|---|\n");
        let mut notes = String::new();
        for b in &self.blocks {
            let sides: Vec<&str> = b.ports_face.iter().map(|s| s.name()).collect();
            let metals: Vec<&str> = b.metals.iter().map(|m| m.drawing.name).collect();
            let from = match &b.size {
                Size::Drawn { cell } => format!("drawn, `{cell}`"),
                Size::Estimated { needed_um2, basis } => {
                    writeln!(notes, "- {basis}.").unwrap();
                    format!("estimate, {needed_um2:.0} um2")
                }
            };
            writeln!(
                s,
                "| `{}` | {} | {} x {} | {}° | {} | {} | {} | {} |",
                b.name,
                b.outline,
                b.outline.width(),
                b.outline.height(),
                b.turn.degrees(),
                if b.under_capacitor { "yes" } else { "no" },
                sides.join(", "),
                metals.join(", "),
                from
            )
            .unwrap();
        }
        format!("{s}\n{notes}")
    }

    /// The skeleton cell: the tile's boundary, the guarded capacitor in place, the supply
    /// straps and ports, and each block's outline and name on a layer that makes no mask.
    pub fn skeleton(&self) -> Result<CellView, RoscError> {
        self.check().map_err(|e| parameter_error(NAME, e))?;
        let guarded = prims::guard::guarded_timing_capacitor()?.build()?;
        let cap = self.capacitor().map_err(|e| parameter_error(NAME, e))?;
        let mut cell = Cell::new(NAME);
        cell.add(BOUNDARY, self.tile);
        cell.merge(&guarded.layout, cap.outline.x0, cap.outline.y0);
        for s in &self.straps {
            cell.add(s.metal.drawing, s.rect);
        }
        for (_, pad) in &self.stacks {
            via_stack(&mut cell, *pad);
        }
        // met1 from the stack up onto the ring's bottom side, at its nearer corner
        let ring_bottom = cap.outline.y0 + IMPLANT_ENCLOSE_DIFF_NM + TAP_RING_WIDTH;
        let reach = IMPLANT_ENCLOSE_DIFF_NM + Nm(400);
        for (_, pad) in &self.stacks {
            let stub = if pad.centre().x < cap.outline.centre().x {
                Rect::new(pad.x0, pad.y0, cap.outline.x0 + reach, ring_bottom)
            } else {
                Rect::new(cap.outline.x1 - reach, pad.y0, pad.x1, ring_bottom)
            };
            cell.add(MET1, stub);
        }
        for p in &self.ports {
            cell.add_pin(&p.net, p.metal, p.rect);
        }
        for b in &self.blocks {
            cell.add(OUTLINE, b.outline);
            let at = if b.name == cap.name { Point::new(b.outline.x0 + Nm(1_000), b.outline.y1 - Nm(3_000)) } else { Point::new(b.outline.x0 + Nm(1_000), b.outline.centre().y.half_on_grid().times(2)) };
            cell.add_label(OUTLINE, &b.name, at);
        }
        for r in &self.routes {
            cell.add(OUTLINE, r.rect);
            cell.add_label(OUTLINE, &format!("{}:{}", r.name, r.metal.name), Point::new(r.rect.x0, r.rect.centre().y));
        }
        for p in &self.probes {
            cell.add_label(OUTLINE, &format!("probe:{}", p.label), p.at);
        }

        let mut ports: Vec<Net> = self.ports.iter().map(|p| p.net.clone()).collect();
        ports.extend(guarded.schematic.ports.iter().filter(|p| !ports.contains(p)).cloned().collect::<Vec<_>>());
        let mut sch = Subckt::new(NAME, ports);
        for i in &guarded.schematic.instances {
            let nets: Vec<&Net> = i.nets.iter().collect();
            sch.add(&i.name, i.device, &nets);
        }
        // The tile's ports reach no device until the blocks are drawn.
        sch.ties = self.ports.iter().map(|p| p.net.clone()).collect();
        let mut uses: Vec<(String, PortUse)> = self.ports.iter().map(|p| (p.net.to_string(), p.port_use)).collect();
        for (n, u) in &guarded.uses {
            if !uses.iter().any(|(m, _)| m == n) {
                uses.push((n.clone(), *u));
            }
        }
        Ok(CellView { layout: cell, schematic: sch, uses })
    }
}

const IMPLANT_ENCLOSE_DIFF_NM: Nm = sky130::rules::IMPLANT_ENCLOSE_DIFF;

/// A via stack from met1 to met4 on a square pad.
fn via_stack(cell: &mut Cell, pad: Rect) {
    for metal in [MET1, MET2, MET3, MET4] {
        cell.add(metal, pad);
    }
    for cut in [VIA1_CUT, VIA2_CUT, VIA3_CUT] {
        cut_array(cell, cut, pad.grow(-STACK_INSET), 100);
    }
}

/// The area that a set of rectangles covers, each point once, in nm2.
pub fn union_area(rects: &[Rect]) -> i64 {
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0.0, r.x1.0]).collect();
    xs.sort_unstable();
    xs.dedup();
    let mut total = 0;
    for slab in xs.windows(2) {
        let (x0, x1) = (slab[0], slab[1]);
        let mut spans: Vec<(i64, i64)> = rects.iter().filter(|r| r.x0.0 <= x0 && r.x1.0 >= x1).map(|r| (r.y0.0, r.y1.0)).collect();
        spans.sort_unstable();
        let mut covered = 0;
        let mut reach = i64::MIN;
        for (y0, y1) in spans {
            let start = y0.max(reach);
            if y1 > start {
                covered += y1 - start;
            }
            reach = reach.max(y1);
        }
        total += covered * (x1 - x0);
    }
    total
}

/// One metal's area in a cell and its share of the tile.
#[derive(Clone, Debug, PartialEq)]
pub struct Share {
    pub metal: &'static str,
    pub area_um2: f64,
    pub share: f64,
}

/// The metals li1 to met4 that the density deck counts: every purpose of the layer but
/// labels, cuts and the deck's other exclusions (datatypes 5, 10 and 44).
pub const DENSITY_METALS: [Metal; 5] = METALS;

fn metal_rects(cell: &ReadCell, metal: Metal) -> Vec<Rect> {
    cell.rects
        .iter()
        .filter(|((l, d), _)| *l == metal.drawing.layer && ![5, 10, 44].contains(d))
        .flat_map(|(_, r)| r.iter().copied())
        .collect()
}

/// The tile's outline in a read cell: its prBoundary.
pub fn boundary(cell: &ReadCell) -> Result<Rect, String> {
    let b = cell.rects.get(&(BOUNDARY.layer, BOUNDARY.datatype)).and_then(|v| v.first().copied());
    b.ok_or_else(|| format!("{} has no prBoundary ({}/{}) to take the tile's area from", cell.name, BOUNDARY.layer, BOUNDARY.datatype))
}

/// Each metal's area and share of the tile's boundary.
pub fn metal_shares(cell: &ReadCell) -> Result<Vec<Share>, String> {
    let tile = boundary(cell)?.area_nm2() as f64;
    Ok(DENSITY_METALS
        .iter()
        .map(|m| {
            let area = union_area(&metal_rects(cell, *m)) as f64;
            Share { metal: m.drawing.name, area_um2: area * 1e-6, share: area / tile }
        })
        .collect())
}

/// Fails on any metal over the density cap.
pub fn check_shares(what: &str, shares: &[Share]) -> Result<(), String> {
    let over: Vec<String> = shares.iter().filter(|s| s.share > DENSITY_CAP).map(|s| format!("{} {:.1}%", s.metal, 100.0 * s.share)).collect();
    if over.is_empty() {
        Ok(())
    } else {
        Err(format!("{what}: {} over the kit's {:.0}%", over.join(", "), 100.0 * DENSITY_CAP))
    }
}

/// The finished tile's metal on these assumptions: the skeleton's, each drawn block's own, the
/// highest share of each metal among the drawn MOS blocks over each estimated outline, a met1
/// to met4 stack pad for two supply joins of each block, and met1 and met2 over a third of the
/// band's channels.
pub fn finished_shares(plan: &Floorplan, skeleton: &ReadCell, drawn: &[ReadCell]) -> Result<Vec<Share>, String> {
    let tile = plan.tile.area_nm2() as f64;
    let mut out = metal_shares(skeleton)?;
    let mut densest = [0.0f64; 5];
    for d in drawn {
        let area = d.bounding_box.ok_or_else(|| format!("{} is empty", d.name))?.area_nm2() as f64;
        for (k, m) in DENSITY_METALS.iter().enumerate() {
            densest[k] = densest[k].max(union_area(&metal_rects(d, *m)) as f64 / area);
        }
    }
    let cap = plan.capacitor()?;
    let mut band = tile - cap.outline.area_nm2() as f64;
    for b in plan.blocks.iter().filter(|b| b.name != cap.name) {
        let area = b.outline.area_nm2() as f64;
        if !b.under_capacitor {
            band -= area;
        }
        let own: Vec<f64> = match &b.size {
            Size::Drawn { cell } => {
                let d = drawn.iter().find(|d| &d.name == cell).ok_or_else(|| format!("no layout read for the drawn block {cell}"))?;
                DENSITY_METALS.iter().map(|m| union_area(&metal_rects(d, *m)) as f64).collect()
            }
            Size::Estimated { .. } => densest.iter().map(|s| s * area).collect(),
        };
        for (k, a) in own.iter().enumerate() {
            out[k].area_um2 += a * 1e-6;
        }
        // two stacks a block, each with a pad on every metal from met1 to met4
        for k in 1..5 {
            out[k].area_um2 += 2.0 * (STACK_PAD.0 as f64).powi(2) * 1e-6;
        }
    }
    for k in [1, 2] {
        out[k].area_um2 += band / 3.0 * 1e-6;
    }
    for s in &mut out {
        s.share = s.area_um2 * 1e6 / tile;
    }
    Ok(out)
}

/// The density table in Markdown: each metal of the skeleton and of the finished tile's
/// estimate against the cap.
pub fn density_table(skeleton: &[Share], finished: &[Share]) -> String {
    let mut s = String::from("| metal | skeleton um2 | skeleton share | finished tile, estimate um2 | finished tile share | cap |\n|---|---|---|---|---|---|\n");
    for (a, b) in skeleton.iter().zip(finished) {
        writeln!(s, "| {} | {:.0} | {:.1}% | {:.0} | {:.1}% | {:.0}% |", a.metal, a.area_um2, 100.0 * a.share, b.area_um2, 100.0 * b.share, 100.0 * DENSITY_CAP).unwrap();
    }
    s
}

#[cfg(test)]
mod tests {
    use super::*;

    fn plan() -> Floorplan {
        rosc_floorplan().unwrap()
    }

    #[test]
    fn the_floorplan_holds_together() {
        let p = plan();
        assert_eq!(p.check(), Ok(()));
        assert!(p.area_um2() < AREA_LIMIT_UM2, "{:.0} um2", p.area_um2());
        let under: Vec<&str> = p.blocks.iter().filter(|b| b.under_capacitor).map(|b| b.name.as_str()).collect();
        assert_eq!(under, ["threshold", "quiet_rail", "quiet_decap"]);
        for b in p.blocks.iter().filter(|b| b.name != "guarded_timing_capacitor") {
            assert_eq!(b.metals, ROUTING, "{}", b.name);
        }
    }

    #[test]
    fn an_overlap_planted_in_a_copy_fails() {
        let mut p = plan();
        let mirror = p.block("charge_mirror").unwrap().outline;
        let k = p.blocks.iter().position(|b| b.name == "charge_bias").unwrap();
        p.blocks[k].outline = p.blocks[k].outline.translate(Nm::ZERO, mirror.y0 - p.blocks[k].outline.y1 + Nm(5));
        let e = p.check().unwrap_err();
        assert!(e.starts_with("charge_mirror at") && e.contains("overlaps charge_bias"), "{e}");
    }

    #[test]
    fn only_blocks_declared_under_the_capacitor_may_lie_there_and_only_inside_its_ring() {
        let mut p = plan();
        let k = p.blocks.iter().position(|b| b.name == "threshold").unwrap();
        p.blocks[k].under_capacitor = false;
        assert!(p.check().unwrap_err().contains("overlaps threshold"));
        let mut p = plan();
        p.blocks[k].outline = p.blocks[k].outline.translate(Nm::ZERO, Nm(-1_000));
        assert!(p.check().unwrap_err().contains("threshold is declared under the capacitor, but"));
    }

    #[test]
    fn every_block_lies_inside_the_tile() {
        let mut p = plan();
        let k = p.blocks.iter().position(|b| b.name == "logic_row").unwrap();
        p.blocks[k].outline = p.blocks[k].outline.translate(Nm(-1_005), Nm::ZERO);
        assert!(p.check().unwrap_err().starts_with("logic_row at"));
        let mut p = plan();
        p.tile = Rect::new(Nm::ZERO, Nm(1_000), p.tile.x1, p.tile.y1);
        assert!(p.check().is_err());
    }

    #[test]
    fn an_outline_smaller_than_its_estimate_fails() {
        let mut p = plan();
        let k = p.blocks.iter().position(|b| b.name == "charge_bias").unwrap();
        let Size::Estimated { needed_um2, .. } = p.blocks[k].size else { panic!() };
        let o = p.blocks[k].outline;
        let short = Nm((needed_um2 * 1e6 / o.width().0 as f64) as i64 / 5 * 5);
        p.blocks[k].outline = Rect::new(o.x0, o.y0, o.x1, o.y0 + short);
        assert!(p.check().unwrap_err().starts_with("charge_bias has"));
    }

    #[test]
    fn drawn_blocks_take_their_generators_size_and_their_pins_face_the_declared_sides() {
        let p = plan();
        let mut cells: Vec<Cell> = [
            prims::guard::guarded_timing_capacitor().unwrap().build().unwrap(),
            prims::mirror::charge_mirror().unwrap().build().unwrap(),
            prims::guard::guarded_input_pair().unwrap().build().unwrap(),
        ]
        .into_iter()
        .map(|v| v.layout)
        .collect();
        cells.extend(crate::drawing::blocks().unwrap().into_iter().map(|b| b.layout));
        assert_eq!(cells.len() - 1, p.drawn_cells().len());
        for c in &cells {
            let b = p.block(&c.name).unwrap();
            assert_eq!(b.size, Size::Drawn { cell: c.name.clone() });
            let bb = b.turn.rect(&c.bounding_box().unwrap());
            assert_eq!((b.outline.width(), b.outline.height()), (bb.width(), bb.height()), "{}", c.name);
            for pin in &c.pins {
                let side = Side::nearest(&bb, b.turn.point(pin.rect.centre()));
                assert!(b.ports_face.contains(&side), "{}: {} faces {}", c.name, pin.net, side.name());
            }
        }
        // the threshold as drawn has its channel on top, away from the band
        let threshold = cells.iter().find(|c| c.name == "threshold").unwrap();
        let vth = threshold.pins.iter().find(|p| p.net.as_str() == "VTH").unwrap();
        assert_eq!(Side::nearest(&threshold.bounding_box().unwrap(), vth.rect.centre()), Side::Top);
    }

    #[test]
    fn the_pbias_probe_lies_on_the_placed_bias_cores_track() {
        let p = plan();
        let bias = crate::blocks::bias_core().unwrap().layout().unwrap().layout;
        let b = p.block("bias_core").unwrap();
        let probe = p.probes.iter().find(|q| q.label == "PBIAS").unwrap();
        let track = bias.pins.iter().find(|q| q.net.as_str() == "PBIAS").unwrap();
        let placed = b.turn.rect(&track.rect).translate(b.outline.x0, b.outline.y0);
        assert!(placed.contains(&Rect::new(probe.at.x, probe.at.y, probe.at.x, probe.at.y)), "{:?} not on {placed}", probe.at);
        assert_eq!(probe.metal, track.metal);
    }

    #[test]
    fn the_wiring_allowance_matches_the_drawn_cells() {
        for v in [prims::mirror::charge_mirror().unwrap().build().unwrap(), prims::pair::input_pair().unwrap().build().unwrap()] {
            let sch = Schematic { top: v.schematic.clone(), parts: vec![] };
            let a = device_area(&sch, &|_| true).unwrap();
            let per_finger = (v.layout.area_um2() - a.grown_um2) / a.fingers as f64;
            assert!((per_finger / WIRING_PER_FINGER_UM2 - 1.0).abs() < 0.15, "{}: {per_finger:.1} um2 a finger", v.name());
        }
    }

    #[test]
    fn estimates_count_every_device_of_their_part() {
        let rail = crate::blocks::quiet_rail().unwrap().schematic().unwrap();
        let all = device_area(&rail, &|_| true).unwrap();
        let decap = device_area(&rail, &|n| n == "CD" || n == "CF").unwrap();
        let rest = device_area(&rail, &|n| n != "CD" && n != "CF").unwrap();
        assert_eq!(decap.fingers, 33);
        assert!((decap.gate_um2 - 3300.0).abs() < 1e-6);
        assert_eq!(decap.fingers + rest.fingers, all.fingers);
        assert!(rest.resistor_um2 > 0.0 && decap.resistor_um2 == 0.0);
        // the comparator's pair is its own drawn block
        let c = crate::looped::comparator().unwrap().schematic().unwrap();
        let with = device_area(&c, &|_| true).unwrap();
        let without = device_area(&c, &|n| n != "PAIR").unwrap();
        assert_eq!(with.fingers - without.fingers, 12);
        let mut broken = c.clone();
        broken.parts.clear();
        assert!(device_area(&broken, &|_| true).unwrap_err().to_string().contains("PAIR instances input_pair, which is not among its parts"));
    }

    #[test]
    fn the_logic_row_takes_the_kit_cells_widths() {
        let (w, h, _) = logic_row_size_um().unwrap();
        assert!((w - 40.94).abs() < 1e-9 && (h - (2.72 + 25.0 * 0.34)).abs() < 1e-9, "{w} x {h}");
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit, whose LEF this test reads");
        let path = format!("{root}/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
        let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{path}: {e}"));
        for (cell, width) in KIT_CELL_WIDTHS_UM.iter().chain(std::iter::once(&("tapvpwrvgnd_1", TAP_CELL_WIDTH_UM))) {
            let start = text.find(&format!("MACRO sky130_fd_sc_hd__{cell}\n")).unwrap_or_else(|| panic!("no {cell} in {path}"));
            let size = text[start..].lines().find(|l| l.trim_start().starts_with("SIZE")).unwrap();
            let lef: f64 = size.split_whitespace().nth(1).unwrap().parse().unwrap();
            assert_eq!(lef, *width, "{cell}");
            let height: f64 = size.split_whitespace().nth(3).unwrap().parse().unwrap();
            assert_eq!(height, ROW_HEIGHT_UM, "{cell}");
        }
    }

    #[test]
    fn union_area_counts_overlaps_once() {
        let a = rect(0, 0, 10, 10);
        assert_eq!(union_area(&[a, a]), 100);
        assert_eq!(union_area(&[a, rect(5, 5, 15, 15)]), 175);
        assert_eq!(union_area(&[a, rect(20, 0, 30, 10)]), 200);
        assert_eq!(union_area(&[]), 0);
    }

    fn written(cell: &Cell, file: &str) -> (std::path::PathBuf, ReadCell) {
        let dir = std::env::temp_dir().join(format!("rosc_floorplan_{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join(file);
        layout::gds::write(cell, &path).unwrap();
        let read = layout::gds::read(&path, &cell.name).unwrap();
        (path, read)
    }

    #[test]
    fn the_skeletons_met3_is_under_the_cap_and_a_planted_excess_fails() {
        let p = plan();
        let v = p.skeleton().unwrap();
        let (_, read) = written(&v.layout, "skeleton.gds");
        let shares = metal_shares(&read).unwrap();
        let met3 = shares.iter().find(|s| s.metal == "met3").unwrap();
        assert!(met3.share < DENSITY_CAP && met3.share > 0.40, "{met3:?}");
        assert_eq!(check_shares("skeleton", &shares), Ok(()));
        // met3 just past 60%: a plate over free tile, beside the capacitor's own
        let tile = p.tile.area_nm2();
        let extra = (DENSITY_CAP * tile as f64) as i64 - (met3.area_um2 * 1e6).round() as i64 + 1_000_000;
        let mut planted = v.layout.clone();
        let h = Nm((extra / p.tile.width().0 + 1).max(5)).ceil_to_grid();
        planted.add(MET3, Rect::new(p.tile.x0, p.tile.y0, p.tile.x1, p.tile.y0 + h));
        let (_, read) = written(&planted, "planted.gds");
        let shares = metal_shares(&read).unwrap();
        let met3 = shares.iter().find(|s| s.metal == "met3").unwrap();
        assert!(met3.share > DENSITY_CAP && met3.share < DENSITY_CAP + 0.002, "{met3:?}");
        assert_eq!(check_shares("planted", &shares).unwrap_err(), format!("planted: met3 {:.1}% over the kit's 60%", 100.0 * met3.share));
    }

    #[test]
    fn a_missing_boundary_or_file_fails_clearly() {
        let v = plan().skeleton().unwrap();
        let mut bare = v.layout.clone();
        bare.shapes.retain(|s| s.layer != BOUNDARY);
        let (_, read) = written(&bare, "bare.gds");
        assert_eq!(metal_shares(&read).unwrap_err(), "rosc_floorplan has no prBoundary (235/4) to take the tile's area from");
        let missing = std::env::temp_dir().join("no_such_floorplan.gds");
        assert!(layout::gds::read(&missing, NAME).unwrap_err().to_string().contains("no_such_floorplan.gds"));
        let (path, _) = written(&v.layout, "named.gds");
        assert!(layout::gds::read(&path, "rosc").unwrap_err().to_string().ends_with("holds no cell named rosc"));
    }

    #[test]
    fn the_skeleton_draws_the_plan() {
        let p = plan();
        let v = p.skeleton().unwrap();
        let c = &v.layout;
        assert_eq!(c.bounding_box().unwrap(), p.tile);
        let outlines: Vec<&Rect> = c.shapes_on(OUTLINE).collect();
        for b in &p.blocks {
            assert!(outlines.contains(&&b.outline), "{}", b.name);
            assert!(c.labels.iter().any(|l| l.layer == OUTLINE && l.text == b.name), "{}", b.name);
        }
        for s in &p.straps {
            assert!(c.shapes.iter().any(|x| x.layer == MET4 && x.rect == s.rect));
        }
        let ports: Vec<String> = v.schematic.ports.iter().map(|p| p.to_string()).collect();
        assert_eq!(ports, ["VSS", "VDD", "EN", "CODE2", "CODE1", "CODE0", "OUT", "TOPA", "BOTA", "TOPB", "BOTB"]);
        let mut drawn = c.port_names();
        drawn.sort();
        let mut want = ports.clone();
        want.sort();
        assert_eq!(drawn, want);
        assert!(v.schematic.to_spice().is_ok());
        let guarded = prims::guard::guarded_timing_capacitor().unwrap().build().unwrap();
        assert_eq!(v.schematic.instances, guarded.schematic.instances);
        // nothing but the capacitor's own shapes and the stack's met1 lies on li1 to met3
        // inside the capacitor's outline, and the straps keep off met3
        let cap = p.capacitor().unwrap().outline;
        for s in c.shapes.iter().filter(|s| [LI, MET1, MET2, MET3].contains(&s.layer)) {
            if s.rect.overlaps(&cap) {
                let from_cap = guarded.layout.shapes.iter().any(|g| g.layer == s.layer && g.rect.translate(cap.x0, cap.y0) == s.rect);
                let stub = s.layer == MET1 && !cap.contains(&s.rect);
                assert!(from_cap || stub, "{} at {}", s.layer.name, s.rect);
            }
        }
        let met3: i64 = c.shapes_on(MET3).filter(|r| !cap.contains(r)).map(|r| r.area_nm2()).sum();
        assert_eq!(met3, STACK_PAD.0 * STACK_PAD.0);
    }

    #[test]
    fn the_finished_tile_estimate_stays_under_the_cap() {
        let p = plan();
        let v = p.skeleton().unwrap();
        let (_, skeleton) = written(&v.layout, "finished.gds");
        let mut cells: Vec<Cell> = [prims::mirror::charge_mirror().unwrap().build().unwrap(), prims::guard::guarded_input_pair().unwrap().build().unwrap()]
            .into_iter()
            .map(|v| v.layout)
            .collect();
        cells.extend(crate::drawing::blocks().unwrap().into_iter().map(|b| b.layout));
        let drawn: Vec<ReadCell> = cells.iter().map(|c| written(c, &format!("{}.gds", c.name)).1).collect();
        // the metal of each block's subcells is counted, as the generator holds it
        for (c, d) in cells.iter().zip(&drawn) {
            let flat = c.flatten();
            let met2: Vec<Rect> = flat.shapes_on(MET2).copied().chain(flat.pins.iter().filter(|p| p.metal == MET2_METAL).map(|p| p.rect)).collect();
            assert_eq!(union_area(&metal_rects(d, MET2_METAL)), union_area(&met2), "{}", c.name);
        }
        let finished = finished_shares(&p, &skeleton, &drawn).unwrap();
        assert_eq!(check_shares("finished", &finished), Ok(()));
        let base = metal_shares(&skeleton).unwrap();
        for (a, b) in base.iter().zip(&finished) {
            assert!(b.area_um2 >= a.area_um2, "{}", a.metal);
        }
        let without: Vec<ReadCell> = cells.iter().filter(|c| c.name != "bias_core").map(|c| written(c, &format!("{}.gds", c.name)).1).collect();
        assert_eq!(finished_shares(&p, &skeleton, &without).unwrap_err(), "no layout read for the drawn block bias_core");
    }
}
