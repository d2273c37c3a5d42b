use std::fs;
use std::path::Path;

use crate::{error, Result};

/// A waveform that ngspice wrote with `wrdata` under `wr_singlescale` and `wr_vecnames`: a line
/// of names, then the time and one value of each vector on every line
#[derive(Debug, Clone, PartialEq)]
pub struct Wave {
    pub source: String,
    pub names: Vec<String>,
    pub time: Vec<f64>,
    pub columns: Vec<Vec<f64>>,
}

impl Wave {
    pub fn read(path: &Path) -> Result<Wave> {
        let text = fs::read_to_string(path).or_else(|e| error(format!("{}: {e}", path.display())))?;
        Wave::parse(&text, &path.display().to_string())
    }

    pub fn parse(text: &str, source: &str) -> Result<Wave> {
        let mut lines = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty());
        let Some((_, header)) = lines.next() else { return error(format!("{source}: the waveform is empty")) };
        let names: Vec<String> = header.split_whitespace().map(str::to_string).collect();
        if names.first().map(String::as_str) != Some("time") || names.len() < 2 {
            return error(format!("{source}: the first line must name time and the vectors, not: {header}"));
        }

        let mut time = Vec::new();
        let mut columns = vec![Vec::new(); names.len() - 1];
        for (index, line) in lines {
            let numbers: Vec<f64> = line.split_whitespace().map(|word| word.parse().unwrap_or(f64::NAN)).collect();
            if numbers.len() != names.len() || numbers.iter().any(|number| !number.is_finite()) {
                return error(format!("{source}, line {}: {} finite numbers expected, the waveform is truncated or garbled: {line}", index + 1, names.len()));
            }
            if let Some(&last) = time.last() {
                if numbers[0] < last {
                    return error(format!("{source}, line {}: time {} runs back from {last}", index + 1, numbers[0]));
                }
            }
            time.push(numbers[0]);
            for (column, number) in columns.iter_mut().zip(&numbers[1..]) {
                column.push(number.to_owned());
            }
        }
        if time.len() < 2 {
            return error(format!("{source}: the waveform has fewer than two points"));
        }
        Ok(Wave { source: source.to_string(), names, time, columns })
    }

    pub fn column(&self, name: &str) -> Result<&[f64]> {
        match self.names[1..].iter().position(|known| known == name) {
            Some(index) => Ok(&self.columns[index]),
            None => error(format!("{}: no vector {name} among {}", self.source, self.names[1..].join(" "))),
        }
    }

    /// The window must lie inside the waveform, and no step inside it may exceed `step`
    pub fn check_window(&self, t0: f64, t1: f64, step: f64) -> Result<()> {
        let (first, last) = (self.time[0], self.time[self.time.len() - 1]);
        if !(t0 < t1) {
            return error(format!("{}: the window {t0} s to {t1} s is empty", self.source));
        }
        if first > t0 || last < t1 {
            return error(format!(
                "{}: the waveform runs from {first} s to {last} s and does not cover the window {t0} s to {t1} s, so it is truncated",
                self.source
            ));
        }
        for pair in self.time.windows(2) {
            if pair[1] > t0 && pair[0] < t1 && pair[1] - pair[0] > step {
                return error(format!(
                    "{}: a step of {:e} s at {} s, where the window allows {step:e} s",
                    self.source,
                    pair[1] - pair[0],
                    pair[0]
                ));
            }
        }
        Ok(())
    }

    /// Greatest distance of a vector from its mean over the window, on the simulator's points
    pub fn peak_swing(&self, name: &str, t0: f64, t1: f64) -> Result<f64> {
        let values = self.column(name)?;
        let mean = crate::dft::mean(&self.time, values, t0, t1);
        Ok(self
            .time
            .iter()
            .zip(values)
            .filter(|(time, _)| (t0..=t1).contains(*time))
            .map(|(_, value)| (value - mean).abs())
            .fold(0.0, f64::max))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const TEXT: &str = " time  vif  v(ifp)\n 0.0 1.0 2.0\n 1.0 3.0 4.0\n 2.0 1.0 0.0\n";

    #[test]
    fn reads_names_and_columns() {
        let wave = Wave::parse(TEXT, "w").unwrap();
        assert_eq!(wave.time, vec![0.0, 1.0, 2.0]);
        assert_eq!(wave.column("v(ifp)").unwrap(), &[2.0, 4.0, 0.0]);
        assert!(wave.column("vrf").unwrap_err().0.contains("no vector vrf"));
    }

    #[test]
    fn refuses_truncated_garbled_and_empty() {
        assert!(Wave::parse(&format!("{TEXT} 3.0 1.0\n"), "w").unwrap_err().0.contains("line 5"));
        assert!(Wave::parse(" time vif\n 0.0 1.0\n 1.0 x\n", "w").unwrap_err().0.contains("garbled"));
        assert!(Wave::parse(" time vif\n 0.0 nan\n 1.0 1.0\n", "w").is_err());
        assert!(Wave::parse("", "w").unwrap_err().0.contains("empty"));
        assert!(Wave::parse(" vif time\n 0.0 1.0\n 1.0 1.0\n", "w").is_err());
        assert!(Wave::parse(" time vif\n 0.0 1.0\n", "w").unwrap_err().0.contains("fewer than two"));
        assert!(Wave::parse(" time vif\n 1.0 1.0\n 0.5 1.0\n", "w").unwrap_err().0.contains("runs back"));
        assert!(Wave::read(Path::new("no/such/wave.txt")).is_err());
    }

    #[test]
    fn window_must_lie_inside_and_be_finely_sampled() {
        let wave = Wave::parse(TEXT, "w").unwrap();
        assert!(wave.check_window(0.0, 2.0, 1.0).is_ok());
        assert!(wave.check_window(0.0, 2.5, 1.0).unwrap_err().0.contains("truncated"));
        assert!(wave.check_window(-0.1, 2.0, 1.0).unwrap_err().0.contains("truncated"));
        assert!(wave.check_window(0.0, 2.0, 0.999).unwrap_err().0.contains("a step of"));
        assert!(wave.check_window(1.0, 1.0, 1.0).unwrap_err().0.contains("empty"));
    }

    #[test]
    fn peak_swing_is_about_the_mean() {
        let wave = Wave::parse(TEXT, "w").unwrap();
        // v(ifp) is 2, 4, 0 on a mean of 2.5 over the trapezoids
        assert!((wave.peak_swing("v(ifp)", 0.0, 2.0).unwrap() - 2.5).abs() < 1e-12);
    }
}
