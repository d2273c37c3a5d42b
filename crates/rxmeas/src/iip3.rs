use std::fmt::Write;

use crate::dft::{bin, whole_cycles};
use crate::setup::Setup;
use crate::wave::Wave;
use crate::{db, error, Result};

pub const AGREEMENT_DB: f64 = 1.0; // between the IIP3 of the two levels
pub const FLOOR_MARGIN_DB: f64 = 10.0; // least height of an IM3 bin over the noise floor
pub const FLOOR_TOP: f64 = 50e6; // the noise floor is read on the IF bins up to here
pub const FLOOR_ORDER: i32 = 3; // bins of odd products up to this order are not floor
pub const STEPS_PER_CYCLE: f64 = 20.0; // of the highest RF tone, at least

/// The LO, the two IF tones and the window of a two-tone run
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Tones {
    pub flo: f64,
    pub f1: f64,
    pub f2: f64,
    pub t0: f64,
    pub t1: f64,
}

impl Tones {
    pub fn from_setup(setup: &Setup) -> Result<Tones> {
        let tones = Tones {
            flo: setup.take("flo")?,
            f1: setup.take("f1")?,
            f2: setup.take("f2")?,
            t0: setup.take("t0")?,
            t1: setup.take("t1")?,
        };
        tones.check()?;
        Ok(tones)
    }

    pub fn check(&self) -> Result<()> {
        if !(0.0 < self.f1 && self.f1 < self.f2 && self.f2 < 2.0 * self.f1 && self.flo >= 0.0) {
            return error(format!("the IF tones {:e} and {:e} Hz must rise, with the second below twice the first", self.f1, self.f2));
        }
        for frequency in [self.f1, self.f2, self.flo, self.flo + self.f1, self.flo + self.f2] {
            whole_cycles(frequency, self.t0, self.t1)?;
        }
        Ok(())
    }

    pub fn rf(&self) -> [f64; 2] {
        [self.flo + self.f1, self.flo + self.f2]
    }

    /// The lower and upper third-order products, beside the first and second tone
    pub fn im3(&self) -> [f64; 2] {
        [2.0 * self.f1 - self.f2, 2.0 * self.f2 - self.f1]
    }

    /// The window's bins up to FLOOR_TOP that hold neither a tone nor an odd-order product up to
    /// FLOOR_ORDER. Even-order products stay in the floor: a balanced output cancels them, and an
    /// imbalance that does not would put f2 - f1 and 2 f1 on the IM3 bins as well.
    pub fn floor_bins(&self) -> Vec<f64> {
        let spacing = 1.0 / (self.t1 - self.t0);
        let mut reached = Vec::new();
        for a in -FLOOR_ORDER..=FLOOR_ORDER {
            for b in -FLOOR_ORDER..=FLOOR_ORDER {
                let order = a.abs() + b.abs();
                if order % 2 == 1 && order <= FLOOR_ORDER {
                    reached.push((a as f64 * self.f1 + b as f64 * self.f2).abs());
                }
            }
        }
        (1..=(FLOOR_TOP / spacing).round() as usize)
            .map(|index| index as f64 * spacing)
            .filter(|frequency| reached.iter().all(|product| (product - frequency).abs() > spacing / 2.0))
            .collect()
    }
}

/// The bins of one run at one input level, available power `pin_dbm` a tone
#[derive(Debug, Clone, PartialEq)]
pub struct Level {
    pub pin_dbm: f64,
    pub fundamental: [f64; 2], // V, differential IF
    pub im3: [f64; 2],         // V, lower and upper
    pub floor: f64,            // V, the greatest floor bin
    pub floor_at: f64,         // Hz
    pub rf: [f64; 2],          // V, differential at the gates
    pub peak: [f64; 2],        // V, greatest swing of IFP and IFN about their means
}

