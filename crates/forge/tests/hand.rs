//! The benches' measurements held to hand calculations, on the schematic at tt and 27 C.
//! Most run their own decks on the kit's models, so they fail where ngspice or the kit is
//! missing. Those named signoff_run_ read the runs of `signoff run signoff/rosc.toml` instead.

use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().unwrap()
}

fn pdk_root() -> String {
    std::env::var("PDK_ROOT").expect("PDK_ROOT must name the process kits' folder")
}

/// How a bench is run: the kit's library section, and the mismatch seed where it draws one.
struct Run<'a> {
    changes: &'a [(&'a str, &'a str)],
    section: &'a str,
    seed: Option<u32>,
}

const TYPICAL: Run = Run { changes: &[], section: "tt", seed: None };

/// Runs a bench deck on one cell's schematic and returns every `name = value` it prints.
fn run_bench(bench: &str, cell: &prims::CellView, dir: &Path) -> Vec<(String, f64)> {
    run_bench_as(bench, &TYPICAL, cell, dir)
}

/// The same, with each (line, replacement) of `run.changes` made in the deck; a line that is
/// not in the deck fails the test.
fn run_bench_as(bench: &str, run: &Run, cell: &prims::CellView, dir: &Path) -> Vec<(String, f64)> {
    run_deck(bench, run, cell.name(), &cell.schematic.to_spice().unwrap(), dir)
}

/// The same on a netlist of one or more subcircuits, named after its first.
fn run_deck(bench: &str, run: &Run, name: &str, netlist: &str, dir: &Path) -> Vec<(String, f64)> {
    let (ok, text) = run_deck_text(bench, run, name, netlist, dir);
    assert!(ok, "ngspice failed:\n{text}");
    assert!(!text.contains("Error"), "ngspice reported an error:\n{text}");
    figures_of_text(&text)
}

/// The same, giving whether ngspice ended well and all it printed.
fn run_deck_text(bench: &str, run: &Run, name: &str, netlist: &str, dir: &Path) -> (bool, String) {
    std::fs::create_dir_all(dir).unwrap();
    let schematic = dir.join(format!("{name}.spice"));
    std::fs::write(&schematic, netlist).unwrap();
    let mut body = std::fs::read_to_string(root().join("benches").join(bench)).unwrap();
    for (line, replacement) in run.changes {
        assert!(body.lines().any(|l| l == *line), "{bench} has no line '{line}'");
        body = body.replace(line, replacement);
    }
    let body: String = body.lines().skip(1).collect::<Vec<_>>().join("\n").replace("$ROOT", root().to_str().unwrap());
    let seed = run.seed.map(|s| format!(" seed={s}")).unwrap_or_default();
    let deck = format!(
        "* {bench} on the schematic\n.lib {}/sky130A/libs.tech/combined/sky130.lib.spice {}\n.option gmin=1e-15 chgtol=1e-16{seed}\n.temp 27\n.param vdd=1.8\n.include {}\n{body}\n",
        pdk_root(),
        run.section,
        schematic.display()
    );
    let path = dir.join("deck.sp");
    std::fs::write(&path, deck).unwrap();
    // The lines sign-off's start-up file holds for sky130; without them ngspice runs another
    // compatibility mode, and figures differ.
    std::fs::write(dir.join(".spiceinit"), "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n").unwrap();
    let out = Command::new("ngspice").arg("-b").arg(&path).current_dir(dir).env("SPICE_USERINIT_DIR", dir).output().expect("ngspice must be on PATH");
    let text = String::from_utf8_lossy(&out.stdout).to_string() + &String::from_utf8_lossy(&out.stderr);
    (out.status.success(), text)
}

fn figures_of_text(text: &str) -> Vec<(String, f64)> {
    text.lines()
        .filter_map(|l| {
            let (name, value) = l.split_once(" = ")?;
            Some((name.trim().to_string(), value.trim().parse::<f64>().ok()?))
        })
        .collect()
}

fn value(values: &[(String, f64)], name: &str) -> Vec<f64> {
    let v: Vec<f64> = values.iter().filter(|(n, _)| n == name).map(|(_, v)| *v).collect();
    assert!(!v.is_empty(), "the bench printed no {name}");
    v
}

/// Every `name = value` that one run's log holds. A line that starts with a figure's name and
/// an equals sign but whose value is no number is an error, and so is a missing log.
fn figures_of_log(path: &Path) -> Result<Vec<(String, f64)>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    let mut figures = Vec::new();
    for line in text.lines() {
        let Some((name, rest)) = line.split_once('=') else { continue };
        let name = name.trim();
        let figure_name = !name.is_empty() && name.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_');
        if !figure_name || rest.contains('=') {
            continue;
        }
        let number = rest.trim().parse::<f64>().map_err(|_| format!("{}: no number for {name} in '{line}'", path.display()))?;
        if !number.is_finite() {
            return Err(format!("{}: {name} is {number}", path.display()));
        }
        figures.push((name.to_string(), number));
    }
    if figures.is_empty() {
        return Err(format!("{}: no figure", path.display()));
    }
    Ok(figures)
}

