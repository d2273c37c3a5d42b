use std::fmt::Write;
use std::rc::Rc;

use crate::cell::{Cell, Device};
use crate::geom::{um, um2};

fn has_devices(cell: &Cell) -> bool {
    !cell.devices.is_empty()
        || !cell.resistors.is_empty()
        || cell.instances.iter().any(|instance| has_devices(&instance.cell))
}

/// One line a device: its fingers as m parallel units of the finger width, each with its share
/// of the drawn diffusion. ngspice picks the model bin from the instance's w, so a total w with nf
/// would take the wide bin instead of the finger's, unlike the extracted netlist.
///
/// The kit's subcircuits scale their mismatch by 1/sqrt(l w mult) and never see m, so mult is
/// written equal to m. Without it every unit of a device takes one unit's threshold spread.
pub fn device_line(device: &Device) -> String {
    let [d, g, s, b] = &device.terminals;
    let units = i64::from(device.nf) * i64::from(device.m);
    format!(
        "X{} {d} {g} {s} {b} {} w={} l={} nf=1 m={units} mult={units} ad={} as={} pd={} ps={}",
        device.name,
        device.model,
        um(device.w / units),
        um(device.l),
        um2(device.ad / units),
        um2(device.as_ / units),
        um(device.pd / units),
        um(device.ps / units)
    )
}

/// Subcircuits of a cell and of every child that holds devices, children first.
/// Sizes are in micrometres, as the kit's models set scale = 1u.
pub fn write(top: &Rc<Cell>) -> String {
    let mut out = String::new();
    writeln!(out, "* {} schematic, written by rxbuild from its rxcells description", top.name).unwrap();
    for cell in top.cells_bottom_up() {
        if !has_devices(&cell) {
            continue;
        }
        writeln!(out).unwrap();
        writeln!(out, ".subckt {} {}", cell.name, cell.port_names().join(" ")).unwrap();
        for device in &cell.devices {
            writeln!(out, "{}", device_line(device)).unwrap();
        }
        for resistor in &cell.resistors {
            let [plus, minus, body] = &resistor.terminals;
            writeln!(out, "X{} {plus} {minus} {body} {} l={}", resistor.name, resistor.model, um(resistor.l)).unwrap();
        }
        for instance in &cell.instances {
            if !has_devices(&instance.cell) {
                continue;
            }
            let nets: Vec<String> = instance.cell.port_names().iter().map(|port| instance.parent_net(port)).collect();
            writeln!(out, "X{} {} {}", instance.name, nets.join(" "), instance.cell.name).unwrap();
        }
        writeln!(out, ".ends {}", cell.name).unwrap();
    }
    out
}
