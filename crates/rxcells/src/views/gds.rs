use std::rc::Rc;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geom::Rect;

fn point(x: i64, y: i64) -> Result<GdsPoint> {
    let x = i32::try_from(x).map_err(|_| Error::View(format!("coordinate {x} overflows GDS")))?;
    let y = i32::try_from(y).map_err(|_| Error::View(format!("coordinate {y} overflows GDS")))?;
    Ok(GdsPoint::new(x, y))
}

fn boundary(layer: (i16, i16), rect: &Rect) -> Result<GdsElement> {
    let xy = vec![
        point(rect.x0, rect.y0)?,
        point(rect.x1, rect.y0)?,
        point(rect.x1, rect.y1)?,
        point(rect.x0, rect.y1)?,
        point(rect.x0, rect.y0)?,
    ];
    Ok(GdsElement::GdsBoundary(GdsBoundary { layer: layer.0, datatype: layer.1, xy, ..Default::default() }))
}

fn structure(cell: &Cell, top: bool) -> Result<GdsStruct> {
    let mut out = GdsStruct::new(cell.name.clone());
    for shape in &cell.shapes {
        if shape.rect.area() == 0 {
            return Err(Error::View(format!("{}: empty {:?} shape", cell.name, shape.layer)));
        }
        out.elems.push(boundary(shape.layer.gds(), &shape.rect)?);
    }
    for instance in &cell.instances {
        let strans = instance.place.mirror_x.then(|| GdsStrans { reflected: true, ..Default::default() });
        out.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: instance.cell.name.clone(),
            xy: point(instance.place.dx, instance.place.dy)?,
            strans,
            ..Default::default()
        }));
    }
    if top {
        for pin in cell.flat_pins().iter().filter(|pin| cell.port_names().contains(&pin.net.as_str())) {
            let (layer, label, pin_type) = pin
                .layer
                .label_pin()
                .ok_or_else(|| Error::View(format!("{}: pin {} is not on metal", cell.name, pin.net)))?;
            out.elems.push(boundary((layer, pin_type), &pin.rect)?);
            let (x, y) = pin.rect.centre();
            out.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: pin.net.clone(),
                layer,
                texttype: label,
                xy: point(x, y)?,
                ..Default::default()
            }));
        }
    }
    Ok(out)
}

/// One structure a cell, children first; pins and labels only in the top cell.
/// gds21 stamps the current time by default, so every date is set to 1970-01-01 to keep a
/// build byte for byte repeatable.
pub fn library(top: &Rc<Cell>) -> Result<GdsLibrary> {
    let mut library = GdsLibrary::new(top.name.clone());
    library.units = GdsUnits::new(1e-3, 1e-9);
    for cell in top.cells_bottom_up() {
        let is_top = Rc::ptr_eq(&cell, top);
        library.structs.push(structure(&cell, is_top)?);
    }
    library.set_all_dates(&[70, 1, 1, 0, 0, 0]);
    Ok(library)
}

pub fn write(top: &Rc<Cell>) -> Result<Vec<u8>> {
    let mut bytes = Vec::new();
    library(top)?.write(&mut bytes).map_err(|error| Error::View(format!("GDS: {error:?}")))?;
    Ok(bytes)
}
