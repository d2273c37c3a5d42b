use std::fmt::Write;
use std::path::Path;
use std::rc::Rc;

use rxcells::cell::Cell;
use rxcells::geom::{from_um, um};
use rxcells::prims::mos::MosCap;
use rxcells::prims::{framed, Arrangement, Bulk, CentroidPair, Flavour, Mos, PairUnit, SwitchQuad, XhighPo};
use rxcells::sizing::ekv::thermal_voltage;
use rxcells::sizing::fit::Geometry;
use rxcells::sizing::kit::{block_line, sheet_resistance, temperature_factor, Matching};
use rxcells::sizing::spice::{self, Corner};
use rxcells::sizing::tone::Operating;
use rxcells::{Error, Result};

pub const LO_FREQUENCY: f64 = 2.4e9;
pub const LO_AMPLITUDES: [f64; 3] = [0.35, 0.40, 0.45];
pub const SAMPLES: usize = 400; // a period
const BISECTIONS: usize = 30;
const GATE_RANGE: (f64, f64) = (-0.3, 0.8);
const DRAIN_FLOOR: f64 = -0.3;
const LOAD_TEST_DROP: f64 = 0.28; // volts across a load while its resistance is read
const SLOPE_STEP: f64 = 1e-3; // VG step of the replica's transconductance
pub const LO_PORT_OHMS: f64 = 10.0; // in series with each LO side

pub const CM_WINDOW: (f64, f64) = (0.05, 0.20); // IF common mode, V
pub const MARGIN_CORNER: &str = "ss_cold";
pub const MARGIN_THERMAL: f64 = 4.0; // VDS margin in kT/q
pub const VG_HEADROOM: f64 = 0.1; // VG at most VDD less this, for the bias generator's source
pub const EDGE_FRACTION: f64 = 0.1; // a device conducts while it carries a tenth of its peak current
pub const OFFSET_VT_FACTOR: f64 = 1.07;

/// The block's sizes: one quad device, one replica device, a load side and the bias
#[derive(Clone, Debug, PartialEq)]
pub struct Candidate {
    pub quad: Geometry,
    pub replica: Geometry,
    pub load: XhighPo,
    pub load_units: u32, // in parallel a side
    pub ibias: f64,      // A, into VG
    pub decoupling: MosCap,
    pub decoupling_units: u32, // a side; both sides sit on VG
}

impl Candidate {
    pub fn c_vg(&self) -> f64 {
        2.0 * self.decoupling_units as f64 * self.decoupling.hand_farads()
    }

    pub fn quad_prim(&self) -> SwitchQuad {
        SwitchQuad {
            flavour: Flavour::NfetLvt,
            finger_w: from_um(self.quad.finger_w_um),
            l: from_um(self.quad.l_um),
            fingers: self.quad.fingers,
            dummies: true,
        }
    }

    /// A unit of the replica pair: half a replica device, as each side holds two
    pub fn replica_unit(&self) -> Mos {
        Mos {
            flavour: Flavour::NfetLvt,
            finger_w: from_um(self.replica.finger_w_um),
            l: from_um(self.replica.l_um),
            nf: self.replica.fingers / 2,
        }
    }

    /// The four framed primitives of the block, each cell named after `prefix`
    pub fn parts(&self, prefix: &str) -> Result<Parts> {
        let replica = self.replica_unit();
        Ok(Parts {
            quad: framed(&format!("{prefix}_quad"), Rc::new(self.quad_prim().build()?), Bulk::Tub)?,
            replica: framed_pair(&format!("{prefix}_replica"), replica, Arrangement::Abba, 2, true, Bulk::Tub)?,
            load: framed_pair(
                &format!("{prefix}_load"),
                self.load.clone(),
                Arrangement::Abba,
                self.load_units,
                true,
                Bulk::Substrate,
            )?,
            // both sides sit on VG, so the decoupling needs no matching and no dummies
            decoupling: framed_pair(
                &format!("{prefix}_cvg"),
                self.decoupling.clone(),
                Arrangement::CrossTwo,
                self.decoupling_units,
                false,
                Bulk::Substrate,
            )?,
        })
    }

    /// Summed boxes of the framed primitives, before the block is placed
    pub fn area_um2(&self) -> Result<f64> {
        let parts = self.parts("size")?;
        let mut total = 0.0;
        for cell in [parts.quad, parts.replica, parts.load, parts.decoupling] {
            let frame = cell.bbox().expect("built cells have shapes");
            total += frame.width() as f64 * frame.height() as f64 * 1e-6;
        }
        Ok(total)
    }
}

/// The block's primitives, each in the frame of its bulk: the quad and the replica pair in deep
/// n-well tubs, the load and decoupling pairs in substrate rings
pub struct Parts {
    pub quad: Cell,
    pub replica: Cell,
    pub load: Cell,
    pub decoupling: Cell,
}

