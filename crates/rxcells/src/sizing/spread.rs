use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use crate::error::{Error, Result};
use crate::sizing::spice::{self, Corner};

pub const INSTANCES: usize = 100; // of each line
pub const SEED: u32 = 7;
pub const TOLERANCE: f64 = 0.3; // on the ratio of the two spreads over 1/sqrt(m)
const DRAIN_VOLTS: f64 = 0.2;
const GATE_VOLTS: f64 = 0.4;

/// The kit's Monte Carlo section: typical devices with the mismatch switch on
pub fn mismatch_corner() -> Corner {
    Corner { name: "tt_mm".into(), process: "tt_mm".into(), vdd: 0.4, temp: 27.0, res: "typ".into(), cap: "typ".into() }
}

/// A kit MOS instance line: its model and its parameters in the written order
#[derive(Clone, Debug, PartialEq)]
pub struct DeviceLine {
    pub model: String,
    pub parameters: Vec<(String, String)>,
}

impl DeviceLine {
    /// `Xname d g s b sky130_fd_pr__...fet... key=value ...`, with w, l and an integer m of at least 2
    pub fn parse(line: &str) -> Result<DeviceLine> {
        let garbled = |why: &str| Error::sizing(format!("device line '{}': {why}", line.trim()));
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() < 6 || !words[0].starts_with(['X', 'x']) {
            return Err(garbled("not an instance with four nodes and a model"));
        }
        let model = words[5];
        if !model.starts_with("sky130_fd_pr__") || !model.contains("fet_") {
            return Err(garbled("the model is not a kit MOSFET"));
        }
        let mut parameters = Vec::new();
        for word in &words[6..] {
            let (key, value) = word.split_once('=').ok_or_else(|| garbled(&format!("'{word}' is not key=value")))?;
            if key.is_empty() || value.is_empty() {
                return Err(garbled(&format!("'{word}' is not key=value")));
            }
            parameters.push((key.to_ascii_lowercase(), value.to_string()));
        }
        let device = DeviceLine { model: model.to_string(), parameters };
        for key in ["w", "l", "m"] {
            device.get(key).ok_or_else(|| garbled(&format!("no {key}")))?;
        }
        device.units()?;
        Ok(device)
    }

    pub fn get(&self, key: &str) -> Option<&str> {
        self.parameters.iter().find(|(name, _)| name == key).map(|(_, value)| value.as_str())
    }

    pub fn units(&self) -> Result<u32> {
        let text = self.get("m").unwrap_or("");
        match text.parse::<u32>() {
            Ok(units) if units >= 2 => Ok(units),
            _ => Err(Error::sizing(format!("m={text}: the spread needs an integer m of at least 2"))),
        }
    }

    /// The same line with one parameter set, added at the end if it is missing
    pub fn with(&self, key: &str, value: &str) -> DeviceLine {
        let mut device = self.clone();
        match device.parameters.iter_mut().find(|(name, _)| name == key) {
            Some(entry) => entry.1 = value.to_string(),
            None => device.parameters.push((key.to_string(), value.to_string())),
        }
        device
    }

    pub fn instance(&self, name: &str, nodes: [&str; 4]) -> String {
        let parameters: Vec<String> = self.parameters.iter().map(|(key, value)| format!("{key}={value}")).collect();
        format!("x{name} {} {} {}", nodes.join(" "), self.model, parameters.join(" "))
    }
}

/// The line of `instance` in the first subcircuit whose name begins with `prefix`
pub fn find_line(netlist: &str, prefix: &str, instance: &str) -> Result<String> {
    let mut inside = false;
    let mut seen = false;
    for line in netlist.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first().map(|word| word.to_ascii_lowercase()).as_deref() {
            Some(".subckt") => {
                inside = words.get(1).is_some_and(|name| name.starts_with(prefix));
                seen |= inside;
            }
            Some(".ends") => {
                if inside {
                    break;
                }
            }
            Some(word) if inside && word.eq_ignore_ascii_case(instance) => return Ok(line.to_string()),
            _ => {}
        }
    }
    if seen {
        Err(Error::sizing(format!("the subcircuit {prefix}... has no instance {instance}")))
    } else {
        Err(Error::sizing(format!("the netlist has no subcircuit whose name begins with {prefix}")))
    }
}

