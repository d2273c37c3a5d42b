use crate::cell::{Cell, Device, Direction};
use crate::error::{Error, Result};
use crate::geom::{Nm, Rect, Transform};
use crate::prims::mos::{draw_implants, strap_to_bus, Flavour, Row, RowGate};
use crate::rules::*;

/// Four matched transistors of a switched-transconductor quad.
///
/// The LOP row holds M1 (RFP to IFP) and M2 (RFN to IFN) as ABBA units of two fingers; the LON
/// row below it is its mirror image and holds M4 (RFN to IFP) and M3 (RFP to IFN) in the same
/// places, so every drain strip is shared with the strip facing it across the channel.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct SwitchQuad {
    pub flavour: Flavour,
    pub finger_w: Nm,
    pub l: Nm,
    pub fingers: u32, // per device
    pub dummies: bool,
}

const ROW_OFFSET: Nm = 1550; // channel centre to a row's diffusion
const STRAP_OFFSET: Nm = 600; // row end to the centre of a met3 gate strap
const BUS_OVERHANG: Nm = 900; // buses run this far past the row ends
const STRAP_WIDTH: Nm = 400;
const _: () = assert!(STRAP_WIDTH >= MET3_1_WIDTH && STRAP_WIDTH >= VIA2_1A_SIZE + 2 * MET3_4_VIA2_ENCLOSURE);

/// Device index of each two-finger unit along a row, ABBA repeated
fn unit_pattern(units_per_device: u32, first: usize, second: usize) -> Vec<usize> {
    let mut out = Vec::new();
    for _ in 0..units_per_device / 2 {
        out.extend([first, second, second, first]);
    }
    out
}

impl SwitchQuad {
    pub fn name(&self) -> String {
        let short = self.flavour.model().trim_start_matches("sky130_fd_pr__");
        format!("rx_quad_{short}_w{}_l{}_f{}", self.finger_w, self.l, self.fingers)
    }

    pub fn check(&self) -> Result<()> {
        self.flavour.check_size(self.finger_w, self.l, self.fingers)?;
        if !self.fingers.is_multiple_of(4) {
            return Err(Error::rule(
                "centroid.abba",
                format!("{} fingers a device cannot form ABBA units of two fingers (needs a multiple of 4)", self.fingers),
            ));
        }
        if self.flavour != Flavour::NfetLvt {
            return Err(Error::rule(
                "flavour.drawn",
                format!("the switch quad is drawn in nfet_01v8_lvt only, not {}", self.flavour.model()),
            ));
        }
        Ok(())
    }

    fn device(&self, name: &str, terminals: [&str; 4], nf: u32) -> Device {
        self.flavour.device(name, terminals, self.finger_w, self.l, nf)
    }

    /// Strips and gates of one row; `source` is the row's LO net
    fn row(&self, units: &[usize], source: &str, drains: &[&str; 4], dummy: Option<usize>, last_dummy: Option<usize>) -> Row {
        let mut strips = Vec::new();
        let mut gates = Vec::new();
        if let Some(device) = dummy {
            strips.push(source.to_string());
            gates.push(RowGate { device, dummy: true });
        }
        strips.push(source.to_string());
        for &device in units {
            gates.push(RowGate { device, dummy: false });
            strips.push(drains[device].to_string());
            gates.push(RowGate { device, dummy: false });
            strips.push(source.to_string());
        }
        if let Some(device) = last_dummy {
            gates.push(RowGate { device, dummy: true });
            strips.push(source.to_string());
        }
        Row { flavour: self.flavour, w: self.finger_w, l: self.l, strips, gates }
    }

