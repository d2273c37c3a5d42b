use std::collections::{BTreeMap, HashMap};
use std::fmt;
use std::fs;
use std::path::Path;

use rxcells::{Error, Result};

pub const FLAT: &str = "build/extracted/qpmixer.spice";
pub const MERGED: &str = "build/extracted/qpmixer_merged.spice";

// the means carry rounding near 1e-16 relative, so 1e-9 is exact for these sums
const TOLERANCE: f64 = 1e-9;

fn netlist_error<T>(message: impl Into<String>) -> Result<T> {
    Err(Error::Netlist(message.into()))
}

/// A kit transistor line, one finger as Magic writes it or a merged device
#[derive(Clone, Debug, PartialEq)]
pub struct Mos {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub model: String,
    pub parameters: Vec<(String, String)>, // as written, in order
    pub w: f64,
    pub l: f64,
    pub drain_area: f64,
    pub drain_perimeter: f64,
    pub source_area: f64,
    pub source_perimeter: f64,
    pub m: Option<u64>,
    pub mult: Option<u64>,
}

impl Mos {
    /// The number of fingers that the line stands for
    fn fingers(&self) -> std::result::Result<u64, String> {
        match (self.m, self.mult) {
            (Some(m), Some(mult)) if m != mult => Err(format!("{} has m={m} and mult={mult}", self.name)),
            (m, mult) => Ok(m.or(mult).unwrap_or(1)),
        }
    }

    fn group(&self, subckt: &str) -> Group {
        let ends = if self.drain <= self.source {
            (self.drain.clone(), self.source.clone())
        } else {
            (self.source.clone(), self.drain.clone())
        };
        Group {
            subckt: subckt.to_string(),
            model: self.model.clone(),
            w: self.w.to_bits(),
            l: self.l.to_bits(),
            gate: self.gate.clone(),
            body: self.body.clone(),
            ends,
        }
    }
}

/// Fingers that may be merged: model, w, l, gate and body alike, and drain and source alike as
/// an unordered pair
#[derive(Clone, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
struct Group {
    subckt: String,
    model: String,
    w: u64, // bits of the f64, compared exactly
    l: u64,
    gate: String,
    body: String,
    ends: (String, String),
}

impl fmt::Display for Group {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            f,
            "{} w={} l={} gate {} body {} between {} and {} in {}",
            self.model,
            f64::from_bits(self.w),
            f64::from_bits(self.l),
            self.gate,
            self.body,
            self.ends.0,
            self.ends.1,
            self.subckt
        )
    }
}

#[derive(Clone, Debug, PartialEq)]
enum Element {
    Blank,
    Comment,
    Subckt(Vec<String>),
    Ends,
    End,
    Mos(Mos),
    Resistor,
    Capacitor { nets: [String; 2], value: f64 },
}

