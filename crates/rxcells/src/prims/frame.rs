use std::rc::Rc;

use crate::cell::{Cell, Direction};
use crate::error::Result;
use crate::geom::{Rect, Transform};
use crate::prims::dnw_tub::{DnwTub, TubFrame, BODY_MARGIN, NWELL_OVER_NTAP, RING_WIDTH};
use crate::prims::guard_ring::{GuardRing, TapKind};
use crate::prims::mirror::Bulk;
use crate::rules::*;

const SUBSTRATE_RING_GAP: i64 = 400; // n-well to the substrate ring, above diff/tap.11

/// Contents framed by their bulk: a p-tap ring for the substrate; an n-tap ring in an n-well
/// inside a substrate ring; or a deep n-well tub inside a substrate ring. The bulk ring's net is
/// B, the tub's n-well NW and the substrate ring SUB; every other port of the contents is kept.
pub fn framed(name: &str, contents: Rc<Cell>, bulk: Bulk) -> Result<Cell> {
    let contents_box = contents.bbox().expect("built contents have shapes");
    let mut cell = Cell::new(name);
    let body_direction = if bulk == Bulk::Nwell { Direction::Power } else { Direction::Ground };
    for port in &contents.ports {
        cell.port(&port.name, if port.name == "B" { body_direction } else { port.direction });
    }
    let keep: Vec<(String, String)> = contents.ports.iter().map(|p| (p.name.clone(), p.name.clone())).collect();
    let keep: Vec<(&str, &str)> = keep.iter().map(|(a, b)| (a.as_str(), b.as_str())).collect();

    // Body buses of the contents (a pair's dummy track) reach the body ring's sides on met2.
    let body_buses: Vec<Rect> =
        contents.pins.iter().filter(|pin| pin.net == "B" && pin.layer == Layer::Met2).map(|pin| pin.rect).collect();
    let join_body = |cell: &mut Cell, ring: &GuardRing| {
        let [_, _, left, right] = ring.sides();
        for bus in &body_buses {
            let (_, y) = bus.centre();
            let (left_x, _) = left.centre();
            let (right_x, _) = right.centre();
            let reach = VIA_1A_SIZE / 2 + MET2_5_VIA_ENCLOSURE_ONE_DIR;
            cell.rect(Layer::Met2, Rect::new(left_x - reach, bus.y0, right_x + reach, bus.y1), Some("B"));
            for x in [left_x, right_x] {
                cell.rect(Layer::Via1, Rect::centred(x, y, VIA_1A_SIZE, VIA_1A_SIZE), Some("B"));
            }
        }
    };

    let substrate_ring = |enclosed: Rect| GuardRing {
        kind: TapKind::PTap,
        enclosed: enclosed.grow(SUBSTRATE_RING_GAP),
        width: RING_WIDTH,
    };
    match bulk {
        Bulk::Substrate => {
            let ring = GuardRing { kind: TapKind::PTap, enclosed: contents_box.grow(BODY_MARGIN), width: RING_WIDTH };
            cell.place("contents", contents, Transform::IDENTITY, &keep);
            cell.place("body_ring", Rc::new(ring.build()?), Transform::IDENTITY, &[("RING", "B")]);
            join_body(&mut cell, &ring);
            cell.pin("B", Layer::Met1, ring.sides()[0]);
        }
        Bulk::Nwell => {
            let ring = GuardRing { kind: TapKind::NTap, enclosed: contents_box.grow(BODY_MARGIN), width: RING_WIDTH };
            let nwell = ring.outer().grow(NWELL_OVER_NTAP);
            let substrate = substrate_ring(nwell);
            cell.port("SUB", Direction::Ground);
            cell.place("contents", contents, Transform::IDENTITY, &keep);
            cell.place("nwell_ring", Rc::new(ring.build()?), Transform::IDENTITY, &[("RING", "B")]);
            cell.rect(Layer::Nwell, nwell, Some("B"));
            join_body(&mut cell, &ring);
            cell.place("substrate_ring", Rc::new(substrate.build()?), Transform::IDENTITY, &[("RING", "SUB")]);
            cell.pin("B", Layer::Met1, ring.sides()[0]);
            cell.pin("SUB", Layer::Met1, substrate.sides()[0]);
        }
        Bulk::Tub => {
            let tub = DnwTub { name: format!("{name}_core"), contents, body_net: "B".into() }.build()?;
            let frame = TubFrame::around(contents_box);
            let substrate = substrate_ring(frame.outer);
            cell.port("NW", Direction::Power);
            cell.port("SUB", Direction::Ground);
            let tub_ports: Vec<String> = tub.port_names().iter().map(|p| p.to_string()).collect();
            let connections: Vec<(&str, &str)> = tub_ports.iter().map(|p| (p.as_str(), p.as_str())).collect();
            cell.place("tub", Rc::new(tub), Transform::IDENTITY, &connections);
            cell.place("substrate_ring", Rc::new(substrate.build()?), Transform::IDENTITY, &[("RING", "SUB")]);
            let body = GuardRing { kind: TapKind::PTap, enclosed: frame.body_ring, width: RING_WIDTH };
            let ntap = GuardRing { kind: TapKind::NTap, enclosed: frame.ntap_ring, width: RING_WIDTH };
            join_body(&mut cell, &body);
            cell.pin("B", Layer::Met1, body.sides()[0]);
            cell.pin("NW", Layer::Met1, ntap.sides()[0]);
            cell.pin("SUB", Layer::Met1, substrate.sides()[0]);
        }
    }
    cell.move_to_origin();
    Ok(cell)
}
