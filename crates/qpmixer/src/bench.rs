use std::collections::BTreeMap;
use std::fmt::Write;
use std::fs;
use std::path::Path;
use std::process::Command;

use rxcells::pending::{Figure, Miss};
use rxcells::sizing::kit::block_line;
use rxcells::sizing::spice::{self, Corner};
use rxcells::{Error, Result};

use crate::sizing::{db, Candidate, Point};

pub const GAIN_DECK: &str = "benches/gain.sp";
pub const IF_LOAD: f64 = 200e-15; // bench load on each IF node, F
pub const GAIN_BOUND_DB: f64 = 1.0;
pub const POLE_BOUND: f64 = 0.2;
pub const GAIN_MARGIN_DB: f64 = 0.05; // that a listed gain miss may stray from its row
pub const POLE_MARGIN: f64 = 1.0; // percentage points that a listed bandwidth miss may stray from its row

/// IF tones of the bandwidth check: the bench's 2, 10 and 16 MHz times 15, so that the IF pole
/// falls between them. Each is still a whole number of cycles of the 0.5 us window.
pub const POLE_TONES: &str = ".param f1=30meg f2=150meg f3=240meg";

fn sizing_error(path: &Path, error: impl std::fmt::Display) -> Error {
    Error::sizing(format!("{}: {error}", path.display()))
}

/// Runs a bench deck through benches/run.sh as signoff would, with the sizing code's models of the
/// corner and `extra` lines after them, and returns every `name = number` that it printed.
pub fn run_bench(deck: &str, corner: &Corner, lo: f64, extra: &str, netlist: &Path, folder: &Path) -> Result<BTreeMap<String, f64>> {
    fs::create_dir_all(folder).map_err(|e| sizing_error(folder, e))?;
    let folder = folder.canonicalize().map_err(|e| sizing_error(folder, e))?;
    let header = format!("{}.temp {}\n.param vdd={}\n{extra}\n", spice::model_lines(corner)?, corner.temp, corner.vdd);
    fs::write(folder.join("header.spice"), header).map_err(|e| sizing_error(&folder, e))?;
    fs::write(folder.join(".spiceinit"), spice::SPICE_INIT).map_err(|e| sizing_error(&folder, e))?;
    let netlist = netlist.canonicalize().map_err(|e| sizing_error(netlist, e))?;
    let output = Command::new("bash")
        .args(["benches/run.sh", deck])
        .env("SIGNOFF_DIR", &folder)
        .env("SIGNOFF_HEADER", folder.join("header.spice"))
        .env("SIGNOFF_NETLIST", &netlist)
        .env("SIGNOFF_CORNER", &corner.name)
        .env("SIGNOFF_LO", format!("{lo}"))
        .env("SPICE_USERINIT_DIR", &folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| Error::sizing(format!("benches/run.sh did not start: {e}")))?;
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    if !output.status.success() {
        return Err(Error::sizing(format!("benches/run.sh {deck} failed in {}: {}", folder.display(), stderr.trim())));
    }
    spice::check_log(&stdout, &stderr).map_err(|e| Error::sizing(format!("{e} ({})", folder.display())))?;
    spice::values(&stdout)
}

/// Capacitance of one IF node at the operating point of a sizing point: the two quad devices on
/// it, their gates at VG and sources at VSS, and the load side, from the imaginary part of the
/// node's admittance at 1 MHz. The bench's own 200 fF is not included.
pub fn node_capacitance_deck(corner: &Corner, point: &Point, candidate: &Candidate, models: &str) -> Result<String> {
    let quad = candidate.quad_prim().build()?;
    let device = quad
        .devices
        .iter()
        .find(|device| device.terminals[0] == "IFP" && device.terminals[2] == "LOP")
        .ok_or_else(|| Error::sizing("the quad has no device from IFP to LOP"))?;
    let pair = block_line(device, "quad", ["if", "vg", "0", "0"], 2);

    let mut deck = format!("IF node capacitance at {}\n{models}.temp {}\n\n", corner.name, corner.temp);
    writeln!(deck, "vg vg 0 {}\nvif feed 0 {}\nlfeed feed if 1\niprobe 0 if dc 0 ac 1", point.vg, point.sim.v_if).unwrap();
    writeln!(deck, "vdd vdd 0 {}\n{pair}", corner.vdd).unwrap();
    for unit in 0..candidate.load_units {
        let (w, l) = (rxcells::geom::um(candidate.load.w), rxcells::geom::um(candidate.load.l));
        writeln!(deck, "xr{unit} vdd if 0 sky130_fd_pr__res_xhigh_po w={w} l={l}").unwrap();
    }
    deck.push_str(".control\nac lin 1 1meg 1meg\nlet admittance = 1 / v(if)\n");
    deck.push_str("let c_node = imag(admittance) / (2 * pi * 1e6)\nprint c_node\n.endc\n.end\n");
    Ok(deck)
}