/// One line of the netlist with its continuation lines
#[derive(Clone, Debug, PartialEq)]
struct Line {
    number: usize,
    text: String,   // exactly as written, continuation lines included
    joined: String, // continuation lines appended to the first
    subckt: String,
    element: Element,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Netlist {
    pub source: String,
    lines: Vec<Line>,
}

/// A number as SPICE writes it, with an optional scale suffix (4.7196k, 2meg, 1.5f)
pub fn number(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let bytes = lower.as_bytes();
    let mut end = 0;
    if end < bytes.len() && (bytes[end] == b'+' || bytes[end] == b'-') {
        end += 1;
    }
    let digits_start = end;
    while end < bytes.len() && (bytes[end].is_ascii_digit() || bytes[end] == b'.') {
        end += 1;
    }
    let mantissa = &lower[..end];
    if !lower[digits_start..end].bytes().any(|byte| byte.is_ascii_digit()) || mantissa.matches('.').count() > 1 {
        return None;
    }

    // an exponent needs a digit, so the e of "1e" is no exponent
    let mut exponent = 0;
    if end < bytes.len() && bytes[end] == b'e' {
        let mut after = end + 1;
        if after < bytes.len() && (bytes[after] == b'+' || bytes[after] == b'-') {
            after += 1;
        }
        let digits = after;
        while after < bytes.len() && bytes[after].is_ascii_digit() {
            after += 1;
        }
        if after > digits {
            exponent = lower[end + 1..after].parse::<i32>().ok()?;
            end = after;
        }
    }

    // the suffix moves the exponent, so 4.7196k reads exactly as 4.7196e3 would
    let shift = match &lower[end..] {
        "" => 0,
        "t" => 12,
        "g" => 9,
        "meg" => 6,
        "k" => 3,
        "m" => -3,
        "u" => -6,
        "n" => -9,
        "p" => -12,
        "f" => -15,
        _ => return None,
    };
    let value: f64 = format!("{mantissa}e{}", exponent + shift).parse().ok()?;
    value.is_finite().then_some(value)
}

fn is_mos_model(model: &str) -> bool {
    model.starts_with("sky130_fd_pr__nfet_") || model.starts_with("sky130_fd_pr__pfet_")
}

fn is_resistor_model(model: &str) -> bool {
    model.starts_with("sky130_fd_pr__res_xhigh_po")
}

/// An X line: a kit transistor or an xhigh_po resistor, anything else refused
fn instance(words: &[&str]) -> std::result::Result<Element, String> {
    let name = words[0];
    let split = words.iter().position(|word| word.contains('=')).unwrap_or(words.len());
    let (head, tail) = words.split_at(split);
    if head.len() < 3 {
        return Err(format!("truncated or garbled, {name} has no nets and model"));
    }
    let model = head[head.len() - 1];
    let nets = &head[1..head.len() - 1];
    let mos = is_mos_model(model);
    if !mos && !is_resistor_model(model) && tail.is_empty() {
        return Err(format!("truncated or garbled, {name} ends at {model} with no parameters and no kit model"));
    }
    if !mos && !is_resistor_model(model) {
        return Err(format!(
            "unknown element {name}, its model {model} is neither a sky130_fd_pr nfet or pfet nor an xhigh_po resistor"
        ));
    }

    let mut parameters: Vec<(String, String)> = Vec::new();
    let mut values: HashMap<String, f64> = HashMap::new();
    for word in tail {
        let Some((key, value)) = word.split_once('=') else {
            return Err(format!("truncated or garbled, '{word}' after the parameters of {name}"));
        };
        let Some(parsed) = number(value) else {
            return Err(format!("truncated or garbled, {name} has {word}, which is not a number"));
        };
        let lower = key.to_ascii_lowercase();
        let known: &[&str] = if mos { &["ad", "pd", "as", "ps", "w", "l", "m", "mult"] } else { &["l"] };
        if !known.contains(&lower.as_str()) {
            return Err(format!("{name} has the unknown parameter {key}"));
        }
        if values.insert(lower, parsed).is_some() {
            return Err(format!("truncated or garbled, {name} gives {key} twice"));
        }
        parameters.push((key.to_string(), value.to_string()));
    }

    if !mos {
        if nets.len() != 3 {
            return Err(format!("truncated or garbled, the resistor {name} needs three nets, found {}", nets.len()));
        }
        if !values.contains_key("l") {
            return Err(format!("the resistor {name} has no l"));
        }
        return Ok(Element::Resistor);
    }

    if nets.len() != 4 {
        return Err(format!("truncated or garbled, the transistor {name} needs four nets, found {}", nets.len()));
    }
    let take = |key: &str| values.get(key).copied().ok_or_else(|| format!("the transistor {name} has no {key}"));
    let count = |key: &str| match values.get(key) {
        None => Ok(None),
        Some(&value) if value >= 1.0 && value.fract() == 0.0 => Ok(Some(value as u64)),
        Some(value) => Err(format!("truncated or garbled, {name} has {key}={value}, not a whole number of fingers")),
    };
    Ok(Element::Mos(Mos {
        name: name.to_string(),
        drain: nets[0].to_string(),
        gate: nets[1].to_string(),
        source: nets[2].to_string(),
        body: nets[3].to_string(),
        model: model.to_string(),
        w: take("w")?,
        l: take("l")?,
        drain_area: take("ad")?,
        drain_perimeter: take("pd")?,
        source_area: take("as")?,
        source_perimeter: take("ps")?,
        m: count("m")?,
        mult: count("mult")?,
        parameters,
    }))
}

impl Netlist {
    pub fn read(path: &Path) -> Result<Netlist> {
        let text = fs::read_to_string(path).or_else(|e| netlist_error(format!("{}: {e}", path.display())))?;
        Netlist::parse(&text, &path.display().to_string())
    }

