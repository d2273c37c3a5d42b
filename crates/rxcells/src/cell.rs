use std::collections::BTreeMap;
use std::rc::Rc;

use crate::geom::{Nm, Rect, Transform};
use crate::rules::Layer;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
    Power,
    Ground,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

/// Labelled metal of a port, written as a GDS label and pin shape and as a LEF pin
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// A kit transistor, terminals in SPICE order (d g s b)
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Device {
    pub name: String,
    pub model: &'static str,
    pub terminals: [String; 4],
    pub w: Nm, // total width
    pub l: Nm,
    pub nf: u32,
    pub m: u32,
    pub ad: i64, // nm2
    pub as_: i64,
    pub pd: Nm,
    pub ps: Nm,
}

/// A kit poly resistor, terminals in SPICE order (plus, minus, body); the model names its width
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Resistor {
    pub name: String,
    pub model: String,
    pub terminals: [String; 3],
    pub w: Nm,
    pub l: Nm, // body between the head contacts
}

#[derive(Clone, Debug)]
pub struct Instance {
    pub name: String,
    pub cell: Rc<Cell>,
    pub place: Transform,
    pub connections: BTreeMap<String, String>, // child port to parent net
}

#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<Port>,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub devices: Vec<Device>,
    pub resistors: Vec<Resistor>,
    pub instances: Vec<Instance>,
    pub own_pins_only: bool, // a block shows only its edge pins, not those of its parts
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Cell {
        Cell { name: name.into(), ..Default::default() }
    }

    pub fn port(&mut self, name: &str, direction: Direction) {
        self.ports.push(Port { name: name.to_string(), direction });
    }

    pub fn port_names(&self) -> Vec<&str> {
        self.ports.iter().map(|port| port.name.as_str()).collect()
    }

    pub fn rect(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { layer, rect, net: net.map(str::to_string) });
    }

    pub fn pin(&mut self, net: &str, layer: Layer, rect: Rect) {
        self.pins.push(Pin { net: net.to_string(), layer, rect });
    }

    pub fn place(&mut self, name: &str, cell: Rc<Cell>, place: Transform, connections: &[(&str, &str)]) {
        let connections = connections.iter().map(|(port, net)| (port.to_string(), net.to_string())).collect();
        self.instances.push(Instance { name: name.to_string(), cell, place, connections });
    }

    /// Every shape of the hierarchy in this cell's coordinates, nets renamed to this cell's
    pub fn flat_shapes(&self) -> Vec<Shape> {
        let mut out = self.shapes.clone();
        for instance in &self.instances {
            for shape in instance.cell.flat_shapes() {
                let net = shape.net.map(|net| instance.parent_net(&net));
                out.push(Shape { layer: shape.layer, rect: instance.place.apply(&shape.rect), net });
            }
        }
        out
    }

    /// Pins of the hierarchy in this cell's coordinates, on this cell's nets
    pub fn flat_pins(&self) -> Vec<Pin> {
        let mut out = self.pins.clone();
        if self.own_pins_only {
            return out;
        }
        for instance in &self.instances {
            for pin in instance.cell.flat_pins() {
                out.push(Pin {
                    net: instance.parent_net(&pin.net),
                    layer: pin.layer,
                    rect: instance.place.apply(&pin.rect),
                });
            }
        }
        out
    }

    /// Drop shapes drawn twice
    pub fn dedup(&mut self) {
        let mut seen = std::collections::BTreeSet::new();
        self.shapes.retain(|shape| seen.insert((shape.layer, shape.rect, shape.net.clone())));
    }

    /// Devices of the hierarchy with flattened names and nets
    pub fn flat_devices(&self) -> Vec<Device> {
        let mut out = self.devices.clone();
        for instance in &self.instances {
            for mut device in instance.cell.flat_devices() {
                device.name = format!("{}_{}", instance.name, device.name);
                for terminal in device.terminals.iter_mut() {
                    *terminal = instance.parent_net(terminal);
                }
                out.push(device);
            }
        }
        out
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.flat_shapes().iter().map(|shape| shape.rect).reduce(|a, b| a.union(&b))
    }

    pub fn bbox_of(&self, layers: &[Layer]) -> Option<Rect> {
        self.flat_shapes()
            .iter()
            .filter(|shape| layers.contains(&shape.layer))
            .map(|shape| shape.rect)
            .reduce(|a, b| a.union(&b))
    }

    /// Shift the cell's own contents so that its bounding box starts at the origin
    pub fn move_to_origin(&mut self) {
        let Some(bbox) = self.bbox() else { return };
        let (dx, dy) = (-bbox.x0, -bbox.y0);
        for shape in self.shapes.iter_mut() {
            shape.rect = shape.rect.shift(dx, dy);
        }
        for pin in self.pins.iter_mut() {
            pin.rect = pin.rect.shift(dx, dy);
        }
        for instance in self.instances.iter_mut() {
            instance.place = Transform::shift(dx, dy).compose(&instance.place);
        }
    }

    /// Child cells in the order a writer must define them, each once
    pub fn cells_bottom_up(self: &Rc<Cell>) -> Vec<Rc<Cell>> {
        let mut out: Vec<Rc<Cell>> = Vec::new();
        fn visit(cell: &Rc<Cell>, out: &mut Vec<Rc<Cell>>) {
            for instance in &cell.instances {
                visit(&instance.cell, out);
            }
            if !out.iter().any(|seen| seen.name == cell.name) {
                out.push(cell.clone());
            }
        }
        visit(self, &mut out);
        out
    }
}

impl Instance {
    pub fn parent_net(&self, child_net: &str) -> String {
        match self.connections.get(child_net) {
            Some(net) => net.clone(),
            None => format!("{}_{}", self.name, child_net),
        }
    }
}