/// The figures that the sign-off run of `make test` printed for one bench and run, as
/// `signoff run signoff/rosc.toml` leaves them in `build/signoff/rosc/spec`.
fn signoff_run(bench: &str, run: &str) -> Vec<(String, f64)> {
    let log = root().join("build/signoff/rosc/spec").join(bench).join(run).join("run.log");
    figures_of_log(&log).unwrap_or_else(|e| panic!("the sign-off run of {bench} at {run} cannot be read: {e}"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/signoff_runs").join(name)
}

#[test]
fn a_run_log_gives_its_figures_in_order() {
    let figures = figures_of_log(&case("codes_two_codes.txt")).unwrap();
    let errors: Vec<f64> = figures.iter().filter(|(n, _)| n == "error_pct").map(|(_, v)| *v).collect();
    assert_eq!(errors, [0.5551920636, 0.2911314417]);
    assert_eq!(value(&figures, "edge1")[0], 0.02080566);
    assert_eq!(value(&figures, "delay_us"), [219.12, 186.3]);
}

#[test]
fn a_garbled_figure_in_a_run_log_fails() {
    let e = figures_of_log(&case("codes_garbled.txt")).unwrap_err();
    assert!(e.contains("no number for timer_us"), "{e}");
    let e = figures_of_log(&case("codes_nan.txt")).unwrap_err();
    assert!(e.contains("error_pct is NaN"), "{e}");
}

#[test]
fn a_missing_run_log_or_one_without_figures_fails() {
    assert!(figures_of_log(&case("no_such_run.txt")).unwrap_err().contains("no_such_run.txt"));
    assert!(figures_of_log(&case("codes_empty.txt")).unwrap_err().contains("no figure"));
}

#[test]
#[should_panic(expected = "the bench printed no timer_us")]
fn a_figure_missing_from_a_run_log_fails() {
    let figures = figures_of_log(&case("codes_without_timer.txt")).unwrap();
    value(&figures, "timer_us");
}

/// One figure of a bench over seeds 1 to 30 with mismatch on, and the sigma of its values.
/// Four workers, each with its own run folder, each ngspice on one thread.
fn mismatch_sigma(bench: &str, cell: &prims::CellView, figure: &str, folder: &str) -> f64 {
    let workers = 4;
    let samples: Vec<f64> = std::thread::scope(|scope| {
        let handles: Vec<_> = (0..workers)
            .map(|worker| {
                scope.spawn(move || {
                    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("{folder}_{worker}"));
                    (1..=30u32)
                        .filter(|seed| *seed as usize % workers == worker)
                        .map(|seed| value(&run_bench_as(bench, &Run { section: "tt_mm", seed: Some(seed), ..TYPICAL }, cell, &dir), figure)[0])
                        .collect::<Vec<f64>>()
                })
            })
            .collect();
        handles.into_iter().flat_map(|h| h.join().unwrap()).collect()
    });
    assert_eq!(samples.len(), 30);
    let mean = samples.iter().sum::<f64>() / samples.len() as f64;
    (samples.iter().map(|e| (e - mean).powi(2)).sum::<f64>() / (samples.len() - 1) as f64).sqrt()
}

#[test]
fn mim_bench_reads_each_group_as_the_kit_area_capacitance() {
    let cell = prims::mim::timing_capacitor().unwrap().build().unwrap();
    let values = run_bench("mim.sp", &cell, &PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("hand_mim"));
    // 30 units of 2 fF/um2 over (15.7 um + dw 0.15 um) squared, as the kit's model computes
    let hand_pf = 30.0 * 2.0e-3 * (15.7f64 + 0.15).powi(2);
    for name in ["ca_pf", "cb_pf"] {
        let sim = value(&values, name)[0];
        assert!((sim / hand_pf - 1.0).abs() < 0.002, "{name}: simulated {sim} pF against {hand_pf} pF by hand");
    }
    for e in value(&values, "ratio_error_pct") {
        assert!(e.abs() < 0.01, "the schematic has no wiring, so its groups are equal: {e}");
    }
}

#[test]
fn mirror_bench_reads_each_output_near_its_multiple() {
    let cell = prims::mirror::charge_mirror().unwrap().build().unwrap();
    let values = run_bench("mirror.sp", &cell, &PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("hand_mirror"));
    // two rails and two ramp voltages, six outputs each
    let errors = value(&values, "ratio_error_pct");
    assert_eq!(errors.len(), 24);
    // Against 32, 16, ... 1 times 11.47 pA: a factor of two or a current of the wrong sense
    // reads as 100% or more.
    for e in &errors {
        assert!(e.abs() < 2.0, "ratio error {e}%");
    }
    for units in [32, 16, 8, 4, 2, 1] {
        let e = value(&values, &format!("output{units}_error_pct"));
        assert_eq!(e.len(), 1);
        assert!(e[0].abs() < 2.0, "output {units}: {e:?}%");
    }
}

/// Where the mirror bench prints the coupling from one output to one port.
fn coupling_index(port: &str, units: u32) -> usize {
    let ports = ["vdda", "vcas", "en32", "en16", "en8", "en4", "en2", "en1"];
    let outputs = [32, 16, 8, 4, 2, 1];
    ports.iter().position(|p| *p == port).unwrap() * outputs.len() + outputs.iter().position(|u| *u == units).unwrap()
}

#[test]
fn mirror_coupling_reads_the_cascode_drains_by_hand() {
    let cell = prims::mirror::charge_mirror().unwrap().build().unwrap();
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("hand_mirror_coupling");
    let plain = run_bench("mirror.sp", &cell, &dir);
    let coupling = value(&plain, "coupling_ff");
    assert_eq!(coupling.len(), 48);
    // The schematic gives no drain area, so OUT32 sees the rail through the gate-edge junction
    // of its eight cascode fingers alone: cjswgs of the kit's pfet_01v8 at tt, 0.75 V reversed
    // (ramp at 0.2 V, well at 0.95 V), over 8 x 0.5 um.
    let (cjswgs, pbswgs, mjswgs): (f64, f64, f64) = (2.39155046e-10, 1.4338, 0.9274);
    let edge_ff = 1e15 * 8.0 * 0.5e-6 * cjswgs * (1.0 + 0.75 / pbswgs).powf(-mjswgs);
    let read = coupling[coupling_index("vdda", 32)];
    assert!((read / edge_ff - 1.0).abs() < 0.05, "OUT32 to VDDA {read} fF, {edge_ff} fF by hand");
    // To its own enable it sees the gate-drain overlap of the same fingers: cgdo, the bias
    // dependent cgdl taken whole with the gate 0.75 V above the drain, and the fringe cf.
    let (cgdo, cgdl, cf) = (5.248925e-11, 9.54827175e-12, 1.2e-11);
    let overlap_ff = 1e15 * 8.0 * 0.5e-6 * (cgdo + cgdl + cf);
    let read = coupling[coupling_index("en32", 32)];
    assert!((read / overlap_ff - 1.0).abs() < 0.1, "OUT32 to EN32 {read} fF, {overlap_ff} fF by hand");

    // 10 fF planted from OUT1 to EN8 reads there and nowhere else
    let planted = [("Vout1 out1 0 0.2", "Vout1 out1 0 0.2\nCPLANT out1 en8 10f")];
    let with = run_bench_as("mirror.sp", &Run { changes: &planted, ..TYPICAL }, &cell, &dir);
    let shifted = value(&with, "coupling_ff");
    for (k, (a, b)) in coupling.iter().zip(&shifted).enumerate() {
        let expected = if k == coupling_index("en8", 1) { 10.0 } else { 0.0 };
        assert!((b - a - expected).abs() < 0.05, "coupling {k} moved by {} fF", b - a);
    }
    let total = value(&with, "ramp_coupling_ff")[0] - value(&plain, "ramp_coupling_ff")[0];
    assert!((total - 10.0).abs() < 0.05, "the sum moved by {total} fF");
}

#[test]
fn mirror_code0_spread_follows_the_kits_threshold_mismatch() {
    let cell = prims::mirror::charge_mirror().unwrap().build().unwrap();
    // The units' gm/I, from the unit gate's move for 10% more reference current.
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("hand_mirror_slope");
    let gate = |values: &[(String, f64)]| value(values, "v(ref)")[0];
    let nominal = gate(&run_bench("mirror.sp", &cell, &dir));
    let more = [("let unit_current = 11.47e-12", "let unit_current = 12.617e-12")];
    let raised = gate(&run_bench_as("mirror.sp", &Run { changes: &more, ..TYPICAL }, &cell, &dir));
    let gm_over_i = 1.1f64.ln() / (nominal - raised);
    assert!(gm_over_i > 20.0 && gm_over_i < 40.0, "gm/I of {gm_over_i} /V is not weak inversion");

    let sigma = mismatch_sigma("mirror.sp", &cell, "output32_error_pct", "hand_mirror_mismatch");
    // 32 units against the 32 of the reference, each unit's current spread by gm/I times
    // 5.856 mV um over the root of its 12 um2. Thirty samples read sigma within about 13%.
    let hand = 100.0 * (2.0f64 / 32.0).sqrt() * gm_over_i * 5.856e-3 / 12f64.sqrt();
    eprintln!("output 32 sigma {sigma:.3}% over 30 schematic samples, {hand:.3}% by hand at gm/I {gm_over_i:.1} /V");
    assert!(sigma > 0.7 * hand && sigma < 1.4 * hand, "output 32 sigma {sigma:.3}% against {hand:.3}% by hand");
}

#[test]
fn pair_bench_reads_a_planted_offset_with_its_sign_and_size() {
    let cell = prims::pair::input_pair().unwrap().build().unwrap();
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("hand_pair");
    let plain = value(&run_bench("pair.sp", &cell, &dir), "offset_mv")[0];
    // The schematic has no mismatch at tt, so its offset is that of the drain bias alone.
    assert!(plain.abs() < 0.05, "offset of the plain schematic {plain} mV");
    // 5 mV in series with the INP gate: INP - INN must go 5 mV lower to balance the drains.
    let planted = [("XDUT inp inn dp dn tail body input_pair", "XDUT inp_gate inn dp dn tail body input_pair\nVPLANT inp_gate inp 5m")];
    let shifted = value(&run_bench_as("pair.sp", &Run { changes: &planted, ..TYPICAL }, &cell, &dir), "offset_mv")[0];
    assert!((shifted - plain + 5.0).abs() < 0.1, "a planted +5 mV on INP read as {} mV", shifted - plain);
}

#[test]
fn pair_offset_spread_follows_the_kits_threshold_mismatch() {
    let cell = prims::pair::input_pair().unwrap().build().unwrap();
    let sigma = mismatch_sigma("pair.sp", &cell, "offset_mv", "hand_pair_mismatch");
    // In weak inversion the offset is the threshold difference: sqrt(2) times 5.856 mV um
    // over the root of 48 um2 a side, 1.195 mV. Thirty samples read sigma within about 13%,
    // so this window holds a right model and refuses one drawn at half or twice the spread.
    let hand = 2f64.sqrt() * 5.856 / 48f64.sqrt();
    eprintln!("pair offset sigma {sigma:.3} mV over 30 schematic samples, {hand:.3} mV by hand");
    assert!(sigma > 0.7 * hand && sigma < 1.4 * hand, "offset sigma {sigma:.3} mV against {hand:.3} mV by hand");
}

#[test]
fn res_bench_reads_the_string_as_the_model_does_by_hand() {
    let array = prims::resistor::threshold_resistor().unwrap();
    let cell = array.build().unwrap();
    let values = run_bench("res.sp", &cell, &PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("hand_res"));
    // The kit's res_xhigh_po at W 0.35 um: a body of rsh 2000 ohm/sq over leff = l - 0.0592 um
    // and a width of 0.35 - 0.056 um less 0.0672 x (0.69 - 0.35) um for current crowding, and a
    // head of 188.2 / (that width + 1.41) ohm at each end.
    let width = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35);
    let head = 188.2 / (width + 1.41);
    let segment = 2000.0 * (array.segment_length.um() - 0.0592) / width + 2.0 * head;
    let hand_mohm = array.segments as f64 * segment * 1e-6;
    let sim = value(&values, "total_mohm")[0];
    assert!((sim / hand_mohm - 1.0).abs() < 0.05, "simulated {sim} MOhm against {hand_mohm} MOhm by hand");
    assert!((sim / 10.0 - 1.0).abs() < 0.01, "R_th of the design is 10 MOhm: simulated {sim} MOhm");
    let errors = value(&values, "ratio_error_pct");
    assert_eq!(errors.len(), 10);
    for e in &errors {
        assert!(e.abs() < 0.1, "the schematic's segments are equal: {e}%");
    }
}

