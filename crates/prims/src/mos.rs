//! Rows of MOS fingers with vertical gates, and the met2 channels that wire them.
//!
//! A row is a line of diffusion islands. Each island alternates source or drain regions with
//! gate fingers of one W and L. Every region carries a column of contacts up to a met1 riser,
//! and every run of fingers with one gate net is joined by a poly bar on the side of the
//! channel, contacted over its middle finger. The risers end on the channel's met2 buses; the
//! buses end on vertical met1 straps at the right, which join the channels and carry the pins.

use crate::draw::{cut_array, LICON_CUT, MCON_CUT};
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
    pub risers: Vec<Riser>,
    /// The edge of the row towards the channel (the bar's far edge) and away from it.
    pub near: Nm,
    pub far: Nm,
}

/// The width of an island with this many gates.
pub fn island_width(gates: usize, l: Nm) -> Nm {
    REGION.times(gates as i64 + 1) + l.times(gates as i64)
}

/// Draws a row with its diffusion from y0 to y0 + w, islands from x0 to the right.
pub fn draw_row(cell: &mut Cell, islands: &[Island], w: Nm, l: Nm, x0: Nm, y0: Nm, facing: Facing) -> DrawnRow {
    let y1 = y0 + w;
    let mut risers = Vec::new();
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
            let from = if sign > 0 { m1.y0 } else { m1.y1 };
            risers.push(Riser { net: net.clone(), x0: m1.x0, from });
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
            risers.push(Riser { net: island.gates[i].clone(), x0: pad.x0, from });
            i = j + 1;
        }
        x = x + width + ISLAND_GAP;
    }
    let near = toward(BAR_REACH);
    let far = match facing {
        Facing::Up => y0 - POLY_ENDCAP,
        Facing::Down => y1 + POLY_ENDCAP,
    };
    DrawnRow { risers, near, far }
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

/// Runs the risers of one row onto a half channel of buses, one bus per net in `order`,
/// stacked upwards from `start`. Each bus runs from `x_from` to its net's strap, with a via
/// at the strap and at every riser. Returns the top of the half channel and each bus's net and
/// centre line, for the straps.
pub fn channel_half(cell: &mut Cell, risers: &[Riser], order: &[Net], start: Nm, x_from: Nm, straps: &Straps) -> (Nm, Vec<(Net, Nm)>) {
    let mut buses = Vec::new();
    for (k, net) in order.iter().enumerate() {
        let b0 = start + CHANNEL_MARGIN + BUS_PITCH.times(k as i64);
        let sx = straps.x_of(net);
        cell.add(MET2, Rect::new(x_from, b0, sx + RISER, b0 + BUS));
        let cy = b0 + BUS.half_on_grid();
        cell.add(VIA1, Rect::centred(sx + RISER.half_on_grid(), cy, VIA1_SIZE, VIA1_SIZE));
        buses.push((net.clone(), cy));
    }
    for r in risers {
        let (_, cy) = buses.iter().find(|b| b.0 == r.net).unwrap_or_else(|| panic!("net {} has no bus in this channel", r.net));
        let via = Rect::centred(r.x0 + RISER.half_on_grid(), *cy, VIA1_SIZE, VIA1_SIZE);
        cell.add(VIA1, via);
        let end = if r.from < *cy { via.y1 + MET1_ENCLOSE_VIA1_END } else { via.y0 - MET1_ENCLOSE_VIA1_END };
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

/// A row of islands whose fingers all have one W and L.
#[derive(Clone, Debug)]
pub struct Row {
    pub islands: Vec<Island>,
    pub w: Nm,
    pub l: Nm,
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
}

/// Rows stacked from the bottom. The first `paired` rows are drawn in twos facing one shared
/// channel; the others each have a channel of their own above them. Every net has a vertical
/// met1 strap at the right, ports first in port order, and each port's pin sits at the top
/// of its strap.
pub struct Block<'a> {
    pub rows: &'a [Row],
    pub paired: usize,
    /// Nets whose buses come first in every channel.
    pub first: &'a [Net],
    pub ports: &'a [Net],
    /// Room between the widest row and the first strap, for a ring.
    pub strap_clearance: Nm,
}

/// The buses drawn, as (net, centre line), for ties to a ring.
pub fn draw_block(cell: &mut Cell, block: &Block) -> Vec<(Net, Nm)> {
    let rows = block.rows;
    let x_end = rows.iter().map(Row::width).max().expect("a block has rows");
    let mut strap_nets: Vec<Net> = Vec::new();
    for row in rows {
        for n in row.nets(block.first) {
            if !strap_nets.contains(&n) {
                strap_nets.push(n);
            }
        }
    }
    strap_nets.sort_by_key(|n| block.ports.iter().position(|p| p == n).unwrap_or(usize::MAX));
    let straps = Straps { nets: strap_nets.clone(), x0: x_end + block.strap_clearance };

    let mut bus_at: Vec<(Net, Nm)> = Vec::new();
    let mut y = Nm::ZERO;
    let mut i = 0;
    while i < rows.len() {
        let lower = &rows[i];
        let upper = if i + 1 < rows.len() && i + 1 < block.paired { Some(&rows[i + 1]) } else { None };
        let drawn = draw_row(cell, &lower.islands, lower.w, lower.l, Nm::ZERO, y, Facing::Up);
        let (mid, buses) = channel_half(cell, &drawn.risers, &lower.nets(block.first), drawn.near, Nm::ZERO, &straps);
        bus_at.extend(buses);
        let mut top = mid;
        if let Some(upper) = upper {
            let nets = upper.nets(block.first);
            let upper_y0 = mid + channel_height(nets.len()) + BAR_REACH;
            let drawn_up = draw_row(cell, &upper.islands, upper.w, upper.l, Nm::ZERO, upper_y0, Facing::Down);
            let (_, buses) = channel_half(cell, &drawn_up.risers, &nets, mid, Nm::ZERO, &straps);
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
        let is_port = block.ports.contains(n);
        let hi = if is_port { pin_top } else { *ys.iter().max().unwrap() + Nm(300) };
        let x = straps.x_of(n);
        cell.add(MET1, Rect::new(x, lo, x + RISER, hi));
        if is_port {
            cell.add_pin(n, MET1_METAL, Rect::new(x, hi - Nm(1000), x + RISER, hi));
        }
    }
    bus_at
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
/// `tie` where each of its buses crosses the ring's right side, and for p devices the n-well
/// over all.
pub fn body_ring(cell: &mut Cell, body: Body, inner: Rect, tie: &Net, buses: &[(Net, Nm)]) {
    let (device_implant, ring_implant) = match body {
        Body::NWell => (PSDM, NSDM),
        Body::Substrate => (NSDM, PSDM),
    };
    let diffs = cell.shapes_on(DIFF).copied().reduce(|a, b| a.union(&b)).expect("a block has diffusion");
    cell.add(device_implant, diffs.grow(IMPLANT_ENCLOSE_DIFF));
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
    for (n, y) in buses {
        if n != tie {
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

/// The box around the devices (diffusion, poly and poly contact implant) of a cell.
pub fn devices_box(cell: &Cell) -> Rect {
    cell.shapes
        .iter()
        .filter(|s| [DIFF, POLY, NPC].contains(&s.layer))
        .map(|s| s.rect)
        .reduce(|a, b| a.union(&b))
        .expect("a block has devices")
}
