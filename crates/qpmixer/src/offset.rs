use std::fmt::Write;
use std::fs;
use std::path::Path;

use rxcells::pending::{Figure, Miss};
use rxcells::sizing::spice;
use rxcells::{Error, Result};

pub const OFFSET_DECK: &str = "benches/offset.sp";
pub const CORNERS: [&str; 3] = ["tt", "ss_cold", "ff_hot"];
pub const SAMPLES: usize = 40;
pub const OFFSET_BOUND: f64 = 0.2; // measured 3 sigma against the sizing's, relative
pub const GAIN_BOUND_DB: f64 = 0.3; // offset bench's nominal gain against the gain bench's 10 MHz tone
pub const REPLICA_BUDGET_DB: f64 = 0.5; // 3 sigma of the gain over the samples
pub const OFFSET_MARGIN: f64 = 2.0; // percentage points that a listed offset miss may stray from its row
pub const GAIN_MARGIN_DB: f64 = 0.02; // that a listed gain miss may stray from its row

fn spread_error(message: impl Into<String>) -> Error {
    Error::sizing(message.into())
}

/// The offset and gain of each mismatch sample at one corner, as signoff's runs printed them
#[derive(Clone, Debug, PartialEq)]
pub struct Samples {
    pub offsets_mv: Vec<f64>,
    pub gains_db: Vec<f64>,
}

impl Samples {
    /// Reads SAMPLES runs of the offset bench from signoff's output folder
    pub fn read(out: &Path, corner: &str) -> Result<Samples> {
        let mut samples = Samples { offsets_mv: Vec::new(), gains_db: Vec::new() };
        for sample in 1..=SAMPLES {
            let log = out.join("spec").join("offset").join(format!("{corner}_sample_{sample}")).join("command.log");
            let text = fs::read_to_string(&log).map_err(|e| spread_error(format!("{}: {e}", log.display())))?;
            let printed = spice::values(&text).map_err(|e| spread_error(format!("{}: {e}", log.display())))?;
            let take = |name| spice::take(&printed, name).map_err(|e| spread_error(format!("{}: {e}", log.display())));
            samples.offsets_mv.push(take("if_offset_mv")?);
            samples.gains_db.push(take("conv_gain_db")?);
        }
        Ok(samples)
    }
}

pub fn mean(values: &[f64]) -> f64 {
    values.iter().sum::<f64>() / values.len() as f64
}

pub fn least(values: &[f64]) -> f64 {
    values.iter().copied().fold(f64::INFINITY, f64::min)
}

/// Three times the sample standard deviation, as signoff takes it
pub fn three_sigma(values: &[f64]) -> Result<f64> {
    if values.len() < 2 {
        return Err(spread_error("a spread needs two values or more"));
    }
    let centre = mean(values);
    let variance = values.iter().map(|value| (value - centre).powi(2)).sum::<f64>() / (values.len() - 1) as f64;
    Ok(3.0 * variance.sqrt())
}

/// One corner's figures against their references
#[derive(Clone, Debug, PartialEq)]
pub struct Comparison {
    pub corner: String,
    pub offset_mv: f64,          // 3 sigma over the samples
    pub estimate_mv: f64,        // 3 sigma by the budget's formula at the benches' resistance
    pub direct_mv: f64,          // 3 sigma from the quad's gm(t) at temperature, for reading only
    pub gain_spread_db: f64,     // 3 sigma over the samples
    pub replica_loss_db: f64,    // the sizing's replica 3 sigma loss, for reading only
    pub nominal_gain_db: f64,    // the offset bench without mismatch, 10 MHz
    pub bench_gain_db: f64,      // the gain bench's 10 MHz tone
    pub least_gain_db: f64,      // over the samples
}

impl Comparison {
    /// Each figure past its bound, named offset.CORNER.FIGURE for the list of what is not met
    pub fn misses(&self) -> Vec<Miss> {
        let mut misses = Vec::new();
        let corner = &self.corner;
        let error = (self.offset_mv / self.estimate_mv - 1.0) * 100.0;
        if !(error.abs() <= OFFSET_BOUND * 100.0) {
            misses.push(Miss::new(
                format!("offset.{corner}.offset"),
                Figure::at_most(error.abs(), OFFSET_BOUND * 100.0, "%"),
                OFFSET_MARGIN,
                format!(
                    "offset 3 sigma {:.2} mV over the samples against {:.2} mV by the budget's formula ({error:+.1}%)",
                    self.offset_mv, self.estimate_mv
                ),
            ));
        }
        if !(self.gain_spread_db <= REPLICA_BUDGET_DB) {
            misses.push(Miss::new(
                format!("offset.{corner}.gain_spread"),
                Figure::at_most(self.gain_spread_db, REPLICA_BUDGET_DB, "dB"),
                GAIN_MARGIN_DB,
                "gain 3 sigma over the samples, past the replica budget",
            ));
        }
        let apart = self.nominal_gain_db - self.bench_gain_db;
        if !(apart.abs() <= GAIN_BOUND_DB) {
            misses.push(Miss::new(
                format!("offset.{corner}.nominal_gain"),
                Figure::at_most(apart.abs(), GAIN_BOUND_DB, "dB"),
                GAIN_MARGIN_DB,
                format!(
                    "the offset bench's nominal gain {:.3} dB against the gain bench's 10 MHz tone {:.3} dB",
                    self.nominal_gain_db, self.bench_gain_db
                ),
            ));
        }
        misses
    }
}

