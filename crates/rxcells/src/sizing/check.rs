use std::fmt::Write;
use std::path::Path;

use crate::error::{Error, Result};
use crate::pending::{Figure, Miss};
use crate::sizing::fit::{self, check_geometry, polarity, short_name, FitRow, FLAVOURS, VDS_REF};
use crate::sizing::spice::{self, Corner};

pub const IC_POINTS: [f64; 3] = [0.1, 1.0, 10.0];
pub const VBS_POINTS: [f64; 4] = [-0.2, 0.0, 0.2, 0.4];
pub const GM_ID_BOUND: f64 = 0.10; // relative
pub const SHIFT_BOUND: f64 = 0.005; // V
pub const GM_ID_MARGIN: f64 = 1.0; // percentage points that a listed gm/ID miss may stray from its row
pub const SHIFT_MARGIN: f64 = 0.5; // mV that a listed shift miss may stray from its row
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

/// The figure of a case past its bound, named fit.FLAVOUR.KIND.POINT for the list of what is not met
pub fn miss(case: &Case) -> Option<Miss> {
    if case.passes() {
        return None;
    }
    let name = format!("fit.{}.{}.{}", case.flavour, case.kind.name(), case.point);
    Some(match case.kind {
        Kind::GmOverId => Miss::new(
            name,
            Figure::at_most(100.0 * case.error().abs(), 100.0 * GM_ID_BOUND, "%"),
            GM_ID_MARGIN,
            format!("gm/ID {:.2} /V by equation 2.3 against {:.2} /V simulated at tt", case.predicted, case.simulated),
        ),
        Kind::VthShift => Miss::new(
            name,
            Figure::at_most(1e3 * case.error().abs(), 1e3 * SHIFT_BOUND, "mV"),
            SHIFT_MARGIN,
            format!("shift {:+.1} mV by the body law against {:+.1} mV simulated at tt", 1e3 * case.predicted, 1e3 * case.simulated),
        ),
    })
}

/// The table of cases, and the misses among them
pub fn judge(cases: &[Case]) -> (String, Vec<Miss>) {
    let mut table = String::from("| flavour | figure | point | predicted | simulated | error | result |\n|---|---|---|---|---|---|---|\n");
    let mut misses = Vec::new();
    for case in cases {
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
        let result = match miss(case) {
            None => "pass",
            Some(miss) => {
                misses.push(miss);
                "miss"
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
    (table, misses)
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
    fn misses_are_named_and_measured() {
        let cases = vec![case(Kind::GmOverId, 14.21, 10.0), case(Kind::VthShift, -0.0551, -0.050), case(Kind::VthShift, 0.0, 0.0)];
        let (table, misses) = judge(&cases);
        assert_eq!(misses.len(), 2);
        assert!(table.contains("| miss |") && table.contains("| pass |"));
        assert_eq!(misses[0].name, "fit.nfet_01v8_lvt.gm_id.1");
        assert!((misses[0].figure.value - 42.1).abs() < 1e-9 && misses[0].figure.bound == 10.0 && misses[0].figure.unit == "%");
        assert_eq!(misses[1].name, "fit.nfet_01v8_lvt.vth_shift.1");
        assert!((misses[1].figure.value - 5.1).abs() < 1e-9 && misses[1].figure.unit == "mV");
        // a prediction under the simulation misses by the same magnitude
        let under = miss(&case(Kind::GmOverId, 5.79, 10.0)).unwrap();
        assert!((under.figure.value - 42.1).abs() < 1e-9, "{under:?}");
        assert!(miss(&case(Kind::GmOverId, 10.99, 10.0)).is_none());
    }
}