/// `INSTANCES` copies of the line as written and as many single units of it, each threshold printed
pub fn deck(device: &DeviceLine, models: &str) -> Result<String> {
    let single = device.with("m", "1").with("mult", "1");
    let mut deck = format!("Threshold spread of {} units against one\n{models}", device.units()?);
    writeln!(deck, ".option seed={SEED}\nvd d 0 {DRAIN_VOLTS}\nvg g 0 {GATE_VOLTS}").unwrap();
    for index in 0..INSTANCES {
        writeln!(deck, "{}", device.instance(&format!("written{index}"), ["d", "g", "0", "0"])).unwrap();
        writeln!(deck, "{}", single.instance(&format!("single{index}"), ["d", "g", "0", "0"])).unwrap();
    }
    deck.push_str(".control\nop\n");
    for index in 0..INSTANCES {
        for label in ["written", "single"] {
            writeln!(deck, "let vth_{label}{index} = @m.x{label}{index}.m{}[vth]\nprint vth_{label}{index}", device.model).unwrap();
        }
    }
    deck.push_str(".endc\n.end\n");
    Ok(deck)
}

/// Sample standard deviation
pub fn sigma(values: &[f64]) -> f64 {
    let mean = values.iter().sum::<f64>() / values.len() as f64;
    (values.iter().map(|value| (value - mean).powi(2)).sum::<f64>() / (values.len() as f64 - 1.0)).sqrt()
}

#[derive(Clone, Debug, PartialEq)]
pub struct Spread {
    pub units: u32,
    pub written: f64, // V, sigma of VTH of the line as written
    pub single: f64,  // V, sigma of VTH of one unit
}

impl Spread {
    pub fn ratio(&self) -> f64 {
        self.written / self.single
    }

    pub fn expected(&self) -> f64 {
        1.0 / (self.units as f64).sqrt()
    }

    /// The ratio of the spreads within TOLERANCE of 1/sqrt(m)
    pub fn judge(&self) -> std::result::Result<(), String> {
        let error = self.ratio() / self.expected() - 1.0;
        if error.abs() <= TOLERANCE {
            Ok(())
        } else {
            Err(format!(
                "the spread of the written line is {:.3} of one unit's, {:+.0}% from 1/sqrt({}) = {:.3}, past {:.0}%",
                self.ratio(),
                error * 100.0,
                self.units,
                self.expected(),
                TOLERANCE * 100.0
            ))
        }
    }
}

/// Both spreads from what the deck printed: every threshold of both lines, and no other
pub fn read(printed: &str, units: u32) -> Result<Spread> {
    let values: BTreeMap<String, f64> = spice::values(printed)?;
    let mut spreads = Vec::new();
    for label in ["written", "single"] {
        let thresholds: Vec<f64> =
            (0..INSTANCES).map(|index| spice::take(&values, &format!("vth_{label}{index}"))).collect::<Result<_>>()?;
        spreads.push(sigma(&thresholds));
    }
    if values.len() != 2 * INSTANCES {
        return Err(Error::sizing(format!("ngspice printed {} values, expected {}", values.len(), 2 * INSTANCES)));
    }
    if spreads.iter().any(|&spread| !(spread > 0.0)) {
        return Err(Error::sizing("the thresholds do not spread: the deck ran without mismatch"));
    }
    Ok(Spread { units, written: spreads[0], single: spreads[1] })
}

pub fn run(device: &DeviceLine, folder: &Path) -> Result<Spread> {
    let deck = deck(device, &spice::model_lines(&mismatch_corner())?)?;
    let printed = spice::run(folder, &deck)?;
    read(&printed, device.units()?)
}

#[cfg(test)]
mod tests {
    use super::*;

    const LINE: &str = "XM1 IFP RFP LOP B sky130_fd_pr__nfet_01v8_lvt w=12.25 l=0.25 nf=1 m=24 mult=24 ad=2.14375 as=2.14375 pd=0.35 ps=0.35";

    #[test]
    fn a_written_line_is_read() {
        let device = DeviceLine::parse(LINE).unwrap();
        assert_eq!(device.model, "sky130_fd_pr__nfet_01v8_lvt");
        assert_eq!(device.units().unwrap(), 24);
        assert_eq!(device.get("mult"), Some("24"));
        let single = device.with("m", "1").with("mult", "1");
        assert_eq!(
            single.instance("single0", ["d", "g", "0", "0"]),
            "xsingle0 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=12.25 l=0.25 nf=1 m=1 mult=1 ad=2.14375 as=2.14375 pd=0.35 ps=0.35"
        );
        let bare = DeviceLine::parse(&LINE.replace(" mult=24", "")).unwrap();
        assert_eq!(bare.with("mult", "1").parameters.last().unwrap(), &("mult".to_string(), "1".to_string()));
    }

    #[test]
    fn garbled_lines_fail() {
        for bad in [
            LINE.replace(" w=12.25", ""),
            LINE.replace(" l=0.25", ""),
            LINE.replace(" m=24", ""),
            LINE.replace("m=24", "m=1"),
            LINE.replace("m=24", "m=x"),
            LINE.replace("ad=2.14375", "ad"),
            LINE.replace("ad=2.14375", "ad="),
            LINE.replace("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__res_xhigh_po"),
            LINE.replace("XM1", "M1"),
            "XM1 IFP RFP".to_string(),
            String::new(),
        ] {
            assert!(DeviceLine::parse(&bad).is_err(), "{bad}");
        }
    }