#[test]
fn res_bench_finds_a_long_segment_at_either_end_of_the_string() {
    for long in [0usize, 9] {
        let mut cell = prims::resistor::threshold_resistor().unwrap().build().unwrap();
        let name = format!("R{long}");
        let instance = cell.schematic.instances.iter_mut().find(|i| i.name == name).unwrap();
        let sky130::Device::Res(r) = instance.device else { panic!("{name} is not a resistor") };
        instance.device = sky130::Device::Res(sky130::Res::new(units::Length::from_nm(r.l.nm().0 * 102 / 500 * 5).unwrap(), r.m).unwrap());
        let values = run_bench("res.sp", &cell, &PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("hand_res_long{long}")));
        let errors = value(&values, "ratio_error_pct");
        assert_eq!(errors.len(), 10);
        // 2% on one of ten: +1.8% for it against the mean, -0.2% for the others
        for (k, e) in errors.iter().enumerate() {
            if k == long {
                assert!((e - 1.8).abs() < 0.1, "segment {k}: {e}%");
            } else {
                assert!((e + 0.2).abs() < 0.05, "segment {k}: {e}%");
            }
        }
    }
}

/// VBE of one sky130_fd_pr__pnp_05v5_W3p40L3p40 carrying `emitter_current` at `kelvin`, by the
/// Gummel-Poon equations of its model at tt (combined/continuous/models_bjt.spice), with VBC = 0:
/// IE = IS' e^(V/nf VT) (1 - V/VAR) + IS' e^(V/nf VT) / BF' + ISE' e^(V/ne VT),
/// each saturation current and BF moved from the model's tref of 30 C as SPICE moves them.
fn pnp_vbe(emitter_current: f64, kelvin: f64) -> f64 {
    let (is, bf, ise, ne, nf, var) = (7.119e-18 * 1.0046, 16.603 * 1.1288, 1.031e-15 * 0.745, 1.64, 1.0009, 4.3);
    let (xti, xtb, eg, tref) = (5.0, 1.692, 1.125, 303.15);
    let vt = 1.380649e-23 * kelvin / 1.602176634e-19;
    let ratlog = (kelvin / tref).ln();
    let factlog = (kelvin / tref - 1.0) * eg / vt + xti * ratlog;
    let is_t = is * factlog.exp();
    let bf_t = bf * (xtb * ratlog).exp();
    let ise_t = ise * (factlog / ne).exp() / (xtb * ratlog).exp();
    let dt = kelvin - tref;
    let nf_t = nf * (1.0 + 5.972e-6 * dt - 3.0e-8 * dt * dt);
    let ie = |v: f64| {
        let ideal = is_t * ((v / (nf_t * vt)).exp() - 1.0);
        ideal * (1.0 - v / var) + ideal / bf_t + ise_t * ((v / (ne * vt)).exp() - 1.0)
    };
    let (mut lo, mut hi) = (0.0, 1.0);
    for _ in 0..100 {
        let mid = 0.5 * (lo + hi);
        if ie(mid) > emitter_current {
            hi = mid;
        } else {
            lo = mid;
        }
    }
    lo
}

