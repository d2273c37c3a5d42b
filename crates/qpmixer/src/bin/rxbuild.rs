use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::rc::Rc;

use rxcells::sizing::spice::{self, Corner};
use rxcells::sizing::fit::Geometry;
use rxcells::sizing::kit::{sheet_resistance, Matching};
use rxcells::sizing::{check, fit, in_parallel, spread, tone};
use rxcells::geom::from_um;
use rxcells::pending;
use rxcells::prims::XhighPo;
use qpmixer::bench;
use qpmixer::card;
use qpmixer::merge;
use qpmixer::sizing::{self, Candidate};
use qpmixer::offset::{self, Comparison, Samples};
use qpmixer::rin;

fn usage() -> ExitCode {
    eprintln!("usage: rxbuild views [OUT]    write GDS, SPICE and LEF of every cell (OUT defaults to build)");
    eprintln!("       rxbuild hand           print the hand values of the test cells' resistance and capacitance");
    eprintln!("       rxbuild fit TABLE      fit the EKV and body-law parameters at every corner and write TABLE");
    eprintln!("       rxbuild check-fit TABLE   hold the fitted predictions to fresh operating points at tt; a miss");
    eprintln!("                              must have its row in signoff/pending");
    eprintln!("       rxbuild size [--corner NAME] [--quad FW:L:F] [--replica FW:L:F] [--load W:L:N] [--ibias UA]");
    eprintln!("                   [--starts TABLE]   size the block at every corner and LO amplitude and print the report,");
    eprintln!("                              and write the benches' VG starts to TABLE");
    eprintln!("       rxbuild bench CORNER LO [LINES [NETLIST]]   run the gain bench on NETLIST (build/spice/qpmixer.spice),");
    eprintln!("                              LINES added after the models (\\n between lines), and print its figures");
    eprintln!("       rxbuild check-gain     hold the sizing at tt to a one-tone run of the bare quad, and the gain");
    eprintln!("                              bench's gain and bandwidth to the sizing and the hand IF pole");
    eprintln!("       rxbuild check-mult NETLIST   hold the threshold spread of the quad's device line in NETLIST");
    eprintln!("                              to 1/sqrt(m) of one unit's, under the kit's mismatch section");
    eprintln!("       rxbuild check-offset OUT   compare the offset samples of a signoff run in OUT with the sizing's");
    eprintln!("                              offset and replica budgets, and the offset bench's nominal gain with the gain bench's");
    eprintln!("       rxbuild check-card [NETLIST]   run the gain bench at ss_cold and ff_hot on a copy of NETLIST");
    eprintln!("                              (build/extracted/qpmixer_merged.spice) with every xhigh_po body at the card's");
    eprintln!("                              value, and hold the gain, supply, IF common mode and VG there; a miss");
    eprintln!("                              must have its row in signoff/pending");
    eprintln!("       rxbuild check-rin      the short form of the input-resistance study at tt: the method against a");
    eprintln!("                              resistor and an .ac run, and the quad at 0.40 V of LO at six duty cycles on");
    eprintln!("                              the schematic and the merged extraction; a miss must have its row in signoff/pending");
    eprintln!("       rxbuild study-rin [--corners A,B] [--doc PATH] [--plot PATH]   the full input-resistance study over six");
    eprintln!("                              LO amplitudes and nine duty cycles on both columns at each corner (tt), written");
    eprintln!("                              to PATH (doc/rin_duty.md) with its plot (doc/rin_duty.svg)");
    eprintln!("       rxbuild merge [--check] [FLAT [MERGED]]   merge the parallel fingers of Magic's flat netlist FLAT");
    eprintln!("                              (build/extracted/qpmixer.spice) into MERGED (build/extracted/qpmixer_merged.spice),");
    eprintln!("                              or with --check hold MERGED's devices, wiring capacitance and junctions to FLAT");
    eprintln!("       rxbuild listed [--pending LIST] CHECK -- COMMAND...   run COMMAND, which exits 0, or 3 after");
    eprintln!("                              printing a line 'check:miss:CHECK.ITEM FIGURE, at most BOUND, margin M'");
    eprintln!("                              for each miss, and hold its misses to the rows of LIST (signoff/pending)");
    ExitCode::from(2)
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match args.first().map(String::as_str) {
        Some("views") => {
            let out = PathBuf::from(args.get(1).map(String::as_str).unwrap_or("build"));
            let cells = match rxcells::testcells::all() {
                Ok(cells) => cells,
                Err(error) => {
                    eprintln!("rxbuild: {error}");
                    return ExitCode::FAILURE;
                }
            };
            for cell in &cells {
                if let Err(error) = qpmixer::write_views(cell, &out) {
                    eprintln!("rxbuild: {}: {error}", cell.name);
                    return ExitCode::FAILURE;
                }
                println!("rxbuild: {} written to {}", cell.name, out.display());
            }
            let block = match qpmixer::block(&qpmixer::candidate()) {
                Ok(block) => Rc::new(block),
                Err(error) => {
                    eprintln!("rxbuild: qpmixer: {error}");
                    return ExitCode::FAILURE;
                }
            };
            if let Err(error) = qpmixer::write_views(&block, &out) {
                eprintln!("rxbuild: qpmixer: {error}");
                return ExitCode::FAILURE;
            }
            println!("rxbuild: qpmixer written to {}", out.display());
            ExitCode::SUCCESS
        }
        Some("hand") if args.len() == 1 => {
            for (name, value) in rxcells::testcells::hand_values() {
                println!("{name} = {value:.6e}");
            }
            ExitCode::SUCCESS
        }
        Some("fit") if args.len() == 2 => report(fit(Path::new(&args[1]))),
        Some("check-fit") if args.len() == 2 => report(check_fit(Path::new(&args[1]))),
        Some("check-gain") if args.len() == 1 => report(check_gain(&qpmixer::candidate())),
        Some("check-mult") if args.len() == 2 => report(check_mult(Path::new(&args[1]))),
        Some("check-card") if args.len() <= 2 => report(check_card(Path::new(args.get(1).map(String::as_str).unwrap_or(merge::MERGED)))),
        Some("check-rin") if args.len() == 1 => report(check_rin(&qpmixer::candidate())),
        Some("study-rin") => match study_options(&args[1..]) {
            Some((corners, doc, plot)) => report(study_rin(&qpmixer::candidate(), &corners, &doc, &plot)),
            None => usage(),
        },
        Some("check-offset") if args.len() == 2 => report(check_offset(&qpmixer::candidate(), Path::new(&args[1]))),
        Some("bench") if (3..=5).contains(&args.len()) => match args[2].parse::<f64>() {
            Ok(lo) => report(run_one_bench(
                &args[1],
                lo,
                args.get(3).map(String::as_str).unwrap_or(""),
                Path::new(args.get(4).map(String::as_str).unwrap_or("build/spice/qpmixer.spice")),
            )),
            Err(_) => usage(),
        },
        Some("listed") => match listed_options(&args[1..]) {
            Some((list, check, command)) => report(listed(&list, &check, &command)),
            None => usage(),
        },
        Some("merge") => match merge_options(&args[1..]) {
            Some((check, flat, merged)) => report(merge(check, &flat, &merged)),
            None => usage(),
        },
        Some("size") => match size_options(&args[1..]) {
            Some((candidate, only, starts)) => report(size(&candidate, only.as_deref(), starts.as_deref())),
            None => usage(),
        },
        _ => usage(),
    }
}

