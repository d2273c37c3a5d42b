use std::collections::BTreeMap;
use std::fmt::Write;

use rxcells::geom::{from_um, Nm};
use rxcells::pending::{self, Miss};
use rxcells::prims::resistor::WIDTHS;
use rxcells::prims::XhighPo;
use rxcells::sizing::kit::{res_parameter, BODY_TC1, BODY_TC2, HEAD_TC1, HEAD_TC2, RES_TNOM};
use rxcells::sizing::spice::{self, Corner};
use rxcells::{Error, Result};

use crate::sizing::{CM_WINDOW, VG_HEADROOM};

pub const CORNERS: [&str; 2] = ["ss_cold", "ff_hot"];
pub const COMPARED: (&str, f64) = ("ff_hot", 0.35); // corner and LO of the unscaled run
pub const BODY_LENGTH_OFFSET: f64 = 0.0592; // um, leff = l - 0.0592 in the card
pub const UNIT_BOUND: f64 = 0.01; // scaled unit in ngspice against the card by hand, relative
pub const UNIT_DROP: f64 = 0.01; // V across the unit in its operating point
pub const CHANGE_BOUND: f64 = 0.25; // bench's gain change against the sizing's, relative
pub const CHANGE_MARGIN: f64 = 0.02; // of the ratio, that a listed miss may stray from its row
pub const CHANGE_FLOOR_DB: f64 = 0.2; // a smaller sizing change cannot tell a halved bench change
const MODEL_PREFIX: &str = "sky130_fd_pr__res_xhigh_po";

fn netlist_error(index: usize, line: &str, why: &str) -> Error {
    Error::Netlist(format!("line {}: '{}' {why}", index + 1, line.trim()))
}

// CARD FACTORS

/// The body's resistance at `temp` over the value that ngspice 45 gives, which keeps none of
/// the body's temperature coefficients
pub fn body_factor(sheet: f64, temp: f64) -> f64 {
    let dt = temp - RES_TNOM;
    1.0 + (BODY_TC1.0 + BODY_TC1.1 * sheet) * dt + BODY_TC2 * dt * dt
}

pub fn head_factor(temp: f64) -> f64 {
    let dt = temp - RES_TNOM;
    1.0 + HEAD_TC1 * dt + HEAD_TC2 * dt * dt
}

/// The head multiplier sw_poly_head_res of a resistor corner
pub fn head_section(res: &str) -> Result<f64> {
    res_parameter(res, "sw_poly_head_res", "sw_poly_head_res")
}

/// One unit by hand from the card: body and heads, each with its own coefficients. The corner's
/// head multiplier is applied here, because hand_parts leaves it out.
pub fn card_ohms(unit: &XhighPo, sheet: f64, head_section: f64, temp: f64) -> f64 {
    let (body, heads) = unit.hand_parts(sheet);
    body * body_factor(sheet, temp) + heads * head_section * head_factor(temp)
}

// SCALING

/// One xhigh_po instance of a netlist, with its line as scaled
#[derive(Clone, Debug, PartialEq)]
pub struct Unit {
    pub line: String,
    pub model: &'static str,
    pub w: Nm,
    pub l: f64, // um, as drawn
    pub scaled_l: f64,
}

impl Unit {
    pub fn drawn(&self) -> XhighPo {
        XhighPo { w: self.w, l: from_um(self.l) }
    }
}

pub fn scaled_length(l: f64, factor: f64) -> f64 {
    BODY_LENGTH_OFFSET + (l - BODY_LENGTH_OFFSET) * factor
}