    const NETLIST: &str = "* netlist\n.subckt other A B\nXM1 A A A A sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=2\n.ends other\n\
        .subckt rx_quad_x RFP B\nXM2 B B B B sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=2\nxm1 RFP RFP B B sky130_fd_pr__nfet_01v8_lvt w=3 l=1 m=2\n.ends rx_quad_x\n";

    #[test]
    fn the_line_is_taken_from_its_subcircuit() {
        assert!(find_line(NETLIST, "rx_quad_", "XM1").unwrap().contains("w=3"));
        assert!(find_line(NETLIST, "rx_quad_", "XM2").unwrap().contains("w=2"));
        assert!(find_line(NETLIST, "other", "XM1").unwrap().contains("w=1"));
        assert!(find_line(NETLIST, "rx_quad_", "XM3").unwrap_err().to_string().contains("no instance XM3"));
        assert!(find_line(NETLIST, "rx_mirror_", "XM1").unwrap_err().to_string().contains("no subcircuit"));
        assert!(find_line("", "rx_quad_", "XM1").is_err());
    }

    #[test]
    fn the_deck_holds_both_lines_and_the_seed() {
        let text = deck(&DeviceLine::parse(LINE).unwrap(), "* models\n").unwrap();
        assert_eq!(text.lines().filter(|line| line.contains(" m=24 mult=24 ")).count(), INSTANCES);
        assert_eq!(text.lines().filter(|line| line.contains(" m=1 mult=1 ")).count(), INSTANCES);
        assert_eq!(text.lines().filter(|line| line.starts_with("print vth_")).count(), 2 * INSTANCES);
        assert!(text.contains(&format!(".option seed={SEED}\n")));
    }

    #[test]
    fn sigma_by_hand() {
        // 1, 2, 3, 4: mean 2.5, squares 5, over 3
        assert!((sigma(&[1.0, 2.0, 3.0, 4.0]) - (5.0f64 / 3.0).sqrt()).abs() < 1e-15);
        assert!((sigma(&[4.0, 3.0, 2.0, 1.0]) - (5.0f64 / 3.0).sqrt()).abs() < 1e-15);
    }

    fn printed(written: impl Fn(usize) -> f64, single: impl Fn(usize) -> f64) -> String {
        let mut out = String::from("Note: something\n");
        for index in 0..INSTANCES {
            writeln!(out, "vth_written{index} = {:e}", written(index)).unwrap();
            writeln!(out, "vth_single{index} = {:e}", single(index)).unwrap();
        }
        out
    }

    // alternating thresholds: a spread of about the step, the same for both orders
    fn alternate(step: f64) -> impl Fn(usize) -> f64 {
        move |index| 0.5 + if index % 2 == 0 { step } else { -step }
    }

    #[test]
    fn printed_thresholds_are_read() {
        let spread = read(&printed(alternate(0.001), alternate(0.004)), 16).unwrap();
        assert!((spread.ratio() - 0.25).abs() < 1e-9);
        assert!(spread.judge().is_ok());
        let swapped = read(&printed(alternate(0.004), alternate(0.001)), 16).unwrap();
        assert!((swapped.ratio() - 4.0).abs() < 1e-9);
        assert!(swapped.judge().is_err());
    }

    #[test]
    fn missing_or_garbled_output_fails() {
        let good = printed(alternate(0.001), alternate(0.004));
        assert!(read(&good.replace("vth_single57 =", "vth_other57 ="), 16).unwrap_err().to_string().contains("vth_single57"));
        let last = format!("vth_single{} =", INSTANCES - 1);
        let cut = &good[..good.find(&last).unwrap()];
        assert!(read(cut, 16).is_err());
        assert!(read(&good.replacen("e-1", "e-1x", 1), 16).is_err());
        assert!(read(&format!("{good}vth_written3 = 0.5\n"), 16).is_err());
        assert!(read(&format!("{good}vth_extra = 0.5\n"), 16).is_err());
        assert!(read("", 16).is_err());
        assert!(read(&printed(|_| 0.5, |_| 0.5), 16).is_err());
    }

    #[test]
    fn the_ratio_is_held_just_inside_and_past_each_end() {
        let at = |error: f64| Spread { units: 25, written: 0.2 * (1.0 + error) * 0.003, single: 0.003 };
        assert!(at(TOLERANCE - 1e-3).judge().is_ok());
        assert!(at(TOLERANCE + 1e-3).judge().is_err());
        assert!(at(-TOLERANCE + 1e-3).judge().is_ok());
        assert!(at(-TOLERANCE - 1e-3).judge().is_err());
        // one unit's spread in every unit, as with m and no mult
        assert!(Spread { units: 24, written: 0.003, single: 0.003 }.judge().is_err());
    }
}
