use std::f64::consts::PI;

use crate::{error, Result};

pub const CYCLE_TOLERANCE: f64 = 1e-6; // cycles a window may miss a whole count by

/// A DFT bin: the complex amplitude of a tone, so that x(t) holds re cos(wt) + im sin(wt)
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bin {
    pub frequency: f64,
    pub re: f64,
    pub im: f64,
}

impl Bin {
    pub fn amplitude(&self) -> f64 {
        self.re.hypot(self.im)
    }
}

/// The tone must fit a whole number of its cycles into the window
pub fn whole_cycles(frequency: f64, t0: f64, t1: f64) -> Result<()> {
    let cycles = frequency * (t1 - t0);
    if (cycles - cycles.round()).abs() > CYCLE_TOLERANCE {
        return error(format!(
            "the window of {:e} s holds {cycles} cycles of the tone at {frequency:e} Hz, not a whole number, so the window is not coherent",
            t1 - t0
        ));
    }
    Ok(())
}

fn at(time: &[f64], values: &[f64], t: f64) -> f64 {
    let next = time.partition_point(|&point| point <= t).clamp(1, time.len() - 1);
    let (a, b) = (next - 1, next);
    if time[b] == time[a] {
        return values[b];
    }
    values[a] + (values[b] - values[a]) * (t - time[a]) / (time[b] - time[a])
}

/// The points inside the window, with its two ends placed on the line between the simulator's
/// points around them
fn clip(time: &[f64], values: &[f64], t0: f64, t1: f64) -> (Vec<f64>, Vec<f64>) {
    let mut times = vec![t0];
    let mut picked = vec![at(time, values, t0)];
    for (&t, &value) in time.iter().zip(values) {
        if t > t0 && t < t1 {
            times.push(t);
            picked.push(value);
        }
    }
    times.push(t1);
    picked.push(at(time, values, t1));
    (times, picked)
}

/// Mean over the window of the straight lines between the simulator's points
pub fn mean(time: &[f64], values: &[f64], t0: f64, t1: f64) -> f64 {
    let (times, picked) = clip(time, values, t0, t1);
    let area: f64 = times.windows(2).zip(picked.windows(2)).map(|(t, x)| (t[1] - t[0]) * (x[0] + x[1]) / 2.0).sum();
    area / (t1 - t0)
}

/// The bin at `frequency`: (2 / T) times the integral of x(t) exp(-jwt) over the window, by the
/// trapezoidal rule on the simulator's own points. On even steps over whole cycles this is exact
/// for every tone below half the step rate, where the integral of the straight lines between the
/// points would read a 2.4 GHz tone at 8 ps low by sinc^2, 0.01 dB. The DC bin is the mean.
pub fn bin(time: &[f64], values: &[f64], frequency: f64, t0: f64, t1: f64) -> Bin {
    if frequency == 0.0 {
        return Bin { frequency, re: mean(time, values, t0, t1), im: 0.0 };
    }
    let (times, picked) = clip(time, values, t0, t1);
    let omega = 2.0 * PI * frequency;
    let products: Vec<(f64, f64)> = times
        .iter()
        .zip(&picked)
        .map(|(t, x)| {
            let (sin, cos) = (omega * t).sin_cos();
            (x * cos, x * sin)
        })
        .collect();
    let (mut re, mut im) = (0.0, 0.0);
    for (t, pair) in times.windows(2).zip(products.windows(2)) {
        let h = t[1] - t[0];
        re += h * (pair[0].0 + pair[1].0) / 2.0;
        im += h * (pair[0].1 + pair[1].1) / 2.0;
    }

    // x(t) = a cos(wt) + b sin(wt) integrates against cos and sin to a T / 2 and b T / 2
    let scale = 2.0 / (t1 - t0);
    Bin { frequency, re: re * scale, im: im * scale }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn grid(t0: f64, t1: f64, points: usize) -> Vec<f64> {
        (0..=points).map(|index| t0 + (t1 - t0) * index as f64 / points as f64).collect()
    }

    #[test]
    fn finds_a_tone_and_its_phase() {
        let time = grid(0.0, 1e-6, 20_000);
        let values: Vec<f64> = time.iter().map(|t| 0.3 * (2.0 * PI * 4e6 * t).cos() - 0.1 * (2.0 * PI * 4e6 * t).sin() + 0.02).collect();
        let tone = bin(&time, &values, 4e6, 0.0, 1e-6);
        assert!((tone.re - 0.3).abs() < 1e-6 && (tone.im + 0.1).abs() < 1e-6, "{tone:?}");
        assert!((bin(&time, &values, 0.0, 0.0, 1e-6).re - 0.02).abs() < 1e-9);
        assert!(bin(&time, &values, 6e6, 0.0, 1e-6).amplitude() < 1e-7);
    }

    #[test]
    fn uneven_points_and_a_window_between_them() {
        // an LO-like tone 1000 times larger than the one that is read, on uneven steps of 6 to 9 ps;
        // what leaks is the straight lines' error on the large tone, about 1e-6
        let mut time: Vec<f64> = vec![-3e-9];
        while *time.last().unwrap() < 0.51e-6 {
            let t: f64 = *time.last().unwrap();
            time.push(t + 6e-12 + 3e-12 * (t * 7.3e9).sin().abs());
        }
        let values: Vec<f64> = time.iter().map(|t| (2.0 * PI * 2.4e9 * t).sin() + 1e-3 * (2.0 * PI * 2e6 * (t - 1e-8)).sin()).collect();
        let tone = bin(&time, &values, 2e6, 1e-8, 0.51e-6);
        let lag = 2.0 * PI * 2e6 * 1e-8;
        assert!((tone.re + 1e-3 * lag.sin()).abs() < 3e-6 && (tone.im - 1e-3 * lag.cos()).abs() < 3e-6, "{tone:?}");
    }

    #[test]
    fn rf_tone_on_even_steps_reads_whole() {
        // straight lines between 8 ps points would read this tone 0.12% low
        let time = grid(0.0, 0.1e-6, 12_500);
        let values: Vec<f64> = time.iter().map(|t| 1e-3 * (2.0 * PI * 2.41e9 * t).sin()).collect();
        let tone = bin(&time, &values, 2.41e9, 0.0, 0.1e-6);
        assert!((tone.amplitude() / 1e-3 - 1.0).abs() < 1e-6, "{tone:?}");
    }

    #[test]
    fn mean_of_straight_lines() {
        let time = [0.0, 1.0, 3.0];
        let values = [0.0, 2.0, 2.0];
        assert!((mean(&time, &values, 0.0, 3.0) - 5.0 / 3.0).abs() < 1e-12);
        // the window starts halfway along the first segment, where the line reads 1
        assert!((mean(&time, &values, 0.5, 3.0) - (0.5 * 1.5 + 4.0) / 2.5).abs() < 1e-12);
    }

    #[test]
    fn coherence_just_inside_and_just_past() {
        assert!(whole_cycles(2.406e9, 1e-7, 6e-7).is_ok());
        assert!(whole_cycles(4e6, 0.0, 0.5e-6 * (1.0 + 0.25e-6)).is_ok());
        assert!(whole_cycles(4e6, 0.0, 0.5e-6 * (1.0 + 1e-6)).unwrap_err().0.contains("not a whole number"));
        assert!(whole_cycles(5e6, 0.0, 0.5e-6).is_err());
    }
}