    pub fn parse(text: &str, source: &str) -> Result<Netlist> {
        // CONTINUATION LINES
        let mut gathered: Vec<(usize, String, String)> = Vec::new();
        for (index, line) in text.lines().enumerate() {
            if let Some(rest) = line.strip_prefix('+') {
                match gathered.last_mut() {
                    Some((_, text, joined)) if !joined.trim().is_empty() && !joined.trim_start().starts_with('*') => {
                        text.push('\n');
                        text.push_str(line);
                        joined.push(' ');
                        joined.push_str(rest);
                    }
                    _ => {
                        return netlist_error(format!(
                            "{source}, line {}: a continuation line with no element line before it: {line}",
                            index + 1
                        ))
                    }
                }
            } else {
                gathered.push((index + 1, line.to_string(), line.to_string()));
            }
        }

        // ELEMENTS
        let mut lines = Vec::new();
        let mut subckt: Option<String> = None;
        for (line_number, text, joined) in gathered {
            let at = |message: String| Error::Netlist(format!("{source}, line {line_number}: {message}: {}", joined.trim()));
            let words: Vec<&str> = joined.split_whitespace().collect();
            let Some(first) = words.first() else {
                lines.push(Line { number: line_number, text, joined, subckt: subckt.clone().unwrap_or_default(), element: Element::Blank });
                continue;
            };
            let inside = subckt.clone().unwrap_or_default();
            let element = if first.starts_with('*') {
                Element::Comment
            } else if first.starts_with('.') {
                match first.to_ascii_lowercase().as_str() {
                    ".subckt" => {
                        if let Some(open) = &subckt {
                            return Err(at(format!("a .subckt inside .subckt {open}")));
                        }
                        let Some(name) = words.get(1) else { return Err(at("truncated or garbled, a .subckt with no name".into())) };
                        subckt = Some(name.to_string());
                        Element::Subckt(words[1..].iter().map(|word| word.to_string()).collect())
                    }
                    ".ends" => {
                        let Some(open) = subckt.take() else { return Err(at("a .ends with no .subckt open".into())) };
                        if words.get(1).is_some_and(|name| *name != open) {
                            return Err(at(format!("truncated or garbled, a .ends that does not close .subckt {open}")));
                        }
                        Element::Ends
                    }
                    ".end" => Element::End,
                    _ => return Err(at(format!("unknown element {first}"))),
                }
            } else {
                match first.as_bytes()[0].to_ascii_lowercase() {
                    b'x' => instance(&words).map_err(at)?,
                    b'c' => {
                        let value = words.get(3).and_then(|word| number(word));
                        match (words.len(), value) {
                            (4, Some(value)) => Element::Capacitor { nets: [words[1].to_string(), words[2].to_string()], value },
                            _ => return Err(at(format!("truncated or garbled, the capacitor {first} needs two nets and a value"))),
                        }
                    }
                    _ => return Err(at(format!("unknown element {first}"))),
                }
            };
            let subckt = if let Element::Subckt(ports) = &element { ports[0].clone() } else { inside };
            lines.push(Line { number: line_number, text, joined, subckt, element });
        }
        if let Some(open) = subckt {
            return netlist_error(format!("{source}: .subckt {open} has no .ends, so the file is truncated"));
        }
        Ok(Netlist { source: source.to_string(), lines })
    }

    /// The transistors of one subcircuit
    pub fn transistors_in<'a>(&'a self, subckt: &'a str) -> impl Iterator<Item = &'a Mos> + 'a {
        self.devices().filter(move |(line, _)| line.subckt == subckt).map(|(_, mos)| mos)
    }

    /// The netlist as written, less the transistors of `subckt` named in `dropped`
    pub fn text_without(&self, subckt: &str, dropped: &[&str]) -> String {
        let kept = self.lines.iter().filter(|line| match &line.element {
            Element::Mos(mos) => !(line.subckt == subckt && dropped.contains(&mos.name.as_str())),
            _ => true,
        });
        kept.map(|line| line.text.as_str()).collect::<Vec<_>>().join("\n") + "\n"
    }

    fn devices(&self) -> impl Iterator<Item = (&Line, &Mos)> {
        self.lines.iter().filter_map(|line| match &line.element {
            Element::Mos(mos) => Some((line, mos)),
            _ => None,
        })
    }
}

fn finger_count(line: &Line, mos: &Mos, source: &str) -> Result<u64> {
    mos.fingers().or_else(|why| netlist_error(format!("{source}, line {}: {why}: {}", line.number, line.joined.trim())))
}

// MERGE

struct Merged {
    first: usize, // index of the first finger's line
    fingers: u64,
    base: [f64; 4],       // the first finger's ad, pd, as and ps
    differences: [f64; 4], // summed over the fingers from the base, in the first finger's orientation
}

/// Merges parallel fingers into one line each and returns the text with the finger and device counts
pub fn merge(flat: &Netlist, header: &str) -> Result<(String, u64, usize)> {
    let mut groups: Vec<Merged> = Vec::new();
    let mut index_of: HashMap<Group, usize> = HashMap::new();
    for (index, line) in flat.lines.iter().enumerate() {
        let Element::Mos(mos) = &line.element else { continue };
        let count = finger_count(line, mos, &flat.source)?;
        let slot = *index_of.entry(mos.group(&line.subckt)).or_insert_with(|| {
            let base = [mos.drain_area, mos.drain_perimeter, mos.source_area, mos.source_perimeter];
            groups.push(Merged { first: index, fingers: 0, base, differences: [0.0; 4] });
            groups.len() - 1
        });
        let Element::Mos(first) = &flat.lines[groups[slot].first].element else { unreachable!() };

        // a finger written the other way round brings its source junction to the first finger's drain
        let reversed = mos.drain != mos.source && mos.drain == first.source;
        let junctions = if reversed {
            [mos.source_area, mos.source_perimeter, mos.drain_area, mos.drain_perimeter]
        } else {
            [mos.drain_area, mos.drain_perimeter, mos.source_area, mos.source_perimeter]
        };
        let group = &mut groups[slot];
        group.fingers += count;
        for ((difference, base), value) in group.differences.iter_mut().zip(group.base).zip(junctions) {
            *difference += count as f64 * (value - base);
        }
    }

    let mut text = format!("{header}\n");
    let mut fingers = 0;
    let firsts: HashMap<usize, &Merged> = groups.iter().map(|group| (group.first, group)).collect();
    for (index, line) in flat.lines.iter().enumerate() {
        let Element::Mos(mos) = &line.element else {
            text += &line.text;
            text.push('\n');
            continue;
        };
        let Some(group) = firsts.get(&index) else { continue };
        fingers += group.fingers;

        // take the mean as the base plus the mean difference, so equal fingers keep their value exactly
        let count = group.fingers as f64;
        let mut means = group.base;
        for (mean, difference) in means.iter_mut().zip(group.differences) {
            *mean += difference / count;
        }
        text += &format!("{} {} {} {} {} {}", mos.name, mos.drain, mos.gate, mos.source, mos.body, mos.model);
        for (key, value) in &mos.parameters {
            let mean = match key.to_ascii_lowercase().as_str() {
                "ad" => means[0],
                "pd" => means[1],
                "as" => means[2],
                "ps" => means[3],
                "m" | "mult" => continue,
                _ => {
                    text += &format!(" {key}={value}");
                    continue;
                }
            };
            text += &format!(" {key}={mean}");
        }
        text += &format!(" m={0} mult={0}\n", group.fingers);
    }
    Ok((text, fingers, groups.len()))
}

