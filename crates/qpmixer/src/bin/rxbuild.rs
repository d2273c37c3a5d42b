use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::rc::Rc;

use rxcells::sizing::spice::{self, Corner};
use rxcells::sizing::fit::Geometry;
use rxcells::sizing::kit::Matching;
use rxcells::sizing::{check, fit, in_parallel, spread, tone};
use rxcells::geom::from_um;
use rxcells::prims::XhighPo;
use qpmixer::bench;
use qpmixer::merge;
use qpmixer::sizing::{self, Candidate};
use qpmixer::offset::{self, Comparison, Samples};

fn usage() -> ExitCode {
    eprintln!("usage: rxbuild views [OUT]    write GDS, SPICE and LEF of every cell (OUT defaults to build)");
    eprintln!("       rxbuild hand           print the hand values of the test cells' resistance and capacitance");
    eprintln!("       rxbuild fit TABLE      fit the EKV and body-law parameters at every corner and write TABLE");
    eprintln!("       rxbuild check-fit TABLE MISSES   hold the fitted predictions to fresh operating points at tt");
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
    eprintln!("       rxbuild merge [--check] [FLAT [MERGED]]   merge the parallel fingers of Magic's flat netlist FLAT");
    eprintln!("                              (build/extracted/qpmixer.spice) into MERGED (build/extracted/qpmixer_merged.spice),");
    eprintln!("                              or with --check hold MERGED's devices, wiring capacitance and junctions to FLAT");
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
        Some("check-fit") if args.len() == 3 => report(check_fit(Path::new(&args[1]), Path::new(&args[2]))),
        Some("check-gain") if args.len() == 1 => report(check_gain(&qpmixer::candidate())),
        Some("check-mult") if args.len() == 2 => report(check_mult(Path::new(&args[1]))),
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

fn read(path: &Path) -> rxcells::Result<String> {
    fs::read_to_string(path).map_err(|e| rxcells::Error::sizing(format!("{}: {e}", path.display())))
}

fn check_fit(table: &Path, misses: &Path) -> rxcells::Result<()> {
    let rows = fit::read_table(&read(table)?)?;
    let misses = check::read_misses(&read(misses)?)?;
    let tt = corner_named("tt")?;
    let cases = check::run_checks(&tt, &rows, &Path::new(RUNS).join("check").join(&tt.name))?;
    let (text, failures) = check::judge(&cases, &misses);
    print!("{text}");
    if failures.is_empty() {
        println!("rxbuild: {} cases at tt, {} listed misses", cases.len(), misses.len());
        Ok(())
    } else {
        Err(rxcells::Error::sizing(failures.join("; ")))
    }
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
    let misses: Vec<String> = rows.iter().flat_map(Comparison::misses).collect();
    if misses.is_empty() {
        println!("\nrxbuild: every offset, gain spread and nominal gain is within its bound");
    } else {
        println!("\nListed misses, which do not fail the check:");
        for miss in misses {
            println!("- {miss}");
        }
    }
    Ok(())
}

fn check_gain(candidate: &Candidate) -> rxcells::Result<()> {
    let tt = corner_named("tt")?;
    let folder = Path::new(RUNS).join("check_gain");
    let point = sizing::solve(&tt, 0.40, candidate, &Matching::from_kit()?, &folder.join("bias"))?;
    let sized = point.operating();
    let lo_nodes = sizing::lo_nodes(candidate, point.amplitude, "vg")?;
    let tone = tone::run_tone(&tt, &sized, &lo_nodes, &folder.join("tone"))?;
    let (table, mut failures) = tone::compare(&sized, &tone);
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
    failures.extend(rows.iter().filter(|row| row.fails()).map(|row| {
        format!("{}: the bench gives {:.3} against {:.3}", row.label, row.bench, row.reference)
    }));
    if failures.is_empty() {
        println!("rxbuild: the sizing at tt and 0.4 V of LO agrees with the one-tone run and the gain bench");
        Ok(())
    } else {
        Err(rxcells::Error::sizing(failures.join("; ")))
    }
}