pub fn node_capacitance(corner: &Corner, point: &Point, candidate: &Candidate, folder: &Path) -> Result<f64> {
    let deck = node_capacitance_deck(corner, point, candidate, &spice::model_lines(corner)?)?;
    spice::take(&spice::values(&spice::run(folder, &deck)?)?, "c_node")
}

/// The IF pole by hand: R_L against the output conductance of the node's two quad devices, with
/// the node's capacitance and the bench load
pub fn hand_pole(point: &Point, c_node: f64) -> f64 {
    let resistance = point.sim.load / point.sim.loading();
    1.0 / (2.0 * std::f64::consts::PI * resistance * (c_node + IF_LOAD))
}

/// One row of the comparison: label, bench, reference, difference and bound, and the row's
/// item in the list of what is not met
pub struct Row {
    pub label: &'static str,
    pub item: &'static str,
    pub bench: f64,
    pub reference: f64,
    pub difference: f64, // dB for a gain, relative for the bandwidth
    pub bound: f64,
}

impl Row {
    fn is_gain(&self) -> bool {
        self.label.starts_with("gain")
    }

    /// The difference past its bound, named gain.ITEM for the list of what is not met. A
    /// difference that is no number gives a miss that no row can list, so it fails.
    pub fn miss(&self) -> Option<Miss> {
        if self.difference.abs() <= self.bound {
            return None;
        }
        let (figure, margin) = if self.is_gain() {
            (Figure::at_most(self.difference.abs(), self.bound, "dB"), GAIN_MARGIN_DB)
        } else {
            (Figure::at_most(100.0 * self.difference.abs(), 100.0 * self.bound, "%"), POLE_MARGIN)
        };
        let note = format!("{}: bench {:.3} against {:.3}", self.label, self.bench, self.reference);
        Some(Miss::new(format!("gain.{}", self.item), figure, margin, note))
    }
}

/// The bench's gain at tt against the sizing code's gain in dB and against the plan's bare
/// G = (g1/I_avg) V_RL/2, and its bandwidth from the scaled tones against the hand pole. The bare
/// formula leaves out the quad's output conductance, which costs about 1 dB.
pub fn compare(point: &Point, gain_db: f64, bandwidth_hz: f64, pole_hz: f64) -> Vec<Row> {
    let sized = db(point.sim.gain(point.vdd));
    let budget = db(point.sim.budget_gain(point.vdd));
    vec![
        Row {
            label: "gain (dB), sizing with output conductance",
            item: "sizing",
            bench: gain_db,
            reference: sized,
            difference: gain_db - sized,
            bound: GAIN_BOUND_DB,
        },
        Row {
            label: "gain (dB), budget formula",
            item: "budget_formula",
            bench: gain_db,
            reference: budget,
            difference: gain_db - budget,
            bound: GAIN_BOUND_DB,
        },
        Row {
            label: "IF bandwidth (MHz), scaled tones against the hand pole",
            item: "bandwidth",
            bench: bandwidth_hz / 1e6,
            reference: pole_hz / 1e6,
            difference: bandwidth_hz / pole_hz - 1.0,
            bound: POLE_BOUND,
        },
    ]
}