impl Level {
    pub fn measure(wave: &Wave, tones: &Tones, pin_dbm: f64) -> Result<Level> {
        wave.check_window(tones.t0, tones.t1, 1.0 / (STEPS_PER_CYCLE * tones.rf()[1]))?;
        let (time, vif, vrf) = (&wave.time, wave.column("vif")?, wave.column("vrf")?);
        let amplitude = |values: &[f64], frequency: f64| bin(time, values, frequency, tones.t0, tones.t1).amplitude();
        let floors = tones.floor_bins();
        if floors.len() < 4 {
            return error(format!("{}: only {} bins up to {FLOOR_TOP:e} Hz are free of products, too few for a noise floor", wave.source, floors.len()));
        }
        let (floor_at, floor) = floors
            .iter()
            .map(|&frequency| (frequency, amplitude(vif, frequency)))
            .fold((0.0, -1.0), |best, next| if next.1 > best.1 { next } else { best });
        let [im_lower, im_upper] = tones.im3();
        let [rf1, rf2] = tones.rf();
        Ok(Level {
            pin_dbm,
            fundamental: [amplitude(vif, tones.f1), amplitude(vif, tones.f2)],
            im3: [amplitude(vif, im_lower), amplitude(vif, im_upper)],
            floor,
            floor_at,
            rf: [amplitude(vrf, rf1), amplitude(vrf, rf2)],
            peak: [wave.peak_swing("v(ifp)", tones.t0, tones.t1)?, wave.peak_swing("v(ifn)", tones.t0, tones.t1)?],
        })
    }

    /// IIP3 of the lower and upper side: P_in + (P_1 - P_3) / 2
    pub fn sides(&self) -> [f64; 2] {
        [0, 1].map(|side| self.pin_dbm + (db(self.fundamental[side]) - db(self.im3[side])) / 2.0)
    }

    /// The worse side
    pub fn iip3(&self) -> f64 {
        let [lower, upper] = self.sides();
        lower.min(upper)
    }

    /// Height of the lower IM3 bin over the floor, in dB
    pub fn margin_db(&self) -> f64 {
        db(self.im3[0].min(self.im3[1]) / self.floor)
    }

    pub fn check_floor(&self, tones: &Tones) -> Result<()> {
        for (side, frequency) in tones.im3().iter().enumerate() {
            if db(self.im3[side] / self.floor) < FLOOR_MARGIN_DB {
                return error(format!(
                    "at {} dBm the IM3 bin at {frequency:e} Hz is {:e} V, less than {FLOOR_MARGIN_DB} dB above the simulator's noise floor of {:e} V (at {:e} Hz)",
                    self.pin_dbm, self.im3[side], self.floor, self.floor_at
                ));
            }
        }
        Ok(())
    }

    /// IF over RF at the gates, at the first tone
    pub fn gain_db(&self) -> f64 {
        db(self.fundamental[0] / self.rf[0])
    }
}

/// IIP3 of the block: the worse of the two levels, only when they agree within AGREEMENT_DB and
/// every IM3 bin stands above the noise floor
pub fn judge(tones: &Tones, low: &Level, high: &Level) -> Result<f64> {
    low.check_floor(tones)?;
    high.check_floor(tones)?;
    let (a, b) = (low.iip3(), high.iip3());
    if (a - b).abs() > AGREEMENT_DB {
        return error(format!(
            "IIP3 is {a:.3} dBm at {} dBm a tone and {b:.3} dBm at {} dBm, which differ by more than {AGREEMENT_DB} dB, so no IIP3 is given",
            low.pin_dbm, high.pin_dbm
        ));
    }
    Ok(a.min(b))
}

