use crate::cell::{Cell, Direction, Resistor};
use crate::error::{Error, Result};
use crate::geom::{Nm, Rect};
use crate::prims::guard_ring::spread;
use crate::prims::pair::PairUnit;
use crate::rules::*;

/// A straight sky130_fd_pr__res_xhigh_po with a contacted head at each end, the body along y.
/// `l` is the model length, which Magic measures between the inner edges of the head cuts
/// (the 66/13 marker), so the bare body is 160 nm shorter.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct XhighPo {
    pub w: Nm,
    pub l: Nm,
}

/// Widths of the kit's fixed-width subcircuits, which Magic's extraction picks by width
pub const WIDTHS: [(Nm, &str); 5] = [
    (350, "sky130_fd_pr__res_xhigh_po_0p35"),
    (690, "sky130_fd_pr__res_xhigh_po_0p69"),
    (1410, "sky130_fd_pr__res_xhigh_po_1p41"),
    (2850, "sky130_fd_pr__res_xhigh_po_2p85"),
    (5730, "sky130_fd_pr__res_xhigh_po_5p73"),
];

// HEAD AND BODY
// Values from the Magic tech file: `extend xpc/a uhrpoly 2160`, the `slots 80 190 520 80 2000`
// rule of the xpc contact, the 80 nm `grow` of the resistor marker into the head, and the
// 350 nm uhrpoly width rule, which also holds along the body.
pub const HEAD_LENGTH: Nm = 2160;
const CUT_BORDER: Nm = 80;
const CUT_WIDTH: Nm = 190;
const CUT_LENGTH: Nm = 2000;
const CUT_SPACE: Nm = 520;
const MARKER_INTO_HEAD: Nm = 80;
pub const BODY_MIN: Nm = 350;
pub const MODEL_LENGTH_MIN: Nm = BODY_MIN + 2 * MARKER_INTO_HEAD;
const _: () = assert!(2 * CUT_BORDER + CUT_LENGTH == HEAD_LENGTH);

// IMPLANTS (cifoutput grows of the Magic tech file)
const URPM_ENCLOSURE: Nm = 200;
const URPM_1A_WIDTH: Nm = 1270; // urpm.1a
const URPM_2_SPACE: Nm = 840; // urpm.2
const NPC_ENCLOSURE: Nm = 95;
const PSDM_ENCLOSURE: Nm = 110;

// HEAD METAL
const HEAD_MCON_MARGIN: Nm = 100; // head edge to the nearest mcon, above m1.5
const HEAD_VIA_MARGIN: Nm = 150; // head edge to the nearest via1, above via.5a and m2.5
const VIA_2_SPACE: Nm = 170; // via.2
const _: () = assert!(HEAD_MCON_MARGIN >= MET1_5_MCON_ENCLOSURE_ONE_DIR);
const _: () = assert!(HEAD_VIA_MARGIN >= MET2_5_VIA_ENCLOSURE_ONE_DIR);

