use std::fmt::Write;

use crate::dft::{bin, whole_cycles};
use crate::iip3::STEPS_PER_CYCLE;
use crate::setup::Setup;
use crate::wave::Wave;
use crate::{db, Result};

/// The DC bin and the tone's bin of one mismatch sample's window
#[derive(Debug, Clone, PartialEq)]
pub struct Offset {
    pub offset: f64, // V, differential IF
    pub tone: f64,   // V, differential IF at the tone
    pub rf: f64,     // V, differential at the gates
}

impl Offset {
    pub fn measure(wave: &Wave, setup: &Setup) -> Result<Offset> {
        let (flo, tone, t0, t1) = (setup.take("flo")?, setup.take("fif")?, setup.take("t0")?, setup.take("t1")?);
        for frequency in [tone, flo, flo + tone] {
            whole_cycles(frequency, t0, t1)?;
        }
        wave.check_window(t0, t1, 1.0 / (STEPS_PER_CYCLE * (flo + tone)))?;
        let (time, vif, vrf) = (&wave.time, wave.column("vif")?, wave.column("vrf")?);
        Ok(Offset {
            offset: bin(time, vif, 0.0, t0, t1).re,
            tone: bin(time, vif, tone, t0, t1).amplitude(),
            rf: bin(time, vrf, flo + tone, t0, t1).amplitude(),
        })
    }

    pub fn gain_db(&self) -> f64 {
        db(self.tone / self.rf)
    }

    pub fn report(&self) -> String {
        let mut text = String::new();
        writeln!(text, "if_offset_mv = {:.6}", self.offset * 1e3).unwrap();
        writeln!(text, "if_tone_mv = {:.6}", self.tone * 1e3).unwrap();
        writeln!(text, "conv_gain_db = {:.6}", self.gain_db()).unwrap();
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::f64::consts::PI;

    fn sample(offset: f64, gain: f64, t1: f64) -> String {
        let mut text = String::from(" time vif vrf\n");
        let points = 40_000;
        for index in 0..=points {
            let t = -1e-9 + (t1 + 2e-9) * index as f64 / points as f64;
            let rf = 1e-3 * (2.0 * PI * 2.41e9 * t).sin();
            let vif = offset + gain * 1e-3 * (2.0 * PI * 10e6 * t + 0.3).cos() + 0.01 * (2.0 * PI * 4.8e9 * t).sin();
            writeln!(text, "{t:.12e} {vif:.10e} {rf:.10e}").unwrap();
        }
        text
    }

    fn setup(t1: f64) -> Setup {
        Setup::parse(&format!("flo = 2.4e9\nfif = 1e7\nt0 = 0\nt1 = {t1}\n"), "s").unwrap()
    }

    #[test]
    fn reads_offset_and_gain() {
        let wave = Wave::parse(&sample(-3e-3, 4.0, 1e-7), "w").unwrap();
        let offset = Offset::measure(&wave, &setup(1e-7)).unwrap();
        assert!((offset.offset + 3e-3).abs() < 1e-6, "{offset:?}");
        assert!((offset.gain_db() - db(4.0)).abs() < 0.01, "{offset:?}");
        assert!(offset.report().contains("if_offset_mv = -3.0"));
    }

    #[test]
    fn refuses_a_window_of_part_of_a_cycle() {
        let wave = Wave::parse(&sample(0.0, 4.0, 1.5e-7), "w").unwrap();
        assert!(Offset::measure(&wave, &setup(1.5e-7)).unwrap_err().0.contains("not a whole number"));
        assert!(Offset::measure(&wave, &Setup::parse("flo = 2.4e9\nt0 = 0\nt1 = 1e-7\n", "s").unwrap()).is_err());
    }
}
