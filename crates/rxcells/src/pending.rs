//! The list of what is not met, signoff/pending, as the project's own checks read it.
//!
//! A row is a key, white space and a reason. A miss of one of our own checks stands as a row
//! `check:miss:CHECK.ITEM` whose reason opens with its figure and bound, then ': ' and the words:
//!
//! ```text
//! check:miss:merge_tran.if   0.53 mV, at most 0.1 mV: differential IF, flat against merged
//! ```
//!
//! A check reports each figure past its bound as a [`Miss`], with the margin by which the figure
//! may stray from the row's before the row is out of date. [`judge`] holds the misses of one
//! check to the rows under its name: a miss without a row fails, a row that no miss answers
//! fails and says to remove it, and a figure that strays past the margin either way fails and
//! gives the figure to write. A check run through `rxbuild listed` prints each miss as a line
//! of the same form, with the margin after the bound (see [`Miss::line`]).

use std::collections::BTreeSet;
use std::fmt::Write;
use std::path::Path;

use crate::error::{Error, Result};

pub const PENDING: &str = "signoff/pending";

/// Every own check that can end in a listed miss, as it names its rows
pub const CHECKS: [&str; 7] = ["card", "fit", "gain", "geometry", "merge_tran", "offset", "rin"];

const MISS_PREFIX: &str = "check:miss:";

fn garbled(label: &str, detail: impl Into<String>) -> Error {
    Error::Pending(format!("{label}: {}", detail.into()))
}

// FIGURES

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    AtMost,
    AtLeast,
}

impl Sense {
    fn words(self) -> &'static str {
        match self {
            Sense::AtMost => "at most",
            Sense::AtLeast => "at least",
        }
    }
}

/// A figure and the bound it is held to, in one unit
#[derive(Clone, Debug, PartialEq)]
pub struct Figure {
    pub value: f64,
    pub bound: f64,
    pub sense: Sense,
    pub unit: String,
}

impl Figure {
    pub fn at_most(value: f64, bound: f64, unit: &str) -> Figure {
        Figure { value, bound, sense: Sense::AtMost, unit: unit.into() }
    }

    pub fn at_least(value: f64, bound: f64, unit: &str) -> Figure {
        Figure { value, bound, sense: Sense::AtLeast, unit: unit.into() }
    }

    pub fn holds(&self) -> bool {
        match self.sense {
            Sense::AtMost => self.value <= self.bound,
            Sense::AtLeast => self.value >= self.bound,
        }
    }

    /// How far `value` lies on the bad side of `reference`: positive when it is worse
    fn worse_by(&self, value: f64, reference: f64) -> f64 {
        match self.sense {
            Sense::AtMost => value - reference,
            Sense::AtLeast => reference - value,
        }
    }

    /// '0.5312 mV, at most 0.1 mV'
    pub fn statement(&self) -> String {
        format!("{}, {} {}", quantity(self.value, &self.unit), self.sense.words(), quantity(self.bound, &self.unit))
    }

    pub fn parse(text: &str) -> std::result::Result<Figure, String> {
        let (value, sense, bound) = if let Some((value, bound)) = text.split_once(", at most ") {
            (value, Sense::AtMost, bound)
        } else if let Some((value, bound)) = text.split_once(", at least ") {
            (value, Sense::AtLeast, bound)
        } else {
            return Err(format!("'{text}' is not 'FIGURE UNIT, at most BOUND UNIT' or 'at least'"));
        };
        let (value, unit) = parse_quantity(value)?;
        let (bound, bound_unit) = parse_quantity(bound)?;
        if unit != bound_unit {
            return Err(format!("'{text}' gives the figure in '{unit}' and the bound in '{bound_unit}'"));
        }
        Ok(Figure { value, bound, sense, unit })
    }
}

/// Four significant figures, and the unit: '0.5312 mV', '42.12%', '0.9800'
pub fn quantity(value: f64, unit: &str) -> String {
    let digits = if value == 0.0 || !value.is_finite() {
        4
    } else {
        (3 - value.abs().log10().floor() as i32).clamp(0, 12) as usize
    };
    let number = format!("{value:.digits$}");
    match unit {
        "" => number,
        "%" => format!("{number}%"),
        _ => format!("{number} {unit}"),
    }
}