impl XhighPo {
    pub fn model(&self) -> Result<&'static str> {
        WIDTHS.iter().find(|(w, _)| *w == self.w).map(|(_, model)| *model).ok_or_else(|| {
            let widths: Vec<String> = WIDTHS.iter().map(|(w, _)| w.to_string()).collect();
            Error::rule(
                "xhigh_po.width",
                format!("xhigh_po w = {} nm is not one of the kit's widths ({} nm)", self.w, widths.join(", ")),
            )
        })
    }

    pub fn check(&self) -> Result<()> {
        self.model()?;
        if !on_grid(self.l) {
            return Err(Error::rule("x.1b", format!("xhigh_po l = {} nm is off the {GRID} nm grid", self.l)));
        }
        if self.l < MODEL_LENGTH_MIN {
            return Err(Error::rule(
                "xhigh_po.lmin",
                format!(
                    "xhigh_po l = {} nm leaves a body under {BODY_MIN} nm (l at least {MODEL_LENGTH_MIN} nm)",
                    self.l
                ),
            ));
        }
        Ok(())
    }

    pub fn body(&self) -> Nm {
        self.l - 2 * MARKER_INTO_HEAD
    }

    /// Head cuts across the width, as the xpc slot rule places them
    pub fn cuts(&self) -> Nm {
        (self.w - 2 * CUT_BORDER + CUT_SPACE) / (CUT_WIDTH + CUT_SPACE)
    }

    /// Resistance at tt and low bias from the kit's model: the sheet resistance times the
    /// squares of the biased length and width, plus two heads.
    pub fn hand_ohms(&self) -> f64 {
        let (body, heads) = self.hand_parts(2000.0);
        body + heads
    }

    /// Body and both heads apart, for a sheet resistance in ohms a square
    pub fn hand_parts(&self, sheet: f64) -> (f64, f64) {
        let w = self.w as f64 / 1000.0;
        let l = self.l as f64 / 1000.0;
        let width = w - 0.056 - 0.0672 * (0.69 - w).max(0.0);
        (sheet * (l - 0.0592) / width, 2.0 * 188.2 / (width + 1.41))
    }

    pub fn build(&self) -> Result<Cell> {
        self.check()?;
        let mut cell = Cell::new(PairUnit::name(self));
        for (name, direction) in [("P", Direction::Inout), ("N", Direction::Inout), ("B", Direction::Inout)] {
            cell.port(name, direction);
        }
        let half = self.w / 2;
        let body = self.body();
        let poly = Rect::new(-half, -HEAD_LENGTH, self.w - half, body + HEAD_LENGTH);
        cell.rect(Layer::Poly, poly, None);
        cell.rect(Layer::PolyRes, Rect::new(poly.x0, -MARKER_INTO_HEAD, poly.x1, body + MARKER_INTO_HEAD), None);
        let urpm = poly.grow(URPM_ENCLOSURE);
        let urpm_half = (urpm.width().max(URPM_1A_WIDTH) + 1) / 2;
        cell.rect(Layer::Urpm, Rect::new(-urpm_half, urpm.y0, urpm_half, urpm.y1), None);
        cell.rect(Layer::Npc, poly.grow(NPC_ENCLOSURE), None);
        cell.rect(Layer::Psdm, poly.grow(PSDM_ENCLOSURE), None);

        // HEADS
        let cuts = self.cuts();
        let cut_span = cuts * CUT_WIDTH + (cuts - 1) * CUT_SPACE;
        let cut_x0 = (poly.x0 + (self.w - cut_span) / 2).div_euclid(GRID) * GRID;
        for (net, head) in [
            ("N", Rect::new(poly.x0, -HEAD_LENGTH, poly.x1, 0)),
            ("P", Rect::new(poly.x0, body, poly.x1, body + HEAD_LENGTH)),
        ] {
            for k in 0..cuts {
                let x0 = cut_x0 + k * (CUT_WIDTH + CUT_SPACE);
                cell.rect(
                    Layer::Licon,
                    Rect::new(x0, head.y0 + CUT_BORDER, x0 + CUT_WIDTH, head.y1 - CUT_BORDER),
                    Some(net),
                );
            }
            cell.rect(Layer::Li, head, Some(net));
            cell.rect(Layer::Met1, head, Some(net));
            cell.rect(Layer::Met2, head, Some(net));
            let inner = |margin: Nm| ((head.x0 + margin, head.x1 - margin), (head.y0 + margin, head.y1 - margin));
            let (xs, ys) = inner(HEAD_MCON_MARGIN);
            for x in spread(xs, MCON_1_SIZE, MCON_2_SPACE) {
                for y in spread(ys, MCON_1_SIZE, MCON_2_SPACE) {
                    cell.rect(Layer::Mcon, Rect::new(x, y, x + MCON_1_SIZE, y + MCON_1_SIZE), Some(net));
                }
            }
            let (xs, ys) = inner(HEAD_VIA_MARGIN);
            for x in spread(xs, VIA_1A_SIZE, VIA_2_SPACE) {
                for y in spread(ys, VIA_1A_SIZE, VIA_2_SPACE) {
                    cell.rect(Layer::Via1, Rect::new(x, y, x + VIA_1A_SIZE, y + VIA_1A_SIZE), Some(net));
                }
            }
            cell.pin(net, Layer::Met2, head);
        }
        cell.resistors.push(Resistor {
            name: "R0".into(),
            model: self.model()?.to_string(),
            terminals: ["P", "N", "B"].map(str::to_string),
            w: self.w,
            l: self.l,
        });
        Ok(cell)
    }
}

impl PairUnit for XhighPo {
    fn name(&self) -> String {
        format!("rx_res_xhigh_po_w{}_l{}", self.w, self.l)
    }

    fn terminals(&self) -> Vec<&'static str> {
        vec!["P", "N"]
    }

    fn build(&self) -> Result<Cell> {
        XhighPo::build(self)
    }

    fn spacing(&self) -> Nm {
        URPM_2_SPACE + 60
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn only_the_kit_widths() {
        for (w, _) in WIDTHS {
            assert!(XhighPo { w, l: 1000 }.check().is_ok());
        }
        for w in [345, 355, 685, 2845, 2855] {
            assert_eq!(XhighPo { w, l: 1000 }.check().unwrap_err().rule_name(), Some("xhigh_po.width"));
        }
    }

    #[test]
    fn shortest_body() {
        assert_eq!(XhighPo { w: 690, l: 505 }.check().unwrap_err().rule_name(), Some("xhigh_po.lmin"));
        assert!(XhighPo { w: 690, l: 510 }.check().is_ok());
        assert_eq!(XhighPo { w: 690, l: 512 }.check().unwrap_err().rule_name(), Some("x.1b"));
    }

    #[test]
    fn head_cuts_as_the_slot_rule_places_them() {
        let counts: Vec<Nm> = WIDTHS.iter().map(|(w, _)| XhighPo { w: *w, l: 1000 }.cuts()).collect();
        assert_eq!(counts, [1, 1, 2, 4, 8]);
        let cell = XhighPo { w: 2850, l: 5520 }.build().unwrap();
        for net in ["P", "N"] {
            let cuts: Vec<&Rect> = cell
                .shapes
                .iter()
                .filter(|s| s.layer == Layer::Licon && s.net.as_deref() == Some(net))
                .map(|s| &s.rect)
                .collect();
            assert_eq!(cuts.len(), 4, "{net}");
            assert!(cuts.iter().all(|r| r.width() == CUT_WIDTH && r.height() == CUT_LENGTH));
        }
    }

    #[test]
    fn hand_value_of_the_proof_resistor() {
        // 2000 (0.69 - 0.0592) / 0.634 + 2 x 188.2 / (0.634 + 1.41)
        let ohms = XhighPo { w: 690, l: 690 }.hand_ohms();
        assert!((ohms - 2174.1).abs() < 1.0, "{ohms}");
    }
}
