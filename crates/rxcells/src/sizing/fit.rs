use std::fmt::Write;
use std::path::Path;

use crate::error::{Error, Result};
use crate::prims::Flavour;
use crate::sizing::ekv::{thermal_voltage, BodyLaw, Ekv, IC_ONE_FRACTION, PHI};
use crate::sizing::spice::{self, Corner};

pub const FLAVOURS: [Flavour; 3] = [Flavour::NfetLvt, Flavour::NfetNative, Flavour::PfetLvt];

pub const VDS_REF: f64 = 0.4; // drain-source voltage of every fit and check point, the rail
pub const VDS_LOW: f64 = 0.1; // second drain voltage of the DIBL points
pub const VBS_FIT: f64 = 0.3; // forward body bias of the body-law fit
const WEAK_POINTS: [f64; 2] = [0.25, 0.20]; // weak-inversion points, below the operating-point VTH
const SWEEP: (f64, f64, f64) = (-0.9, 1.2, 0.002); // gate sweep in the on sense, V

/// Flavour name as the kit spells it, without the library prefix
pub fn short_name(flavour: Flavour) -> &'static str {
    flavour.model().trim_start_matches("sky130_fd_pr__")
}

pub fn flavour_named(name: &str) -> Result<Flavour> {
    FLAVOURS
        .into_iter()
        .find(|flavour| short_name(*flavour) == name)
        .ok_or_else(|| Error::UnknownFlavour(name.to_string()))
}

/// +1 for an nFET, -1 for a pFET: terminal voltages are this sign times the on-sense value
pub fn polarity(flavour: Flavour) -> f64 {
    if flavour.is_p() {
        -1.0
    } else {
        1.0
    }
}

/// A device as the views write it: fingers as parallel units of the finger width
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Geometry {
    pub flavour: Flavour,
    pub finger_w_um: f64,
    pub l_um: f64,
    pub fingers: u32,
}

impl Geometry {
    pub fn w_um(&self) -> f64 {
        self.finger_w_um * self.fingers as f64
    }

    pub fn instance(&self, name: &str, nodes: [&str; 4]) -> String {
        let [d, g, s, b] = nodes;
        format!(
            "x{name} {d} {g} {s} {b} {} w={} l={} nf=1 m={units} mult={units}",
            self.flavour.model(),
            self.finger_w_um,
            self.l_um,
            units = self.fingers
        )
    }

    /// ngspice's name for an operating-point parameter of the instance
    pub fn parameter(&self, name: &str, parameter: &str) -> String {
        format!("@m.x{name}.m{}[{parameter}]", self.flavour.model())
    }
}

/// Each flavour is fitted on one finger at the width and length that the library draws it
pub fn fit_geometry(flavour: Flavour) -> Geometry {
    let (finger_w_um, l_um) = match flavour {
        Flavour::NfetLvt => (6.25, 0.25), // quad finger
        Flavour::NfetNative => (5.0, 0.5),
        Flavour::PfetLvt => (2.0, 0.35),
    };
    Geometry { flavour, finger_w_um, l_um, fingers: 1 }
}

/// Checks run on two fingers, so the width scaling of equation 2.1 is tested too
pub fn check_geometry(flavour: Flavour) -> Geometry {
    Geometry { fingers: 2, ..fit_geometry(flavour) }
}

/// Fitted parameters of one flavour at one corner
#[derive(Clone, Debug, PartialEq)]
pub struct FitRow {
    pub corner: String,
    pub flavour: Flavour,
    pub finger_w_um: f64,
    pub ekv: Ekv,
    pub vth_op: f64, // BSIM operating-point threshold at VDS_REF and VBS = 0
    pub body: BodyLaw,
}

impl FitRow {
    /// Threshold at a forward body bias from the fitted law
    pub fn vth_at(&self, vbs: f64) -> f64 {
        self.vth_op + self.body.shift(vbs)
    }
}