/// A common-centroid pair, `units` a side, in the frame of its bulk
fn framed_pair<U: PairUnit>(
    name: &str,
    unit: U,
    arrangement: Arrangement,
    units: u32,
    dummies: bool,
    bulk: Bulk,
) -> Result<Cell> {
    let pair = CentroidPair { name: format!("{name}_pair"), unit, arrangement, units_a: units, units_b: units, dummies };
    framed(name, Rc::new(pair.build()?), bulk)
}

// DECK

/// Both LO nodes as the block has them: each behind the port's 10 ohm, with its two quad devices,
/// the quad's dummies and one replica device on VG
pub fn lo_nodes(candidate: &Candidate, amplitude: f64, vg: &str) -> Result<String> {
    let quad = candidate.quad_prim().build()?;
    let replica = candidate.replica_unit().build()?;
    let mut out = String::new();
    for (side, sign) in [("lop", 1.0), ("lon", -1.0)] {
        writeln!(out, "vlo_{side} {side}_source 0 sin(0 {} {LO_FREQUENCY:e})", sign * amplitude).unwrap();
        writeln!(out, "rlo_{side} {side}_source {side} {LO_PORT_OHMS}").unwrap();
        writeln!(out, "{}", block_line(&replica.devices[0], &format!("replica_{side}"), [vg, vg, side, "0"], 2)).unwrap();
    }
    for device in &quad.devices {
        let nodes = device.terminals.clone().map(|net| net.to_lowercase()).map(|net| if net == "b" { "0".to_string() } else { net });
        let nodes = [nodes[0].as_str(), nodes[1].as_str(), nodes[2].as_str(), nodes[3].as_str()];
        writeln!(out, "{}", block_line(device, &device.name.to_lowercase(), nodes, 1)).unwrap();
    }
    Ok(out)
}

