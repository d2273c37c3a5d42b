use std::rc::Rc;

use gds21::{GdsElement, GdsLibrary};
use lef21::{LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefShape};
use rxcells::geom::Rect;
use rxcells::prims::{Flavour, Mos, SwitchQuad};
use rxcells::rules::Layer;
use rxcells::testcells::{quad_unit, rx_quad_tub};
use rxcells::views::{gds, lef, spice};

/// The cell's LEF as lef21's own reader reads it back from a file.
fn lef_read_back(cell: &Rc<rxcells::Cell>) -> LefMacro {
    let text = lef::write(cell).unwrap();
    let path = std::path::Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("{}.lef", cell.name));
    std::fs::write(&path, &text).unwrap();
    let mut library = LefLibrary::open(&path).unwrap_or_else(|error| panic!("lef21 cannot read {path:?}: {error:?}"));
    assert_eq!(library.macros.len(), 1);
    library.macros.pop().unwrap()
}

fn lef_nm(value: &LefDecimal) -> i64 {
    use rust_decimal::prelude::ToPrimitive;
    (value * LefDecimal::from(1000)).round().to_i64().unwrap()
}

/// Layer name and rectangles in nm, sorted, of LEF geometries
fn lef_rects(layers: &[LefLayerGeometries]) -> Vec<(String, Vec<Rect>)> {
    layers
        .iter()
        .map(|layer| {
            let mut rects: Vec<Rect> = layer
                .geometries
                .iter()
                .map(|geometry| match geometry {
                    LefGeometry::Shape(LefShape::Rect(p0, p1)) => {
                        Rect::new(lef_nm(&p0.x), lef_nm(&p0.y), lef_nm(&p1.x), lef_nm(&p1.y))
                    }
                    other => panic!("only rectangles are written, found {other:?}"),
                })
                .collect();
            rects.sort();
            (layer.layer_name.clone(), rects)
        })
        .collect()
}

const ROUTING: [Layer; 4] = [Layer::Li, Layer::Met1, Layer::Met2, Layer::Met3];

/// What the cell holds, in the same form: each port's pin metal by layer, and all other routing metal
fn cell_pins_and_obstructions(
    cell: &rxcells::Cell,
) -> (Vec<(String, Vec<(String, Vec<Rect>)>)>, Vec<(String, Vec<Rect>)>) {
    let pins = cell.flat_pins();
    let by_layer = |rects: &dyn Fn(Layer) -> Vec<Rect>| -> Vec<(String, Vec<Rect>)> {
        ROUTING
            .iter()
            .map(|&layer| {
                let mut found = rects(layer);
                found.sort();
                found.dedup();
                (layer.lef_name().unwrap().to_string(), found)
            })
            .filter(|(_, found)| !found.is_empty())
            .collect()
    };
    let ports = cell
        .port_names()
        .into_iter()
        .map(|port| {
            let layers = by_layer(&|layer| {
                pins.iter().filter(|pin| pin.net == port && pin.layer == layer).map(|pin| pin.rect).collect()
            });
            (port.to_string(), layers)
        })
        .collect();
    let shapes = cell.flat_shapes();
    let obstructions = by_layer(&|layer| {
        shapes
            .iter()
            .filter(|shape| shape.layer == layer)
            .map(|shape| shape.rect)
            .filter(|rect| !pins.iter().any(|pin| pin.layer == layer && pin.rect == *rect))
            .collect()
    });
    (ports, obstructions)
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
    let expected =
        [("XM1", "IFP RFP LOP B"), ("XM2", "IFN RFN LOP B"), ("XM3", "IFN RFP LON B"), ("XM4", "IFP RFN LON B")];
    for (name, nets) in expected {
        let line = lines.iter().find(|line| line.starts_with(&format!("{name} "))).unwrap();
        assert!(
            line.contains(&format!("{name} {nets} sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15 nf=1 m=16 mult=16 ")),
            "{line}"
        );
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
                    Rect::new(
                        xs.clone().min().unwrap(),
                        ys.clone().min().unwrap(),
                        xs.max().unwrap(),
                        ys.max().unwrap(),
                    )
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
fn every_lef_reads_back_as_its_cell() {
    for cell in rxcells::testcells::all().unwrap() {
        let library = GdsLibrary::from_bytes(&gds::write(&cell).unwrap()).unwrap();
        let bbox = gds_bbox(&library);
        assert_eq!((bbox.x0, bbox.y0), (0, 0), "{}", cell.name);
        let lef_macro = lef_read_back(&cell);
        assert_eq!(lef_macro.name, cell.name);
        assert_eq!(lef_macro.class, Some(LefMacroClass::Block { tp: None }), "{}", cell.name);
        let (width, height) = lef_macro.size.expect("a SIZE");
        assert_eq!((lef_nm(&width), lef_nm(&height)), (bbox.width(), bbox.height()), "{}", cell.name);
        let origin = lef_macro.origin.expect("an ORIGIN");
        assert_eq!((lef_nm(&origin.x), lef_nm(&origin.y)), (0, 0));
        let (ports, obstructions) = cell_pins_and_obstructions(&cell);
        let names: Vec<&String> = lef_macro.pins.iter().map(|pin| &pin.name).collect();
        let port_names: Vec<&String> = ports.iter().map(|(port, _)| port).collect();
        assert_eq!(names, port_names, "{}", cell.name);
        for (pin, (port, layers)) in lef_macro.pins.iter().zip(&ports) {
            assert_eq!(pin.ports.len(), 1, "{} {port}", cell.name);
            assert_eq!(&lef_rects(&pin.ports[0].layers), layers, "{} {port}", cell.name);
        }
        assert_eq!(lef_rects(&lef_macro.obs), obstructions, "{}", cell.name);
    }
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
fn quad_tub_lef_pins_and_obstructions() {
    let lef_macro = lef_read_back(&quad_tub());
    let names: Vec<&str> = lef_macro.pins.iter().map(|pin| pin.name.as_str()).collect();
    assert_eq!(names, ["RFP", "RFN", "LOP", "LON", "IFP", "IFN", "B", "NW", "SUB"]);
    let obstructed: Vec<String> = lef_rects(&lef_macro.obs).into_iter().map(|(layer, _)| layer).collect();
    assert_eq!(obstructed, ["li1", "met1", "met2"], "met3 holds only the two gate straps, which are pins");
}

#[test]
fn refused_parameters_name_their_rule() {
    let quad =
        |finger_w, l, fingers| SwitchQuad { flavour: Flavour::NfetLvt, finger_w, l, fingers, dummies: true }.build();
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
    let folder = std::path::Path::new(env!("CARGO_TARGET_TMPDIR"));
    assert!(LefLibrary::open(folder.join("nokit_missing.lef")).is_err());
    // the MACRO line as lef21 3.0.0-pre.2 writes it, before our writer mends it
    let text = lef::write(&quad_tub()).unwrap().replace("MACRO rx_quad_tub\n", "MACRO rx_quad_tub ; \n");
    let path = folder.join("semicolon.lef");
    std::fs::write(&path, text).unwrap();
    assert!(LefLibrary::open(&path).is_err());
}
