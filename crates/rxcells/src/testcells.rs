use std::rc::Rc;

use crate::cell::{Cell, Direction};
use crate::error::Result;
use crate::geom::Transform;
use crate::prims::dnw_tub::{TubFrame, RING_WIDTH};
use crate::prims::{DnwTub, Flavour, GuardRing, SwitchQuad, TapKind};
use crate::rules::Layer;

const SUBSTRATE_RING_GAP: i64 = 400; // n-well to the substrate ring, above diff/tap.11

/// The plan's quad unit: 100 um a device as 16 fingers of 6.25 um, L = 0.15 um
pub fn quad_unit() -> SwitchQuad {
    SwitchQuad { flavour: Flavour::NfetLvt, finger_w: 6250, l: 150, fingers: 16, dummies: true }
}

/// A switch quad in its deep n-well tub inside a substrate guard ring
pub fn rx_quad_tub(quad: &SwitchQuad) -> Result<Cell> {
    let quad = Rc::new(quad.build()?);
    let quad_box = quad.bbox().expect("a built quad has shapes");
    let tub = Rc::new(DnwTub { name: "rx_quad_tub_core".into(), contents: quad, body_net: "B".into() }.build()?);
    let frame = TubFrame::around(quad_box);
    let substrate = GuardRing { kind: TapKind::PTap, enclosed: frame.outer.grow(SUBSTRATE_RING_GAP), width: RING_WIDTH };

    let mut cell = Cell::new("rx_quad_tub");
    for (name, direction) in [
        ("RFP", Direction::Input),
        ("RFN", Direction::Input),
        ("LOP", Direction::Input),
        ("LON", Direction::Input),
        ("IFP", Direction::Output),
        ("IFN", Direction::Output),
        ("B", Direction::Ground),
        ("NW", Direction::Power),
        ("SUB", Direction::Ground),
    ] {
        cell.port(name, direction);
    }
    let tub_ports: Vec<String> = tub.port_names().iter().map(|p| p.to_string()).collect();
    let connections: Vec<(&str, &str)> = tub_ports.iter().map(|p| (p.as_str(), p.as_str())).collect();
    cell.place("tub", tub.clone(), Transform::IDENTITY, &connections);
    cell.place("substrate_ring", Rc::new(substrate.build()?), Transform::IDENTITY, &[("RING", "SUB")]);

    // PINS
    let body = GuardRing { kind: TapKind::PTap, enclosed: frame.body_ring, width: RING_WIDTH };
    let ntap = GuardRing { kind: TapKind::NTap, enclosed: frame.ntap_ring, width: RING_WIDTH };
    cell.pin("B", Layer::Met1, body.sides()[0]);
    cell.pin("NW", Layer::Met1, ntap.sides()[0]);
    cell.pin("SUB", Layer::Met1, substrate.sides()[0]);
    cell.move_to_origin();
    Ok(cell)
}

/// Every test cell of the library, by name
pub fn all() -> Result<Vec<Rc<Cell>>> {
    Ok(vec![Rc::new(rx_quad_tub(&quad_unit())?)])
}