#[test]
fn pnp_bench_reads_delta_vbe_as_the_hand_calculation() {
    let cell = prims::pnp::pnp_array().unwrap().build().unwrap();
    let values = run_bench("pnp.sp", &cell, &PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("hand_pnp"));
    let kelvin = 300.15;
    let ideal_mv = 1e3 * 1.380649e-23 * kelvin / 1.602176634e-19 * 8f64.ln();
    assert!((ideal_mv - 53.79).abs() < 0.01, "kT/q ln 8 at 27 C is {ideal_mv} mV");
    // The eight devices run at an eighth of the centre's current density, where recombination
    // base current takes more of the emitter current and the reverse Early term less: together
    // they add about 2.6% to kT/q ln 8 at 10 nA a branch.
    let hand_mv = 1e3 * (pnp_vbe(10e-9, kelvin) - pnp_vbe(10e-9 / 8.0, kelvin));
    let sim_mv = value(&values, "dvbe_mv")[0];
    assert!((sim_mv / hand_mv - 1.0).abs() < 0.005, "simulated {sim_mv} mV against {hand_mv} mV by hand");
    let sim_pct = value(&values, "dvbe_error_pct")[0];
    let hand_pct = 100.0 * (hand_mv / ideal_mv - 1.0);
    assert!((sim_pct - hand_pct).abs() < 0.5, "error {sim_pct}% simulated, {hand_pct}% by hand");
}

