use std::f64::consts::PI;
use std::fmt::Write;
use std::path::Path;

use rxcells::pending::{Figure, Miss};
use rxcells::sizing::fit::FitRow;
use rxcells::sizing::kit::block_line;
use rxcells::sizing::spice::{self, Corner};
use rxcells::{Error, Result};
use rxmeas::dft;
use rxmeas::wave::Wave;

use crate::merge::Netlist;
use crate::sizing::{Candidate, LO_FREQUENCY};

/// LO amplitudes a side of the full study, V
pub const AMPLITUDES: [f64; 6] = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45];
/// Duty cycles that the full study aims VG at
pub const DUTY_TARGETS: [f64; 9] = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60];
/// The short form in `make test`: one amplitude, six duty cycles, five of them at 0.4 or more
pub const SHORT_AMPLITUDE: f64 = 0.40;
pub const SHORT_TARGETS: [f64; 6] = [0.30, 0.40, 0.45, 0.50, 0.55, 0.60];

pub const LEAD_PERIODS: u32 = 12; // LO periods before the window
pub const WINDOW_PERIODS: u32 = 60; // the tone sits one window cycle above the LO: f_LO + f_LO / 60
pub const TONE: f64 = 1e-3; // V, on the LOP side
pub const STEP: f64 = 4e-12; // largest time step
pub const IF_CM: f64 = 0.13; // V, the block's IF common mode at tt and 0.40 V of LO
pub const IF_CM_TOLERANCE: f64 = 5e-3; // V, that a point's measured IF common mode may miss IF_CM by
/// The quad's current at IF_CM is the mean over LO periods SETTLE_PERIODS.0 to SETTLE_PERIODS.1 of
/// a run with the IF nodes held, and the load's drop at that current takes DROP_STEPS fixed-point
/// steps
pub const SETTLE_PERIODS: (u32, u32) = (11, 16);
pub const DROP_STEPS: u32 = 6;
pub const HOLD_OHMS: f64 = 1e-3; // from each IF node to IF_CM while the nodes are held
pub const FREE_OHMS: f64 = 1e12; // the same once they are let go
/// Each IF node's capacitor: it holds the node steady over the LO period, as equations 4.4 and 4.5
/// take it (design review, findings from the input-resistance study, row 1)
pub const IF_FARADS: f64 = 1e-9;
/// A device conducts from IF to LO throughout the period while its least channel current, taken
/// from IF to LO, is above minus this share of its peak
pub const REVERSE_SHARE: f64 = 0.01;
pub const COUNTED_DUTY: f64 = 0.4; // points at or above this duty cycle are held
pub const COUNTED_LEAST: usize = 3; // fewer counted points in a column fails
pub const AGREEMENT: f64 = 0.20; // computed against simulated, relative
pub const MISS_MARGIN: f64 = 2.0; // percentage points that a listed miss may stray from its row

/// The second computation of the method: a resistor and capacitor in place of the quad
pub const CHECK_RESISTOR: f64 = 50.0; // ohm
pub const CHECK_CAPACITOR: f64 = 1e-12; // F, about the quad's own port capacitance
pub const CHECK_BOUND: f64 = 0.01; // relative
/// The held bias of the .ac comparison: LOP held low and LON high, VG at a conducting level
pub const HELD_LO: f64 = 0.20; // V, LOP at minus this and LON at plus this
pub const HELD_VG: f64 = 0.40;

pub fn tone_frequency() -> f64 {
    LO_FREQUENCY * (1.0 + 1.0 / WINDOW_PERIODS as f64)
}

pub fn window() -> (f64, f64) {
    let period = 1.0 / LO_FREQUENCY;
    (LEAD_PERIODS as f64 * period, (LEAD_PERIODS + WINDOW_PERIODS) as f64 * period)
}

// DUTY CYCLE

/// Threshold of a quad device against its source-body forward bias, from the sizing code's fit
#[derive(Clone, Debug, PartialEq)]
pub struct Threshold {
    pub vth0: f64, // at zero body bias, V
    pub gamma: f64,
    pub phi: f64,
}

impl Threshold {
    pub fn from_fit(row: &FitRow) -> Threshold {
        Threshold { vth0: row.vth_op, gamma: row.body.gamma, phi: row.body.phi }
    }

    /// VTH at a forward body bias `vbs`, which must stay under phi
    pub fn at(&self, vbs: f64) -> f64 {
        self.vth0 + self.gamma * ((self.phi - vbs).sqrt() - self.phi.sqrt())
    }
}

/// The fraction of the LO period in which VG - V_LO(t) exceeds VTH, with V_LO(t) = A sin(wt) on
/// the device's source and the body at VSS, so that the forward bias at that moment is -V_LO(t).
///
/// With s = sin(wt), the device conducts while g(s) = VG - A s - VTH(-A s) > 0. For gamma >= 0,
/// g falls as s rises, so the device conducts for s below the root s* of g, which is the share
/// 1/2 + arcsin(s*)/pi of the period. A device that never reaches VTH gives D = 0, and one that
/// never falls under it D = 1.
pub fn duty_cycle(vg: f64, amplitude: f64, threshold: &Threshold) -> Result<f64> {
    let bad = |what: String| Err(Error::sizing(format!("duty cycle: {what}")));
    if !(vg.is_finite() && amplitude.is_finite() && amplitude > 0.0) {
        return bad(format!("VG = {vg} V and A = {amplitude} V, where A must be a positive number"));
    }
    if !(amplitude < threshold.phi) {
        return bad(format!("A = {amplitude} V reaches the body law's surface potential {} V", threshold.phi));
    }
    if !(threshold.gamma >= 0.0 && threshold.vth0.is_finite()) {
        return bad(format!("the body law has gamma = {} and VTH0 = {}", threshold.gamma, threshold.vth0));
    }
    let g = |s: f64| vg - amplitude * s - threshold.at(-amplitude * s);
    if g(-1.0) <= 0.0 {
        return Ok(0.0);
    }
    if g(1.0) > 0.0 {
        return Ok(1.0);
    }
    let (mut low, mut high) = (-1.0_f64, 1.0_f64);
    for _ in 0..60 {
        let middle = (low + high) / 2.0;
        if g(middle) > 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok(0.5 + ((low + high) / 2.0).asin() / PI)
}

/// The VG at which the duty cycle is `duty`, rounded up to the next millivolt, so that the
/// point's own D is at least `duty`
pub fn gate_for_duty(duty: f64, amplitude: f64, threshold: &Threshold) -> f64 {
    let s = (PI * (duty - 0.5)).sin();
    let vg = amplitude * s + threshold.at(-amplitude * s);
    (vg * 1e3 - 1e-9).ceil() / 1e3
}

// EQUATIONS 4.4 AND 4.5

/// Equation 4.4, read as R_src = ((1/gm) || R_L + r_o) / (1 + gm r_o), the parallel pair taken
/// first
pub fn source_resistance(gm: f64, r_o: f64, r_l: f64) -> f64 {
    let parallel = 1.0 / (gm + 1.0 / r_l);
    (parallel + r_o) / (1.0 + gm * r_o)
}

/// Equation 4.5, Rin = R_src,max / (2 D sin(pi D) / (pi D)); none where the pulse approximation
/// gives no conductance (D = 0) or no pulse (D = 1)
pub fn input_resistance(r_src_max: f64, duty: f64) -> Option<f64> {
    if !(duty > 0.0 && duty < 1.0) {
        return None;
    }
    let sinc = (PI * duty).sin() / (PI * duty);
    Some(r_src_max / (2.0 * duty * sinc))
}

// BENCH

/// What stands on the LO port
#[derive(Clone, Debug, PartialEq)]
pub enum Dut {
    /// The block's netlist as prepared by [`StudyNetlist`]
    Block(StudyNetlist),
    /// A resistor and capacitor from LOP to VSS, for the method check
    Resistor { ohms: f64, farads: f64 },
}

/// One quad device of a study netlist: its path in ngspice, and its IF and LO nodes as the study
/// bench names them. BSIM4's drain current is the channel current in the sense of its own mode,
/// positive whichever terminal is higher, so the current from IF to LO is that current signed by
/// V_IF - V_LO: the channel carries its current from the higher terminal to the lower.
#[derive(Clone, Debug, PartialEq)]
pub struct QuadDevice {
    pub path: String,
    pub if_node: String,
    pub lo_node: String,
}

/// The block's netlist with the replica taken out, and its four quad devices
#[derive(Clone, Debug, PartialEq)]
pub struct StudyNetlist {
    pub column: String,
    pub text: String,
    pub devices: Vec<QuadDevice>,
}

const QUAD_MODEL: &str = "sky130_fd_pr__nfet_01v8_lvt";

fn netlist_error(column: &str, what: String) -> Error {
    Error::sizing(format!("{column} netlist: {what}"))
}

/// Lines of a subcircuit, continuation lines joined to theirs
fn logical_lines(text: &str) -> Vec<String> {
    let mut out: Vec<String> = Vec::new();
    for line in text.lines() {
        if let Some(rest) = line.strip_prefix('+') {
            if let Some(last) = out.last_mut() {
                last.push(' ');
                last.push_str(rest.trim());
                continue;
            }
        }
        out.push(line.to_string());
    }
    out
}

/// The lines of `.subckt NAME` up to its `.ends`, as indices into `lines`
fn subckt_span(lines: &[String], name: &str) -> Option<(usize, usize)> {
    let start = lines.iter().position(|line| {
        let words: Vec<&str> = line.split_whitespace().collect();
        words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1].eq_ignore_ascii_case(name)
    })?;
    let end = lines[start..].iter().position(|line| line.trim_start().to_ascii_lowercase().starts_with(".ends"))?;
    Some((start, start + end))
}

