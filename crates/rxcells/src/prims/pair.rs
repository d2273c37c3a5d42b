use std::rc::Rc;

use crate::cell::{Cell, Direction, Pin};
use crate::error::{Error, Result};
use crate::geom::{Nm, Rect, Transform};
use crate::rules::*;

/// A matched element that a CentroidPair repeats. Its cell has a port for each terminal and B for
/// the body, and a horizontal met2 pin for every terminal bus it brings out.
pub trait PairUnit {
    fn name(&self) -> String;
    fn terminals(&self) -> Vec<&'static str>;
    fn build(&self) -> Result<Cell>;
    /// Clear space between the boxes of two units side by side
    fn spacing(&self) -> Nm;
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Arrangement {
    Abba,     // one row: A B B A
    CrossTwo, // two rows: A B over B A
}

/// Two matched sides A and B of a unit, common-centroid, with a dummy unit at each row end whose
/// terminals are all tied to the body. Each side's nets run on a met2 track in a channel below the
/// row (Abba) or between the rows (CrossTwo), reached from the units by met3 stubs.
#[derive(Clone, Debug)]
pub struct CentroidPair<U: PairUnit> {
    pub name: String,
    pub unit: U,
    pub arrangement: Arrangement,
    pub units_a: u32,
    pub units_b: u32,
    pub dummies: bool,
}

const CHANNEL_GAP: Nm = 500; // unit box to the nearest channel track
const TRACK_OVERHANG: Nm = 600;
const STUB_WIDTH: Nm = 340;
const STUB_SPACE: Nm = 300;
const STUB_END_MARGIN: Nm = 300; // bus end to the nearest stub centre
const _: () = assert!(STUB_WIDTH >= MET3_1_WIDTH && STUB_WIDTH >= VIA2_1A_SIZE + 2 * MET3_4_VIA2_ENCLOSURE);
const _: () = assert!(STUB_END_MARGIN >= VIA2_1A_SIZE / 2 + VIA2_5_ENCLOSURE_ONE_DIR);
const _: () = assert!(CHANNEL_GAP >= MET2_2_SPACE);

/// Net of a unit terminal on side A or B, as the pair names its ports
pub fn side_net(terminal: &str, side: char) -> String {
    format!("{terminal}{side}")
}

impl<U: PairUnit> CentroidPair<U> {
    pub fn net_names(&self) -> Vec<String> {
        let terminals = self.unit.terminals();
        let mut nets: Vec<String> = terminals.iter().map(|t| side_net(t, 'A')).collect();
        nets.extend(terminals.iter().map(|t| side_net(t, 'B')));
        nets
    }

    pub fn check(&self) -> Result<()> {
        if self.units_a != self.units_b {
            return Err(Error::rule(
                "centroid.sides",
                format!("{}: side A has {} units and side B {}", self.name, self.units_a, self.units_b),
            ));
        }
        let per_pattern = 2; // A B B A, or A B over B A
        if self.units_a == 0 || !self.units_a.is_multiple_of(per_pattern) {
            return Err(Error::rule(
                "centroid.units",
                format!(
                    "{}: {} units a side do not fill whole {:?} patterns of {per_pattern}",
                    self.name, self.units_a, self.arrangement
                ),
            ));
        }
        Ok(())
    }

    /// Sides of the units along each row, None for a dummy
    pub fn rows(&self) -> Vec<Vec<Option<char>>> {
        let dummy = |row: Vec<Option<char>>| {
            if self.dummies {
                let mut out = vec![None];
                out.extend(row);
                out.push(None);
                out
            } else {
                row
            }
        };
        let repeats = self.units_a as usize / 2;
        match self.arrangement {
            Arrangement::Abba => {
                let row = (0..repeats).flat_map(|_| [Some('A'), Some('B'), Some('B'), Some('A')]).collect();
                vec![dummy(row)]
            }
            Arrangement::CrossTwo => {
                let top = (0..repeats).flat_map(|_| [Some('A'), Some('B')]).collect();
                let bottom = (0..repeats).flat_map(|_| [Some('B'), Some('A')]).collect();
                vec![dummy(top), dummy(bottom)]
            }
        }
    }

