use std::rc::Rc;
use std::str::FromStr;

use crate::cell::{Cell, Device, Direction, Shape};
use crate::error::{Error, Result};
use crate::geom::{Nm, Rect};
use crate::prims::pair::PairUnit;
use crate::rules::*;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Flavour {
    NfetLvt,
    NfetNative,
    PfetLvt,
}

/// Length and width range of a flavour's model bins, per finger
struct Bins {
    lmin: Nm,
    lmax: Nm,
    wmin: Nm,
    wmax: Nm,
}

impl Flavour {
    pub fn model(self) -> &'static str {
        match self {
            Flavour::NfetLvt => "sky130_fd_pr__nfet_01v8_lvt",
            Flavour::NfetNative => "sky130_fd_pr__nfet_03v3_nvt",
            Flavour::PfetLvt => "sky130_fd_pr__pfet_01v8_lvt",
        }
    }

    pub fn is_p(self) -> bool {
        self == Flavour::PfetLvt
    }

    /// Source and drain implant
    pub fn implant(self) -> Layer {
        if self.is_p() {
            Layer::Psdm
        } else {
            Layer::Nsdm
        }
    }

    // Bins read from the .model cards of libs.tech/combined/continuous/models_fet.spice
    fn bins(self) -> Bins {
        match self {
            Flavour::NfetLvt => Bins { lmin: 150, lmax: 20_200, wmin: 420, wmax: 1_010_000 },
            Flavour::PfetLvt => Bins { lmin: 350, lmax: 20_200, wmin: 420, wmax: 1_010_000 },
            Flavour::NfetNative => Bins { lmin: 500, lmax: 908, wmin: 420, wmax: 101_000 },
        }
    }

    /// Refuse a finger that the kit cannot draw or its models do not bin
    pub fn check_size(self, finger_w: Nm, l: Nm, nf: u32) -> Result<()> {
        let model = self.model();
        if nf == 0 {
            return Err(Error::rule("fingers", format!("{model} needs at least one finger (nf = 0)")));
        }
        if !on_grid(finger_w) || !on_grid(l) {
            return Err(Error::rule(
                "x.1b",
                format!("{model} w = {finger_w} nm, l = {l} nm: sizes must lie on the {GRID} nm grid"),
            ));
        }
        if l < POLY_1A_WIDTH {
            return Err(Error::rule("poly.1a", format!("{model} l = {l} nm is under {POLY_1A_WIDTH} nm")));
        }
        if finger_w < DIFFTAP_1_WIDTH {
            return Err(Error::rule(
                "difftap.1",
                format!("{model} finger w = {finger_w} nm is under {DIFFTAP_1_WIDTH} nm"),
            ));
        }
        let bins = self.bins();
        if l < bins.lmin {
            return Err(Error::rule(
                "bin.lmin",
                format!("{model} has no model under l = {} nm (l = {l} nm)", bins.lmin),
            ));
        }
        if l > bins.lmax {
            return Err(Error::rule(
                "bin.lmax",
                format!("{model} has no model over l = {} nm (l = {l} nm)", bins.lmax),
            ));
        }
        if finger_w < bins.wmin {
            return Err(Error::rule(
                "bin.wmin",
                format!("{model} has no model under a finger w of {} nm (w = {finger_w} nm)", bins.wmin),
            ));
        }
        if finger_w > bins.wmax {
            return Err(Error::rule(
                "bin.wmax",
                format!("{model} has no model over a finger w of {} nm (w = {finger_w} nm)", bins.wmax),
            ));
        }
        Ok(())
    }
}

impl Flavour {
    /// A device of nf fingers of this flavour, its diffusion parasitics still to be added
    pub fn device(self, name: &str, terminals: [&str; 4], finger_w: Nm, l: Nm, nf: u32) -> Device {
        Device {
            name: name.to_string(),
            model: self.model(),
            terminals: terminals.map(str::to_string),
            w: finger_w * nf as Nm,
            l,
            nf,
            m: 1,
            ad: 0,
            as_: 0,
            pd: 0,
            ps: 0,
        }
    }
}

impl FromStr for Flavour {
    type Err = Error;