impl StudyNetlist {
    /// The block's schematic: `.subckt qpmixer` loses its one replica instance, and the quad's
    /// devices are those of its `rx_quad_` subcircuit, under Xquad, Xtub and Xcontents
    pub fn schematic(text: &str) -> Result<StudyNetlist> {
        let column = "schematic";
        let mut lines = logical_lines(text);
        let (start, end) = subckt_span(&lines, "qpmixer").ok_or_else(|| netlist_error(column, "no .subckt qpmixer".into()))?;
        let replicas: Vec<usize> =
            (start + 1..end).filter(|&index| lines[index].split_whitespace().next() == Some("Xreplica")).collect();
        if replicas.len() != 1 {
            return Err(netlist_error(column, format!("{} Xreplica lines in qpmixer, not 1", replicas.len())));
        }
        lines.remove(replicas[0]);
        let quad = lines
            .iter()
            .position(|line| line.to_ascii_lowercase().starts_with(".subckt rx_quad_"))
            .ok_or_else(|| netlist_error(column, "no rx_quad_ subcircuit".into()))?;
        let name = lines[quad].split_whitespace().nth(1).unwrap_or("").to_string();
        let (start, end) = subckt_span(&lines, &name).expect("the subcircuit was found");
        let mut devices = Vec::new();
        for line in &lines[start + 1..end] {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.len() >= 6 && words[5] == QUAD_MODEL && ["RFP", "RFN"].contains(&words[2]) {
                let (if_node, lo_node) = ends(column, &words)?;
                devices.push(QuadDevice { path: format!("xdut.xquad.xtub.xcontents.{}", words[0].to_ascii_lowercase()), if_node, lo_node });
            }
        }
        StudyNetlist::finish(column, lines, devices)
    }

    /// The block's merged extraction, read by the merge's own parser: the replica's two
    /// devices, whose gate is VG and whose drain or source is VG, are taken out of
    /// `.subckt qpmixer`, and the quad's devices are those whose gate is RFP or RFN
    pub fn extracted(text: &str) -> Result<StudyNetlist> {
        let column = "extracted";
        let netlist = Netlist::parse(text, column)?;
        let mut replicas = Vec::new();
        let mut devices = Vec::new();
        for mos in netlist.transistors_in("qpmixer").filter(|mos| mos.model == QUAD_MODEL) {
            if mos.gate == "VG" && (mos.drain == "VG" || mos.source == "VG") {
                replicas.push(mos.name.as_str());
            } else if ["RFP", "RFN"].contains(&mos.gate.as_str()) {
                let (if_node, lo_node) = ends(column, &[&mos.name, &mos.drain, &mos.gate, &mos.source])?;
                devices.push(QuadDevice { path: format!("xdut.{}", mos.name.to_ascii_lowercase()), if_node, lo_node });
            }
        }
        if replicas.len() != 2 {
            return Err(netlist_error(column, format!("{} replica devices (gate and drain or source on VG), not 2", replicas.len())));
        }
        let text = netlist.text_without("qpmixer", &replicas);
        StudyNetlist::finish(column, text.lines().map(str::to_string).collect(), devices)
    }

    fn finish(column: &str, lines: Vec<String>, devices: Vec<QuadDevice>) -> Result<StudyNetlist> {
        if devices.len() != 4 {
            return Err(netlist_error(column, format!("{} quad devices, not 4", devices.len())));
        }
        let text = format!("* the study's copy, written by rxbuild: the replica is taken out\n{}\n", lines.join("\n"));
        Ok(StudyNetlist { column: column.to_string(), text, devices })
    }
}

/// The IF node and the LO node of a quad device line, in the bench's lower-case names, whichever
/// of drain and source each is
fn ends(column: &str, words: &[&str]) -> Result<(String, String)> {
    let is_if = |net: &str| net == "IFP" || net == "IFN";
    let is_lo = |net: &str| net == "LOP" || net == "LON";
    match (words[1], words[3]) {
        (d, s) if is_if(d) && is_lo(s) => Ok((d.to_ascii_lowercase(), s.to_ascii_lowercase())),
        (d, s) if is_lo(d) && is_if(s) => Ok((s.to_ascii_lowercase(), d.to_ascii_lowercase())),
        _ => Err(netlist_error(column, format!("quad device {} runs from {} to {}, not between IF and LO", words[0], words[1], words[3]))),
    }
}

/// One run of the study: the corner, the DUT, the gate and the LO
#[derive(Clone, Debug, PartialEq)]
pub struct Setting {
    pub vg: f64,
    pub amplitude: f64, // a side, 0 for a held LO
    pub held: f64,      // LOP at -held and LON at +held, besides the swing
    pub ac: bool,       // add an .ac run at the tone
    pub if_farads: f64, // on each IF node
}

