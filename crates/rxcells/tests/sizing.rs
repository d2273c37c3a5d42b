use std::fs;
use std::path::{Path, PathBuf};

use rxcells::prims::Flavour;
use rxcells::sizing::{check, fit};
use rxcells::sizing::spice::Corner;

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/sizing")
}

fn tt() -> Corner {
    Corner { name: "tt".into(), process: "tt".into(), vdd: 0.4, temp: 27.0, res: "typ".into(), cap: "typ".into() }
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