pub fn table(rows: &[Comparison]) -> String {
    let mut out = String::from(
        "| corner | offset 3 sigma, samples (mV) | budget formula (mV) | difference | from gm(t), card resistance (mV) | gain 3 sigma, samples (dB) | replica loss, sizing, card resistance (dB) | least gain, samples (dB) | nominal gain, offset bench (dB) | gain bench, 10 MHz (dB) | difference (dB) |\n",
    );
    out.push_str("|---|---|---|---|---|---|---|---|---|---|---|\n");
    for row in rows {
        writeln!(
            out,
            "| {} | {:.2} | {:.2} | {:+.1}% | {:.2} | {:.3} | {:.2} | {:.3} | {:.3} | {:.3} | {:+.3} |",
            row.corner,
            row.offset_mv,
            row.estimate_mv,
            (row.offset_mv / row.estimate_mv - 1.0) * 100.0,
            row.direct_mv,
            row.gain_spread_db,
            row.replica_loss_db,
            row.least_gain_db,
            row.nominal_gain_db,
            row.bench_gain_db,
            row.nominal_gain_db - row.bench_gain_db
        )
        .unwrap();
    }
    out
}

/// The gain bench's 10 MHz tone at a corner and 0.40 V of LO, from signoff's run
pub fn bench_gain(out: &Path, corner: &str) -> Result<f64> {
    let log = out.join("spec").join("gain").join(corner).join("run.log");
    let text = fs::read_to_string(&log).map_err(|e| spread_error(format!("{}: {e}", log.display())))?;
    let printed = spice::values(&text).map_err(|e| spread_error(format!("{}: {e}", log.display())))?;
    spice::take(&printed, "conv_gain_10_db").map_err(|e| spread_error(format!("{}: {e}", log.display())))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(offset_mv: f64, gain_spread_db: f64, nominal_gain_db: f64) -> Comparison {
        Comparison {
            corner: "tt".into(),
            offset_mv,
            estimate_mv: 10.0,
            direct_mv: 9.5,
            gain_spread_db,
            replica_loss_db: 0.37,
            nominal_gain_db,
            bench_gain_db: 13.0,
            least_gain_db: 12.5,
        }
    }

    #[test]
    fn three_sigma_by_hand() {
        // deviations of -1, 0 and 1 about 2: sample variance 1
        assert!((three_sigma(&[1.0, 2.0, 3.0]).unwrap() - 3.0).abs() < 1e-12);
        assert!(three_sigma(&[1.0]).is_err());
    }

    #[test]
    fn least_in_both_orders() {
        assert_eq!(least(&[13.2, 12.9, 13.4]), 12.9);
        assert_eq!(least(&[12.9, 13.4, 13.2]), 12.9);
        assert_eq!(least(&[13.4, 13.2, 12.9]), 12.9);
    }

    #[test]
    fn offset_just_inside_and_past_both_ends() {
        assert!(row(11.99, 0.4, 13.0).misses().is_empty());
        assert!(row(8.01, 0.4, 13.0).misses().is_empty());
        assert_eq!(row(12.01, 0.4, 13.0).misses().len(), 1);
        assert_eq!(row(7.99, 0.4, 13.0).misses().len(), 1);
    }

    #[test]
    fn gain_spread_and_nominal_gain_just_past() {
        assert!(row(10.0, 0.499, 13.0).misses().is_empty());
        assert_eq!(row(10.0, 0.501, 13.0).misses()[0].name, "offset.tt.gain_spread");
        assert!(row(10.0, 0.4, 13.299).misses().is_empty());
        assert!(row(10.0, 0.4, 12.701).misses().is_empty());
        assert_eq!(row(10.0, 0.4, 13.301).misses()[0].name, "offset.tt.nominal_gain");
        let under = &row(10.0, 0.4, 12.699).misses()[0];
        assert!((under.figure.value - 0.301).abs() < 1e-9 && under.figure.bound == GAIN_BOUND_DB);
    }

    fn signoff_folder(name: &str, logs: &[(usize, &str)]) -> std::path::PathBuf {
        let out = std::env::temp_dir().join(format!("qpmixer_offset_{name}_{}", std::process::id()));
        let _ = fs::remove_dir_all(&out);
        for sample in 1..=SAMPLES {
            let folder = out.join("spec").join("offset").join(format!("tt_sample_{sample}"));
            fs::create_dir_all(&folder).unwrap();
            let text = logs.iter().find(|(index, _)| *index == sample).map(|(_, text)| text.to_string()).unwrap_or_else(|| {
                format!("vg_early = 1.1e-01 from= 1e-07 to= 1.5e-07\nif_offset_mv = {}\nconv_gain_db = 13.2\n", sample as f64 * 0.1)
            });
            if text != "absent" {
                fs::write(folder.join("command.log"), text).unwrap();
            }
        }
        out
    }

    #[test]
    fn reads_every_sample() {
        let out = signoff_folder("whole", &[]);
        let samples = Samples::read(&out, "tt").unwrap();
        assert_eq!(samples.offsets_mv.len(), SAMPLES);
        assert!((samples.offsets_mv[39] - 4.0).abs() < 1e-12);
        assert!(Samples::read(&out, "ss_cold").unwrap_err().to_string().contains("ss_cold_sample_1"));
        fs::remove_dir_all(out).unwrap();
    }

    #[test]
    fn refuses_missing_garbled_and_doubled_samples() {
        for (name, text, says) in [
            ("absent", "absent", "tt_sample_7"),
            ("garbled", "if_offset_mv = about 3\nconv_gain_db = 13.2\n", "not a number"),
            ("doubled", "if_offset_mv = 1\nif_offset_mv = 2\nconv_gain_db = 13.2\n", "twice"),
            ("no_gain", "if_offset_mv = 1\n", "conv_gain_db"),
        ] {
            let out = signoff_folder(name, &[(7, text)]);
            let error = Samples::read(&out, "tt").unwrap_err().to_string();
            assert!(error.contains(says), "{name}: {error}");
            fs::remove_dir_all(out).unwrap();
        }
    }
}
