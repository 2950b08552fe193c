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
/// Where `blocks_run_extracted`, the benches instance the top's blocks directly, so a block
/// with a layout runs as its extraction.
pub struct Guard {
    pub file: &'static str,
    pub top: &'static str,
    pub prefix: &'static str,
    pub benches: &'static str,
    pub blocks_run_extracted: bool,
}

pub const GUARDS: [Guard; 3] = [
    Guard { file: "xhigh_guard_rosc", top: "rosc", prefix: "xdut.", benches: "the loop benches, which instance rosc as XDUT", blocks_run_extracted: false },
    Guard { file: "xhigh_guard_rosc_core", top: "rosc_core", prefix: "xdut.", benches: "the bias bench, which instances rosc_core as XDUT", blocks_run_extracted: false },
    Guard {
        file: "xhigh_guard_core_blocks",
        top: "rosc_core",
        prefix: "",
        benches: "the psrr bench and the extracted bias study, which instance rosc_core's blocks at their top level under their names in rosc_core",
        blocks_run_extracted: true,
    },
];

fn clamp(a: &str, b: &str, name: &str) -> String {
    format!("Bclamp_{name} {a} {b} I = max(v({a},{b})-{CLAMP_V},0)+min(v({a},{b})+{CLAMP_V},0)\n")
}

/// The node of a top-level net in a bench that instances the top's blocks at its own top level.
fn bench_node(net: &str) -> String {
    if net == "VSS" {
        "0".to_string()
    } else {
        net.to_lowercase()
    }
}

/// Clamps across the terminals of every xhigh_po segment of a laid-out block instanced in the
/// top. The extraction keeps no inner node of the kit's resistor, but the block's layout labels
/// every junction of its strings, so each segment is clamped between its two junctions.
fn terminal_clamps(top: &crate::blocks::Schematic, instance: &netlist::CellInstance) -> Result<Vec<String>, String> {
    let find = |name: &str| top.parts.iter().find(|p| p.name == name).ok_or_else(|| format!("no subcircuit {name} under {}", top.top.name));
    let block = find(&instance.cell)?;
    let in_block = |net: &units::Net| -> String {
        match block.ports.iter().position(|p| p == net) {
            Some(k) => bench_node(instance.nets[k].as_str()),
            None => format!("x{}.{}", instance.name.to_lowercase(), net.as_str().to_lowercase()),
        }
    };
    let mut out = Vec::new();
    for string in &block.cells {
        let sub = find(&string.cell)?;
        for device in sub.instances.iter().filter(|d| d.device.kind().model_name().starts_with(MODEL)) {
            let ends: Vec<String> = device.nets[..2]
                .iter()
                .map(|n| {
                    let k = sub.ports.iter().position(|p| p == n).ok_or_else(|| format!("{} of {} is no port", n, sub.name))?;
                    Ok::<String, String>(in_block(&string.nets[k]))
                })
                .collect::<Result<_, _>>()?;
            if ends[0] == ends[1] {
                continue;
            }
            let name = format!("x{}_x{}_x{}", instance.name, string.name, device.name).to_lowercase();
            out.push(clamp(&ends[0], &ends[1], &name));
        }
    }
    Ok(out)
}

/// The guard file for benches that instance the top's blocks directly: blocks without a layout
/// are clamped across their bodies' inner nodes as the schematic names them, laid-out blocks
/// across their segments' labelled junctions.
pub fn text_with_layouts(guard: &Guard, top: &crate::blocks::Schematic, laid_out: &[&str]) -> Result<String, String> {
    if !guard.blocks_run_extracted || !guard.prefix.is_empty() {
        return Err(format!("{}: its benches run {} as a schematic", guard.file, guard.top));
    }
    let spice = top.spice(guard.top).map_err(|e| e.to_string())?;
    let extracted: Vec<&netlist::CellInstance> = top.top.cells.iter().filter(|c| laid_out.contains(&c.cell.as_str())).collect();
    let under = |path: &str| extracted.iter().any(|c| path.starts_with(&format!("x{}.", c.name.to_lowercase())));
    let paths = netlist::instance_paths(&spice, guard.top, MODEL, guard.prefix)?;
    let mut s = format!(
        "* {}, written by forge from the schematic of {} and the layouts of {}; rebuilt by make views\n* A clamp across every xhigh_po body or laid-out segment, for {}\n",
        guard.file,
        guard.top,
        if laid_out.is_empty() { "none of its blocks".to_string() } else { laid_out.join(" and ") },
        guard.benches
    );
    for path in paths.iter().filter(|p| !under(p)) {
        let [a, b] = BODY_ENDS.map(|end| format!("{path}.{end}"));
        s.push_str(&clamp(&a, &b, &path.replace('.', "_")));
    }
    for c in extracted {
        for line in terminal_clamps(top, c)? {
            s.push_str(&line);
        }
    }
    Ok(s)
}