const LIMITS: &str = "signoff/qpmixer.limits.toml";
const RUNS: &str = "build/sizing";

fn report(result: rxcells::Result<()>) -> ExitCode {
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("rxbuild: {error}");
            ExitCode::FAILURE
        }
    }
}

fn corners() -> rxcells::Result<Vec<Corner>> {
    spice::read_corners(&read(Path::new(LIMITS))?)
}

fn corner_named(name: &str) -> rxcells::Result<Corner> {
    corners()?
        .into_iter()
        .find(|corner| corner.name == name)
        .ok_or_else(|| rxcells::Error::sizing(format!("{LIMITS} has no corner {name}")))
}

fn fit(table: &Path) -> rxcells::Result<()> {
    let corners = corners()?;
    let rows = in_parallel(&corners, |corner| fit::fit_corner(corner, &Path::new(RUNS).join("fit").join(&corner.name)))?;
    let rows: Vec<_> = rows.into_iter().flatten().collect();
    fs::write(table, fit::write_table(&rows)).map_err(|e| rxcells::Error::sizing(format!("{}: {e}", table.display())))?;
    println!("rxbuild: {} fit rows written to {}", rows.len(), table.display());
    Ok(())
}

/// The quad's first device line as the SPICE writer printed it, against single units of it
fn check_mult(netlist: &Path) -> rxcells::Result<()> {
    let line = spread::find_line(&read(netlist)?, "rx_quad_", "XM1")?;
    let device = spread::DeviceLine::parse(&line)?;
    let name = netlist.file_stem().map(|stem| stem.to_string_lossy().into_owned()).unwrap_or_default();
    let spread = spread::run(&device, &Path::new(RUNS).join("spread").join(name))?;
    println!("rxbuild: {line}");
    println!(
        "rxbuild: sigma VTH {:.3} mV as written (m = {}), {:.3} mV for one unit, ratio {:.3} against 1/sqrt(m) = {:.3} ({:+.1}%), {} instances each, seed {}",
        spread.written * 1e3,
        spread.units,
        spread.single * 1e3,
        spread.ratio(),
        spread.expected(),
        (spread.ratio() / spread.expected() - 1.0) * 100.0,
        spread::INSTANCES,
        spread::SEED
    );
    spread.judge().map_err(rxcells::Error::sizing)
}

