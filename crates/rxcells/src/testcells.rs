use std::rc::Rc;

use crate::cell::Cell;
use crate::error::Result;
use crate::prims::mos::MosCap;
use crate::prims::{framed, Arrangement, Bulk, CentroidPair, CurrentMirror, Flavour, Mos, SwitchQuad, XhighPo};

/// The plan's quad unit: 100 um a device as 16 fingers of 6.25 um, L = 0.15 um
pub fn quad_unit() -> SwitchQuad {
    SwitchQuad { flavour: Flavour::NfetLvt, finger_w: 6250, l: 150, fingers: 16, dummies: true }
}

/// A switch quad in its deep n-well tub inside a substrate guard ring
pub fn rx_quad_tub(quad: &SwitchQuad) -> Result<Cell> {
    framed("rx_quad_tub", Rc::new(quad.build()?), Bulk::Tub)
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