/// One corner and LO amplitude: VG where the replica's mean current over an LO period meets
/// IBIAS, then the IF voltage where the load drop meets the quad's mean current, for the
/// resistance that ngspice gives, for the resistance at temperature, and at temperature with VG
/// low by the replica's 3-sigma mismatch. Each solve is a fixed count of bisections on one-period
/// transients, and each final period is written out.
///
/// One LO node is drawn as the block has it: the port's 10 ohm, one replica device, the two quad
/// devices that share the node (one line of twice the units) and the quad's dummies, each with
/// the primitives' own sizes and junctions. The quad's gate follows VG while VG is solved.
pub fn bias_deck(corner: &Corner, amplitude: f64, candidate: &Candidate, models: &str, r_factor: f64, vg_step: f64) -> Result<String> {
    let period = 1.0 / LO_FREQUENCY;
    let step = period / SAMPLES as f64;
    let tran = format!("tran {step:e} {period:e} 0 {step:e}");
    let lo = format!("sin(0 {amplitude} {LO_FREQUENCY:e})");
    let model = candidate.quad.flavour.model();
    let parameter = |name: &str, parameter: &str| format!("@m.x{name}.m{model}[{parameter}]");
    let (quad_id, quad_gm, quad_gds) = (parameter("quad", "id"), parameter("quad", "gm"), parameter("quad", "gds"));
    let (quad_cgg, replica_cgg) = (parameter("quad", "cgg"), parameter("replica", "cgg"));
    let decoupling_cgg = format!("@m.xcvg.m{}[cgg]", candidate.decoupling.mos().flavour.model());
    let replica_id = parameter("replica", "id");
    let vdd = corner.vdd;

    let quad = candidate.quad_prim().build()?;
    let replica = candidate.replica_unit().build()?;
    let decoupling = candidate.decoupling.mos().build()?;

    let mut deck = format!("Quad bias at {} with {amplitude} V of LO a side\n{models}.temp {}\n\n", corner.name, corner.temp);
    deck.push_str("* LOAD SIDE\n");
    writeln!(deck, "vr rtop 0 {LOAD_TEST_DROP}").unwrap();
    for unit in 0..candidate.load_units {
        let (w, l) = (um(candidate.load.w), um(candidate.load.l));
        writeln!(deck, "xr{unit} rtop 0 0 sky130_fd_pr__res_xhigh_po w={w} l={l}").unwrap();
    }
    writeln!(deck, "\n* LO NODE\nvlo lo_source 0 {lo}\nrlo lo_source lo {LO_PORT_OHMS}").unwrap();
    writeln!(deck, "vgr gr 0 0\n{}", block_line(&replica.devices[0], "replica", ["gr", "gr", "lo", "0"], 2)).unwrap();
    let units = 2 * candidate.decoupling_units;
    writeln!(deck, "{}", block_line(&decoupling.devices[0], "cvg", ["0", "gr", "0", "0"], units)).unwrap();
    writeln!(deck, "vgq gq 0 0\nvdq dq 0 {}", (CM_WINDOW.0 + CM_WINDOW.1) / 2.0).unwrap();
    for device in &quad.devices {
        match device.terminals[2].as_str() {
            "LOP" if device.terminals[0] == "IFP" => {
                writeln!(deck, "{}", block_line(device, "quad", ["dq", "gq", "lo", "0"], 2)).unwrap();
            }
            "LOP" if device.terminals[0] == "LOP" => {
                writeln!(deck, "{}", block_line(device, &device.name.to_lowercase(), ["lo", "lo", "lo", "0"], 1)).unwrap();
            }
            _ => {}
        }
    }
    deck.push('\n');

    let mut control = String::from(".control\n");
    for name in ["r_sim", "r_true", "low", "high", "step", "try", "vg", "gate", "ibias_up", "vif_sim", "vif_true", "vif_mm"] {
        writeln!(control, "let {name} = 0").unwrap();
    }
    writeln!(control, "save i(vr) lo {replica_id} {quad_id} {quad_gm} {quad_gds} {quad_cgg} {replica_cgg} {decoupling_cgg}").unwrap();
    writeln!(control, "op\nlet r_sim[0] = -{LOAD_TEST_DROP} / i(vr)\nlet r_true[0] = r_sim * {r_factor}").unwrap();
    control.push_str("print r_sim\nprint r_true\ndestroy all\n\n* VG\n");
    let bisect = |control: &mut String, range: (String, String), sources: &[&str], current: &str, above: &str| {
        writeln!(control, "let low[0] = {}\nlet high[0] = {}\nlet step[0] = 0", range.0, range.1).unwrap();
        writeln!(control, "while step < {BISECTIONS}\n  let try[0] = (low + high) / 2").unwrap();
        for source in sources {
            writeln!(control, "  alter {source} dc = $&try").unwrap();
        }
        writeln!(control, "  {tran}\n  let current = {current}\n  meas tran m_average avg current from=0 to={period:e}").unwrap();
        writeln!(control, "  if {above}\n    let high[0] = try\n  else\n    let low[0] = try\n  end").unwrap();
        control.push_str("  destroy all\n  let step[0] = step + 1\nend\n");
    };
    bisect(
        &mut control,
        (GATE_RANGE.0.to_string(), GATE_RANGE.1.to_string()),
        &["vgr", "vgq"],
        &replica_id,
        &format!("2 * m_average > {:e}", candidate.ibias),
    );
    control.push_str("let vg[0] = (low + high) / 2\nprint vg\n");
    writeln!(control, "let try[0] = vg + {SLOPE_STEP}\nalter vgr dc = $&try\nalter vgq dc = $&try\n{tran}").unwrap();
    writeln!(control, "let current = {replica_id}\nmeas tran m_average avg current from=0 to={period:e}").unwrap();
    control.push_str("let ibias_up[0] = 2 * m_average\nprint ibias_up\ndestroy all\n");
    writeln!(control, "alter vgr dc = $&vg\nalter vgq dc = $&vg\n{tran}\nlet current = {replica_id}\nlet lo = v(lo)").unwrap();
    writeln!(control, "let gates = 2 * {quad_cgg} + 2 * {replica_cgg}\nmeas tran c_gate avg gates from=0 to={period:e}\nprint c_gate").unwrap();
    writeln!(control, "let decoupling = {decoupling_cgg}\nmeas tran c_decoupling avg decoupling from=0 to={period:e}\nprint c_decoupling").unwrap();
    control.push_str("linearize current lo\nwrdata replica.txt current lo\ndestroy all\n");

    for (label, resistance, gate) in
        [("sim", "r_sim", "vg".to_string()), ("true", "r_true", "vg".to_string()), ("mm", "r_true", format!("vg - {vg_step:e}"))]
    {
        writeln!(control, "\n* IF VOLTAGE, {label}\nlet gate[0] = {gate}\nalter vgq dc = $&gate").unwrap();
        bisect(
            &mut control,
            (DRAIN_FLOOR.to_string(), vdd.to_string()),
            &["vdq"],
            &format!("{quad_id} / 2"),
            &format!("try + 2 * {resistance} * m_average > {vdd}"),
        );
        writeln!(control, "let vif_{label}[0] = (low + high) / 2\nprint vif_{label}\nalter vdq dc = $&vif_{label}").unwrap();
        writeln!(control, "{tran}\nlet current = {quad_id} / 2\nlet slope = {quad_gm} / 2\nlet output = {quad_gds} / 2\nlet lo = v(lo)").unwrap();
        writeln!(control, "linearize current slope output lo\nwrdata quad_{label}.txt current slope output lo\ndestroy all").unwrap();
    }
    control.push_str(".endc\n");
    Ok(deck + &control + ".end\n")
}

// WAVEFORMS