/// The oscillator's blocks as `forge` writes them, in one netlist, with the charge mirror's
/// schematic in place of its layout.
fn core_netlist() -> String {
    let core = rosc::blocks::rosc_core().unwrap();
    let blocks = [core.bias.schematic(), core.rail.schematic(), core.threshold.schematic(), core.charge.schematic()];
    let mut text = String::new();
    for b in blocks {
        let b = b.unwrap();
        text.push_str(&b.spice(b.name()).unwrap());
    }
    text + &core.mirror.build().unwrap().schematic.to_spice().unwrap()
}

fn analysis() -> rosc::analysis::Analysis {
    rosc::analysis::Analysis::of(&rosc::blocks::rosc_core().unwrap()).unwrap()
}

#[test]
fn bias_bench_reads_the_core_as_the_hand_analysis() {
    use rosc::analysis::Resistors::Flat;
    let core = rosc::blocks::rosc_core().unwrap().schematic().unwrap();
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("hand_bias");
    let values = run_deck("bias.sp", &TYPICAL, core.name(), &core.spice("rosc_core").unwrap(), &dir);
    let a = analysis();
    // I_b = (kT/q) ln 8 / R1. The array's delta VBE is 2.6% above kT/q ln 8 at 10 nA
    // (doc/pnp_array.md), so a window of 8% holds it and refuses a factor of two.
    let ib = value(&values, "bias_current_na")[0] * 1e-9;
    let hand = a.bias_current(27.0, Flat);
    assert!((ib / hand - 1.0).abs() < 0.08, "I_b {ib} A simulated, {hand} A by hand");
    // V_th = 4 I_b R_th, with the simulated I_b. The NBIAS copy that feeds the threshold
    // mirror runs 5 to 6% above I_b, its drain 0.65 V below the core diode's.
    let vth = value(&values, "threshold_v")[0];
    let hand = 4.0 * ib * a.parameters.threshold_ohm;
    assert!((vth / hand - 1.0).abs() < 0.1, "V_th {vth} V simulated, {hand} V by hand");
    // I_c at code 0 against the analysis: both the errors above, about 9% in all
    let ic = value(&values, "code0_current_na")[0] * 1e-9;
    let hand = a.charge_current(0, 27.0, Flat).unwrap();
    assert!((ic / hand - 1.0).abs() < 0.15, "I_c {ic} A simulated, {hand} A by hand");
    // Their ratio is N / (K R_th), which sets the rate with C_T: the copy's error cancels,
    // and what is left is the divider's drain voltages, about 1%.
    let per_volt = value(&values, "code0_na_per_v")[0] * 1e-9;
    let hand = 32.0 / (a.k() * a.parameters.threshold_ohm);
    assert!((per_volt / hand - 1.0).abs() < 0.03, "I_c / V_th {per_volt} A/V simulated, {hand} A/V by hand");
    // The supply current by branch, against the core's whole draw at code 7. The hand sum
    // takes I_b as kT/q ln 8 / R1 and the NBIAS copy as I_b, so it reads about 6% low.
    let supply = value(&values, "code7_supply_current_na")[0] * 1e-9;
    let hand: f64 = a.supply_current(7).unwrap().iter().map(|(_, amps)| amps).sum();
    assert!((supply / hand - 1.0).abs() < 0.15, "supply {supply} A simulated, {hand} A by hand");
    // and code 7 holds 50 units to code 0's 32
    let ic7 = value(&values, "code7_current_na")[0] * 1e-9;
    assert!((ic7 / ic - 50.0 / 32.0).abs() < 0.02, "code 7 against code 0: {}", ic7 / ic);
}

#[test]
fn psrr_bench_reads_a_planted_coupling_as_its_current() {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("hand_psrr");
    let netlist = core_netlist();
    let plain = run_deck("psrr.sp", &TYPICAL, "rosc_core_blocks", &netlist, &dir);
    let current = value(&plain, "charge_current_na");
    let psrr = value(&plain, "psrr_db");
    assert_eq!((current.len(), psrr.len()), (2, 2));
    // 10 fF from VDD to the timing node adds 2 pi 100 kHz 10 fF = 6.28 pA per volt of ripple
    // to the current read, at 0.396 nA about 31 dB at code 0, well under the plain figure.
    let planted = [("Vramp ramp 0 0.2", "Vramp ramp 0 0.2\nCPLANT vdd ichg 10f")];
    let with = run_deck("psrr.sp", &Run { changes: &planted, ..TYPICAL }, "rosc_core_blocks", &netlist, &dir);
    let read = value(&with, "psrr_db");
    for (k, code_current) in current.iter().enumerate() {
        let ripple = 2.0 * std::f64::consts::PI * 1e5 * 10e-15;
        let hand = 20.0 * ((1.0 / 1.8) / (ripple / (code_current * 1e-9))).log10();
        assert!(psrr[k] > hand + 10.0, "plain {} dB is not well above the planted {hand} dB", psrr[k]);
        assert!((read[k] - hand).abs() < 0.5, "code {}: {} dB read, {hand} dB by hand", [0, 7][k], read[k]);
    }
}

