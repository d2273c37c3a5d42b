use std::rc::Rc;

use crate::cell::{Cell, Direction};
use crate::error::{Error, Result};
use crate::geom::{Nm, Rect, Transform};
use crate::prims::guard_ring::{GuardRing, TapKind, MIN_RING_WIDTH};
use crate::rules::*;

/// Contents in an isolated p-well: a p+ body ring inside, an n-well ring with its n+ tap over the
/// deep n-well edge outside. The tub's ports are the contents' ports and NW.
#[derive(Clone, Debug)]
pub struct DnwTub {
    pub name: String,
    pub contents: Rc<Cell>,
    pub body_net: String,
}

pub const BODY_MARGIN: Nm = 500; // contents to the body ring, clears nsdm of the contents from psdm of the ring
pub const RING_WIDTH: Nm = MIN_RING_WIDTH;
pub const BODY_TO_NWELL: Nm = 400; // above diff/tap.11 (130) so that the body ring's psdm stays off the n-well
pub const NWELL_OVER_NTAP: Nm = 310; // above diff/tap.10 (180)
pub const NWELL_RING_WIDTH: Nm = 1500; // n-well hole to the n-well's outer edge
pub const DNWELL_PAST_HOLE: Nm = NWELL_RING_WIDTH - NWELL_5A_OUTSIDE_DNWELL;

// RULE MARGINS OF THE TUB
// The contents' box already holds their own implants.
const _: () = assert!(BODY_MARGIN >= DIFFTAP_3_SPACE + NSD_5A_ENCLOSURE);
const _: () = assert!(BODY_MARGIN + RING_WIDTH + BODY_TO_NWELL >= DIFFTAP_9_NDIFF_TO_NWELL);
const _: () = assert!(BODY_TO_NWELL >= DIFFTAP_11_PTAP_TO_NWELL + NSD_5A_ENCLOSURE);
const _: () = assert!(NWELL_OVER_NTAP >= DIFFTAP_10_NWELL_OVER_NTAP);
const _: () = assert!(NWELL_RING_WIDTH - NWELL_OVER_NTAP - RING_WIDTH >= DIFFTAP_10_NWELL_OVER_NTAP);
const _: () = assert!(DNWELL_PAST_HOLE >= NWELL_6_INSIDE_DNWELL);
const _: () = assert!(NWELL_RING_WIDTH >= NWELL_1_WIDTH);

/// Boxes of a tub drawn round a contents box
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct TubFrame {
    pub body_ring: Rect, // box enclosed by the body ring
    pub nwell_hole: Rect,
    pub ntap_ring: Rect, // box enclosed by the n+ tap ring
    pub dnwell: Rect,
    pub outer: Rect, // n-well outer edge
}

impl TubFrame {
    pub fn around(contents: Rect) -> TubFrame {
        let body_ring = contents.grow(BODY_MARGIN);
        let nwell_hole = body_ring.grow(RING_WIDTH + BODY_TO_NWELL);
        TubFrame {
            body_ring,
            nwell_hole,
            ntap_ring: nwell_hole.grow(NWELL_OVER_NTAP),
            dnwell: nwell_hole.grow(DNWELL_PAST_HOLE),
            outer: nwell_hole.grow(NWELL_RING_WIDTH),
        }
    }
}

/// Greatest distance from a point of `diffusion` to the nearest side of a ring round `enclosed`.
/// A point's distance is the least of its four, and x and y vary apart, so the greatest is the
/// lesser of the two axes' greatest.
fn reach_to_ring(diffusion: &Rect, enclosed: &Rect) -> Nm {
    let axis = |low: Nm, high: Nm, from: Nm, to: Nm| {
        let middle = (from + to) / 2;
        let nearest = middle.clamp(low, high);
        (nearest - from).min(to - nearest)
    };
    axis(diffusion.x0, diffusion.x1, enclosed.x0, enclosed.x1)
        .min(axis(diffusion.y0, diffusion.y1, enclosed.y0, enclosed.y1))
}

