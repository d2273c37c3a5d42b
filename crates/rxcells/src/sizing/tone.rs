use std::fmt::Write;
use std::path::Path;

use crate::error::{Error, Result};
use crate::sizing::spice::{self, Corner};

pub const IF_FREQUENCY: f64 = 10e6; // low against the IF pole of the bare quad's drains
pub const RF_AMPLITUDE: f64 = 1e-3; // a side
const LEAD_IN: f64 = 5e-9;
const STEPS_PER_LO: usize = 64;

pub const GAIN_BOUND: f64 = 0.10; // relative, for the gain and for g1/I_avg
pub const CURRENT_BOUND: f64 = 0.03; // relative; the IF common mode is held to the same share of V_RL

/// What the sizing gives for the quad at one corner and LO amplitude, with the load as ngspice
/// gives it: the one-tone run starts from these figures and is held to them
#[derive(Clone, Debug, PartialEq)]
pub struct Operating {
    pub vdd: f64,
    pub lo_frequency: f64,
    pub lo_amplitude: f64, // a side
    pub vg: f64,
    pub load: f64, // ohms a side
    pub v_if: f64,
    pub i_avg: f64, // mean current of one quad device
    pub g1_over_i: f64,
    pub gain: f64,
    pub loading: f64, // 1 + 2 gds_avg R_L, the quad's own load on each IF node
}

/// The quad with ideal loads of the simulated resistance to the rail, its gates at the sizing's
/// VG with a differential RF tone at LO + IF. `lo_nodes` holds the LO sources and every device on
/// the LO nodes, with the quad's gates on rfp and rfn and any other gate on vg.
pub fn tone_deck(corner: &Corner, sized: &Operating, lo_nodes: &str, models: &str) -> Result<String> {
    let window = 1.0 / IF_FREQUENCY;
    let step = 1.0 / (sized.lo_frequency * STEPS_PER_LO as f64);
    let rf = sized.lo_frequency + IF_FREQUENCY;
    let (vg, a, lo) = (sized.vg, RF_AMPLITUDE, sized.lo_amplitude);
    let mut deck = format!("Bare quad one-tone check at {} with {lo} V of LO a side\n{models}.temp {}\n\n", corner.name, corner.temp);
    writeln!(deck, "vdd vdd 0 {}\nrlp vdd ifp {}\nrln vdd ifn {}", corner.vdd, sized.load, sized.load).unwrap();
    writeln!(deck, "vrfp rfp 0 sin({vg} {a} {rf:e})\nvrfn rfn 0 sin({vg} {} {rf:e})", -a).unwrap();
    writeln!(deck, "vvg vg 0 {vg}\n{lo_nodes}").unwrap();
    let stop = LEAD_IN + window;
    writeln!(deck, "\n.control\nsave ifp ifn i(vdd)\ntran {step:e} {stop:e} {LEAD_IN:e} {step:e}").unwrap();
    writeln!(deck, "let supply = -i(vdd)\nlinearize ifp ifn supply\nwrdata tone.txt ifp ifn supply\n.endc\n.end").unwrap();
    Ok(deck)
}

/// What the one-tone run gives for the quad
#[derive(Clone, Debug, PartialEq)]
pub struct Tone {
    pub gain: f64,  // differential IF amplitude over differential RF amplitude
    pub i_avg: f64, // mean current of one quad device
    pub v_if: f64,  // IF common mode
}