/// The list of what is not met, read before a check's runs
fn pending_list() -> rxcells::Result<pending::List> {
    pending::List::read(Path::new(pending::PENDING))
}

fn read(path: &Path) -> rxcells::Result<String> {
    fs::read_to_string(path).map_err(|e| rxcells::Error::sizing(format!("{}: {e}", path.display())))
}

fn check_fit(table: &Path) -> rxcells::Result<()> {
    let list = pending_list()?;
    let rows = fit::read_table(&read(table)?)?;
    let tt = corner_named("tt")?;
    let cases = check::run_checks(&tt, &rows, &Path::new(RUNS).join("check").join(&tt.name))?;
    let (text, misses) = check::judge(&cases);
    print!("{text}");
    println!("rxbuild: {} cases at tt, {} past their bounds", cases.len(), misses.len());
    pending::hold(&list, "fit", &misses)
}

fn size_options(args: &[String]) -> Option<(Candidate, Option<String>, Option<PathBuf>)> {
    let mut candidate = qpmixer::candidate();
    let mut only = None;
    let mut starts = None;
    let mut words = args.iter();
    while let Some(flag) = words.next() {
        let value = words.next()?;
        if flag == "--corner" {
            only = Some(value.clone());
            continue;
        }
        if flag == "--starts" {
            starts = Some(PathBuf::from(value));
            continue;
        }
        let parts: Vec<f64> = value.split(':').map(|part| part.parse().ok()).collect::<Option<_>>()?;
        match (flag.as_str(), parts.as_slice()) {
            ("--quad", &[finger_w, l, fingers]) => {
                candidate.quad = Geometry { finger_w_um: finger_w, l_um: l, fingers: fingers as u32, ..candidate.quad }
            }
            ("--replica", &[finger_w, l, fingers]) => {
                candidate.replica =
                    Geometry { finger_w_um: finger_w, l_um: l, fingers: fingers as u32, ..candidate.replica }
            }
            ("--load", &[w, l, units]) => {
                candidate.load = XhighPo { w: from_um(w), l: from_um(l) };
                candidate.load_units = units as u32;
            }
            ("--ibias", &[microamps]) => candidate.ibias = microamps * 1e-6,
            _ => return None,
        }
    }
    Some((candidate, only, starts))
}

fn listed_options(args: &[String]) -> Option<(PathBuf, String, Vec<String>)> {
    let (list, rest) = match args {
        [flag, list, rest @ ..] if flag == "--pending" => (PathBuf::from(list), rest),
        rest => (PathBuf::from(pending::PENDING), rest),
    };
    match rest {
        [check, separator, command @ ..] if separator == "--" && !command.is_empty() && !check.starts_with("--") => {
            Some((list, check.clone(), command.to_vec()))
        }
        _ => None,
    }
}

/// Runs a check that is not written in Rust, passing its output through, and holds the misses
/// that it prints to the list. Exit 0 with no miss line or exit 3 with at least one are its
/// answers; any other exit, a signal, or an exit that disagrees with its lines fails.
fn listed(list: &Path, check: &str, command: &[String]) -> rxcells::Result<()> {
    use std::io::{BufRead, BufReader, Write};
    use std::process::{Command, Stdio};

    let failed = |detail: String| rxcells::Error::Pending(format!("{check}: {detail}"));
    // the list is read first, so that a bad list fails before a long run
    let rows = pending::List::read(list)?;
    let mut child = Command::new(&command[0])
        .args(&command[1..])
        .stdout(Stdio::piped())
        .spawn()
        .map_err(|e| failed(format!("cannot run {}: {e}", command[0])))?;
    let stdout = child.stdout.take().expect("stdout is piped");
    let mut misses = Vec::new();
    let mut unread = Vec::new();
    for line in BufReader::new(stdout).lines() {
        let line = line.map_err(|e| failed(format!("output of {} cannot be read: {e}", command[0])))?;
        println!("{line}");
        std::io::stdout().flush().ok();
        if line.trim_start().starts_with("check:miss") {
            match pending::Miss::parse_line(&line) {
                Ok(miss) => misses.push(miss),
                Err(error) => unread.push(error),
            }
        }
    }
    let status = child.wait().map_err(|e| failed(format!("{}: {e}", command[0])))?;
    let shown = command.join(" ");
    if !unread.is_empty() {
        return Err(failed(format!("{shown} printed miss lines that cannot be read: {}", unread.join("; "))));
    }
    match status.code() {
        Some(0) if misses.is_empty() => {}
        Some(0) => return Err(failed(format!("{shown} exited 0 but printed {}", pending::count(misses.len())))),
        Some(3) if !misses.is_empty() => {}
        Some(3) => return Err(failed(format!("{shown} exited 3 and printed no miss line"))),
        Some(code) => return Err(failed(format!("{shown} exited {code}"))),
        None => return Err(failed(format!("{shown} was stopped by a signal"))),
    }
    pending::hold(&rows, check, &misses)
}

