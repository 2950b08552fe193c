//! Guard rings, and cells guarded by them.
//!
//! A p-tap ring is a closed band of tap under P+ implant, with a row of licons to li1 and a row
//! of mcons to met1 along every side, tied to VSS. A deep-n-well ring puts deep n-well under the
//! guarded area and closes an n-well band over its edge, holding an n-tap band wired the same
//! way, tied to VDD. Any n-well inside that ring merges with the deep n-well and is on VDD.
//!
//! A guarded cell marks the region it guards with a rectangle and the text `guard:NAME` on the
//! kit's text layer, which connects nothing. The rule check in rules/ reads that mark and
//! judges the rings around it.

use crate::draw::{cut_array, frame, tap_ring, MCON_CUT, TAP_RING_WIDTH};
use crate::{net, parameter_error, CellView, PrimError};
use layout::lef::PortUse;
use layout::{Cell, Rect};
use netlist::Subckt;
use sky130::layers::*;
use sky130::rules::*;
use sky130::Layer;
use units::{Net, Nm};

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum RingKind {
    /// Tap under P+ implant on the substrate, tied to VSS.
    PTap,
    /// Deep n-well under the region, with an n-well and n-tap band over its edge, tied to VDD.
    DeepNWell,
}

impl RingKind {
    pub fn net(self) -> Net {
        match self {
            RingKind::PTap => net("VSS"),
            RingKind::DeepNWell => net("VDD"),
        }
    }

    fn port_use(self) -> PortUse {
        match self {
            RingKind::PTap => PortUse::Ground,
            RingKind::DeepNWell => PortUse::Power,
        }
    }
}

// The n-well band runs from nwell.6's 1.03 um inside the deep n-well's edge to nwell.5a's 0.4 um
// outside it. The n-tap band sits in its middle, 0.51 um from either edge.
const NWELL_BAND: Nm = Nm(DNWELL_ENCLOSE_NWELL_HOLE.0 + NWELL_OVER_DNWELL.0);
const NTAP_INSET: Nm = Nm((NWELL_BAND.0 - TAP_RING_WIDTH.0) / 2);
/// Width of a deep-n-well ring outside the region it guards.
pub const DEEP_NWELL_RING_WIDTH: Nm = NWELL_BAND;
/// The smallest region a deep-n-well ring can guard: its deep n-well must be dnwell.2 wide.
pub const DEEP_NWELL_MIN_REGION: Nm = Nm(DNWELL_WIDTH.0 - 2 * DNWELL_ENCLOSE_NWELL_HOLE.0);
/// Room kept between a ring's band and the shapes it encloses: an implant's space beyond its
/// enclosure of the tap.
pub const RING_CLEARANCE: Nm = Nm(IMPLANT_SPACE.0 + IMPLANT_ENCLOSE_DIFF.0);
/// Length of the met1 pin drawn on a ring.
const PIN_LENGTH: Nm = Nm(2000);

/// The layers a ring's band must keep clear of.
const KEEP_CLEAR: [Layer; 8] = [DIFF, TAP, POLY, LI, MET1, NSDM, PSDM, NPC];

fn check_size(cell: &str, width: Nm, height: Nm) -> Result<(), PrimError> {
    if width <= Nm::ZERO || height <= Nm::ZERO {
        return Err(parameter_error(cell, format!("a guard ring needs a region with area, got {width} x {height} um")));
    }
    Ok(())
}

fn check_region(cell: &str, inner: Rect) -> Result<(), PrimError> {
    check_size(cell, inner.width(), inner.height())?;
    if !inner.is_on_grid() {
        return Err(parameter_error(cell, format!("the region {inner} is off the 5 nm grid")));
    }
    Ok(())
}

