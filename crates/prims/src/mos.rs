//! Rows of MOS fingers with vertical gates, and the met2 channels that wire them.
//!
//! A row is a line of diffusion islands. Each island alternates source or drain regions with
//! gate fingers of one W and L. Every region carries a column of contacts up to a met1 riser,
//! and every run of fingers with one gate net is joined by a poly bar on the side of the
//! channel, contacted over its middle finger. The risers end on the channel's met2 buses; the
//! buses end on vertical met1 straps at the right, which join the channels and carry the pins.

use crate::draw::{cut_array, LICON_CUT, MCON_CUT, TAP_RING_WIDTH};
use layout::{Cell, Rect};
use sky130::layers::*;
use sky130::rules::*;
use units::{Net, Nm};

/// Width of a source or drain region between two gates: a contact with licon.11 space on
/// both sides.
pub const REGION: Nm = Nm(LICON_SIZE.0 + 2 * 60);
/// The narrowest gate this drawing serves: a gate contact riser must pass between the two
/// region risers beside it.
pub const MIN_GATE_LENGTH: Nm = Nm(600);
pub const RISER: Nm = Nm(VIA1_SIZE.0 + 2 * MET1_ENCLOSE_VIA1.0);
// A bus wide enough for via.5a's 0.085 um on both long sides of every via.
pub const BUS: Nm = Nm(VIA1_SIZE.0 + 2 * MET2_ENCLOSE_VIA1_END.0);
pub const BUS_PITCH: Nm = Nm(BUS.0 + 160);
/// From the diffusion edge to the far edge of the poly bar.
// Magic's licon.9 with psdm.5a asks more of a p device than licon.14 does.
const BAR_LICON_FROM_DIFF: Nm = POLY_LICON_SPACE_PDIFF;
pub const BAR_REACH: Nm = Nm(BAR_LICON_FROM_DIFF.0 + LICON_SIZE.0 + POLY_ENCLOSE_LICON_END.0);
pub const ISLAND_GAP: Nm = Nm(600);

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Island {
    /// One net more than gates: the regions left of the first gate, between gates, and right
    /// of the last.
    pub regions: Vec<Net>,
    pub gates: Vec<Net>,
}

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum Facing {
    /// The channel is above the row.
    Up,
    /// The channel is below the row.
    Down,
}

/// A vertical met1 riser waiting to be run to its bus: it starts at `from` on the row side.
#[derive(Clone, Debug)]
pub struct Riser {
    pub net: Net,
    pub x0: Nm,
    pub from: Nm,
}

pub struct DrawnRow {
    /// Risers of the source and drain regions, then of the gate bars.
    pub regions: Vec<Riser>,
    pub gates: Vec<Riser>,
    /// The edge of the row towards the channel (the bar's far edge) and away from it.
    pub near: Nm,
    pub far: Nm,
}

/// The width of an island with this many gates.
pub fn island_width(gates: usize, l: Nm) -> Nm {
    REGION.times(gates as i64 + 1) + l.times(gates as i64)
}

impl DrawnRow {
    pub fn risers(&self) -> Vec<Riser> {
        self.regions.iter().chain(self.gates.iter()).cloned().collect()
    }
}

