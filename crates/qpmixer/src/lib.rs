use std::fs;
use std::path::Path;
use std::rc::Rc;

use rxcells::prims::mos::MosCap;
use rxcells::prims::{Flavour, XhighPo};
use rxcells::sizing::block::Candidate;
use rxcells::sizing::fit::Geometry;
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

/// The block's sizes, as doc/sizing.md reports them
pub fn candidate() -> Candidate {
    Candidate {
        quad: Geometry { flavour: Flavour::NfetLvt, finger_w_um: 6.25, l_um: 0.25, fingers: 48 },
        replica: Geometry { flavour: Flavour::NfetLvt, finger_w_um: 6.25, l_um: 0.25, fingers: 8 },
        load: XhighPo { w: 5730, l: 25_000 },
        load_units: 4,
        ibias: 20.5e-6,
        decoupling: MosCap { finger_w: 10_000, l: 900, nf: 13 },
        decoupling_units: 4,
    }
}