/// The fit deck of one corner: every flavour at its fit geometry
pub fn fit_deck(corner: &Corner, models: &str) -> String {
    let mut deck = format!("EKV and body-law fit at {}\n{models}.temp {}\n\n", corner.name, corner.temp);
    let mut control = String::from(".control\n");
    for (index, flavour) in FLAVOURS.into_iter().enumerate() {
        let geometry = fit_geometry(flavour);
        let sign = polarity(flavour);
        let name = index.to_string();
        writeln!(deck, "vd{index} d{index} 0 {}", sign * VDS_REF).unwrap();
        writeln!(deck, "vg{index} g{index} 0 0").unwrap();
        writeln!(deck, "vb{index} b{index} 0 0").unwrap();
        writeln!(deck, "{}", geometry.instance(&name, [&format!("d{index}"), &format!("g{index}"), "0", &format!("b{index}")]))
            .unwrap();
        for parameter in ["id", "gm", "vth"] {
            writeln!(control, "save {}", geometry.parameter(&name, parameter)).unwrap();
        }
    }
    let vth = |index: usize| fit_geometry(FLAVOURS[index]).parameter(&index.to_string(), "vth");
    control.push_str("op\n");
    for index in 0..FLAVOURS.len() {
        writeln!(control, "let vth{index}_b0 = {}\nprint vth{index}_b0", vth(index)).unwrap();
    }
    for (index, flavour) in FLAVOURS.into_iter().enumerate() {
        writeln!(control, "alter vb{index} dc = {}", polarity(flavour) * VBS_FIT).unwrap();
    }
    control.push_str("op\n");
    for index in 0..FLAVOURS.len() {
        writeln!(control, "let vth{index}_b1 = {}\nprint vth{index}_b1", vth(index)).unwrap();
        writeln!(control, "alter vb{index} dc = 0").unwrap();
    }
    for (index, flavour) in FLAVOURS.into_iter().enumerate() {
        let geometry = fit_geometry(flavour);
        let sign = polarity(flavour);
        let (low, high) = if sign > 0.0 { (SWEEP.0, SWEEP.1) } else { (-SWEEP.1, -SWEEP.0) };
        let id = geometry.parameter(&index.to_string(), "id");
        let gm = geometry.parameter(&index.to_string(), "gm");
        for (label, vds) in [("ref", VDS_REF), ("low", VDS_LOW)] {
            writeln!(control, "alter vd{index} dc = {}", sign * vds).unwrap();
            writeln!(control, "dc vg{index} {low} {high} {}", SWEEP.2).unwrap();
            writeln!(control, "wrdata sweep{index}_{label}.txt {id} {gm}").unwrap();
        }
        writeln!(control, "alter vd{index} dc = {}", sign * VDS_REF).unwrap();
    }
    control.push_str(".endc\n");
    deck + "\n" + &control + ".end\n"
}

/// One gate sweep in the on sense, ascending
struct Sweep {
    vgs: Vec<f64>,
    ln_id: Vec<f64>,
    gm_over_id: Vec<f64>,
}

impl Sweep {
    fn read(path: &Path, sign: f64) -> Result<Sweep> {
        let columns = spice::columns(path, 4, 100)?;
        let mut rows: Vec<(f64, f64, f64)> = (0..columns[0].len())
            .map(|row| (sign * columns[0][row], columns[1][row].abs(), columns[3][row].abs()))
            .collect();
        rows.sort_by(|a, b| a.0.total_cmp(&b.0));
        if rows.iter().any(|row| row.1 <= 0.0) {
            return Err(Error::sizing(format!("{}: a drain current of zero", path.display())));
        }
        Ok(Sweep {
            vgs: rows.iter().map(|row| row.0).collect(),
            ln_id: rows.iter().map(|row| row.1.ln()).collect(),
            gm_over_id: rows.iter().map(|row| row.2 / row.1).collect(),
        })
    }

    fn current(&self, vgs: f64) -> Result<f64> {
        Ok(interpolate(&self.vgs, &self.ln_id, vgs)?.exp())
    }