/// Draws a row with its diffusion from y0 to y0 + w, islands from x0 to the right. The gate bars
/// face `facing`, and the regions' risers leave towards `regions`.
pub fn draw_row(cell: &mut Cell, islands: &[Island], w: Nm, l: Nm, x0: Nm, y0: Nm, facing: Facing, regions: Facing) -> DrawnRow {
    let y1 = y0 + w;
    let mut region_risers = Vec::new();
    let mut gate_risers = Vec::new();
    let mut x = x0;
    // edge of the diffusion on the channel side, and the direction towards the channel
    let (edge, sign) = match facing {
        Facing::Up => (y1, 1),
        Facing::Down => (y0, -1),
    };
    let toward = |d: Nm| if sign > 0 { edge + d } else { edge - d };
    for island in islands {
        assert_eq!(island.regions.len(), island.gates.len() + 1, "an island has one region more than gates");
        let width = island_width(island.gates.len(), l);
        cell.add(DIFF, Rect::new(x, y0, x + width, y1));
        // regions
        for (i, net) in island.regions.iter().enumerate() {
            let rx = x + (REGION + l).times(i as i64);
            let cx = rx + REGION.half_on_grid();
            let area = Rect::new(cx - LICON_SIZE.half_on_grid(), y0 + DIFF_ENCLOSE_LICON_END, cx - LICON_SIZE.half_on_grid() + LICON_SIZE, y1 - DIFF_ENCLOSE_LICON_END);
            let licons = cut_array(cell, LICON_CUT, area, 1000);
            let li = crate::draw::around(&licons, Nm(0), LI_ENCLOSE_LICON_END);
            cell.add(LI, li);
            let mcon_area = Rect::new(li.x0, li.y0, li.x1, li.y1);
            let mcons = cut_array(cell, MCON_CUT, mcon_area, 1000);
            let m1 = crate::draw::around(&mcons, Nm((RISER.0 - MCON_SIZE.0) / 2), MET1_ENCLOSE_MCON_END);
            cell.add(MET1, m1);
            let from = if regions == Facing::Up { m1.y0 } else { m1.y1 };
            region_risers.push(Riser { net: net.clone(), x0: m1.x0, from });
        }
        // gate fingers
        let finger_x = |i: usize| x + REGION + (REGION + l).times(i as i64);
        for i in 0..island.gates.len() {
            let fx = finger_x(i);
            let (py0, py1) = match facing {
                Facing::Up => (y0 - POLY_ENDCAP, toward(BAR_REACH)),
                Facing::Down => (toward(BAR_REACH), y1 + POLY_ENDCAP),
            };
            cell.add(POLY, Rect::new(fx, py0, fx + l, py1));
        }
        // a bar for each run of one gate net, contacted over its middle finger
        let mut i = 0;
        while i < island.gates.len() {
            let mut j = i;
            while j + 1 < island.gates.len() && island.gates[j + 1] == island.gates[i] {
                j += 1;
            }
            let bar_near = toward(BAR_LICON_FROM_DIFF - POLY_ENCLOSE_LICON_END);
            let bar = Rect::new(finger_x(i), bar_near, finger_x(j) + l, toward(BAR_REACH));
            cell.add(POLY, bar);
            let mid = finger_x((i + j) / 2) + l.half_on_grid();
            let la = toward(BAR_LICON_FROM_DIFF);
            let lb = toward(BAR_LICON_FROM_DIFF + LICON_SIZE);
            let licon = Rect::new(mid - LICON_SIZE.half_on_grid(), la, mid - LICON_SIZE.half_on_grid() + LICON_SIZE, lb);
            cell.add(LICON, licon);
            cell.add(NPC, licon.grow(NPC_ENCLOSE_POLY_LICON));
            cell.add(LI, licon.grow(LI_ENCLOSE_LICON_END));
            cell.add(MCON, licon);
            let pad = licon.grow_xy(Nm((RISER.0 - MCON_SIZE.0) / 2), MET1_ENCLOSE_MCON_END);
            cell.add(MET1, pad);
            let from = if sign > 0 { pad.y0 } else { pad.y1 };
            gate_risers.push(Riser { net: island.gates[i].clone(), x0: pad.x0, from });
            i = j + 1;
        }
        x = x + width + ISLAND_GAP;
    }
    let near = toward(BAR_REACH);
    let far = match facing {
        Facing::Up => y0 - POLY_ENDCAP,
        Facing::Down => y1 + POLY_ENDCAP,
    };
    DrawnRow { regions: region_risers, gates: gate_risers, near, far }
}

/// Where a vertical met1 strap of each net runs, at the right of the rows.
#[derive(Clone, Debug)]
pub struct Straps {
    pub nets: Vec<Net>,
    pub x0: Nm,
}

pub const STRAP_PITCH: Nm = Nm(RISER.0 + 200);

impl Straps {
    pub fn x_of(&self, net: &Net) -> Nm {
        let i = self.nets.iter().position(|n| n == net).unwrap_or_else(|| panic!("net {net} has no strap"));
        self.x0 + STRAP_PITCH.times(i as i64)
    }

    pub fn width(&self) -> Nm {
        STRAP_PITCH.times(self.nets.len() as i64)
    }
}

/// A horizontal met2 bus of a channel: its net, centre line and ends.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Bus {
    pub net: Net,
    pub y: Nm,
    pub x0: Nm,
    pub x1: Nm,
}

