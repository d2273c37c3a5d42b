pub mod cell;
pub mod error;
pub mod geom;
pub mod pending;
pub mod prims;
pub mod rules;
pub mod sizing;
pub mod testcells;
pub mod views;

pub use cell::Cell;
pub use error::{Error, Result};
