use layout::{gds, lef};
use sky130::layers::*;
use sky130::DeviceKind;
use std::path::PathBuf;
use std::process::Command;

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn forge(args: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_forge")).args(args).output().unwrap()
}

/// Writes a cell's GDS, reads it back, and holds the layers that must and must not be there.
fn read_back(v: &prims::CellView, present: &[sky130::Layer], absent: &[sky130::Layer]) -> gds::ReadCell {
    let out = scratch(v.name());
    let path = out.join(format!("{}.gds", v.name()));
    gds::write(&v.layout, &path).unwrap();
    let read = gds::read(&path, v.name()).unwrap();
    for layer in present {
        assert!(read.count(*layer) > 0, "no {} shapes", layer.name);
    }
    for layer in absent {
        assert_eq!(read.count(*layer), 0, "unexpected {} shapes", layer.name);
    }
    read
}

/// The cells of `[library] cells` in signoff/prims.toml.
fn signed_off_cells() -> Vec<String> {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../signoff/prims.toml");
    let text = std::fs::read_to_string(&path).unwrap();
    let start = text.find("\ncells = [").expect("prims.toml lists its cells");
    let list = text[start..].split_once('[').and_then(|(_, r)| r.split_once(']')).expect("the cells list is closed").0;
    list.split(',').map(|c| c.trim().trim_matches('"').to_string()).filter(|c| !c.is_empty()).collect()
}

fn sorted(mut v: Vec<String>) -> Vec<String> {
    v.sort();
    v
}

#[test]
fn every_cell_writes_views_that_agree() {
    let out = scratch("views");
    let run = forge(&["build", "--out", out.to_str().unwrap()]);
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let views = prims::library().unwrap();
    let names: Vec<&str> = views.iter().map(|v| v.name()).collect();
    assert_eq!(names, signed_off_cells(), "the library and signoff/prims.toml list the same cells");
    for v in &views {
        let name = v.name();
        let spice = std::fs::read_to_string(out.join(format!("spice/{name}.spice"))).unwrap();
        let spice_ports = netlist::read_ports(&spice, name).unwrap();
        let read = gds::read(&out.join(format!("gds/{name}.gds")), name).unwrap();
        assert_eq!(sorted(spice_ports.clone()), read.port_labels(), "{name}: SPICE and GDS ports");
        let abstract_ = lef::read(&out.join(format!("lef/{name}.lef")), name).unwrap();
        let lef_pins = sorted(abstract_.pins.iter().map(|p| p.name.clone()).collect());
        assert_eq!(sorted(spice_ports), lef_pins, "{name}: SPICE and LEF ports");

        // the box read back is the one drawn, from the origin
        let bb = v.layout.bounding_box().unwrap();
        assert_eq!(read.bounding_box, Some(bb), "{name}: bounding box");
        assert_eq!((bb.x0.0, bb.y0.0), (0, 0));
        let (w, h) = abstract_.size.clone().unwrap();
        assert_eq!(w.to_string(), units::format_um(bb.width().0));
        assert_eq!(h.to_string(), units::format_um(bb.height().0));
    }
}

#[test]
fn the_mirror_reads_back_with_its_layers_and_gates() {
    let v = prims::mirror::charge_mirror().unwrap().build().unwrap();
    let read = read_back(&v, &[NWELL, DIFF, TAP, POLY, LICON, NPC, NSDM, PSDM, LI, MCON, MET1, VIA1, MET2], &[CAPM, MET3, MET4, DNWELL]);
    // every poly rectangle that crosses diffusion is one gate finger of the schematic
    let polys = &read.rects[&(POLY.layer, POLY.datatype)];
    let diffs = &read.rects[&(DIFF.layer, DIFF.datatype)];
    let gates = polys.iter().filter(|p| diffs.iter().any(|d| p.overlaps(d))).count();
    assert_eq!(gates as u32, v.schematic.device_count(DeviceKind::Pfet01v8));
    // units, reference, the finger beside the odd unit, two end dummies in each of eight rows, cascodes
    assert_eq!(gates, 63 + 32 + 1 + 16 + 25);
}

