use std::rc::Rc;

use rxcells::cell::{Cell, Direction};
use rxcells::geom::{Nm, Rect, Transform};
use rxcells::prims::guard_ring::spread;
use rxcells::rules::*;
use rxcells::{Error, Result};

use crate::sizing::Parts;

// SPACING
const PART_GAP: Nm = 2000;
const RF_GAP: Nm = 4000; // quad to load, where the RF exits turn to the edges
const PART_TO_SPINE: Nm = 1500;
const LO_SPINE_WIDTH: Nm = 2500;
const SPINE_WIDTH: Nm = 2000;
const IF_SPINE_WIDTH: Nm = 1000;
const SPINE_SPACE: Nm = 500;
const EDGE_MARGIN: Nm = 1500;
const JOIN_HEIGHT: Nm = 1000;
const RF_EXIT_WIDTH: Nm = 1000;
const PIN_LENGTH: Nm = 1000;
const TAP_OVERLAP: Nm = 1000; // a spine tap runs this far along its track
const LO_STRAP_INSET: Nm = 100; // LO strap ends inside the rows
const LO_PLATE_REACH: Nm = 4000; // LO plate into the rows, under its strap
const LO_STUB_PAST: Nm = 1000; // balancing LO plate past the far RF strap
const LO_PLATE_GROWTH: Nm = 5500; // LO plate outside the quad's frame, away from the channel, where it fits

const _: () = assert!(LO_SPINE_WIDTH < HUGE_METAL_WIDTH && SPINE_SPACE >= MET3_3_HUGE_SPACE);
const _: () = assert!(BUS_SPACE >= MET2_3_HUGE_SPACE);
const _: () = assert!(LO_PLATE_REACH - LO_STRAP_INSET >= VIA2_1A_SIZE + 2 * VIA2_5_ENCLOSURE_ONE_DIR);

/// A part of the block where it is placed
struct Placed {
    cell: Rc<Cell>,
    place: Transform,
}

impl Placed {
    fn bbox(&self) -> Rect {
        self.place.apply(&self.cell.bbox().expect("built parts have shapes"))
    }

    fn layer_box(&self, layer: Layer) -> Result<Rect> {
        let rect = self.cell.bbox_of(&[layer]).ok_or_else(|| self.missing(&format!("{layer:?}")))?;
        Ok(self.place.apply(&rect))
    }

    /// The widest pin of a net on a layer: a track, a channel bus or a ring's bottom side
    fn pin(&self, net: &str, layer: Layer) -> Result<Rect> {
        self.cell
            .flat_pins()
            .iter()
            .filter(|pin| pin.net == net && pin.layer == layer)
            .map(|pin| self.place.apply(&pin.rect))
            .max_by_key(|rect| rect.width())
            .ok_or_else(|| self.missing(&format!("{net} pin on {layer:?}")))
    }

    fn missing(&self, what: &str) -> Error {
        Error::View(format!("qpmixer: part {} has no {what}", self.cell.name))
    }
}

/// Square cuts filling an area less a margin on every side
fn cuts(cell: &mut Cell, layer: Layer, area: Rect, size: Nm, space: Nm, margin: Nm, net: &str) -> Result<()> {
    if area.width() < size + 2 * margin || area.height() < size + 2 * margin {
        return Err(Error::View(format!("qpmixer: no room for a {layer:?} cut on {net} in {area:?}")));
    }
    let xs = spread((area.x0 + margin, area.x1 - margin), size, space);
    let ys = spread((area.y0 + margin, area.y1 - margin), size, space);
    for &x in &xs {
        for &y in &ys {
            cell.rect(layer, Rect::new(x, y, x + size, y + size), Some(net));
        }
    }
    Ok(())
}

fn via2_cuts(cell: &mut Cell, area: Rect, net: &str) -> Result<()> {
    cuts(cell, Layer::Via2, area, VIA2_1A_SIZE, VIA2_2_SPACE, VIA2_5_ENCLOSURE_ONE_DIR, net)
}