/// Refuse a flat netlist that already holds merged lines. With a cell's `extracted` set,
/// `signoff extract` copies that file in place of Magic's, and a merge of it would pass its check.
fn magic_flat(netlist: &Netlist) -> Result<()> {
    for line in &netlist.lines {
        if let Element::Mos(mos) = &line.element {
            if mos.mult.is_some() {
                return netlist_error(format!(
                    "{}: {} carries mult, which Magic never writes, so this is no flat extraction",
                    netlist.source, mos.name
                ));
            }
        }
    }
    Ok(())
}

/// Reads Magic's flat netlist and writes the merged one, and returns the line to print
pub fn merge_file(flat: &Path, merged: &Path) -> Result<String> {
    let netlist = Netlist::read(flat)?;
    magic_flat(&netlist)?;
    let header = format!("* Generated by `rxbuild merge` from {}; do not edit.", flat.display());
    let (text, fingers, devices) = merge(&netlist, &header)?;
    fs::write(merged, text).or_else(|e| netlist_error(format!("{}: {e}", merged.display())))?;
    Ok(format!("{fingers} fingers merged into {devices} devices, written to {}", merged.display()))
}

// CHECK

#[derive(Clone, Copy, Debug, Default, PartialEq)]
struct NetFigures {
    capacitance: f64,
    area: f64,
    perimeter: f64,
}

fn net_figures(netlist: &Netlist, weight: impl Fn(&Line, &Mos) -> Result<f64>) -> Result<BTreeMap<(String, String), NetFigures>> {
    let mut nets: BTreeMap<(String, String), NetFigures> = BTreeMap::new();
    fn net<'a>(nets: &'a mut BTreeMap<(String, String), NetFigures>, subckt: &str, name: &str) -> &'a mut NetFigures {
        nets.entry((subckt.to_string(), name.to_string())).or_default()
    }
    for line in &netlist.lines {
        match &line.element {
            Element::Capacitor { nets: [a, b], value } => {
                net(&mut nets, &line.subckt, a).capacitance += value;
                if a != b {
                    net(&mut nets, &line.subckt, b).capacitance += value;
                }
            }
            Element::Mos(mos) => {
                let count = weight(line, mos)?;
                let drain = net(&mut nets, &line.subckt, &mos.drain);
                drain.area += count * mos.drain_area;
                drain.perimeter += count * mos.drain_perimeter;
                let source = net(&mut nets, &line.subckt, &mos.source);
                source.area += count * mos.source_area;
                source.perimeter += count * mos.source_perimeter;
            }
            _ => {}
        }
    }
    Ok(nets)
}

fn agree(flat: f64, merged: f64) -> bool {
    (flat - merged).abs() <= TOLERANCE * flat.abs().max(merged.abs())
}

fn figure(value: Option<u64>) -> String {
    value.map_or("absent".to_string(), |value| value.to_string())
}

/// The summary of a check that passed
#[derive(Clone, Debug, PartialEq)]
pub struct Summary {
    pub devices: usize,
    pub fingers: u64,
    pub nets: usize,
}

