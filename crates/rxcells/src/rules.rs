//! SKY130 layer numbers and the rule values that the generators use.
//!
//! Every value is in nanometres and carries the kit's rule name. Layer pairs come from
//! libs.tech/klayout/tech/sky130A.map and the layer table of libs.tech/klayout/drc/sky130A_mr.drc.
//! Rule values come from the DRC section of libs.tech/magic/sky130A.tech (style drc(full)) and
//! from sky130A_mr.drc where the two name the same rule.

use crate::geom::Nm;

/// Manufacturing grid (x.1b in sky130A_mr.drc, `gridlimit 5` in the Magic cifinput style)
pub const GRID: Nm = 5;

// LAYERS

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Dnwell,
    Nwell,
    Diff,
    Tap,
    Poly,
    PolyRes,
    Urpm,
    Npc,
    Nsdm,
    Psdm,
    Lvtn,
    Hvi,
    Hvntm,
    Lvid,
    Licon,
    Li,
    Mcon,
    Met1,
    Via1,
    Met2,
    Via2,
    Met3,
}

impl Layer {
    /// GDS layer and datatype of the drawing purpose
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Dnwell => (64, 18),
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::PolyRes => (66, 13),
            Layer::Urpm => (79, 20),
            Layer::Npc => (95, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Lvtn => (125, 44),
            Layer::Hvi => (75, 20),
            Layer::Hvntm => (125, 20),
            Layer::Lvid => (81, 60),
            Layer::Licon => (66, 44),
            Layer::Li => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via1 => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
        }
    }

    /// Label (text) and pin datatypes of a routing layer
    pub fn label_pin(self) -> Option<(i16, i16, i16)> {
        match self {
            Layer::Li => Some((67, 5, 16)),
            Layer::Met1 => Some((68, 5, 16)),
            Layer::Met2 => Some((69, 5, 16)),
            Layer::Met3 => Some((70, 5, 16)),
            _ => None,
        }
    }

    /// Routing layer name in LEF
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Li => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Met2 => Some("met2"),
            Layer::Met3 => Some("met3"),
            _ => None,
        }
    }
}

// WELLS

pub const DNWELL_2_WIDTH: Nm = 3000; // dnwell.2, Magic (dnwell.1 in sky130A_mr.drc)
pub const NWELL_1_WIDTH: Nm = 840; // nwell.1
pub const NWELL_5A_OUTSIDE_DNWELL: Nm = 400; // nwell.5a, n-well overlap of deep n-well outside
pub const DNWELL_3_SPACE: Nm = 6300; // dnwell.3, Magic (dnwell.2 in sky130A_mr.drc)
pub const NWELL_7_TO_DNWELL: Nm = 4500; // nwell.7, Magic, n-well to another tub's deep n-well
pub const NWELL_6_INSIDE_DNWELL: Nm = 1030; // nwell.6 and nwell.5a, deep n-well enclosure of the n-well hole

// DIFFUSION AND TAP

pub const DIFFTAP_1_WIDTH: Nm = 150; // difftap.1
pub const DIFFTAP_3_SPACE: Nm = 270; // difftap.3
pub const DIFFTAP_8_NWELL_OVER_PDIFF: Nm = 180; // diff/tap.8
pub const DIFFTAP_9_NDIFF_TO_NWELL: Nm = 340; // diff/tap.9
pub const DIFFTAP_10_NWELL_OVER_NTAP: Nm = 180; // diff/tap.10
pub const DIFFTAP_11_PTAP_TO_NWELL: Nm = 130; // diff/tap.11

// IMPLANTS

pub const NSDM_2_WIDTH: Nm = 380; // nsdm.2 (psdm.2 is the same)
pub const NSD_5A_ENCLOSURE: Nm = 125; // nsd.5a, psd.5a; Magic's GDS style bloats NSDM and PSDM by 125
pub const NSDM_1_SPACE: Nm = 380; // nsdm.1 (psdm.1 is the same)
pub const LVTN_2_SPACE: Nm = 380; // lvtn.2
pub const LVTN_4B_GATE_ENCLOSURE: Nm = 180; // lvtn.4b; Magic's GDS style grows LVTN by 180 round an lvt FET
                                            // THICK OXIDE AND NATIVE DEVICE (cifoutput grows of the Magic tech file round an nnfet)
pub const HVI_DIFF_ENCLOSURE: Nm = 185; // HVI round medium-voltage diffusion
pub const HVI_2A_SPACE: Nm = 700; // hvi.2a
pub const HVI_5_TO_NWELL: Nm = 700; // hvi.5, which neither deck checks on GDS input
pub const HVNTM_DIFF_ENCLOSURE: Nm = 185; // HVNTM round medium-voltage n-diffusion
pub const HVNTM_2_SPACE: Nm = 700; // hvntm.2
pub const LVID_DIFF_ENCLOSURE: Nm = 100; // LVID round a native device
pub const NPC_1_WIDTH: Nm = 270; // npc.1
pub const NPC_LICON_ENCLOSURE: Nm = 100; // Magic's GDS style grows NPC by 100 round a poly contact

