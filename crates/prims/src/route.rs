//! Wires between placed cells: straight wires, vias with their pads, and a channel of met2
//! tracks that joins the pins of cells placed beside it with met1 drops.

use crate::mos::{BUS, BUS_PITCH, RISER};
use layout::{Cell, Point, Rect};
use sky130::layers::*;
use sky130::rules::*;
use sky130::Layer;
use std::fmt;
use units::{Net, Nm};

/// A horizontal wire of `width` centred on y, from x0 to x1.
pub fn horizontal(cell: &mut Cell, layer: Layer, x0: Nm, x1: Nm, y: Nm, width: Nm) -> Rect {
    let r = Rect::new(x0, y - width.half_on_grid(), x1, y - width.half_on_grid() + width);
    cell.add(layer, r);
    r
}

/// A vertical wire of `width` centred on x, from y0 to y1.
pub fn vertical(cell: &mut Cell, layer: Layer, x: Nm, y0: Nm, y1: Nm, width: Nm) -> Rect {
    let r = Rect::new(x - width.half_on_grid(), y0, x - width.half_on_grid() + width, y1);
    cell.add(layer, r);
    r
}

/// A via1 centred on a point, with pads on met1 and met2 that enclose it on every side by the
/// larger of each metal's two enclosures, so it serves a wire from any direction.
pub fn via1(cell: &mut Cell, at: Point) -> Rect {
    let cut = Rect::centred(at.x, at.y, VIA1_SIZE, VIA1_SIZE);
    cell.add(VIA1, cut);
    let pad1 = cut.grow(MET1_ENCLOSE_VIA1_END);
    let pad2 = cut.grow(MET2_ENCLOSE_VIA1_END);
    cell.add(MET1, pad1);
    cell.add(MET2, pad2);
    pad1.union(&pad2)
}

/// One end of a net at a pin: the centre line of the met1 drop and where it starts on the pin.
/// A pin on met2 gets a via1 there first.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Terminal {
    pub net: Net,
    pub x: Nm,
    pub y: Nm,
    pub on_met2: bool,
}

impl Terminal {
    /// The terminal at the middle of a pin rectangle.
    pub fn at(net: &Net, pin: Rect, on_met2: bool) -> Terminal {
        let c = pin.centre();
        Terminal { net: net.clone(), x: c.x, y: c.y, on_met2 }
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum RouteError {
    /// Two drops of different nets too close over a shared span.
    Crossing { a: Net, b: Net, x: Nm },
    NoTrack { net: Net },
    Alone { net: Net },
    /// A drop that would pass over a placed cell other than its own.
    Blocked { net: Net, obstacle: Rect },
}

impl fmt::Display for RouteError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            RouteError::Crossing { a, b, x } => write!(f, "the drops of {a} and {b} near x = {x} um would touch"),
            RouteError::NoTrack { net } => write!(f, "net {net} has a terminal but no track"),
            RouteError::Alone { net } => write!(f, "net {net} has a track but no terminal"),
            RouteError::Blocked { net, obstacle } => write!(f, "the drop of {net} would cross the cell at {obstacle}"),
        }
    }
}

impl std::error::Error for RouteError {}

/// The tracks of a channel: one met2 track per net, from `y0` upwards.
#[derive(Clone, Debug)]
pub struct Channel {
    pub nets: Vec<Net>,
    pub y0: Nm,
}

/// Space below the first track and above the last.
pub const CHANNEL_MARGIN: Nm = Nm(300);
/// The width of a drop, and the least pitch between drops of different nets.
pub const DROP: Nm = RISER;
pub const DROP_PITCH: Nm = Nm(RISER.0 + MET1_SPACE.0 + 20);

impl Channel {
    pub fn track_y(&self, net: &Net) -> Option<Nm> {
        let k = self.nets.iter().position(|n| n == net)?;
        Some(self.y0 + CHANNEL_MARGIN + BUS.half_on_grid() + BUS_PITCH.times(k as i64))
    }

    pub fn top(&self) -> Nm {
        self.y0 + CHANNEL_MARGIN.times(2) + BUS + BUS_PITCH.times(self.nets.len() as i64 - 1)
    }

