use std::fmt::Write;
use std::path::Path;

use crate::error::{Error, Result};
use crate::sizing::fit::{self, check_geometry, polarity, short_name, FitRow, FLAVOURS, VDS_REF};
use crate::sizing::spice::{self, Corner};

pub const IC_POINTS: [f64; 3] = [0.1, 1.0, 10.0];
pub const VBS_POINTS: [f64; 4] = [-0.2, 0.0, 0.2, 0.4];
pub const GM_ID_BOUND: f64 = 0.10; // relative
pub const SHIFT_BOUND: f64 = 0.005; // V
const LOOP_SETTLED: f64 = 1e-3; // relative drain-current error of a held operating point

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    GmOverId,
    VthShift,
}

impl Kind {
    pub fn name(self) -> &'static str {
        match self {
            Kind::GmOverId => "gm_id",
            Kind::VthShift => "vth_shift",
        }
    }
}

/// One prediction against one fresh operating point
#[derive(Clone, Debug, PartialEq)]
pub struct Case {
    pub flavour: String,
    pub kind: Kind,
    pub point: f64, // IC, or VBS in volts
    pub predicted: f64,
    pub simulated: f64,
}

impl Case {
    pub fn label(&self) -> String {
        format!("{} {} {}", self.flavour, self.kind.name(), self.point)
    }

    /// Relative error for gm/ID, volts for the shift
    pub fn error(&self) -> f64 {
        match self.kind {
            Kind::GmOverId => self.predicted / self.simulated - 1.0,
            Kind::VthShift => self.predicted - self.simulated,
        }
    }

    pub fn passes(&self) -> bool {
        let bound = match self.kind {
            Kind::GmOverId => GM_ID_BOUND,
            Kind::VthShift => SHIFT_BOUND,
        };
        self.error().abs() <= bound
    }
}

/// Fresh operating points of the check geometry. Each gm/ID point holds the drain current at
/// IC times the specific current from equation 2.1 with a current-controlled loop on the gate,
/// and each body point sits at the gate voltage of IC = 1.
pub fn check_deck(corner: &Corner, models: &str, rows: &[FitRow]) -> Result<String> {
    let mut deck = format!("EKV and body-law check at {}\n{models}.temp {}\n\n", corner.name, corner.temp);
    let mut control = String::from(".control\nop\n");
    for flavour in FLAVOURS {
        let row = fit::row(rows, &corner.name, flavour)?;
        let geometry = check_geometry(flavour);
        let sign = polarity(flavour);
        let short = short_name(flavour).replace("_", "");
        let specific = row.ekv.specific_current(geometry.w_um());
        for (index, ic) in IC_POINTS.into_iter().enumerate() {
            let name = format!("{short}i{index}");
            let vgs = row.ekv.vgs_at(ic, VDS_REF);
            writeln!(deck, "vd_{name} d_{name} 0 {}", sign * VDS_REF).unwrap();
            writeln!(deck, "vm_{name} d_{name} dm_{name} 0").unwrap();
            writeln!(deck, "{}", geometry.instance(&name, [&format!("dm_{name}"), &format!("g_{name}"), "0", "0"]))
                .unwrap();
            writeln!(deck, "i_{name} 0 g_{name} {:e}", sign * ic * specific).unwrap();
            writeln!(deck, "f_{name} g_{name} 0 vm_{name} 1").unwrap();
            writeln!(deck, ".nodeset v(g_{name})={}", sign * vgs).unwrap();
            for parameter in ["id", "gm"] {
                writeln!(control, "let {name}_{parameter} = {}", geometry.parameter(&name, parameter)).unwrap();
                writeln!(control, "print {name}_{parameter}").unwrap();
            }
            writeln!(control, "let {name}_target = {:e}\nprint {name}_target", ic * specific).unwrap();
        }
        for (index, vbs) in VBS_POINTS.into_iter().enumerate() {
            let name = format!("{short}b{index}");
            let vgs = row.ekv.vgs_at(1.0, VDS_REF);
            writeln!(deck, "vd_{name} d_{name} 0 {}", sign * VDS_REF).unwrap();
            writeln!(deck, "vg_{name} g_{name} 0 {}", sign * vgs).unwrap();
            writeln!(deck, "vb_{name} b_{name} 0 {}", sign * vbs).unwrap();
            writeln!(
                deck,
                "{}",
                geometry.instance(&name, [&format!("d_{name}"), &format!("g_{name}"), "0", &format!("b_{name}")])
            )
            .unwrap();
            writeln!(control, "let {name}_vth = {}\nprint {name}_vth", geometry.parameter(&name, "vth")).unwrap();
        }
    }
    control.push_str(".endc\n");
    Ok(deck + "\n" + &control + ".end\n")
}

/// Cases from what the check deck printed
pub fn cases(corner: &Corner, rows: &[FitRow], printed: &std::collections::BTreeMap<String, f64>) -> Result<Vec<Case>> {
    let mut out = Vec::new();
    for flavour in FLAVOURS {
        let row = fit::row(rows, &corner.name, flavour)?;
        let short = short_name(flavour).replace("_", "");
        for (index, ic) in IC_POINTS.into_iter().enumerate() {
            let name = format!("{short}i{index}");
            let id = spice::take(printed, &format!("{name}_id"))?.abs();
            let gm = spice::take(printed, &format!("{name}_gm"))?.abs();
            let target = spice::take(printed, &format!("{name}_target"))?;
            if !(id > 0.0) || ((id / target) - 1.0).abs() > LOOP_SETTLED {
                return Err(Error::sizing(format!(
                    "{} at IC {ic}: the held drain current is {id:e} A against {target:e} A",
                    short_name(flavour)
                )));
            }
            out.push(Case {
                flavour: short_name(flavour).into(),
                kind: Kind::GmOverId,
                point: ic,
                predicted: row.ekv.gm_over_id(ic),
                simulated: gm / id,
            });
        }
        let zero = VBS_POINTS.iter().position(|&vbs| vbs == 0.0).expect("VBS = 0 is a check point");
        let vth = |index: usize| spice::take(printed, &format!("{short}b{index}_vth"));
        let vth_zero = vth(zero)?;
        for (index, vbs) in VBS_POINTS.into_iter().enumerate() {
            out.push(Case {
                flavour: short_name(flavour).into(),
                kind: Kind::VthShift,
                point: vbs,
                predicted: row.body.shift(vbs),
                simulated: vth(index)? - vth_zero,
            });
        }
    }
    Ok(out)
}