    fn from_str(name: &str) -> Result<Flavour> {
        let short = name.trim().trim_start_matches("sky130_fd_pr__");
        match short {
            "nfet_01v8_lvt" => Ok(Flavour::NfetLvt),
            "nfet_03v3_nvt" => Ok(Flavour::NfetNative),
            "pfet_01v8_lvt" => Ok(Flavour::PfetLvt),
            _ => Err(Error::UnknownFlavour(name.to_string())),
        }
    }
}

// ROW GEOMETRY
// Source and drain strips are SD_LENGTH long between gates. It is wider than the contact rule
// needs (licon.1 + 2 licon.11 = 280) so that the 270 nm poly heads keep poly.2 at the gate pitch.

pub const SD_LENGTH: Nm = 350;
const HEAD_GAP: Nm = 300; // diffusion to poly licon, above licon.14 so that li heads clear li.3
const HEAD_WIDTH: Nm = LICON_1_SIZE + 2 * LICON_8_POLY_ENCLOSURE;
const LI_HEAD_EXTRA: Nm = 70; // li head taller than li.5 needs, to clear li.6 with margin
const MET1_VIA_WIDTH: Nm = VIA_1A_SIZE + 2 * VIA_4A_MET1_ENCLOSURE;

// RULE MARGINS OF THE ROW
const _: () = assert!(SD_LENGTH >= LICON_1_SIZE + 2 * LICON_11_TO_GATE);
const _: () = assert!(SD_LENGTH >= POLY_7_DIFF_OVERHANG);
const _: () = assert!((SD_LENGTH - LICON_1_SIZE) / 2 >= LICON_5A_DIFF_ENCLOSURE);
const _: () = assert!(LICON_1_SIZE + 2 * NPC_LICON_ENCLOSURE >= NPC_1_WIDTH);
const _: () = assert!(SD_LENGTH + POLY_1A_WIDTH >= HEAD_WIDTH + POLY_2_SPACE);
const _: () = assert!(SD_LENGTH + POLY_1A_WIDTH >= MET1_VIA_WIDTH + MET1_2_SPACE);
const _: () = assert!(SD_LENGTH >= LI_1_WIDTH + LI_3_SPACE);
const _: () = assert!(HEAD_GAP >= LICON_14_POLY_CONTACT_TO_DIFF);
const _: () = assert!(HEAD_GAP - LICON_8A_POLY_ENCLOSURE_ONE_DIR >= POLY_4_TO_DIFF);
const _: () = assert!(HEAD_GAP - NPC_LICON_ENCLOSURE + LICON_5C_DIFF_ENCLOSURE_ONE_DIR >= LICON_4_TO_NPC);
// li of a head against the li of the strip beside it, which ends li.5 past its top contact
const _: () = assert!(HEAD_GAP - 2 * LI_5_ENCLOSURE_ONE_DIR + LICON_5C_DIFF_ENCLOSURE_ONE_DIR >= LI_3_SPACE);
// met1 of a head against the met1 of a strip, which ends met1.5 past its top mcon
const _: () = assert!(
    HEAD_GAP - 2 * MET1_5_MCON_ENCLOSURE_ONE_DIR - LI_5_ENCLOSURE_ONE_DIR + LICON_5C_DIFF_ENCLOSURE_ONE_DIR
        >= MET1_2_SPACE
);
const _: () = assert!(LI_1_WIDTH * (2 * LI_5_ENCLOSURE_ONE_DIR + LICON_1_SIZE + LI_HEAD_EXTRA) > LI_6_AREA_NM2);

/// One gate of a row: its device index, or a dummy tied to the outer strip beside it
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct RowGate {
    pub device: usize,
    pub dummy: bool,
}

/// A row of fingers on one diffusion, gates contacted above it, in row coordinates:
/// diffusion from y = 0 to y = w, x from 0.
#[derive(Clone, Debug)]
pub struct Row {
    pub flavour: Flavour,
    pub w: Nm,
    pub l: Nm,
    pub strips: Vec<String>,
    pub gates: Vec<RowGate>,
}

#[derive(Clone, Debug)]
pub struct RowLayout {
    pub shapes: Vec<Shape>,
    pub strip_centre: Vec<Nm>,
    pub gate_centre: Vec<Nm>,
    pub diff: Rect,
    pub sd_met1: Vec<Rect>,           // met1 over each strip's contacts
    pub head_met1: Vec<Option<Rect>>, // met1 over each gate head, none for a dummy
    pub head_top: Nm,                 // highest poly or li of the heads
}