/// The figures of both levels as `name = value` lines
pub fn report(low: &Level, high: &Level) -> String {
    let mut text = String::new();
    for (label, level) in [("low", low), ("high", high)] {
        let [lower, upper] = level.sides();
        writeln!(text, "pin_dbm_{label} = {:.4}", level.pin_dbm).unwrap();
        writeln!(text, "iip3_run_dbm_{label} = {:.4}", level.iip3()).unwrap();
        writeln!(text, "iip3_lower_dbm_{label} = {lower:.4}").unwrap();
        writeln!(text, "iip3_upper_dbm_{label} = {upper:.4}").unwrap();
        writeln!(text, "fundamental_dbv_{label} = {:.4}", db(level.fundamental[0])).unwrap();
        writeln!(text, "im3_lower_dbv_{label} = {:.4}", db(level.im3[0])).unwrap();
        writeln!(text, "im3_upper_dbv_{label} = {:.4}", db(level.im3[1])).unwrap();
        writeln!(text, "floor_dbv_{label} = {:.4}", db(level.floor)).unwrap();
        writeln!(text, "im3_margin_db_{label} = {:.4}", level.margin_db()).unwrap();
        writeln!(text, "conv_gain_db_{label} = {:.4}", level.gain_db()).unwrap();
        writeln!(text, "ifp_peak_mv_{label} = {:.4}", level.peak[0] * 1e3).unwrap();
        writeln!(text, "ifn_peak_mv_{label} = {:.4}", level.peak[1] * 1e3).unwrap();
        writeln!(text, "if_peak_mv_{label} = {:.4}", level.peak[0].max(level.peak[1]) * 1e3).unwrap();
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    const TONES: Tones = Tones { flo: 2.4e9, f1: 4e6, f2: 6e6, t0: 1e-7, t1: 6e-7 };

    fn level(pin_dbm: f64, fundamental: [f64; 2], im3: [f64; 2]) -> Level {
        Level { pin_dbm, fundamental, im3, floor: 1e-6, floor_at: 20e6, rf: [0.01, 0.01], peak: [0.05, 0.05] }
    }

    #[test]
    fn floor_bins_leave_out_tones_and_third_order_products() {
        let bins = TONES.floor_bins();
        assert_eq!(&bins[..2], &[10e6, 20e6]);
        assert_eq!(bins.len(), 17);
        for product in [2e6, 4e6, 6e6, 8e6, 12e6, 14e6, 16e6, 18e6] {
            assert!(bins.iter().all(|bin| (bin - product).abs() > 1e6), "{product}");
        }
    }

    #[test]
    fn tones_must_be_coherent_and_ordered() {
        assert!(TONES.check().is_ok());
        assert!(Tones { f1: 5e6, ..TONES }.check().unwrap_err().0.contains("not a whole number"));
        assert!(Tones { flo: 2.4e9 + 1e6, ..TONES }.check().unwrap_err().0.contains("not a whole number"));
        assert!(Tones { f1: 6e6, f2: 4e6, ..TONES }.check().is_err());
        assert!(Tones { f1: 2e6, f2: 6e6, ..TONES }.check().is_err());
    }

    #[test]
    fn iip3_of_each_side_by_hand() {
        // 40 dB between fundamental and IM3 at -35 dBm gives -15 dBm
        let run = level(-35.0, [0.05, 0.05], [0.0005, 0.0005]);
        assert!((run.sides()[0] + 15.0).abs() < 1e-9);
        assert!((run.iip3() + 15.0).abs() < 1e-9);
    }

    #[test]
    fn worse_side_in_both_orders() {
        let lower_worse = level(-35.0, [0.05, 0.05], [0.001, 0.0005]);
        let upper_worse = level(-35.0, [0.05, 0.05], [0.0005, 0.001]);
        assert!((lower_worse.iip3() - lower_worse.sides()[0]).abs() < 1e-12);
        assert!((upper_worse.iip3() - upper_worse.sides()[1]).abs() < 1e-12);
        assert!(lower_worse.sides()[0] < lower_worse.sides()[1]);
    }

    #[test]
    fn agreement_just_inside_and_just_past() {
        let low = level(-35.0, [0.05, 0.05], [0.0005, 0.0005]); // -15 dBm
        // at -30 dBm the IM3 must rise 15 dB for the same IIP3; 1.98 dB less moves it 0.99 dB
        let inside = level(-30.0, [0.05 * 10f64.powf(0.25), 0.05 * 10f64.powf(0.25)], [0.0005 * 10f64.powf((15.0 - 1.98) / 20.0); 2]);
        let past = level(-30.0, [0.05 * 10f64.powf(0.25), 0.05 * 10f64.powf(0.25)], [0.0005 * 10f64.powf((15.0 - 2.02) / 20.0); 2]);
        assert!((judge(&TONES, &low, &inside).unwrap() + 15.0).abs() < 1e-9);
        assert!((inside.iip3() - low.iip3() - 0.99).abs() < 1e-9);
        assert!(judge(&TONES, &low, &past).unwrap_err().0.contains("differ by more than"));
        // the worse level in both orders
        assert!((judge(&TONES, &inside, &low).unwrap() + 15.0).abs() < 1e-9);
        let worse_high = level(-30.0, [0.05 * 10f64.powf(0.25); 2], [0.0005 * 10f64.powf(15.0 / 20.0) * 1.1; 2]);
        assert!((judge(&TONES, &low, &worse_high).unwrap() - worse_high.iip3()).abs() < 1e-12);
        assert!(worse_high.iip3() < low.iip3());
    }

    // IF tones, two products and two floor components, with a ripple of `ripple` on IFP and IFN
    fn wave(floor: [f64; 2], ripple: [f64; 2]) -> Wave {
        use std::f64::consts::PI;
        let mut text = String::from("time vif vrf v(ifp) v(ifn)\n");
        let (start, step) = (TONES.t0 - 1e-9, 10e-12);
        let cos = |frequency: f64, t: f64| (2.0 * PI * frequency * t).cos();
        for index in 0..=((TONES.t1 - start) / step).ceil() as usize + 1 {
            let t = start + index as f64 * step;
            let vif = 0.05 * (cos(4e6, t) + cos(6e6, t)) + 1e-4 * (cos(2e6, t) + cos(8e6, t)) + floor[0] * cos(20e6, t) + floor[1] * cos(30e6, t);
            let vrf = 0.01 * (cos(TONES.flo + 4e6, t) + cos(TONES.flo + 6e6, t));
            let ifp = 0.12 + vif / 2.0 + ripple[0] * cos(4.8e9, t);
            let ifn = 0.12 - vif / 2.0 + ripple[1] * cos(4.8e9, t);
            text.push_str(&format!("{t:e} {vif:e} {vrf:e} {ifp:e} {ifn:e}\n"));
        }
        Wave::parse(&text, "w").unwrap()
    }

    #[test]
    fn floor_and_swing_take_the_greater_in_both_orders() {
        let first = Level::measure(&wave([3e-6, 1e-6], [0.02, 0.01]), &TONES, -35.0).unwrap();
        let second = Level::measure(&wave([1e-6, 3e-6], [0.01, 0.02]), &TONES, -35.0).unwrap();
        assert!((first.floor / 3e-6 - 1.0).abs() < 0.01 && first.floor_at == 20e6, "{first:?}");
        assert!((second.floor / 3e-6 - 1.0).abs() < 0.01 && second.floor_at == 30e6, "{second:?}");
        assert!(first.peak[0] > first.peak[1] && second.peak[1] > second.peak[0]);
        for level in [&first, &second] {
            let greater = level.peak[0].max(level.peak[1]);
            assert!((greater - 0.0701).abs() < 2e-4, "{level:?}");
            assert!(report(level, level).contains(&format!("if_peak_mv_low = {:.4}", greater * 1e3)));
            assert!((level.im3[0] / 1e-4 - 1.0).abs() < 0.01 && (level.gain_db() - db(5.0)).abs() < 0.01, "{level:?}");
        }
    }

    #[test]
    fn floor_margin_just_inside_and_just_past() {
        let mut run = level(-35.0, [0.05, 0.05], [1e-6 * 10f64.powf(10.01 / 20.0), 1e-3]);
        assert!(run.check_floor(&TONES).is_ok());
        run.im3[0] = 1e-6 * 10f64.powf(9.99 / 20.0);
        assert!(run.check_floor(&TONES).unwrap_err().0.contains("noise floor"));
        run.im3 = [1e-3, 1e-6 * 10f64.powf(9.99 / 20.0)];
        assert!(run.check_floor(&TONES).unwrap_err().0.contains("8e6 Hz"));
    }
}