/// One LO period sampled uniformly, the closing sample dropped
#[derive(Clone, Debug, PartialEq)]
pub struct Period {
    pub current: Vec<f64>,
    pub slope: Vec<f64>,  // gm, empty for the replica
    pub output: Vec<f64>, // gds, empty for the replica
    pub lo: Vec<f64>,
}

impl Period {
    pub fn read(path: &Path, quad: bool) -> Result<Period> {
        let width = if quad { 8 } else { 4 };
        let mut columns = spice::columns(path, width, SAMPLES + 1)?;
        if columns[0].len() != SAMPLES + 1 {
            return Err(Error::sizing(format!("{}: {} samples, not {}", path.display(), columns[0].len(), SAMPLES + 1)));
        }
        for column in columns.iter_mut() {
            column.pop();
        }
        let lo = columns[width - 1].clone();
        Ok(Period {
            current: columns[1].clone(),
            slope: if quad { columns[3].clone() } else { Vec::new() },
            output: if quad { columns[5].clone() } else { Vec::new() },
            lo,
        })
    }
}

pub fn mean(samples: &[f64]) -> f64 {
    samples.iter().sum::<f64>() / samples.len() as f64
}

/// Amplitude of the fundamental of one period of uniform samples
pub fn fundamental(samples: &[f64]) -> f64 {
    let count = samples.len() as f64;
    let (mut re, mut im) = (0.0, 0.0);
    for (index, value) in samples.iter().enumerate() {
        let phase = 2.0 * std::f64::consts::PI * index as f64 / count;
        re += value * phase.cos();
        im -= value * phase.sin();
    }
    2.0 * re.hypot(im) / count
}

/// Least drain-source voltage while the device carries at least EDGE_FRACTION of its peak current
pub fn edge_vds(current: &[f64], drain: f64, lo: &[f64]) -> f64 {
    let peak = current.iter().cloned().fold(f64::MIN, f64::max);
    current
        .iter()
        .zip(lo)
        .filter(|(i, _)| **i >= EDGE_FRACTION * peak)
        .map(|(_, v)| drain - v)
        .fold(f64::INFINITY, f64::min)
}

/// The quad device at one IF voltage and load
#[derive(Clone, Debug, PartialEq)]
pub struct QuadSolve {
    pub v_if: f64,
    pub load: f64, // ohms a side
    pub i_avg: f64,
    pub g1: f64,
    pub gm_avg: f64,
    pub gds_avg: f64,
    pub edge_vds: f64,
}

impl QuadSolve {
    fn from_period(v_if: f64, load: f64, period: &Period) -> QuadSolve {
        QuadSolve {
            v_if,
            load,
            i_avg: mean(&period.current),
            g1: fundamental(&period.slope),
            gm_avg: mean(&period.slope),
            gds_avg: mean(&period.output),
            edge_vds: edge_vds(&period.current, v_if, &period.lo),
        }
    }

    pub fn g1_over_i(&self) -> f64 {
        self.g1 / self.i_avg
    }

    /// Output offset over G sigma_VT: a device's VT error moves its mean current by its mean gm,
    /// and four devices add, so 2 gm_avg / g1 (1.07 in the budget)
    pub fn vt_factor(&self) -> f64 {
        2.0 * self.gm_avg / self.g1
    }

    /// The budget's G = (g1 / I_avg) V_RL / 2
    pub fn budget_gain(&self, vdd: f64) -> f64 {
        self.g1_over_i() * (vdd - self.v_if) / 2.0
    }

    /// The two devices on each IF node load it with their mean output conductance, so the gain
    /// is g1 (R_L || 1 / (2 gds_avg)), which the budget's G leaves out
    pub fn gain(&self, vdd: f64) -> f64 {
        self.budget_gain(vdd) / self.loading()
    }

    pub fn loading(&self) -> f64 {
        1.0 + 2.0 * self.gds_avg * self.load
    }
}

pub fn db(gain: f64) -> f64 {
    20.0 * gain.log10()
}

/// Every figure of one corner and LO amplitude
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub corner: String,
    pub temp: f64,
    pub vdd: f64,
    pub amplitude: f64,
    pub r_sim: f64,
    pub r_true: f64,
    pub vg: f64,
    pub vg_slope: f64, // d(IBIAS)/dVG of the replica pair, A/V
    pub c_gate: f64,   // mean gate capacitance of the quad and replica on VG, F
    pub c_decoupling: f64, // the decoupling pair's simulated capacitance, F
    pub replica_edge_vds: f64,
    pub sim: QuadSolve,
    pub hot: QuadSolve,      // resistance at temperature
    pub mismatch: QuadSolve, // at temperature, VG low by the replica's 3 sigma
    pub offset: f64,         // 3 sigma, V, at temperature, by the budget's formula
    pub offset_sim: f64,     // 3 sigma, V, by the budget's formula at the benches' resistance
    pub offset_direct: f64,  // 3 sigma, V, at temperature, from the quad's own gm(t)
}