impl Row {
    pub fn pitch(&self) -> Nm {
        SD_LENGTH + self.l
    }

    pub fn length(&self) -> Nm {
        self.strips.len() as Nm * SD_LENGTH + self.gates.len() as Nm * self.l
    }

    fn gate_x0(&self, index: usize) -> Nm {
        SD_LENGTH + index as Nm * self.pitch()
    }

    fn strip_x0(&self, index: usize) -> Nm {
        index as Nm * self.pitch()
    }

    /// Check the nets against the devices and add this row's diffusion area and perimeter to them.
    /// Perimeters leave out the gate edge, as the kit's BSIM4 cards set permod = 1.
    pub fn diffusion_parasitics(&self, devices: &mut [Device]) -> Result<()> {
        if self.strips.len() != self.gates.len() + 1 {
            return Err(Error::View(format!(
                "row of {} gates needs {} strips, has {}",
                self.gates.len(),
                self.gates.len() + 1,
                self.strips.len()
            )));
        }
        for (index, gate) in self.gates.iter().enumerate() {
            let device = devices.get(gate.device).ok_or_else(|| Error::View(format!("gate {index} has no device")))?;
            let [drain, _, source, _] = &device.terminals;
            let sides = [&self.strips[index], &self.strips[index + 1]];
            for side in sides {
                if side != drain && side != source {
                    return Err(Error::View(format!(
                        "gate {index} of {}: strip net {side} is neither drain {drain} nor source {source}",
                        device.name
                    )));
                }
            }
        }
        let last = self.strips.len() - 1;
        for (index, net) in self.strips.iter().enumerate() {
            let mut neighbours = Vec::new();
            if index > 0 {
                neighbours.push(self.gates[index - 1].device);
            }
            if index < last {
                neighbours.push(self.gates[index].device);
            }
            let area = SD_LENGTH * self.w;
            let perimeter = if index == 0 || index == last { 2 * SD_LENGTH + self.w } else { 2 * SD_LENGTH };
            let share = neighbours.len() as i64;
            for device_index in neighbours {
                let device = &mut devices[device_index];
                if *net == device.terminals[0] {
                    device.ad += area / share;
                    device.pd += perimeter / share;
                } else {
                    device.as_ += area / share;
                    device.ps += perimeter / share;
                }
            }
        }
        Ok(())
    }

