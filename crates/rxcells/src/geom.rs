/// Length in nanometres
pub type Nm = i64;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Rect {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    /// Rectangle of a given size centred on a point
    pub fn centred(cx: Nm, cy: Nm, width: Nm, height: Nm) -> Rect {
        Rect::new(cx - width / 2, cy - height / 2, cx - width / 2 + width, cy - height / 2 + height)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    pub fn centre(&self) -> (Nm, Nm) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grow(&self, by: Nm) -> Rect {
        self.grow_xy(by, by)
    }

    pub fn grow_xy(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn shift(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }
}

/// Placement of a child cell: an optional mirror, then a shift
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Transform {
    pub mirror_x: bool, // y becomes -y, as GDS reflection about the x axis
    pub dx: Nm,
    pub dy: Nm,
}

impl Transform {
    pub const IDENTITY: Transform = Transform { mirror_x: false, dx: 0, dy: 0 };

    pub fn shift(dx: Nm, dy: Nm) -> Transform {
        Transform { mirror_x: false, dx, dy }
    }

    pub fn apply(&self, rect: &Rect) -> Rect {
        let (y0, y1) = if self.mirror_x { (-rect.y1, -rect.y0) } else { (rect.y0, rect.y1) };
        Rect::new(rect.x0 + self.dx, y0 + self.dy, rect.x1 + self.dx, y1 + self.dy)
    }

    /// This transform applied after `inner`
    pub fn compose(&self, inner: &Transform) -> Transform {
        let inner_dy = if self.mirror_x { -inner.dy } else { inner.dy };
        Transform {
            mirror_x: self.mirror_x ^ inner.mirror_x,
            dx: self.dx + inner.dx,
            dy: self.dy + inner_dy,
        }
    }
}

/// Micrometres as written in SPICE and LEF, without trailing zeros
pub fn um(value: Nm) -> String {
    let sign = if value < 0 { "-" } else { "" };
    let magnitude = value.unsigned_abs();
    let whole = magnitude / 1000;
    let fraction = magnitude % 1000;
    if fraction == 0 {
        format!("{sign}{whole}")
    } else {
        let digits = format!("{fraction:03}");
        format!("{sign}{whole}.{}", digits.trim_end_matches('0'))
    }
}

/// Nanometres from micrometres, rounded to the nearest
pub fn from_um(value: f64) -> Nm {
    (value * 1000.0).round() as Nm
}

/// Square micrometres from square nanometres, to six decimals
pub fn um2(value: i64) -> String {
    let text = format!("{:.6}", value as f64 / 1e6);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    text.to_string()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn mirror_then_shift() {
        let rect = Rect::new(0, 10, 100, 30);
        let placed = Transform { mirror_x: true, dx: 5, dy: 100 }.apply(&rect);
        assert_eq!(placed, Rect::new(5, 70, 105, 90));
    }

    #[test]
    fn compose_matches_two_steps() {
        let rect = Rect::new(-40, 15, 60, 85);
        let inner = Transform { mirror_x: true, dx: 10, dy: 20 };
        let outer = Transform { mirror_x: true, dx: -3, dy: 7 };
        assert_eq!(outer.compose(&inner).apply(&rect), outer.apply(&inner.apply(&rect)));
    }

    #[test]
    fn micrometre_text() {
        assert_eq!(um(6250), "6.25");
        assert_eq!(um(150), "0.15");
        assert_eq!(um(-5), "-0.005");
        assert_eq!(um(100_000), "100");
        assert_eq!(um2(1_093_750), "1.09375");
    }
}
