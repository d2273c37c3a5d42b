use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

use crate::{error, Result};

/// The `name = value` lines that a deck prints about its own window and tones
#[derive(Debug, Clone, PartialEq)]
pub struct Setup {
    pub source: String,
    values: BTreeMap<String, f64>,
}

impl Setup {
    pub fn read(path: &Path) -> Result<Setup> {
        let text = fs::read_to_string(path).or_else(|e| error(format!("{}: {e}", path.display())))?;
        Setup::parse(&text, &path.display().to_string())
    }

    /// Every line must be blank or `name = number`, where ngspice may put its plot before the name
    pub fn parse(text: &str, source: &str) -> Result<Setup> {
        let mut values = BTreeMap::new();
        for (index, line) in text.lines().enumerate() {
            if line.trim().is_empty() {
                continue;
            }
            let garbled = || error(format!("{source}, line {}: not `name = number`: {line}", index + 1));
            let Some((name, value)) = line.split_once('=') else { return garbled() };
            let name = name.trim().rsplit('.').next().unwrap_or("").to_string();
            let value: f64 = match value.trim().parse() {
                Ok(value) => value,
                Err(_) => return garbled(),
            };
            if name.is_empty() || !value.is_finite() {
                return garbled();
            }
            if values.insert(name.clone(), value).is_some() {
                return error(format!("{source}: {name} is given twice"));
            }
        }
        Ok(Setup { source: source.to_string(), values })
    }

    pub fn take(&self, name: &str) -> Result<f64> {
        match self.values.get(name) {
            Some(value) => Ok(*value),
            None => error(format!("{}: no value of {name}", self.source)),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_plot_prefixes_and_blank_lines() {
        let setup = Setup::parse("const.f1 = 4.0e+06\n\ntran1.t0 = 1e-7\nflo=2.4e9\n", "s").unwrap();
        assert_eq!(setup.take("f1").unwrap(), 4e6);
        assert_eq!(setup.take("t0").unwrap(), 1e-7);
        assert_eq!(setup.take("flo").unwrap(), 2.4e9);
    }

    #[test]
    fn refuses_garbled_doubled_and_missing() {
        assert!(Setup::parse("f1 = four\n", "s").unwrap_err().0.contains("line 1"));
        assert!(Setup::parse("f1 4e6\n", "s").is_err());
        assert!(Setup::parse("= 4e6\n", "s").is_err());
        assert!(Setup::parse("f1 = nan\n", "s").is_err());
        assert!(Setup::parse("f1 = 1\nconst.f1 = 2\n", "s").unwrap_err().0.contains("twice"));
        assert!(Setup::parse("f1 = 1\n", "s").unwrap().take("f2").unwrap_err().0.contains("no value of f2"));
        assert!(Setup::read(Path::new("no/such/setup.txt")).is_err());
    }
}
