use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str = "usage: forge [build] [--out DIR] [--cell NAME]...\n       forge analysis\n       forge density [--out DIR]\n       forge floorplan\n\
  build     write the GDS, SPICE and LEF of every primitive and of the tile's floorplan, and the SPICE of every oscillator block (the default)\n\
  analysis  print the oscillator's hand analysis\n\
  floorplan print the tile's floorplan: its outline and each block's\n\
  density   print the metal of the built rosc_floorplan and of the finished tile's estimate against the density cap\n\
  --out     the build folder (default build)\n\
  --cell    build only the named cells";

struct Options {
    out: PathBuf,
    cells: Vec<String>,
    analysis: bool,
    density: bool,
    floorplan: bool,
}

fn parse(args: &[String]) -> Result<Options, String> {
    let mut opts = Options { out: PathBuf::from("build"), cells: vec![], analysis: false, density: false, floorplan: false };
    let mut i = 0;
    while i < args.len() {
        match args[i].as_str() {
            "build" => {}
            "analysis" => opts.analysis = true,
            "density" => opts.density = true,
            "floorplan" => opts.floorplan = true,
            "--out" => {
                i += 1;
                opts.out = PathBuf::from(args.get(i).ok_or("--out needs a folder")?);
            }
            "--cell" => {
                i += 1;
                opts.cells.push(args.get(i).ok_or("--cell needs a name")?.clone());
            }
            "-h" | "--help" | "help" => return Err(String::new()),
            other => return Err(format!("unknown argument '{other}'")),
        }
        i += 1;
    }
    Ok(opts)
}

/// The GDS, SPICE and LEF of one cell; `spice` gives the SPICE text for a header line.
fn write_three(name: &str, cell: &layout::Cell, uses: &[(&str, layout::lef::PortUse)], header: &str, spice: impl Fn(&str) -> Result<String, String>, out: &Path) -> Result<Vec<PathBuf>, String> {
    let gds = out.join("gds").join(format!("{name}.gds"));
    let spice_path = out.join("spice").join(format!("{name}.spice"));
    let lef = out.join("lef").join(format!("{name}.lef"));
    for p in [&gds, &spice_path, &lef] {
        std::fs::create_dir_all(p.parent().unwrap()).map_err(|e| format!("{}: {e}", p.display()))?;
    }
    layout::gds::write(cell, &gds).map_err(|e| e.to_string())?;
    let text = spice(header).map_err(|e| format!("{name}: {e}"))?;
    std::fs::write(&spice_path, text).map_err(|e| format!("{}: {e}", spice_path.display()))?;
    layout::lef::write(cell, uses, header, &lef).map_err(|e| e.to_string())?;
    Ok(vec![gds, spice_path, lef])
}

fn write_views(view: &prims::CellView, out: &Path) -> Result<Vec<PathBuf>, String> {
    let name = view.name();
    let header = format!("{name}, written by forge from the same description as its GDS and SPICE; rebuilt by make views");
    write_three(name, &view.layout, &view.port_uses(), &header, |h| netlist::spice_file(h, &[&view.schematic]).map_err(|e| e.to_string()), out)
}

/// A laid-out block: its GDS with every subcell, its SPICE with every part, and its LEF.
fn write_laid_out(view: &rosc::drawing::LaidOut, out: &Path) -> Result<Vec<PathBuf>, String> {
    let name = view.name();
    let header = format!("{name}, written by forge from the same description as its GDS and LEF, with the subcircuits it instances; rebuilt by make views");
    write_three(name, &view.layout, &view.port_uses(), &header, |h| view.schematic.spice(h).map_err(|e| e.to_string()), out)
}

/// A block with no layout yet: its SPICE alone.
fn write_schematic(block: &rosc::blocks::Schematic, out: &Path) -> Result<PathBuf, String> {
    let name = block.name();
    let spice = out.join("spice").join(format!("{name}.spice"));
    std::fs::create_dir_all(spice.parent().unwrap()).map_err(|e| format!("{}: {e}", spice.display()))?;
    let header = format!("{name}, written by forge from its description, with the subcircuits it instances; rebuilt by make views");
    let text = block.spice(&header).map_err(|e| format!("{name}: {e}"))?;
    std::fs::write(&spice, text).map_err(|e| format!("{}: {e}", spice.display()))?;
    Ok(spice)
}

