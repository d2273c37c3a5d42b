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
    w: u64, // f64 bits, so only values written alike compare equal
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
    while end < bytes.len() && bytes[end].is_ascii_digit() {
        end += 1;
    }
    let mut digits = end - digits_start;
    if end < bytes.len() && bytes[end] == b'.' {
        end += 1;
        let fraction_start = end;
        while end < bytes.len() && bytes[end].is_ascii_digit() {
            end += 1;
        }
        digits += end - fraction_start;
    }
    if digits == 0 {
        return None;
    }

    // an exponent needs a digit, so "1e" is not one
    if end < bytes.len() && bytes[end] == b'e' {
        let mut exponent = end + 1;
        if exponent < bytes.len() && (bytes[exponent] == b'+' || bytes[exponent] == b'-') {
            exponent += 1;
        }
        if exponent < bytes.len() && bytes[exponent].is_ascii_digit() {
            while exponent < bytes.len() && bytes[exponent].is_ascii_digit() {
                exponent += 1;
            }
            end = exponent;
        }
    }

    let scale = match &lower[end..] {
        "" => 1.0,
        "t" => 1e12,
        "g" => 1e9,
        "meg" => 1e6,
        "k" => 1e3,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => return None,
    };
    let value: f64 = lower[..end].parse().ok()?;
    let value = if scale == 1.0 { value } else { value * scale };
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

/// Reads Magic's flat netlist and writes the merged one, and returns the line to print
pub fn merge_file(flat: &Path, merged: &Path) -> Result<String> {
    let netlist = Netlist::read(flat)?;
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
            if !agree(flat_value, merged_value) {
                misses.push(format!("net {} in {}: {label} {flat_value} flat against {merged_value} merged", name.1, name.0));
            }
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