/// Runs the risers of one row onto a half channel of buses, one bus per net in `order`,
/// stacked upwards from `start`. Each bus runs from `x_from` to its net's strap, with a via
/// at the strap and at every riser; a trimmed bus starts at its first riser instead, and one
/// with no riser (a shield) still runs from `x_from`. Returns the top of the half channel and
/// the buses, for the straps.
pub fn channel_half(cell: &mut Cell, risers: &[Riser], order: &[Net], start: Nm, x_from: Nm, trim: bool, straps: &Straps) -> (Nm, Vec<Bus>) {
    let mut buses = Vec::new();
    for (k, net) in order.iter().enumerate() {
        let b0 = start + CHANNEL_MARGIN + BUS_PITCH.times(k as i64);
        let sx = straps.x_of(net);
        let first_riser = risers.iter().filter(|r| &r.net == net).map(|r| r.x0).min();
        let x0 = match first_riser {
            Some(x) if trim => x,
            _ => x_from,
        };
        cell.add(MET2, Rect::new(x0, b0, sx + RISER, b0 + BUS));
        let cy = b0 + BUS.half_on_grid();
        cell.add(VIA1, Rect::centred(sx + RISER.half_on_grid(), cy, VIA1_SIZE, VIA1_SIZE));
        buses.push(Bus { net: net.clone(), y: cy, x0, x1: sx + RISER });
    }
    for r in risers {
        let cy = buses.iter().find(|b| b.net == r.net).unwrap_or_else(|| panic!("net {} has no bus in this channel", r.net)).y;
        let via = Rect::centred(r.x0 + RISER.half_on_grid(), cy, VIA1_SIZE, VIA1_SIZE);
        cell.add(VIA1, via);
        let end = if r.from < cy { via.y1 + MET1_ENCLOSE_VIA1_END } else { via.y0 - MET1_ENCLOSE_VIA1_END };
        cell.add(MET1, Rect::new(r.x0, r.from, r.x0 + RISER, end));
    }
    (start + channel_height(order.len()), buses)
}

/// Space from a row's bar to its first bus, and after its last.
pub const CHANNEL_MARGIN: Nm = Nm(200);

pub fn channel_height(buses: usize) -> Nm {
    CHANNEL_MARGIN.times(2) + BUS_PITCH.times(buses as i64) - (BUS_PITCH - BUS)
}

/// The nets of a row's risers, each once, in a fixed order: first those in `first`, then the rest
/// as met.
pub fn nets_in(risers: &[Riser], first: &[Net]) -> Vec<Net> {
    let mut out: Vec<Net> = first.iter().filter(|n| risers.iter().any(|r| &r.net == *n)).cloned().collect();
    for r in risers {
        if !out.contains(&r.net) {
            out.push(r.net.clone());
        }
    }
    out
}

/// Between the far sides of two rows: two poly end caps and the poly space, rounded up.
pub const BLOCK_GAP: Nm = Nm(600);
/// A tap band keeps 0.275 um from diffusion (diff/tap.3 asks 0.27), which leaves room for both
/// implants' enclosures. From a row's far side the band starts past the end cap.
pub const TAP_FROM_DIFF: Nm = Nm(275);
/// From a row's far side to the next row's diffusion, with a tap band between.
pub const TAP_GAP: Nm = Nm(TAP_FROM_DIFF.0 - POLY_ENDCAP.0 + TAP_RING_WIDTH.0 + TAP_FROM_DIFF.0);

/// A row of islands whose fingers all have one W and L.
#[derive(Clone, Debug)]
pub struct Row {
    pub islands: Vec<Island>,
    pub w: Nm,
    pub l: Nm,
    pub wiring: Wiring,
}

/// How a row's risers reach their buses.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Wiring {
    /// Gates and regions share one channel on the bar side, its buses in the block's order.
    Together,
    /// The gates have a channel of their own below the row and the regions one above it, each
    /// with its buses in the order given from the bottom up. A net in either list with no
    /// riser there is a shield: its bus runs the channel's whole length. The others start at
    /// their first riser. Only an unpaired row can be split.
    Split { gates: Vec<Net>, regions: Vec<Net> },
}

impl Row {
    pub fn width(&self) -> Nm {
        self.islands.iter().map(|i| island_width(i.gates.len(), self.l)).sum::<Nm>() + ISLAND_GAP.times(self.islands.len() as i64 - 1)
    }

    /// The nets of the row, each once: those of `first` that it holds, then the rest sorted.
    pub fn nets(&self, first: &[Net]) -> Vec<Net> {
        let mut v: Vec<Net> = Vec::new();
        for n in self.islands.iter().flat_map(|i| i.regions.iter().chain(i.gates.iter())) {
            if !v.contains(n) {
                v.push(n.clone());
            }
        }
        let mut out: Vec<Net> = first.iter().filter(|n| v.contains(n)).cloned().collect();
        let mut rest: Vec<Net> = v.into_iter().filter(|n| !out.contains(n)).collect();
        rest.sort();
        out.extend(rest);
        out
    }

