//! Clamps across the bodies of the xhigh_po resistors, which the loop, psrr and bias benches
//! include. The kit writes each body as a behavioural resistor whose value turns negative past
//! about 7 V per um of its length, so ngspice's equations have a second root there at every time
//! step (`doc/rosc_characterisation.md`). A clamp of 1 S beyond 20 V across each body keeps the
//! body out of that region and passes no current below it, where every run of the tile stays.

/// The kit's resistor subcircuit holds the body between these two inner nodes of its `x0`.
const BODY_ENDS: [&str; 2] = ["x0.t1", "x0.t2"];
const MODEL: &str = "sky130_fd_pr__res_xhigh_po";
pub const CLAMP_V: f64 = 20.0;

/// One guard file: the block it covers and the instance path that the benches give that block.
pub struct Guard {
    pub file: &'static str,
    pub top: &'static str,
    pub prefix: &'static str,
    pub benches: &'static str,
}

pub const GUARDS: [Guard; 3] = [
    Guard { file: "xhigh_guard_rosc", top: "rosc", prefix: "xdut.", benches: "the loop benches, which instance rosc as XDUT" },
    Guard { file: "xhigh_guard_rosc_core", top: "rosc_core", prefix: "xdut.", benches: "the bias bench, which instances rosc_core as XDUT" },
    Guard { file: "xhigh_guard_core_blocks", top: "rosc_core", prefix: "", benches: "the psrr bench, which instances rosc_core's blocks at its top level under their names in rosc_core" },
];

/// The guard file's text for one block, from that block's SPICE as `forge` writes it.
pub fn text(guard: &Guard, spice: &str) -> Result<String, String> {
    let paths = netlist::instance_paths(spice, guard.top, MODEL, guard.prefix)?;
    let mut s = format!(
        "* {}, written by forge from the schematic of {}; rebuilt by make views\n* A clamp across every xhigh_po body, for {}\n",
        guard.file, guard.top, guard.benches
    );
    for path in paths {
        let [a, b] = BODY_ENDS.map(|end| format!("{path}.{end}"));
        let name = path.replace('.', "_");
        s.push_str(&format!("Bclamp_{name} {a} {b} I = max(v({a},{b})-{CLAMP_V},0)+min(v({a},{b})+{CLAMP_V},0)\n"));
    }
    Ok(s)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_tile_guard_clamps_all_nineteen_bodies_by_their_inner_nodes() {
        let tile = crate::looped::rosc().unwrap().blocks().unwrap().into_iter().find(|b| b.name() == "rosc").unwrap();
        let s = text(&GUARDS[0], &tile.spice("rosc").unwrap()).unwrap();
        let clamps: Vec<&str> = s.lines().filter(|l| l.starts_with('B')).collect();
        assert_eq!(clamps.len(), 19);
        assert!(clamps.contains(&"Bclamp_xdut_xcore_xbias_xr1_xr0 xdut.xcore.xbias.xr1.xr0.x0.t1 xdut.xcore.xbias.xr1.xr0.x0.t2 I = max(v(xdut.xcore.xbias.xr1.xr0.x0.t1,xdut.xcore.xbias.xr1.xr0.x0.t2)-20,0)+min(v(xdut.xcore.xbias.xr1.xr0.x0.t1,xdut.xcore.xbias.xr1.xr0.x0.t2)+20,0)"));
        assert!(clamps.iter().any(|l| l.starts_with("Bclamp_xdut_xcore_xrail_xrf ")));
        assert!(clamps.iter().any(|l| l.starts_with("Bclamp_xdut_xcore_xth_xrth_xr9 ")));
    }

    #[test]
    fn a_block_without_xhigh_po_or_a_garbled_netlist_gives_no_guard() {
        let cmp = crate::looped::rosc().unwrap().blocks().unwrap().into_iter().find(|b| b.name() == "comparator").unwrap();
        let guard = Guard { file: "x", top: "comparator", prefix: "", benches: "" };
        assert!(text(&guard, &cmp.spice("comparator").unwrap()).is_err());
        assert!(text(&GUARDS[0], "* nothing\n").is_err());
    }
}
