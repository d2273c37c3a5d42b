use std::fs;

use crate::cell::Device;
use crate::error::{Error, Result};
use crate::geom::Nm;
use crate::prims::XhighPo;
use crate::sizing::fit::Geometry;
use crate::sizing::spice;
use crate::views::spice as spice_views;

/// xhigh_po temperature coefficients of the kit's card (sky130_fd_pr__res_xhigh_po in
/// models_resistors.spice): body tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6; head tc1 = -4.3e-4,
/// tc2 = -1.3e-5; tnom = 25 C. ngspice 45 drops them, so they are applied here by hand.
pub const BODY_TC1: (f64, f64) = (-1.47e-3, -5e-7);
pub const BODY_TC2: f64 = 2.7e-6;
pub const HEAD_TC1: f64 = -4.3e-4;
pub const HEAD_TC2: f64 = -1.3e-5;
pub const RES_TNOM: f64 = 25.0;

// KIT VALUES

/// A parameter `name = number` of the kit's models_global.spice or a parameters file
pub fn kit_parameter(file: &str, name: &str) -> Result<f64> {
    let path = spice::pdk_root()?.join("sky130A/libs.tech/combined/continuous").join(file);
    let text = fs::read_to_string(&path).map_err(|e| Error::sizing(format!("{}: {e}", path.display())))?;
    for line in text.lines() {
        let line = line.trim_start_matches('+').trim();
        if let Some(rest) = line.strip_prefix(name) {
            if let Some(value) = rest.trim_start().strip_prefix('=') {
                let word = value.split([';', ' ']).find(|word| !word.is_empty()).unwrap_or("");
                return word.parse().map_err(|_| Error::sizing(format!("{}: {name} = '{word}'", path.display())));
            }
        }
    }
    Err(Error::sizing(format!("{} has no {name}", path.display())))
}

/// xhigh_po sheet resistance of a resistor corner, from `{a+corner_factor*b}` with corner_factor = 1
pub fn sheet_resistance(res: &str) -> Result<f64> {
    res_parameter(res, "sw_sky130_fd_pr__res_xhigh_po_rs", "xhigh_po sheet resistance")
}

/// A parameter `name = {a+corner_factor*b}` of a resistor corner's parameters file, at corner_factor = 1
pub fn res_parameter(res: &str, name: &str, label: &str) -> Result<f64> {
    let file = format!("parameters_res_{}.spice", if res == "typ" { "nom" } else { res });
    let path = spice::pdk_root()?.join("sky130A/libs.tech/combined/continuous").join(&file);
    let text = fs::read_to_string(&path).map_err(|e| Error::sizing(format!("{}: {e}", path.display())))?;
    let key = format!("{name} = {{");
    let start = text.find(&key).ok_or_else(|| Error::sizing(format!("{file} has no {label}")))?;
    let body = &text[start + key.len()..];
    let body = &body[..body.find('}').unwrap_or(0)];
    let garbled = || Error::sizing(format!("{file}: {label} '{body}' is not a+corner_factor*b"));
    let (base, step) = body.split_once("+corner_factor*").ok_or_else(garbled)?;
    Ok(base.parse::<f64>().map_err(|_| garbled())? + step.parse::<f64>().map_err(|_| garbled())?)
}

/// Resistance at `temp` over the resistance that ngspice 45 gives, for one unit at a sheet resistance
pub fn temperature_factor(unit: &XhighPo, sheet: f64, temp: f64) -> f64 {
    let (body, heads) = unit.hand_parts(sheet);
    let dt = temp - RES_TNOM;
    let body_tc1 = BODY_TC1.0 + BODY_TC1.1 * sheet;
    (body * (1.0 + body_tc1 * dt + BODY_TC2 * dt * dt) + heads * (1.0 + HEAD_TC1 * dt + HEAD_TC2 * dt * dt))
        / (body + heads)
}

/// Mismatch of the kit's matching model: sigma of VT for a device, and sigma R / R for a load side
pub struct Matching {
    pub vt_coefficient: f64,   // V um
    pub body_coefficient: f64, // xhigh_po body, relative, um
    pub head_coefficient: f64, // poly head, relative, um^0.5
}

impl Matching {
    pub fn from_kit() -> Result<Matching> {
        Ok(Matching {
            vt_coefficient: kit_parameter("models_global.spice", "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt")?,
            body_coefficient: kit_parameter("models_global.spice", "sw_mm_sky130_fd_pr__res_xhigh_po")?,
            head_coefficient: kit_parameter("models_global.spice", "sw_mm_sky130_fd_pr__res_generic_po_head")?,
        })
    }

    pub fn sigma_vt(&self, device: &Geometry) -> f64 {
        self.vt_coefficient / (device.w_um() * device.l_um).sqrt()
    }

    /// Relative sigma of one load side: each unit's body and its two heads, which share one draw
    pub fn sigma_r(&self, unit: &XhighPo, units: u32, sheet: f64) -> f64 {
        let (w, l) = (unit.w as f64 / 1000.0, unit.l as f64 / 1000.0);
        let (body, heads) = unit.hand_parts(sheet);
        let spread = ((body * self.body_coefficient / (w * l).sqrt()).powi(2)
            + (heads * self.head_coefficient / w.sqrt()).powi(2))
        .sqrt();
        spread / (body + heads) / (units as f64).sqrt()
    }
}

// DECK LINES

/// A device of the primitives as an instance line under another name and nodes, `copies` times over
pub fn block_line(device: &Device, name: &str, nodes: [&str; 4], copies: u32) -> String {
    // a device's sizes are totals over its units, so copies scale every one of them
    let mut device = device.clone();
    device.name = name.to_string();
    device.terminals = nodes.map(str::to_string);
    device.m *= copies;
    device.w *= copies as Nm;
    device.ad *= copies as i64;
    device.as_ *= copies as i64;
    device.pd *= copies as Nm;
    device.ps *= copies as Nm;
    spice_views::device_line(&device)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::prims::Flavour;

    #[test]
    fn temperature_factor_of_the_card() {
        let unit = XhighPo { w: 2850, l: 5520 };
        assert!((temperature_factor(&unit, 2000.0, 25.0) - 1.0).abs() < 1e-15);
        // body alone: 1 - 2.47e-3 * (-45) + 2.7e-6 * 45^2 = 1.1166
        let cold = temperature_factor(&unit, 2000.0, -20.0);
        assert!(cold > 1.10 && cold < 1.1166, "{cold}");
        assert!(temperature_factor(&unit, 2000.0, 85.0) < 0.88);
    }

    #[test]
    fn load_mismatch_by_hand() {
        let matching = Matching { vt_coefficient: 5.456e-3, body_coefficient: 4.64e-2, head_coefficient: 6.3e-2 };
        let unit = XhighPo { w: 2850, l: 5520 };
        // body 3909 ohm at 1.17%, heads 89.6 ohm at 3.73%: 1.145% a unit, 0.81% for two
        let sigma = matching.sigma_r(&unit, 2, 2000.0);
        assert!((sigma - 0.0081).abs() < 0.0002, "{sigma}");
        let device = Geometry { flavour: Flavour::NfetLvt, finger_w_um: 6.25, l_um: 0.15, fingers: 16 };
        assert!((matching.sigma_vt(&device) - 5.456e-3 / 15f64.sqrt()).abs() < 1e-12);
    }
}