/// Coherent DFT of the window: the IF bin of the differential output, and the means
pub fn read_tone(path: &Path) -> Result<Tone> {
    let columns = spice::columns(path, 6, 1000)?;
    let count = columns[0].len() - 1; // the closing sample repeats the first
    let time = &columns[0];
    let span = time[count] - time[0];
    if (span * IF_FREQUENCY - 1.0).abs() > 1e-6 {
        return Err(Error::sizing(format!("{}: the window spans {span:e} s, not one IF period", path.display())));
    }
    let (mut re, mut im, mut cm, mut supply) = (0.0, 0.0, 0.0, 0.0);
    for index in 0..count {
        let differential = columns[1][index] - columns[3][index];
        let phase = 2.0 * std::f64::consts::PI * index as f64 / count as f64;
        re += differential * phase.cos();
        im -= differential * phase.sin();
        cm += (columns[1][index] + columns[3][index]) / 2.0;
        supply += columns[5][index];
    }
    let amplitude = 2.0 * re.hypot(im) / count as f64;
    let gain = amplitude / (2.0 * RF_AMPLITUDE);
    let i_avg = supply / count as f64 / 4.0;
    Ok(Tone { gain, i_avg, v_if: cm / count as f64 })
}

pub fn run_tone(corner: &Corner, sized: &Operating, lo_nodes: &str, folder: &Path) -> Result<Tone> {
    let deck = tone_deck(corner, sized, lo_nodes, &spice::model_lines(corner)?)?;
    spice::run(folder, &deck)?;
    read_tone(&folder.join("tone.txt"))
}

/// The sizing's figures against the one-tone run: the gain and g1/I_avg within 10%, the device
/// current within 3%, and the IF common mode within 3% of the load drop. The run's g1 is its gain
/// over R_L || 1 / (2 gds_avg), with the sizing's gds_avg.
pub fn compare(sized: &Operating, tone: &Tone) -> (String, Vec<String>) {
    let tone_g1_over_i = tone.gain * sized.loading / (sized.load * tone.i_avg);
    let v_rl = sized.vdd - sized.v_if;
    let gain = sized.gain;
    let rows = [
        ("gain G", gain, tone.gain, tone.gain / gain - 1.0, GAIN_BOUND, true),
        ("g1/I_avg (/V)", sized.g1_over_i, tone_g1_over_i, tone_g1_over_i / sized.g1_over_i - 1.0, GAIN_BOUND, true),
        ("device current (uA)", sized.i_avg * 1e6, tone.i_avg * 1e6, tone.i_avg / sized.i_avg - 1.0, CURRENT_BOUND, true),
        ("IF common mode (V)", sized.v_if, tone.v_if, tone.v_if - sized.v_if, CURRENT_BOUND * v_rl, false),
    ];
    let mut table = String::from("| figure | sizing | one-tone run | difference | bound |\n|---|---|---|---|---|\n");
    let mut failures = Vec::new();
    for (label, sizing, simulated, difference, bound, relative) in rows {
        let (shown, bound_shown) = if relative {
            (format!("{:+.2}%", 100.0 * difference), format!("{}%", 100.0 * bound))
        } else {
            (format!("{:+.1} mV", 1e3 * difference), format!("{:.1} mV", 1e3 * bound))
        };
        writeln!(table, "| {label} | {sizing:.4} | {simulated:.4} | {shown} | {bound_shown} |").unwrap();
        if !(difference.abs() <= bound) {
            failures.push(format!("{label}: the sizing gives {sizing:.4} and the one-tone run {simulated:.4}"));
        }
    }
    (table, failures)
}

#[cfg(test)]
mod tests {
    use super::*;

    // 2 kohm loads against 2 x 25 uS of output conductance
    fn sized(g1: f64, i_avg: f64, v_if: f64) -> Operating {
        let loading = 1.0 + 2.0 * 25e-6 * 2000.0;
        Operating {
            vdd: 0.4,
            lo_frequency: 2.4e9,
            lo_amplitude: 0.4,
            vg: 0.1,
            load: 2000.0,
            v_if,
            i_avg,
            g1_over_i: g1 / i_avg,
            gain: g1 / i_avg * (0.4 - v_if) / 2.0 / loading,
            loading,
        }
    }

    fn tone(gain: f64, i_avg: f64, v_if: f64) -> Tone {
        Tone { gain, i_avg, v_if }
    }