    pub fn layout(&self, gate_nets: &[String]) -> RowLayout {
        let w = self.w;
        let l = self.l;
        let mut shapes = Vec::new();
        let mut push = |layer: Layer, rect: Rect, net: Option<&str>| {
            shapes.push(Shape { layer, rect, net: net.map(str::to_string) })
        };

        let diff = Rect::new(0, 0, self.length(), w);
        push(Layer::Diff, diff, None);

        // SOURCE AND DRAIN CONTACTS
        let licon_count =
            ((w - 2 * LICON_5C_DIFF_ENCLOSURE_ONE_DIR - LICON_1_SIZE) / (LICON_1_SIZE + LICON_2_SPACE)) + 1;
        let licon_span = licon_count * LICON_1_SIZE + (licon_count - 1) * LICON_2_SPACE;
        let licon_y0 = ((w - licon_span) / 2).div_euclid(GRID) * GRID;
        let li_y0 = licon_y0 - LI_5_ENCLOSURE_ONE_DIR;
        let li_y1 = licon_y0 + licon_span + LI_5_ENCLOSURE_ONE_DIR;
        let mcon_count = ((li_y1 - li_y0 - MCON_1_SIZE) / (MCON_1_SIZE + MCON_2_SPACE)) + 1;
        let mcon_span = mcon_count * MCON_1_SIZE + (mcon_count - 1) * MCON_2_SPACE;
        let mcon_y0 = li_y0 + ((li_y1 - li_y0 - mcon_span) / 2).div_euclid(GRID) * GRID;

        let mut strip_centre = Vec::new();
        let mut sd_met1 = Vec::new();
        for (index, net) in self.strips.iter().enumerate() {
            let x0 = self.strip_x0(index);
            let centre = x0 + SD_LENGTH / 2;
            strip_centre.push(centre);
            let contact_x0 = centre - LICON_1_SIZE / 2;
            for k in 0..licon_count {
                let y = licon_y0 + k * (LICON_1_SIZE + LICON_2_SPACE);
                push(Layer::Licon, Rect::new(contact_x0, y, contact_x0 + LICON_1_SIZE, y + LICON_1_SIZE), Some(net));
            }
            push(Layer::Li, Rect::new(contact_x0, li_y0, contact_x0 + LI_1_WIDTH, li_y1), Some(net));
            for k in 0..mcon_count {
                let y = mcon_y0 + k * (MCON_1_SIZE + MCON_2_SPACE);
                push(Layer::Mcon, Rect::new(contact_x0, y, contact_x0 + MCON_1_SIZE, y + MCON_1_SIZE), Some(net));
            }
            let met1 = Rect::new(
                centre - MET1_VIA_WIDTH / 2,
                mcon_y0 - MET1_5_MCON_ENCLOSURE_ONE_DIR,
                centre - MET1_VIA_WIDTH / 2 + MET1_VIA_WIDTH,
                mcon_y0 + mcon_span + MET1_5_MCON_ENCLOSURE_ONE_DIR,
            );
            push(Layer::Met1, met1, Some(net));
            sd_met1.push(met1);
        }

        // GATES AND HEADS
        let head_extension = snap_up((HEAD_WIDTH - l).max(0) / 2);
        let licon_head_y0 = w + HEAD_GAP;
        let licon_head_y1 = licon_head_y0 + LICON_1_SIZE;
        let poly_top = licon_head_y1 + LICON_8A_POLY_ENCLOSURE_ONE_DIR;
        let li_head_y0 = licon_head_y0 - LI_5_ENCLOSURE_ONE_DIR;
        let li_head_y1 = licon_head_y1 + LI_5_ENCLOSURE_ONE_DIR + LI_HEAD_EXTRA;
        let mut gate_centre = Vec::new();
        let mut head_met1 = Vec::new();
        let mut npc_span: Option<Rect> = None;
        let last_strip = self.strips.len() - 1;
        for (index, gate) in self.gates.iter().enumerate() {
            let net = gate_nets[gate.device].as_str();
            let x0 = self.gate_x0(index);
            let x1 = x0 + l;
            let centre2 = x0 + x1; // twice the centre, to stay on integers
            gate_centre.push(centre2 / 2);
            push(Layer::Poly, Rect::new(x0, -POLY_8_ENDCAP, x1, poly_top), Some(net));
            push(
                Layer::Poly,
                Rect::new(
                    x0 - head_extension,
                    licon_head_y0 - LICON_8A_POLY_ENCLOSURE_ONE_DIR,
                    x1 + head_extension,
                    poly_top,
                ),
                Some(net),
            );
            let contact_x0 = ((centre2 / 2 - LICON_1_SIZE / 2).div_euclid(GRID)) * GRID;
            let contact = Rect::new(contact_x0, licon_head_y0, contact_x0 + LICON_1_SIZE, licon_head_y1);
            push(Layer::Licon, contact, Some(net));
            let npc = contact.grow(NPC_LICON_ENCLOSURE);
            npc_span = Some(npc_span.map_or(npc, |span| span.union(&npc)));

            let li_head = Rect::new(contact_x0, li_head_y0, contact_x0 + LI_1_WIDTH, li_head_y1);
            push(Layer::Li, li_head, Some(net));
            if gate.dummy {
                // Tie the dummy's gate to the outer strip in li, so that gate, drain and source are one net
                let strip = if index == 0 { 0 } else { last_strip };
                let strip_x0 = strip_centre[strip] - LI_1_WIDTH / 2;
                push(Layer::Li, Rect::new(strip_x0, li_y0, strip_x0 + LI_1_WIDTH, li_head_y1), Some(net));
                push(
                    Layer::Li,
                    Rect::new(strip_x0.min(contact_x0), li_head_y0, strip_x0.max(contact_x0) + LI_1_WIDTH, li_head_y1),
                    Some(net),
                );
                head_met1.push(None);
                continue;
            }
            push(Layer::Mcon, contact, Some(net));
            let met1_x0 = centre2 / 2 - MET1_VIA_WIDTH / 2;
            let met1_x0 = met1_x0.div_euclid(GRID) * GRID;
            let met1 = Rect::new(
                met1_x0,
                licon_head_y0 - MET1_5_MCON_ENCLOSURE_ONE_DIR,
                met1_x0 + MET1_VIA_WIDTH,
                licon_head_y1 + MET1_5_MCON_ENCLOSURE_ONE_DIR,
            );
            push(Layer::Met1, met1, Some(net));
            head_met1.push(Some(met1));
        }
        if let Some(npc) = npc_span {
            push(Layer::Npc, npc, None);
        }

        RowLayout { shapes, strip_centre, gate_centre, diff, sd_met1, head_met1, head_top: poly_top.max(li_head_y1) }
    }
}