    /// Every net with a bus beside the row, shields included.
    fn bus_nets(&self, first: &[Net]) -> Vec<Net> {
        match &self.wiring {
            Wiring::Together => self.nets(first),
            Wiring::Split { gates, regions } => {
                let mut v = gates.clone();
                v.extend(regions.iter().filter(|n| !gates.contains(n)).cloned());
                v
            }
        }
    }
}

/// Rows stacked from the bottom. The first `paired` rows are drawn in twos facing one shared
/// channel; the others each have a channel of their own above them, or two when split. Every
/// net has a vertical met1 strap at the right, those of `straps_first` first, then ports in port
/// order, and each port's pin sits at the top of its strap.
pub struct Block<'a> {
    pub rows: &'a [Row],
    pub paired: usize,
    /// Nets whose buses come first in every shared channel.
    pub first: &'a [Net],
    pub ports: &'a [Net],
    /// Nets whose straps come first, in this order.
    pub straps_first: &'a [Net],
    /// Room between the widest row and the first strap, for a ring.
    pub strap_clearance: Nm,
    /// A tap band between each pair or lone row and the next, so that no device sits far from
    /// a tap (LU.3 asks 15 um at most).
    pub tap_bands: bool,
    /// Buses of shared channels start at their net's first riser rather than at the rows' left
    /// end, which keeps a net that leaves at the right off the length of the channel.
    pub trim: bool,
}

/// What a block leaves for its body ring: the buses, for ties, and the tap bands' spans in y.
pub struct Drawn {
    pub buses: Vec<Bus>,
    pub bands: Vec<(Nm, Nm)>,
}

pub fn draw_block(cell: &mut Cell, block: &Block) -> Drawn {
    let rows = block.rows;
    let x_end = rows.iter().map(Row::width).max().expect("a block has rows");
    let mut strap_nets: Vec<Net> = Vec::new();
    for row in rows {
        for n in row.bus_nets(block.first) {
            if !strap_nets.contains(&n) {
                strap_nets.push(n);
            }
        }
    }
    let rank = |n: &Net| {
        let port = block.ports.iter().position(|p| p == n).unwrap_or(usize::MAX / 2);
        block.straps_first.iter().position(|p| p == n).unwrap_or(block.straps_first.len() + port)
    };
    strap_nets.sort_by_key(rank);
    let straps = Straps { nets: strap_nets.clone(), x0: x_end + block.strap_clearance };

    let mut bus_at: Vec<Bus> = Vec::new();
    let mut bands = Vec::new();
    let mut y = Nm::ZERO;
    let mut i = 0;
    // from the top of one group of rows to the start of the next
    let mut next_start = |top: Nm| {
        if block.tap_bands {
            let b0 = top + TAP_FROM_DIFF - POLY_ENDCAP;
            bands.push((b0, b0 + TAP_RING_WIDTH));
            top + TAP_GAP
        } else {
            top + BLOCK_GAP
        }
    };
    while i < rows.len() {
        let lower = &rows[i];
        if let Wiring::Split { gates, regions } = &lower.wiring {
            assert!(i >= block.paired, "row {i} is paired and cannot be split");
            // gate channel, the row with its bars facing down, then the region channel
            let row_y0 = y + channel_height(gates.len()) + BAR_REACH;
            let drawn = draw_row(cell, &lower.islands, lower.w, lower.l, Nm::ZERO, row_y0, Facing::Down, Facing::Up);
            let (_, buses) = channel_half(cell, &drawn.gates, gates, y, Nm::ZERO, true, &straps);
            bus_at.extend(buses);
            let (top, buses) = channel_half(cell, &drawn.regions, regions, drawn.far, Nm::ZERO, true, &straps);
            bus_at.extend(buses);
            y = top;
            i += 1;
            if i < rows.len() {
                y = next_start(y);
            }
            continue;
        }
        let upper = if i + 1 < rows.len() && i + 1 < block.paired { Some(&rows[i + 1]) } else { None };
        let drawn = draw_row(cell, &lower.islands, lower.w, lower.l, Nm::ZERO, y, Facing::Up, Facing::Up);
        let (mid, buses) = channel_half(cell, &drawn.risers(), &lower.nets(block.first), drawn.near, Nm::ZERO, block.trim, &straps);
        bus_at.extend(buses);
        let mut top = mid;
        if let Some(upper) = upper {
            let nets = upper.nets(block.first);
            let upper_y0 = mid + channel_height(nets.len()) + BAR_REACH;
            let drawn_up = draw_row(cell, &upper.islands, upper.w, upper.l, Nm::ZERO, upper_y0, Facing::Down, Facing::Down);
            let (_, buses) = channel_half(cell, &drawn_up.risers(), &nets, mid, Nm::ZERO, block.trim, &straps);
            bus_at.extend(buses);
            top = drawn_up.far;
            i += 2;
        } else {
            i += 1;
        }
        y = top;
        if i < rows.len() {
            y = next_start(y);
        }
    }
    let top_of_rows = y;

    // Straps, with the port pins at their top ends
    let pin_top = top_of_rows + Nm(2000);
    for n in &strap_nets {
        let ys: Vec<Nm> = bus_at.iter().filter(|b| &b.net == n).map(|b| b.y).collect();
        let lo = *ys.iter().min().unwrap() - Nm(300);
        let is_port = block.ports.contains(n);
        let hi = if is_port { pin_top } else { *ys.iter().max().unwrap() + Nm(300) };
        let x = straps.x_of(n);
        cell.add(MET1, Rect::new(x, lo, x + RISER, hi));
        if is_port {
            cell.add_pin(n, MET1_METAL, Rect::new(x, hi - Nm(1000), x + RISER, hi));
        }
    }
    Drawn { buses: bus_at, bands }
}