// POLY

pub const POLY_1A_WIDTH: Nm = 150; // poly.1a
pub const POLY_2_SPACE: Nm = 210; // poly.2
pub const POLY_4_TO_DIFF: Nm = 75; // poly.4
pub const POLY_7_DIFF_OVERHANG: Nm = 250; // poly.7, diffusion extension past a gate
pub const POLY_8_ENDCAP: Nm = 130; // poly.8, poly extension past diffusion

// LICON

pub const LICON_1_SIZE: Nm = 170; // licon.1
pub const LICON_2_SPACE: Nm = 170; // licon.2
pub const LICON_4_TO_NPC: Nm = 90; // licon.4, diffusion licon to npc
pub const LICON_5A_DIFF_ENCLOSURE: Nm = 40; // licon.5a
pub const LICON_5C_DIFF_ENCLOSURE_ONE_DIR: Nm = 60; // licon.5c
pub const LICON_7_TAP_ENCLOSURE_ONE_DIR: Nm = 120; // licon.7
pub const LICON_8_POLY_ENCLOSURE: Nm = 50; // licon.8
pub const LICON_8A_POLY_ENCLOSURE_ONE_DIR: Nm = 80; // licon.8a
pub const LICON_11_TO_GATE: Nm = 55; // licon.11
pub const LICON_14_POLY_CONTACT_TO_DIFF: Nm = 190; // licon.14

// LOCAL INTERCONNECT

pub const LI_1_WIDTH: Nm = 170; // li.1
pub const LI_3_SPACE: Nm = 170; // li.3
pub const LI_5_ENCLOSURE_ONE_DIR: Nm = 80; // li.5
pub const LI_6_AREA_NM2: i64 = 56_100; // li.6, 0.0561 um2

// MCON AND MET1

pub const MCON_1_SIZE: Nm = 170; // ct.1 (mcon.1 in Magic)
pub const MCON_2_SPACE: Nm = 190; // ct.2 (mcon.2 in Magic)
pub const MET1_2_SPACE: Nm = 140; // m1.2
pub const MET1_4_MCON_ENCLOSURE: Nm = 30; // m1.4
pub const MET1_5_MCON_ENCLOSURE_ONE_DIR: Nm = 60; // m1.5
pub const MET1_3_HUGE_SPACE: Nm = 280; // m1.3ab, next to metal wider than HUGE_METAL_WIDTH

// VIA1 AND MET2

pub const VIA_1A_SIZE: Nm = 150; // via.1a
pub const VIA_4A_MET1_ENCLOSURE: Nm = 55; // via.4a
pub const MET2_2_SPACE: Nm = 140; // m2.2
pub const MET2_5_VIA_ENCLOSURE_ONE_DIR: Nm = 85; // m2.5
pub const VIA_2_SPACE: Nm = 170; // via.2
pub const MET2_3_HUGE_SPACE: Nm = 280; // m2.3ab, next to metal wider than HUGE_METAL_WIDTH

// VIA2 AND MET3

pub const VIA2_1A_SIZE: Nm = 200; // via2.1a
pub const VIA2_5_ENCLOSURE_ONE_DIR: Nm = 85; // via2.5, met2 and met3
pub const MET3_1_WIDTH: Nm = 300; // m3.1
pub const MET3_4_VIA2_ENCLOSURE: Nm = 65; // m3.4
pub const VIA2_2_SPACE: Nm = 200; // via2.2
pub const MET3_2_SPACE: Nm = 300; // m3.2
pub const MET3_3_HUGE_SPACE: Nm = 400; // m3.3cd, next to metal wider than HUGE_METAL_WIDTH
pub const HUGE_METAL_WIDTH: Nm = 3000; // the decks' huge_m2 and huge_m3 survive a 1.5 um shrink

// LATCH-UP

pub const LU_2_NDIFF_TO_PTAP_MAX: Nm = 15_000; // LU.2 and LU.2.1

// MET2 BUSES

pub const BUS_WIDTH: Nm = 400; // takes a via1 or a via2 with its enclosure
pub const BUS_SPACE: Nm = 300;
const _: () = assert!(BUS_SPACE >= MET2_2_SPACE);
const _: () = assert!(BUS_WIDTH >= VIA_1A_SIZE + 2 * MET2_5_VIA_ENCLOSURE_ONE_DIR);
const _: () = assert!(BUS_WIDTH >= VIA2_1A_SIZE + 2 * VIA2_5_ENCLOSURE_ONE_DIR);

/// Round up to the manufacturing grid
pub fn snap_up(value: Nm) -> Nm {
    (value + GRID - 1).div_euclid(GRID) * GRID
}

/// True when a value lies on the manufacturing grid
pub fn on_grid(value: Nm) -> bool {
    value.rem_euclid(GRID) == 0
}
