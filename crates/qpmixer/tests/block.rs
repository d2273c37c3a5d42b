use std::fs;
use std::path::Path;

fn root() -> &'static Path {
    Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../.."))
}

#[test]
fn ports_in_the_order_of_the_plan() {
    let block = qpmixer::block(&qpmixer::candidate()).unwrap();
    assert_eq!(block.port_names(), ["RFP", "RFN", "VG", "LOP", "LON", "IFP", "IFN", "VDD", "VSS"]);
}

#[test]
fn every_device_sits_in_a_primitive() {
    let block = qpmixer::block(&qpmixer::candidate()).unwrap();
    assert!(block.devices.is_empty() && block.resistors.is_empty());
    let names: Vec<&str> = block.instances.iter().map(|instance| instance.name.as_str()).collect();
    assert_eq!(names, ["cvg", "replica", "quad", "load"]);
    // the quad's four devices and the replica's two sides on the nets of the plan
    let devices = block.flat_devices();
    let on = |drain: &str, gate: &str, source: &str| {
        devices.iter().filter(|d| d.terminals[0] == drain && d.terminals[1] == gate && d.terminals[2] == source).count()
    };
    assert_eq!(on("IFP", "RFP", "LOP"), 1);
    assert_eq!(on("IFN", "RFN", "LOP"), 1);
    assert_eq!(on("IFN", "RFP", "LON"), 1);
    assert_eq!(on("IFP", "RFN", "LON"), 1);
    assert_eq!(on("VG", "VG", "LOP"), 2);
    assert_eq!(on("VG", "VG", "LON"), 2);
}

#[test]
fn the_vg_start_table_is_the_candidates() {
    let candidate = qpmixer::candidate();
    let text = fs::read_to_string(root().join("benches/vg_start.tsv")).unwrap();
    let named = format!("# candidate: {}", qpmixer::candidate_line(&candidate));
    assert!(text.lines().any(|line| line == named), "benches/vg_start.tsv is not for {named}; run rxbuild size --starts");
    let ibias: f64 = text.lines().find_map(|line| line.strip_prefix("ibias\t")).unwrap().parse().unwrap();
    assert_eq!(ibias, candidate.ibias);
    for kind in ["vg_start\t", "if_start\t"] {
        assert_eq!(text.lines().filter(|line| line.starts_with(kind)).count(), 15);
    }
}
