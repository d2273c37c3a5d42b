use std::f64::consts::E;

pub const BOLTZMANN: f64 = 1.380649e-23;
pub const CHARGE: f64 = 1.602176634e-19;

pub fn thermal_voltage(celsius: f64) -> f64 {
    BOLTZMANN * (celsius + 273.15) / CHARGE
}

/// EKV parameters of one flavour at one corner and one gate length. Voltages are taken in the
/// sense that turns the device on, so a pFET's VGS here is its VSG, and a forward body bias is
/// positive for both polarities.
#[derive(Clone, Debug, PartialEq)]
pub struct Ekv {
    pub n: f64,      // slope factor
    pub sigma: f64,  // DIBL coefficient
    pub vt0: f64,    // threshold at VDS = 0 and VBS = 0, V
    pub mu_cox: f64, // A/V^2
    pub l_um: f64,
    pub temp: f64, // Celsius
}

impl Ekv {
    pub fn ut(&self) -> f64 {
        thermal_voltage(self.temp)
    }

    /// Specific current, equation 2.1
    pub fn specific_current(&self, w_um: f64) -> f64 {
        2.0 * self.n * self.mu_cox * (w_um / self.l_um) * self.ut().powi(2)
    }

    /// Inversion coefficient from the gate voltage, equation 2.3, with the DIBL term on VDS
    pub fn ic_at(&self, vgs: f64, vds: f64) -> f64 {
        let x = (vgs + self.sigma * vds - self.vt0) / (2.0 * self.n * self.ut());
        softplus(x).powi(2)
    }

    /// Gate voltage for an inversion coefficient, equation 2.3 inverted
    pub fn vgs_at(&self, ic: f64, vds: f64) -> f64 {
        self.vt0 - self.sigma * vds + 2.0 * self.n * self.ut() * (ic.sqrt().exp_m1()).ln()
    }

    /// gm/ID from the derivative of equation 2.3: (1 - exp(-sqrt(IC))) / (n UT sqrt(IC))
    pub fn gm_over_id(&self, ic: f64) -> f64 {
        let root = ic.sqrt();
        -(-root).exp_m1() / (self.n * self.ut() * root)
    }

    /// Drain current, equation 2.2 with k_fit folded into the fitted mobility
    pub fn drain_current(&self, w_um: f64, vgs: f64, vds: f64) -> f64 {
        self.specific_current(w_um) * self.ic_at(vgs, vds)
    }
}

/// ln(1 + e^x) without overflow
fn softplus(x: f64) -> f64 {
    if x > 30.0 {
        x + (-x).exp()
    } else {
        x.exp().ln_1p()
    }
}

/// gm/ID falls to (1 - 1/e) of its weak-inversion value where IC = 1
pub const IC_ONE_FRACTION: f64 = 1.0 - 1.0 / E;

/// Square-root body-effect law: VTH(VBS) = VTH(0) + gamma (sqrt(phi - VBS) - sqrt(phi))
#[derive(Clone, Debug, PartialEq)]
pub struct BodyLaw {
    pub gamma: f64, // V^0.5
    pub phi: f64,   // 2 phi_F, V
}

/// Surface potential 2 phi_F taken for every flavour. The law is fitted at two points, so phi
/// is fixed and only gamma is fitted.
pub const PHI: f64 = 0.7;

/// Highest forward body bias that the law is asked to predict, V
pub const VBS_MAX: f64 = 0.4;

impl BodyLaw {
    /// gamma from the thresholds at VBS = 0 and at a forward bias `vbs`
    pub fn fit(vth_zero: f64, vbs: f64, vth_at: f64, phi: f64) -> BodyLaw {
        let gamma = (vth_at - vth_zero) / ((phi - vbs).sqrt() - phi.sqrt());
        BodyLaw { gamma, phi }
    }

    /// Threshold shift from VBS = 0, negative for forward bias
    pub fn shift(&self, vbs: f64) -> f64 {
        assert!(vbs < self.phi, "VBS = {vbs} V is past the surface potential {} V", self.phi);
        self.gamma * ((self.phi - vbs).sqrt() - self.phi.sqrt())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn lvt() -> Ekv {
        Ekv { n: 1.5, sigma: 0.05, vt0: 0.5, mu_cox: 300e-6, l_um: 0.15, temp: 27.0 }
    }

    #[test]
    fn thermal_voltage_at_room() {
        assert!((thermal_voltage(27.0) - 0.025865).abs() < 1e-5);
    }

    #[test]
    fn vgs_and_ic_invert() {
        let ekv = lvt();
        for ic in [0.01, 0.1, 1.0, 10.0, 100.0] {
            let vgs = ekv.vgs_at(ic, 0.3);
            assert!((ekv.ic_at(vgs, 0.3) / ic - 1.0).abs() < 1e-9, "IC {ic}");
        }
    }

    #[test]
    fn gm_over_id_is_the_slope_of_ln_ic() {
        let ekv = lvt();
        for ic in [0.1, 1.0, 10.0] {
            let vgs = ekv.vgs_at(ic, 0.3);
            let step = 1e-6;
            let slope = (ekv.ic_at(vgs + step, 0.3).ln() - ekv.ic_at(vgs - step, 0.3).ln()) / (2.0 * step);
            assert!((slope / ekv.gm_over_id(ic) - 1.0).abs() < 1e-6, "IC {ic}");
        }
    }

    #[test]
    fn weak_and_strong_inversion_limits() {
        let ekv = lvt();
        let weak = 1.0 / (ekv.n * ekv.ut());
        assert!((ekv.gm_over_id(1e-6) / weak - 1.0).abs() < 1e-3);
        assert!((ekv.gm_over_id(1.0) / weak - IC_ONE_FRACTION).abs() < 1e-12);
        // strong inversion: 1 / (n UT sqrt(IC))
        assert!((ekv.gm_over_id(400.0) * 20.0 / weak - 1.0).abs() < 1e-6);
    }

    #[test]
    fn specific_current_scales_with_width() {
        let ekv = lvt();
        let one = ekv.specific_current(1.0);
        assert!((ekv.specific_current(16.0) / one - 16.0).abs() < 1e-12);
        // 2 n mu Cox UT^2 / L for W = 1 um
        let hand = 2.0 * 1.5 * 300e-6 * 0.025865_f64.powi(2) / 0.15;
        assert!((one / hand - 1.0).abs() < 1e-3);
    }

    #[test]
    fn body_law_holds_its_fit_points() {
        let law = BodyLaw::fit(0.56, 0.3, 0.51, PHI);
        assert!(law.shift(0.0).abs() < 1e-15);
        assert!((law.shift(0.3) + 0.05).abs() < 1e-12);
        assert!(law.shift(0.4) < law.shift(0.3) && law.shift(-0.2) > 0.0);
    }

    #[test]
    #[should_panic]
    fn body_law_refuses_a_bias_past_phi() {
        BodyLaw::fit(0.56, 0.3, 0.51, PHI).shift(PHI + 0.01);
    }
}