// SINGLE TRANSISTOR

/// A transistor of nf fingers. Sources and drains alternate, starting and ending with a source,
/// so an odd nf ends on a drain. Gates are strapped on met2 above the row; sources and drains
/// on two met2 buses below it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Mos {
    pub flavour: Flavour,
    pub finger_w: Nm,
    pub l: Nm,
    pub nf: u32,
}

impl Mos {
    pub fn name(&self) -> String {
        let short = self.flavour.model().trim_start_matches("sky130_fd_pr__");
        format!("rx_mos_{short}_w{}_l{}_nf{}", self.finger_w, self.l, self.nf)
    }

    pub fn build(&self) -> Result<Cell> {
        self.flavour.check_size(self.finger_w, self.l, self.nf)?;
        let mut device = self.flavour.device("M0", ["D", "G", "S", "B"], self.finger_w, self.l, self.nf);
        let strips: Vec<String> = (0..=self.nf).map(|i| if i % 2 == 0 { "S" } else { "D" }.to_string()).collect();
        let gates = (0..self.nf).map(|_| RowGate { device: 0, dummy: false }).collect();
        let row = Row { flavour: self.flavour, w: self.finger_w, l: self.l, strips, gates };
        row.diffusion_parasitics(std::slice::from_mut(&mut device))?;
        let placed = row.layout(&["G".to_string()]);

        let mut cell = Cell::new(self.name());
        for (name, direction) in
            [("D", Direction::Inout), ("G", Direction::Input), ("S", Direction::Inout), ("B", Direction::Inout)]
        {
            cell.port(name, direction);
        }
        cell.shapes.extend(placed.shapes.iter().cloned());
        let length = row.length();
        draw_implants(&mut cell, self.flavour, placed.diff);

        // BUSES
        let gate_bus = Rect::new(0, placed.head_top + BUS_SPACE, length, placed.head_top + BUS_SPACE + BUS_WIDTH);
        let source_bus = Rect::new(0, -BUS_SPACE - BUS_WIDTH - POLY_8_ENDCAP, length, -BUS_SPACE - POLY_8_ENDCAP);
        let drain_bus = source_bus.shift(0, -(BUS_WIDTH + BUS_SPACE));
        cell.rect(Layer::Met2, gate_bus, Some("G"));
        cell.rect(Layer::Met2, source_bus, Some("S"));
        cell.rect(Layer::Met2, drain_bus, Some("D"));
        for met1 in placed.head_met1.iter().flatten() {
            strap_to_bus(&mut cell, *met1, gate_bus, "G");
        }
        for (index, met1) in placed.sd_met1.iter().enumerate() {
            let (net, bus) = if index % 2 == 0 { ("S", source_bus) } else { ("D", drain_bus) };
            strap_to_bus(&mut cell, *met1, bus, net);
        }
        cell.pin("G", Layer::Met2, gate_bus);
        cell.pin("S", Layer::Met2, source_bus);
        cell.pin("D", Layer::Met2, drain_bus);
        cell.devices.push(device);
        Ok(cell)
    }
}

impl PairUnit for Mos {
    fn name(&self) -> String {
        Mos::name(self)
    }

    fn terminals(&self) -> Vec<&'static str> {
        vec!["D", "G", "S"]
    }

    fn build(&self) -> Result<Cell> {
        Mos::build(self)
    }

    fn spacing(&self) -> Nm {
        if self.flavour == Flavour::NfetNative {
            HVI_2A_SPACE.max(HVNTM_2_SPACE) + 20
        } else {
            LVTN_2_SPACE.max(NSDM_1_SPACE) + 20
        }
    }
}