/// Every difference between Magic's flat netlist and its merged copy, each with both figures
pub fn misses(flat: &Netlist, merged: &Netlist) -> Result<(Summary, Vec<String>)> {
    let mut misses = Vec::new();

    // DEVICE GROUPS
    let mut flat_groups: BTreeMap<Group, (u64, String)> = BTreeMap::new();
    for (line, mos) in flat.devices() {
        let count = finger_count(line, mos, &flat.source)?;
        flat_groups.entry(mos.group(&line.subckt)).or_insert((0, mos.name.clone())).0 += count;
    }
    let mut merged_groups: BTreeMap<Group, Vec<&Mos>> = BTreeMap::new();
    for (line, mos) in merged.devices() {
        merged_groups.entry(mos.group(&line.subckt)).or_default().push(mos);
    }
    for (group, (count, first)) in &flat_groups {
        let Some(devices) = merged_groups.get(group) else {
            misses.push(format!("{count} flat fingers of {group} (first {first}) against none merged"));
            continue;
        };
        if devices.len() > 1 {
            let names: Vec<&str> = devices.iter().map(|mos| mos.name.as_str()).collect();
            misses.push(format!("{group}: {} merged lines ({}) against one", devices.len(), names.join(", ")));
        }
        for mos in devices {
            if mos.m != Some(*count) || mos.mult != Some(*count) {
                misses.push(format!(
                    "{} ({group}): m={} mult={} merged against {count} flat fingers",
                    mos.name,
                    figure(mos.m),
                    figure(mos.mult)
                ));
            }
        }
    }
    for (group, devices) in &merged_groups {
        if !flat_groups.contains_key(group) {
            for mos in devices {
                misses.push(format!("{} ({group}): m={} merged against no flat fingers", mos.name, figure(mos.m)));
            }
        }
    }

    // PORTS AND RESISTORS
    let ports = |netlist: &Netlist| -> Vec<String> {
        netlist.lines.iter().filter(|line| matches!(line.element, Element::Subckt(_))).map(|line| words(&line.joined)).collect()
    };
    let (flat_ports, merged_ports) = (ports(flat), ports(merged));
    if flat_ports != merged_ports {
        misses.push(format!("subckt lines: flat '{}' against merged '{}'", flat_ports.join("' '"), merged_ports.join("' '")));
    }
    let mut resistors: BTreeMap<(String, String), (usize, usize)> = BTreeMap::new();
    for (netlist, flat_side) in [(flat, true), (merged, false)] {
        for line in netlist.lines.iter().filter(|line| line.element == Element::Resistor) {
            let counts = resistors.entry((line.subckt.clone(), words(&line.joined))).or_default();
            if flat_side {
                counts.0 += 1;
            } else {
                counts.1 += 1;
            }
        }
    }
    for ((subckt, text), (flat_count, merged_count)) in &resistors {
        if flat_count != merged_count {
            misses.push(format!("resistor '{text}' in {subckt}: {flat_count} flat against {merged_count} merged"));
        }
    }

    // NETS
    let flat_nets = net_figures(flat, |line, mos| Ok(finger_count(line, mos, &flat.source)? as f64))?;
    let merged_nets = net_figures(merged, |_, mos| Ok(mos.m.unwrap_or(1) as f64))?;
    let mut names: Vec<&(String, String)> = flat_nets.keys().chain(merged_nets.keys()).collect();
    names.sort();
    names.dedup();
    for name in &names {
        let flat_figures = flat_nets.get(*name).copied().unwrap_or_default();
        let merged_figures = merged_nets.get(*name).copied().unwrap_or_default();
        for (label, flat_value, merged_value) in [
            ("wiring capacitance", flat_figures.capacitance, merged_figures.capacitance),
            ("junction area", flat_figures.area, merged_figures.area),
            ("junction perimeter", flat_figures.perimeter, merged_figures.perimeter),
        ] {
            if agree(flat_value, merged_value) {
                continue;
            }
            let (flat_value, merged_value) = if label == "wiring capacitance" {
                (format!("{flat_value:e} F"), format!("{merged_value:e} F"))
            } else {
                (flat_value.to_string(), merged_value.to_string())
            };
            misses.push(format!("net {} in {}: {label} {flat_value} flat against {merged_value} merged", name.1, name.0));
        }
    }

    let summary = Summary {
        devices: merged_groups.values().map(Vec::len).sum(),
        fingers: flat_groups.values().map(|(count, _)| count).sum(),
        nets: names.len(),
    };
    Ok((summary, misses))
}

fn words(text: &str) -> String {
    text.split_whitespace().collect::<Vec<_>>().join(" ")
}

/// Holds the merged netlist to Magic's flat one and returns the line to print
pub fn check_files(flat: &Path, merged: &Path) -> Result<String> {
    let (flat_netlist, merged_netlist) = (Netlist::read(flat)?, Netlist::read(merged)?);
    magic_flat(&flat_netlist)?;
    let (summary, misses) = misses(&flat_netlist, &merged_netlist)?;
    if !misses.is_empty() {
        return netlist_error(format!(
            "{} does not match {}, {} misses:\n  {}",
            merged.display(),
            flat.display(),
            misses.len(),
            misses.join("\n  ")
        ));
    }
    Ok(format!(
        "{} matches {}: {} devices from {} fingers, {} nets with equal wiring capacitance and junctions",
        merged.display(),
        flat.display(),
        summary.devices,
        summary.fingers,
        summary.nets
    ))
}

#[cfg(test)]
mod tests {
    use super::*;

    const NFET: &str = "sky130_fd_pr__nfet_01v8_lvt";

    fn deck(devices: &str) -> String {
        format!(
            "* rx_test, extracted by Magic\n.subckt rx_test A B G S\n{devices}X9 A B S sky130_fd_pr__res_xhigh_po_2p85 l=5.52\nCw0 A B 1.5e-15\nCw1 A S 2.25e-15\n.ends rx_test\n"
        )
    }

    fn finger(name: &str, drain: &str, gate: &str, source: &str, junctions: [f64; 4], w: &str, l: &str) -> String {
        let [ad, pd, area_s, ps] = junctions;
        format!("{name} {drain} {gate} {source} S {NFET} ad={ad} pd={pd} as={area_s} ps={ps} w={w} l={l}\n")
    }

