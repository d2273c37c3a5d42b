use std::fs;
use std::path::{Path, PathBuf};

use rxcells::prims::mos::MosCap;
use rxcells::prims::{Flavour, XhighPo};
use rxcells::sizing::block::{self, Candidate};
use rxcells::sizing::check;
use rxcells::sizing::fit::{self, Geometry};
use rxcells::sizing::kit::Matching;
use rxcells::sizing::spice::Corner;

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/sizing")
}

// The candidate and kit values that made the committed bias run
fn candidate() -> Candidate {
    Candidate {
        quad: Geometry { flavour: Flavour::NfetLvt, finger_w_um: 12.25, l_um: 0.25, fingers: 24 },
        replica: Geometry { flavour: Flavour::NfetLvt, finger_w_um: 6.125, l_um: 0.25, fingers: 8 },
        load: XhighPo { w: 5730, l: 25_000 },
        load_units: 4,
        ibias: 20.0e-6,
        decoupling: MosCap { finger_w: 26_000, l: 900, nf: 11 },
        decoupling_units: 2,
    }
}

fn matching() -> Matching {
    Matching { vt_coefficient: 5.456e-3, body_coefficient: 4.64e-2, head_coefficient: 6.3e-2 }
}

fn tt() -> Corner {
    Corner { name: "tt".into(), process: "tt".into(), vdd: 0.4, temp: 27.0, res: "typ".into(), cap: "typ".into() }
}

/// A copy of the committed bias run that a test may spoil
fn copy_run(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("rxcells_sizing_{name}_{}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    for entry in fs::read_dir(cases().join("bias_tt_lo040")).unwrap() {
        let path = entry.unwrap().path();
        fs::copy(&path, folder.join(path.file_name().unwrap())).unwrap();
    }
    folder
}

fn assemble(folder: &Path, candidate: &Candidate) -> rxcells::Result<block::Point> {
    let printed = fs::read_to_string(folder.join("printed.txt")).unwrap_or_default();
    block::assemble(&tt(), 0.40, candidate, &matching(), 2000.0, &printed, folder)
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

    // the load side against the card's hand value of four units in parallel
    assert!((point.r_sim / (candidate().load.hand_ohms() / 4.0) - 1.0).abs() < 0.01, "{}", point.r_sim);

    // the replica loss against the load drops: g1/I_avg barely moves with VG
    let drop = |solve: &block::QuadSolve| 0.4 - solve.v_if;
    let loss = block::db(point.hot.gain(0.4)) - block::db(point.mismatch.gain(0.4));
    let hand_loss = block::db(drop(&point.hot) / drop(&point.mismatch));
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
    // an IBIAS 1% off the one that the replica was solved for
    let other = Candidate { ibias: 20.5e-6 * 1.01, ..candidate() };
    assert!(assemble(&folder, &other).is_err());
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn fit_table_reads_back_and_refuses_garbles() {
    let text = fs::read_to_string(cases().join("ekv_fit.tsv")).unwrap();
    let rows = fit::read_table(&text).unwrap();
    assert_eq!(rows.len(), 15);
    assert_eq!(fit::write_table(&rows), text, "the committed table is what write_table gives for its rows");
    assert!(fit::row(&rows, "ss_cold", Flavour::PfetLvt).is_ok());
    assert!(fit::row(&rows, "nokit", Flavour::PfetLvt).is_err());
    assert!(fit::read_table(&text.replace("nfet_01v8_lvt", "nfet_nokit")).is_err());
    assert!(fit::read_table(&text.replace("\t0.7\n", "\t0.7x\n")).is_err());
    assert!(fit::read_table(&text.replace("\t0.7\n", "\n")).is_err());
    assert!(fit::read_table(&text.replace("corner\t", "")).is_err());
    let header_only: String = text.lines().take(3).map(|line| format!("{line}\n")).collect();
    assert!(fit::read_table(&header_only).is_err());
}

fn check_printed(rows: &[fit::FitRow]) -> std::collections::BTreeMap<String, f64> {
    let mut printed = std::collections::BTreeMap::new();
    for flavour in fit::FLAVOURS {
        let row = fit::row(rows, "tt", flavour).unwrap();
        let short = fit::short_name(flavour).replace('_', "");
        let specific = row.ekv.specific_current(fit::check_geometry(flavour).w_um());
        for (index, ic) in check::IC_POINTS.into_iter().enumerate() {
            let id = ic * specific;
            printed.insert(format!("{short}i{index}_id"), id);
            printed.insert(format!("{short}i{index}_gm"), id * row.ekv.gm_over_id(ic));
            printed.insert(format!("{short}i{index}_target"), id);
        }
        for (index, vbs) in check::VBS_POINTS.into_iter().enumerate() {
            printed.insert(format!("{short}b{index}_vth"), row.vth_op + row.body.shift(vbs));
        }
    }
    printed
}

#[test]
fn check_cases_from_printed_values() {
    let rows = fit::read_table(&fs::read_to_string(cases().join("ekv_fit.tsv")).unwrap()).unwrap();
    let printed = check_printed(&rows);
    let found = check::cases(&tt(), &rows, &printed).unwrap();
    assert_eq!(found.len(), 21);
    assert!(found.iter().all(|case| case.passes()));

    // a gate loop that did not hold its current
    let mut unsettled = printed.clone();
    *unsettled.get_mut("nfet01v8lvti1_id").unwrap() *= 1.01;
    assert!(check::cases(&tt(), &rows, &unsettled).is_err());

    // a value that ngspice did not print
    let mut missing = printed.clone();
    missing.remove("pfet01v8lvtb3_vth");
    assert!(check::cases(&tt(), &rows, &missing).is_err());

    // a corner that the table lacks
    let nokit = Corner { name: "nokit".into(), ..tt() };
    assert!(check::cases(&nokit, &rows, &printed).is_err());
}