impl Point {
    pub fn margin_floor(&self) -> f64 {
        MARGIN_THERMAL * thermal_voltage(self.temp)
    }

    /// The loop's one pole: the decoupling and the gates on VG over d(IBIAS)/dVG. The gates'
    /// capacitance is taken with the drains held, so the Miller part through the IF nodes is left out.
    pub fn vg_time_constant(&self) -> f64 {
        (self.c_decoupling + self.c_gate) / self.vg_slope
    }

    pub fn supply(&self, ibias: f64) -> f64 {
        4.0 * self.hot.i_avg + ibias
    }

    /// The simulated-load figures that the one-tone run of the bare quad starts from and is held to
    pub fn operating(&self) -> Operating {
        Operating {
            vdd: self.vdd,
            lo_frequency: LO_FREQUENCY,
            lo_amplitude: self.amplitude,
            vg: self.vg,
            load: self.sim.load,
            v_if: self.sim.v_if,
            i_avg: self.sim.i_avg,
            g1_over_i: self.sim.g1_over_i(),
            gain: self.sim.gain(self.vdd),
            loading: self.sim.loading(),
        }
    }
}

/// Runs the bias deck of one corner and amplitude in `folder`
pub fn solve(corner: &Corner, amplitude: f64, candidate: &Candidate, matching: &Matching, folder: &Path) -> Result<Point> {
    let sheet = sheet_resistance(&corner.res)?;
    let r_factor = temperature_factor(&candidate.load, sheet, corner.temp);
    let vg_step = 3.0 * matching.sigma_vt(&candidate.replica) / 2f64.sqrt();
    let deck = bias_deck(corner, amplitude, candidate, &spice::model_lines(corner)?, r_factor, vg_step)?;
    let printed = spice::run(folder, &deck)?;
    assemble(corner, amplitude, candidate, matching, sheet, &printed, folder)
}

/// The figures of a finished bias run from what it printed and the periods that it wrote.
/// Each solve must close: the load drop and the IF voltage must meet the rail, and the replica
/// must carry IBIAS.
pub fn assemble(
    corner: &Corner,
    amplitude: f64,
    candidate: &Candidate,
    matching: &Matching,
    sheet: f64,
    printed: &str,
    folder: &Path,
) -> Result<Point> {
    let printed = spice::values(printed)?;
    let value = |name: &str| spice::take(&printed, name);
    let (r_sim, r_true) = (value("r_sim")?, value("r_true")?);
    let quad = |label: &str, load: f64| -> Result<QuadSolve> {
        let period = Period::read(&folder.join(format!("quad_{label}.txt")), true)?;
        Ok(QuadSolve::from_period(value(&format!("vif_{label}"))?, load, &period))
    };
    let replica = Period::read(&folder.join("replica.txt"), false)?;
    let vg = value("vg")?;
    let (sim, hot, mismatch) = (quad("sim", r_sim)?, quad("true", r_true)?, quad("mm", r_true)?);

    // the loads and the replica must close on what they were solved for
    for (label, solve, resistance) in [("sim", &sim, r_sim), ("true", &hot, r_true)] {
        let drop = 2.0 * resistance * solve.i_avg;
        if (solve.v_if + drop - corner.vdd).abs() > 1e-3 {
            return Err(Error::sizing(format!(
                "{} at {amplitude} V: the {label} IF voltage {:.4} V and load drop {drop:.4} V miss the rail",
                corner.name, solve.v_if
            )));
        }
    }
    let replica_current = 2.0 * mean(&replica.current);
    if (replica_current / candidate.ibias - 1.0).abs() > 1e-3 {
        return Err(Error::sizing(format!(
            "{} at {amplitude} V: the replica carries {replica_current:e} A against IBIAS {:e} A",
            corner.name, candidate.ibias
        )));
    }

    let gain = hot.gain(corner.vdd);
    let v_rl = corner.vdd - hot.v_if;
    let sigma_r = matching.sigma_r(&candidate.load, candidate.load_units, sheet);
    let sigma_vt = matching.sigma_vt(&candidate.quad);
    let offset = budget_offset(gain, v_rl, sigma_vt, sigma_r);
    let offset_sim = budget_offset(sim.gain(corner.vdd), corner.vdd - sim.v_if, sigma_vt, sigma_r);
    let offset_direct = 3.0 * ((gain * hot.vt_factor() * sigma_vt).powi(2) + (2f64.sqrt() * v_rl * sigma_r).powi(2)).sqrt();
    Ok(Point {
        corner: corner.name.clone(),
        temp: corner.temp,
        vdd: corner.vdd,
        amplitude,
        r_sim,
        r_true,
        vg,
        vg_slope: (value("ibias_up")? - candidate.ibias) / SLOPE_STEP,
        c_gate: value("c_gate")?,
        c_decoupling: value("c_decoupling")?,
        replica_edge_vds: edge_vds(&replica.current, vg, &replica.lo),
        sim,
        hot,
        mismatch,
        offset,
        offset_sim,
        offset_direct,
    })
}

