use std::fs;
use std::path::Path;
use std::rc::Rc;

use rxcells::views::{gds, lef, spice};
use rxcells::{Cell, Error, Result};

/// Write the GDS, SPICE and LEF of a cell under a build folder
pub fn write_views(cell: &Rc<Cell>, out: &Path) -> Result<()> {
    let io = |error: std::io::Error| Error::View(format!("{}: {error}", out.display()));
    for sub in ["gds", "spice", "lef"] {
        fs::create_dir_all(out.join(sub)).map_err(io)?;
    }
    fs::write(out.join("gds").join(format!("{}.gds", cell.name)), gds::write(cell)?).map_err(io)?;
    fs::write(out.join("spice").join(format!("{}.spice", cell.name)), spice::write(cell)).map_err(io)?;
    fs::write(out.join("lef").join(format!("{}.lef", cell.name)), lef::write(cell)?).map_err(io)?;
    Ok(())
}