fn via1_cuts(cell: &mut Cell, area: Rect, net: &str) -> Result<()> {
    cuts(cell, Layer::Via1, area, VIA_1A_SIZE, VIA_2_SPACE, MET2_5_VIA_ENCLOSURE_ONE_DIR, net)
}

/// A met3 spine beside the stack, and the met2 taps that reach it
struct Spine {
    net: &'static str,
    rect: Rect,
    taps: Vec<Rect>,
}

impl Spine {
    fn draw(&self, cell: &mut Cell) -> Result<()> {
        let spine = self.rect;
        cell.rect(Layer::Met3, spine, Some(self.net));
        for tap in &self.taps {
            let reach = Rect::new(tap.x0.min(spine.x0), tap.y0, tap.x1.max(spine.x1), tap.y1);
            cell.rect(Layer::Met2, reach, Some(self.net));
            via2_cuts(cell, Rect::new(spine.x0, tap.y0, spine.x1, tap.y1), self.net)?;
        }
        Ok(())
    }
}

/// The part of a track that a tap extends towards a spine on one side
fn track_end(track: Rect, left: bool) -> Rect {
    if left {
        Rect::new(track.x0, track.y0, (track.x0 + TAP_OVERLAP).min(track.x1), track.y1)
    } else {
        Rect::new((track.x1 - TAP_OVERLAP).max(track.x0), track.y0, track.x1, track.y1)
    }
}