/// The line with its body length scaled by `factor`, or None for a line that holds no xhigh_po.
/// The width comes from the fixed-width model's name, and only a plain `l=` in micrometres is taken.
pub fn scale_line(index: usize, line: &str, factor: f64) -> Result<Option<Unit>> {
    let trimmed = line.trim_start();
    if trimmed.starts_with('*') || !trimmed.to_ascii_lowercase().contains(MODEL_PREFIX) {
        return Ok(None);
    }
    let words: Vec<&str> = trimmed.split_whitespace().collect();
    if !words[0].starts_with(['x', 'X']) {
        return Err(netlist_error(index, line, "names xhigh_po outside a subcircuit instance"));
    }
    let position = words.iter().position(|word| word.to_ascii_lowercase().starts_with(MODEL_PREFIX));
    if position != Some(4) {
        return Err(netlist_error(index, line, "does not give xhigh_po three nodes"));
    }
    let name = words[4].to_ascii_lowercase();
    let (w, model) = *WIDTHS
        .iter()
        .find(|(_, model)| *model == name)
        .ok_or_else(|| netlist_error(index, line, "has no width of the kit in its model name"))?;

    let mut length = None;
    let mut out: Vec<String> = words[..5].iter().map(|word| word.to_string()).collect();
    for word in &words[5..] {
        let (key, value) = word.split_once('=').ok_or_else(|| netlist_error(index, line, "has a parameter without '='"))?;
        if !key.eq_ignore_ascii_case("l") {
            out.push(word.to_string());
            continue;
        }
        if length.is_some() {
            return Err(netlist_error(index, line, "gives l twice"));
        }
        let l: f64 = value.parse().map_err(|_| netlist_error(index, line, "has an l that is not a plain number of um"))?;
        if !(l.is_finite() && l > BODY_LENGTH_OFFSET) {
            return Err(netlist_error(index, line, "has an l that leaves no body"));
        }
        let scaled = scaled_length(l, factor);
        out.push(format!("{key}={scaled:.6}"));
        length = Some((l, scaled));
    }
    let (l, scaled_l) = length.ok_or_else(|| netlist_error(index, line, "has no l"))?;
    Ok(Some(Unit { line: out.join(" "), model, w, l, scaled_l }))
}

/// A copy of a netlist, `note` first, with every xhigh_po body scaled. A netlist without one,
/// or an xhigh_po line continued on the next, cannot be scaled.
pub fn scale_netlist(text: &str, factor: f64, note: &str) -> Result<(String, Vec<Unit>)> {
    let lines: Vec<&str> = text.lines().collect();
    let mut out = format!("* {note}\n");
    let mut units = Vec::new();
    for (index, line) in lines.iter().enumerate() {
        match scale_line(index, line, factor)? {
            Some(unit) => {
                if lines.get(index + 1).is_some_and(|next| next.trim_start().starts_with('+')) {
                    return Err(netlist_error(index, line, "goes on in the next line"));
                }
                out.push_str(&unit.line);
                units.push(unit);
            }
            None => out.push_str(line),
        }
        out.push('\n');
    }
    if units.is_empty() {
        return Err(Error::Netlist("the netlist has no xhigh_po unit to scale".into()));
    }
    Ok((out, units))
}

// ONE UNIT IN NGSPICE

/// An operating point of a scaled line, its own nodes replaced
pub fn unit_deck(corner: &Corner, models: &str, unit: &Unit) -> String {
    let words: Vec<&str> = unit.line.split_whitespace().collect();
    let line = format!("xunit top 0 0 {}", words[4..].join(" "));
    format!(
        "xhigh_po unit at the card's value, {}\n{models}.temp {}\n\nvunit top 0 {UNIT_DROP}\n{line}\n\n.control\nop\nlet r_unit = {UNIT_DROP} / -i(vunit)\nprint r_unit\n.endc\n.end\n",
        corner.name, corner.temp
    )
}

#[derive(Clone, Debug, PartialEq)]
pub struct UnitCheck {
    pub corner: String,
    pub temp: f64,
    pub sheet: f64,
    pub unit: Unit,
    pub ngspice: f64,
    pub card: f64,
}

impl UnitCheck {
    pub fn deviation(&self) -> f64 {
        self.ngspice / self.card - 1.0
    }

    pub fn fails(&self) -> bool {
        !(self.deviation().abs() <= UNIT_BOUND)
    }
}

pub fn unit_table(checks: &[UnitCheck]) -> String {
    let mut out = String::from("| corner | unit | scaled l (um) | ngspice (ohm) | card by hand (ohm) | difference | bound |\n");
    out.push_str("|---|---|---|---|---|---|---|\n");
    for check in checks {
        writeln!(
            out,
            "| {} ({} C, {:.0} ohm/sq) | {}/{} um | {:.4} | {:.1} | {:.1} | {:+.3}% | {}% |",
            check.corner,
            check.temp,
            check.sheet,
            check.unit.w as f64 / 1000.0,
            check.unit.l,
            check.unit.scaled_l,
            check.ngspice,
            check.card,
            100.0 * check.deviation(),
            100.0 * UNIT_BOUND
        )
        .unwrap();
    }
    out
}