/// Fails when a band, with its clearance, would cross a shape already in the cell.
fn check_clear(cell: &Cell, band: &[Rect], also: &[Layer]) -> Result<(), PrimError> {
    for side in band {
        let keep = side.grow(RING_CLEARANCE);
        let hit = cell.shapes.iter().find(|s| (KEEP_CLEAR.contains(&s.layer) || also.contains(&s.layer)) && s.rect.overlaps(&keep));
        if let Some(s) = hit {
            return Err(parameter_error(&cell.name, format!("cannot enclose the region: the ring at {side} would come within {} um of {} at {}", RING_CLEARANCE, s.layer.name, s.rect)));
        }
    }
    Ok(())
}

/// A tap band just outside `inner` under `implant`, with li1, mcons and met1 over every side and
/// a pin on the middle of the bottom side.
fn tap_band(cell: &mut Cell, inner: Rect, implant: Layer, tie: &Net) {
    let sides = tap_ring(cell, inner);
    for s in &sides {
        cell.add(implant, s.grow(IMPLANT_ENCLOSE_DIFF));
        cut_array(cell, MCON_CUT, s.grow(-TAP_ENCLOSE_LICON), 1000);
        cell.add(MET1, *s);
    }
    let bottom = sides[0];
    let cx = bottom.centre().x;
    let length = PIN_LENGTH.min(bottom.width());
    let x0 = cx - length.half_on_grid();
    cell.add_pin(tie, MET1_METAL, Rect::new(x0, bottom.y0, x0 + length, bottom.y1));
}

/// Draws a p-tap ring on `tie` just outside `inner`, and returns its outer edge.
pub fn ptap_ring(cell: &mut Cell, inner: Rect, tie: &Net) -> Result<Rect, PrimError> {
    check_region(&cell.name, inner)?;
    check_clear(cell, &frame(inner, TAP_RING_WIDTH), &[NWELL, DNWELL])?;
    tap_band(cell, inner, PSDM, tie);
    Ok(inner.grow(TAP_RING_WIDTH))
}

/// Draws a deep-n-well ring on `tie` around `inner`: deep n-well under the region, and its
/// n-well and n-tap band outside it. Returns the n-well band's outer edge.
pub fn deep_nwell_ring(cell: &mut Cell, inner: Rect, tie: &Net) -> Result<Rect, PrimError> {
    check_region(&cell.name, inner)?;
    if inner.width() < DEEP_NWELL_MIN_REGION || inner.height() < DEEP_NWELL_MIN_REGION {
        return Err(parameter_error(
            &cell.name,
            format!("cannot enclose a {} x {} um region: a deep-n-well ring needs {} um a side for dnwell.2", inner.width(), inner.height(), DEEP_NWELL_MIN_REGION),
        ));
    }
    let tap_inner = inner.grow(NTAP_INSET);
    check_clear(cell, &frame(tap_inner, TAP_RING_WIDTH), &[DNWELL])?;
    for s in &frame(inner, NWELL_BAND) {
        cell.add(NWELL, *s);
    }
    cell.add(DNWELL, inner.grow(DNWELL_ENCLOSE_NWELL_HOLE));
    tap_band(cell, tap_inner, NSDM, tie);
    Ok(inner.grow(NWELL_BAND))
}

/// Marks `region` as guarded, for the rule check: a rectangle and the text `guard:NAME`.
pub fn mark_region(cell: &mut Cell, name: &str, region: Rect) {
    cell.add(TEXT, region);
    let c = region.centre();
    let at = layout::Point::new(Nm(c.x.0 - c.x.0 % 5), Nm(c.y.0 - c.y.0 % 5));
    cell.add_label(TEXT, &format!("guard:{name}"), at);
}

/// A guard ring alone, around an empty region of the given size.
#[derive(Clone, Debug)]
pub struct GuardRing {
    pub name: String,
    pub kind: RingKind,
    pub width: Nm,
    pub height: Nm,
}

pub fn ptap_ring_cell() -> GuardRing {
    GuardRing { name: "ptap_ring".into(), kind: RingKind::PTap, width: Nm(20_000), height: Nm(10_000) }
}