fn merge_options(args: &[String]) -> Option<(bool, PathBuf, PathBuf)> {
    let check = args.first().is_some_and(|flag| flag == "--check");
    let paths = &args[usize::from(check)..];
    if paths.len() > 2 || paths.iter().any(|path| path.starts_with("--")) {
        return None;
    }
    let flat = PathBuf::from(paths.first().map(String::as_str).unwrap_or(merge::FLAT));
    let merged = PathBuf::from(paths.get(1).map(String::as_str).unwrap_or(merge::MERGED));
    Some((check, flat, merged))
}

fn merge(check: bool, flat: &Path, merged: &Path) -> rxcells::Result<()> {
    let line = if check { merge::check_files(flat, merged)? } else { merge::merge_file(flat, merged)? };
    println!("rxbuild: {line}");
    Ok(())
}

fn size(candidate: &Candidate, only: Option<&str>, starts: Option<&Path>) -> rxcells::Result<()> {
    let corners: Vec<Corner> = corners()?.into_iter().filter(|corner| only.is_none_or(|name| corner.name == name)).collect();
    if corners.is_empty() {
        return Err(rxcells::Error::sizing(format!("no corner named {}", only.unwrap_or(""))));
    }
    let matching = Matching::from_kit()?;
    let jobs: Vec<(Corner, f64)> = corners
        .iter()
        .flat_map(|corner| sizing::LO_AMPLITUDES.map(|amplitude| (corner.clone(), amplitude)))
        .collect();
    let points = in_parallel(&jobs, |(corner, amplitude)| {
        let folder = Path::new(RUNS).join("size").join(format!("{}_lo{:03}", corner.name, (amplitude * 100.0).round()));
        sizing::solve(corner, *amplitude, candidate, &matching, &folder)
    })?;
    print!("{}", sizing::report(candidate, &points, candidate.area_um2()?));
    if let Some(path) = starts {
        if only.is_some() {
            return Err(rxcells::Error::sizing("a VG start table needs every corner, so --starts takes no --corner"));
        }
        fs::write(path, qpmixer::vg_starts(candidate, &points))
            .map_err(|e| rxcells::Error::sizing(format!("{}: {e}", path.display())))?;
        println!("\nVG starts written to {}", path.display());
    }
    let mut failures = sizing::bound_failures(&points);
    if only.is_none() && !sizing::margin_corner_seen(&points) {
        failures.push(format!("no {} corner, so the VDS margin was not held", sizing::MARGIN_CORNER));
    }
    if failures.is_empty() {
        println!(
            "\nBounds held: IF common mode {} to {} V and VG at most VDD - {} V at every point, 4 kT/q of VDS on every path at {}.",
            sizing::CM_WINDOW.0,
            sizing::CM_WINDOW.1,
            sizing::VG_HEADROOM,
            sizing::MARGIN_CORNER
        );
        Ok(())
    } else {
        Err(rxcells::Error::sizing(failures.join("; ")))
    }
}

fn run_one_bench(corner: &str, lo: f64, extra: &str, netlist: &Path) -> rxcells::Result<()> {
    let corner = corner_named(corner)?;
    let label = if extra.is_empty() { "" } else { "_lines" };
    let folder = Path::new(RUNS).join("bench").join(format!("{}_lo{:03}{label}", corner.name, (lo * 100.0).round()));
    let extra = extra.replace("\\n", "\n");
    let printed = bench::run_bench(bench::GAIN_DECK, &corner, lo, &extra, netlist, &folder)?;
    for (name, value) in printed {
        println!("{name} = {value:.6e}");
    }
    Ok(())
}