impl DnwTub {
    pub fn build(&self) -> Result<Cell> {
        let contents_box = self
            .contents
            .bbox()
            .ok_or_else(|| Error::View(format!("tub {}: contents {} are empty", self.name, self.contents.name)))?;
        if !self.contents.port_names().contains(&self.body_net.as_str()) {
            return Err(Error::View(format!(
                "tub {}: body net {} is not a port of {}",
                self.name, self.body_net, self.contents.name
            )));
        }
        let frame = TubFrame::around(contents_box);
        let reach = self
            .contents
            .flat_shapes()
            .iter()
            .filter(|shape| shape.layer == Layer::Diff)
            .map(|shape| reach_to_ring(&shape.rect, &frame.body_ring))
            .max()
            .unwrap_or(0);
        if reach >= LU_2_NDIFF_TO_PTAP_MAX {
            return Err(Error::rule(
                "LU.2.1",
                format!("tub {}: diffusion up to {reach} nm from the body ring, over {LU_2_NDIFF_TO_PTAP_MAX} nm", self.name),
            ));
        }
        if frame.dnwell.width() < DNWELL_2_WIDTH || frame.dnwell.height() < DNWELL_2_WIDTH {
            return Err(Error::rule("dnwell.2", "deep n-well under 3 um"));
        }

        let mut cell = Cell::new(self.name.clone());
        for port in &self.contents.ports {
            cell.port(&port.name, port.direction);
        }
        cell.port("NW", Direction::Inout);
        let contents_ports: Vec<(String, String)> =
            self.contents.ports.iter().map(|port| (port.name.clone(), port.name.clone())).collect();
        let connections: Vec<(&str, &str)> = contents_ports.iter().map(|(a, b)| (a.as_str(), b.as_str())).collect();
        cell.place("contents", self.contents.clone(), Transform::IDENTITY, &connections);

        let body = GuardRing { kind: TapKind::PTap, enclosed: frame.body_ring, width: RING_WIDTH }.build()?;
        cell.place("body_ring", Rc::new(body), Transform::IDENTITY, &[("RING", self.body_net.as_str())]);
        let ntap = GuardRing { kind: TapKind::NTap, enclosed: frame.ntap_ring, width: RING_WIDTH }.build()?;
        cell.place("nwell_ring", Rc::new(ntap), Transform::IDENTITY, &[("RING", "NW")]);

        // WELLS
        let nwell = GuardRing { kind: TapKind::NTap, enclosed: frame.nwell_hole, width: NWELL_RING_WIDTH };
        for side in nwell.sides() {
            cell.rect(Layer::Nwell, side, Some("NW"));
        }
        cell.rect(Layer::Dnwell, frame.dnwell, Some("NW"));
        Ok(cell)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn square(side: Nm) -> Rc<Cell> {
        let mut contents = Cell::new(format!("block_{side}"));
        contents.port("B", Direction::Inout);
        contents.rect(Layer::Diff, Rect::new(0, 0, side, side), None);
        Rc::new(contents)
    }

    fn tub(side: Nm, body: &str) -> Result<Cell> {
        DnwTub { name: "tub".into(), contents: square(side), body_net: body.into() }.build()
    }

    #[test]
    fn latch_up_reach_of_the_body_ring() {
        let limit_side = 2 * (LU_2_NDIFF_TO_PTAP_MAX - BODY_MARGIN);
        assert_eq!(tub(limit_side, "B").unwrap_err().rule_name(), Some("LU.2.1"));
        assert!(tub(limit_side - 2 * GRID, "B").is_ok());
    }

    #[test]
    fn latch_up_reach_of_two_rows() {
        // two strips with a gap between them reach half as far as their box's half height
        let rows = |height: Nm| {
            let mut contents = Cell::new(format!("rows_{height}"));
            contents.port("B", Direction::Inout);
            contents.rect(Layer::Diff, Rect::new(0, 0, 40_000, height), None);
            contents.rect(Layer::Diff, Rect::new(0, height + 3000, 40_000, 2 * height + 3000), None);
            DnwTub { name: "tub".into(), contents: Rc::new(contents), body_net: "B".into() }.build()
        };
        let limit = LU_2_NDIFF_TO_PTAP_MAX - BODY_MARGIN;
        assert!(rows(12_500).is_ok());
        assert!(rows(limit - GRID).is_ok());
        assert_eq!(rows(limit).unwrap_err().rule_name(), Some("LU.2.1"));
    }

    #[test]
    fn reach_is_taken_from_the_nearer_side() {
        let ring = Rect::new(0, 0, 100, 60);
        assert_eq!(reach_to_ring(&Rect::new(10, 10, 20, 50), &ring), 20);
        assert_eq!(reach_to_ring(&Rect::new(40, 0, 60, 5), &ring), 5);
        assert_eq!(reach_to_ring(&Rect::new(0, 25, 100, 35), &ring), 30);
    }

    #[test]
    fn body_net_must_be_a_port() {
        assert!(matches!(tub(5000, "VSS"), Err(Error::View(_))));
    }

    #[test]
    fn deep_nwell_overlaps_the_nwell_ring_as_nwell_5a_asks() {
        let frame = TubFrame::around(Rect::new(0, 0, 5000, 5000));
        assert_eq!(frame.outer.x0, frame.dnwell.x0 - NWELL_5A_OUTSIDE_DNWELL);
        assert!(frame.nwell_hole.x0 - frame.dnwell.x0 >= NWELL_6_INSIDE_DNWELL);
    }
}
