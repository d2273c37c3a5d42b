//! The coherent DFT of bench waveforms, and the figures that the benches print through it.

pub mod dft;
pub mod iip3;
pub mod offset;
pub mod setup;
pub mod wave;

use std::fmt;

#[derive(Debug, Clone, PartialEq)]
pub struct Error(pub String);

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;

pub fn error<T>(message: impl Into<String>) -> Result<T> {
    Err(Error(message.into()))
}

pub fn db(amplitude: f64) -> f64 {
    20.0 * amplitude.log10()
}