    pub fn build(&self) -> Result<Cell> {
        self.check()?;
        let nf = self.fingers;
        let mut devices = vec![
            self.device("M1", ["IFP", "RFP", "LOP", "B"], nf),
            self.device("M2", ["IFN", "RFN", "LOP", "B"], nf),
            self.device("M3", ["IFN", "RFP", "LON", "B"], nf),
            self.device("M4", ["IFP", "RFN", "LON", "B"], nf),
        ];
        let (lop_dummies, lon_dummies) = if self.dummies {
            devices.push(self.device("MD1", ["LOP", "LOP", "LOP", "B"], 1));
            devices.push(self.device("MD2", ["LOP", "LOP", "LOP", "B"], 1));
            devices.push(self.device("MD3", ["LON", "LON", "LON", "B"], 1));
            devices.push(self.device("MD4", ["LON", "LON", "LON", "B"], 1));
            ((Some(4), Some(5)), (Some(6), Some(7)))
        } else {
            ((None, None), (None, None))
        };
        let drains = ["IFP", "IFN", "IFN", "IFP"];
        let units_per_device = nf / 2;
        let top_units = unit_pattern(units_per_device, 0, 1);
        let bottom_units: Vec<usize> = top_units.iter().map(|&d| if d == 0 { 3 } else { 2 }).collect();
        let top = self.row(&top_units, "LOP", &drains, lop_dummies.0, lop_dummies.1);
        let bottom = self.row(&bottom_units, "LON", &drains, lon_dummies.0, lon_dummies.1);
        top.diffusion_parasitics(&mut devices)?;
        bottom.diffusion_parasitics(&mut devices)?;

        let mut cell = Cell::new(self.name());
        for (name, direction) in [
            ("RFP", Direction::Input),
            ("RFN", Direction::Input),
            ("LOP", Direction::Input),
            ("LON", Direction::Input),
            ("IFP", Direction::Output),
            ("IFN", Direction::Output),
            ("B", Direction::Inout),
        ] {
            cell.port(name, direction);
        }
        let gate_nets: Vec<String> = devices.iter().map(|d| d.terminals[1].clone()).collect();
        let length = top.length();

        // CHANNEL BUSES
        let bus = |centre: Nm| {
            Rect::new(-BUS_OVERHANG, centre - BUS_WIDTH / 2, length + BUS_OVERHANG, centre + BUS_WIDTH / 2)
        };
        let pitch = BUS_WIDTH + BUS_SPACE;
        let channel = [("LOP", bus(3 * pitch / 2)), ("IFP", bus(pitch / 2)), ("IFN", bus(-pitch / 2)), ("LON", bus(-3 * pitch / 2))];
        if channel[0].1.y1 + POLY_8_ENDCAP > ROW_OFFSET {
            return Err(Error::View("channel buses reach the rows".into()));
        }
        for (net, rect) in channel {
            cell.rect(Layer::Met2, rect, Some(net));
            cell.pin(net, Layer::Met2, rect);
        }
        let channel_bus = |net: &str| channel.iter().find(|(n, _)| *n == net).map(|(_, r)| *r).unwrap();

        // ROWS
        // RFP takes the inner bus of the top row and the outer one of the bottom row, so that both
        // gate nets see the same wiring to the rows and to the body ring.
        let mut gate_buses = Vec::new();
        for (row, place, rfp_inner) in [
            (&top, Transform::shift(0, ROW_OFFSET), true),
            (&bottom, Transform { mirror_x: true, dx: 0, dy: -ROW_OFFSET }, false),
        ] {
            let drawn = row.layout(&gate_nets);
            for shape in &drawn.shapes {
                cell.rect(shape.layer, place.apply(&shape.rect), shape.net.as_deref());
            }
            let inner_y0 = drawn.head_top + BUS_SPACE;
            let inner = place.apply(&Rect::new(-BUS_OVERHANG, inner_y0, length + BUS_OVERHANG, inner_y0 + BUS_WIDTH));
            let outer = place.apply(&Rect::new(
                -BUS_OVERHANG,
                inner_y0 + BUS_WIDTH + BUS_SPACE,
                length + BUS_OVERHANG,
                inner_y0 + 2 * BUS_WIDTH + BUS_SPACE,
            ));
            let (rfp_bus, rfn_bus) = if rfp_inner { (inner, outer) } else { (outer, inner) };
            cell.rect(Layer::Met2, rfp_bus, Some("RFP"));
            cell.rect(Layer::Met2, rfn_bus, Some("RFN"));
            gate_buses.push((rfp_bus, rfn_bus));
            for (index, gate) in row.gates.iter().enumerate() {
                let Some(met1) = drawn.head_met1[index] else { continue };
                let net = &gate_nets[gate.device];
                let target = if net == "RFP" { rfp_bus } else { rfn_bus };
                strap_to_bus(&mut cell, place.apply(&met1), target, net);
            }
            for (index, net) in row.strips.iter().enumerate() {
                strap_to_bus(&mut cell, place.apply(&drawn.sd_met1[index]), channel_bus(net), net);
            }
            draw_implants(&mut cell, self.flavour, place.apply(&drawn.diff));
        }

        // GATE STRAPS
        for (net, x_centre, pick) in [("RFP", -STRAP_OFFSET, 0usize), ("RFN", length + STRAP_OFFSET, 1usize)] {
            let (upper, lower) = if pick == 0 { (gate_buses[0].0, gate_buses[1].0) } else { (gate_buses[0].1, gate_buses[1].1) };
            let strap = Rect::new(x_centre - STRAP_WIDTH / 2, lower.y0, x_centre + STRAP_WIDTH / 2, upper.y1);
            cell.rect(Layer::Met3, strap, Some(net));
            for bus in [upper, lower] {
                let (_, y) = bus.centre();
                cell.rect(Layer::Via2, Rect::centred(x_centre, y, VIA2_1A_SIZE, VIA2_1A_SIZE), Some(net));
            }
            cell.pin(net, Layer::Met3, strap);
        }

        cell.devices = devices;
        cell.dedup();
        Ok(cell)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn quad(fingers: u32) -> SwitchQuad {
        SwitchQuad { flavour: Flavour::NfetLvt, finger_w: 6250, l: 150, fingers, dummies: true }
    }

    #[test]
    fn abba_needs_multiples_of_four() {
        assert!(quad(4).build().is_ok());
        assert_eq!(quad(6).build().unwrap_err().rule_name(), Some("centroid.abba"));
        assert_eq!(quad(0).build().unwrap_err().rule_name(), Some("fingers"));
    }

    #[test]
    fn pattern_is_abba() {
        assert_eq!(unit_pattern(4, 0, 1), vec![0, 1, 1, 0, 0, 1, 1, 0]);
    }

    #[test]
    fn four_devices_and_dummies() {
        let cell = quad(16).build().unwrap();
        let names: Vec<&str> = cell.devices.iter().map(|d| d.name.as_str()).collect();
        assert_eq!(names, ["M1", "M2", "M3", "M4", "MD1", "MD2", "MD3", "MD4"]);
        for device in &cell.devices[..4] {
            assert_eq!(device.w, 100_000);
            assert_eq!(device.nf, 16);
        }
        // equal diffusion on both sides of the quad
        let m1 = &cell.devices[0];
        for other in &cell.devices[1..4] {
            assert_eq!((other.ad, other.as_), (m1.ad, m1.as_));
        }
    }

    #[test]
    fn front_end_symmetric_about_both_axes() {
        use crate::rules::Layer::*;
        let cell = quad(8).build().unwrap();
        let front_end = [Diff, Poly, Licon, Li, Nsdm, Lvtn, Npc];
        let bbox = cell.bbox_of(&[Diff]).unwrap();
        let flip = |r: &Rect, about_x: bool| {
            if about_x {
                Rect::new(r.x0, -r.y1, r.x1, -r.y0)
            } else {
                Rect::new(bbox.x0 + bbox.x1 - r.x1, r.y0, bbox.x0 + bbox.x1 - r.x0, r.y1)
            }
        };
        let mut shapes: Vec<(Layer, Rect)> =
            cell.shapes.iter().filter(|s| front_end.contains(&s.layer)).map(|s| (s.layer, s.rect)).collect();
        shapes.sort();
        shapes.dedup();
        for about_x in [true, false] {
            let mut mirrored: Vec<(Layer, Rect)> = shapes.iter().map(|(layer, r)| (*layer, flip(r, about_x))).collect();
            mirrored.sort();
            assert_eq!(shapes, mirrored, "mirror about the {} axis", if about_x { "x" } else { "y" });
        }
    }
}