/// A gate capacitor of native nFET fingers, drain, source and body tied to the body net B, so its
/// terminals are the plate P and B. The native device stays inverted down to a small gate bias.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct MosCap {
    pub finger_w: Nm,
    pub l: Nm,
    pub nf: u32,
}

// GATE CAPACITANCE OF nfet_03v3_nvt
// toxe, dlc and cgso of the ntvnative cards in libs.tech/combined/continuous/models_fet.spice
const NATIVE_TOXE_M: f64 = 11.6e-9;
const NATIVE_DLC_M: f64 = 4.9452e-8;
const NATIVE_CGSO_F_PER_M: f64 = 2.5176e-10;
const EPSILON_OX: f64 = 3.9 * 8.854e-12;

impl MosCap {
    pub fn mos(&self) -> Mos {
        Mos { flavour: Flavour::NfetNative, finger_w: self.finger_w, l: self.l, nf: self.nf }
    }

    /// Gate capacitance in strong inversion: Cox over the effective length plus both overlaps
    pub fn hand_farads(&self) -> f64 {
        let width = (self.finger_w * self.nf as Nm) as f64 * 1e-9;
        let length = self.l as f64 * 1e-9;
        let cox = EPSILON_OX / NATIVE_TOXE_M;
        width * (cox * (length - 2.0 * NATIVE_DLC_M) + 2.0 * NATIVE_CGSO_F_PER_M)
    }
}

impl PairUnit for MosCap {
    fn name(&self) -> String {
        format!("rx_moscap_w{}_l{}_nf{}", self.finger_w, self.l, self.nf)
    }

    fn terminals(&self) -> Vec<&'static str> {
        vec!["P"]
    }

    fn build(&self) -> Result<Cell> {
        let mos = Rc::new(self.mos().build()?);
        let mut cell = Cell::new(PairUnit::name(self));
        cell.port("P", Direction::Inout);
        cell.port("B", Direction::Inout);
        cell.place("gate", mos, crate::geom::Transform::IDENTITY, &[("D", "B"), ("G", "P"), ("S", "B"), ("B", "B")]);
        Ok(cell)
    }

    fn spacing(&self) -> Nm {
        PairUnit::spacing(&self.mos())
    }
}

/// Implant and threshold layers over a row's diffusion
pub fn draw_implants(cell: &mut Cell, flavour: Flavour, diff: Rect) {
    cell.rect(flavour.implant(), diff.grow(NSD_5A_ENCLOSURE), None);
    cell.rect(Layer::Lvtn, diff.grow(LVTN_4B_GATE_ENCLOSURE), None);
    if flavour.is_p() {
        cell.rect(Layer::Nwell, diff.grow(DIFFTAP_8_NWELL_OVER_PDIFF), Some("B"));
    }
    if flavour == Flavour::NfetNative {
        cell.rect(Layer::Lvid, diff.grow(LVID_DIFF_ENCLOSURE), None);
        cell.rect(Layer::Hvntm, diff.grow(HVNTM_DIFF_ENCLOSURE), None);
        cell.rect(Layer::Hvi, diff.grow(HVI_DIFF_ENCLOSURE), None);
    }
}

