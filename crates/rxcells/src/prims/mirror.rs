use crate::cell::{Cell, Device, Direction};
use crate::error::{Error, Result};
use crate::geom::{Nm, Rect};
use crate::prims::mos::{draw_implants, strap_to_bus, Flavour, Row, RowGate};
use crate::rules::*;

/// What the devices' bulk terminal sits in
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Bulk {
    Substrate,
    Nwell, // a pFET's own n-well, biased through port B
    Tub,   // the body of a DnwTub
}

/// A reference and k outputs of one unit (finger_w, l, fingers), in one row.
///
/// Fingers come in pairs about a drain strip, and adjacent pairs share a source strip. The pairs
/// are placed mirror-symmetric about the row centre, so every output shares the reference's
/// centroid, and every device runs half its fingers each way. One dummy gate ends each side.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct CurrentMirror {
    pub flavour: Flavour,
    pub finger_w: Nm,
    pub l: Nm,
    pub fingers: u32,     // per unit
    pub ratios: Vec<u32>, // output sizes in units; the reference is one unit
    pub bulk: Bulk,
}

const BUS_OVERHANG: Nm = 900;
const STRAP_OFFSET: Nm = 600; // row start to the centre of the met3 diode strap
const STRAP_WIDTH: Nm = 400;
const _: () = assert!(STRAP_WIDTH >= MET3_1_WIDTH && STRAP_WIDTH >= VIA2_1A_SIZE + 2 * MET3_4_VIA2_ENCLOSURE);
const _: () = assert!(BUS_OVERHANG >= STRAP_OFFSET + VIA2_1A_SIZE / 2 + VIA2_5_ENCLOSURE_ONE_DIR);

/// Device index of each finger pair along the row, mirror-symmetric about its centre.
/// At most one device may have an odd pair count, and it takes the centre pair.
pub fn symmetric_pattern(pairs: &[u32]) -> Result<Vec<usize>> {
    let odd: Vec<usize> = (0..pairs.len()).filter(|&i| pairs[i] % 2 == 1).collect();
    if odd.len() > 1 {
        return Err(Error::rule(
            "centroid.mirror",
            format!("finger pairs {pairs:?}: more than one device has an odd count, so they cannot share one centroid"),
        ));
    }
    let halves: Vec<u32> = pairs.iter().map(|p| p / 2).collect();
    let half_total: u32 = halves.iter().sum();

    // spread each device's half evenly along the half row, largest deficit first
    let mut placed = vec![0u32; pairs.len()];
    let mut half = Vec::new();
    for slot in 1..=half_total {
        let deficit = |i: usize| halves[i] as f64 * slot as f64 / half_total as f64 - placed[i] as f64;
        let pick = (0..pairs.len())
            .filter(|&i| placed[i] < halves[i])
            .max_by(|&a, &b| deficit(a).partial_cmp(&deficit(b)).unwrap().then(b.cmp(&a)))
            .expect("a device with pairs left");
        placed[pick] += 1;
        half.push(pick);
    }
    let mut row = half.clone();
    row.extend(odd.first());
    row.extend(half.iter().rev());
    Ok(row)
}

impl CurrentMirror {
    pub fn name(&self) -> String {
        let short = self.flavour.model().trim_start_matches("sky130_fd_pr__");
        let ratio: Vec<String> = self.ratios.iter().map(u32::to_string).collect();
        format!("rx_mirror_{short}_w{}_l{}_f{}_1to{}", self.finger_w, self.l, self.fingers, ratio.join("to"))
    }

    pub fn output_names(&self) -> Vec<String> {
        (1..=self.ratios.len()).map(|k| format!("OUT{k}")).collect()
    }

    pub fn check(&self) -> Result<()> {
        self.flavour.check_size(self.finger_w, self.l, self.fingers)?;
        if self.ratios.is_empty() {
            return Err(Error::rule("mirror.ratio", "a mirror needs at least one output"));
        }
        if let Some(k) = self.ratios.iter().position(|&r| r == 0) {
            return Err(Error::rule("mirror.ratio", format!("output {} has a ratio of zero", k + 1)));
        }
        if !self.fingers.is_multiple_of(2) {
            return Err(Error::rule(
                "mirror.pairs",
                format!("{} fingers a unit cannot form pairs about a drain (needs an even count)", self.fingers),
            ));
        }
        let bulk_fits = match self.bulk {
            Bulk::Nwell => self.flavour.is_p(),
            Bulk::Substrate | Bulk::Tub => !self.flavour.is_p(),
        };
        if !bulk_fits {
            return Err(Error::rule("mirror.bulk", format!("{} cannot sit in {:?}", self.flavour.model(), self.bulk)));
        }
        symmetric_pattern(&self.pairs())?;
        Ok(())
    }

