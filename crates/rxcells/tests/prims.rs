use std::rc::Rc;

use rxcells::testcells::{rx_mirror_n, rx_mirror_p};
use rxcells::views::spice;

/// Device lines of one subcircuit, as words
fn subckt_lines(text: &str, name: &str) -> Vec<Vec<String>> {
    let start = text.find(&format!(".subckt {name} ")).unwrap_or_else(|| panic!("no subcircuit {name}:\n{text}"));
    let body = &text[start..];
    let end = body.find(".ends").unwrap();
    body[..end].lines().skip(1).map(|line| line.split_whitespace().map(str::to_string).collect()).collect()
}

fn param<'a>(words: &'a [String], key: &str) -> &'a str {
    words
        .iter()
        .find_map(|word| word.strip_prefix(&format!("{key}=")))
        .unwrap_or_else(|| panic!("no {key} in {words:?}"))
}

/// Name, nets, model, finger w, l and finger count of each device line
fn devices(text: &str, name: &str) -> Vec<(String, String, String, String, String, u32)> {
    subckt_lines(text, name)
        .iter()
        .filter(|words| words[0].starts_with("XM"))
        .map(|words| {
            let fingers = param(words, "m").parse::<u32>().unwrap() * param(words, "nf").parse::<u32>().unwrap();
            (
                words[0].clone(),
                words[1..5].join(" "),
                words[5].clone(),
                param(words, "w").into(),
                param(words, "l").into(),
                fingers,
            )
        })
        .collect()
}

fn owned(rows: &[(&str, &str, &str, &str, &str, u32)]) -> Vec<(String, String, String, String, String, u32)> {
    rows.iter().map(|r| (r.0.into(), r.1.into(), r.2.into(), r.3.into(), r.4.into(), r.5)).collect()
}

#[test]
fn pfet_mirror_one_to_four() {
    let cell = Rc::new(rx_mirror_p().unwrap());
    assert_eq!(cell.port_names(), ["REF", "OUT1", "S", "B", "SUB"]);
    let text = spice::write(&cell);
    let pfet = "sky130_fd_pr__pfet_01v8_lvt";
    assert_eq!(
        devices(&text, "rx_mirror_pfet_01v8_lvt_w2000_l350_f2_1to4"),
        owned(&[
            ("XM0", "REF REF S B", pfet, "2", "0.35", 2),
            ("XM1", "OUT1 REF S B", pfet, "2", "0.35", 8),
            ("XMD1", "S S S B", pfet, "2", "0.35", 1),
            ("XMD2", "S S S B", pfet, "2", "0.35", 1),
        ])
    );
    assert!(text.contains(".subckt rx_mirror_p REF OUT1 S B SUB\n"));
}

#[test]
fn nfet_mirror_one_to_one_to_eight_in_a_tub() {
    let cell = Rc::new(rx_mirror_n().unwrap());
    assert_eq!(cell.port_names(), ["REF", "OUT1", "OUT2", "S", "B", "NW", "SUB"]);
    let text = spice::write(&cell);
    let nfet = "sky130_fd_pr__nfet_01v8_lvt";
    assert_eq!(
        devices(&text, "rx_mirror_nfet_01v8_lvt_w2000_l500_f4_1to1to8"),
        owned(&[
            ("XM0", "REF REF S B", nfet, "2", "0.5", 4),
            ("XM1", "OUT1 REF S B", nfet, "2", "0.5", 4),
            ("XM2", "OUT2 REF S B", nfet, "2", "0.5", 32),
            ("XMD1", "S S S B", nfet, "2", "0.5", 1),
            ("XMD2", "S S S B", nfet, "2", "0.5", 1),
        ])
    );
    // the mirror sits in the tub, whose n-well is the extra port
    assert!(text.contains("Xtub REF OUT1 OUT2 S B NW rx_mirror_n_core\n"));
}

/// Instance lines of a pair's core: unit cell and nets of each, in order
fn unit_instances(text: &str, core: &str) -> Vec<(String, String)> {
    subckt_lines(text, core)
        .iter()
        .filter(|words| words[0].starts_with('X'))
        .map(|words| (words.last().unwrap().clone(), words[1..words.len() - 1].join(" ")))
        .collect()
}

/// Every unit of a pair is its unit cell, on side A, side B or tied to the body as a dummy
fn check_pair_units(
    text: &str,
    core: &str,
    unit: &str,
    side_a: &str,
    side_b: &str,
    dummy: &str,
    units: usize,
    dummies: usize,
) {
    let instances = unit_instances(text, core);
    assert!(instances.iter().all(|(cell, _)| cell == unit), "{instances:?}");
    let count = |nets: &str| instances.iter().filter(|(_, n)| n == nets).count();
    assert_eq!(count(side_a), units, "{core}: side A");
    assert_eq!(count(side_b), units, "{core}: side B");
    assert_eq!(count(dummy), dummies, "{core}: dummies");
    assert_eq!(instances.len(), 2 * units + dummies);
}

#[test]
fn native_pair_two_by_two() {
    let pair = rxcells::testcells::pair_nat();
    let text = spice::write(&Rc::new(rxcells::testcells::rx_pair_nat().unwrap()));
    let unit = "rx_mos_nfet_03v3_nvt_w5000_l500_nf6";
    assert_eq!(devices(&text, unit), owned(&[("XM0", "D G S B", "sky130_fd_pr__nfet_03v3_nvt", "5", "0.5", 6)]));
    let units = pair.units_a as usize;
    check_pair_units(&text, "rx_pair_nat_core", unit, "DA GA SA B", "DB GB SB B", "B B B B", units, 4);
    assert!(text.contains(".subckt rx_pair_nat DA GA SA DB GB SB B\n"));
}

#[test]
fn resistor_pair_abba() {
    let pair = rxcells::testcells::pair_res();
    let text = spice::write(&Rc::new(rxcells::testcells::rx_pair_res().unwrap()));
    let unit = "rx_res_xhigh_po_w2850_l5520";
    let lines = subckt_lines(&text, unit);
    assert_eq!(lines, [["XR0", "P", "N", "B", "sky130_fd_pr__res_xhigh_po_2p85", "l=5.52"].map(String::from)]);
    check_pair_units(&text, "rx_pair_res_core", unit, "PA NA B", "PB NB B", "B B B", pair.units_a as usize, 2);
    // A B B A between the dummies
    let order: Vec<String> = unit_instances(&text, "rx_pair_res_core").into_iter().map(|(_, nets)| nets).collect();
    assert_eq!(order, ["B B B", "PA NA B", "PB NB B", "PB NB B", "PA NA B", "B B B"]);
}

#[test]
fn capacitor_pair_plates() {
    let pair = rxcells::testcells::pair_cap();
    let text = spice::write(&Rc::new(rxcells::testcells::rx_pair_cap().unwrap()));
    let gate = "rx_mos_nfet_03v3_nvt_w10000_l900_nf18";
    assert_eq!(devices(&text, gate), owned(&[("XM0", "D G S B", "sky130_fd_pr__nfet_03v3_nvt", "10", "0.9", 18)]));
    // drain, source and body of every gate on the bottom net B
    assert_eq!(subckt_lines(&text, "rx_moscap_w10000_l900_nf18")[0].join(" "), format!("Xgate B P B B {gate}"));
    check_pair_units(
        &text,
        "rx_pair_cap_core",
        "rx_moscap_w10000_l900_nf18",
        "PA B",
        "PB B",
        "B B",
        pair.units_a as usize,
        4,
    );
    assert!(text.contains(".subckt rx_pair_cap PA PB B\n"));
}