/// The kind of body a block of MOS rows sits on.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum Body {
    /// p devices in an n-well, held by an n-tap ring.
    NWell,
    /// n devices on the substrate, held by a p-tap ring.
    Substrate,
}

/// The source and drain implant over the devices, a tap ring just outside `inner` tied to
/// `tie` where each of its buses crosses the ring's right side, the block's tap bands across
/// the ring, and for p devices the n-well over all.
pub fn body_ring(cell: &mut Cell, body: Body, inner: Rect, tie: &Net, drawn: &Drawn) {
    let (device_implant, ring_implant) = match body {
        Body::NWell => (PSDM, NSDM),
        Body::Substrate => (NSDM, PSDM),
    };
    let diffs = cell.shapes_on(DIFF).copied().reduce(|a, b| a.union(&b)).expect("a block has diffusion");
    // the devices' implant, in pieces between the bands
    let implant = diffs.grow(IMPLANT_ENCLOSE_DIFF);
    let mut from = implant.y0;
    for (b0, b1) in &drawn.bands {
        cell.add(device_implant, Rect::new(implant.x0, from, implant.x1, *b0 - IMPLANT_ENCLOSE_DIFF));
        from = *b1 + IMPLANT_ENCLOSE_DIFF;
    }
    cell.add(device_implant, Rect::new(implant.x0, from, implant.x1, implant.y1));
    for (b0, b1) in &drawn.bands {
        let band = Rect::new(inner.x0, *b0, inner.x1, *b1);
        cell.add(TAP, band);
        cell.add(LI, band);
        cut_array(cell, LICON_CUT, band.grow(-TAP_ENCLOSE_LICON), 1000);
        cell.add(ring_implant, band.grow(IMPLANT_ENCLOSE_DIFF));
    }
    let sides = crate::draw::tap_ring(cell, inner);
    let outer = inner.grow(crate::draw::TAP_RING_WIDTH);
    // the ring's inside holds the devices' implant, so the ring's own is cut to its sides
    for s in &sides {
        cell.add(ring_implant, s.grow(IMPLANT_ENCLOSE_DIFF));
    }
    if body == Body::NWell {
        cell.add(NWELL, outer.grow(NWELL_ENCLOSE_NTAP));
    }
    // ties on the right side where the tie net's buses cross it
    let right = sides[3];
    for bus in &drawn.buses {
        if &bus.net != tie {
            continue;
        }
        let cx = right.centre().x;
        let mcon = Rect::centred(cx, bus.y, MCON_SIZE, MCON_SIZE);
        cell.add(MCON, mcon);
        let via = Rect::centred(cx, bus.y, VIA1_SIZE, VIA1_SIZE);
        cell.add(VIA1, via);
        cell.add(MET1, mcon.grow_xy(Nm(60), Nm(60)).union(&via.grow(MET1_ENCLOSE_VIA1_END)));
    }
}