/// 3 sigma of the IF offset, 3 G sqrt((1.07 sigma_VT)^2 + (V_RL / 2 sigma_R / R)^2)
pub fn budget_offset(gain: f64, v_rl: f64, sigma_vt: f64, sigma_r: f64) -> f64 {
    3.0 * gain * ((OFFSET_VT_FACTOR * sigma_vt).powi(2) + (v_rl / 2.0 * sigma_r).powi(2)).sqrt()
}

// JUDGEMENT

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    Least,
    Greatest,
}

/// The point with the least or greatest figure; the first one on a tie
pub fn worst<'a>(points: &'a [Point], sense: Sense, figure: impl Fn(&Point) -> f64) -> Option<&'a Point> {
    let mut best: Option<&Point> = None;
    for point in points {
        let replace = match best {
            None => true,
            Some(current) => match sense {
                Sense::Least => figure(point) < figure(current),
                Sense::Greatest => figure(point) > figure(current),
            },
        };
        if replace {
            best = Some(point);
        }
    }
    best
}

/// The bounds that the sizing holds: the IF common mode in its window and VG at least 0.1 V
/// under the rail at every point, for the resistance that ngspice gives and at temperature, and
/// 4 kT/q of VDS on every current path at ss_cold (quad and replica at their conduction edge,
/// IBIAS source below the rail).
pub fn bound_failures(points: &[Point]) -> Vec<String> {
    let mut out = Vec::new();
    for point in points {
        let at = format!("{} at {} V", point.corner, point.amplitude);
        if point.vg > point.vdd - VG_HEADROOM {
            out.push(format!("{at}: VG {:.3} V is above VDD - {VG_HEADROOM} V", point.vg));
        }
        for (label, solve) in [("simulated", &point.sim), ("at temperature", &point.hot)] {
            if !(CM_WINDOW.0..=CM_WINDOW.1).contains(&solve.v_if) {
                out.push(format!(
                    "{at}: IF common mode {:.3} V {label} is outside {} to {} V",
                    solve.v_if, CM_WINDOW.0, CM_WINDOW.1
                ));
            }
        }
        if point.corner != MARGIN_CORNER {
            continue;
        }
        let floor = point.margin_floor();
        let paths = [
            ("quad, simulated", point.sim.edge_vds),
            ("quad, at temperature", point.hot.edge_vds),
            ("replica", point.replica_edge_vds),
            ("IBIAS source", point.vdd - point.vg),
        ];
        for (path, vds) in paths {
            if vds < floor {
                out.push(format!("{at}: {path} keeps {:.1} mV of VDS, under 4 kT/q = {:.1} mV", vds * 1e3, floor * 1e3));
            }
        }
    }
    out
}

pub fn margin_corner_seen(points: &[Point]) -> bool {
    points.iter().any(|point| point.corner == MARGIN_CORNER)
}

// REPORT