/// Stretch a met1 stripe over a met2 bus and drop a via1 at its centre line
pub fn strap_to_bus(cell: &mut Cell, met1: Rect, bus: Rect, net: &str) {
    let (_, bus_centre_y) = bus.centre();
    let via_y0 = bus_centre_y - VIA_1A_SIZE / 2;
    let via_y0 = via_y0.div_euclid(GRID) * GRID;
    let (met1_x, _) = met1.centre();
    let via_x0 = (met1_x - VIA_1A_SIZE / 2).div_euclid(GRID) * GRID;
    let via = Rect::new(via_x0, via_y0, via_x0 + VIA_1A_SIZE, via_y0 + VIA_1A_SIZE);
    let reach = Rect::new(met1.x0, met1.y0.min(bus.y0), met1.x1, met1.y1.max(bus.y1));
    cell.rect(Layer::Met1, reach, Some(net));
    cell.rect(Layer::Via1, via, Some(net));
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn finger_width_at_the_bin_edge() {
        assert!(Flavour::NfetLvt.check_size(420, 150, 1).is_ok());
        let error = Flavour::NfetLvt.check_size(415, 150, 1).unwrap_err();
        assert_eq!(error.rule_name(), Some("bin.wmin"));
    }

    #[test]
    fn length_under_poly_minimum() {
        assert_eq!(Flavour::NfetLvt.check_size(1000, 145, 1).unwrap_err().rule_name(), Some("poly.1a"));
        assert!(Flavour::NfetLvt.check_size(1000, 150, 1).is_ok());
    }

    #[test]
    fn pfet_length_bin() {
        assert_eq!(Flavour::PfetLvt.check_size(1000, 345, 1).unwrap_err().rule_name(), Some("bin.lmin"));
        assert!(Flavour::PfetLvt.check_size(1000, 350, 1).is_ok());
    }

    #[test]
    fn native_length_bin() {
        assert_eq!(Flavour::NfetNative.check_size(1000, 495, 1).unwrap_err().rule_name(), Some("bin.lmin"));
        assert!(Flavour::NfetNative.check_size(1000, 500, 1).is_ok());
        assert_eq!(Flavour::NfetNative.check_size(1000, 910, 1).unwrap_err().rule_name(), Some("bin.lmax"));
    }

    #[test]
    fn zero_fingers() {
        assert_eq!(Flavour::NfetLvt.check_size(1000, 150, 0).unwrap_err().rule_name(), Some("fingers"));
        assert!(Flavour::NfetLvt.check_size(1000, 150, 1).is_ok());
    }

    #[test]
    fn off_grid_size() {
        assert_eq!(Flavour::NfetLvt.check_size(1002, 150, 1).unwrap_err().rule_name(), Some("x.1b"));
    }

    #[test]
    fn unknown_flavour() {
        assert!(matches!("nokit_fet".parse::<Flavour>(), Err(Error::UnknownFlavour(_))));
        assert_eq!("sky130_fd_pr__nfet_01v8_lvt".parse::<Flavour>().unwrap(), Flavour::NfetLvt);
        assert_eq!("pfet_01v8_lvt".parse::<Flavour>().unwrap(), Flavour::PfetLvt);
    }

    #[test]
    fn pfet_sits_in_its_own_nwell() {
        let cell = Mos { flavour: Flavour::PfetLvt, finger_w: 1000, l: 350, nf: 2 }.build().unwrap();
        let diff = cell.bbox_of(&[Layer::Diff]).unwrap();
        let wells: Vec<&Shape> = cell.shapes.iter().filter(|s| s.layer == Layer::Nwell).collect();
        assert_eq!(wells.len(), 1);
        assert_eq!(wells[0].net.as_deref(), Some("B"));
        assert!(wells[0].rect.contains(&diff.grow(DIFFTAP_8_NWELL_OVER_PDIFF)));
        assert_eq!(cell.devices[0].model, "sky130_fd_pr__pfet_01v8_lvt");
    }

    #[test]
    fn native_carries_thick_oxide_and_its_marker() {
        let cell = Mos { flavour: Flavour::NfetNative, finger_w: 1000, l: 500, nf: 2 }.build().unwrap();
        let diff = cell.bbox_of(&[Layer::Diff]).unwrap();
        for (layer, enclosure) in [
            (Layer::Hvi, HVI_DIFF_ENCLOSURE),
            (Layer::Lvid, LVID_DIFF_ENCLOSURE),
            (Layer::Lvtn, LVTN_4B_GATE_ENCLOSURE),
        ] {
            let shape = cell.bbox_of(&[layer]).unwrap_or_else(|| panic!("no {layer:?}"));
            assert!(shape.contains(&diff.grow(enclosure)), "{layer:?}");
        }
        assert!(cell.bbox_of(&[Layer::Nwell]).is_none());
    }

    #[test]
    fn single_transistor_parasitics() {
        let cell = Mos { flavour: Flavour::NfetLvt, finger_w: 1000, l: 150, nf: 2 }.build().unwrap();
        let device = &cell.devices[0];
        assert_eq!(device.w, 2000);
        // one inner drain strip, two outer source strips
        assert_eq!(device.ad, 350 * 1000);
        assert_eq!(device.as_, 2 * 350 * 1000);
        assert_eq!(device.pd, 2 * 350);
        assert_eq!(device.ps, 2 * (2 * 350 + 1000));
    }
}