fn check_offset(candidate: &Candidate, out: &Path) -> rxcells::Result<()> {
    let list = pending_list()?;
    let samples: Vec<Samples> = offset::CORNERS.iter().map(|corner| Samples::read(out, corner)).collect::<rxcells::Result<_>>()?;
    let bench_gains: Vec<f64> = offset::CORNERS.iter().map(|corner| offset::bench_gain(out, corner)).collect::<rxcells::Result<_>>()?;
    let corners: Vec<Corner> = offset::CORNERS.iter().map(|name| corner_named(name)).collect::<rxcells::Result<_>>()?;
    let matching = Matching::from_kit()?;
    let folder = Path::new(RUNS).join("check_offset");
    let netlist = Path::new("build/spice/qpmixer.spice");

    // the sizing's estimates and the nominal offset bench, at 0.40 V of LO
    let points = in_parallel(&corners, |corner| sizing::solve(corner, 0.40, candidate, &matching, &folder.join(format!("{}_bias", corner.name))))?;
    let nominal = in_parallel(&corners, |corner| {
        let run = folder.join(format!("{}_offset", corner.name));
        bench::run_bench(offset::OFFSET_DECK, corner, 0.40, "", netlist, &run)?;
        let measured = |error: rxmeas::Error| rxcells::Error::sizing(format!("{}: {error}", run.display()));
        let setup = rxmeas::setup::Setup::read(&run.join("offset_setup.txt")).map_err(measured)?;
        let wave = rxmeas::wave::Wave::read(&run.join("offset.txt")).map_err(measured)?;
        rxmeas::offset::Offset::measure(&wave, &setup).map_err(measured)
    })?;

    let mut rows = Vec::new();
    for (index, corner) in corners.iter().enumerate() {
        let point = &points[index];
        rows.push(Comparison {
            corner: corner.name.clone(),
            offset_mv: offset::three_sigma(&samples[index].offsets_mv)?,
            estimate_mv: point.offset_sim * 1e3,
            direct_mv: point.offset_direct * 1e3,
            gain_spread_db: offset::three_sigma(&samples[index].gains_db)?,
            replica_loss_db: sizing::db(point.hot.gain(point.vdd)) - sizing::db(point.mismatch.gain(point.vdd)),
            nominal_gain_db: nominal[index].gain_db(),
            bench_gain_db: bench_gains[index],
            least_gain_db: offset::least(&samples[index].gains_db),
        });
    }
    print!("{}", offset::table(&rows));
    let misses: Vec<pending::Miss> = rows.iter().flat_map(Comparison::misses).collect();
    println!();
    if misses.is_empty() {
        println!("rxbuild: every offset, gain spread and nominal gain is within its bound");
    }
    pending::hold(&list, "offset", &misses)
}

fn check_gain(candidate: &Candidate) -> rxcells::Result<()> {
    let list = pending_list()?;
    let tt = corner_named("tt")?;
    let folder = Path::new(RUNS).join("check_gain");
    let point = sizing::solve(&tt, 0.40, candidate, &Matching::from_kit()?, &folder.join("bias"))?;
    let sized = point.operating();
    let lo_nodes = sizing::lo_nodes(candidate, point.amplitude, "vg")?;
    let tone = tone::run_tone(&tt, &sized, &lo_nodes, &folder.join("tone"))?;
    let (table, failures) = tone::compare(&sized, &tone);
    print!("{table}");
    if failures.is_empty() {
        println!("rxbuild: the sizing at tt and 0.4 V of LO agrees with the one-tone run\n");
    }

    // the gain bench on the block's schematic, at its own tones and at tones around the IF pole
    let netlist = Path::new("build/spice/qpmixer.spice");
    let runs = [("bench", ""), ("pole", bench::POLE_TONES)];
    let printed = in_parallel(&runs, |(label, extra)| {
        bench::run_bench(bench::GAIN_DECK, &tt, 0.40, extra, netlist, &folder.join(label))
    })?;
    let c_node = bench::node_capacitance(&tt, &point, candidate, &folder.join("node"))?;
    let pole = bench::hand_pole(&point, c_node);
    let gain_db = spice::take(&printed[0], "conv_gain_db")?;
    let bandwidth = spice::take(&printed[1], "if_bw_mhz")? * 1e6;
    let rows = bench::compare(&point, gain_db, bandwidth, pole);
    print!("{}", bench::table(&rows));
    println!(
        "\nIF node: {:.1} fF of quad and load at the operating point, {:.0} fF of bench load, {:.0} ohm; VG {:.4} V in the bench, {:.4} V sized",
        c_node * 1e15,
        bench::IF_LOAD * 1e15,
        point.sim.load / point.sim.loading(),
        spice::take(&printed[0], "vg_v")?,
        point.vg
    );
    if !failures.is_empty() {
        return Err(rxcells::Error::sizing(failures.join("; ")));
    }
    let misses: Vec<pending::Miss> = rows.iter().filter_map(bench::Row::miss).collect();
    if misses.is_empty() {
        println!("rxbuild: the sizing at tt and 0.4 V of LO agrees with the one-tone run and the gain bench");
    }
    pending::hold(&list, "gain", &misses)
}

