use std::rc::Rc;

use crate::cell::{Cell, Direction};
use crate::error::Result;
use crate::geom::{Rect, Transform};
use crate::prims::dnw_tub::{TubFrame, BODY_MARGIN, NWELL_OVER_NTAP, RING_WIDTH};
use crate::prims::mos::MosCap;
use crate::prims::{
    Arrangement, Bulk, CentroidPair, CurrentMirror, DnwTub, Flavour, GuardRing, Mos, SwitchQuad, TapKind, XhighPo,
};
use crate::rules::*;

const SUBSTRATE_RING_GAP: i64 = 400; // n-well to the substrate ring, above diff/tap.11

/// The plan's quad unit: 100 um a device as 16 fingers of 6.25 um, L = 0.15 um
pub fn quad_unit() -> SwitchQuad {
    SwitchQuad { flavour: Flavour::NfetLvt, finger_w: 6250, l: 150, fingers: 16, dummies: true }
}

/// A switch quad in its deep n-well tub inside a substrate guard ring
pub fn rx_quad_tub(quad: &SwitchQuad) -> Result<Cell> {
    framed("rx_quad_tub", Rc::new(quad.build()?), Bulk::Tub)
}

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

/// pfet_01v8_lvt mirror 1:4 in its own n-well, whose bias is port B
pub fn rx_mirror_p() -> Result<Cell> {
    let mirror = CurrentMirror {
        flavour: Flavour::PfetLvt,
        finger_w: 2000,
        l: 350,
        fingers: 2,
        ratios: vec![4],
        bulk: Bulk::Nwell,
    };
    framed("rx_mirror_p", Rc::new(mirror.build()?), mirror.bulk)
}

/// nfet_01v8_lvt mirror 1:1:8 in a deep n-well tub
pub fn rx_mirror_n() -> Result<Cell> {
    let mirror = CurrentMirror {
        flavour: Flavour::NfetLvt,
        finger_w: 2000,
        l: 500,
        fingers: 4,
        ratios: vec![1, 8],
        bulk: Bulk::Tub,
    };
    framed("rx_mirror_n", Rc::new(mirror.build()?), mirror.bulk)
}

/// Native nFET pair 2x2: A over B beside B over A
pub fn pair_nat() -> CentroidPair<Mos> {
    CentroidPair {
        name: "rx_pair_nat_core".into(),
        unit: Mos { flavour: Flavour::NfetNative, finger_w: 5000, l: 500, nf: 6 },
        arrangement: Arrangement::CrossTwo,
        units_a: 2,
        units_b: 2,
        dummies: true,
    }
}

pub fn rx_pair_nat() -> Result<Cell> {
    framed("rx_pair_nat", Rc::new(pair_nat().build()?), Bulk::Substrate)
}

/// Native MOS-capacitor pair of about 2 pF a side, A B A B over B A B A, 18 fingers of
/// 10/0.9 um a unit. Fingers of 10 um keep every drain within LU.2 reach of the ring.
pub fn pair_cap() -> CentroidPair<MosCap> {
    CentroidPair {
        name: "rx_pair_cap_core".into(),
        unit: MosCap { finger_w: 10_000, l: 900, nf: 18 },
        arrangement: Arrangement::CrossTwo,
        units_a: 4,
        units_b: 4,
        dummies: true,
    }
}

pub fn rx_pair_cap() -> Result<Cell> {
    framed("rx_pair_cap", Rc::new(pair_cap().build()?), Bulk::Substrate)
}

/// xhigh_po pair of about 2 kohm a side, ABBA in one row: two 4 kohm units in parallel a side
pub fn pair_res() -> CentroidPair<XhighPo> {
    CentroidPair {
        name: "rx_pair_res_core".into(),
        unit: XhighPo { w: 2850, l: 5520 },
        arrangement: Arrangement::Abba,
        units_a: 2,
        units_b: 2,
        dummies: true,
    }
}

pub fn rx_pair_res() -> Result<Cell> {
    framed("rx_pair_res", Rc::new(pair_res().build()?), Bulk::Substrate)
}

/// Hand values that the extracted pairs are held to, as `cell.name = value` lines
pub fn hand_values() -> Vec<(String, f64)> {
    let res = pair_res();
    let ohms = res.unit.hand_ohms() / res.units_a as f64;
    let cap = pair_cap();
    let farads = cap.unit.hand_farads() * cap.units_a as f64;
    vec![
        ("rx_pair_res.r_a".into(), ohms),
        ("rx_pair_res.r_b".into(), ohms),
        ("rx_pair_cap.c_a".into(), farads),
        ("rx_pair_cap.c_b".into(), farads),
    ]
}

/// Every test cell of the library, by name
pub fn all() -> Result<Vec<Rc<Cell>>> {
    Ok(vec![
        Rc::new(rx_quad_tub(&quad_unit())?),
        Rc::new(rx_mirror_p()?),
        Rc::new(rx_mirror_n()?),
        Rc::new(rx_pair_nat()?),
        Rc::new(rx_pair_res()?),
        Rc::new(rx_pair_cap()?),
    ])
}