/// The deck of one point. With a block, a run with the IF nodes held and fixed-point operating
/// points of the load set the supply so that the IF common mode sits at IF_CM; then two runs
/// with the tone of either sign write their waveforms; then an operating point gives gm, gmb and
/// r_o of one quad device at the peak (gate at VG, source at -A, body at VSS, drain at the
/// measured IF voltage) and the load side's resistance at the point's drop.
pub fn deck(corner: &Corner, dut: &Dut, netlist_path: &Path, setting: &Setting, candidate: &Candidate, models: &str) -> Result<String> {
    let period = 1.0 / LO_FREQUENCY;
    let (t0, t1) = window();
    let tone = tone_frequency();
    let (vg, a, held) = (setting.vg, setting.amplitude, setting.held);
    let mut out = format!(
        "Input resistance against duty cycle at {}: VG {vg} V, LO {a} V a side, held {held} V\n{models}.temp {}\n\n",
        corner.name, corner.temp
    );
    writeln!(out, "vlop lop tone sin({} {a} {LO_FREQUENCY:e})", -held).unwrap();
    // the tone is off while the supply is found, and the two runs set its sign
    writeln!(out, "vtone tone 0 sin(0 0 {tone:e}) ac 1").unwrap();
    writeln!(out, "vlon lon 0 sin({held} {} {LO_FREQUENCY:e})", -a).unwrap();
    let mut probes = String::from("lo_v lo_i");
    let mut saves = String::from("lop lon i(vlop)");
    let block = match dut {
        Dut::Resistor { ohms, farads } => {
            writeln!(out, "rdut lop 0 {ohms}\ncdut lop 0 {farads:e}\nrlon lon 0 1k").unwrap();
            None
        }
        Dut::Block(netlist) => {
            writeln!(out, ".include {}", netlist_path.display()).unwrap();
            writeln!(out, "xdut vg vg vg lop lon ifp ifn vsup 0 qpmixer\nvsup vsup 0 {}\nvvg vg 0 {vg}", corner.vdd).unwrap();
            // one quad device at the peak, and one load side, for the operating point
            let quad = candidate.quad_prim().build()?;
            let device = quad.devices.iter().find(|device| device.terminals[2] == "LOP" && device.terminals[0] == "IFP");
            let device = device.ok_or_else(|| Error::sizing("the quad has no device from IFP to LOP"))?;
            writeln!(out, "{}\nvpd pd 0 0\nvpg pg 0 {vg}\nvps ps 0 {}", block_line(device, "peak", ["pd", "pg", "ps", "0"], 1), -a)
                .unwrap();
            writeln!(out, "vrt rt 0 {}\nvrb rb 0 {IF_CM}", IF_CM + 1.0).unwrap();
            // the IF nodes held at IF_CM for the first run of the supply's search, then let go
            writeln!(out, "vhold hold 0 {IF_CM}\nrhp ifp hold {HOLD_OHMS:e}\nrhn ifn hold {HOLD_OHMS:e}").unwrap();
            writeln!(out, "cifp ifp 0 {:e}\ncifn ifn 0 {:e}\n.ic v(ifp)={IF_CM} v(ifn)={IF_CM}", setting.if_farads, setting.if_farads).unwrap();
            for unit in 0..candidate.load_units {
                let (w, l) = (rxcells::geom::um(candidate.load.w), rxcells::geom::um(candidate.load.l));
                writeln!(out, "xrl{unit} rt rb 0 sky130_fd_pr__res_xhigh_po w={w} l={l}").unwrap();
            }
            saves.push_str(" ifp ifn i(vsup) i(vhold) i(vrb)");
            probes.push_str(" lon_v ifp_v ifn_v");
            for (index, device) in netlist.devices.iter().enumerate() {
                write!(saves, " @m.{}.m{QUAD_MODEL}[id]", device.path).unwrap();
                write!(probes, " q{index}").unwrap();
            }
            Some(netlist)
        }
    };

    // the run ends a few steps past the window, so that rounding cannot cut it short
    let tran = format!("tran {STEP:e} {:e} 0 {STEP:e}", t1 + 4.0 * STEP);
    let mut c = String::from("\n.control\nset wr_singlescale\nset wr_vecnames\n");
    for name in ["i_quad", "if_held", "drop", "k", "vsup_set", "if_plus", "if_minus", "vif", "vd", "vtop", "i_low", "i_high"] {
        writeln!(c, "let {name} = 0").unwrap();
    }
    writeln!(c, "save {saves}").unwrap();
    if block.is_some() {
        let settle = format!(
            "tran {STEP:e} {:e} 0 {STEP:e}\nlet cm = (v(ifp) + v(ifn)) / 2\nlet isup = -i(vsup) - i(vhold)\n\
             meas tran m_cm avg cm from={from:e} to={to:e}\nmeas tran m_i avg isup from={from:e} to={to:e}",
            SETTLE_PERIODS.1 as f64 * period,
            from = SETTLE_PERIODS.0 as f64 * period,
            to = SETTLE_PERIODS.1 as f64 * period
        );
        // The IF nodes are first held at IF_CM through HOLD_OHMS, with the loads' supply there
        // too, so that the run gives the current that the quad draws at the target. They are then
        // let go, and the supply is IF_CM plus the drop at which one load side carries half that
        // current, found by fixed-point steps on operating points of a copy of the load side. The
        // IF capacitors start at IF_CM, so the window's IF voltage is what this supply gives.
        writeln!(c, "\n* SUPPLY: the quad's current with the IF nodes held, and the load's drop at that current").unwrap();
        writeln!(c, "alter vsup dc = {IF_CM}\n{settle}\nlet i_quad[0] = m_i\nlet if_held[0] = m_cm\ndestroy all").unwrap();
        writeln!(c, "alter rhp = {FREE_OHMS:e}\nalter rhn = {FREE_OHMS:e}").unwrap();
        writeln!(c, "let drop[0] = 1").unwrap();
        writeln!(c, "while k < {DROP_STEPS}\n  let vtop[0] = {IF_CM} + drop\n  alter vrt dc = $&vtop\n  op").unwrap();
        writeln!(c, "  let drop[0] = drop * i_quad / 2 / i(vrb)\n  destroy all\n  let k[0] = k + 1\nend").unwrap();
        writeln!(c, "let vsup_set[0] = {IF_CM} + drop\nprint i_quad\nprint if_held\nprint vsup_set\nalter vsup dc = $&vsup_set").unwrap();
    }

    writeln!(c, "\n* THE TONE OF EITHER SIGN").unwrap();
    for (label, sign) in [("plus", 1.0), ("minus", -1.0)] {
        writeln!(c, "alter @vtone[sin] = [ 0 {:e} {tone:e} ]\n{tran}", sign * TONE).unwrap();
        writeln!(c, "let lo_v = v(lop)\nlet lo_i = -i(vlop)").unwrap();
        if let Some(netlist) = block {
            writeln!(c, "let lon_v = v(lon)\nlet ifp_v = v(ifp)\nlet ifn_v = v(ifn)\nlet cm = (v(ifp) + v(ifn)) / 2").unwrap();
            writeln!(c, "meas tran m_if avg cm from={t0:e} to={t1:e}\nlet if_{label}[0] = m_if").unwrap();
            for (index, device) in netlist.devices.iter().enumerate() {
                writeln!(c, "let q{index} = @m.{}.m{QUAD_MODEL}[id]", device.path).unwrap();
            }
        }
        writeln!(c, "wrdata {label}.txt {probes}\ndestroy all").unwrap();
    }
    if block.is_some() {
        writeln!(c, "print if_plus\nprint if_minus").unwrap();
    }

    if setting.ac {
        writeln!(c, "\n* THE SAME CIRCUIT AT THE TONE, SMALL SIGNAL\nac lin 1 {tone:e} {tone:e}").unwrap();
        writeln!(c, "let y = -i(vlop) / v(lop)\nlet ac_g = real(y)\nlet ac_b = imag(y)\nprint ac_g\nprint ac_b\ndestroy all").unwrap();
    }

    if block.is_some() {
        writeln!(c, "\n* ONE DEVICE AT THE PEAK, AND ONE LOAD SIDE AT THE POINT'S DROP").unwrap();
        writeln!(c, "let vif[0] = (if_plus + if_minus) / 2\nlet vd[0] = vif + {a}\nalter vpd dc = $&vd").unwrap();
        writeln!(c, "alter vrt dc = $&vsup_set\nalter vrb dc = $&vif\nop").unwrap();
        let parameter = |name: &str| format!("@m.xpeak.m{QUAD_MODEL}[{name}]");
        writeln!(
            c,
            "let peak_id = {}\nlet peak_gm = {}\nlet peak_gmb = {}\nlet peak_gds = {}",
            parameter("id"),
            parameter("gm"),
            parameter("gmbs"),
            parameter("gds")
        )
        .unwrap();
        writeln!(c, "let i_low[0] = i(vrb)\nprint peak_id\nprint peak_gm\nprint peak_gmb\nprint peak_gds\ndestroy all").unwrap();
        writeln!(c, "let vtop[0] = vsup_set + 0.01\nalter vrt dc = $&vtop\nop\nlet i_high[0] = i(vrb)\ndestroy all").unwrap();
        writeln!(c, "let load_ohms = 0.01 / (i_high - i_low)\nprint load_ohms").unwrap();
    }
    c.push_str(".endc\n.end\n");
    Ok(out + &c)
}

// MEASUREMENT

/// What one run of the study measured
#[derive(Clone, Debug, PartialEq)]
pub struct Measured {
    pub rin: f64,                // 1 / Re of the LOP admittance at the tone, ohm
    pub susceptance: f64,        // Im of that admittance, S
    pub describing: Option<f64>, // 1 / Re(I1 / V1) at the LO, ohm; none with the LO held
    pub reverse_share: f64,      // worst over the quad devices of (-least IF-to-LO current) / peak
}

fn phasor(bin: dft::Bin) -> (f64, f64) {
    // x(t) = re cos(wt) + im sin(wt) is the phasor re - j im
    (bin.re, -bin.im)
}

fn divide(a: (f64, f64), b: (f64, f64)) -> (f64, f64) {
    let norm = b.0 * b.0 + b.1 * b.1;
    ((a.0 * b.0 + a.1 * b.1) / norm, (a.1 * b.0 - a.0 * b.1) / norm)
}

/// The waveform column that holds a bench node's voltage
fn node_column(node: &str) -> Result<&'static str> {
    match node {
        "lop" => Ok("lo_v"),
        "lon" => Ok("lon_v"),
        "ifp" => Ok("ifp_v"),
        "ifn" => Ok("ifn_v"),
        _ => Err(meas_error(format!("no waveform column holds node {node}"))),
    }
}

fn meas_error(what: String) -> Error {
    Error::sizing(format!("input resistance: {what}"))
}

/// The LOP admittance at the tone from the runs with either sign of the tone, the describing
/// function at the LO from their mean, and the quad devices' reverse conduction
pub fn measure(plus: &Wave, minus: &Wave, amplitude: f64, devices: &[QuadDevice]) -> Result<Measured> {
    let (t0, t1) = window();
    let tone = tone_frequency();
    let wrap = |error: rxmeas::Error| meas_error(error.0);
    dft::whole_cycles(tone, t0, t1).map_err(wrap)?;
    dft::whole_cycles(LO_FREQUENCY, t0, t1).map_err(wrap)?;
    let mut bins = Vec::new();
    for wave in [plus, minus] {
        wave.check_window(t0, t1, STEP * 1.001).map_err(wrap)?;
        let (v, i) = (wave.column("lo_v").map_err(wrap)?, wave.column("lo_i").map_err(wrap)?);
        bins.push([
            phasor(dft::bin(&wave.time, v, tone, t0, t1)),
            phasor(dft::bin(&wave.time, i, tone, t0, t1)),
            phasor(dft::bin(&wave.time, v, LO_FREQUENCY, t0, t1)),
            phasor(dft::bin(&wave.time, i, LO_FREQUENCY, t0, t1)),
        ]);
    }
    let difference = |k: usize| (bins[0][k].0 - bins[1][k].0, bins[0][k].1 - bins[1][k].1);
    let (dv, di) = (difference(0), difference(1));
    let swing = dv.0.hypot(dv.1);
    if !((swing / (2.0 * TONE) - 1.0).abs() < 0.01) {
        return Err(meas_error(format!("the tone's two runs differ by {swing:e} V at LOP, not 2 x {TONE} V")));
    }
    let admittance = divide(di, dv);
    if !(admittance.0 > 0.0) {
        return Err(meas_error(format!("the LOP conductance at the tone is {:e} S, not positive", admittance.0)));
    }
    let describing = if amplitude > 0.0 {
        let mean = |k: usize| ((bins[0][k].0 + bins[1][k].0) / 2.0, (bins[0][k].1 + bins[1][k].1) / 2.0);
        let ratio = divide(mean(3), mean(2));
        if !(ratio.0 > 0.0) {
            return Err(meas_error(format!("the LO fundamental's conductance is {:e} S, not positive", ratio.0)));
        }
        Some(1.0 / ratio.0)
    } else {
        None
    };
    let mut reverse_share: f64 = 0.0;
    for (index, device) in devices.iter().enumerate() {
        for wave in [plus, minus] {
            let current = wave.column(&format!("q{index}")).map_err(wrap)?;
            let (if_v, lo_v) = (wave.column(node_column(&device.if_node)?).map_err(wrap)?, wave.column(node_column(&device.lo_node)?).map_err(wrap)?);
            let inside: Vec<f64> = (0..wave.time.len())
                .filter(|&k| wave.time[k] >= t0 && wave.time[k] <= t1)
                .map(|k| if if_v[k] >= lo_v[k] { current[k] } else { -current[k] })
                .collect();
            let peak = inside.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
            let least = inside.iter().cloned().fold(f64::INFINITY, f64::min);
            if !(peak > 0.0) {
                return Err(meas_error(format!("{}: quad device q{index} carries no current from IF to LO", wave.source)));
            }
            reverse_share = reverse_share.max(-least / peak);
        }
    }
    Ok(Measured { rin: 1.0 / admittance.0, susceptance: admittance.1, describing, reverse_share })
}