    fn merged(text: &str) -> (Netlist, Netlist) {
        let flat = Netlist::parse(text, "flat.spice").unwrap();
        let (out, _, _) = merge(&flat, "* merged").unwrap();
        (flat, Netlist::parse(&out, "merged.spice").unwrap())
    }

    fn devices(netlist: &Netlist) -> Vec<Mos> {
        netlist.devices().map(|(_, mos)| mos.clone()).collect()
    }

    #[test]
    fn reversed_fingers_keep_their_junctions_on_their_nets() {
        let text = deck(&[
            finger("X0", "A", "G", "B", [1.0, 4.0, 3.0, 8.0], "6.25", "0.15"),
            finger("X1", "B", "G", "A", [5.0, 12.0, 9.0, 20.0], "6.25", "0.15"),
            finger("X2", "A", "G", "B", [0.0, 0.0, 4.0, 10.0], "6.25", "0.15"),
        ]
        .concat());
        let (flat, merged) = merged(&text);
        let devices = devices(&merged);
        assert_eq!(devices.len(), 1);
        let device = &devices[0];
        assert_eq!((device.name.as_str(), device.drain.as_str(), device.source.as_str()), ("X0", "A", "B"));
        assert_eq!((device.m, device.mult), (Some(3), Some(3)));

        // A carries 1 + 9 + 0 of area and B 3 + 5 + 4
        assert!((3.0 * device.drain_area - 10.0).abs() < 1e-12, "{device:?}");
        assert!((3.0 * device.source_area - 12.0).abs() < 1e-12, "{device:?}");
        assert!((3.0 * device.drain_perimeter - 24.0).abs() < 1e-12, "{device:?}");
        assert!((3.0 * device.source_perimeter - 30.0).abs() < 1e-12, "{device:?}");
        assert_eq!(misses(&flat, &merged).unwrap().1, Vec::<String>::new());
    }

    #[test]
    fn a_dummy_with_drain_gate_and_source_tied_merges() {
        let text = deck(&[
            finger("X0", "A", "A", "A", [1.09375, 6.6, 41.5625, 250.8], "6.25", "0.15"),
            finger("X1", "A", "A", "A", [2.1875, 13.2, 0.0, 0.0], "6.25", "0.15"),
        ]
        .concat());
        let (flat, merged) = merged(&text);
        let device = &devices(&merged)[0];
        assert_eq!(device.m, Some(2));
        assert_eq!((device.drain_area, device.source_area), (1.640625, 20.78125));
        assert!(misses(&flat, &merged).unwrap().1.is_empty());
    }

    #[test]
    fn one_grid_step_of_w_or_l_is_not_merged() {
        let text = deck(&[
            finger("X0", "A", "G", "B", [1.0; 4], "6.25", "0.15"),
            finger("X1", "A", "G", "B", [1.0; 4], "6.255", "0.15"),
            finger("X2", "A", "G", "B", [1.0; 4], "6.25", "0.155"),
            finger("X3", "A", "G", "B", [1.0; 4], "6.250", "0.150"),
        ]
        .concat());
        let (flat, merged) = merged(&text);
        let names: Vec<(String, Option<u64>)> = devices(&merged).into_iter().map(|mos| (mos.name, mos.m)).collect();
        assert_eq!(names, [("X0".into(), Some(2)), ("X1".into(), Some(1)), ("X2".into(), Some(1))]);
        assert!(misses(&flat, &merged).unwrap().1.is_empty());
    }

    #[test]
    fn fingers_on_other_nets_are_not_merged() {
        let text = deck(&[
            finger("X0", "A", "G", "B", [1.0; 4], "6.25", "0.15"),
            finger("X1", "A", "B", "B", [1.0; 4], "6.25", "0.15"),
            finger("X2", "A", "G", "S", [1.0; 4], "6.25", "0.15"),
            finger("X3", "A", "G", "B", [1.0; 4], "6.25", "0.15").replace(" S sky130", " A sky130"),
            finger("X4", "A", "G", "B", [1.0; 4], "6.25", "0.15").replace("nfet_01v8_lvt", "nfet_01v8"),
        ]
        .concat());
        let (_, merged) = merged(&text);
        assert!(devices(&merged).iter().all(|mos| mos.m == Some(1)));
        assert_eq!(devices(&merged).len(), 5);
    }

    #[test]
    fn unequal_groups_in_both_orders() {
        let big = |name: &str| finger(name, "A", "G", "B", [1.0; 4], "6.25", "0.15");
        let small = |name: &str| finger(name, "B", "A", "S", [2.0; 4], "3", "0.15");
        for (order, expected) in [
            ([big("X0"), small("X1"), big("X2"), big("X3")], [("X0", 3), ("X1", 1)]),
            ([small("X0"), big("X1"), small("X2"), big("X3")], [("X0", 2), ("X1", 2)]),
            ([small("X0"), small("X1"), small("X2"), big("X3")], [("X0", 3), ("X3", 1)]),
        ] {
            let (flat, merged) = merged(&deck(&order.concat()));
            let found: Vec<(String, u64)> = devices(&merged).into_iter().map(|mos| (mos.name, mos.m.unwrap())).collect();
            let expected: Vec<(String, u64)> = expected.iter().map(|(name, m)| (name.to_string(), *m)).collect();
            assert_eq!(found, expected);
            assert!(misses(&flat, &merged).unwrap().1.is_empty());
        }
    }