const CARD_RUNS: &str = "build/card";


enum CardRun {
    Bench { corner: Corner, lo: f64, scaled: bool, netlist: PathBuf, folder: PathBuf },
    Sizing { corner: Corner, lo: f64, folder: PathBuf },
}

enum CardResult {
    Bench(BTreeMap<String, f64>),
    Sizing(Box<sizing::Point>),
}

const FIT_TABLE: &str = "tests/cases/sizing/ekv_fit.tsv";
const SCHEMATIC: &str = "build/spice/qpmixer.spice";

/// The study's columns and each corner's threshold law, from the committed fit table
fn rin_inputs(candidate: &Candidate, corners: &[Corner], folder: &Path) -> rxcells::Result<(Vec<rin::Column>, Vec<rin::Threshold>)> {
    let rows = fit::read_table(&read(Path::new(FIT_TABLE))?)?;
    let thresholds = corners
        .iter()
        .map(|corner| fit::row(&rows, &corner.name, candidate.quad.flavour).map(rin::Threshold::from_fit))
        .collect::<rxcells::Result<Vec<_>>>()?;
    let columns = rin::prepare(&folder.join("netlists"), Path::new(SCHEMATIC), Path::new(merge::MERGED))?;
    Ok((columns, thresholds))
}

/// The short form of the input-resistance study: the method check, then the quad at tt and
/// 0.40 V of LO at six duty cycles on both columns. Fewer than three counted points in a column,
/// or a method check past its bound, fails; a counted point past 20% is a miss held to the list.
fn check_rin(candidate: &Candidate) -> rxcells::Result<()> {
    let list = pending_list()?;
    let tt = corner_named("tt")?;
    let folder = Path::new(RUNS).join("rin");
    let (columns, thresholds) = rin_inputs(candidate, std::slice::from_ref(&tt), &folder)?;
    let (method, points) = rin::run_study(
        std::slice::from_ref(&tt),
        &thresholds,
        &columns,
        &[rin::SHORT_AMPLITUDE],
        &rin::SHORT_TARGETS,
        true,
        candidate,
        &folder,
    )?;
    let method = method.expect("the method check was asked for");
    print!("{}\n{}", rin::method_table(&method), rin::table(&points));
    if !method.failures.is_empty() {
        return Err(rxcells::Error::sizing(format!("the input-resistance method misses its second computation: {}", method.failures.join("; "))));
    }
    let (misses, failures) = rin::judge(&points);
    for reading in rin::READINGS {
        if let Some(worst) = rin::worst(&points, reading) {
            println!("rxbuild: worst counted point with {}: {} at {:+.1}%", reading.label(), worst.item(), 100.0 * worst.difference(reading).unwrap());
        }
    }
    if !failures.is_empty() {
        return Err(rxcells::Error::sizing(failures.join("; ")));
    }
    pending::hold(&list, "rin", &misses)
}

fn study_options(args: &[String]) -> Option<(Vec<String>, PathBuf, PathBuf)> {
    let mut corners = vec!["tt".to_string()];
    let mut doc = PathBuf::from("doc/rin_duty.md");
    let mut plot = PathBuf::from("doc/rin_duty.svg");
    let mut words = args.iter();
    while let Some(flag) = words.next() {
        let value = words.next()?;
        match flag.as_str() {
            "--corners" => corners = value.split(',').map(str::to_string).collect(),
            "--doc" => doc = PathBuf::from(value),
            "--plot" => plot = PathBuf::from(value),
            _ => return None,
        }
    }
    Some((corners, doc, plot))
}

/// The commit of the tree, and whether it holds changes
fn provenance() -> rxcells::Result<String> {
    let git = |args: &[&str]| -> rxcells::Result<String> {
        let output = std::process::Command::new("git")
            .args(args)
            .output()
            .map_err(|e| rxcells::Error::sizing(format!("git did not start: {e}")))?;
        if !output.status.success() {
            return Err(rxcells::Error::sizing(format!("git {} failed", args.join(" "))));
        }
        Ok(String::from_utf8_lossy(&output.stdout).trim().to_string())
    };
    let commit = git(&["rev-parse", "--short", "HEAD"])?;
    let changed = !git(&["status", "--porcelain", "--untracked-files=no"])?.is_empty();
    Ok(if changed { format!("{commit} with changes to tracked files") } else { commit })
}