// POINTS

/// One point of the study, as run and as computed
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub corner: String,
    pub column: String,
    pub amplitude: f64,
    pub target: f64, // the duty cycle that VG was aimed at
    pub vg: f64,
    pub duty: f64,
    pub supply: f64,
    pub v_if: f64,
    pub gm: f64,
    pub gmb: f64,
    pub r_o: f64,
    pub r_l: f64,
    pub peak_current: f64,
    pub measured: Measured,
}

/// How gm enters equation 4.4. The quad's body sits at VSS while its source swings, so the
/// transconductance seen from the source is gm + gmb, as in a common-gate stage whose body is held;
/// the thesis writes gm alone, and that reading is held as well.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Reading {
    Source, // gm + gmb
    Gate,   // gm alone, as equation 4.4 is written
}

pub const READINGS: [Reading; 2] = [Reading::Source, Reading::Gate];

impl Reading {
    pub fn label(self) -> &'static str {
        match self {
            Reading::Source => "gm + gmb",
            Reading::Gate => "gm alone",
        }
    }

    /// What a miss's item adds after the point's name
    pub fn suffix(self) -> &'static str {
        match self {
            Reading::Source => "",
            Reading::Gate => ".gm_only",
        }
    }
}

impl Point {
    pub fn source_resistance(&self, reading: Reading) -> f64 {
        let gm = match reading {
            Reading::Source => self.gm + self.gmb,
            Reading::Gate => self.gm,
        };
        source_resistance(gm, self.r_o, self.r_l)
    }

    pub fn computed(&self, reading: Reading) -> Option<f64> {
        input_resistance(self.source_resistance(reading), self.duty)
    }

    /// Computed over simulated, less one
    pub fn difference(&self, reading: Reading) -> Option<f64> {
        self.computed(reading).map(|computed| computed / self.measured.rin - 1.0)
    }

    pub fn on_target(&self) -> bool {
        (self.v_if - IF_CM).abs() <= IF_CM_TOLERANCE
    }

    pub fn one_way(&self) -> bool {
        self.measured.reverse_share <= REVERSE_SHARE
    }

    /// A point that the acceptance holds: D of at least 0.4, its IF voltage on target, and its
    /// devices conducting from IF to LO throughout
    pub fn counted(&self) -> bool {
        self.duty >= COUNTED_DUTY && self.on_target() && self.one_way() && self.computed(Reading::Source).is_some()
    }

    pub fn status(&self) -> &'static str {
        if self.counted() {
            "yes"
        } else if self.duty < COUNTED_DUTY {
            "no, D under 0.4"
        } else if !self.on_target() {
            "no, IF off 0.13 V"
        } else if !self.one_way() {
            "no, conducts from LO to IF"
        } else {
            "no, D of 1"
        }
    }

    pub fn item(&self) -> String {
        format!("rin.{}.{}.a{:.2}.d{:.2}", self.column, self.corner, self.amplitude, self.target)
    }
}

/// The point's figures from what ngspice printed and the two waveforms
pub fn read_point(
    corner: &Corner,
    column: &str,
    amplitude: f64,
    target: f64,
    vg: f64,
    duty: f64,
    printed: &std::collections::BTreeMap<String, f64>,
    plus: &Wave,
    minus: &Wave,
    devices: &[QuadDevice],
) -> Result<Point> {
    let take = |name: &str| spice::take(printed, name);
    let v_if = (take("if_plus")? + take("if_minus")?) / 2.0;
    let (gm, gmb, gds) = (take("peak_gm")?, take("peak_gmb")?, take("peak_gds")?);
    let r_l = take("load_ohms")?;
    if !(gm > 0.0 && gds > 0.0 && r_l > 0.0) {
        return Err(meas_error(format!("gm = {gm}, gds = {gds} and R_L = {r_l} at the peak must be positive")));
    }
    Ok(Point {
        corner: corner.name.clone(),
        column: column.to_string(),
        amplitude,
        target,
        vg,
        duty,
        supply: take("vsup_set")?,
        v_if,
        gm,
        gmb,
        r_o: 1.0 / gds,
        r_l,
        peak_current: take("peak_id")?,
        measured: measure(plus, minus, amplitude, devices)?,
    })
}

// JUDGEMENT

/// The counted point of the greatest |difference| in one reading
pub fn worst(points: &[Point], reading: Reading) -> Option<&Point> {
    points
        .iter()
        .filter(|point| point.counted())
        .max_by(|a, b| a.difference(reading).unwrap().abs().total_cmp(&b.difference(reading).unwrap().abs()))
}

/// The acceptance: in each column, at least COUNTED_LEAST counted points, and in both readings
/// each counted point within AGREEMENT. Returns the misses, to be held to the list, and the
/// failures, which no row can list.
pub fn judge(points: &[Point]) -> (Vec<Miss>, Vec<String>) {
    let mut misses = Vec::new();
    let mut failures = Vec::new();
    let mut columns: Vec<(&str, &str)> = points.iter().map(|point| (point.corner.as_str(), point.column.as_str())).collect();
    columns.sort();
    columns.dedup();
    for (corner, column) in columns {
        let counted = points.iter().filter(|point| point.corner == corner && point.column == column && point.counted()).count();
        if counted < COUNTED_LEAST {
            failures.push(format!(
                "{column} at {corner}: {counted} points with D of at least {COUNTED_DUTY} conduct from IF to LO throughout, fewer than {COUNTED_LEAST}"
            ));
        }
    }
    for reading in READINGS {
        for point in points.iter().filter(|point| point.counted()) {
            let difference = point.difference(reading).expect("a counted point has a computed value");
            let figure = Figure::at_most(100.0 * difference.abs(), 100.0 * AGREEMENT, "%");
            if !figure.holds() {
                let note = format!(
                    "computed with {} {:.2} ohm against simulated {:.2} ohm at D = {:.3}, VG {:.3} V",
                    reading.label(),
                    point.computed(reading).unwrap(),
                    point.measured.rin,
                    point.duty,
                    point.vg
                );
                misses.push(Miss::new(format!("{}{}", point.item(), reading.suffix()), figure, MISS_MARGIN, note));
            }
        }
    }
    (misses, failures)
}

/// The method against its second computation: the resistor's Rin and describing function within
/// CHECK_BOUND of its value, and the held bias's conductance and susceptance within CHECK_BOUND of
/// the .ac run's
pub fn judge_method(resistor: &Measured, held: &Measured, ac: (f64, f64)) -> Vec<String> {
    let mut failures = Vec::new();
    let mut hold = |label: &str, got: f64, reference: f64| {
        let error = got / reference - 1.0;
        if !(error.abs() <= CHECK_BOUND) {
            failures.push(format!("{label}: {got:.6e} against {reference:.6e} ({:+.2}%, bound {}%)", 100.0 * error, 100.0 * CHECK_BOUND));
        }
    };
    hold("resistor, Rin", resistor.rin, CHECK_RESISTOR);
    hold("resistor, describing function", resistor.describing.unwrap_or(f64::NAN), CHECK_RESISTOR);
    hold("resistor, susceptance", resistor.susceptance, 2.0 * PI * tone_frequency() * CHECK_CAPACITOR);
    hold("held bias, conductance against .ac", 1.0 / held.rin, ac.0);
    hold("held bias, susceptance against .ac", held.susceptance, ac.1);
    failures
}

// RUNS

/// A study netlist with the path of its copy, which the decks include
pub struct Column {
    pub netlist: StudyNetlist,
    pub path: std::path::PathBuf,
}

/// The schematic and the merged extraction, each with its replica taken out, written under `folder`
pub fn prepare(folder: &Path, schematic: &Path, extracted: &Path) -> Result<Vec<Column>> {
    let io = |path: &Path, error: std::io::Error| Error::sizing(format!("{}: {error}", path.display()));
    std::fs::create_dir_all(folder).map_err(|e| io(folder, e))?;
    let mut columns = Vec::new();
    for (source, make) in [(schematic, StudyNetlist::schematic as fn(&str) -> Result<StudyNetlist>), (extracted, StudyNetlist::extracted)] {
        let text = std::fs::read_to_string(source).map_err(|e| io(source, e))?;
        let netlist = make(&text)?;
        let path = folder.join(format!("{}.spice", netlist.column));
        std::fs::write(&path, &netlist.text).map_err(|e| io(&path, e))?;
        let path = path.canonicalize().map_err(|e| io(&path, e))?;
        columns.push(Column { netlist, path });
    }
    Ok(columns)
}