    fn pairs(&self) -> Vec<u32> {
        let per_unit = self.fingers / 2;
        std::iter::once(per_unit).chain(self.ratios.iter().map(|r| r * per_unit)).collect()
    }

    fn device(&self, name: &str, terminals: [&str; 4], nf: u32) -> Device {
        self.flavour.device(name, terminals, self.finger_w, self.l, nf)
    }

    pub fn build(&self) -> Result<Cell> {
        self.check()?;
        let outputs = self.output_names();
        let drains: Vec<String> = std::iter::once("REF".to_string()).chain(outputs.iter().cloned()).collect();
        let pairs = self.pairs();
        let mut devices: Vec<Device> = drains
            .iter()
            .enumerate()
            .map(|(k, drain)| self.device(&format!("M{k}"), [drain, "REF", "S", "B"], 2 * pairs[k]))
            .collect();
        let dummy_first = devices.len();
        devices.push(self.device("MD1", ["S", "S", "S", "B"], 1));
        devices.push(self.device("MD2", ["S", "S", "S", "B"], 1));

        // ROW
        let pattern = symmetric_pattern(&pairs)?;
        let mut strips = vec!["S".to_string(), "S".to_string()];
        let mut gates = vec![RowGate { device: dummy_first, dummy: true }];
        for &device in &pattern {
            gates.push(RowGate { device, dummy: false });
            strips.push(drains[device].clone());
            gates.push(RowGate { device, dummy: false });
            strips.push("S".to_string());
        }
        gates.push(RowGate { device: dummy_first + 1, dummy: true });
        strips.push("S".to_string());
        let row = Row { flavour: self.flavour, w: self.finger_w, l: self.l, strips, gates };
        row.diffusion_parasitics(&mut devices)?;
        let gate_nets: Vec<String> = devices.iter().map(|d| d.terminals[1].clone()).collect();
        let drawn = row.layout(&gate_nets);

        let mut cell = Cell::new(self.name());
        cell.port("REF", Direction::Inout);
        for output in &outputs {
            cell.port(output, Direction::Output);
        }
        cell.port("S", Direction::Inout);
        cell.port("B", Direction::Inout);
        cell.shapes.extend(drawn.shapes.iter().cloned());
        draw_implants(&mut cell, self.flavour, drawn.diff);

        // BUSES
        let length = row.length();
        let bus = |y0: Nm| Rect::new(-BUS_OVERHANG, y0, length + BUS_OVERHANG, y0 + BUS_WIDTH);
        let gate_bus = bus(drawn.head_top + BUS_SPACE);
        let pitch = BUS_WIDTH + BUS_SPACE;
        let source_bus = bus(-POLY_8_ENDCAP - BUS_SPACE - BUS_WIDTH);
        let drain_buses: Vec<Rect> = (0..drains.len()).map(|k| source_bus.shift(0, -pitch * (k as Nm + 1))).collect();
        cell.rect(Layer::Met2, gate_bus, Some("REF"));
        cell.rect(Layer::Met2, source_bus, Some("S"));
        for (drain, rect) in drains.iter().zip(&drain_buses) {
            cell.rect(Layer::Met2, *rect, Some(drain));
        }
        for met1 in drawn.head_met1.iter().flatten() {
            strap_to_bus(&mut cell, *met1, gate_bus, "REF");
        }
        for (index, net) in row.strips.iter().enumerate() {
            let target =
                if net == "S" { source_bus } else { drain_buses[drains.iter().position(|d| d == net).unwrap()] };
            strap_to_bus(&mut cell, drawn.sd_met1[index], target, net);
        }

        // DIODE STRAP
        let strap =
            Rect::new(-STRAP_OFFSET - STRAP_WIDTH / 2, drain_buses[0].y0, -STRAP_OFFSET + STRAP_WIDTH / 2, gate_bus.y1);
        cell.rect(Layer::Met3, strap, Some("REF"));
        for target in [gate_bus, drain_buses[0]] {
            let (_, y) = target.centre();
            cell.rect(Layer::Via2, Rect::centred(-STRAP_OFFSET, y, VIA2_1A_SIZE, VIA2_1A_SIZE), Some("REF"));
        }

        // PINS
        cell.pin("REF", Layer::Met3, strap);
        for (k, output) in outputs.iter().enumerate() {
            cell.pin(output, Layer::Met2, drain_buses[k + 1]);
        }
        cell.pin("S", Layer::Met2, source_bus);
        cell.devices = devices;
        cell.dedup();
        Ok(cell)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn mirror(fingers: u32, ratios: &[u32]) -> CurrentMirror {
        CurrentMirror {
            flavour: Flavour::NfetLvt,
            finger_w: 2000,
            l: 500,
            fingers,
            ratios: ratios.to_vec(),
            bulk: Bulk::Tub,
        }
    }

    fn centroid(pattern: &[usize], device: usize) -> f64 {
        let slots: Vec<usize> = (0..pattern.len()).filter(|&i| pattern[i] == device).collect();
        slots.iter().sum::<usize>() as f64 / slots.len() as f64
    }

    #[test]
    fn every_output_shares_the_reference_centroid() {
        for pairs in [vec![1, 4], vec![2, 2, 16], vec![4, 1, 6], vec![2, 6, 10]] {
            let pattern = symmetric_pattern(&pairs).unwrap();
            let total: u32 = pairs.iter().sum();
            assert_eq!(pattern.len(), total as usize);
            let reference = centroid(&pattern, 0);
            for device in 0..pairs.len() {
                assert_eq!(pattern.iter().filter(|&&d| d == device).count(), pairs[device] as usize);
                assert_eq!(centroid(&pattern, device), reference, "{pairs:?} device {device}");
            }
        }
        assert_eq!(symmetric_pattern(&[1, 4]).unwrap(), vec![1, 1, 0, 1, 1]);
    }

    #[test]
    fn two_odd_devices_have_no_common_centroid() {
        assert_eq!(symmetric_pattern(&[1, 1, 8]).unwrap_err().rule_name(), Some("centroid.mirror"));
        assert_eq!(symmetric_pattern(&[1, 8, 1]).unwrap_err().rule_name(), Some("centroid.mirror"));
        // 1:1:8 of two-finger units is refused, of four-finger units it is drawn
        assert_eq!(mirror(2, &[1, 8]).build().unwrap_err().rule_name(), Some("centroid.mirror"));
        assert!(mirror(4, &[1, 8]).build().is_ok());
    }

    #[test]
    fn ratio_of_zero() {
        assert_eq!(mirror(4, &[0]).check().unwrap_err().rule_name(), Some("mirror.ratio"));
        assert_eq!(mirror(4, &[1, 0]).check().unwrap_err().rule_name(), Some("mirror.ratio"));
        assert_eq!(mirror(4, &[]).check().unwrap_err().rule_name(), Some("mirror.ratio"));
        assert!(mirror(4, &[1]).check().is_ok());
    }

    #[test]
    fn odd_unit_and_wrong_bulk() {
        assert_eq!(mirror(3, &[1]).check().unwrap_err().rule_name(), Some("mirror.pairs"));
        let mut pfet = mirror(2, &[4]);
        pfet.flavour = Flavour::PfetLvt;
        assert_eq!(pfet.check().unwrap_err().rule_name(), Some("mirror.bulk"));
        pfet.bulk = Bulk::Nwell;
        assert!(pfet.check().is_ok());
    }

    #[test]
    fn devices_and_their_sizes() {
        let cell = mirror(4, &[1, 8]).build().unwrap();
        let summary: Vec<(&str, [&str; 4], Nm, u32)> = cell
            .devices
            .iter()
            .map(|d| (d.name.as_str(), d.terminals.each_ref().map(String::as_str), d.w, d.nf))
            .collect();
        assert_eq!(
            summary,
            [
                ("M0", ["REF", "REF", "S", "B"], 8000, 4),
                ("M1", ["OUT1", "REF", "S", "B"], 8000, 4),
                ("M2", ["OUT2", "REF", "S", "B"], 64_000, 32),
                ("MD1", ["S", "S", "S", "B"], 2000, 1),
                ("MD2", ["S", "S", "S", "B"], 2000, 1),
            ]
        );
        // every drain strip is inner, so the drain area is the same per finger for every device
        for device in &cell.devices[..3] {
            assert_eq!(device.ad / device.nf as i64, 350 * 2000 / 2);
        }
    }
}