pub fn deep_nwell_ring_cell() -> GuardRing {
    GuardRing { name: "deep_nwell_ring".into(), kind: RingKind::DeepNWell, width: Nm(20_000), height: Nm(10_000) }
}

impl GuardRing {
    pub fn build(&self) -> Result<CellView, PrimError> {
        check_size(&self.name, self.width, self.height)?;
        let mut cell = Cell::new(&self.name);
        let inner = Rect::new(Nm::ZERO, Nm::ZERO, self.width, self.height);
        let tie = self.kind.net();
        match self.kind {
            RingKind::PTap => ptap_ring(&mut cell, inner, &tie)?,
            RingKind::DeepNWell => deep_nwell_ring(&mut cell, inner, &tie)?,
        };
        cell.normalise();
        let mut sch = Subckt::new(&self.name, vec![tie.clone()]);
        sch.ties.push(tie.clone());
        Ok(CellView { layout: cell, schematic: sch, uses: vec![(tie.to_string(), self.kind.port_use())] })
    }
}

/// A signed-off cell placed inside guard rings, as it will sit in the tile.
#[derive(Clone, Debug)]
pub struct GuardedCell {
    pub name: String,
    /// The region's name in its mark, which tells the rule check which rings it needs.
    pub region: String,
    pub inner: CellView,
    /// Rings from the inside out.
    pub rings: Vec<Ring>,
    /// A port of the inner cell that is its n-well, which a deep-n-well ring puts on VDD.
    pub well_port: Option<Net>,
}

/// A ring of a guarded cell, and its gap from the inner cell's box or from the ring inside it.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct Ring {
    pub kind: RingKind,
    pub gap: Nm,
}

/// The timing capacitor in a p-tap ring.
pub fn guarded_timing_capacitor() -> Result<GuardedCell, PrimError> {
    Ok(GuardedCell {
        name: "guarded_timing_capacitor".into(),
        region: "timing_capacitor".into(),
        inner: crate::mim::timing_capacitor()?.build()?,
        rings: vec![
            Ring { kind: RingKind::PTap, gap: Nm(1000) },
        ],
        well_port: None,
    })
}

/// The comparator's input pair in a deep-n-well ring inside a p-tap ring.
pub fn guarded_input_pair() -> Result<GuardedCell, PrimError> {
    Ok(GuardedCell {
        name: "guarded_input_pair".into(),
        region: "comparator".into(),
        inner: crate::pair::input_pair()?.build()?,
        rings: vec![
            Ring { kind: RingKind::DeepNWell, gap: Nm::ZERO },
            Ring { kind: RingKind::PTap, gap: Nm(600) },
        ],
        well_port: Some(net("BODY")),
    })
}

impl GuardedCell {
    fn in_deep_nwell(&self) -> bool {
        self.rings.first().map(|r| r.kind) == Some(RingKind::DeepNWell)
    }

    /// The inner cell's net as it is named here.
    fn rename(&self, n: &Net) -> Net {
        match &self.well_port {
            Some(w) if w == n && self.in_deep_nwell() => RingKind::DeepNWell.net(),
            _ => n.clone(),
        }
    }