/// One point: VG aimed at `target`, its own D, the deck run in its own folder, and its figures
#[allow(clippy::too_many_arguments)]
pub fn run_point(
    corner: &Corner,
    models: &str,
    column: &Column,
    threshold: &Threshold,
    amplitude: f64,
    target: f64,
    candidate: &Candidate,
    folder: &Path,
) -> Result<Point> {
    let vg = gate_for_duty(target, amplitude, threshold);
    let duty = duty_cycle(vg, amplitude, threshold)?;
    let setting = Setting { vg, amplitude, held: 0.0, ac: false, if_farads: IF_FARADS };
    let dut = Dut::Block(column.netlist.clone());
    let printed = spice::values(&spice::run(folder, &deck(corner, &dut, &column.path, &setting, candidate, models)?)?)?;
    let wave = |name: &str| Wave::read(&folder.join(name)).map_err(|e| meas_error(e.0));
    let (plus, minus) = (wave("plus.txt")?, wave("minus.txt")?);
    read_point(corner, &column.netlist.column, amplitude, target, vg, duty, &printed, &plus, &minus, &column.netlist.devices)
}

/// The method's second computation at `corner`: the resistor, and the held bias with its .ac run.
/// Returns the two measurements, the .ac admittance and the failures.
pub fn run_method(
    corner: &Corner,
    models: &str,
    column: &Column,
    candidate: &Candidate,
    folder: &Path,
) -> Result<(Measured, Measured, (f64, f64), Vec<String>)> {
    let wave = |folder: &Path, name: &str| Wave::read(&folder.join(name)).map_err(|e| meas_error(e.0));
    let resistor = Dut::Resistor { ohms: CHECK_RESISTOR, farads: CHECK_CAPACITOR };
    let setting = Setting { vg: 0.0, amplitude: SHORT_AMPLITUDE, held: 0.0, ac: false, if_farads: IF_FARADS };
    let run = folder.join("resistor");
    spice::run(&run, &deck(corner, &resistor, &column.path, &setting, candidate, models)?)?;
    let resistor = measure(&wave(&run, "plus.txt")?, &wave(&run, "minus.txt")?, SHORT_AMPLITUDE, &[])?;

    let setting = Setting { vg: HELD_VG, amplitude: 0.0, held: HELD_LO, ac: true, if_farads: IF_FARADS };
    let run = folder.join("held");
    let printed = spice::values(&spice::run(&run, &deck(corner, &Dut::Block(column.netlist.clone()), &column.path, &setting, candidate, models)?)?)?;
    // with the LO held, the LON devices carry no current from IF to LO, so none is held to one way
    let held = measure(&wave(&run, "plus.txt")?, &wave(&run, "minus.txt")?, 0.0, &[])?;
    let ac = (spice::take(&printed, "ac_g")?, spice::take(&printed, "ac_b")?);
    let failures = judge_method(&resistor, &held, ac);
    Ok((resistor, held, ac, failures))
}

/// The method check at the first corner on the first column
pub struct MethodCheck {
    pub resistor: Measured,
    pub held: Measured,
    pub ac: (f64, f64),
    pub failures: Vec<String>,
}

enum Job {
    Method,
    Point { corner: usize, column: usize, amplitude: f64, target: f64 },
}

enum Outcome {
    Method(MethodCheck),
    Point(Box<Point>),
}

/// Every point of `amplitudes` x `targets` at each corner on each column, and with `method` the
/// method check, at most `jobs()` runs at a time, each in its own folder under `folder`
#[allow(clippy::too_many_arguments)]
pub fn run_study(
    corners: &[Corner],
    thresholds: &[Threshold],
    columns: &[Column],
    amplitudes: &[f64],
    targets: &[f64],
    method: bool,
    candidate: &Candidate,
    folder: &Path,
) -> Result<(Option<MethodCheck>, Vec<Point>)> {
    let models: Vec<String> = corners.iter().map(spice::model_lines).collect::<Result<_>>()?;
    let mut jobs = Vec::new();
    if method {
        jobs.push(Job::Method);
    }
    for corner in 0..corners.len() {
        for column in 0..columns.len() {
            for &amplitude in amplitudes {
                for &target in targets {
                    jobs.push(Job::Point { corner, column, amplitude, target });
                }
            }
        }
    }
    let outcomes = rxcells::sizing::in_parallel(&jobs, |job| match job {
        Job::Method => {
            let (resistor, held, ac, failures) =
                run_method(&corners[0], &models[0], &columns[0], candidate, &folder.join(&corners[0].name).join("method"))?;
            Ok(Outcome::Method(MethodCheck { resistor, held, ac, failures }))
        }
        &Job::Point { corner, column, amplitude, target } => {
            let run = folder
                .join(&corners[corner].name)
                .join(&columns[column].netlist.column)
                .join(format!("a{amplitude:.2}_d{target:.2}"));
            let point =
                run_point(&corners[corner], &models[corner], &columns[column], &thresholds[corner], amplitude, target, candidate, &run)?;
            Ok(Outcome::Point(Box::new(point)))
        }
    })?;
    let mut check = None;
    let mut points = Vec::new();
    for outcome in outcomes {
        match outcome {
            Outcome::Method(found) => check = Some(found),
            Outcome::Point(point) => points.push(*point),
        }
    }
    Ok((check, points))
}

// REPORT

fn optional(value: Option<f64>, digits: usize) -> String {
    value.map(|value| format!("{value:.digits$}")).unwrap_or_else(|| "none".into())
}

/// A table of the points, one row each
pub fn table(points: &[Point]) -> String {
    let omega = 2.0 * PI * tone_frequency();
    let mut out = String::from(
        "| corner | column | LO a side (V) | D aimed | VG (V) | D | supply (V) | IF (V) | peak current (mA) | gm (mS) | gmb (mS) | r_o (ohm) | R_L (ohm) | Rin simulated (ohm) | Rin, gm + gmb (ohm) | difference | Rin, gm alone (ohm) | difference | port C (pF) | describing function (ohm) | reverse share | counted |\n",
    );
    out.push_str("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n");
    let difference = |p: &Point, reading: Reading| p.difference(reading).map(|d| format!("{:+.1}%", 100.0 * d)).unwrap_or_else(|| "none".into());
    for p in points {
        writeln!(
            out,
            "| {} | {} | {:.2} | {:.2} | {:.3} | {:.3} | {:.3} | {:.4} | {:.2} | {:.1} | {:.1} | {:.1} | {:.0} | {:.2} | {} | {} | {} | {} | {:.3} | {} | {:.4} | {} |",
            p.corner,
            p.column,
            p.amplitude,
            p.target,
            p.vg,
            p.duty,
            p.supply,
            p.v_if,
            p.peak_current * 1e3,
            p.gm * 1e3,
            p.gmb * 1e3,
            p.r_o,
            p.r_l,
            p.measured.rin,
            optional(p.computed(Reading::Source), 2),
            difference(p, Reading::Source),
            optional(p.computed(Reading::Gate), 2),
            difference(p, Reading::Gate),
            p.measured.susceptance / omega * 1e12,
            optional(p.measured.describing, 2),
            p.measured.reverse_share,
            p.status()
        )
        .unwrap();
    }
    out
}

/// The method check as a table
pub fn method_table(check: &MethodCheck) -> String {
    let omega = 2.0 * PI * tone_frequency();
    let mut out = String::from("| case | figure | study's method | reference | difference |\n|---|---|---|---|---|\n");
    let rows = [
        ("resistor", "Rin (ohm)", check.resistor.rin, CHECK_RESISTOR),
        ("resistor", "describing function (ohm)", check.resistor.describing.unwrap_or(f64::NAN), CHECK_RESISTOR),
        ("resistor", "port C (pF)", check.resistor.susceptance / omega * 1e12, CHECK_CAPACITOR * 1e12),
        ("held bias", "conductance (mS), against .ac", 1e3 / check.held.rin, check.ac.0 * 1e3),
        ("held bias", "susceptance (mS), against .ac", check.held.susceptance * 1e3, check.ac.1 * 1e3),
    ];
    for (case, figure, got, reference) in rows {
        writeln!(out, "| {case} | {figure} | {got:.5} | {reference:.5} | {:+.3}% |", 100.0 * (got / reference - 1.0)).unwrap();
    }
    out
}

// PLOT

/// The thesis's one quoted point: Rin of 350 ohm at D = 30% (Section 4.3.4)
pub const THESIS_POINT: (f64, f64) = (0.30, 350.0);