/// The full input-resistance study: the method check, then every amplitude and duty cycle on
/// both columns at each corner, written to the document and its plot
fn study_rin(candidate: &Candidate, names: &[String], doc: &Path, plot: &Path) -> rxcells::Result<()> {
    let started = std::time::Instant::now();
    let corners = names.iter().map(|name| corner_named(name)).collect::<rxcells::Result<Vec<_>>>()?;
    let folder = Path::new("build/study/rin");
    let (columns, thresholds) = rin_inputs(candidate, &corners, folder)?;
    let (method, points) =
        rin::run_study(&corners, &thresholds, &columns, &rin::AMPLITUDES, &rin::DUTY_TARGETS, true, candidate, folder)?;
    let method = method.expect("the method check was asked for");
    let wall = started.elapsed().as_secs_f64();
    let command = format!("`rxbuild study-rin --corners {}`", names.join(","));
    let stamp = format!(
        "{command} at commit {}, in {wall:.0} s of wall time on {} workers",
        provenance()?,
        rxcells::sizing::jobs()
    );
    let plot_name = plot.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_default();
    let columns: Vec<&str> = columns.iter().map(|column| column.netlist.column.as_str()).collect();
    let footnote = format!("Lines through open triangles: equation 4.5. Dots: simulated. Made by {stamp}.");
    rin::plot(&points, &corners[0].name, &columns, &footnote, plot)?;
    fs::write(doc, rin::document(&method, &points, &stamp, &plot_name))
        .map_err(|e| rxcells::Error::sizing(format!("{}: {e}", doc.display())))?;
    print!("{}\n{}", rin::method_table(&method), rin::table(&points));
    println!("rxbuild: {} points written to {} and {} in {wall:.0} s", points.len(), doc.display(), plot.display());
    let (misses, failures) = rin::judge(&points);
    for miss in &misses {
        println!("rxbuild: past 20%: {} {}", miss.name, miss.figure.statement());
    }
    let mut failures = failures;
    failures.extend(method.failures.iter().cloned());
    if failures.is_empty() {
        Ok(())
    } else {
        Err(rxcells::Error::sizing(failures.join("; ")))
    }
}

