use crate::cell::{Cell, Direction};
use crate::error::{Error, Result};
use crate::geom::{Nm, Rect};
use crate::rules::*;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TapKind {
    PTap, // p+ to the substrate or an isolated p-well
    NTap, // n+ in an n-well, which the caller draws
}

/// A closed tap ring round a clear box, contacted along every side, strapped in li and met1
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct GuardRing {
    pub kind: TapKind,
    pub enclosed: Rect,
    pub width: Nm,
}

/// Narrowest ring that holds a contact row with licon.7 on both sides
pub const MIN_RING_WIDTH: Nm = LICON_1_SIZE + 2 * LICON_7_TAP_ENCLOSURE_ONE_DIR;
const _: () = assert!(MIN_RING_WIDTH + 2 * NSD_5A_ENCLOSURE >= NSDM_2_WIDTH);
const _: () = assert!(MIN_RING_WIDTH >= MCON_1_SIZE + 2 * MET1_4_MCON_ENCLOSURE);

impl GuardRing {
    pub fn name(&self) -> String {
        let kind = match self.kind {
            TapKind::PTap => "p",
            TapKind::NTap => "n",
        };
        format!(
            "rx_ring_{kind}_{}x{}_w{}",
            self.enclosed.width(),
            self.enclosed.height(),
            self.width
        )
    }

    /// The four sides, the horizontal ones owning the corners
    pub fn sides(&self) -> [Rect; 4] {
        let inner = self.enclosed;
        let outer = inner.grow(self.width);
        [
            Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
            Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
            Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
            Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
        ]
    }

    pub fn outer(&self) -> Rect {
        self.enclosed.grow(self.width)
    }

    pub fn build(&self) -> Result<Cell> {
        if self.width < MIN_RING_WIDTH {
            return Err(Error::rule(
                "licon.7",
                format!("ring width {} nm is under {MIN_RING_WIDTH} nm (contact plus tap enclosure)", self.width),
            ));
        }
        if !on_grid(self.width) || ![self.enclosed.x0, self.enclosed.y0, self.enclosed.x1, self.enclosed.y1].iter().all(|v| on_grid(*v)) {
            return Err(Error::rule("x.1b", "ring off the 5 nm grid"));
        }
        let min_side = 2 * MCON_1_SIZE + MCON_2_SPACE;
        if self.enclosed.width() < min_side || self.enclosed.height() < min_side {
            return Err(Error::rule("difftap.3", "enclosed box too small for a contacted ring"));
        }
        let mut cell = Cell::new(self.name());
        cell.port("RING", Direction::Inout);
        let implant = match self.kind {
            TapKind::PTap => Layer::Psdm,
            TapKind::NTap => Layer::Nsdm,
        };
        let net = Some("RING");
        let implant_ring = GuardRing {
            kind: self.kind,
            enclosed: self.enclosed.grow(-NSD_5A_ENCLOSURE),
            width: self.width + 2 * NSD_5A_ENCLOSURE,
        };
        for side in implant_ring.sides() {
            cell.rect(implant, side, None);
        }
        for side in self.sides() {
            cell.rect(Layer::Tap, side, net);
            cell.rect(Layer::Li, side, net);
            cell.rect(Layer::Met1, side, net);
        }

        // CONTACT ROWS
        let inner = self.enclosed;
        let outer = self.outer();
        let half = self.width / 2;
        let mid_bottom = inner.y0 - half;
        let mid_top = inner.y1 + half;
        let mid_left = inner.x0 - half;
        let mid_right = inner.x1 + half;
        let along_x = (outer.x0 + LICON_7_TAP_ENCLOSURE_ONE_DIR, outer.x1 - LICON_7_TAP_ENCLOSURE_ONE_DIR);
        let along_y = (inner.y0 + LICON_2_SPACE, inner.y1 - LICON_2_SPACE);
        for (layer, size, space) in [
            (Layer::Licon, LICON_1_SIZE, LICON_2_SPACE),
            (Layer::Mcon, MCON_1_SIZE, MCON_2_SPACE),
        ] {
            for centre in [mid_bottom, mid_top] {
                for x in spread(along_x, size, space) {
                    cell.rect(layer, Rect::new(x, centre - size / 2, x + size, centre - size / 2 + size), net);
                }
            }
            for centre in [mid_left, mid_right] {
                for y in spread(along_y, size, space) {
                    cell.rect(layer, Rect::new(centre - size / 2, y, centre - size / 2 + size, y + size), net);
                }
            }
        }
        Ok(cell)
    }
}

/// Start points of as many cuts as fit in a span, centred, on the grid
pub fn spread(span: (Nm, Nm), size: Nm, space: Nm) -> Vec<Nm> {
    let length = span.1 - span.0;
    if length < size {
        return Vec::new();
    }
    let count = (length - size) / (size + space) + 1;
    let used = count * size + (count - 1) * space;
    let start = span.0 + ((length - used) / 2).div_euclid(GRID) * GRID;
    (0..count).map(|k| start + k * (size + space)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ring(width: Nm) -> GuardRing {
        GuardRing { kind: TapKind::PTap, enclosed: Rect::new(0, 0, 5000, 3000), width }
    }

    #[test]
    fn width_limit() {
        assert!(ring(MIN_RING_WIDTH).build().is_ok());
        assert_eq!(ring(MIN_RING_WIDTH - GRID).build().unwrap_err().rule_name(), Some("licon.7"));
    }

    #[test]
    fn closed_and_contacted_on_every_side() {
        let guard = ring(410);
        let cell = guard.build().unwrap();
        let taps: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == Layer::Tap).map(|s| s.rect).collect();
        assert_eq!(taps.len(), 4);
        // corners are covered by the horizontal sides, which meet the vertical ones edge to edge
        assert_eq!(taps[0].y1, taps[2].y0);
        assert_eq!(taps[1].y0, taps[3].y1);
        for side in guard.sides() {
            let contacts = cell
                .shapes
                .iter()
                .filter(|s| s.layer == Layer::Licon && side.contains(&s.rect))
                .count();
            assert!(contacts >= 2, "side {side:?} has {contacts} contacts");
        }
    }

    #[test]
    fn spread_centres_cuts() {
        assert_eq!(spread((0, 510), 170, 170), vec![0, 340]);
        assert_eq!(spread((0, 600), 170, 170), vec![45, 385]);
        assert!(spread((0, 100), 170, 170).is_empty());
    }
}