/// Place the four framed parts on one vertical axis and wire them on met1 to met3. Every
/// connection leaves its part on met2 for a met3 spine beside the stack, so no block wire
/// crosses a part's own met3.
pub fn draw(cell: &mut Cell, parts: Parts) -> Result<()> {
    // PLACEMENT, from the decoupling pair up
    let centred = |part: &Cell, y: Nm| {
        let width = part.bbox().expect("built parts have shapes").width();
        Transform::shift(-(width / 2).div_euclid(GRID) * GRID, y)
    };
    let height = |part: &Cell| part.bbox().expect("built parts have shapes").height();
    let dnwell_inset = |part: &Cell, top: bool| {
        let frame = part.bbox().expect("built parts have shapes");
        let dnwell = part.bbox_of(&[Layer::Dnwell]).expect("tubs have a deep n-well");
        let nwell = part.bbox_of(&[Layer::Nwell]).expect("tubs have an n-well");
        if top {
            (frame.y1 - dnwell.y1, frame.y1 - nwell.y1)
        } else {
            (dnwell.y0 - frame.y0, nwell.y0 - frame.y0)
        }
    };
    let (replica_dnwell, replica_nwell) = dnwell_inset(&parts.replica, true);
    let (quad_dnwell, quad_nwell) = dnwell_inset(&parts.quad, false);
    let tub_gap = PART_GAP
        .max(DNWELL_3_SPACE - replica_dnwell - quad_dnwell)
        .max(NWELL_7_TO_DNWELL - replica_dnwell - quad_nwell)
        .max(NWELL_7_TO_DNWELL - replica_nwell - quad_dnwell);
    let tub_gap = snap_up(tub_gap);

    let decoupling_y = 0;
    let replica_y = decoupling_y + height(&parts.decoupling) + PART_GAP;
    let quad_y = replica_y + height(&parts.replica) + tub_gap;
    let load_y = quad_y + height(&parts.quad) + RF_GAP;

    let tub = [("B", "VSS"), ("NW", "VDD"), ("SUB", "VSS")];
    let quad_nets = [("RFP", "RFP"), ("RFN", "RFN"), ("LOP", "LOP"), ("LON", "LON"), ("IFP", "IFP"), ("IFN", "IFN")];
    let replica_nets = [("DA", "VG"), ("GA", "VG"), ("SA", "LOP"), ("DB", "VG"), ("GB", "VG"), ("SB", "LON")];
    let load_nets = [("PA", "VDD"), ("NA", "IFP"), ("PB", "VDD"), ("NB", "IFN"), ("B", "VSS")];
    let decoupling_nets = [("PA", "VG"), ("PB", "VG"), ("B", "VSS")];

    let mut place = |name: &str, part: Cell, y: Nm, connections: &[(&str, &str)]| {
        let placed = Placed { place: centred(&part, y), cell: Rc::new(part) };
        cell.place(name, placed.cell.clone(), placed.place, connections);
        placed
    };
    let decoupling = place("cvg", parts.decoupling, decoupling_y, &decoupling_nets);
    let replica = place("replica", parts.replica, replica_y, &[&replica_nets[..], &tub[..]].concat());
    let quad = place("quad", parts.quad, quad_y, &[&quad_nets[..], &tub[..]].concat());
    let load = place("load", parts.load, load_y, &load_nets);
    let stack = [&decoupling, &replica, &quad, &load];

    // SPINES, inside out on each side: LO, IF, VG, VDD, VSS
    let half = stack.iter().map(|part| part.bbox().x0.abs().max(part.bbox().x1)).max().unwrap_or(0);
    let widths = [LO_SPINE_WIDTH, IF_SPINE_WIDTH, SPINE_WIDTH, SPINE_WIDTH, SPINE_WIDTH];
    let mut edges = Vec::new();
    let mut inner = half + PART_TO_SPINE;
    for width in widths {
        edges.push((inner, inner + width));
        inner += width + SPINE_SPACE;
    }
    let x_edge = edges[4].1;
    let bottom = decoupling.bbox().y0 - EDGE_MARGIN;
    let top = load.bbox().y1 + EDGE_MARGIN;

    // QUAD: LO straps over the rows, fed from plates under the RF straps
    let rows = quad.layer_box(Layer::Diff)?;
    let (lop, lon) = (quad.pin("LOP", Layer::Met2)?, quad.pin("LON", Layer::Met2)?);
    let (ifp, ifn) = (quad.pin("IFP", Layer::Met2)?, quad.pin("IFN", Layer::Met2)?);
    let (rfp, rfn) = (quad.pin("RFP", Layer::Met3)?, quad.pin("RFN", Layer::Met3)?);
    let strap_x = (rows.x0 + LO_STRAP_INSET, rows.x1 - LO_STRAP_INSET);
    if rfp.x1 + MET3_3_HUGE_SPACE > strap_x.0 || strap_x.1 + MET3_3_HUGE_SPACE > rfn.x0 {
        return Err(Error::rule("m3.3cd", "qpmixer: the LO straps come too close to the quad's RF straps"));
    }
    // A strap reaches half way across its row, to keep off the row's gate buses, which would
    // couple each LO net to one RF net more than to the other.
    let lo_strap = |net: &str, bus: Rect, cell: &mut Cell| -> Result<Rect> {
        let strap = if net == "LOP" {
            Rect::new(strap_x.0, bus.y0, strap_x.1, (bus.y0 + (rows.y1 - bus.y0) / 2).div_euclid(GRID) * GRID)
        } else {
            Rect::new(strap_x.0, snap_up(bus.y1 - (bus.y1 - rows.y0) / 2), strap_x.1, bus.y1)
        };
        cell.rect(Layer::Met3, strap, Some(net));
        via2_cuts(cell, Rect::new(strap_x.0, bus.y0, strap_x.1, bus.y1), net)?;
        Ok(strap)
    };
    let lop_strap = lo_strap("LOP", lop, cell)?;
    let lon_strap = lo_strap("LON", lon, cell)?;
    let lop_plate = Rect::new(-x_edge, lop.y0, rows.x0 + LO_PLATE_REACH, lop_strap.y1);
    let lon_plate = Rect::new(rows.x1 - LO_PLATE_REACH, lon_strap.y0, x_edge, lon.y1);
    // Each LO net also has a short plate under the far RF strap, so that both RF straps cross
    // LOP and LON alike. Without it the RF nets take LO on one side only, and the differential
    // IF shows 1 mV of offset and the f1 + f2 product.
    let lop_stub = Rect::new(rows.x1 - LO_PLATE_REACH, lop.y0, rfn.x1 + LO_STUB_PAST, lop_strap.y1);
    let lon_stub = Rect::new(rfp.x0 - LO_STUB_PAST, lon_strap.y0, rows.x0 + LO_PLATE_REACH, lon.y1);
    // Outside the quad's frame each plate grows away from the channel, the same on both sides,
    // with met1 under it, to hold the LO path under 1 ohm a side. It stops at the frame, because
    // nearer the RF riser it would couple LOP to RFP and LON to RFN, which adds LO to the
    // differential RF.
    let quad_met1 = quad.layer_box(Layer::Met1)?;
    let rings_top = tub.iter().map(|(ring, _)| quad.pin(ring, Layer::Met1).map(|side| side.y1)).collect::<Result<Vec<_>>>()?;
    let rings_top = rings_top.into_iter().max().unwrap_or(quad.bbox().y0);
    let rf_exit_floor = quad.bbox().y1 + RF_GAP / 2 - RF_EXIT_WIDTH / 2;
    let room = (rf_exit_floor - MET2_3_HUGE_SPACE - lop_plate.y1).min(lon_plate.y0 - MET2_3_HUGE_SPACE - rings_top);
    let growth = LO_PLATE_GROWTH.min(room.div_euclid(GRID) * GRID).max(0);
    let lop_wide = Rect::new(-x_edge, lop_plate.y0, quad_met1.x0 - MET1_3_HUGE_SPACE, lop_plate.y1 + growth);
    let lon_wide = Rect::new(quad_met1.x1 + MET1_3_HUGE_SPACE, lon_plate.y0 - growth, x_edge, lon_plate.y1);
    for (net, wide) in [("LOP", lop_wide), ("LON", lon_wide)] {
        cell.rect(Layer::Met2, wide, Some(net));
        cell.rect(Layer::Met1, wide, Some(net));
        via1_cuts(cell, wide, net)?;
    }

    // The landing's cuts keep via2.2 from the row of cuts along the bus.
    let clear = VIA2_2_SPACE - VIA2_5_ENCLOSURE_ONE_DIR - (BUS_WIDTH - VIA2_1A_SIZE) / 2;
    for (net, plate, strap, bus) in [
        ("LOP", lop_plate, lop_strap, lop),
        ("LOP", lop_stub, lop_strap, lop),
        ("LON", lon_plate, lon_strap, lon),
        ("LON", lon_stub, lon_strap, lon),
    ] {
        cell.rect(Layer::Met2, plate, Some(net));
        let (y0, y1) = if net == "LOP" { (bus.y1 + clear, plate.y1) } else { (plate.y0, bus.y0 - clear) };
        via2_cuts(cell, Rect::new(plate.x0.max(strap.x0), y0, plate.x1.min(strap.x1), y1), net)?;
    }

    // QUAD: IF buses and RF straps out to the side edges
    let ifp_exit = Rect::new(-x_edge, ifp.y0, ifp.x0 + TAP_OVERLAP, ifp.y1);
    let ifn_exit = Rect::new(ifn.x1 - TAP_OVERLAP, ifn.y0, x_edge, ifn.y1);
    cell.rect(Layer::Met2, ifp_exit, Some("IFP"));
    cell.rect(Layer::Met2, ifn_exit, Some("IFN"));
    let rf_y = quad.bbox().y1 + RF_GAP / 2;
    let mut rf_exits = Vec::new();
    for (net, strap) in [("RFP", rfp), ("RFN", rfn)] {
        let riser = Rect::new(strap.x0, strap.y0, strap.x1, rf_y + RF_EXIT_WIDTH / 2);
        let exit = if net == "RFP" {
            Rect::new(-x_edge, rf_y - RF_EXIT_WIDTH / 2, strap.x1, rf_y + RF_EXIT_WIDTH / 2)
        } else {
            Rect::new(strap.x0, rf_y - RF_EXIT_WIDTH / 2, x_edge, rf_y + RF_EXIT_WIDTH / 2)
        };
        cell.rect(Layer::Met3, riser, Some(net));
        cell.rect(Layer::Met2, exit, Some(net));
        via2_cuts(cell, Rect::new(strap.x0, exit.y0, strap.x1, exit.y1), net)?;
        rf_exits.push(exit);
    }

    // RING STRAPS along the tubs' bottom sides
    let mut ring_straps: Vec<(&str, Rect)> = Vec::new();
    for part in [&quad, &replica] {
        for (ring, net) in tub {
            let side = part.pin(ring, Layer::Met1)?;
            cell.rect(Layer::Met2, side, Some(net));
            via1_cuts(cell, side, net)?;
            ring_straps.push((net, side));
        }
    }
    let straps = |net: &str| -> Vec<Rect> {
        ring_straps.iter().filter(|(strap_net, _)| *strap_net == net).map(|(_, rect)| *rect).collect()
    };

    // SPINES AND THEIR TAPS
    let vg_join_y = (bottom, bottom + JOIN_HEIGHT);
    for left in [true, false] {
        let side = |(inner, outer): (Nm, Nm)| if left { Rect::new(-outer, 0, -inner, 0) } else { Rect::new(inner, 0, outer, 0) };
        let end = |track: Rect| track_end(track, left);
        let (lo_net, if_net, p) = if left { ("LOP", "IFP", 'A') } else { ("LON", "IFN", 'B') };
        let plate = if left { lop_wide } else { lon_wide };
        let if_exit = if left { ifp_exit } else { ifn_exit };
        let track = |part: &Placed, net: String| part.pin(&net, Layer::Met2).map(end);

        let mut spines = vec![
            Spine { net: lo_net, rect: side(edges[0]), taps: vec![plate, track(&replica, format!("S{p}"))?] },
            Spine { net: if_net, rect: side(edges[1]), taps: vec![if_exit, track(&load, format!("N{p}"))?] },
            Spine {
                net: "VG",
                rect: side(edges[2]),
                taps: vec![
                    track(&replica, format!("D{p}"))?,
                    track(&replica, format!("G{p}"))?,
                    track(&decoupling, format!("P{p}"))?,
                ],
            },
            Spine { net: "VDD", rect: side(edges[3]), taps: vec![track(&load, "PA".into())?, track(&load, "PB".into())?] },
            Spine {
                net: "VSS",
                rect: side(edges[4]),
                taps: vec![track(&load, "B".into())?, track(&decoupling, "B".into())?],
            },
        ];
        spines[3].taps.extend(straps("VDD"));
        spines[4].taps.extend(straps("VSS"));
        for spine in spines.iter_mut() {
            let low = spine.taps.iter().map(|tap| tap.y0).min().unwrap_or(0);
            let high = spine.taps.iter().map(|tap| tap.y1).max().unwrap_or(0);
            let (low, high) = match spine.net {
                "VG" | "VSS" => (bottom, high),
                "VDD" => (low, top),
                _ => (low, high),
            };
            spine.rect = Rect::new(spine.rect.x0, low, spine.rect.x1, high);
        }
        for spine in &spines {
            if spine.net == "VG" {
                via2_cuts(cell, Rect::new(spine.rect.x0, vg_join_y.0, spine.rect.x1, vg_join_y.1), "VG")?;
            }
            spine.draw(cell)?;
        }
        let vss = spines[4].rect;
        cell.pin("VSS", Layer::Met3, Rect::new(vss.x0, bottom, vss.x1, bottom + PIN_LENGTH));
        let vdd = spines[3].rect;
        cell.pin("VDD", Layer::Met3, Rect::new(vdd.x0, top - PIN_LENGTH, vdd.x1, top));
    }
    let vg_join = Rect::new(-edges[2].1, vg_join_y.0, edges[2].1, vg_join_y.1);
    cell.rect(Layer::Met2, vg_join, Some("VG"));
    cell.pin("VG", Layer::Met2, vg_join);

    // SIDE PINS
    let at_left = |rect: Rect| Rect::new(-x_edge, rect.y0, -x_edge + PIN_LENGTH, rect.y1);
    let at_right = |rect: Rect| Rect::new(x_edge - PIN_LENGTH, rect.y0, x_edge, rect.y1);
    cell.pin("LOP", Layer::Met2, at_left(lop_wide));
    cell.pin("LON", Layer::Met2, at_right(lon_wide));
    cell.pin("IFP", Layer::Met2, at_left(ifp_exit));
    cell.pin("IFN", Layer::Met2, at_right(ifn_exit));
    cell.pin("RFP", Layer::Met2, at_left(rf_exits[0]));
    cell.pin("RFN", Layer::Met2, at_right(rf_exits[1]));
    cell.own_pins_only = true;
    cell.dedup();
    cell.move_to_origin();
    Ok(())
}