#[test]
fn the_timing_capacitor_reads_back_with_its_layers() {
    let v = prims::mim::timing_capacitor().unwrap().build().unwrap();
    let read = read_back(&v, &[CAPM, MET3, VIA3, MET4], &[DIFF, POLY, LI, MET1, MET2]);
    assert_eq!(read.count(CAPM) as u32, v.schematic.device_count(DeviceKind::CapMimM3_1));
    let units = read.rects[&(CAPM.layer, CAPM.datatype)].iter().filter(|r| r.width().0 == 15_700 && r.height().0 == 15_700).count();
    assert_eq!(units, 60);
}

#[test]
fn the_threshold_resistor_reads_back_with_one_body_per_segment_and_dummy() {
    let array = prims::resistor::threshold_resistor().unwrap();
    let v = array.build().unwrap();
    let read = read_back(&v, &[POLY, POLY_RS, URPM, NPC, PSDM, TAP, LICON, LI, MCON, MET1], &[NWELL, NSDM, DIFF, MET2, CAPM]);
    let bodies = &read.rects[&(POLY_RS.layer, POLY_RS.datatype)];
    let segments = (array.segments + 2 * array.dummies_per_end) as usize;
    assert_eq!(bodies.len(), segments);
    assert_eq!(v.schematic.device_count(DeviceKind::ResXhighPo0p35) as usize, segments);
    // each body lies on its own poly strip and is as long as the schematic's l
    let polys = &read.rects[&(POLY.layer, POLY.datatype)];
    assert_eq!(polys.len(), segments);
    for b in bodies {
        assert_eq!(b.height(), array.segment_length.nm());
        assert_eq!(polys.iter().filter(|p| p.contains(b)).count(), 1);
    }
}

#[test]
fn the_pnp_array_reads_back_with_nine_emitters() {
    let v = prims::pnp::pnp_array().unwrap().build().unwrap();
    let read = read_back(&v, &[NWELL, DIFF, TAP, LICON, NSDM, PSDM, LI, MCON, MET1, VIA1, MET2, PNPID], &[POLY, NPC, CAPM, MET3, MET4, DNWELL]);
    assert_eq!(v.schematic.device_count(DeviceKind::PnpW3p40L3p40), 9);
    let emitters = &read.rects[&(DIFF.layer, DIFF.datatype)];
    assert_eq!(emitters.len(), 9);
    for e in emitters {
        assert_eq!(e.area_nm2(), 11_560_000, "emitter {e}");
    }
    // each emitter in its own n-well, every well under the marker
    let wells = &read.rects[&(NWELL.layer, NWELL.datatype)];
    assert_eq!(wells.len(), 9);
    let marker = &read.rects[&(PNPID.layer, PNPID.datatype)];
    for e in emitters {
        assert_eq!(wells.iter().filter(|w| w.contains(e)).count(), 1, "emitter {e}");
    }
    for w in wells {
        assert!(marker.iter().any(|m| m.contains(w)), "well {w} outside the PNPID marker");
    }
}

#[test]
fn readers_fail_clearly_on_missing_and_garbled_files() {
    let out = scratch("readers");
    let missing = out.join("nothing.gds");
    let e = gds::read(&missing, "x").unwrap_err().to_string();
    assert!(e.contains("nothing.gds") && e.contains("No such file"), "{e}");

    let garbled = out.join("garbled.gds");
    std::fs::write(&garbled, b"\x00\x06\x00\x02\x02\x58this is not a gds stream").unwrap();
    let e = gds::read(&garbled, "x").unwrap_err().to_string();
    assert!(e.contains("not a readable GDS file"), "{e}");

    let v = prims::mim::timing_capacitor().unwrap().build().unwrap();
    let good = out.join("timing_capacitor.gds");
    gds::write(&v.layout, &good).unwrap();
    let e = gds::read(&good, "charge_mirror").unwrap_err().to_string();
    assert_eq!(e, format!("{}: holds no cell named charge_mirror", good.display()));

    let e = lef::read(&out.join("nothing.lef"), "x").unwrap_err().to_string();
    assert!(e.contains("no such file"), "{e}");
    let garbled = out.join("garbled.lef");
    std::fs::write(&garbled, "MACRO x ;\n  SIZE one BY two ;\nEND").unwrap();
    let e = lef::read(&garbled, "x").unwrap_err().to_string();
    assert!(e.contains("not a readable LEF file"), "{e}");

    let e = netlist::read_ports("* empty\n", "timing_capacitor").unwrap_err();
    assert_eq!(e, "no .subckt timing_capacitor in the netlist");
}