pub fn report(candidate: &Candidate, points: &[Point], area: f64) -> String {
    let mut out = String::new();
    let q = &candidate.quad;
    let r = &candidate.replica;
    let (lw, ll) = (um(candidate.load.w), um(candidate.load.l));
    out.push_str("| part | size |\n|---|---|\n");
    writeln!(out, "| quad device | {} um x {} fingers = {} um, L = {} um |", q.finger_w_um, q.fingers, q.w_um(), q.l_um).unwrap();
    writeln!(out, "| replica device | {} um x {} fingers = {} um, L = {} um |", r.finger_w_um, r.fingers, r.w_um(), r.l_um).unwrap();
    writeln!(out, "| load side | {} xhigh_po units of {lw}/{ll} um in parallel |", candidate.load_units).unwrap();
    writeln!(out, "| IBIAS | {:.1} uA |", candidate.ibias * 1e6).unwrap();
    writeln!(
        out,
        "| VG decoupling | {} + {} units of {} fingers {}/{} um, {:.2} pF by hand |",
        candidate.decoupling_units,
        candidate.decoupling_units,
        candidate.decoupling.nf,
        um(candidate.decoupling.finger_w),
        um(candidate.decoupling.l),
        candidate.c_vg() * 1e12
    )
    .unwrap();
    writeln!(out, "| area, framed primitives | {area:.0} um2 |\n").unwrap();

    out.push_str("Resistance at temperature:\n\n");
    out.push_str("| corner | LO a side (V) | VG = IBIAS pin (V) | R_L (ohm) | IF CM (V) | supply (uA) | g1/I_avg (/V) | G, budget formula (dB) | G (dB) | offset 3 sigma, budget (mV) | 2 gm_avg / g1 | offset 3 sigma, from gm(t) (mV) | replica 3 sigma loss (dB) | quad edge VDS (mV) | replica edge VDS (mV) | VG time constant (ns) |\n");
    out.push_str("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n");
    for p in points {
        writeln!(
            out,
            "| {} | {} | {:.3} | {:.0} | {:.3} | {:.1} | {:.2} | {:.2} | {:.2} | {:.1} | {:.2} | {:.1} | {:.2} | {:.0} | {:.0} | {:.2} |",
            p.corner,
            p.amplitude,
            p.vg,
            p.r_true,
            p.hot.v_if,
            p.supply(candidate.ibias) * 1e6,
            p.hot.g1_over_i(),
            db(p.hot.budget_gain(p.vdd)),
            db(p.hot.gain(p.vdd)),
            p.offset * 1e3,
            p.hot.vt_factor(),
            p.offset_direct * 1e3,
            db(p.hot.gain(p.vdd)) - db(p.mismatch.gain(p.vdd)),
            p.hot.edge_vds * 1e3,
            p.replica_edge_vds * 1e3,
            p.vg_time_constant() * 1e9
        )
        .unwrap();
    }
    out.push_str("\nResistance as ngspice 45 gives it (what the benches see):\n\n");
    out.push_str("| corner | LO a side (V) | R_L (ohm) | IF CM (V) | supply (uA) | g1/I_avg (/V) | G, budget formula (dB) | G (dB) | offset 3 sigma, budget (mV) | quad edge VDS (mV) |\n|---|---|---|---|---|---|---|---|---|---|\n");
    for p in points {
        writeln!(
            out,
            "| {} | {} | {:.0} | {:.3} | {:.1} | {:.2} | {:.2} | {:.2} | {:.1} | {:.0} |",
            p.corner,
            p.amplitude,
            p.r_sim,
            p.sim.v_if,
            (4.0 * p.sim.i_avg + candidate.ibias) * 1e6,
            p.sim.g1_over_i(),
            db(p.sim.budget_gain(p.vdd)),
            db(p.sim.gain(p.vdd)),
            p.offset_sim * 1e3,
            p.sim.edge_vds * 1e3
        )
        .unwrap();
    }
    out.push_str("\nWorst points:\n\n| figure | value | at |\n|---|---|---|\n");
    let at = |p: &Point| format!("{} at {} V", p.corner, p.amplitude);
    let rows: [(&str, Sense, Box<dyn Fn(&Point) -> f64>, &str, f64); 7] = [
        ("least gain at temperature", Sense::Least, Box::new(|p: &Point| db(p.hot.gain(p.vdd))), "dB", 1.0),
        ("least gain, simulated", Sense::Least, Box::new(|p: &Point| db(p.sim.gain(p.vdd))), "dB", 1.0),
        ("greatest gain at temperature", Sense::Greatest, Box::new(|p: &Point| db(p.hot.gain(p.vdd))), "dB", 1.0),
        ("greatest offset, 3 sigma, budget", Sense::Greatest, Box::new(|p: &Point| p.offset), "mV", 1e3),
        ("greatest offset, 3 sigma, from gm(t)", Sense::Greatest, Box::new(|p: &Point| p.offset_direct), "mV", 1e3),
        ("greatest supply current", Sense::Greatest, Box::new(|p: &Point| p.supply(candidate.ibias)), "uA", 1e6),
        ("greatest VG", Sense::Greatest, Box::new(|p: &Point| p.vg), "V", 1.0),
    ];
    for (label, sense, figure, unit, scale) in rows {
        if let Some(p) = worst(points, sense, &figure) {
            writeln!(out, "| {label} | {:.3} {unit} | {} |", figure(p) * scale, at(p)).unwrap();
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fundamental_and_mean_of_a_half_wave() {
        // half-wave rectified cosine of peak 1: mean 1/pi, fundamental 1/2
        let samples: Vec<f64> =
            (0..SAMPLES).map(|k| (2.0 * std::f64::consts::PI * k as f64 / SAMPLES as f64).cos().max(0.0)).collect();
        assert!((mean(&samples) - 1.0 / std::f64::consts::PI).abs() < 1e-4);
        assert!((fundamental(&samples) - 0.5).abs() < 1e-4);
        let shifted: Vec<f64> = (0..SAMPLES).map(|k| 0.3 + 0.2 * (2.0 * std::f64::consts::PI * k as f64 / SAMPLES as f64 + 1.0).sin()).collect();
        assert!((fundamental(&shifted) - 0.2).abs() < 1e-12);
        assert!((mean(&shifted) - 0.3).abs() < 1e-12);
    }

    #[test]
    fn edge_vds_takes_the_conducting_samples_only() {
        let current = [0.0, 0.05, 0.2, 1.0, 0.2, 0.05];
        let lo = [0.4, 0.2, -0.1, -0.4, -0.1, 0.2];
        assert!((edge_vds(&current, 0.12, &lo) - 0.22).abs() < 1e-12);
    }

    fn solve(v_if: f64, edge: f64) -> QuadSolve {
        QuadSolve { v_if, load: 2000.0, i_avg: 50e-6, g1: 1.4e-3, gm_avg: 0.75e-3, gds_avg: 0.0, edge_vds: edge }
    }

    fn point(corner: &str, v_if: f64, edge: f64, vg: f64) -> Point {
        Point {
            corner: corner.into(),
            temp: -20.0,
            vdd: 0.4,
            amplitude: 0.4,
            r_sim: 2000.0,
            r_true: 2200.0,
            vg,
            vg_slope: 5e-4,
            c_gate: 2e-12,
            c_decoupling: 3e-12,
            replica_edge_vds: 0.3,
            sim: solve(v_if, edge),
            hot: solve(v_if, edge),
            mismatch: solve(v_if, edge),
            offset: 0.01,
            offset_sim: 0.01,
            offset_direct: 0.01,
        }
    }

    #[test]
    fn common_mode_window_is_held_just_past_each_end() {
        assert!(bound_failures(&[point("tt", 0.0501, 0.3, 0.2)]).is_empty());
        assert_eq!(bound_failures(&[point("tt", 0.0499, 0.3, 0.2)]).len(), 2);
        assert!(bound_failures(&[point("tt", 0.1999, 0.3, 0.2)]).is_empty());
        assert_eq!(bound_failures(&[point("tt", 0.2001, 0.3, 0.2)]).len(), 2);
    }

    #[test]
    fn vg_ceiling_just_past() {
        assert!(bound_failures(&[point("tt", 0.12, 0.3, 0.2999)]).is_empty());
        assert_eq!(bound_failures(&[point("tt", 0.12, 0.3, 0.3001)]).len(), 1);
    }

    #[test]
    fn vds_margin_is_held_at_ss_cold_only() {
        let floor = 4.0 * thermal_voltage(-20.0);
        assert!(bound_failures(&[point("ss_cold", 0.12, floor + 1e-4, 0.2)]).is_empty());
        assert_eq!(bound_failures(&[point("ss_cold", 0.12, floor - 1e-4, 0.2)]).len(), 2);
        assert!(bound_failures(&[point("tt", 0.12, floor - 1e-4, 0.2)]).is_empty());
        // the IBIAS source's margin lies inside the VG ceiling, so only the ceiling trips first
        assert_eq!(bound_failures(&[point("ss_cold", 0.12, 0.3, 0.4 - floor - 1e-4)]).len(), 1);
        assert_eq!(bound_failures(&[point("ss_cold", 0.12, 0.3, 0.4 - floor + 1e-4)]).len(), 2);
    }

    #[test]
    fn worst_pick_in_both_orders() {
        let low = point("ss_cold", 0.10, 0.3, 0.2);
        let high = point("ff_hot", 0.15, 0.3, 0.2);
        for points in [vec![low.clone(), high.clone()], vec![high.clone(), low.clone()]] {
            assert_eq!(worst(&points, Sense::Least, |p| p.hot.v_if).unwrap().corner, "ss_cold");
            assert_eq!(worst(&points, Sense::Greatest, |p| p.hot.v_if).unwrap().corner, "ff_hot");
        }
        assert!(worst(&[], Sense::Least, |p| p.vg).is_none());
    }

    #[test]
    fn operating_figures_of_the_simulated_load() {
        // g1/I_avg = 28 /V, V_RL = 0.28 V, 2 x 50 uS against 2 kohm: G = 3.92 / 1.2
        let mut point = point("tt", 0.12, 0.3, 0.2);
        point.sim.gds_avg = 50e-6;
        let sized = point.operating();
        assert_eq!((sized.vg, sized.load, sized.v_if, sized.i_avg), (0.2, 2000.0, 0.12, 50e-6));
        assert_eq!((sized.lo_amplitude, sized.lo_frequency), (0.4, LO_FREQUENCY));
        assert!((sized.g1_over_i - 28.0).abs() < 1e-12);
        assert!((sized.loading - 1.2).abs() < 1e-12);
        assert!((sized.gain - 28.0 * 0.14 / 1.2).abs() < 1e-12);
    }

    #[test]
    fn gain_formula() {
        // g1/I_avg = 28 /V, V_RL = 0.28 V: G = 3.92
        let mut solve = solve(0.12, 0.3);
        assert!((solve.budget_gain(0.4) - 28.0 * 0.14).abs() < 1e-12);
        assert!((solve.gain(0.4) - solve.budget_gain(0.4)).abs() < 1e-12);
        // 2 x 50 uS against 2 kohm: R_L || 10 kohm = R_L / 1.2
        solve.gds_avg = 50e-6;
        assert!((solve.gain(0.4) - 28.0 * 0.14 / 1.2).abs() < 1e-12);
    }
}