/// The gain bench at both extremes on copies of the netlist at the card's load. A point past its
/// bound, or a gain change off the sizing's, is a miss held to the list; a unit off the card's
/// value is an error.
fn check_card(netlist: &Path) -> rxcells::Result<()> {
    let list = pending_list()?;
    let limits = card::Limits::read(&read(Path::new(LIMITS))?)?;
    let corners: Vec<Corner> = card::CORNERS.iter().map(|name| corner_named(name)).collect::<rxcells::Result<_>>()?;
    let text = read(netlist)?;
    let stem = netlist.file_stem().map(|stem| stem.to_string_lossy().into_owned()).unwrap_or_default();
    let folder = &Path::new(CARD_RUNS).join(&stem);
    let candidate = qpmixer::candidate();

    // SCALED COPIES
    let mut copies = Vec::new();
    for corner in &corners {
        let sheet = sheet_resistance(&corner.res)?;
        let factor = card::body_factor(sheet, corner.temp);
        let note = format!(
            "Generated by `rxbuild check-card` from {}, every xhigh_po body length times {factor:.6} for the card at {} ({} C, res {}); do not edit.",
            netlist.display(),
            corner.name,
            corner.temp,
            corner.res
        );
        let (copy, units) = card::scale_netlist(&text, factor, &note)?;

        // the sizing that the gain change is held to has the candidate's load
        if let Some(unit) = units.iter().find(|unit| unit.drawn() != candidate.load) {
            let size = |l: f64| format!("{}/{l} um", unit.w as f64 / 1000.0);
            return Err(rxcells::Error::sizing(format!(
                "{} holds a {} unit where the sizing has {}",
                netlist.display(),
                size(unit.l),
                size(candidate.load.l as f64 / 1000.0)
            )));
        }
        let path = folder.join(format!("{}.spice", corner.name));
        fs::create_dir_all(folder).map_err(|e| rxcells::Error::sizing(format!("{}: {e}", folder.display())))?;
        fs::write(&path, copy).map_err(|e| rxcells::Error::sizing(format!("{}: {e}", path.display())))?;
        println!("rxbuild: {} xhigh_po units scaled by {factor:.4} into {}", units.len(), path.display());
        copies.push((path, units[0].clone(), sheet));
    }

    // ONE UNIT AT EACH CORNER
    let indices: Vec<usize> = (0..corners.len()).collect();
    let checks = in_parallel(&indices, |&index| {
        let (corner, (_, unit, sheet)) = (&corners[index], &copies[index]);
        let deck = card::unit_deck(corner, &spice::model_lines(corner)?, unit);
        let printed = spice::values(&spice::run(&folder.join(format!("unit_{}", corner.name)), &deck)?)?;
        Ok(card::UnitCheck {
            corner: corner.name.clone(),
            temp: corner.temp,
            sheet: *sheet,
            unit: unit.clone(),
            ngspice: spice::take(&printed, "r_unit")?,
            card: card::card_ohms(&unit.drawn(), *sheet, card::head_section(&corner.res)?, corner.temp),
        })
    })?;
    println!();
    print!("{}", card::unit_table(&checks));
    let off: Vec<String> = checks
        .iter()
        .filter(|check| check.fails())
        .map(|check| format!("the scaled unit at {} reads {:.1} ohm against the card's {:.1} ohm", check.corner, check.ngspice, check.card))
        .collect();
    if !off.is_empty() {
        return Err(rxcells::Error::sizing(off.join("; ")));
    }

    // GAIN BENCHES, the unscaled bench and the sizing at the compared point
    let mut runs = Vec::new();
    for (corner, (copy, _, _)) in corners.iter().zip(&copies) {
        for lo in sizing::LO_AMPLITUDES {
            let name = format!("{}_lo{:03}", corner.name, (lo * 100.0).round());
            runs.push(CardRun::Bench { corner: corner.clone(), lo, scaled: true, netlist: copy.clone(), folder: folder.join(name) });
        }
    }
    let (compared, compared_lo) = card::COMPARED;
    let compared = corner_named(compared)?;
    let label = format!("{}_lo{:03}", compared.name, (compared_lo * 100.0).round());
    runs.push(CardRun::Bench {
        corner: compared.clone(),
        lo: compared_lo,
        scaled: false,
        netlist: netlist.to_path_buf(),
        folder: folder.join(format!("{label}_unscaled")),
    });
    runs.push(CardRun::Sizing { corner: compared.clone(), lo: compared_lo, folder: folder.join(format!("sizing_{label}")) });
    let matching = Matching::from_kit()?;
    let results = in_parallel(&runs, |run| match run {
        CardRun::Bench { corner, lo, netlist, folder, .. } => {
            Ok(CardResult::Bench(bench::run_bench(bench::GAIN_DECK, corner, *lo, "", netlist, folder)?))
        }
        CardRun::Sizing { corner, lo, folder } => {
            Ok(CardResult::Sizing(Box::new(sizing::solve(corner, *lo, &candidate, &matching, folder)?)))
        }
    })?;

    let mut points = Vec::new();
    let (mut unscaled, mut sized) = (None, None);
    for (run, result) in runs.iter().zip(results) {
        match (run, result) {
            (CardRun::Bench { corner, lo, scaled, folder, .. }, CardResult::Bench(printed)) => {
                let figures = card::Figures::read(&printed).map_err(|e| rxcells::Error::sizing(format!("{e} ({})", folder.display())))?;
                if !scaled {
                    unscaled = Some(figures.gain_db);
                } else {
                    points.push(card::Point { corner: corner.name.clone(), lo: *lo, vdd: corner.vdd, figures });
                }
            }
            (CardRun::Sizing { .. }, CardResult::Sizing(point)) => sized = Some(point),
            _ => unreachable!("each run gives its own kind of result"),
        }
    }
    let scaled = points
        .iter()
        .find(|point| point.corner == compared.name && point.lo == compared_lo)
        .map(|point| point.figures.gain_db)
        .ok_or_else(|| rxcells::Error::sizing(format!("no scaled run at {} and {compared_lo} V", compared.name)))?;
    let (unscaled, sized) = (unscaled.expect("the unscaled run was listed"), sized.expect("the sizing was listed"));
    let change = card::Change {
        bench_unscaled_db: unscaled,
        bench_scaled_db: scaled,
        sizing_sim_db: sizing::db(sized.sim.gain(sized.vdd)),
        sizing_true_db: sizing::db(sized.hot.gain(sized.vdd)),
    };

    println!("\nGain at {} and {compared_lo} V of LO, with the load as ngspice gives it and at the card's value:\n", compared.name);
    println!("| | as ngspice gives it (dB) | card (dB) | change (dB) |\n|---|---|---|---|");
    println!("| gain bench | {:.3} | {:.3} | {:+.3} |", change.bench_unscaled_db, change.bench_scaled_db, change.bench());
    println!("| sizing, R_L {:.0} and {:.0} ohm a side | {:.3} | {:.3} | {:+.3} |", sized.r_sim, sized.r_true, change.sizing_sim_db, change.sizing_true_db, change.sizing());
    println!("\nThe bench's change is {:.3} times the sizing's (bound 1 +- {}).\n", change.ratio(), card::CHANGE_BOUND);

    print!("{}", card::table(&limits, &points));
    let mut misses = card::misses(&limits, &points);
    misses.extend(change.judge().map_err(rxcells::Error::sizing)?);
    println!();
    if misses.is_empty() {
        println!("rxbuild: every point holds at the card's load");
    }
    pending::hold(&list, "card", &misses)
}