    #[test]
    fn bounds_just_inside_and_past() {
        // g1/I_avg = 40 /V at 70 uA into 2 kohm: V_RL = 0.28 V, G = 2.8 mS x 2 kohm / 1.1
        let sized = sized(2.8e-3, 70e-6, 0.12);
        let gain = 2.8e-3 * 2000.0 / 1.1;
        assert!((sized.gain - gain).abs() < 1e-9);
        assert!(compare(&sized, &tone(gain, 70e-6, 0.12)).1.is_empty());
        assert!(compare(&sized, &tone(gain * 1.099, 70e-6, 0.12)).1.is_empty());
        assert_eq!(compare(&sized, &tone(gain * 1.101, 70e-6, 0.12)).1.len(), 2);
        assert!(compare(&sized, &tone(gain * 0.901, 70e-6, 0.12)).1.is_empty());
        assert_eq!(compare(&sized, &tone(gain * 0.899, 70e-6, 0.12)).1.len(), 2);
        // the current alone, with the gain moved with it so that g1/I_avg stays
        assert!(compare(&sized, &tone(gain * 1.0299, 70e-6 * 1.0299, 0.12)).1.is_empty());
        assert_eq!(compare(&sized, &tone(gain * 1.0301, 70e-6 * 1.0301, 0.12)).1.len(), 1);
        assert_eq!(compare(&sized, &tone(gain * 0.9699, 70e-6 * 0.9699, 0.12)).1.len(), 1);
        // 3% of 0.28 V is 8.4 mV
        assert!(compare(&sized, &tone(gain, 70e-6, 0.1283)).1.is_empty());
        assert_eq!(compare(&sized, &tone(gain, 70e-6, 0.1285)).1.len(), 1);
        assert!(compare(&sized, &tone(gain, 70e-6, 0.1117)).1.is_empty());
        assert_eq!(compare(&sized, &tone(gain, 70e-6, 0.1115)).1.len(), 1);
        // a factor of 2 either way, and a run that gave no number
        assert_eq!(compare(&sized, &tone(gain * 2.0, 70e-6, 0.12)).1.len(), 2);
        assert_eq!(compare(&sized, &tone(gain / 2.0, 70e-6, 0.12)).1.len(), 2);
        assert_eq!(compare(&sized, &tone(f64::NAN, 70e-6, 0.12)).1.len(), 2);
    }

    #[test]
    fn coherent_bin_of_a_known_tone() {
        let folder = std::env::temp_dir().join(format!("rxcells_tone_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("tone.txt");
        let count = 2000;
        let mut text = String::new();
        for index in 0..=count {
            let t = index as f64 / (count as f64 * IF_FREQUENCY);
            let phase = 2.0 * std::f64::consts::PI * IF_FREQUENCY * t + 0.3;
            // 8 mV differential at IF, a 2.4 GHz ripple that the window rejects, 200 uA
            let ripple = 0.003 * (2.0 * std::f64::consts::PI * 2.4e9 * t).cos();
            let (p, n) = (0.13 + 0.002 * phase.cos() + ripple, 0.11 - 0.002 * phase.cos() + ripple);
            writeln!(text, "{t:e} {p:e} {t:e} {n:e} {t:e} {:e}", 200e-6).unwrap();
        }
        std::fs::write(&path, text).unwrap();
        let tone = read_tone(&path).unwrap();
        assert!((tone.gain - 0.004 / (2.0 * RF_AMPLITUDE)).abs() < 1e-6, "{tone:?}");
        assert!((tone.i_avg - 50e-6).abs() < 1e-12);
        assert!((tone.v_if - 0.12).abs() < 1e-9);
        // half a window fails
        let half: String = std::fs::read_to_string(&path).unwrap().lines().take(count / 2 + 1).map(|l| format!("{l}\n")).collect();
        std::fs::write(&path, half).unwrap();
        assert!(read_tone(&path).is_err());
        assert!(read_tone(&folder.join("missing.txt")).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