/// Both curves against D at one corner, a panel for each column: equation 4.5 with gm + gmb as
/// lines through open triangles, with gm alone dashed, and the simulation as dots, a colour for
/// each LO amplitude, and the thesis's point as a cross
pub fn plot(points: &[Point], corner: &str, columns: &[&str], footnote: &str, path: &Path) -> Result<()> {
    use plotters::prelude::*;
    let failed = |error: &dyn std::fmt::Display| Error::sizing(format!("{}: {error}", path.display()));
    let mut values: Vec<f64> = vec![THESIS_POINT.1];
    for point in points.iter().filter(|point| point.corner == corner) {
        values.push(point.measured.rin);
        values.extend(READINGS.iter().filter_map(|&reading| point.computed(reading)));
    }
    let low = values.iter().cloned().fold(f64::INFINITY, f64::min) * 0.8;
    let high = values.iter().cloned().fold(f64::NEG_INFINITY, f64::max) * 1.25;
    let palette = [RGBColor(0, 90, 181), RGBColor(220, 50, 32), RGBColor(0, 150, 70), RGBColor(150, 80, 190), RGBColor(230, 140, 0), RGBColor(90, 90, 90)];

    let root = SVGBackend::new(path, (1100, 520)).into_drawing_area();
    root.fill(&WHITE).map_err(|e| failed(&e))?;
    let (body, foot) = root.split_vertically(495);
    foot.draw(&Text::new(footnote.to_string(), (10, 5), ("sans-serif", 13))).map_err(|e| failed(&e))?;
    let panels = body.split_evenly((1, columns.len()));
    for (panel, column) in panels.iter().zip(columns) {
        let mut chart = ChartBuilder::on(panel)
            .caption(format!("Rin of one LO side against D, {column}, {corner}"), ("sans-serif", 17))
            .margin(12)
            .x_label_area_size(40)
            .y_label_area_size(55)
            .build_cartesian_2d(0.15f64..0.65f64, (low..high).log_scale())
            .map_err(|e| failed(&e))?;
        chart
            .configure_mesh()
            .light_line_style(WHITE)
            .bold_line_style(RGBColor(220, 220, 220))
            .x_labels(11)
            .y_label_formatter(&|value| format!("{value:.0}"))
            .x_desc("duty cycle D")
            .y_desc("Rin (ohm)")
            .draw()
            .map_err(|e| failed(&e))?;
        for (index, &amplitude) in AMPLITUDES.iter().enumerate() {
            let color = palette[index % palette.len()];
            let mut series: Vec<&Point> = points
                .iter()
                .filter(|p| p.corner == corner && p.column == *column && (p.amplitude - amplitude).abs() < 1e-9)
                .collect();
            if series.is_empty() {
                continue;
            }
            series.sort_by(|a, b| a.duty.total_cmp(&b.duty));
            let curve = |reading: Reading| -> Vec<(f64, f64)> {
                series.iter().filter_map(|p| p.computed(reading).map(|r| (p.duty, r))).collect()
            };
            let (computed, gate) = (curve(Reading::Source), curve(Reading::Gate));
            chart
                .draw_series(DashedLineSeries::new(gate, 6, 4, color.stroke_width(1)))
                .map_err(|e| failed(&e))?;
            chart
                .draw_series(computed.iter().map(|&point| TriangleMarker::new(point, 5, color.stroke_width(1))))
                .map_err(|e| failed(&e))?;
            chart
                .draw_series(LineSeries::new(computed, color.stroke_width(2)))
                .map_err(|e| failed(&e))?
                .label(format!("A = {amplitude:.2} V"))
                .legend(move |(x, y)| PathElement::new(vec![(x, y), (x + 18, y)], color.stroke_width(2)));
            chart
                .draw_series(series.iter().map(|p| Circle::new((p.duty, p.measured.rin), 4, color.filled())))
                .map_err(|e| failed(&e))?;
        }
        chart
            .draw_series(std::iter::once(Cross::new(THESIS_POINT, 7, BLACK.stroke_width(2))))
            .map_err(|e| failed(&e))?
            .label("thesis, 350 ohm at D = 0.3")
            .legend(|(x, y)| Cross::new((x + 9, y), 5, BLACK.stroke_width(2)));
        chart
            .configure_series_labels()
            .position(SeriesLabelPosition::UpperRight)
            .background_style(WHITE.mix(0.85))
            .border_style(BLACK)
            .draw()
            .map_err(|e| failed(&e))?;
    }
    root.present().map_err(|e| failed(&e))?;
    Ok(())
}

// DOCUMENT

/// The least and greatest simulated Rin at D aimed at 0.3, over the amplitudes, in one column
fn at_thirty(points: &[Point], corner: &str, column: &str) -> Option<(f64, f64)> {
    let values: Vec<f64> = points
        .iter()
        .filter(|p| p.corner == corner && p.column == column && (p.target - 0.30).abs() < 1e-9)
        .map(|p| p.measured.rin)
        .collect();
    if values.is_empty() {
        return None;
    }
    Some((values.iter().cloned().fold(f64::INFINITY, f64::min), values.iter().cloned().fold(f64::NEG_INFINITY, f64::max)))
}