/// The tile's schematic with the kit's hd cells, as sign-off runs it.
fn tile_netlist() -> String {
    let tile = rosc::looped::rosc().unwrap().schematic().unwrap();
    let hd = format!("{}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice", pdk_root());
    format!(".include {hd}\n{}", tile.spice("rosc").unwrap())
}

/// The hand analysis of the tile: the core's, the loop's terms, C_T and I_b at 27 C.
struct LoopHand {
    a: rosc::analysis::Analysis,
    terms: rosc::analysis::LoopTerms,
    c: f64,
    ib: f64,
}

fn loop_hand() -> LoopHand {
    let tile = rosc::looped::rosc().unwrap();
    let a = rosc::analysis::Analysis::of(&tile.core).unwrap();
    let terms = rosc::analysis::LoopTerms::of(&tile);
    let c = a.parameters.capacitance_farad;
    let ib = a.bias_current(27.0, rosc::analysis::Resistors::Flat);
    LoopHand { a, terms, c, ib }
}

// The tests named signoff_run_ read the runs that sign-off made at tt_27 in `make test`, so
// `make hand-signoff` runs them after `signoff run signoff/rosc.toml`.
#[test]
#[ignore = "reads the sign-off run; make hand-signoff runs it after sign-off"]
fn signoff_run_codes_at_code_0_reads_the_hand_analysis_of_the_loop() {
    // code 0's figures are the first that the bench prints
    let values = signoff_run("codes", "tt_27");
    let LoopHand { a, terms, c, ib } = loop_hand();
    // The rate within 2% of the hand analysis (design review finding 5). ngspice's default
    // gmin would read about 14% fast here.
    let error = value(&values, "error_pct")[0];
    let sim = 15.3 * (1.0 + error / 100.0);
    let hand = a.frequency_with_loop(0, &terms).unwrap();
    assert!((sim / hand - 1.0).abs() < 0.02, "code 0 at {sim} Hz simulated, {hand} Hz by hand");
    // a delay read from the wrong edge is negative or as long as a ramp
    let delay = value(&values, "delay_us")[0] * 1e-6;
    assert!(delay > 0.0 && delay < 1e-3, "comparator delay {delay} s");
    // The timer's part of the reset against its current-starved charge time
    let timer = value(&values, "timer_us")[0] * 1e-6;
    let hand = terms.timer_s(ib);
    assert!(timer > 0.7 * hand && timer < 1.4 * hand, "timer {timer} s simulated, {hand} s by hand");
    // The whole reset holds the switch for at least ten of its time constants on C_T at ss
    // and 0 C; at tt it is tens of them.
    assert!(value(&values, "reset_us")[0] > timer * 1e6);
    // The released charge leaves the ramp below zero, near the hand figure.
    let left = value(&values, "ramp_left_mv")[0] * 1e-3;
    let hand = terms.released_v(c);
    assert!(left < 0.0 && left > 1.4 * hand && left < 0.7 * hand, "ramp left at {left} V, {hand} V by hand");
}

// Listed miss: with the bench's steps of up to 1 ms, the delay read at code 0 and tt_27 was
// 121 us when the first ramp was counted and 216 us with the second, against 130 us by hand;
// the codes bench's delays wander from 86 to 256 us over codes and corners (doc/rosc_loop.md).
// It reads the sign-off run of the codes bench at tt_27, as the test above does.
#[test]
#[ignore = "listed miss: the codes bench reads the comparator delay up to 1.7 times the hand figure"]
fn codes_bench_reads_the_comparator_delay_as_the_hand_analysis() {
    let values = signoff_run("codes", "tt_27");
    let LoopHand { a, terms, c, ib } = loop_hand();
    // a factor of two leaves this window
    let delay = value(&values, "delay_us")[0] * 1e-6;
    let slope = a.charge_current(0, 27.0, rosc::analysis::Resistors::Flat).unwrap() / c;
    let hand = terms.delay_s(ib, slope);
    assert!(delay > 0.6 * hand && delay < 1.5 * hand, "comparator delay {delay} s simulated, {hand} s by hand");
}

#[test]
#[ignore = "reads the sign-off run; make hand-signoff runs it after sign-off"]
fn signoff_run_power_reads_the_bias_branches_and_the_comparator() {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("hand_power");
    let power = signoff_run("power", "tt_27_vdd_1.8");
    let core = rosc::blocks::rosc_core().unwrap().schematic().unwrap();
    let bias = run_deck("bias.sp", &TYPICAL, core.name(), &core.spice("rosc_core").unwrap(), &dir.join("bias"));
    // The core's draw at code 7 with the ramp held, and the comparator's tail and gain load,
    // each a copy of I_b. The timer, toggle and logic draw only while they switch.
    let idd = value(&power, "idd_na")[0];
    let hand = value(&bias, "code7_supply_current_na")[0] + 2.0 * value(&bias, "bias_current_na")[0];
    assert!((idd / hand - 1.0).abs() < 0.1, "supply {idd} nA simulated, {hand} nA from the branches");
    // one whole period at code 7 is two ramps
    let period = value(&power, "period_ms")[0] * 1e-3;
    let LoopHand { a, terms, .. } = loop_hand();
    let hand = 1.0 / a.frequency_with_loop(7, &terms).unwrap();
    assert!((period / hand - 1.0).abs() < 0.03, "period {period} s simulated, {hand} s by hand");
    // With EN low nothing is left floating: leakage alone, far below a nanoamp.
    let disabled = value(&power, "disabled_na")[0];
    assert!(disabled > 0.0 && disabled < 1.0, "{disabled} nA with EN low");
}