#[test]
fn forge_refuses_unknown_arguments_and_cells() {
    let run = forge(&["--frobnicate"]);
    assert_eq!(run.status.code(), Some(2));
    assert!(String::from_utf8_lossy(&run.stderr).contains("unknown argument '--frobnicate'"));
    let out = scratch("cells");
    let run = forge(&["--out", out.to_str().unwrap(), "--cell", "nokit_cell"]);
    assert_eq!(run.status.code(), Some(1));
    assert!(String::from_utf8_lossy(&run.stderr).contains("no cell named nokit_cell"));
    let run = forge(&["--out", out.to_str().unwrap(), "--cell", "timing_capacitor"]);
    assert!(run.status.success());
    assert!(out.join("gds/timing_capacitor.gds").exists());
    assert!(!out.join("gds/charge_mirror.gds").exists());
}

#[test]
fn forge_analysis_prints_the_hand_analysis_and_builds_the_blocks() {
    let out = forge(&["analysis"]);
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    let text = String::from_utf8_lossy(&out.stdout);
    for heading in ["| K = (8 / 1) x (27 / 2) x 32 | 3456 |", "## Codes", "## Supply current", "## Mismatch"] {
        assert!(text.contains(heading), "no {heading} in\n{text}");
    }
    let dir = scratch("blocks");
    let out = forge(&["build", "--out", dir.to_str().unwrap(), "--cell", "rosc_core"]);
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    let spice = std::fs::read_to_string(dir.join("spice/rosc_core.spice")).unwrap();
    for part in ["rosc_core", "bias_core", "quiet_rail", "threshold", "charge_bias", "charge_mirror", "pnp_array"] {
        assert!(spice.contains(&format!(".subckt {part} ")), "rosc_core.spice lacks {part}");
    }
    assert!(!dir.join("gds/rosc_core.gds").exists(), "a block with no layout has no GDS");
    assert!(!forge(&["build", "--cell", "nosuchcell"]).status.success());
}

#[test]
fn every_laid_out_block_writes_views_that_agree() {
    let out = scratch("laid_out");
    let blocks = rosc::drawing::blocks().unwrap();
    let names: Vec<&str> = blocks.iter().map(|b| b.name()).collect();
    assert_eq!(names, ["bias_core", "threshold"]);
    for b in &blocks {
        let name = b.name();
        let run = forge(&["build", "--out", out.to_str().unwrap(), "--cell", name]);
        assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
        let spice = std::fs::read_to_string(out.join(format!("spice/{name}.spice"))).unwrap();
        let spice_ports = netlist::read_ports(&spice, name).unwrap();
        for part in &b.schematic.parts {
            assert!(spice.contains(&format!(".subckt {} ", part.name)), "{name}.spice lacks {}", part.name);
        }
        let read = gds::read(&out.join(format!("gds/{name}.gds")), name).unwrap();
        // the labels that name the strings' inner junctions are no ports
        let names: Vec<&str> = b.layout.labels.iter().map(|l| l.text.as_str()).collect();
        let ports: Vec<String> = read.port_labels().into_iter().filter(|l| !names.contains(&l.as_str())).collect();
        assert_eq!(sorted(spice_ports.clone()), ports, "{name}: SPICE and GDS ports");
        assert!(names.iter().all(|n| !spice_ports.iter().any(|p| p == n)), "{name}: a port is also a plain label");
        let abstract_ = lef::read(&out.join(format!("lef/{name}.lef")), name).unwrap();
        let lef_pins = sorted(abstract_.pins.iter().map(|p| p.name.clone()).collect());
        assert_eq!(sorted(spice_ports), lef_pins, "{name}: SPICE and LEF ports");
        let bb = b.layout.bounding_box().unwrap();
        let (w, h) = abstract_.size.clone().unwrap();
        assert_eq!((w.to_string(), h.to_string()), (units::format_um(bb.width().0), units::format_um(bb.height().0)), "{name}: LEF size");
        // every subcell is written into the same file
        for sub in b.layout.descendants().unwrap() {
            assert!(gds::read(&out.join(format!("gds/{name}.gds")), &sub.name).is_ok(), "{name}.gds lacks {}", sub.name);
        }
    }
}