// LIMITS

/// A bound of a [[spec]] row of the limits file, found by the row's name and held to its figure
pub fn spec_bound(text: &str, name: &str, figure: &str, key: &str) -> Result<f64> {
    let mut tables: Vec<BTreeMap<String, String>> = Vec::new();
    let mut inside = false;
    for raw in text.lines() {
        let line = raw.split('#').next().unwrap_or("").trim();
        if line.starts_with('[') {
            inside = line == "[[spec]]";
            if inside {
                tables.push(BTreeMap::new());
            }
            continue;
        }
        if !inside || line.is_empty() {
            continue;
        }
        if let Some((left, right)) = line.split_once('=') {
            tables.last_mut().unwrap().insert(left.trim().to_string(), right.trim().trim_matches('"').to_string());
        }
    }
    let row = tables
        .iter()
        .find(|table| table.get("name").is_some_and(|value| value == name))
        .ok_or_else(|| Error::sizing(format!("the limits have no spec row {name}")))?;
    if row.get("figure").map(String::as_str) != Some(figure) {
        return Err(Error::sizing(format!("spec row {name} does not hold {figure}")));
    }
    let value = row.get(key).ok_or_else(|| Error::sizing(format!("spec row {name} has no {key}")))?;
    value.parse().map_err(|_| Error::sizing(format!("spec row {name}: {key} = '{value}' is not a number")))
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Bound {
    AtLeast(f64),
    AtMost(f64),
    Within(f64, f64),
}

impl Bound {
    pub fn holds(self, value: f64) -> bool {
        match self {
            Bound::AtLeast(min) => value >= min,
            Bound::AtMost(max) => value <= max,
            Bound::Within(min, max) => value >= min && value <= max,
        }
    }

    pub fn text(self) -> String {
        match self {
            Bound::AtLeast(min) => format!("at least {min}"),
            Bound::AtMost(max) => format!("at most {}", round(max)),
            Bound::Within(min, max) => format!("{min} to {max}"),
        }
    }
}

// VDD less the headroom, written without the float's tail
fn round(value: f64) -> f64 {
    (value * 1e6).round() / 1e6
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Figure {
    Gain,
    Supply,
    CommonMode,
    Gate,
}

impl Figure {
    pub const ALL: [Figure; 4] = [Figure::Gain, Figure::Supply, Figure::CommonMode, Figure::Gate];

    pub fn name(self) -> &'static str {
        match self {
            Figure::Gain => "conv_gain_db",
            Figure::Supply => "idd_ua",
            Figure::CommonMode => "if_cm_v",
            Figure::Gate => "vg_v",
        }
    }

    fn unit(self) -> &'static str {
        match self {
            Figure::Gain => "dB",
            Figure::Supply => "uA",
            Figure::CommonMode | Figure::Gate => "V",
        }
    }

    /// How far a listed miss may stray from the figure of its row
    fn margin(self) -> f64 {
        match self {
            Figure::Gain => 0.05,
            Figure::Supply => 0.5,
            Figure::CommonMode | Figure::Gate => 0.002,
        }
    }

    fn show(self, value: f64) -> String {
        match self {
            Figure::Gain => format!("{value:.3}"),
            Figure::Supply => format!("{value:.2}"),
            Figure::CommonMode | Figure::Gate => format!("{value:.4}"),
        }
    }
}

/// The specification's gain and supply rows, and the project's IF common-mode and VG goals
#[derive(Clone, Debug, PartialEq)]
pub struct Limits {
    pub gain_min: f64,   // dB
    pub supply_max: f64, // uA
    pub common_mode: (f64, f64),
    pub vg_headroom: f64, // V under VDD
}

impl Limits {
    pub fn read(text: &str) -> Result<Limits> {
        Ok(Limits {
            gain_min: spec_bound(text, "conv_gain", "gain.conv_gain_db", "min")?,
            supply_max: spec_bound(text, "supply_current", "gain.idd_ua", "max")?,
            common_mode: CM_WINDOW,
            vg_headroom: VG_HEADROOM,
        })
    }

    pub fn bound(&self, figure: Figure, vdd: f64) -> Bound {
        match figure {
            Figure::Gain => Bound::AtLeast(self.gain_min),
            Figure::Supply => Bound::AtMost(self.supply_max),
            Figure::CommonMode => Bound::Within(self.common_mode.0, self.common_mode.1),
            Figure::Gate => Bound::AtMost(vdd - self.vg_headroom),
        }
    }
}