/// doc/rin_duty.md: the method check, the summary against the acceptance and the thesis's point,
/// the plot, and the table of every point
pub fn document(method: &MethodCheck, points: &[Point], provenance: &str, plot_name: &str) -> String {
    let mut out = String::from("Input resistance against LO duty cycle\n======================================\n\n");
    writeln!(out, "Generated by {provenance}; do not edit.\n").unwrap();
    writeln!(
        out,
        "Rin is the resistance that one LO side sees into the quad's sources, so the VCO tank sees 2 Rin across \
         its output. The study bench holds the block's netlist with the replica taken out, an ideal VG on every gate, \
         the block's xhigh_po loads returned to an ideal supply that is set at each point so that the IF common mode \
         sits at {IF_CM} V, {:.0} nF on each IF node, and an ideal LO of 0.20 to 0.45 V a side. D is the share of the \
         LO period in which VG - V_LO exceeds VTH at the forward body bias of that moment, from the fitted body-bias law. \
         The computed Rin is equation 4.5 with R_src,max from equation 4.4, taking gm + gmb as the transconductance \
         seen from the source and, as the thesis writes it, gm alone; both are held. The simulated Rin is 1/Re of the \
         LOP admittance at a {:.0} mV tone at {:.3} GHz. doc/sizing.md, section \"Input resistance against duty cycle\", \
         describes the bench and its reasons.\n",
        IF_FARADS * 1e9,
        TONE * 1e3,
        tone_frequency() / 1e9
    )
    .unwrap();

    out.push_str("Method\n------\n\n");
    out.push_str(&format!(
        "The method against its second computation at {}, each held within {}%: a {CHECK_RESISTOR} ohm resistor with {:.0} pF \
         in place of the quad, and the quad with LOP held at -{HELD_LO} V, LON at +{HELD_LO} V and VG at {HELD_VG} V against \
         an .ac run of the same circuit at the tone.\n\n",
        points.first().map(|p| p.corner.as_str()).unwrap_or("tt"),
        100.0 * CHECK_BOUND,
        CHECK_CAPACITOR * 1e12
    ));
    out.push_str(&method_table(method));
    out.push('\n');

    out.push_str("Summary\n-------\n\n");
    let mut groups: Vec<(String, String)> = points.iter().map(|p| (p.corner.clone(), p.column.clone())).collect();
    groups.dedup();
    out.push_str(
        "| corner | column | points | counted (D of 0.4 or more, one way) | within 20%, gm + gmb | worst, gm + gmb | within 20%, gm alone | worst, gm alone | simulated Rin at D = 0.3 (ohm) |\n",
    );
    out.push_str("|---|---|---|---|---|---|---|---|---|\n");
    for (corner, column) in &groups {
        let group: Vec<Point> = points.iter().filter(|p| &p.corner == corner && &p.column == column).cloned().collect();
        let counted: Vec<&Point> = group.iter().filter(|p| p.counted()).collect();
        let mut cells = Vec::new();
        for reading in READINGS {
            let within = counted.iter().filter(|p| p.difference(reading).unwrap().abs() <= AGREEMENT).count();
            let worst = match worst(&group, reading) {
                Some(p) => format!("{:+.1}% at A = {:.2} V, D = {:.3}", 100.0 * p.difference(reading).unwrap(), p.amplitude, p.duty),
                None => "none".into(),
            };
            cells.push(format!("{within} | {worst}"));
        }
        let thirty = at_thirty(&group, corner, column).map(|(a, b)| format!("{a:.1} to {b:.1}")).unwrap_or_else(|| "none".into());
        writeln!(out, "| {corner} | {column} | {} | {} | {} | {} | {thirty} |", group.len(), counted.len(), cells[0], cells[1]).unwrap();
    }
    writeln!(
        out,
        "\nThe thesis quotes {:.0} ohm at D = {:.1} (Section 4.3.4) for its own quad; the last column gives ours over the six \
         LO amplitudes.\n",
        THESIS_POINT.1,
        THESIS_POINT.0
    )
    .unwrap();
    writeln!(out, "![Rin against D]({plot_name})\n").unwrap();

    out.push_str("Points\n------\n\n");
    out.push_str(
        "Difference is computed over simulated, less one. The reverse share is the greatest, over the four quad devices, \
         of the least IF-to-LO channel current over the window against its peak. Port C is the imaginary part of the \
         admittance over the tone's angular frequency. The describing function is 1/Re of the LO fundamental's current \
         over its voltage, for information.\n\n",
    );
    out.push_str(&table(points));
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    fn flat(vth: f64) -> Threshold {
        Threshold { vth0: vth, gamma: 0.0, phi: 0.7 }
    }

    fn kit_like() -> Threshold {
        // nfet_01v8_lvt at tt in the committed fit table
        Threshold { vth0: 0.568102, gamma: 0.3328, phi: 0.7 }
    }

    #[test]
    fn duty_cycle_of_a_constant_threshold_by_hand() {
        // D = 1/2 + arcsin((VG - VTH)/A)/pi = 1/2 + arcsin(0.25)/pi = 0.580431
        let duty = duty_cycle(0.55, 0.40, &flat(0.45)).unwrap();
        assert!((duty - 0.580431).abs() < 1e-6, "{duty}");
        let below = duty_cycle(0.35, 0.40, &flat(0.45)).unwrap();
        assert!((below - (1.0 - 0.580431)).abs() < 1e-6, "{below}");
    }

    #[test]
    fn forward_bias_lowers_the_threshold_and_raises_d() {
        let law = kit_like();
        let with_body = duty_cycle(0.419, 0.40, &law).unwrap();
        let without = duty_cycle(0.419, 0.40, &flat(law.vth0)).unwrap();
        assert!(with_body > without + 0.01, "{with_body} against {without}");
    }

    #[test]
    fn duty_cycle_just_inside_and_just_past_the_counted_bound() {
        let law = kit_like();
        let vg = gate_for_duty(0.40, 0.40, &law);
        let duty = duty_cycle(vg, 0.40, &law).unwrap();
        assert!((COUNTED_DUTY..COUNTED_DUTY + 0.002).contains(&duty), "{duty}");
        let short = duty_cycle(vg - 0.002, 0.40, &law).unwrap();
        assert!(short < COUNTED_DUTY, "{short}");
    }

    #[test]
    fn an_amplitude_too_small_to_conduct_gives_no_duty_and_no_resistance() {
        // VG - VTH = -0.2 V against 0.1 V of swing: never on
        let duty = duty_cycle(0.25, 0.10, &flat(0.45)).unwrap();
        assert_eq!(duty, 0.0);
        assert_eq!(input_resistance(12.0, duty), None);
        assert_eq!(duty_cycle(0.90, 0.10, &flat(0.45)).unwrap(), 1.0);
        assert_eq!(input_resistance(12.0, 1.0), None);
    }

    #[test]
    fn garbled_inputs_fail() {
        assert!(duty_cycle(0.4, 0.0, &flat(0.45)).is_err());
        assert!(duty_cycle(f64::NAN, 0.4, &flat(0.45)).is_err());
        assert!(duty_cycle(0.4, 0.75, &kit_like()).is_err());
        assert!(duty_cycle(0.4, 0.4, &Threshold { gamma: -0.1, ..kit_like() }).is_err());
    }

    #[test]
    fn equation_4_5_at_half_duty_by_hand() {
        // 2 D sin(pi D)/(pi D) = 2/pi at D = 1/2
        let rin = input_resistance(10.0, 0.5).unwrap();
        assert!((rin - 10.0 * PI / 2.0).abs() < 1e-12, "{rin}");
    }

    #[test]
    fn equation_4_4_by_hand() {
        // (1/0.1 || 2000 + 200) / (1 + 0.1 x 200) = (9.950249 + 200) / 21 = 9.997631
        let r_src = source_resistance(0.1, 200.0, 2000.0);
        assert!((r_src - 9.997631).abs() < 1e-6, "{r_src}");
    }

    // SYNTHETIC WAVES

    /// The two runs of a linear port, i = v / R + C dv/dt, with a large LO and the tone of either
    /// sign, on uneven steps
    fn port_waves(ohms: f64, farads: f64, amplitude: f64) -> (Wave, Wave) {
        let (_, t1) = window();
        let mut time = vec![0.0];
        while *time.last().unwrap() < t1 + 8e-12 {
            let t: f64 = *time.last().unwrap();
            time.push(t + 2.5e-12 + 1.5e-12 * (t * 3.1e10).sin().abs());
        }
        let (w_lo, w_tone) = (2.0 * PI * LO_FREQUENCY, 2.0 * PI * tone_frequency());
        let make = |sign: f64| {
            let mut text = String::from("time lo_v lo_i\n");
            for &t in &time {
                let v = amplitude * (w_lo * t).sin() + sign * TONE * (w_tone * t).sin();
                let dv = amplitude * w_lo * (w_lo * t).cos() + sign * TONE * w_tone * (w_tone * t).cos();
                text.push_str(&format!("{t:e} {v:e} {:e}\n", v / ohms + farads * dv));
            }
            Wave::parse(&text, "synthetic").unwrap()
        };
        (make(1.0), make(-1.0))
    }

    #[test]
    fn a_linear_port_reads_its_resistance_and_capacitance() {
        let (plus, minus) = port_waves(50.0, 1e-12, 0.4);
        let measured = measure(&plus, &minus, 0.4, &[]).unwrap();
        assert!((measured.rin / 50.0 - 1.0).abs() < 2e-3, "{measured:?}");
        assert!((measured.describing.unwrap() / 50.0 - 1.0).abs() < 2e-3, "{measured:?}");
        let farads = measured.susceptance / (2.0 * PI * tone_frequency());
        assert!((farads / 1e-12 - 1.0).abs() < 5e-3, "{farads}");
        // a factor of 2 in the resistance must show
        let (plus, minus) = port_waves(100.0, 1e-12, 0.4);
        assert!((measure(&plus, &minus, 0.4, &[]).unwrap().rin / 50.0 - 2.0).abs() < 5e-3);
    }

    #[test]
    fn the_runs_swapped_or_missing_fail() {
        let (plus, minus) = port_waves(50.0, 1e-12, 0.4);
        // the same run twice holds no tone difference
        assert!(measure(&plus, &plus, 0.4, &[]).is_err());
        // swapping the runs swaps both differences and changes nothing, but a current taken in the
        // other sense reads as a negative conductance
        assert!((measure(&minus, &plus, 0.4, &[]).unwrap().rin / 50.0 - 1.0).abs() < 2e-3);
        let flip = |wave: &Wave| Wave { columns: vec![wave.columns[0].clone(), wave.columns[1].iter().map(|i| -i).collect()], ..wave.clone() };
        assert!(measure(&flip(&plus), &flip(&minus), 0.4, &[]).unwrap_err().to_string().contains("not positive"));
        let short = Wave::parse("time lo_v lo_i\n0 0 0\n1e-9 0 0\n", "short").unwrap();
        assert!(measure(&short, &minus, 0.4, &[]).is_err());
        let device = QuadDevice { path: "x".into(), if_node: "ifp".into(), lo_node: "lop".into() };
        assert!(measure(&plus, &minus, 0.4, &[device]).unwrap_err().to_string().contains("q0"));
    }

    /// A quad device's current with the IF node above or below its LO node
    fn device_waves(reverse: f64) -> (Wave, Wave) {
        let (plus, _) = port_waves(50.0, 0.0, 0.4);
        let make = |sign: f64| {
            let mut text = String::from("time lo_v lo_i ifp_v q0\n");
            for (k, &t) in plus.time.iter().enumerate() {
                let lo = plus.columns[0][k];
                let v = lo + sign * TONE * (2.0 * PI * tone_frequency() * t).sin();
                // on near the LO trough from IF to LO; near the crest the IF node dips under LO and
                // the device carries `reverse` of the peak back
                let (if_v, current) = if lo < -0.2 { (0.13, 0.02) } else if lo > 0.35 { (lo + 0.01 - 0.5, 0.02 * reverse) } else { (0.13, 0.0) };
                text.push_str(&format!("{t:e} {v:e} {:e} {if_v:e} {current:e}\n", v / 50.0));
            }
            Wave::parse(&text, "device").unwrap()
        };
        (make(1.0), make(-1.0))
    }

    #[test]
    fn reverse_conduction_is_its_share_of_the_peak() {
        let device = QuadDevice { path: "x".into(), if_node: "ifp".into(), lo_node: "lop".into() };
        for share in [0.0, 0.005, 0.3] {
            let (plus, minus) = device_waves(share);
            let measured = measure(&plus, &minus, 0.4, std::slice::from_ref(&device)).unwrap();
            assert!((measured.reverse_share - share).abs() < 1e-12, "{share}: {}", measured.reverse_share);
        }
    }

    // POINTS AND JUDGEMENT

    fn point(target: f64, duty: f64, simulated: f64, reverse: f64) -> Point {
        Point {
            corner: "tt".into(),
            column: "schematic".into(),
            amplitude: 0.40,
            target,
            vg: 0.5,
            duty,
            supply: 10.0,
            v_if: IF_CM,
            gm: 0.1,
            gmb: 0.0,
            r_o: 200.0,
            r_l: 2000.0,
            peak_current: 0.02,
            measured: Measured { rin: simulated, susceptance: 0.01, describing: Some(20.0), reverse_share: reverse },
        }
    }

    /// Simulated Rin that puts equation 4.5 `difference` above it at a duty cycle
    fn simulated_for(duty: f64, difference: f64) -> f64 {
        input_resistance(source_resistance(0.1, 200.0, 2000.0), duty).unwrap() / (1.0 + difference)
    }

    #[test]
    fn three_counted_points_within_bound_pass() {
        let points: Vec<Point> =
            [0.4, 0.5, 0.6].iter().map(|&d| point(d, d + 0.001, simulated_for(d + 0.001, 0.1), 0.0)).collect();
        let (misses, failures) = judge(&points);
        assert!(misses.is_empty() && failures.is_empty(), "{misses:?} {failures:?}");
    }

    #[test]
    fn a_point_just_past_twenty_percent_is_a_miss_and_just_inside_is_not() {
        let d = 0.45;
        let mut points: Vec<Point> =
            [0.4, 0.5, 0.6].iter().map(|&t| point(t, t + 0.001, simulated_for(t + 0.001, 0.0), 0.0)).collect();
        points.push(point(d, d, simulated_for(d, 0.201), 0.0));
        points.push(point(0.55, 0.55, simulated_for(0.55, -0.199), 0.0));
        let (misses, failures) = judge(&points);
        // with no gmb the two readings agree, so the point misses in both
        assert!(failures.is_empty());
        let names: Vec<&str> = misses.iter().map(|miss| miss.name.as_str()).collect();
        assert_eq!(names, vec!["rin.schematic.tt.a0.40.d0.45", "rin.schematic.tt.a0.40.d0.45.gm_only"]);
        assert!((misses[0].figure.value - 20.1).abs() < 1e-6);
    }

    #[test]
    fn each_reading_of_equation_4_4_is_held_on_its_own() {
        // gmb of a fifth of gm: the source reading holds and gm alone reads 20% high
        let mut points: Vec<Point> =
            [0.4, 0.5, 0.6].iter().map(|&t| point(t, t + 0.001, simulated_for(t + 0.001, 0.0), 0.0)).collect();
        for point in points.iter_mut() {
            point.gmb = 0.02;
            point.measured.rin = point.computed(Reading::Source).unwrap();
        }
        let gate = points[0].difference(Reading::Gate).unwrap();
        assert!(gate > 0.19 && gate < 0.21, "{gate}");
        let (misses, _) = judge(&points);
        let names: Vec<&str> = misses.iter().map(|miss| miss.name.as_str()).collect();
        assert!(names.iter().all(|name| name.ends_with(".gm_only")), "{names:?}");
        let above: Vec<&Miss> = misses.iter().filter(|miss| miss.figure.value > 20.0).collect();
        assert_eq!(above.len(), misses.len());
        assert_eq!(Reading::Gate.suffix(), ".gm_only");
    }

    #[test]
    fn fewer_than_three_counted_points_fail() {
        // one under 0.4, one conducting both ways, one off its IF voltage: one counted point left
        let mut off = point(0.5, 0.5, simulated_for(0.5, 0.0), 0.0);
        off.v_if = IF_CM + 1.01 * IF_CM_TOLERANCE;
        let points = vec![
            point(0.35, 0.399, simulated_for(0.399, 0.0), 0.0),
            point(0.4, 0.4, simulated_for(0.4, 0.0), REVERSE_SHARE * 1.01),
            off,
            point(0.6, 0.6, simulated_for(0.6, 0.0), REVERSE_SHARE * 0.99),
        ];
        assert_eq!(points.iter().filter(|p| p.counted()).count(), 1);
        let (_, failures) = judge(&points);
        assert_eq!(failures.len(), 1, "{failures:?}");
    }

    #[test]
    fn worst_picks_the_greatest_difference_in_either_order() {
        let a = point(0.4, 0.4, simulated_for(0.4, 0.05), 0.0);
        let b = point(0.5, 0.5, simulated_for(0.5, -0.15), 0.0);
        assert_eq!(worst(&[a.clone(), b.clone()], Reading::Source).unwrap().target, 0.5);
        assert_eq!(worst(&[b, a], Reading::Source).unwrap().target, 0.5);
    }

    #[test]
    fn the_method_check_holds_a_factor_of_two() {
        let good = Measured { rin: CHECK_RESISTOR, susceptance: 2.0 * PI * tone_frequency() * CHECK_CAPACITOR, describing: Some(CHECK_RESISTOR), reverse_share: 0.0 };
        let held = Measured { rin: 20.0, susceptance: 0.012, describing: None, reverse_share: 0.0 };
        assert!(judge_method(&good, &held, (0.05, 0.012)).is_empty());
        let doubled = Measured { rin: 2.0 * CHECK_RESISTOR, ..good.clone() };
        assert_eq!(judge_method(&doubled, &held, (0.05, 0.012)).len(), 1);
        // the .ac reference just past the bound either way
        assert_eq!(judge_method(&good, &held, (0.05 * 1.0102, 0.012)).len(), 1);
        assert_eq!(judge_method(&good, &held, (0.05, 0.012 / 1.0102)).len(), 1);
        assert!(judge_method(&good, &held, (0.05 * 1.0098, 0.012)).is_empty());
    }

    #[test]
    fn the_plot_holds_every_point_and_the_thesis_point() {
        let mut points = Vec::new();
        for amplitude in [0.20, 0.40] {
            for duty in [0.3, 0.4, 0.5] {
                points.push(Point { amplitude, ..point(duty, duty, simulated_for(duty, 0.1), 0.0) });
            }
        }
        let path = std::env::temp_dir().join(format!("rin_plot_{}.svg", std::process::id()));
        plot(&points, "tt", &["schematic"], "footnote words", &path).unwrap();
        let svg = std::fs::read_to_string(&path).unwrap();
        std::fs::remove_file(&path).unwrap();
        assert_eq!(svg.matches("<circle").count(), 6);
        assert!(svg.contains("thesis, 350 ohm at D = 0.3") && svg.contains("footnote words") && svg.contains("A = 0.40 V"));
        assert!(plot(&points, "tt", &["schematic"], "", Path::new("/nonexistent/folder/plot.svg")).is_err());
    }

    // NETLISTS

    const SCHEMATIC: &str = ".subckt rx_quad_nfet_01v8_lvt_w7350_l250_f40 RFP RFN LOP LON IFP IFN B\n\
        XM1 IFP RFP LOP B sky130_fd_pr__nfet_01v8_lvt w=7.35 l=0.25\n\
        XM2 IFN RFN LOP B sky130_fd_pr__nfet_01v8_lvt w=7.35 l=0.25\n\
        XM3 IFN RFP LON B sky130_fd_pr__nfet_01v8_lvt w=7.35 l=0.25\n\
        XM4 IFP RFN LON B sky130_fd_pr__nfet_01v8_lvt w=7.35 l=0.25\n\
        XMD1 LOP LOP LOP B sky130_fd_pr__nfet_01v8_lvt w=7.35 l=0.25\n\
        .ends rx_quad_nfet_01v8_lvt_w7350_l250_f40\n\
        .subckt qpmixer RFP RFN VG LOP LON IFP IFN VDD VSS\n\
        Xcvg VG VG VSS qpmixer_cvg\n\
        Xreplica VG VG LOP VG VG LON VSS VDD VSS qpmixer_replica\n\
        Xquad RFP RFN LOP LON IFP IFN VSS VDD VSS qpmixer_quad\n\
        .ends qpmixer\n";

    const EXTRACTED: &str = ".subckt qpmixer RFP RFN VG LOP LON IFP IFN VDD VSS\n\
        X0 IFN RFN LOP VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=7 as=1 ps=7 w=7.35 l=0.25 m=40\n\
        X1 LON RFN IFP VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=7 as=1 ps=7 w=7.35 l=0.25 m=40\n\
        X2 LOP RFP IFP VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=7 as=1 ps=7 w=7.35 l=0.25 m=40\n\
        X3 VG VG LON VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=6.125 l=0.25 m=8\n\
        X4 LON RFP IFN VSS sky130_fd_pr__nfet_01v8_lvt\n+ ad=1 pd=7 as=1 ps=7 w=7.35 l=0.25 m=40\n\
        X73 LOP VG VG VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=6.125 l=0.25 m=8\n\
        X18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=6.125 l=0.25 m=8\n\
        C1 LOP VSS 1f\n\
        .ends qpmixer\n";

    #[test]
    fn the_schematic_loses_its_replica_and_names_its_quad() {
        let netlist = StudyNetlist::schematic(SCHEMATIC).unwrap();
        assert!(!netlist.text.contains("Xreplica") && netlist.text.contains("Xcvg"));
        assert_eq!(netlist.devices[0].path, "xdut.xquad.xtub.xcontents.xm1");
        assert_eq!((netlist.devices[0].if_node.as_str(), netlist.devices[0].lo_node.as_str()), ("ifp", "lop"));
        assert!(StudyNetlist::schematic(&SCHEMATIC.replace("Xreplica", "Xrep")).is_err());
        assert!(StudyNetlist::schematic(&SCHEMATIC.replace("XM4 IFP RFN", "XM4 IFP VG")).is_err());
        assert!(StudyNetlist::schematic("").is_err());
    }

    #[test]
    fn the_extraction_loses_its_two_replica_devices_whichever_way_they_are_written() {
        let netlist = StudyNetlist::extracted(EXTRACTED).unwrap();
        assert!(!netlist.text.contains("X3 ") && !netlist.text.contains("X73 "));
        assert!(netlist.text.contains("X18 ") && netlist.text.contains("C1 ") && netlist.text.contains("\n+ ad=1"));
        let ends: Vec<(&str, &str)> = netlist.devices.iter().map(|d| (d.if_node.as_str(), d.lo_node.as_str())).collect();
        assert_eq!(ends, vec![("ifn", "lop"), ("ifp", "lon"), ("ifp", "lop"), ("ifn", "lon")]);
        assert_eq!(netlist.devices[3].path, "xdut.x4");
        assert!(StudyNetlist::extracted(&EXTRACTED.replace("X73 LOP VG VG", "X73 LOP VG LON")).is_err());
        assert!(StudyNetlist::extracted(&EXTRACTED.replace("X2 LOP RFP IFP", "X2 LOP RFP VSS")).is_err());
        assert!(StudyNetlist::extracted(".subckt other A\n.ends\n").is_err());
        assert!(StudyNetlist::extracted(&EXTRACTED.replace("ad=1 pd=6 as=1 ps=6 w=6.125 l=0.25 m=8\nX4", "ad=1 pd=6\nX4")).is_err());
    }
}