    /// First gate voltage above `from` where gm/ID falls through `target`
    fn falling_through(&self, from: f64, target: f64) -> Result<f64> {
        let start = self.vgs.iter().position(|&v| v >= from).unwrap_or(self.vgs.len());
        if start >= self.vgs.len() || self.gm_over_id[start] < target {
            return Err(Error::sizing(format!("gm/ID is already under {target:.2} /V at {from:.3} V")));
        }
        for index in start + 1..self.vgs.len() {
            let (above, below) = (self.gm_over_id[index - 1], self.gm_over_id[index]);
            if below < target {
                let fraction = (above - target) / (above - below);
                return Ok(self.vgs[index - 1] + fraction * (self.vgs[index] - self.vgs[index - 1]));
            }
        }
        Err(Error::sizing(format!("gm/ID never falls under {target:.2} /V in the sweep")))
    }
}

/// Linear interpolation in an ascending table; outside it is an error
pub fn interpolate(xs: &[f64], ys: &[f64], x: f64) -> Result<f64> {
    if xs.len() < 2 || !(xs[0] <= x && x <= xs[xs.len() - 1]) {
        return Err(Error::sizing(format!("{x} lies outside the table")));
    }
    let upper = xs.partition_point(|&value| value < x).clamp(1, xs.len() - 1);
    let (x0, x1, y0, y1) = (xs[upper - 1], xs[upper], ys[upper - 1], ys[upper]);
    Ok(y0 + (y1 - y0) * (x - x0) / (x1 - x0))
}

/// Fit of one flavour from its two sweeps and two body points.
///
/// n comes from two weak-inversion points 50 mV apart and sigma from two drain voltages at the
/// lower one, both by equation 2.4. The specific current is the drain current where gm/ID has
/// fallen to (1 - 1/e) of 1/(n UT), which is IC = 1 in equation 2.3; VT0 follows from the gate
/// voltage there.
fn fit_flavour(corner: &Corner, flavour: Flavour, folder: &Path, vth_b0: f64, vth_b1: f64) -> Result<FitRow> {
    let geometry = fit_geometry(flavour);
    let sign = polarity(flavour);
    let index = FLAVOURS.iter().position(|&f| f == flavour).unwrap();
    let reference = Sweep::read(&folder.join(format!("sweep{index}_ref.txt")), sign)?;
    let low = Sweep::read(&folder.join(format!("sweep{index}_low.txt")), sign)?;
    let ut = thermal_voltage(corner.temp);
    let context = |e: Error| Error::sizing(format!("{} at {}: {e}", short_name(flavour), corner.name));

    let (a, b) = (vth_b0 - WEAK_POINTS[0], vth_b0 - WEAK_POINTS[1]);
    let n = (b - a) / (ut * (reference.current(b).map_err(context)? / reference.current(a).map_err(context)?).ln());
    let sigma = n * ut * (reference.current(a).map_err(context)? / low.current(a).map_err(context)?).ln()
        / (VDS_REF - VDS_LOW);
    if !(n > 1.0 && n < 3.0) {
        return Err(context(Error::sizing(format!("slope factor n = {n:.3} is outside 1 to 3"))));
    }
    let vgs_one = reference.falling_through(b, IC_ONE_FRACTION / (n * ut)).map_err(context)?;
    let specific = reference.current(vgs_one).map_err(context)?;
    let vt0 = vgs_one + sigma * VDS_REF - 2.0 * n * ut * (std::f64::consts::E - 1.0).ln();
    let squares = geometry.w_um() / geometry.l_um;
    let mu_cox = specific / (2.0 * n * squares * ut * ut);
    Ok(FitRow {
        corner: corner.name.clone(),
        flavour,
        finger_w_um: geometry.finger_w_um,
        ekv: Ekv { n, sigma, vt0, mu_cox, l_um: geometry.l_um, temp: corner.temp },
        vth_op: vth_b0,
        body: BodyLaw::fit(vth_b0, VBS_FIT, vth_b1, PHI),
    })
}