    #[test]
    fn other_lines_stay_as_written_in_order() {
        let text = deck(&[
            finger("X0", "A", "G", "B", [1.0; 4], "6.25", "0.15"),
            "Cw7 G S 1f\n".to_string(),
            finger("X1", "B", "G", "A", [1.0; 4], "6.25", "0.15"),
            "X5 A\n+ G B S sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1\n+ as=1 ps=1 w=1 l=0.15\n".to_string(),
        ]
        .concat());
        let flat = Netlist::parse(&text, "flat.spice").unwrap();
        let (out, fingers, count) = merge(&flat, "* merged").unwrap();
        assert_eq!((fingers, count), (3, 2));
        let lines: Vec<&str> = out.lines().collect();
        assert_eq!(lines[0], "* merged");
        assert_eq!(&lines[1..3], &text.lines().take(2).collect::<Vec<_>>()[..]);
        assert!(lines[3].starts_with("X0 A G B S ") && lines[3].ends_with(" m=2 mult=2"), "{out}");
        assert_eq!(lines[4], "Cw7 G S 1f");
        assert!(lines[5].starts_with("X5 A G B S ") && lines[5].ends_with(" w=1 l=0.15 m=1 mult=1"), "{out}");
        assert_eq!(&lines[6..], &text.lines().skip(8).collect::<Vec<_>>()[..]);
    }

    #[test]
    fn continued_port_lines_stay_as_written() {
        let text = deck(&finger("X0", "A", "G", "B", [1.0; 4], "6.25", "0.15")).replace(".subckt rx_test A B", ".subckt rx_test A\n+ B");
        let (flat, merged) = merged(&text);
        assert!(merged.lines.iter().any(|line| line.text == ".subckt rx_test A\n+ B G S"));
        assert!(misses(&flat, &merged).unwrap().1.is_empty());
    }

    #[test]
    fn means_read_back_exactly() {
        let text = deck(&[
            finger("X0", "A", "G", "B", [0.1, 0.7, 1.0 / 3.0, 4719.6], "6.25", "0.15"),
            finger("X1", "A", "G", "B", [0.2, 0.3, 2.0 / 3.0, 1e-3], "6.25", "0.15"),
            finger("X2", "A", "G", "B", [0.3, 0.11, 0.0, 798.0], "6.25", "0.15"),
        ]
        .concat());
        let (flat, merged) = merged(&text);
        assert!(misses(&flat, &merged).unwrap().1.is_empty());
        let device = &devices(&merged)[0];
        let (_, written) = device.parameters.iter().find(|(key, _)| key == "ps").unwrap();
        assert_eq!(written.parse::<f64>().unwrap(), device.source_perimeter);
        assert!((device.source_perimeter * 3.0 - (4719.6 + 1e-3 + 798.0)).abs() < 1e-9);
    }

    #[test]
    fn numbers_with_scale_suffixes() {
        assert_eq!(number("4.7196k"), Some(4719.6));
        assert_eq!(number("4.7196K"), Some(4719.6));
        assert_eq!(number("1.94734e-15"), Some(1.94734e-15));
        assert_eq!(number("1.5f"), Some(1.5e-15));
        assert_eq!(number("2meg"), Some(2e6));
        assert_eq!(number("2m"), Some(2e-3));
        assert_eq!(number("3u"), Some(3e-6));
        assert_eq!(number("0.15"), Some(0.15));
        assert_eq!(number("1e3k"), Some(1e6));
        assert_eq!(number("-.5n"), Some(-0.5e-9));
        for garbled in ["", "k", "1.2.3", "1e", "6.2x", "inf", "nan", "1,5", "."] {
            assert_eq!(number(garbled), None, "{garbled}");
        }
    }

    fn refusal(text: &str) -> String {
        Netlist::parse(text, "flat.spice").unwrap_err().to_string()
    }

    #[test]
    fn errors_name_what_failed() {
        let good = finger("X0", "A", "G", "B", [1.0; 4], "6.25", "0.15");
        for (label, line, says) in [
            ("cut in the nets", "X4 A G B".to_string(), "line 3: truncated or garbled"),
            ("cut in a value", "X4 A G B S sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=6.25 l=".to_string(), "l=, which is not a number"),
            ("no w", good.replace(" w=6.25", ""), "X0 has no w"),
            ("no l", good.replace(" l=0.15", ""), "X0 has no l"),
            ("a resistor element", "R1 A B 1k".to_string(), "unknown element R1"),
            ("a diode", "D1 A B sky130_fd_pr__diode_pw2nd_05v5 area=1".to_string(), "unknown element D1"),
            ("a source", "V1 A 0 0.4".to_string(), "unknown element V1"),
            ("another model", "X7 A B S sky130_fd_pr__res_high_po_0p35 l=3".to_string(), "unknown element X7"),
            ("cut in the model", "X7 A B S sky".to_string(), "line 3: truncated or garbled, X7 ends at sky"),
            ("an unknown parameter", good.replace(" w=", " nf=2 w="), "unknown parameter nf"),
            ("a lone continuation", "* note\n+ w=1".to_string(), "continuation line"),
        ] {
            let error = refusal(&deck(&format!("{line}\n")));
            assert!(error.contains(says) && error.contains("flat.spice, line"), "{label}: {error}");
        }
        assert!(refusal(&deck("X4 A G B\n")).contains("X4 A G B"));
        assert!(refusal(".subckt rx_test A B\nCw0 A B 1f\n").contains("no .ends"));
        let missing = Netlist::read(Path::new("/nonexistent/flat.spice")).unwrap_err().to_string();
        assert!(missing.contains("/nonexistent/flat.spice"), "{missing}");
        let flat = Netlist::parse(&deck(&good.replace("l=0.15", "l=0.15 m=2 mult=3")), "flat.spice").unwrap();
        assert!(merge(&flat, "*").unwrap_err().to_string().contains("X0 has m=2 and mult=3"));
    }