// POINTS

#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub gain_db: f64,
    pub supply_ua: f64,
    pub common_mode_v: f64,
    pub vg_v: f64,
}

impl Figures {
    /// The four figures of a gain run; every one must have been printed
    pub fn read(printed: &BTreeMap<String, f64>) -> Result<Figures> {
        let take = |figure: Figure| spice::take(printed, figure.name());
        Ok(Figures {
            gain_db: take(Figure::Gain)?,
            supply_ua: take(Figure::Supply)?,
            common_mode_v: take(Figure::CommonMode)?,
            vg_v: take(Figure::Gate)?,
        })
    }

    pub fn get(&self, figure: Figure) -> f64 {
        match figure {
            Figure::Gain => self.gain_db,
            Figure::Supply => self.supply_ua,
            Figure::CommonMode => self.common_mode_v,
            Figure::Gate => self.vg_v,
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub corner: String,
    pub lo: f64,
    pub vdd: f64,
    pub figures: Figures,
}

impl Point {
    fn label(&self) -> String {
        format!("{} at {:.2} V of LO", self.corner, self.lo)
    }
}

/// Every figure past its bound, named card.CORNER.loLO.FIGURE for the list of what is not met
pub fn misses(limits: &Limits, points: &[Point]) -> Vec<Miss> {
    let mut out = Vec::new();
    for point in points {
        for figure in Figure::ALL {
            let value = point.figures.get(figure);
            let bound = limits.bound(figure, point.vdd);
            if bound.holds(value) {
                continue;
            }
            let unit = figure.unit();
            let held = match bound {
                Bound::AtLeast(min) => pending::Figure::at_least(value, min, unit),
                Bound::AtMost(max) => pending::Figure::at_most(value, round(max), unit),
                Bound::Within(min, _) if value < min => pending::Figure::at_least(value, min, unit),
                Bound::Within(_, max) => pending::Figure::at_most(value, max, unit),
            };
            out.push(Miss::new(
                format!("card.{}.lo{:03}.{}", point.corner, (point.lo * 100.0).round(), figure.name()),
                held,
                figure.margin(),
                format!("{} = {} {unit} against {} {unit} at the card's load, {}", figure.name(), figure.show(value), bound.text(), point.label()),
            ));
        }
    }
    out
}

/// The points of least and greatest figure, the first one on a tie
pub fn extremes(points: &[Point], figure: Figure) -> Option<(&Point, &Point)> {
    let mut found: Option<(&Point, &Point)> = None;
    for point in points {
        let value = point.figures.get(figure);
        found = Some(match found {
            None => (point, point),
            Some((least, greatest)) => (
                if value < least.figures.get(figure) { point } else { least },
                if value > greatest.figures.get(figure) { point } else { greatest },
            ),
        });
    }
    found
}

pub fn table(limits: &Limits, points: &[Point]) -> String {
    let mut out = String::from("| corner | LO a side (V) |");
    for figure in Figure::ALL {
        write!(out, " {} ({}) |", figure.name(), figure.unit()).unwrap();
    }
    out.push_str(" holds |\n|---|---|---|---|---|---|---|\n");
    for point in points {
        write!(out, "| {} | {:.2} |", point.corner, point.lo).unwrap();
        let mut holds = true;
        for figure in Figure::ALL {
            let bound = limits.bound(figure, point.vdd);
            let value = point.figures.get(figure);
            holds &= bound.holds(value);
            write!(out, " {} ({}) |", figure.show(value), bound.text()).unwrap();
        }
        writeln!(out, " {} |", if holds { "yes" } else { "no" }).unwrap();
    }

    out.push_str("\n| figure | least | at | greatest | at |\n|---|---|---|---|---|\n");
    for figure in Figure::ALL {
        if let Some((least, greatest)) = extremes(points, figure) {
            writeln!(
                out,
                "| {} ({}) | {} | {} | {} | {} |",
                figure.name(),
                figure.unit(),
                figure.show(least.figures.get(figure)),
                least.label(),
                figure.show(greatest.figures.get(figure)),
                greatest.label()
            )
            .unwrap();
        }
    }
    out
}

// GAIN CHANGE

/// The gain change from the load as ngspice gives it to the card's load, on the bench and in the sizing
#[derive(Clone, Debug, PartialEq)]
pub struct Change {
    pub bench_unscaled_db: f64,
    pub bench_scaled_db: f64,
    pub sizing_sim_db: f64,
    pub sizing_true_db: f64,
}

impl Change {
    pub fn bench(&self) -> f64 {
        self.bench_scaled_db - self.bench_unscaled_db
    }

    pub fn sizing(&self) -> f64 {
        self.sizing_true_db - self.sizing_sim_db
    }

    pub fn ratio(&self) -> f64 {
        self.bench() / self.sizing()
    }

    /// An error where the sizing's change is too small to judge or the bench's is no number; a
    /// miss named card.gain_change where the ratio lies outside 1 +- CHANGE_BOUND
    pub fn judge(&self) -> std::result::Result<Option<Miss>, String> {
        if !(self.sizing().abs() >= CHANGE_FLOOR_DB) {
            return Err(format!(
                "the sizing's gain change of {:+.3} dB is under {CHANGE_FLOOR_DB} dB, too small to hold the bench's to",
                self.sizing()
            ));
        }
        let ratio = self.ratio();
        if !ratio.is_finite() {
            return Err(format!("the bench's gain change of {:+.3} dB is no number", self.bench()));
        }
        if (ratio - 1.0).abs() <= CHANGE_BOUND {
            return Ok(None);
        }
        let figure = if ratio > 1.0 {
            pending::Figure::at_most(ratio, 1.0 + CHANGE_BOUND, "")
        } else {
            pending::Figure::at_least(ratio, 1.0 - CHANGE_BOUND, "")
        };
        Ok(Some(Miss::new(
            "card.gain_change",
            figure,
            CHANGE_MARGIN,
            format!("the bench's gain change of {:+.3} dB over the sizing's {:+.3} dB", self.bench(), self.sizing()),
        )))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const LOAD: &str = "X16 VDD IFP VSS sky130_fd_pr__res_xhigh_po_5p73 l=25";

    fn scaled(line: &str) -> Result<Option<Unit>> {
        scale_line(0, line, 1.12)
    }

    fn refused(line: &str) -> String {
        match scaled(line) {
            Err(Error::Netlist(message)) => message,
            other => panic!("'{line}' was not refused: {other:?}"),
        }
    }

    #[test]
    fn corner_parameters_of_the_kit() {
        assert!((head_section("high").unwrap() - 1.125).abs() < 1e-12);
        assert!((head_section("low").unwrap() - 0.875).abs() < 1e-12);
        assert!((rxcells::sizing::kit::sheet_resistance("high").unwrap() - 2300.0).abs() < 1e-9);
        assert!((rxcells::sizing::kit::sheet_resistance("low").unwrap() - 1700.0).abs() < 1e-9);
    }

    #[test]
    fn a_load_line_is_scaled() {
        // 0.0592 + 24.9408 x 1.12 = 27.992896 um
        let unit = scaled(LOAD).unwrap().unwrap();
        assert_eq!(unit.line, "X16 VDD IFP VSS sky130_fd_pr__res_xhigh_po_5p73 l=27.992896");
        assert_eq!((unit.w, unit.l, unit.model), (5730, 25.0, "sky130_fd_pr__res_xhigh_po_5p73"));
        let unit = scale_line(0, "XR0 P N B sky130_fd_pr__res_xhigh_po_5p73 mult=2 l=25", 0.87).unwrap().unwrap();
        assert_eq!(unit.line, "XR0 P N B sky130_fd_pr__res_xhigh_po_5p73 mult=2 l=21.757696");
    }

    #[test]
    fn the_width_comes_from_the_model_name() {
        let unit = scaled("x1 a b c SKY130_FD_PR__RES_XHIGH_PO_2P85 L=10").unwrap().unwrap();
        assert_eq!((unit.w, unit.model), (2850, "sky130_fd_pr__res_xhigh_po_2p85"));
        assert!(unit.line.ends_with("L=11.192896"), "{}", unit.line);
        assert_eq!(scaled("x1 a b c sky130_fd_pr__res_xhigh_po_0p35 l=5").unwrap().unwrap().w, 350);
    }

    #[test]
    fn other_lines_and_devices_are_left_alone() {
        let netlist = format!(
            "* qpmixer\n.subckt qpmixer IFP VDD VSS\nX0 IFN RFN LOP VSS sky130_fd_pr__nfet_01v8_lvt w=7.35 l=0.25 m=40\n{LOAD}\n\
             XD0_0 B B B rx_res_xhigh_po_w5730_l25000\n.ends\n"
        );
        let (text, units) = scale_netlist(&netlist, 1.12, "scaled").unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], "* scaled");
        assert_eq!(lines[1..4], ["* qpmixer", ".subckt qpmixer IFP VDD VSS", "X0 IFN RFN LOP VSS sky130_fd_pr__nfet_01v8_lvt w=7.35 l=0.25 m=40"]);
        assert_eq!(lines[4], "X16 VDD IFP VSS sky130_fd_pr__res_xhigh_po_5p73 l=27.992896");
        assert_eq!(lines[5..], ["XD0_0 B B B rx_res_xhigh_po_w5730_l25000", ".ends"]);
        assert_eq!(units.len(), 1);
    }

    #[test]
    fn a_line_without_l_is_refused() {
        assert!(refused("X16 VDD IFP VSS sky130_fd_pr__res_xhigh_po_5p73").contains("has no l"));
        assert!(refused("X16 VDD IFP VSS sky130_fd_pr__res_xhigh_po_5p73 mult=1").contains("has no l"));
    }

    #[test]
    fn a_garbled_l_is_refused() {
        for l in ["l=25u", "l=abc", "l=", "l={L}", "l=0.05", "l=-25", "l=nan", "l=inf"] {
            refused(&format!("X16 VDD IFP VSS sky130_fd_pr__res_xhigh_po_5p73 {l}"));
        }
        assert!(refused(&format!("{LOAD} l=26")).contains("twice"));
        refused("X16 VDD IFP VSS sky130_fd_pr__res_xhigh_po_5p73 l = 25");
    }

    #[test]
    fn an_unknown_width_is_refused() {
        for model in ["sky130_fd_pr__res_xhigh_po_7p00", "sky130_fd_pr__res_xhigh_po_5p7", "sky130_fd_pr__res_xhigh_po"] {
            assert!(refused(&format!("X16 VDD IFP VSS {model} l=25")).contains("width"), "{model}");
        }
    }

    #[test]
    fn a_line_that_cannot_be_scaled_whole_is_refused() {
        refused("X16 VDD IFP sky130_fd_pr__res_xhigh_po_5p73 l=25");
        refused("R16 VDD IFP sky130_fd_pr__res_xhigh_po_5p73 l=25");
        let continued = format!("{LOAD}\n+ mult=2\n");
        assert!(scale_netlist(&continued, 1.12, "scaled").is_err());
        assert!(scale_netlist("* no load\nX0 a b c d sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n", 1.12, "scaled").is_err());
    }

    #[test]
    fn card_values_of_one_unit_by_hand() {
        let unit = XhighPo { w: 5730, l: 25_000 };
        // body tc1 = -1.47e-3 - 5e-7 x 2300 = -2.62e-3; at -45 K 1 + 0.1179 + 0.005468 = 1.123368
        assert!((body_factor(2300.0, -20.0) - 1.1233675).abs() < 1e-9);
        assert!((body_factor(1700.0, 85.0) - 0.87052).abs() < 1e-9);
        assert!((head_factor(85.0) - 0.9274).abs() < 1e-9);
        // ss_cold: 10109.9 ohm of body x 1.123368, 53.13 ohm of heads x 1.125 x 0.993025
        assert!((card_ohms(&unit, 2300.0, 1.125, -20.0) - 11416.54).abs() < 0.05);
        // ff_hot: 7472.6 ohm x 0.87052, 53.13 ohm x 0.875 x 0.9274
        assert!((card_ohms(&unit, 1700.0, 0.875, 85.0) - 6548.14).abs() < 0.05);
    }

    #[test]
    fn the_scaled_body_reads_the_card_in_a_model_without_its_coefficients() {
        // ngspice keeps the heads' coefficients and drops the body's
        let drawn = XhighPo { w: 5730, l: 25_000 };
        for (sheet, section, temp) in [(2300.0, 1.125, -20.0), (1700.0, 0.875, 85.0)] {
            let unit = scale_line(0, LOAD, body_factor(sheet, temp)).unwrap().unwrap();
            let (body, heads) = XhighPo { w: 5730, l: from_um(unit.scaled_l) }.hand_parts(sheet);
            let ngspice = body + heads * section * head_factor(temp);
            let card = card_ohms(&drawn, sheet, section, temp);
            // the scaled length is rounded to the nanometre here, 4e-5 of it
            assert!((ngspice / card - 1.0).abs() < 1e-4, "{temp}: {ngspice} against {card}");
            assert_eq!(unit.drawn(), drawn);
        }
    }

    fn unit_check(ngspice: f64) -> UnitCheck {
        let unit = scaled(LOAD).unwrap().unwrap();
        UnitCheck { corner: "ss_cold".into(), temp: -20.0, sheet: 2300.0, unit, ngspice, card: 10000.0 }
    }

    #[test]
    fn the_unit_just_inside_and_past_a_percent() {
        assert!(!unit_check(10099.0).fails());
        assert!(!unit_check(9901.0).fails());
        assert!(unit_check(10101.0).fails());
        assert!(unit_check(9899.0).fails());
        assert!(unit_check(f64::NAN).fails());
        // a body scaled in the wrong sense at ss_cold reads about 0.79 of the card
        assert!(unit_check(7900.0).fails());
    }

    #[test]
    fn unit_deck_replaces_the_nodes() {
        let corner = Corner { name: "ss_cold".into(), process: "ss".into(), vdd: 0.4, temp: -20.0, res: "high".into(), cap: "high".into() };
        let deck = unit_deck(&corner, "* models\n", &scaled(LOAD).unwrap().unwrap());
        assert!(deck.contains("\nxunit top 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=27.992896\n"), "{deck}");
        assert!(deck.contains(".temp -20\n"));
    }

    const LIMITS: &str = "[[corner]]\nname = \"tt\"\n\n[[spec]]\nname = \"conv_gain\"\nfigure = \"gain.conv_gain_db\"\nmin = 8\n\n\
                          [[spec]]\nname = \"supply_current\"\nfigure = \"gain.idd_ua\"\nmax = 400 # uA\n";

    fn limits() -> Limits {
        Limits::read(LIMITS).unwrap()
    }

    #[test]
    fn limits_are_read_from_the_spec_rows() {
        let limits = limits();
        assert_eq!((limits.gain_min, limits.supply_max), (8.0, 400.0));
        assert!(Limits::read(&LIMITS.replace("supply_current", "supply")).is_err());
        assert!(Limits::read(&LIMITS.replace("max = 400", "maximum = 400")).is_err());
        assert!(Limits::read(&LIMITS.replace("min = 8", "min = eight")).is_err());
        assert!(Limits::read(&LIMITS.replace("gain.conv_gain_db", "gain.conv_gain_10_db")).is_err());
    }

    fn point(corner: &str, gain_db: f64, supply_ua: f64, common_mode_v: f64, vg_v: f64) -> Point {
        Point { corner: corner.into(), lo: 0.35, vdd: 0.4, figures: Figures { gain_db, supply_ua, common_mode_v, vg_v } }
    }

    fn missed(points: &[Point]) -> Vec<String> {
        misses(&limits(), points).iter().map(Miss::line).collect()
    }

    #[test]
    fn every_bound_just_inside_and_just_past() {
        let good = (10.0, 300.0, 0.1, 0.2);
        assert!(missed(&[point("ff_hot", good.0, good.1, good.2, good.3)]).is_empty());
        let inside = [
            point("a", 8.001, good.1, good.2, good.3),
            point("b", good.0, 399.9, good.2, good.3),
            point("c", good.0, good.1, 0.0501, good.3),
            point("d", good.0, good.1, 0.1999, good.3),
            point("e", good.0, good.1, good.2, 0.2999),
        ];
        assert!(missed(&inside).is_empty(), "{:?}", missed(&inside));
        let past = [
            (point("a", 7.999, good.1, good.2, good.3), "check:miss:card.a.lo035.conv_gain_db 7.999 dB, at least 8.000 dB, margin 0.05000 dB: conv_gain_db = 7.999 dB against at least 8 dB"),
            (point("b", good.0, 400.1, good.2, good.3), "check:miss:card.b.lo035.idd_ua 400.1 uA, at most 400.0 uA, margin 0.5000 uA: idd_ua = 400.10 uA against at most 400 uA"),
            (point("c", good.0, good.1, 0.0499, good.3), "check:miss:card.c.lo035.if_cm_v 0.04990 V, at least 0.05000 V, margin 0.002000 V: if_cm_v = 0.0499 V against 0.05 to 0.2 V"),
            (point("d", good.0, good.1, 0.2001, good.3), "check:miss:card.d.lo035.if_cm_v 0.2001 V, at most 0.2000 V, margin 0.002000 V: if_cm_v = 0.2001 V against 0.05 to 0.2 V"),
            (point("e", good.0, good.1, good.2, 0.3001), "check:miss:card.e.lo035.vg_v 0.3001 V, at most 0.3000 V, margin 0.002000 V: vg_v = 0.3001 V against at most 0.3 V"),
        ];
        for (point, text) in past {
            let found = missed(&[point]);
            assert_eq!(found.len(), 1, "{found:?}");
            assert!(found[0].starts_with(text), "{}", found[0]);
        }
        assert_eq!(missed(&[point("f", f64::NAN, good.1, good.2, good.3)]).len(), 1);
    }

    #[test]
    fn least_and_greatest_in_both_orders() {
        for order in [[9.0, 12.0], [12.0, 9.0]] {
            let points = [point("first", order[0], 250.0, 0.06, 0.1), point("second", order[1], 280.0, 0.19, 0.2)];
            let (least, greatest) = extremes(&points, Figure::Gain).unwrap();
            assert_eq!((least.figures.gain_db, greatest.figures.gain_db), (9.0, 12.0));
            let (least, greatest) = extremes(&points, Figure::CommonMode).unwrap();
            assert_eq!((least.corner.as_str(), greatest.corner.as_str()), ("first", "second"));
        }
        for order in [[0.3, 0.1], [0.1, 0.3]] {
            let points: Vec<Point> = order.iter().map(|vg| point("p", 10.0, 250.0, 0.1, *vg)).collect();
            let (least, greatest) = extremes(&points, Figure::Gate).unwrap();
            assert_eq!((least.figures.vg_v, greatest.figures.vg_v), (0.1, 0.3));
        }
        assert!(extremes(&[], Figure::Gain).is_none());
    }

    #[test]
    fn a_missing_figure_fails() {
        let printed: BTreeMap<String, f64> =
            [("conv_gain_db", 10.0), ("idd_ua", 260.0), ("if_cm_v", 0.1), ("vg_v", 0.2)].map(|(k, v)| (k.to_string(), v)).into();
        assert!(Figures::read(&printed).is_ok());
        for name in ["conv_gain_db", "idd_ua", "if_cm_v", "vg_v"] {
            let mut short = printed.clone();
            short.remove(name);
            let error = Figures::read(&short).unwrap_err().to_string();
            assert!(error.contains(name), "{error}");
        }
        let text = "conv_gain_db = 1.0e+01\nidd_ua = 2.6e+02\nif_cm_v = 1.0e-01\n";
        assert!(Figures::read(&spice::values(text).unwrap()).is_err());
    }

    fn change(bench: f64, sizing: f64) -> Change {
        Change { bench_unscaled_db: 11.0, bench_scaled_db: 11.0 + bench, sizing_sim_db: 11.0, sizing_true_db: 11.0 + sizing }
    }

    #[test]
    fn gain_change_within_a_quarter_of_the_sizing() {
        assert_eq!(change(-1.24, -1.0).judge(), Ok(None));
        assert_eq!(change(-0.76, -1.0).judge(), Ok(None));
        let high = change(-1.26, -1.0).judge().unwrap().unwrap();
        assert_eq!((high.name.as_str(), high.figure.sense, high.figure.bound), ("card.gain_change", pending::Sense::AtMost, 1.25));
        let low = change(-0.74, -1.0).judge().unwrap().unwrap();
        assert_eq!((low.figure.sense, low.figure.bound), (pending::Sense::AtLeast, 0.75));
        // twice, half, the wrong sense, no scaling at all
        for bench in [-2.0, -0.5, 1.0, 0.0] {
            assert!(change(bench, -1.0).judge().unwrap().is_some(), "{bench}");
        }
        assert!(change(f64::NAN, -1.0).judge().is_err());
        assert!(change(-0.1, -0.1).judge().is_err());
        assert!(change(-0.1, f64::NAN).judge().is_err());
    }
}