/// A number and the unit after it, with or without a space: '0.53 mV', '42.1%', '0.98'
fn parse_quantity(text: &str) -> std::result::Result<(f64, String), String> {
    let text = text.trim();
    let split = text.find(|c: char| !(c.is_ascii_digit() || "+-.eE".contains(c))).unwrap_or(text.len());
    let (number, unit) = text.split_at(split);
    let value: f64 = number.parse().map_err(|_| format!("'{text}' does not open with a number"))?;
    if !value.is_finite() {
        return Err(format!("'{text}' is not finite"));
    }
    let unit = unit.trim();
    if unit.contains(char::is_whitespace) || unit.contains(',') || unit.contains(':') {
        return Err(format!("'{text}' has more than a number and a unit"));
    }
    Ok((value, unit.to_string()))
}

// MISSES

/// One figure of a check past its bound
#[derive(Clone, Debug, PartialEq)]
pub struct Miss {
    pub name: String, // CHECK.ITEM
    pub figure: Figure,
    pub margin: f64, // in the figure's unit, either way from the row's figure
    pub note: String,
}

impl Miss {
    pub fn new(name: impl Into<String>, figure: Figure, margin: f64, note: impl Into<String>) -> Miss {
        Miss { name: name.into(), figure, margin, note: note.into() }
    }

    /// The line that a check run through `rxbuild listed` prints:
    /// 'check:miss:merge_tran.if 0.5312 mV, at most 0.1 mV, margin 0.05 mV: words'
    pub fn line(&self) -> String {
        let mut out = format!(
            "{MISS_PREFIX}{} {}, margin {}",
            self.name,
            self.figure.statement(),
            quantity(self.margin, &self.figure.unit)
        );
        if !self.note.is_empty() {
            write!(out, ": {}", self.note).unwrap();
        }
        out
    }

    /// A line printed by a check, as [`Miss::line`] writes it
    pub fn parse_line(line: &str) -> std::result::Result<Miss, String> {
        let rest = line.trim().strip_prefix(MISS_PREFIX).ok_or_else(|| format!("'{line}' does not open with {MISS_PREFIX}"))?;
        let (name, rest) = rest.split_once(char::is_whitespace).ok_or_else(|| format!("'{line}' has no figure"))?;
        let (head, note) = rest.split_once(": ").unwrap_or((rest, ""));
        let (statement, margin) =
            head.rsplit_once(", margin ").ok_or_else(|| format!("'{line}' gives no ', margin M UNIT' after the bound"))?;
        let figure = Figure::parse(statement.trim())?;
        let (margin, unit) = parse_quantity(margin)?;
        if unit != figure.unit {
            return Err(format!("'{line}' gives the margin in '{unit}' and the figure in '{}'", figure.unit));
        }
        Ok(Miss::new(name, figure, margin, note.trim()))
    }
}

// THE LIST

#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub key: String,
    pub reason: String,
    pub line: usize,
}

/// A row `check:miss:CHECK.ITEM`, its figure and bound read from the reason
#[derive(Clone, Debug, PartialEq)]
pub struct Listed {
    pub name: String,
    pub figure: Figure,
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct List {
    pub label: String,
    pub rows: Vec<Row>,
    pub listed: Vec<Listed>,
}

fn key_is_plain(key: &str) -> bool {
    let parts: Vec<&str> = key.split(':').collect();
    (2..=3).contains(&parts.len())
        && parts.iter().all(|part| !part.is_empty() && part.chars().all(|c| c.is_ascii_alphanumeric() || "_*.+-".contains(c)))
}

impl List {
    pub fn read(path: &Path) -> Result<List> {
        let label = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|e| garbled(&label, format!("cannot be read ({e})")))?;
        List::parse(&text, &label)
    }