#[test]
fn mc_bench_without_mismatch_reads_codes_0_and_7_as_the_hand_analysis() {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("hand_mc");
    let values = run_deck("mc.sp", &TYPICAL, "rosc", &tile_netlist(), &dir);
    let LoopHand { a, terms, .. } = loop_hand();
    for (figure, code) in [("freq0_hz", 0), ("freq7_hz", 7)] {
        let sim = value(&values, figure)[0];
        let hand = a.frequency_with_loop(code, &terms).unwrap();
        assert!((sim / hand - 1.0).abs() < 0.02, "code {code} at {sim} Hz simulated, {hand} Hz by hand");
    }
    let largest = value(&values, "largest_v")[0];
    assert!(largest > 1.0 && largest < 1.8, "the watched nodes reach {largest} V");
}

const GUARD_LINE: &str = ".include $ROOT/views/spice/xhigh_guard_rosc.spice";
const START: &str = ".ic v(xdut.ramp)=0 v(xdut.xtog.master)=0 v(xdut.xtog.state)=0";
const PLANTED: &str = ".ic v(xdut.ramp)=0 v(xdut.xtog.master)=0 v(xdut.xtog.state)=0 v(xdut.xcore.xbias.r1t2)=2000";
const SPURIOUS: &str = "Error: the spurious solution of the xhigh_po resistor model was reached";

#[test]
fn a_string_started_at_2000_v_without_the_clamps_voids_the_mc_run() {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("hand_mc_planted");
    let changes = [(GUARD_LINE, "* no clamps"), (START, PLANTED)];
    let (_, text) = run_deck_text("mc.sp", &Run { changes: &changes, ..TYPICAL }, "rosc", &tile_netlist(), &dir);
    assert!(text.contains(SPURIOUS), "the planted run was not named:\n{text}");
    let largest = value(&figures_of_text(&text), "largest_v")[0];
    assert!(largest > 1e3, "the planted string reads only {largest} V");
}

#[test]
fn the_clamps_bring_a_string_started_at_2000_v_back_to_its_bias() {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("hand_mc_clamped");
    let changes = [(START, PLANTED)];
    let (_, text) = run_deck_text("mc.sp", &Run { changes: &changes, ..TYPICAL }, "rosc", &tile_netlist(), &dir);
    // The check still names the run, for the planted start itself is past its 5 V.
    assert!(text.contains(SPURIOUS), "the planted start was not named:\n{text}");
    let values = figures_of_text(&text);
    let largest = value(&values, "largest_v")[0];
    assert!(largest < 2000.5, "the clamped string ran away to {largest} V");
    let LoopHand { a, terms, .. } = loop_hand();
    let sim = value(&values, "freq0_hz")[0];
    let hand = a.frequency_with_loop(0, &terms).unwrap();
    assert!((sim / hand - 1.0).abs() < 0.02, "code 0 at {sim} Hz simulated, {hand} Hz by hand");
}

#[test]
#[ignore = "reads the sign-off run; make hand-signoff runs it after sign-off"]
fn signoff_run_supply_steps_the_supply_in_order_and_reads_its_shift() {
    let values = signoff_run("supply", "tt_27");
    let supplies = value(&values, "supply_v");
    let want = [1.8, 1.62, 1.62, 1.8, 1.98, 1.98];
    assert_eq!(supplies.len(), want.len());
    for (read, want) in supplies.iter().zip(want) {
        assert!((read - want).abs() < 0.005, "supplies {supplies:?}");
    }
    let codes = value(&values, "code_read");
    let want = [0.0, 0.0, 1.0, 1.0, 1.0, 0.0];
    assert!(codes.len() == want.len() && codes.iter().zip(want).all(|(c, w)| (c - w).abs() < 0.05), "codes {codes:?}");
    // the rates at 1.8 V against the hand analysis
    let rates = value(&values, "rate_hz");
    let LoopHand { a, terms, .. } = loop_hand();
    for (rate, code) in [(rates[0], 0), (rates[3], 7)] {
        let hand = a.frequency_with_loop(code, &terms).unwrap();
        assert!((rate / hand - 1.0).abs() < 0.02, "code {code} at {rate} Hz simulated, {hand} Hz by hand");
    }
    // the shift from the printed rates: code 0 in states 0, 1 and 5, code 7 in 3, 2 and 4,
    // each with 1.8 V first
    assert_eq!(rates.len(), 6);
    let shift = value(&values, "shift_pct");
    for (k, trio) in [[rates[0], rates[1], rates[5]], [rates[3], rates[2], rates[4]]].iter().enumerate() {
        let nominal = trio[0];
        let highest = trio.iter().cloned().fold(f64::MIN, f64::max);
        let lowest = trio.iter().cloned().fold(f64::MAX, f64::min);
        let hand = 100.0 * (highest - lowest) / nominal;
        assert!((shift[k] - hand).abs() < 1e-4, "shift {} % read, {hand} % from the rates", shift[k]);
    }
}