    pub fn build(&self) -> Result<CellView, PrimError> {
        let name = &self.name;
        if self.rings.iter().skip(1).any(|r| r.kind == RingKind::DeepNWell) {
            return Err(parameter_error(name, "a deep-n-well ring must be the innermost ring"));
        }
        let mut cell = Cell::new(name);
        let region = self.inner.layout.bounding_box().ok_or_else(|| parameter_error(name, "the inner cell is empty"))?;
        cell.merge(&self.inner.layout, Nm::ZERO, Nm::ZERO);
        if let (true, Some(well)) = (self.in_deep_nwell(), &self.well_port) {
            // the well's net is the ring's now, and the ring's pin names it. N-well over the
            // whole region joins the inner well to the ring's band, so no isolated p-well is
            // left floating between them.
            cell.pins.retain(|p| &p.net != well);
            cell.add(NWELL, region);
        }
        mark_region(&mut cell, &self.region, region);
        let mut inner = region;
        for ring in &self.rings {
            inner = inner.grow(ring.gap);
            let tie = ring.kind.net();
            inner = match ring.kind {
                RingKind::PTap => ptap_ring(&mut cell, inner, &tie)?,
                RingKind::DeepNWell => deep_nwell_ring(&mut cell, inner, &tie)?,
            };
        }
        cell.normalise();

        let mut ports: Vec<Net> = Vec::new();
        for p in &self.inner.schematic.ports {
            let p = self.rename(p);
            if !ports.contains(&p) {
                ports.push(p);
            }
        }
        let mut sch = Subckt::new(name, Vec::new());
        for ring in &self.rings {
            let tie = ring.kind.net();
            if !ports.contains(&tie) {
                ports.push(tie.clone());
            }
            sch.ties.push(tie);
        }
        let uses = ports
            .iter()
            .map(|p| {
                let ring = self.rings.iter().find(|r| r.kind.net() == *p).map(|r| r.kind.port_use());
                let inner = self.inner.uses.iter().find(|(n, _)| n == p.as_str()).map(|(_, u)| *u);
                (p.to_string(), ring.or(inner).unwrap_or(PortUse::Signal))
            })
            .collect();
        sch.ports = ports;
        for i in &self.inner.schematic.instances {
            let nets: Vec<Net> = i.nets.iter().map(|n| self.rename(n)).collect();
            let refs: Vec<&Net> = nets.iter().collect();
            sch.add(&i.name, i.device.clone(), &refs);
        }
        Ok(CellView { layout: cell, schematic: sch, uses })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn rects(c: &Cell, layer: Layer) -> Vec<Rect> {
        c.shapes_on(layer).copied().collect()
    }

    /// True when the rectangles on `layer` close a loop around `region`: every point of a
    /// frame just outside the region's box, one grid step wide, is covered, going round.
    fn closed_around(c: &Cell, layer: Layer, region: Rect, reach: Nm) -> bool {
        let shapes = rects(c, layer);
        let covered = |x: Nm, y: Nm| shapes.iter().any(|r| r.x0 <= x && x <= r.x1 && r.y0 <= y && y <= r.y1);
        let frame = region.grow(reach);
        let step = 5;
        let mut points = Vec::new();
        for x in (frame.x0.0..=frame.x1.0).step_by(step) {
            points.push((Nm(x), frame.y0));
            points.push((Nm(x), frame.y1));
        }
        for y in (frame.y0.0..=frame.y1.0).step_by(step) {
            points.push((frame.x0, Nm(y)));
            points.push((frame.x1, Nm(y)));
        }
        points.iter().all(|(x, y)| covered(*x, *y))
    }

    #[test]
    fn a_ptap_ring_is_closed_on_every_layer_and_has_its_port() {
        let v = ptap_ring_cell().build().unwrap();
        let region = Rect::new(Nm::ZERO, Nm::ZERO, Nm(20_000), Nm(10_000)).translate(TAP_RING_WIDTH + IMPLANT_ENCLOSE_DIFF, TAP_RING_WIDTH + IMPLANT_ENCLOSE_DIFF);
        let mid = TAP_RING_WIDTH.half_on_grid();
        for layer in [TAP, LI, MET1, PSDM] {
            assert!(closed_around(&v.layout, layer, region, mid), "{} is not closed", layer.name);
        }
        assert_eq!(v.layout.port_names(), ["VSS"]);
        assert_eq!(v.schematic.ports, [net("VSS")]);
        assert!(v.schematic.to_spice().unwrap().contains(".subckt ptap_ring VSS"));
        assert_eq!(rects(&v.layout, NSDM).len(), 0);
        assert_eq!(rects(&v.layout, NWELL).len(), 0);
    }

    #[test]
    fn a_gap_in_a_side_opens_the_ring() {
        let v = ptap_ring_cell().build().unwrap();
        let mut cut = v.layout.clone();
        let bottom = *cut.shapes_on(MET1).next().unwrap();
        cut.shapes.retain(|s| !(s.layer == MET1 && s.rect == bottom));
        cut.add(MET1, Rect::new(bottom.x0, bottom.y0, bottom.centre().x, bottom.y1));
        cut.add(MET1, Rect::new(bottom.centre().x + Nm(10), bottom.y0, bottom.x1, bottom.y1));
        let region = Rect::new(Nm::ZERO, Nm::ZERO, Nm(20_000), Nm(10_000)).translate(TAP_RING_WIDTH + IMPLANT_ENCLOSE_DIFF, TAP_RING_WIDTH + IMPLANT_ENCLOSE_DIFF);
        let mid = TAP_RING_WIDTH.half_on_grid();
        // the pin's own met1 bridges the gap at the centre, so look just off it
        cut.pins.clear();
        assert!(!closed_around(&cut, MET1, region, mid));
        assert!(closed_around(&v.layout, MET1, region, mid));
    }

    #[test]
    fn cuts_run_along_every_side_with_no_cut_missing() {
        let v = ptap_ring_cell().build().unwrap();
        for (layer, pitch) in [(LICON, LICON_SIZE + LICON_SPACE), (MCON, MCON_SIZE + MCON_SPACE)] {
            let cuts = rects(&v.layout, layer);
            // along the bottom side, neighbours sit one pitch apart
            let lowest = cuts.iter().map(|r| r.y0).min().unwrap();
            let mut xs: Vec<Nm> = cuts.iter().filter(|r| r.y0 == lowest).map(|r| r.x0).collect();
            xs.sort();
            assert!(xs.len() > 50, "{}: {} cuts", layer.name, xs.len());
            assert!(xs.windows(2).all(|w| w[1] - w[0] == pitch), "{}", layer.name);
        }
    }

    #[test]
    fn a_deep_nwell_ring_covers_the_region_and_closes_its_well_and_tap() {
        let v = deep_nwell_ring_cell().build().unwrap();
        let dnw = rects(&v.layout, DNWELL);
        assert_eq!(dnw.len(), 1);
        let bb = v.layout.bounding_box().unwrap();
        let region = bb.grow(-NWELL_BAND);
        assert_eq!(region.width(), Nm(20_000));
        assert!(dnw[0].contains(&region));
        // n-well over the deep n-well's edge, 0.4 um out and 1.03 um in
        assert_eq!(dnw[0].grow(NWELL_OVER_DNWELL), bb);
        assert!(closed_around(&v.layout, NWELL, dnw[0], Nm::ZERO));
        assert!(closed_around(&v.layout, NWELL, dnw[0], -DNWELL_ENCLOSE_NWELL_HOLE));
        assert!(!closed_around(&v.layout, NWELL, dnw[0], -DNWELL_ENCLOSE_NWELL_HOLE - Nm(5)));
        let tap_mid = region.grow(NTAP_INSET + TAP_RING_WIDTH.half_on_grid()) ;
        for layer in [TAP, LI, MET1, NSDM] {
            assert!(closed_around(&v.layout, layer, tap_mid, Nm::ZERO), "{}", layer.name);
        }
        assert_eq!(v.layout.port_names(), ["VDD"]);
        assert_eq!(v.uses, [("VDD".to_string(), PortUse::Power)]);
    }

    fn touch(a: &Rect, b: &Rect) -> bool {
        a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
    }

    /// The pieces of a cell's conductors, joined where they touch on one layer, where a cut
    /// overlaps both layers it joins, and where a tap sits in its well. Signoff's lvs does not
    /// judge a cell with no device, so this stands in for it on the rings alone.
    fn nets_of(c: &Cell) -> Vec<Vec<(Layer, Rect)>> {
        let conductors = [TAP, LI, MET1, NWELL, DNWELL];
        let mut pieces: Vec<(Layer, Rect)> = c.shapes.iter().filter(|s| conductors.contains(&s.layer)).map(|s| (s.layer, s.rect)).collect();
        pieces.extend(c.pins.iter().map(|p| (p.metal.drawing, p.rect)));
        let cuts: Vec<(Layer, Rect)> = c.shapes.iter().filter(|s| [LICON, MCON].contains(&s.layer)).map(|s| (s.layer, s.rect)).collect();
        let joins = |a: &(Layer, Rect), b: &(Layer, Rect)| -> bool {
            if a.0 == b.0 {
                return touch(&a.1, &b.1);
            }
            let pair = |x: Layer, y: Layer| (a.0 == x && b.0 == y) || (a.0 == y && b.0 == x);
            let through = |cut: Layer| cuts.iter().any(|(l, r)| *l == cut && a.1.overlaps(r) && b.1.overlaps(r));
            (pair(TAP, LI) && through(LICON)) || (pair(LI, MET1) && through(MCON)) || ((pair(TAP, NWELL) || pair(NWELL, DNWELL)) && a.1.overlaps(&b.1))
        };
        let mut group: Vec<usize> = (0..pieces.len()).collect();
        fn root(g: &mut Vec<usize>, mut i: usize) -> usize {
            while g[i] != i {
                g[i] = g[g[i]];
                i = g[i];
            }
            i
        }
        for i in 0..pieces.len() {
            for j in i + 1..pieces.len() {
                if joins(&pieces[i], &pieces[j]) {
                    let (a, b) = (root(&mut group, i), root(&mut group, j));
                    group[a] = b;
                }
            }
        }
        let mut nets: std::collections::BTreeMap<usize, Vec<(Layer, Rect)>> = Default::default();
        for i in 0..pieces.len() {
            let r = root(&mut group, i);
            nets.entry(r).or_default().push(pieces[i]);
        }
        nets.into_values().collect()
    }

    #[test]
    fn each_ring_alone_is_one_net_with_its_port() {
        for ring in [ptap_ring_cell(), deep_nwell_ring_cell()] {
            let v = ring.build().unwrap();
            let nets = nets_of(&v.layout);
            assert_eq!(nets.len(), 1, "{}: {} nets", ring.name, nets.len());
            assert_eq!(v.layout.pins.len(), 1);
            let layers: std::collections::BTreeSet<&str> = nets[0].iter().map(|(l, _)| l.name).collect();
            assert!(["tap", "li1", "met1"].iter().all(|l| layers.contains(l)), "{}: {layers:?}", ring.name);
        }
        // with the mcons taken out, the tap and li1 part from the met1 and its pin
        let mut v = ptap_ring_cell().build().unwrap().layout;
        v.shapes.retain(|s| s.layer != MCON);
        assert_eq!(nets_of(&v).len(), 2);
    }

    #[test]
    fn empty_or_unenclosable_regions_fail_clearly() {
        let mut r = ptap_ring_cell();
        r.width = Nm::ZERO;
        assert_eq!(r.build().unwrap_err().to_string(), "ptap_ring: a guard ring needs a region with area, got 0 x 10 um");
        let mut r = deep_nwell_ring_cell();
        r.height = Nm(-5);
        assert!(r.build().unwrap_err().to_string().contains("needs a region with area"));
        let mut r = ptap_ring_cell();
        r.height = Nm(10_002);
        assert!(r.build().unwrap_err().to_string().contains("off the 5 nm grid"));
        let mut r = deep_nwell_ring_cell();
        r.width = Nm(900);
        assert_eq!(
            r.build().unwrap_err().to_string(),
            "deep_nwell_ring: cannot enclose a 0.9 x 10 um region: a deep-n-well ring needs 0.94 um a side for dnwell.2"
        );
        r.width = DEEP_NWELL_MIN_REGION;
        assert!(r.build().is_ok());
        // a ring drawn over the cell it guards
        let mut g = guarded_timing_capacitor().unwrap();
        g.inner = crate::pair::input_pair().unwrap().build().unwrap();
        g.rings[0].gap = Nm(-1000);
        let e = g.build().unwrap_err().to_string();
        assert!(e.starts_with("guarded_timing_capacitor: cannot enclose the region: the ring at"), "{e}");
        let mut g = guarded_input_pair().unwrap();
        g.rings.reverse();
        assert_eq!(g.build().unwrap_err().to_string(), "guarded_input_pair: a deep-n-well ring must be the innermost ring");
    }

    #[test]
    fn the_guarded_capacitor_keeps_its_ports_and_adds_the_ring() {
        let v = guarded_timing_capacitor().unwrap().build().unwrap();
        let ports: Vec<&str> = v.schematic.ports.iter().map(|p| p.as_str()).collect();
        assert_eq!(ports, ["TOPA", "BOTA", "TOPB", "BOTB", "VSS"]);
        assert_eq!(sorted(v.layout.port_names()), sorted(ports.iter().map(|s| s.to_string()).collect()));
        assert_eq!(v.layout.labels.len(), 1);
        assert_eq!(v.layout.labels[0].text, "guard:timing_capacitor");
        let mark = rects(&v.layout, TEXT);
        assert_eq!(mark.len(), 1);
        assert!(closed_around(&v.layout, TAP, mark[0], Nm(1000) + TAP_RING_WIDTH.half_on_grid()));
        let cap = crate::mim::timing_capacitor().unwrap().build().unwrap();
        assert_eq!(v.schematic.instances, cap.schematic.instances);
    }

    #[test]
    fn the_guarded_pair_puts_its_well_on_the_deep_nwell_ring() {
        let v = guarded_input_pair().unwrap().build().unwrap();
        let ports: Vec<&str> = v.schematic.ports.iter().map(|p| p.as_str()).collect();
        assert_eq!(ports, ["INP", "INN", "DP", "DN", "TAIL", "VDD", "VSS"]);
        assert_eq!(sorted(v.layout.port_names()), sorted(ports.iter().map(|s| s.to_string()).collect()));
        let text = v.schematic.to_spice().unwrap();
        assert!(text.contains("XA DP INP TAIL VDD sky130_fd_pr__pfet_01v8"), "{text}");
        assert!(!text.contains("BODY"));
        let uses: Vec<(&str, PortUse)> = v.uses.iter().map(|(n, u)| (n.as_str(), *u)).collect();
        assert!(uses.contains(&("VDD", PortUse::Power)) && uses.contains(&("VSS", PortUse::Ground)), "{uses:?}");
        let mark = rects(&v.layout, TEXT)[0];
        assert_eq!(v.layout.labels[0].text, "guard:comparator");
        assert!(rects(&v.layout, DNWELL)[0].contains(&mark));
        let ptap = rects(&v.layout, PSDM).into_iter().filter(|r| !mark.contains(r)).count();
        assert!(ptap >= 4);
        assert!(closed_around(&v.layout, TAP, mark, NTAP_INSET + TAP_RING_WIDTH.half_on_grid()));
        assert!(closed_around(&v.layout, TAP, mark, NWELL_BAND + Nm(600) + TAP_RING_WIDTH.half_on_grid()));
    }

    #[test]
    fn the_pair_still_builds_with_its_deep_nwell_ring_taken_out() {
        let mut g = guarded_input_pair().unwrap();
        g.rings.remove(0);
        let v = g.build().unwrap();
        assert_eq!(rects(&v.layout, DNWELL).len(), 0);
        assert!(v.schematic.ports.contains(&net("BODY")));
    }

    fn sorted(mut v: Vec<String>) -> Vec<String> {
        v.sort();
        v
    }
}