pub fn run_checks(corner: &Corner, rows: &[FitRow], folder: &Path) -> Result<Vec<Case>> {
    let deck = check_deck(corner, &spice::model_lines(corner)?, rows)?;
    let printed = spice::values(&spice::run(folder, &deck)?)?;
    cases(corner, rows, &printed)
}

/// Listed misses: one label a line, then a reason after ' # '
pub fn read_misses(text: &str) -> Result<Vec<String>> {
    let mut out = Vec::new();
    for line in text.lines().map(str::trim).filter(|line| !line.is_empty() && !line.starts_with('#')) {
        let Some((label, reason)) = line.split_once(" # ") else {
            return Err(Error::sizing(format!("listed miss '{line}' gives no reason after ' # '")));
        };
        if reason.trim().is_empty() || label.split_whitespace().count() != 3 {
            return Err(Error::sizing(format!("listed miss '{line}' is not 'flavour kind point # reason'")));
        }
        out.push(label.split_whitespace().collect::<Vec<_>>().join(" "));
    }
    Ok(out)
}

/// The table of cases, and the failures: a miss that is not listed, a listed miss that now
/// passes, and a listed miss that names no case.
pub fn judge(cases: &[Case], misses: &[String]) -> (String, Vec<String>) {
    let mut table = String::from("| flavour | figure | point | predicted | simulated | error | result |\n|---|---|---|---|---|---|---|\n");
    let mut failures = Vec::new();
    for case in cases {
        let listed = misses.contains(&case.label());
        let (predicted, simulated, error) = match case.kind {
            Kind::GmOverId => (
                format!("{:.2} /V", case.predicted),
                format!("{:.2} /V", case.simulated),
                format!("{:+.1}%", 100.0 * case.error()),
            ),
            Kind::VthShift => (
                format!("{:+.1} mV", 1e3 * case.predicted),
                format!("{:+.1} mV", 1e3 * case.simulated),
                format!("{:+.1} mV", 1e3 * case.error()),
            ),
        };
        let result = match (case.passes(), listed) {
            (true, false) => "pass",
            (false, true) => "listed miss",
            (false, false) => {
                failures.push(format!("{} misses its bound and is not listed", case.label()));
                "MISS"
            }
            (true, true) => {
                failures.push(format!("{} is listed as a miss but passes", case.label()));
                "pass, listed"
            }
        };
        writeln!(
            table,
            "| {} | {} | {} | {predicted} | {simulated} | {error} | {result} |",
            case.flavour,
            case.kind.name(),
            case.point
        )
        .unwrap();
    }
    for miss in misses {
        if !cases.iter().any(|case| &case.label() == miss) {
            failures.push(format!("listed miss '{miss}' names no case"));
        }
    }
    (table, failures)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(kind: Kind, predicted: f64, simulated: f64) -> Case {
        Case { flavour: "nfet_01v8_lvt".into(), kind, point: 1.0, predicted, simulated }
    }

    #[test]
    fn gm_over_id_bound_is_ten_percent_either_way() {
        assert!(case(Kind::GmOverId, 10.99, 10.0).passes());
        assert!(!case(Kind::GmOverId, 11.01, 10.0).passes());
        assert!(case(Kind::GmOverId, 9.01, 10.0).passes());
        assert!(!case(Kind::GmOverId, 8.99, 10.0).passes());
    }

    #[test]
    fn shift_bound_is_five_millivolts_either_way() {
        assert!(case(Kind::VthShift, -0.0549, -0.050).passes());
        assert!(!case(Kind::VthShift, -0.0551, -0.050).passes());
        assert!(case(Kind::VthShift, -0.0451, -0.050).passes());
        assert!(!case(Kind::VthShift, -0.0449, -0.050).passes());
    }

    #[test]
    fn misses_are_judged() {
        let cases = vec![case(Kind::GmOverId, 20.0, 10.0), case(Kind::VthShift, 0.0, 0.0)];
        let (_, failures) = judge(&cases, &[]);
        assert_eq!(failures.len(), 1);
        let (table, failures) = judge(&cases, &["nfet_01v8_lvt gm_id 1".into()]);
        assert!(failures.is_empty() && table.contains("listed miss"));
        let (_, failures) = judge(&cases, &["nfet_01v8_lvt vth_shift 1".into()]);
        assert_eq!(failures.len(), 2, "{failures:?}");
        let (_, failures) = judge(&cases, &["nfet_01v8_lvt gm_id 1".into(), "pfet_01v8_lvt gm_id 10".into()]);
        assert_eq!(failures.len(), 1);
    }

    #[test]
    fn miss_list_needs_reasons() {
        assert_eq!(read_misses("# head\nnfet_01v8_lvt gm_id 10 # velocity saturation\n").unwrap().len(), 1);
        assert!(read_misses("nfet_01v8_lvt gm_id 10\n").is_err());
        assert!(read_misses("nfet_01v8_lvt gm_id # reason\n").is_err());
        assert!(read_misses("nfet_01v8_lvt gm_id 10 # \n").is_err());
    }
}