    /// Comment lines open with '#'. An empty file, a row without a reason, a key that is
    /// not NAME:CHECK or NAME:CHECK:ITEM, a key given twice, and a `check:miss` row without a
    /// figure past its bound or under no known check are all refused.
    pub fn parse(text: &str, label: &str) -> Result<List> {
        if text.trim().is_empty() {
            return Err(garbled(label, "is empty; a list with nothing open says so in a comment line"));
        }
        let mut rows = Vec::new();
        let mut listed = Vec::new();
        let mut keys = BTreeSet::new();
        for (index, raw) in text.lines().enumerate() {
            let number = index + 1;
            let line = raw.trim();
            if line.is_empty() || line.starts_with('#') {
                continue;
            }
            let at = |detail: String| garbled(label, format!("line {number}: {detail}"));
            let (key, reason) = line.split_once(char::is_whitespace).ok_or_else(|| at(format!("'{line}' has no reason after its key")))?;
            let reason = reason.trim();
            if !key_is_plain(key) {
                return Err(at(format!("'{key}' is not NAME:CHECK or NAME:CHECK:ITEM")));
            }
            if !keys.insert(key.to_string()) {
                return Err(at(format!("'{key}' is listed twice")));
            }
            if let Some(name) = key.strip_prefix(MISS_PREFIX) {
                let check = name.split('.').next().unwrap_or("");
                if !CHECKS.contains(&check) || !name.contains('.') {
                    return Err(at(format!("'{key}' is not check:miss:CHECK.ITEM for a check of {}", CHECKS.join(", "))));
                }
                let (statement, words) =
                    reason.split_once(": ").ok_or_else(|| at(format!("the reason of '{key}' is not 'FIGURE, at most BOUND: words'")))?;
                let figure = Figure::parse(statement.trim()).map_err(|e| at(format!("{key}: {e}")))?;
                if figure.holds() {
                    return Err(at(format!("{key}: {} holds its bound, so it is no miss", figure.statement())));
                }
                if words.trim().is_empty() {
                    return Err(at(format!("{key} says nothing after its figure")));
                }
                listed.push(Listed { name: name.to_string(), figure, line: number });
            }
            rows.push(Row { key: key.to_string(), reason: reason.to_string(), line: number });
        }
        Ok(List { label: label.to_string(), rows, listed })
    }
}

// JUDGEMENT

/// What a check's misses came to against the list: a line for each miss and row, and the
/// failures among them
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Judgement {
    pub report: String,
    pub failures: Vec<String>,
}

impl Judgement {
    pub fn into_result(self) -> Result<()> {
        if self.failures.is_empty() {
            Ok(())
        } else {
            Err(Error::Pending(self.failures.join("; ")))
        }
    }
}

/// The misses of `check` against the rows under its name
pub fn judge(list: &List, check: &str, misses: &[Miss]) -> Judgement {
    let mut out = Judgement::default();
    if !CHECKS.contains(&check) {
        out.failures.push(format!("'{check}' is no check of {}", CHECKS.join(", ")));
        return out;
    }
    let prefix = format!("{check}.");
    let mut seen = BTreeSet::new();
    for miss in misses {
        let key = format!("{MISS_PREFIX}{}", miss.name);
        let statement = miss.figure.statement();
        if !miss.name.starts_with(&prefix) || miss.name.len() == prefix.len() {
            out.failures.push(format!("{key} is not named {prefix}ITEM"));
            continue;
        }
        if !seen.insert(miss.name.clone()) {
            out.failures.push(format!("{key} is reported twice"));
            continue;
        }
        if miss.figure.holds() || !miss.figure.value.is_finite() || !(miss.margin.is_finite() && miss.margin > 0.0) {
            out.failures.push(format!("{key}: {statement} with a margin of {} is no miss that a row can list", miss.margin));
            continue;
        }
        let Some(row) = list.listed.iter().find(|row| row.name == miss.name) else {
            writeln!(out.report, "MISS {key}: {statement}, and {} has no row for it", list.label).unwrap();
            out.failures.push(format!(
                "{key}: {statement}, and {} has no row for it; mend the miss or add the row '{key}  {statement}: <what and why>'",
                list.label
            ));
            continue;
        };
        let listed = &row.figure;
        if listed.sense != miss.figure.sense || listed.unit != miss.figure.unit || !same(listed.bound, miss.figure.bound) {
            writeln!(out.report, "MISS {key}: the row holds {}, the check {statement}", listed.statement()).unwrap();
            out.failures.push(format!(
                "{key}: {} line {} states the bound as '{} {}', the check holds '{} {}'",
                list.label,
                row.line,
                listed.sense.words(),
                quantity(listed.bound, &listed.unit),
                miss.figure.sense.words(),
                quantity(miss.figure.bound, &miss.figure.unit)
            ));
            continue;
        }
        let worse = miss.figure.worse_by(miss.figure.value, listed.value);
        let margin = quantity(miss.margin, &miss.figure.unit);
        let given = quantity(listed.value, &listed.unit);
        if worse.abs() > miss.margin {
            let (how, advice) = if worse > 0.0 { ("worse", "") } else { ("better", "; write the new figure in the row") };
            writeln!(out.report, "MISS {key}: {statement}, {how} than the row's {given} by more than {margin}").unwrap();
            out.failures.push(format!(
                "{key}: {statement}, {how} than the {given} the row gives ({} line {}) by more than {margin}{advice}",
                list.label, row.line
            ));
        } else {
            writeln!(out.report, "listed miss {key}: {statement} (the row gives {given}, margin {margin})").unwrap();
        }
    }
    for row in list.listed.iter().filter(|row| row.name.starts_with(&prefix)) {
        if !misses.iter().any(|miss| miss.name == row.name) {
            let key = format!("{MISS_PREFIX}{}", row.name);
            writeln!(out.report, "PASSES {key}: the check has no such miss now").unwrap();
            out.failures.push(format!(
                "{key} ({} line {}) lists a miss that the check no longer has; remove the row",
                list.label, row.line
            ));
        }
    }
    out
}