pub fn table(rows: &[Row]) -> String {
    let mut out = String::from("| figure | bench | reference | difference | bound | result |\n|---|---|---|---|---|---|\n");
    for row in rows {
        let (difference, bound) = if row.is_gain() {
            (format!("{:+.2} dB", row.difference), format!("{} dB", row.bound))
        } else {
            (format!("{:+.1}%", 100.0 * row.difference), format!("{}%", 100.0 * row.bound))
        };
        let result = if row.miss().is_some() { "miss" } else { "pass" };
        writeln!(out, "| {} | {:.3} | {:.3} | {difference} | {bound} | {result} |", row.label, row.bench, row.reference).unwrap();
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sizing::QuadSolve;

    fn point() -> Point {
        let solve = QuadSolve { v_if: 0.12, load: 2200.0, i_avg: 67e-6, g1: 2.6e-3, gm_avg: 1.4e-3, gds_avg: 30e-6, edge_vds: 0.4 };
        Point {
            corner: "tt".into(),
            temp: 27.0,
            vdd: 0.4,
            amplitude: 0.4,
            r_sim: 2200.0,
            r_true: 2200.0,
            vg: 0.1,
            vg_slope: 3e-4,
            c_gate: 0.9e-12,
            c_decoupling: 2e-12,
            replica_edge_vds: 0.4,
            sim: solve.clone(),
            hot: solve.clone(),
            mismatch: solve,
            offset: 0.01,
            offset_sim: 0.01,
            offset_direct: 0.01,
        }
    }

    fn failures(rows: &[Row]) -> Vec<&'static str> {
        rows.iter().filter(|row| row.miss().is_some()).map(|row| row.item).collect()
    }

    #[test]
    fn hand_pole_of_a_known_node() {
        // 2200 ohm against 1 / (2 x 30 uS) is 2200 / 1.132 = 1943.5 ohm; with 300 + 200 fF, 163.8 MHz
        let pole = hand_pole(&point(), 300e-15);
        assert!((pole / 163.8e6 - 1.0).abs() < 1e-3, "{pole}");
    }

    #[test]
    fn gain_just_inside_and_past_a_decibel() {
        // the sizing's gain and the budget formula's lie apart, so each is held alone
        let point = point();
        let sized = db(point.sim.gain(point.vdd));
        let budget = db(point.sim.budget_gain(point.vdd));
        assert!(budget - sized > 0.5, "{budget} {sized}");
        for (reference, item) in [(sized, "sizing"), (budget, "budget_formula")] {
            for offset in [0.99, -0.99, 1.01, -1.01] {
                let missed = failures(&compare(&point, reference + offset, 1e8, 1e8));
                assert_eq!(missed.contains(&item), offset.abs() > 1.0, "{item} {offset}: {missed:?}");
            }
        }
        let miss = compare(&point, sized - 1.05, 1e8, 1e8)[0].miss().unwrap();
        assert_eq!(miss.name, "gain.sizing");
        assert!((miss.figure.value - 1.05).abs() < 1e-9 && miss.figure.bound == 1.0 && miss.figure.unit == "dB");
    }

    /// A gain between the sizing's and the budget formula's, within 1 dB of both
    fn middle(point: &Point) -> f64 {
        let (sized, budget) = (db(point.sim.gain(point.vdd)), db(point.sim.budget_gain(point.vdd)));
        assert!((budget - sized).abs() < 2.0);
        (sized + budget) / 2.0
    }

    #[test]
    fn bandwidth_just_inside_and_past_a_fifth() {
        let point = point();
        let gain = middle(&point);
        assert!(failures(&compare(&point, gain, 1.19e8, 1e8)).is_empty());
        assert!(failures(&compare(&point, gain, 0.81e8, 1e8)).is_empty());
        assert_eq!(failures(&compare(&point, gain, 1.21e8, 1e8)), ["bandwidth"]);
        assert_eq!(failures(&compare(&point, gain, 0.79e8, 1e8)), ["bandwidth"]);
        // a bandwidth read at the wrong tone, or a pole off by two, fails
        assert_eq!(failures(&compare(&point, gain, 2e8, 1e8)), ["bandwidth"]);
        assert_eq!(failures(&compare(&point, gain, 0.5e8, 1e8)), ["bandwidth"]);
    }

    #[test]
    fn a_bandwidth_that_is_not_a_number_fails() {
        let point = point();
        let gain = middle(&point);
        assert_eq!(failures(&compare(&point, gain, f64::NAN, 1e8)), ["bandwidth"]);
        assert_eq!(failures(&compare(&point, f64::NAN, 1e8, 1e8)), ["sizing", "budget_formula"]);
        // a figure that is no number is no miss that a row can list
        let list = rxcells::pending::List::parse("brief:x:y a row\n", "list").unwrap();
        let misses: Vec<Miss> = compare(&point, gain, f64::NAN, 1e8).iter().filter_map(Row::miss).collect();
        assert!(!rxcells::pending::judge(&list, "gain", &misses).failures.is_empty());
    }

    #[test]
    fn a_bandwidth_miss_is_in_percent() {
        let point = point();
        let sized = db(point.sim.gain(point.vdd));
        let miss = compare(&point, sized, 0.75e8, 1e8)[2].miss().unwrap();
        assert_eq!(miss.name, "gain.bandwidth");
        assert!((miss.figure.value - 25.0).abs() < 1e-9 && miss.figure.bound == 20.0 && miss.figure.unit == "%");
    }
}