fn run(opts: &Options) -> Result<(), String> {
    if opts.analysis {
        let tile = rosc::looped::rosc().map_err(|e| e.to_string())?;
        let analysis = rosc::analysis::Analysis::of(&tile.core).map_err(|e| e.to_string())?;
        print!("{}", analysis.report().map_err(|e| e.to_string())?);
        print!("{}", analysis.loop_report(&rosc::analysis::LoopTerms::of(&tile)).map_err(|e| e.to_string())?);
        return Ok(());
    }
    if opts.density {
        return density(&opts.out);
    }
    if opts.floorplan {
        let plan = rosc::floorplan::rosc_floorplan().map_err(|e| e.to_string())?;
        plan.check()?;
        println!("tile {} x {} um, {:.0} um2\n", plan.tile.width(), plan.tile.height(), plan.area_um2());
        print!("{}", plan.block_table());
        return Ok(());
    }
    let mut views = prims::library().map_err(|e| e.to_string())?;
    views.push(rosc::floorplan::rosc_floorplan().and_then(|p| p.skeleton()).map_err(|e| e.to_string())?);
    let blocks = rosc::blocks::schematics().map_err(|e| e.to_string())?;
    let laid_out = rosc::drawing::blocks().map_err(|e| e.to_string())?;
    for wanted in &opts.cells {
        if !views.iter().any(|v| v.name() == wanted) && !blocks.iter().any(|b| b.name() == wanted) {
            return Err(format!("no cell named {wanted}"));
        }
    }
    let wanted = |name: &str| opts.cells.is_empty() || opts.cells.iter().any(|c| c == name);
    for block in blocks.iter().filter(|b| wanted(b.name())) {
        if laid_out.iter().any(|v| v.name() == block.name()) {
            continue;
        }
        let path = write_schematic(block, &opts.out)?;
        println!("{}: schematic only\n  wrote {}", block.name(), path.display());
    }
    for view in laid_out.iter().filter(|v| wanted(v.name())) {
        let paths = write_laid_out(view, &opts.out)?;
        let bb = view.layout.bounding_box().unwrap();
        println!("{}: {} x {} um, {:.0} um2", view.name(), bb.width(), bb.height(), view.layout.area_um2());
        for p in paths {
            println!("  wrote {}", p.display());
        }
    }
    if opts.cells.is_empty() {
        for guard in &rosc::guard::GUARDS {
            let block = blocks.iter().find(|b| b.name() == guard.top).ok_or(format!("no block {}", guard.top))?;
            let text = if guard.blocks_run_extracted {
                let names: Vec<&str> = laid_out.iter().map(|v| v.name()).collect();
                rosc::guard::text_with_layouts(guard, block, &names)?
            } else {
                rosc::guard::text(guard, &block.spice(guard.top).map_err(|e| e.to_string())?)?
            };
            let path = opts.out.join("spice").join(format!("{}.spice", guard.file));
            std::fs::write(&path, text).map_err(|e| format!("{}: {e}", path.display()))?;
            println!("{}: clamps for the benches\n  wrote {}", guard.file, path.display());
        }
    }
    for view in views.iter().filter(|v| opts.cells.is_empty() || opts.cells.iter().any(|c| c == v.name())) {
        let paths = write_views(view, &opts.out)?;
        let bb = view.layout.bounding_box().unwrap();
        println!("{}: {} x {} um, {:.0} um2", view.name(), bb.width(), bb.height(), view.layout.area_um2());
        for p in paths {
            println!("  wrote {}", p.display());
        }
    }
    Ok(())
}

/// The density table of the built floorplan. Fails on a metal over the cap, in the skeleton
/// or in the finished tile's estimate.
fn density(out: &Path) -> Result<(), String> {
    use rosc::floorplan;
    let plan = floorplan::rosc_floorplan().map_err(|e| e.to_string())?;
    let read = |cell: &str| layout::gds::read(&out.join("gds").join(format!("{cell}.gds")), cell).map_err(|e| e.to_string());
    let skeleton = read(floorplan::NAME)?;
    let drawn = plan.drawn_cells().into_iter().map(read).collect::<Result<Vec<_>, _>>()?;
    let shares = floorplan::metal_shares(&skeleton)?;
    let finished = floorplan::finished_shares(&plan, &skeleton, &drawn)?;
    print!("{}", floorplan::density_table(&shares, &finished));
    floorplan::check_shares("the skeleton", &shares)?;
    floorplan::check_shares("the finished tile's estimate", &finished)
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let opts = match parse(&args) {
        Ok(o) => o,
        Err(message) => {
            if !message.is_empty() {
                eprintln!("forge: {message}");
            }
            eprintln!("{USAGE}");
            return ExitCode::from(if message.is_empty() { 0 } else { 2 });
        }
    };
    match run(&opts) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("forge: {e}");
            ExitCode::FAILURE
        }
    }
}
