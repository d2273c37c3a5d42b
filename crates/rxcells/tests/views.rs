use std::rc::Rc;

use gds21::{GdsElement, GdsLibrary};
use rxcells::geom::Rect;
use rxcells::prims::{Flavour, Mos, SwitchQuad};
use rxcells::rules::Layer;
use rxcells::testcells::{quad_unit, rx_quad_tub};
use rxcells::views::{gds, lef, spice};

/// Words of the LEF lines that start with a keyword. lef21 3.0.0-pre.2 cannot read back the
/// MACRO line that it writes, so the tests read the few statements they need as text.
fn lef_statements<'a>(text: &'a str, keyword: &str) -> Vec<Vec<&'a str>> {
    text.lines()
        .map(|line| line.split_whitespace().collect::<Vec<_>>())
        .filter(|words| words.first() == Some(&keyword))
        .collect()
}

fn quad_tub() -> Rc<rxcells::Cell> {
    Rc::new(rx_quad_tub(&quad_unit()).unwrap())
}

#[test]
fn same_description_same_gds_bytes() {
    // two builds a second apart, so that a time stamp in the stream would show
    let first = gds::write(&quad_tub()).unwrap();
    std::thread::sleep(std::time::Duration::from_millis(1100));
    let second = gds::write(&quad_tub()).unwrap();
    assert!(!first.is_empty());
    assert_eq!(first, second);
}

#[test]
fn spice_has_the_quad_devices() {
    let text = spice::write(&quad_tub());
    let lines: Vec<&str> = text.lines().filter(|line| line.starts_with("XM")).collect();
    assert_eq!(lines.len(), 8, "four quad devices and four dummies:\n{text}");
    let expected = [
        ("XM1", "IFP RFP LOP B"),
        ("XM2", "IFN RFN LOP B"),
        ("XM3", "IFN RFP LON B"),
        ("XM4", "IFP RFN LON B"),
    ];
    for (name, nets) in expected {
        let line = lines.iter().find(|line| line.starts_with(&format!("{name} "))).unwrap();
        assert!(line.contains(&format!("{name} {nets} sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15 nf=1 m=16 ")), "{line}");
    }
    for dummy in ["XMD1 LOP LOP LOP B", "XMD2 LOP LOP LOP B", "XMD3 LON LON LON B", "XMD4 LON LON LON B"] {
        assert!(lines.iter().any(|line| line.starts_with(dummy)), "{dummy} missing");
    }
    assert!(text.contains(".subckt rx_quad_tub RFP RFN LOP LON IFP IFN B NW SUB\n"));
}

/// Bounding box of every boundary in a GDS library, flattened by hand for this two-level tree
fn gds_bbox(library: &GdsLibrary) -> Rect {
    let mut boxes = std::collections::HashMap::new();
    for structure in &library.structs {
        let mut bbox: Option<Rect> = None;
        for element in &structure.elems {
            let rect = match element {
                GdsElement::GdsBoundary(boundary) => {
                    let xs = boundary.xy.iter().map(|p| p.x as i64);
                    let ys = boundary.xy.iter().map(|p| p.y as i64);
                    Rect::new(xs.clone().min().unwrap(), ys.clone().min().unwrap(), xs.max().unwrap(), ys.max().unwrap())
                }
                GdsElement::GdsStructRef(reference) => {
                    let child: &Rect = boxes.get(&reference.name).expect("children come first");
                    let mirrored = reference.strans.as_ref().is_some_and(|s| s.reflected);
                    let child = if mirrored { Rect::new(child.x0, -child.y1, child.x1, -child.y0) } else { *child };
                    child.shift(reference.xy.x as i64, reference.xy.y as i64)
                }
                _ => continue,
            };
            bbox = Some(bbox.map_or(rect, |b| b.union(&rect)));
        }
        boxes.insert(structure.name.clone(), bbox.unwrap());
    }
    boxes[&library.structs.last().unwrap().name]
}