/// '1 miss', '2 misses'
pub fn count(misses: usize) -> String {
    format!("{misses} {}", if misses == 1 { "miss" } else { "misses" })
}

/// The line of a check whose misses and rows agree
fn settled(check: &str, misses: usize, label: &str) -> String {
    if misses == 0 {
        format!("{check}: no miss, and no row under {MISS_PREFIX}{check}. in {label}")
    } else {
        format!("{check}: {}, each listed in {label}", count(misses))
    }
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs()).max(1e-12)
}

/// Judges the misses of `check` against the list, and prints the report. A check reads the
/// list before its runs, so that a bad list fails before the runs' time is spent.
pub fn hold(list: &List, check: &str, misses: &[Miss]) -> Result<()> {
    let judgement = judge(list, check, misses);
    print!("{}", judgement.report);
    if judgement.failures.is_empty() {
        println!("{}", settled(check, misses.len(), &list.label));
    }
    judgement.into_result()
}

#[cfg(test)]
mod tests {
    use super::*;

    const ROWS: &str = "\
# the list
brief:stretch:nf_dsb            the noise bench is not built yet
check:miss:merge_tran.if        0.53 mV, at most 0.1 mV: differential IF, flat against merged
check:miss:merge_tran.vg        0.64 mV, at most 0.1 mV: VG, flat against merged
check:miss:card.ss_cold.gain    7.5 dB, at least 8 dB: gain at the card's load
";

    fn list() -> List {
        List::parse(ROWS, "signoff/pending").unwrap()
    }

    fn transient(item: &str, mv: f64) -> Miss {
        Miss::new(format!("merge_tran.{item}"), Figure::at_most(mv, 0.1, "mV"), 0.05, "")
    }

    #[test]
    fn the_list_is_read() {
        let list = list();
        assert_eq!(list.rows.len(), 4);
        assert_eq!(list.listed.len(), 3);
        assert_eq!(list.listed[0].figure, Figure::at_most(0.53, 0.1, "mV"));
        assert_eq!(list.listed[2].figure, Figure::at_least(7.5, 8.0, "dB"));
        assert_eq!(list.listed[2].line, 5);
    }

    #[test]
    fn a_miss_with_its_row_passes() {
        let judgement = judge(&list(), "merge_tran", &[transient("if", 0.5312), transient("vg", 0.6401)]);
        assert!(judgement.failures.is_empty(), "{judgement:?}");
        assert!(judgement.report.contains("listed miss check:miss:merge_tran.if: 0.5312 mV, at most 0.1000 mV"));
    }

    #[test]
    fn a_miss_without_its_row_fails() {
        let judgement = judge(&list(), "merge_tran", &[transient("if", 0.53), transient("vg", 0.64), transient("other", 0.3)]);
        assert_eq!(judgement.failures.len(), 1, "{judgement:?}");
        assert!(judgement.failures[0].contains("check:miss:merge_tran.other") && judgement.failures[0].contains("has no row"));
    }