/// The guard file's text for one block, from that block's SPICE as `forge` writes it.
pub fn text(guard: &Guard, spice: &str) -> Result<String, String> {
    let paths = netlist::instance_paths(spice, guard.top, MODEL, guard.prefix)?;
    let mut s = format!(
        "* {}, written by forge from the schematic of {}; rebuilt by make views\n* A clamp across every xhigh_po body, for {}\n",
        guard.file, guard.top, guard.benches
    );
    for path in paths {
        let [a, b] = BODY_ENDS.map(|end| format!("{path}.{end}"));
        s.push_str(&clamp(&a, &b, &path.replace('.', "_")));
    }
    Ok(s)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_tile_guard_clamps_all_twenty_five_bodies_by_their_inner_nodes() {
        let tile = crate::looped::rosc().unwrap().blocks().unwrap().into_iter().find(|b| b.name() == "rosc").unwrap();
        let s = text(&GUARDS[0], &tile.spice("rosc").unwrap()).unwrap();
        let clamps: Vec<&str> = s.lines().filter(|l| l.starts_with('B')).collect();
        assert_eq!(clamps.len(), 25);
        assert!(clamps.contains(&"Bclamp_xdut_xcore_xbias_xr1_xr0 xdut.xcore.xbias.xr1.xr0.x0.t1 xdut.xcore.xbias.xr1.xr0.x0.t2 I = max(v(xdut.xcore.xbias.xr1.xr0.x0.t1,xdut.xcore.xbias.xr1.xr0.x0.t2)-20,0)+min(v(xdut.xcore.xbias.xr1.xr0.x0.t1,xdut.xcore.xbias.xr1.xr0.x0.t2)+20,0)"));
        assert!(clamps.iter().any(|l| l.starts_with("Bclamp_xdut_xcore_xrail_xrf ")));
        assert!(clamps.iter().any(|l| l.starts_with("Bclamp_xdut_xcore_xth_xrth_xr9 ")));
    }

    #[test]
    fn laid_out_blocks_are_clamped_across_their_labelled_junctions_and_the_rest_across_bodies() {
        let core = crate::blocks::rosc_core().unwrap().schematic().unwrap();
        let s = text_with_layouts(&GUARDS[2], &core, &["bias_core", "threshold"]).unwrap();
        let clamps: Vec<&str> = s.lines().filter(|l| l.starts_with('B')).collect();
        // twelve segments of R1, ten of R_th, and the rail's filter resistor by its body
        assert_eq!(clamps.len(), 23, "{s}");
        assert!(clamps.contains(&"Bclamp_xbias_xr1_xr0 xbias.r1top xbias.r1t1 I = max(v(xbias.r1top,xbias.r1t1)-20,0)+min(v(xbias.r1top,xbias.r1t1)+20,0)"));
        assert!(clamps.iter().any(|l| l.starts_with("Bclamp_xbias_xr1_xr11 xbias.r1t11 xbias.e8 ")));
        assert!(clamps.iter().any(|l| l.starts_with("Bclamp_xth_xrth_xr0 vth xth.rt1 ")));
        assert!(clamps.iter().any(|l| l.starts_with("Bclamp_xth_xrth_xr9 xth.rt9 0 ")));
        assert!(clamps.iter().any(|l| l.starts_with("Bclamp_xrail_xrf xrail.xrf.x0.t1 xrail.xrf.x0.t2 ")));
        assert!(!s.contains("xbias.xr1."), "no body node of a laid-out block is named");
        // with no block laid out it is the schematic guard
        let plain = text_with_layouts(&GUARDS[2], &core, &[]).unwrap();
        assert_eq!(plain.lines().filter(|l| l.starts_with('B')).count(), 25);
        assert!(text_with_layouts(&GUARDS[0], &core, &[]).is_err());
    }

    #[test]
    fn a_block_without_xhigh_po_or_a_garbled_netlist_gives_no_guard() {
        let cmp = crate::looped::rosc().unwrap().blocks().unwrap().into_iter().find(|b| b.name() == "comparator").unwrap();
        let guard = Guard { file: "x", top: "comparator", prefix: "", benches: "", blocks_run_extracted: false };
        assert!(text(&guard, &cmp.spice("comparator").unwrap()).is_err());
        assert!(text(&GUARDS[0], "* nothing\n").is_err());
    }
}
