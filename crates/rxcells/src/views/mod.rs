pub mod gds;
pub mod lef;
pub mod spice;