    #[test]
    fn check_lists_each_miss_with_both_figures() {
        let text = deck(&[
            finger("X0", "A", "G", "B", [1.0, 4.0, 3.0, 8.0], "6.25", "0.15"),
            finger("X1", "B", "G", "A", [5.0, 12.0, 9.0, 20.0], "6.25", "0.15"),
            finger("X2", "S", "G", "S", [1.0; 4], "6.25", "0.15"),
        ]
        .concat());
        let flat = Netlist::parse(&text, "flat.spice").unwrap();
        let (out, _, _) = merge(&flat, "* merged").unwrap();
        let check = |out: &str| misses(&flat, &Netlist::parse(out, "merged.spice").unwrap()).unwrap().1.join("\n");
        assert_eq!(check(&out), "");

        // the merged line reversed without exchanging its junctions
        let reversed = out.replace("X0 A G B S", "X0 B G A S");
        let said = check(&reversed);
        assert!(said.contains("net A in rx_test: junction area 10 flat against 8 merged"), "{said}");
        assert!(said.contains("net B in rx_test: junction area 8 flat against 10 merged"), "{said}");

        let dropped = out.replace("Cw1 A S 2.25e-15\n", "");
        let said = check(&dropped);
        assert!(said.contains("net A in rx_test: wiring capacitance 3.75e-15 F flat against 1.5e-15 F merged"), "{said}");
        assert!(said.contains("net S in rx_test: wiring capacitance"), "{said}");

        let said = check(&out.replace("m=2 mult=2", "m=2 mult=1"));
        assert!(said.contains("X0 (sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15 gate G body S between A and B in rx_test): m=2 mult=1 merged against 2 flat fingers"), "{said}");
        let said = check(&out.replace(" m=2 mult=2", ""));
        assert!(said.contains("m=absent mult=absent merged against 2 flat fingers"), "{said}");

        let said = check(&out.replace("X2 S G S S", "X2 S B S S"));
        assert!(said.contains("1 flat fingers of sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15 gate G body S between S and S in rx_test (first X2) against none merged"), "{said}");
        assert!(said.contains("X2 (sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15 gate B body S between S and S in rx_test): m=1 merged against no flat fingers"), "{said}");

        let said = check(&out.replace("l=5.52", "l=5.5"));
        assert!(said.contains("resistor 'X9 A B S sky130_fd_pr__res_xhigh_po_2p85 l=5.52' in rx_test: 1 flat against 0 merged"), "{said}");
        let said = check(&out.replace(".subckt rx_test A B G S", ".subckt rx_test A B S G"));
        assert!(said.contains("subckt lines: flat '.subckt rx_test A B G S' against merged '.subckt rx_test A B S G'"), "{said}");
        let split = out.replace(" m=2 mult=2\n", " m=1 mult=1\nX1 B G A S sky130_fd_pr__nfet_01v8_lvt ad=9 pd=20 as=5 ps=12 w=6.25 l=0.15 m=1 mult=1\n");
        assert!(check(&split).contains("2 merged lines (X0, X1) against one"), "{}", check(&split));
    }

    #[test]
    fn a_merged_file_is_no_flat_extraction() {
        let dir = std::env::temp_dir().join(format!("rx_merge_twice_{}", std::process::id()));
        fs::create_dir_all(&dir).unwrap();
        let (flat, once, twice) = (dir.join("flat.spice"), dir.join("once.spice"), dir.join("twice.spice"));
        let fingers = finger("X0", "A", "G", "B", [4.0, 10.0, 6.0, 12.0], "6.25", "0.15")
            + &finger("X1", "B", "G", "A", [5.0, 12.0, 9.0, 20.0], "6.25", "0.15");
        fs::write(&flat, deck(&fingers)).unwrap();
        merge_file(&flat, &once).unwrap();
        let said = merge_file(&once, &twice).unwrap_err().to_string();
        assert!(said.contains("X0 carries mult, which Magic never writes"), "{said}");
        let said = check_files(&once, &once).unwrap_err().to_string();
        assert!(said.contains("so this is no flat extraction"), "{said}");
        fs::remove_dir_all(&dir).unwrap();
    }
}