#[test]
#[ignore = "reads the sign-off run; make hand-signoff runs it after sign-off"]
fn signoff_run_startup_reads_the_first_edge_after_one_ramp_of_code_7() {
    let values = signoff_run("startup", "tt_27");
    let LoopHand { a, terms, .. } = loop_hand();
    // The first edge ends the first ramp, which starts once the bias core has come up (a few
    // milliseconds, doc/study/run_core_startup.sh) and the start hold has ended (about 4 ms by
    // hand). A ramp is half of code 7's period.
    let first = value(&values, "first_edge_ms")[0] * 1e-3;
    let ramp = 0.5 / a.frequency_with_loop(7, &terms).unwrap();
    assert!(first > ramp && first < 1.4 * ramp, "first edge at {first} s, a ramp is {ramp} s by hand");
    assert!((value(&values, "first_edge_periods")[0] - first * 23.8).abs() < 1e-6);
    assert!(value(&values, "out_early_v")[0] < 0.18, "OUT rose while the logic settled");
}

#[test]
fn bias_blocks_study_reads_i_b_as_the_hand_analysis() {
    use rosc::analysis::Resistors::Flat;
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("hand_bias_blocks");
    let values = run_deck("../doc/study/bias_blocks.sp", &TYPICAL, "rosc_core_blocks", &core_netlist(), &dir);
    // the core's draw from VDD over its three copies, against (kT/q) ln 8 / R1 with the array's
    // delta VBE 2.6% above it (doc/pnp_array.md)
    let ib = value(&values, "bias_current_na")[0] * 1e-9;
    let hand = analysis().bias_current(27.0, Flat);
    assert!((ib / hand - 1.0).abs() < 0.08, "I_b {ib} A simulated, {hand} A by hand");
    // the threshold branch draws eleven units' worth: the diode's I_b and its copies of 8 and 1
    // units over the diode's 2
    let branch = value(&values, "threshold_branch_na")[0] * 1e-9;
    assert!((branch / (ib * 5.5) - 1.0).abs() < 0.12, "threshold branch {branch} A for I_b {ib} A");
}

/// The summed capacitance from `net` to every net that starts with one of `prefixes`, from
/// the capacitor lines of an extracted netlist.
fn coupling(netlist: &str, net: &str, prefixes: &[&str]) -> f64 {
    let mut total = 0.0;
    for line in netlist.lines().filter(|l| l.starts_with('C')) {
        let w: Vec<&str> = line.split_whitespace().collect();
        assert!(w.len() >= 4, "'{line}' reads as no capacitor");
        let (a, b) = (w[1].to_lowercase(), w[2].to_lowercase());
        let other = if a == net { b } else if b == net { a } else { continue };
        if prefixes.iter().any(|p| other.starts_with(p)) {
            total += w[3].parse::<f64>().unwrap_or_else(|_| panic!("'{line}' has no value"));
        }
    }
    total
}

#[test]
#[ignore = "reads the sign-off run; make hand-signoff runs it after sign-off"]
fn signoff_run_threshold_coupling_reads_as_an_ac_run_of_the_extraction() {
    // With the sink off the stack carries no current, so with VTH and IDIV held the current
    // into VTH at 100 kHz is its capacitance to what moves with VDD. The extraction adds its
    // wiring to the devices' own, so the difference of the two runs is the wiring's coupling.
    let extracted = std::fs::read_to_string(root().join("build/signoff/rosc/netlists/threshold.spice")).expect("sign-off's extraction of threshold");
    let schematic = rosc::blocks::threshold().unwrap().schematic().unwrap();
    let deck = ["XTH vdd 0 nbias vth idiv threshold", "Vdd vdd 0 dc 1.8 ac 1", "Vnbias nbias 0 0", "Vvth vth 0 0.4", "Vidiv idiv 0 0.4"].join("\n");
    let control = ".control\nset num_threads=1\nac lin 1 100k 100k\nlet vth_ff = abs(i(vvth))/(2*3.14159265*1e5)*1e15\nprint vth_ff\n.endc\n.end\n";
    let mut read = Vec::new();
    for (name, netlist) in [("schematic", schematic.spice("threshold").unwrap()), ("extracted", extracted.clone())] {
        let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("hand_vth_{name}"));
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::write(dir.join("threshold.spice"), &netlist).unwrap();
        let text = format!(
            "* VTH coupling\n.lib {}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.option gmin=1e-15\n.temp 27\n.include {}\n{deck}\n{control}",
            pdk_root(),
            dir.join("threshold.spice").display()
        );
        std::fs::write(dir.join("deck.sp"), text).unwrap();
        let out = std::process::Command::new("ngspice").arg("-b").arg(dir.join("deck.sp")).output().expect("ngspice runs");
        let text = String::from_utf8_lossy(&out.stdout).to_string() + &String::from_utf8_lossy(&out.stderr);
        assert!(out.status.success(), "ngspice failed:\n{text}");
        read.push(value(&figures_of_text(&text), "vth_ff")[0]);
    }
    let wiring = read[1] - read[0];
    let summed = coupling(&extracted, "vth", &["vdd", "pgate", "pt", "pd", "pv"]) * 1e15;
    eprintln!("VTH: {} fF schematic, {} fF extracted, {summed} fF summed", read[0], read[1]);
    assert!(summed > 1.0, "the extraction couples VTH to nothing that follows VDD");
    assert!((wiring / summed - 1.0).abs() < 0.35, "the AC runs read {wiring} fF of wiring, the netlist sums {summed} fF");
}