    /// Draws every track from its leftmost to its rightmost terminal and a met1 drop from each
    /// terminal to its track, and returns the tracks. Drops of different nets must keep the
    /// met1 spacing wherever their spans overlap in y, and no drop may pass over an obstacle
    /// (the box of a placed cell) other than the one it starts in.
    pub fn draw(&self, cell: &mut Cell, terminals: &[Terminal], obstacles: &[Rect]) -> Result<Vec<(Net, Rect)>, RouteError> {
        for t in terminals {
            if self.track_y(&t.net).is_none() {
                return Err(RouteError::NoTrack { net: t.net.clone() });
            }
        }
        let span = |t: &Terminal| {
            let y = self.track_y(&t.net).unwrap();
            (t.y.min(y), t.y.max(y))
        };
        for t in terminals {
            let (y0, y1) = span(t);
            let drop = Rect::new(t.x - DROP, y0, t.x + DROP, y1);
            let start = Rect::new(t.x, t.y, t.x, t.y);
            if let Some(o) = obstacles.iter().find(|o| o.overlaps(&drop) && !o.contains(&start)) {
                return Err(RouteError::Blocked { net: t.net.clone(), obstacle: *o });
            }
        }
        for (i, a) in terminals.iter().enumerate() {
            for b in &terminals[i + 1..] {
                if a.net == b.net {
                    continue;
                }
                let ((a0, a1), (b0, b1)) = (span(a), span(b));
                let overlap = a0 < b1 + DROP && b0 < a1 + DROP;
                if overlap && (a.x - b.x).0.abs() < DROP_PITCH.0 {
                    return Err(RouteError::Crossing { a: a.net.clone(), b: b.net.clone(), x: a.x });
                }
            }
        }
        let mut tracks = Vec::new();
        for net in &self.nets {
            let xs: Vec<Nm> = terminals.iter().filter(|t| &t.net == net).map(|t| t.x).collect();
            let (Some(lo), Some(hi)) = (xs.iter().min(), xs.iter().max()) else {
                return Err(RouteError::Alone { net: net.clone() });
            };
            let y = self.track_y(net).unwrap();
            let reach = VIA1_SIZE.half_on_grid() + MET2_ENCLOSE_VIA1_END;
            let track = horizontal(cell, MET2, *lo - reach, *hi + reach, y, BUS);
            let track = crate::draw::with_min_area(track, MET2_AREA_NM2);
            cell.add(MET2, track);
            tracks.push((net.clone(), track));
        }
        for t in terminals {
            let y = self.track_y(&t.net).unwrap();
            if t.on_met2 {
                via1(cell, Point::new(t.x, t.y));
            }
            via1(cell, Point::new(t.x, y));
            let ext = VIA1_SIZE.half_on_grid() + MET1_ENCLOSE_VIA1_END;
            let (y0, y1) = if t.y < y { (t.y - ext, y + ext) } else { (y - ext, t.y + ext) };
            vertical(cell, MET1, t.x, y0, y1, DROP);
        }
        Ok(tracks)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn n(s: &str) -> Net {
        Net::new(s).unwrap()
    }

    fn t(net: &str, x: i64, y: i64) -> Terminal {
        Terminal { net: n(net), x: Nm(x), y: Nm(y), on_met2: false }
    }

    #[test]
    fn each_net_gets_one_track_from_its_first_to_its_last_drop() {
        let ch = Channel { nets: vec![n("A"), n("B")], y0: Nm(10_000) };
        let mut c = Cell::new("t");
        let tracks = ch.draw(&mut c, &[t("A", 0, 0), t("B", 2000, 0), t("A", 5000, 20_000)], &[]).unwrap();
        assert_eq!(tracks.len(), 2);
        let (_, a) = &tracks[0];
        assert!(a.x0 < Nm(0) && a.x1 > Nm(5000));
        assert!(ch.track_y(&n("B")).unwrap() > ch.track_y(&n("A")).unwrap());
        assert_eq!(c.shapes_on(VIA1).count(), 3);
        // the drop from above reaches down to A's track
        let drops: Vec<&Rect> = c.shapes_on(MET1).filter(|r| r.height() > Nm(5000)).collect();
        assert_eq!(drops.len(), 3);
    }

    #[test]
    fn drops_of_two_nets_just_closer_than_the_pitch_fail_in_either_order() {
        let ch = Channel { nets: vec![n("A"), n("B")], y0: Nm(10_000) };
        let close = DROP_PITCH.0 - 5;
        for (first, second) in [("A", "B"), ("B", "A")] {
            let err = ch.draw(&mut Cell::new("t"), &[t(first, 0, 0), t(second, close, 0)], &[]).unwrap_err();
            assert!(matches!(err, RouteError::Crossing { .. }), "{err}");
        }
        assert!(ch.draw(&mut Cell::new("t"), &[t("A", 0, 0), t("B", DROP_PITCH.0, 0)], &[]).is_ok());
        // one above and one below the channel do not meet
        assert!(ch.draw(&mut Cell::new("t"), &[t("A", 0, 0), t("B", 0, 30_000)], &[]).is_ok());
    }

    #[test]
    fn a_terminal_without_a_track_or_a_track_without_a_terminal_fails() {
        let ch = Channel { nets: vec![n("A")], y0: Nm(10_000) };
        assert!(matches!(ch.draw(&mut Cell::new("t"), &[t("Z", 0, 0)], &[]), Err(RouteError::NoTrack { .. })));
        let ch = Channel { nets: vec![n("A"), n("B")], y0: Nm(10_000) };
        assert!(matches!(ch.draw(&mut Cell::new("t"), &[t("A", 0, 0)], &[]), Err(RouteError::Alone { .. })));
    }

    #[test]
    fn a_drop_over_another_cell_fails_but_one_leaving_its_own_passes() {
        let ch = Channel { nets: vec![n("A")], y0: Nm(10_000) };
        let own = Rect::new(Nm(-1000), Nm(-1000), Nm(1000), Nm(100));
        let above = Rect::new(Nm(-1000), Nm(2000), Nm(1000), Nm(4000));
        assert!(ch.draw(&mut Cell::new("t"), &[t("A", 0, 0)], &[own]).is_ok());
        let err = ch.draw(&mut Cell::new("t"), &[t("A", 0, 0)], &[own, above]).unwrap_err();
        assert!(matches!(err, RouteError::Blocked { .. }), "{err}");
        // a cell just clear of the drop's edge does not block it
        let beside = Rect::new(DROP + Nm(5), Nm(2000), Nm(3000), Nm(4000));
        assert!(ch.draw(&mut Cell::new("t"), &[t("A", 0, 0)], &[beside]).is_ok());
    }
}
