//! Drawing helpers shared by the primitives: cut arrays and via stacks.

use layout::{Cell, Rect};
use sky130::layers::*;
use sky130::rules::*;
use sky130::Layer;
use units::Nm;

/// A kind of cut, with its size and spacing.
#[derive(Copy, Clone, Debug)]
pub struct Cut {
    pub layer: Layer,
    pub size: Nm,
    pub space: Nm,
}

pub const LICON_CUT: Cut = Cut { layer: LICON, size: LICON_SIZE, space: LICON_SPACE };
pub const MCON_CUT: Cut = Cut { layer: MCON, size: MCON_SIZE, space: MCON_SPACE };
pub const VIA1_CUT: Cut = Cut { layer: VIA1, size: VIA1_SIZE, space: VIA1_SPACE };
pub const VIA2_CUT: Cut = Cut { layer: VIA2, size: VIA2_SIZE, space: VIA2_SPACE };
pub const VIA3_CUT: Cut = Cut { layer: VIA3, size: VIA3_SIZE, space: VIA3_SPACE };

fn fit(span: Nm, cut: Cut) -> i64 {
    if span < cut.size {
        return 0;
    }
    1 + (span - cut.size).0 / (cut.size + cut.space).0
}

/// Places as many cuts as fit inside `area`, as a centred grid, and returns their rectangles.
/// At most `limit` cuts are placed along each axis.
pub fn cut_array(cell: &mut Cell, cut: Cut, area: Rect, limit: i64) -> Vec<Rect> {
    let nx = fit(area.width(), cut).min(limit);
    let ny = fit(area.height(), cut).min(limit);
    let pitch = cut.size + cut.space;
    let span_x = cut.size + pitch.times(nx - 1);
    let span_y = cut.size + pitch.times(ny - 1);
    let x0 = area.x0 + (area.width() - span_x).half_on_grid();
    let y0 = area.y0 + (area.height() - span_y).half_on_grid();
    let mut out = Vec::new();
    for i in 0..nx {
        for j in 0..ny {
            let x = x0 + pitch.times(i);
            let y = y0 + pitch.times(j);
            let r = Rect::new(x, y, x + cut.size, y + cut.size);
            cell.add(cut.layer, r);
            out.push(r);
        }
    }
    out
}

/// The box around a set of cut rectangles, grown by (dx, dy).
pub fn around(cuts: &[Rect], dx: Nm, dy: Nm) -> Rect {
    let first = cuts[0];
    cuts.iter().fold(first, |a, r| a.union(r)).grow_xy(dx, dy)
}

/// A rectangle that is at least `min_area` nm2, grown along its longer side if it is not.
pub fn with_min_area(r: Rect, min_area: i64) -> Rect {
    if r.area_nm2() >= min_area {
        return r;
    }
    if r.height() >= r.width() {
        let h = Nm((min_area + r.width().0 - 1) / r.width().0).ceil_to_grid();
        let extra = (h - r.height()).ceil_to_grid();
        let lo = extra.half_on_grid();
        Rect::new(r.x0, r.y0 - lo, r.x1, r.y1 + (extra - lo))
    } else {
        let w = Nm((min_area + r.height().0 - 1) / r.height().0).ceil_to_grid();
        let extra = (w - r.width()).ceil_to_grid();
        let lo = extra.half_on_grid();
        Rect::new(r.x0 - lo, r.y0, r.x1 + (extra - lo), r.y1)
    }
}

/// Width of a tap ring's side: one licon with its tap enclosure on both sides.
pub const TAP_RING_WIDTH: Nm = Nm(LICON_SIZE.0 + 2 * TAP_ENCLOSE_LICON.0);

/// The sides of a band `width` wide just outside `inner`: bottom and top run the full width,
/// left and right between them.
pub fn frame(inner: Rect, width: Nm) -> [Rect; 4] {
    let outer = inner.grow(width);
    [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
}

/// A tap ring just outside `inner`, drawn as tap, li1 and licons on each side. Returns the
/// sides: bottom and top run the full width, left and right between them.
pub fn tap_ring(cell: &mut Cell, inner: Rect) -> [Rect; 4] {
    let sides = frame(inner, TAP_RING_WIDTH);
    for s in &sides {
        cell.add(TAP, *s);
        cell.add(LI, *s);
        cut_array(cell, LICON_CUT, s.grow(-TAP_ENCLOSE_LICON), 1000);
    }
    sides
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cuts_are_centred_and_spaced() {
        let mut c = Cell::new("t");
        let area = Rect::new(Nm(0), Nm(0), Nm(1000), Nm(200));
        let cuts = cut_array(&mut c, VIA3_CUT, area, 100);
        assert_eq!(cuts.len(), 3);
        assert_eq!(cuts[0].x0, Nm(0));
        assert_eq!(cuts[2].x1, Nm(1000));
        assert_eq!(cuts[1].x0 - cuts[0].x1, VIA3_SPACE);
        assert!(cuts.iter().all(|r| area.contains(r)));
    }

    #[test]
    fn too_small_an_area_holds_no_cut() {
        let mut c = Cell::new("t");
        let cuts = cut_array(&mut c, VIA3_CUT, Rect::new(Nm(0), Nm(0), Nm(150), Nm(400)), 100);
        assert!(cuts.is_empty());
    }

    #[test]
    fn minimum_area_grows_the_long_side() {
        let r = with_min_area(Rect::new(Nm(0), Nm(0), Nm(170), Nm(170)), LI_AREA_NM2);
        assert!(r.area_nm2() >= LI_AREA_NM2);
        assert_eq!(r.width(), Nm(170));
        assert!(r.is_on_grid());
    }
}