/// The box around the devices (diffusion, poly and poly contact implant) of a cell.
pub fn devices_box(cell: &Cell) -> Rect {
    cell.shapes
        .iter()
        .filter(|s| [DIFF, POLY, NPC].contains(&s.layer))
        .map(|s| s.rect)
        .reduce(|a, b| a.union(&b))
        .expect("a block has devices")
}

/// A cell of MOS rows on one body: the rows with their channels and straps, the body ring tied
/// to `tie`, and for low-threshold devices the lvtn implant over them, moved to the origin.
/// Ports get their pins at the tops of their straps.
pub fn block_cell(name: &str, block: &Block, body: Body, tie: &Net, lvt: bool) -> Cell {
    let mut cell = Cell::new(name);
    let drawn = draw_block(&mut cell, block);
    let devices = devices_box(&cell);
    if lvt {
        cell.add(LVTN, devices.grow(LVTN_ENCLOSE_GATE));
    }
    // the ring reaches over every bus of its tie net, so that each bus crosses its right side
    let mut inner = devices.grow(Nm(500));
    for bus in drawn.buses.iter().filter(|b| &b.net == tie) {
        inner = inner.union(&Rect::new(devices.x0, bus.y - BUS, devices.x1, bus.y + BUS));
    }
    body_ring(&mut cell, body, inner, tie, &drawn);
    cell.normalise();
    cell
}

/// The pin of a net at the top of its strap in a block cell.
pub fn strap_pin(cell: &Cell, net: &str) -> Option<Rect> {
    cell.pins.iter().filter(|p| p.net.as_str() == net).map(|p| p.rect).max_by_key(|r| r.y1)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn n(s: &str) -> Net {
        Net::new(s).unwrap()
    }

    /// Two paired rows whose drain A leaves at the right end of each island.
    fn two_rows() -> (Vec<Row>, [Net; 3]) {
        let (vss, a, b) = (n("VSS"), n("A"), n("B"));
        let island = Island { regions: vec![vss.clone(), vss.clone(), a.clone()], gates: vec![b.clone(), b.clone()] };
        let rows = vec![
            Row { islands: vec![island.clone()], w: Nm(2000), l: Nm(2000), wiring: Wiring::Together },
            Row { islands: vec![island], w: Nm(2000), l: Nm(2000), wiring: Wiring::Together },
        ];
        (rows, [vss, a, b])
    }

    #[test]
    fn a_trimmed_bus_starts_at_its_first_riser_and_an_untrimmed_one_at_the_rows_left_end() {
        let (rows, [vss, a, b]) = two_rows();
        let ports = [vss.clone(), a.clone(), b.clone()];
        let start = |trim: bool| {
            let block = Block { rows: &rows, paired: 2, first: &[], ports: &ports, straps_first: &[], strap_clearance: Nm(1500), tap_bands: false, trim };
            let mut cell = Cell::new("t");
            let drawn = draw_block(&mut cell, &block);
            drawn.buses.iter().find(|x| x.net == a).unwrap().x0
        };
        assert_eq!(start(false), Nm::ZERO);
        assert!(start(true) > Nm(3000), "the drain region is the island's last");
    }

    #[test]
    fn a_block_cell_rings_over_every_bus_of_its_tie_and_marks_lvt_devices() {
        let (vss, a) = (n("VSS"), n("A"));
        let rows = vec![Row {
            islands: vec![Island { regions: vec![a.clone(), vss.clone()], gates: vec![a.clone()] }],
            w: Nm(2000),
            l: Nm(500),
            wiring: Wiring::Split { gates: vec![a.clone()], regions: vec![a.clone(), vss.clone()] },
        }];
        let ports = [vss.clone(), a.clone()];
        let block = Block { rows: &rows, paired: 0, first: &[], ports: &ports, straps_first: &[], strap_clearance: Nm(1500), tap_bands: false, trim: true };
        let cell = block_cell("t", &block, Body::Substrate, &vss, true);
        assert_eq!(cell.shapes_on(LVTN).count(), 1);
        let taps = cell.shapes_on(TAP).copied().reduce(|x, y| x.union(&y)).unwrap();
        // the VSS shield lies in the channel above the row, yet inside the ring
        let vss_bus = cell.shapes_on(MET2).filter(|r| r.height() == BUS).max_by_key(|r| r.y0).unwrap();
        assert!(taps.y1 > vss_bus.y1, "the ring's top at {} is under the VSS bus at {}", taps.y1, vss_bus.y1);
        let plain = block_cell("t", &block, Body::Substrate, &vss, false);
        assert_eq!(plain.shapes_on(LVTN).count(), 0);
    }
}