    pub fn build(&self) -> Result<Cell> {
        self.check()?;
        let unit = Rc::new(self.unit.build()?);
        let unit_box = unit.bbox().ok_or_else(|| Error::View(format!("unit {} is empty", unit.name)))?;
        let terminals = self.unit.terminals();
        let buses: Vec<Pin> = unit.flat_pins().into_iter().filter(|pin| pin.layer == Layer::Met2).collect();
        let mut nets = self.net_names();
        if self.dummies || buses.iter().any(|bus| bus.net == "B") {
            nets.push("B".to_string());
        }

        // STUB PLACES IN A UNIT
        for terminal in &terminals {
            if !buses.iter().any(|bus| bus.net == *terminal) {
                return Err(Error::View(format!("unit {} has no met2 bus for {terminal}", unit.name)));
            }
        }
        let span = (
            buses.iter().map(|bus| bus.rect.x0).max().unwrap() + STUB_END_MARGIN,
            buses.iter().map(|bus| bus.rect.x1).min().unwrap() - STUB_END_MARGIN,
        );
        // Two rows face each other across the channel, so their stubs take alternate places.
        let rows_count: Nm = if self.arrangement == Arrangement::CrossTwo { 2 } else { 1 };
        let pitch = STUB_WIDTH + STUB_SPACE;
        let places = buses.len() as Nm * rows_count;
        if (span.1 - span.0) < (places - 1) * pitch {
            return Err(Error::rule(
                "pair.stubs",
                format!("unit {} is too narrow for {places} met3 stubs at a {pitch} nm pitch", unit.name),
            ));
        }
        let step = if places > 1 { ((span.1 - span.0) / (places - 1)).div_euclid(GRID) * GRID } else { 0 };
        let first = if places > 1 { span.0 } else { ((span.0 + span.1) / 2).div_euclid(GRID) * GRID };
        let stub_x = |row: usize, bus: usize| first + (bus as Nm * rows_count + row as Nm) * step;

        // CHANNEL
        let rows = self.rows();
        let columns = rows[0].len() as Nm;
        let unit_pitch = unit_box.width() + self.unit.spacing();
        let row_length = columns * unit_pitch - self.unit.spacing();
        let track_pitch = BUS_WIDTH + BUS_SPACE;
        let channel = 2 * CHANNEL_GAP + nets.len() as Nm * track_pitch - BUS_SPACE;
        let tracks: Vec<Rect> = (0..nets.len() as Nm)
            .map(|k| {
                let y1 = -CHANNEL_GAP - k * track_pitch;
                Rect::new(-TRACK_OVERHANG, y1 - BUS_WIDTH, row_length + TRACK_OVERHANG, y1)
            })
            .collect();

        let mut cell = Cell::new(self.name.clone());
        for net in self.net_names() {
            cell.port(&net, Direction::Inout);
        }
        cell.port("B", Direction::Inout);
        for (net, track) in nets.iter().zip(&tracks) {
            cell.rect(Layer::Met2, *track, Some(net));
            cell.pin(net, Layer::Met2, *track);
        }

        // UNITS AND STUBS
        for (row_index, row) in rows.iter().enumerate() {
            for (column, side) in row.iter().enumerate() {
                let x = column as Nm * unit_pitch - unit_box.x0;
                let place = if row_index == 0 {
                    Transform::shift(x, -unit_box.y0)
                } else {
                    Transform { mirror_x: true, dx: x, dy: -channel + unit_box.y0 }
                };
                let connect = |terminal: &str| match side {
                    Some(side) => side_net(terminal, *side),
                    None => "B".to_string(),
                };
                let mut connections: Vec<(String, String)> =
                    terminals.iter().map(|t| (t.to_string(), connect(t))).collect();
                connections.push(("B".into(), "B".into()));
                let name = match side {
                    Some(side) => format!("{side}{row_index}_{column}"),
                    None => format!("D{row_index}_{column}"),
                };
                let pairs: Vec<(&str, &str)> = connections.iter().map(|(a, b)| (a.as_str(), b.as_str())).collect();
                cell.place(&name, unit.clone(), place, &pairs);

                for (bus_index, bus) in buses.iter().enumerate() {
                    let net = if bus.net == "B" { "B".to_string() } else { connect(&bus.net) };
                    let track = tracks[nets.iter().position(|n| *n == net).expect("every unit net has a track")];
                    let bus_rect = place.apply(&bus.rect);
                    let stub_centre = stub_x(row_index, bus_index) + x;
                    let (_, bus_y) = bus_rect.centre();
                    let (_, track_y) = track.centre();
                    let stub_rect = Rect::new(
                        stub_centre - STUB_WIDTH / 2,
                        bus_y.min(track_y) - STUB_WIDTH / 2,
                        stub_centre + STUB_WIDTH / 2,
                        bus_y.max(track_y) + STUB_WIDTH / 2,
                    );
                    cell.rect(Layer::Met3, stub_rect, Some(&net));
                    for y in [bus_y, track_y] {
                        let via_y0 = (y - VIA2_1A_SIZE / 2).div_euclid(GRID) * GRID;
                        let via_x0 = (stub_centre - VIA2_1A_SIZE / 2).div_euclid(GRID) * GRID;
                        cell.rect(
                            Layer::Via2,
                            Rect::new(via_x0, via_y0, via_x0 + VIA2_1A_SIZE, via_y0 + VIA2_1A_SIZE),
                            Some(&net),
                        );
                    }
                }
            }
        }
        cell.dedup();
        Ok(cell)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::prims::mos::MosCap;
    use crate::prims::{Flavour, Mos};

    fn pair(arrangement: Arrangement, units_a: u32, units_b: u32) -> CentroidPair<Mos> {
        CentroidPair {
            name: "pair".into(),
            unit: Mos { flavour: Flavour::NfetLvt, finger_w: 2000, l: 500, nf: 4 },
            arrangement,
            units_a,
            units_b,
            dummies: true,
        }
    }

    #[test]
    fn sides_of_unequal_unit_count() {
        assert_eq!(pair(Arrangement::Abba, 2, 4).check().unwrap_err().rule_name(), Some("centroid.sides"));
        assert_eq!(pair(Arrangement::Abba, 4, 2).check().unwrap_err().rule_name(), Some("centroid.sides"));
        assert!(pair(Arrangement::Abba, 4, 4).check().is_ok());
        assert_eq!(pair(Arrangement::CrossTwo, 3, 3).check().unwrap_err().rule_name(), Some("centroid.units"));
    }

    #[test]
    fn unit_too_narrow_for_its_stubs() {
        // a native unit of 4 fingers at L = 0.5 um leaves 3150 nm for six stubs on a 640 nm pitch
        let native = |nf| CentroidPair {
            name: "pair".into(),
            unit: Mos { flavour: Flavour::NfetNative, finger_w: 5000, l: 500, nf },
            arrangement: Arrangement::CrossTwo,
            units_a: 2,
            units_b: 2,
            dummies: true,
        };
        assert_eq!(native(4).build().unwrap_err().rule_name(), Some("pair.stubs"));
        assert!(native(5).build().is_ok());
    }

    #[test]
    fn capacitor_bottom_reaches_a_body_track_without_dummies() {
        let pair = CentroidPair {
            name: "pair".into(),
            unit: MosCap { finger_w: 2000, l: 900, nf: 4 },
            arrangement: Arrangement::Abba,
            units_a: 2,
            units_b: 2,
            dummies: false,
        };
        let cell = pair.build().unwrap();
        assert!(cell.pins.iter().any(|pin| pin.net == "B" && pin.layer == Layer::Met2));
        assert_eq!(cell.instances.len(), 4);
    }

    #[test]
    fn patterns_share_one_centroid() {
        for (arrangement, units) in
            [(Arrangement::Abba, 2), (Arrangement::Abba, 4), (Arrangement::CrossTwo, 2), (Arrangement::CrossTwo, 4)]
        {
            let rows = pair(arrangement, units, units).rows();
            let centroid = |side: char| {
                let (mut sum_x, mut sum_y, mut count) = (0.0, 0.0, 0.0);
                for (y, row) in rows.iter().enumerate() {
                    for (x, unit) in row.iter().enumerate() {
                        if *unit == Some(side) {
                            sum_x += x as f64;
                            sum_y += y as f64;
                            count += 1.0;
                        }
                    }
                }
                assert_eq!(count, units as f64);
                (sum_x / count, sum_y / count)
            };
            assert_eq!(centroid('A'), centroid('B'), "{arrangement:?} {units}");
            for row in &rows {
                assert_eq!(row.first(), Some(&None));
                assert_eq!(row.last(), Some(&None));
            }
        }
    }
}
