use std::fs;
use std::path::{Path, PathBuf};

use qpmixer::candidate;
use qpmixer::sizing::{self, Candidate};
use rxcells::sizing::kit::Matching;
use rxcells::sizing::spice::Corner;

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/sizing")
}

// The kit values that made the committed bias run
fn matching() -> Matching {
    Matching { vt_coefficient: 5.456e-3, body_coefficient: 4.64e-2, head_coefficient: 6.3e-2 }
}

fn tt() -> Corner {
    Corner { name: "tt".into(), process: "tt".into(), vdd: 0.4, temp: 27.0, res: "typ".into(), cap: "typ".into() }
}

/// A copy of the committed bias run that a test may spoil
fn copy_run(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("qpmixer_sizing_{name}_{}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    for entry in fs::read_dir(cases().join("bias_tt_lo040")).unwrap() {
        let path = entry.unwrap().path();
        fs::copy(&path, folder.join(path.file_name().unwrap())).unwrap();
    }
    folder
}

fn assemble(folder: &Path, candidate: &Candidate) -> rxcells::Result<sizing::Point> {
    let printed = fs::read_to_string(folder.join("printed.txt")).unwrap_or_default();
    sizing::assemble(&tt(), 0.40, candidate, &matching(), 2000.0, &printed, folder)
}

#[test]
fn the_committed_run_is_of_the_candidate() {
    let source = fs::read_to_string(cases().join("bias_tt_lo040/SOURCE")).unwrap();
    let named = format!("candidate: {}", qpmixer::candidate_line(&candidate()));
    assert!(source.lines().any(|line| line == named), "tests/cases/sizing/bias_tt_lo040 is not for {named}");
}

#[test]
fn committed_run_assembles() {
    let folder = copy_run("whole");
    let point = assemble(&folder, &candidate()).unwrap();
    assert!((point.vg - 0.1068).abs() < 1e-3);
    assert!(point.sim.g1_over_i() > 30.0 && point.sim.g1_over_i() < 45.0, "{point:?}");
    assert!(point.mismatch.i_avg < point.hot.i_avg);
    // the budget's offset by hand from the run's own gain and load drop
    let gain = point.hot.gain(0.4);
    let sigma_vt = 5.456e-3 / (294.0f64 * 0.25).sqrt();
    let sigma_r = matching().sigma_r(&candidate().load, 4, 2000.0);
    let v_rl = 0.4 - point.hot.v_if;
    let hand = 3.0 * gain * ((1.07 * sigma_vt).powi(2) + (v_rl / 2.0 * sigma_r).powi(2)).sqrt();
    assert!((point.offset / hand - 1.0).abs() < 1e-9);
    let v_rl = 0.4 - point.sim.v_if;
    let hand = 3.0 * point.sim.gain(0.4) * ((1.07 * sigma_vt).powi(2) + (v_rl / 2.0 * sigma_r).powi(2)).sqrt();
    assert!((point.offset_sim / hand - 1.0).abs() < 1e-9);

    // the load side against the card's hand value of four units in parallel
    assert!((point.r_sim / (candidate().load.hand_ohms() / 4.0) - 1.0).abs() < 0.01, "{}", point.r_sim);

    // the replica loss against the load drops: g1/I_avg barely moves with VG
    let drop = |solve: &sizing::QuadSolve| 0.4 - solve.v_if;
    let loss = sizing::db(point.hot.gain(0.4)) - sizing::db(point.mismatch.gain(0.4));
    let hand_loss = sizing::db(drop(&point.hot) / drop(&point.mismatch));
    assert!((loss / hand_loss - 1.0).abs() < 0.2, "{loss} {hand_loss}");

    // the VG time constant: the plan puts d(IBIAS)/dVG at 14 to 17 /V times IBIAS
    let per_volt = point.vg_slope / candidate().ibias;
    assert!(per_volt > 10.0 && per_volt < 25.0, "{per_volt}");
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn missing_period_fails() {
    let folder = copy_run("missing");
    fs::remove_file(folder.join("quad_mm.txt")).unwrap();
    assert!(assemble(&folder, &candidate()).is_err());
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn truncated_period_fails() {
    let folder = copy_run("truncated");
    let text = fs::read_to_string(folder.join("replica.txt")).unwrap();
    let half: String = text.lines().take(200).map(|line| format!("{line}\n")).collect();
    fs::write(folder.join("replica.txt"), half).unwrap();
    assert!(assemble(&folder, &candidate()).is_err());
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn garbled_period_fails() {
    let folder = copy_run("garbled");
    let text = fs::read_to_string(folder.join("quad_true.txt")).unwrap();
    fs::write(folder.join("quad_true.txt"), text.replacen("e-", "x-", 1)).unwrap();
    assert!(assemble(&folder, &candidate()).is_err());
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn missing_or_doubled_value_fails() {
    let folder = copy_run("values");
    let text = fs::read_to_string(folder.join("printed.txt")).unwrap();
    let without: String = text.lines().filter(|line| !line.starts_with("vif_true")).map(|l| format!("{l}\n")).collect();
    fs::write(folder.join("printed.txt"), &without).unwrap();
    assert!(assemble(&folder, &candidate()).is_err());
    fs::write(folder.join("printed.txt"), format!("{text}vg = 1.0e-01\n")).unwrap();
    assert!(assemble(&folder, &candidate()).is_err());
    fs::write(folder.join("printed.txt"), text.replace("vg = 1", "vg = nan1")).unwrap();
    assert!(assemble(&folder, &candidate()).is_err());
    fs::remove_file(folder.join("printed.txt")).unwrap();
    assert!(assemble(&folder, &candidate()).is_err());
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn unclosed_solves_fail() {
    // a load 1% off the one that was solved for misses the rail by about 2.7 mV
    let folder = copy_run("closure");
    let text = fs::read_to_string(folder.join("printed.txt")).unwrap();
    fs::write(folder.join("printed.txt"), text.replace("r_true = 2.2002057361e+03", "r_true = 2.2222077935e+03")).unwrap();
    assert!(assemble(&folder, &candidate()).is_err());
    fs::write(folder.join("printed.txt"), &text).unwrap();
    assert!(assemble(&folder, &candidate()).is_ok());
    // IBIAS just past and just inside the replica's 0.1% closure, in both directions
    for (factor, closes) in [(1.0011, false), (0.9989, false), (1.0009, true), (0.9991, true)] {
        let other = Candidate { ibias: candidate().ibias * factor, ..candidate() };
        assert_eq!(assemble(&folder, &other).is_ok(), closes, "IBIAS x {factor}");
    }
    fs::remove_dir_all(&folder).unwrap();
}