/// Runs the fit deck of a corner in `folder` and fits every flavour
pub fn fit_corner(corner: &Corner, folder: &Path) -> Result<Vec<FitRow>> {
    let deck = fit_deck(corner, &spice::model_lines(corner)?);
    let printed = spice::values(&spice::run(folder, &deck)?)?;
    FLAVOURS
        .into_iter()
        .enumerate()
        .map(|(index, flavour)| {
            // BSIM4 in ngspice 45 prints a pFET's threshold as a positive magnitude
            let vth_b0 = spice::take(&printed, &format!("vth{index}_b0"))?;
            let vth_b1 = spice::take(&printed, &format!("vth{index}_b1"))?;
            fit_flavour(corner, flavour, folder, vth_b0, vth_b1)
        })
        .collect()
}

// TABLE

pub const TABLE_HEADER: &str = "corner\tflavour\tfinger_w_um\tl_um\ttemp\tn\tsigma\tvt0\tmu_cox\tvth_op\tgamma\tphi";

pub fn write_table(rows: &[FitRow]) -> String {
    let mut out = String::new();
    out.push_str("# Generated by `rxbuild fit tests/cases/sizing/ekv_fit.tsv` from ngspice 45 operating points; do not edit.\n");
    writeln!(out, "# vds = {VDS_REF} V, body law fitted at VBS = 0 and {VBS_FIT} V, on-sense voltages").unwrap();
    writeln!(out, "{TABLE_HEADER}").unwrap();
    for row in rows {
        let e = &row.ekv;
        writeln!(
            out,
            "{}\t{}\t{}\t{}\t{}\t{:.6}\t{:.6}\t{:.6}\t{:.6e}\t{:.6}\t{:.6}\t{}",
            row.corner,
            short_name(row.flavour),
            row.finger_w_um,
            e.l_um,
            e.temp,
            e.n,
            e.sigma,
            e.vt0,
            e.mu_cox,
            row.vth_op,
            row.body.gamma,
            row.body.phi
        )
        .unwrap();
    }
    out
}

pub fn read_table(text: &str) -> Result<Vec<FitRow>> {
    let mut lines = text.lines().filter(|line| !line.starts_with('#') && !line.trim().is_empty());
    if lines.next() != Some(TABLE_HEADER) {
        return Err(Error::sizing("the fit table's header is not the one that `rxbuild fit` writes"));
    }
    let mut rows = Vec::new();
    for line in lines {
        let fields: Vec<&str> = line.split('\t').collect();
        if fields.len() != 12 {
            return Err(Error::sizing(format!("fit table line '{line}' has {} fields, not 12", fields.len())));
        }
        let number = |index: usize| -> Result<f64> {
            fields[index]
                .parse::<f64>()
                .ok()
                .filter(|value| value.is_finite())
                .ok_or_else(|| Error::sizing(format!("fit table line '{line}': '{}' is not a number", fields[index])))
        };
        rows.push(FitRow {
            corner: fields[0].to_string(),
            flavour: flavour_named(fields[1])?,
            finger_w_um: number(2)?,
            ekv: Ekv {
                n: number(5)?,
                sigma: number(6)?,
                vt0: number(7)?,
                mu_cox: number(8)?,
                l_um: number(3)?,
                temp: number(4)?,
            },
            vth_op: number(9)?,
            body: BodyLaw { gamma: number(10)?, phi: number(11)? },
        });
    }
    if rows.is_empty() {
        return Err(Error::sizing("the fit table has no rows"));
    }
    Ok(rows)
}

/// The row of a flavour at a corner
pub fn row<'a>(rows: &'a [FitRow], corner: &str, flavour: Flavour) -> Result<&'a FitRow> {
    rows.iter()
        .find(|row| row.corner == corner && row.flavour == flavour)
        .ok_or_else(|| Error::sizing(format!("the fit table has no {} at {corner}", short_name(flavour))))
}