    #[test]
    fn a_row_with_no_miss_fails_and_says_to_remove_it() {
        let judgement = judge(&list(), "merge_tran", &[transient("if", 0.53)]);
        assert_eq!(judgement.failures.len(), 1, "{judgement:?}");
        assert!(judgement.failures[0].contains("check:miss:merge_tran.vg") && judgement.failures[0].contains("remove the row"));
        // no miss at all: both rows fail
        assert_eq!(judge(&list(), "merge_tran", &[]).failures.len(), 2);
        // the rows of another check are not this check's
        assert!(judge(&list(), "geometry", &[]).failures.is_empty());
    }

    #[test]
    fn two_misses_in_both_orders() {
        for misses in [[transient("if", 0.53), transient("vg", 0.64)], [transient("vg", 0.64), transient("if", 0.53)]] {
            assert!(judge(&list(), "merge_tran", &misses).failures.is_empty());
        }
        // one of the two worse than its row, in both orders: that one fails, whichever comes first
        for misses in [[transient("if", 0.60), transient("vg", 0.64)], [transient("vg", 0.64), transient("if", 0.60)]] {
            let failures = judge(&list(), "merge_tran", &misses).failures;
            assert_eq!(failures.len(), 1, "{failures:?}");
            assert!(failures[0].starts_with("check:miss:merge_tran.if:"));
        }
        let twice = judge(&list(), "merge_tran", &[transient("if", 0.53), transient("if", 0.53), transient("vg", 0.64)]);
        assert_eq!(twice.failures.len(), 1);
        assert!(twice.failures[0].contains("reported twice"));
    }

    #[test]
    fn the_margin_holds_either_way() {
        // the row gives 0.53 mV with a margin of 0.05 mV: 0.579 and 0.481 pass, 0.581 and 0.479 fail
        let vg = transient("vg", 0.64);
        for (mv, passes) in [(0.579, true), (0.581, false), (0.481, true), (0.479, false)] {
            let failures = judge(&list(), "merge_tran", &[transient("if", mv), vg.clone()]).failures;
            assert_eq!(failures.is_empty(), passes, "{mv} mV: {failures:?}");
            if !passes {
                assert!(failures[0].contains(if mv > 0.53 { "worse" } else { "better" }), "{failures:?}");
            }
        }
        // at least: 7.5 dB listed, a margin of 0.1 dB; a lower gain is worse
        let gain = |db: f64| Miss::new("card.ss_cold.gain", Figure::at_least(db, 8.0, "dB"), 0.1, "");
        assert!(judge(&list(), "card", &[gain(7.45)]).failures.is_empty());
        assert!(judge(&list(), "card", &[gain(7.39)]).failures[0].contains("worse"));
        assert!(judge(&list(), "card", &[gain(7.61)]).failures[0].contains("better"));
    }

    #[test]
    fn the_bound_must_be_the_checks() {
        let wrong = Miss::new("merge_tran.if", Figure::at_most(0.53, 0.2, "mV"), 0.05, "");
        let failures = judge(&list(), "merge_tran", &[wrong, transient("vg", 0.64)]).failures;
        assert_eq!(failures.len(), 1);
        assert!(failures[0].contains("states the bound"));
        let unit = Miss::new("merge_tran.if", Figure::at_most(0.53, 0.1, "V"), 0.05, "");
        assert_eq!(judge(&list(), "merge_tran", &[unit, transient("vg", 0.64)]).failures.len(), 1);
        let sense = Miss::new("merge_tran.if", Figure::at_least(0.05, 0.1, "mV"), 0.05, "");
        assert_eq!(judge(&list(), "merge_tran", &[sense, transient("vg", 0.64)]).failures.len(), 1);
    }

    #[test]
    fn a_figure_within_its_bound_is_no_miss() {
        let failures = judge(&list(), "merge_tran", &[transient("if", 0.09), transient("vg", 0.64)]).failures;
        assert!(failures.iter().any(|failure| failure.contains("no miss")), "{failures:?}");
        assert!(!judge(&list(), "nokit", &[]).failures.is_empty());
        let stray = Miss::new("geometry.lo", Figure::at_most(1.2, 1.0, "ohm"), 0.02, "");
        assert!(judge(&list(), "merge_tran", &[stray]).failures.iter().any(|failure| failure.contains("not named merge_tran.")));
    }