/// Port directions of the block, in the schematic's order
pub const PORTS: [(&str, Direction); 9] = [
    ("RFP", Direction::Input),
    ("RFN", Direction::Input),
    ("VG", Direction::Inout),
    ("LOP", Direction::Input),
    ("LON", Direction::Input),
    ("IFP", Direction::Output),
    ("IFN", Direction::Output),
    ("VDD", Direction::Power),
    ("VSS", Direction::Ground),
];

#[cfg(test)]
mod tests {
    use super::*;
    use crate::{block, candidate};

    fn distance(a: &Rect, b: &Rect) -> f64 {
        let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0) as f64;
        let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0) as f64;
        dx.hypot(dy)
    }

    #[test]
    fn every_port_has_a_pin_on_the_edge() {
        let cell = block(&candidate()).unwrap();
        let bbox = cell.bbox().unwrap();
        for (name, _) in PORTS {
            let pins: Vec<Rect> = cell.flat_pins().iter().filter(|pin| pin.net == name).map(|pin| pin.rect).collect();
            assert!(!pins.is_empty(), "{name} has no pin");
            for pin in pins {
                let on_edge = pin.x0 == bbox.x0 || pin.x1 == bbox.x1 || pin.y0 == bbox.y0 || pin.y1 == bbox.y1;
                assert!(on_edge, "{name} pin {pin:?} is inside the block");
            }
        }
    }

    #[test]
    fn native_capacitors_keep_hvi_off_every_nwell() {
        let cell = block(&candidate()).unwrap();
        let shapes = cell.flat_shapes();
        let hvi: Vec<Rect> = shapes.iter().filter(|s| s.layer == Layer::Hvi).map(|s| s.rect).collect();
        let nwell: Vec<Rect> = shapes.iter().filter(|s| s.layer == Layer::Nwell).map(|s| s.rect).collect();
        assert!(!hvi.is_empty() && !nwell.is_empty());
        for h in &hvi {
            for n in &nwell {
                assert!(distance(h, n) >= HVI_5_TO_NWELL as f64, "HVI {h:?} is {} nm from n-well {n:?}", distance(h, n));
            }
        }
    }

    #[test]
    fn tubs_keep_their_deep_nwells_apart() {
        let cell = block(&candidate()).unwrap();
        let tubs: Vec<Rect> = cell
            .instances
            .iter()
            .filter_map(|instance| instance.cell.bbox_of(&[Layer::Dnwell]).map(|r| instance.place.apply(&r)))
            .collect();
        assert_eq!(tubs.len(), 2);
        assert!(distance(&tubs[0], &tubs[1]) >= DNWELL_3_SPACE as f64);
    }

    #[test]
    fn pairs_mirror_about_the_block_axis() {
        let cell = block(&candidate()).unwrap();
        let bbox = cell.bbox().unwrap();
        let pin = |net: &str| cell.pins.iter().find(|pin| pin.net == net).map(|pin| pin.rect).unwrap();
        let mirrored = |r: Rect| Rect::new(bbox.x0 + bbox.x1 - r.x1, r.y0, bbox.x0 + bbox.x1 - r.x0, r.y1);
        assert_eq!(mirrored(pin("RFP")), pin("RFN"));
        // the LO and IF pins also turn over about the quad's channel
        let (lop, lon) = (pin("LOP"), pin("LON"));
        assert_eq!((lop.height(), lop.width()), (lon.height(), lon.width()));
        assert_eq!(lop.y0 - pin("IFP").y1, pin("IFN").y0 - lon.y1);
    }
}
