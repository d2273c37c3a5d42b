use std::rc::Rc;

use lef21::{
    LefDbuPerMicron, LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefUnits,
};

use crate::cell::{Cell, Direction, Pin};
use crate::error::{Error, Result};
use crate::geom::{Nm, Rect};
use crate::rules::Layer;

fn decimal(value: Nm) -> LefDecimal {
    LefDecimal::new(value, 3)
}

fn rect(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(decimal(rect.x0), decimal(rect.y0)),
        LefPoint::new(decimal(rect.x1), decimal(rect.y1)),
    ))
}

fn geometries(layer: Layer, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.lef_name().unwrap_or_default().to_string(),
        geometries: rects.iter().map(rect).collect(),
        ..Default::default()
    }
}

const ROUTING: [Layer; 4] = [Layer::Li, Layer::Met1, Layer::Met2, Layer::Met3];

/// A CLASS BLOCK macro: each port's labelled metal as its pin, all other metal under OBS.
/// The cell must already start at the origin.
pub fn library(cell: &Rc<Cell>) -> Result<LefLibrary> {
    let bbox = cell.bbox().ok_or_else(|| Error::View(format!("{} is empty", cell.name)))?;
    if (bbox.x0, bbox.y0) != (0, 0) {
        return Err(Error::View(format!("{} does not start at the origin", cell.name)));
    }
    let pins: Vec<Pin> = cell.flat_pins();
    let mut lef_macro = LefMacro::new(cell.name.clone());
    lef_macro.class = Some(LefMacroClass::Block { tp: None });
    lef_macro.origin = Some(LefPoint::new(decimal(0), decimal(0)));
    lef_macro.size = Some((decimal(bbox.width()), decimal(bbox.height())));
    for port in &cell.ports {
        let mut layers = Vec::new();
        for layer in ROUTING {
            let rects: Vec<Rect> =
                pins.iter().filter(|pin| pin.net == port.name && pin.layer == layer).map(|pin| pin.rect).collect();
            if !rects.is_empty() {
                layers.push(geometries(layer, &rects));
            }
        }
        if layers.is_empty() {
            return Err(Error::View(format!("{}: port {} has no pin", cell.name, port.name)));
        }
        let (direction, use_) = match port.direction {
            Direction::Input => (LefPinDirection::Input, LefPinUse::Signal),
            Direction::Output => (LefPinDirection::Output { tristate: false }, LefPinUse::Signal),
            Direction::Inout => (LefPinDirection::Inout, LefPinUse::Signal),
            Direction::Power => (LefPinDirection::Inout, LefPinUse::Power),
            Direction::Ground => (LefPinDirection::Inout, LefPinUse::Ground),
        };
        lef_macro.pins.push(LefPin {
            name: port.name.clone(),
            direction: Some(direction),
            use_: Some(use_),
            ports: vec![LefPort { class: None, layers }],
            ..Default::default()
        });
    }
    let shapes = cell.flat_shapes();
    for layer in ROUTING {
        let mut rects: Vec<Rect> = shapes
            .iter()
            .filter(|shape| shape.layer == layer)
            .map(|shape| shape.rect)
            .filter(|r| !pins.iter().any(|pin| pin.layer == layer && pin.rect == *r))
            .collect();
        rects.sort();
        rects.dedup();
        if !rects.is_empty() {
            lef_macro.obs.push(geometries(layer, &rects));
        }
    }
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.units = Some(LefUnits { database_microns: Some(LefDbuPerMicron(1000)), ..Default::default() });
    library.macros.push(lef_macro);
    Ok(library)
}

pub fn write(cell: &Rc<Cell>) -> Result<String> {
    let text = library(cell)?.to_string().map_err(|error| Error::View(format!("LEF: {error:?}")))?;
    mend_macro_line(&text, &cell.name)
}

/// lef21 3.0.0-pre.2 writes `MACRO name ;`, which the LEF grammar does not allow (OpenROAD
/// and lef21's own reader both stop at the semicolon), so the line is written again bare.
fn mend_macro_line(text: &str, name: &str) -> Result<String> {
    let bare = format!("MACRO {name}");
    let mut found = 0;
    let lines: Vec<String> = text
        .lines()
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.first() == Some(&"MACRO") {
                found += 1;
                if words == ["MACRO", name, ";"] || words == ["MACRO", name] {
                    return bare.clone();
                }
            }
            line.to_string()
        })
        .collect();
    if found != 1 || !lines.contains(&bare) {
        return Err(Error::View(format!("LEF: expected one MACRO {name} line from lef21, found {found}")));
    }
    Ok(lines.join("\n") + "\n")
}

#[cfg(test)]
mod tests {
    use super::mend_macro_line;

    #[test]
    fn macro_line_loses_its_semicolon() {
        let text = "VERSION 5.8 ; \nMACRO cell_a ; \n    CLASS BLOCK  ;\nEND cell_a \n";
        let mended = mend_macro_line(text, "cell_a").unwrap();
        assert_eq!(mended, "VERSION 5.8 ; \nMACRO cell_a\n    CLASS BLOCK  ;\nEND cell_a \n");
        // a writer that already writes the bare line is left as it is
        assert_eq!(mend_macro_line(&mended, "cell_a").unwrap(), mended);
    }

    #[test]
    fn missing_or_foreign_macro_line_is_refused() {
        assert!(mend_macro_line("VERSION 5.8 ; \n", "cell_a").is_err());
        assert!(mend_macro_line("MACRO cell_b ; \n", "cell_a").is_err());
        assert!(mend_macro_line("MACRO cell_a ; \nMACRO cell_a ; \n", "cell_a").is_err());
    }
}