    #[test]
    fn missing_empty_and_garbled_lists_fail_and_name_the_file() {
        let folder = std::env::temp_dir().join(format!("rxcells_pending_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let missing = folder.join("pending");
        let error = List::read(&missing).unwrap_err().to_string();
        assert!(error.contains(&missing.display().to_string()) && error.contains("cannot be read"), "{error}");
        std::fs::write(&missing, "").unwrap();
        let error = List::read(&missing).unwrap_err().to_string();
        assert!(error.contains(&missing.display().to_string()) && error.contains("is empty"), "{error}");
        std::fs::write(&missing, " \n\n").unwrap();
        assert!(List::read(&missing).unwrap_err().to_string().contains("is empty"));
        // a list with nothing open says so in a comment, and holds no row
        std::fs::write(&missing, "# nothing is open\n").unwrap();
        assert!(List::read(&missing).unwrap().rows.is_empty());
        std::fs::remove_dir_all(&folder).unwrap();

        let refused = [
            "brief:stretch:nf_dsb\n",                                                    // no reason
            "brief stretch nf_dsb the bench\n",                                          // no key
            "a:b:c:d reason\n",                                                          // four parts
            "brief:x reason\nbrief:x again\n",                                           // twice
            "check:miss:merge_tran.if 0.53 mV at most 0.1 mV: words\n",                  // no comma
            "check:miss:merge_tran.if 0.53 mV, at most 0.1 V: words\n",                  // two units
            "check:miss:merge_tran.if 0.53 mV, at most 0.1 mV\n",                        // no words
            "check:miss:merge_tran.if 0.53 mV, at most 0.1 mV:   \n",                    // empty words
            "check:miss:merge_tran.if 0.05 mV, at most 0.1 mV: within its bound\n",      // no miss
            "check:miss:nokit.if 0.53 mV, at most 0.1 mV: no such check\n",              // unknown check
            "check:miss:merge_tran 0.53 mV, at most 0.1 mV: no item\n",                  // no item
            "check:miss:* a miss of one of the project's own checks\n",                  // the lock's wildcard
            "check:miss:merge_tran.if about half a millivolt, at most 0.1 mV: words\n",  // no number
        ];
        for text in refused {
            let error = List::parse(text, "signoff/pending").unwrap_err().to_string();
            assert!(error.contains("signoff/pending: line "), "{text}: {error}");
        }
    }

    #[test]
    fn lines_of_a_check_read_back() {
        let miss = Miss::new("merge_tran.if", Figure::at_most(0.53123, 0.1, "mV"), 0.05, "differential IF");
        assert_eq!(miss.line(), "check:miss:merge_tran.if 0.5312 mV, at most 0.1000 mV, margin 0.05000 mV: differential IF");
        let back = Miss::parse_line(&miss.line()).unwrap();
        assert_eq!(back.name, "merge_tran.if");
        assert!((back.figure.value - 0.5312).abs() < 1e-12 && back.margin == 0.05 && back.note == "differential IF");
        let percent = Miss::new("fit.nfet_01v8_lvt.gm_id.10", Figure::at_most(42.1234, 10.0, "%"), 1.0, "");
        assert_eq!(Miss::parse_line(&percent.line()).unwrap().figure, Figure::at_most(42.12, 10.0, "%"));
        for bad in [
            "check:miss:merge_tran.if 0.53 mV, at most 0.1 mV",
            "check:miss:merge_tran.if 0.53 mV, at most 0.1 mV, margin 0.05 V",
            "check:miss:merge_tran.if",
            "miss merge_tran.if 0.53 mV, at most 0.1 mV, margin 0.05 mV",
        ] {
            assert!(Miss::parse_line(bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn quantities_keep_four_figures() {
        assert_eq!(quantity(0.53123, "mV"), "0.5312 mV");
        assert_eq!(quantity(42.123, "%"), "42.12%");
        assert_eq!(quantity(1234.4, "uA"), "1234 uA");
        assert_eq!(quantity(0.98, ""), "0.9800");
        assert_eq!(parse_quantity("42.1%").unwrap(), (42.1, "%".to_string()));
        assert_eq!(parse_quantity("-1.05 dB").unwrap(), (-1.05, "dB".to_string()));
        assert!(parse_quantity("1.0 m V").is_err());
    }
}