#[test]
fn lef_size_is_the_gds_box() {
    let cell = quad_tub();
    let library = GdsLibrary::from_bytes(&gds::write(&cell).unwrap()).unwrap();
    let bbox = gds_bbox(&library);
    assert_eq!((bbox.x0, bbox.y0), (0, 0));
    let text = lef::write(&cell).unwrap();
    let size = lef_statements(&text, "SIZE");
    assert_eq!(size.len(), 1);
    let micrometres = |nm: i64| rxcells::geom::um(nm);
    let as_nm = |word: &str| (word.parse::<f64>().unwrap() * 1000.0).round() as i64;
    assert_eq!(as_nm(size[0][1]), bbox.width(), "{} against {}", size[0][1], micrometres(bbox.width()));
    assert_eq!(size[0][2], "BY");
    assert_eq!(as_nm(size[0][3]), bbox.height());
}

#[test]
fn every_port_is_labelled_on_metal_in_the_top_cell() {
    let cell = quad_tub();
    let library = GdsLibrary::from_bytes(&gds::write(&cell).unwrap()).unwrap();
    let top = library.structs.last().unwrap();
    assert_eq!(top.name, "rx_quad_tub");
    let metal_labels: Vec<(i16, i16)> = [Layer::Li, Layer::Met1, Layer::Met2, Layer::Met3]
        .iter()
        .map(|layer| {
            let (number, label, _) = layer.label_pin().unwrap();
            (number, label)
        })
        .collect();
    for port in cell.port_names() {
        let found = top.elems.iter().any(|element| match element {
            GdsElement::GdsTextElem(text) => text.string == port && metal_labels.contains(&(text.layer, text.texttype)),
            _ => false,
        });
        assert!(found, "no label for {port}");
    }
    for structure in &library.structs[..library.structs.len() - 1] {
        assert!(
            !structure.elems.iter().any(|e| matches!(e, GdsElement::GdsTextElem(_))),
            "{} carries labels",
            structure.name
        );
    }
}

#[test]
fn lef_pins_and_obstructions() {
    let text = lef::write(&quad_tub()).unwrap();
    let names: Vec<&str> = lef_statements(&text, "PIN").iter().map(|words| words[1]).collect();
    assert_eq!(names, ["RFP", "RFN", "LOP", "LON", "IFP", "IFN", "B", "NW", "SUB"]);
    let obstruction = &text[text.find("OBS").expect("an OBS section")..];
    let obstructed: Vec<&str> = lef_statements(obstruction, "LAYER").iter().map(|words| words[1]).collect();
    assert_eq!(obstructed, ["li1", "met1", "met2"], "met3 holds only the two gate straps, which are pins");
    assert_eq!(lef_statements(&text, "CLASS")[0][1], "BLOCK");
}

#[test]
fn refused_parameters_name_their_rule() {
    let quad = |finger_w, l, fingers| SwitchQuad { flavour: Flavour::NfetLvt, finger_w, l, fingers, dummies: true }.build();
    assert_eq!(quad(415, 150, 4).unwrap_err().rule_name(), Some("bin.wmin"));
    assert!(quad(420, 150, 4).is_ok());
    assert_eq!(quad(1000, 145, 4).unwrap_err().rule_name(), Some("poly.1a"));
    assert_eq!(quad(1000, 150, 0).unwrap_err().rule_name(), Some("fingers"));
    let pfet = Mos { flavour: Flavour::PfetLvt, finger_w: 1000, l: 345, nf: 2 }.build();
    assert_eq!(pfet.unwrap_err().rule_name(), Some("bin.lmin"));
    assert!("nokit_fet".parse::<Flavour>().is_err());
}

#[test]
fn longest_and_widest_binned_sizes() {
    assert!(Flavour::NfetLvt.check_size(1_010_000, 20_200, 1).is_ok());
    assert_eq!(Flavour::NfetLvt.check_size(1_010_005, 150, 1).unwrap_err().rule_name(), Some("bin.wmax"));
    assert_eq!(Flavour::NfetLvt.check_size(1000, 20_205, 1).unwrap_err().rule_name(), Some("bin.lmax"));
}

#[test]
fn garbled_view_input_is_refused() {
    assert!(GdsLibrary::from_bytes(b"not a gds stream").is_err());
}
