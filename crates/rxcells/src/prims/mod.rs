pub mod dnw_tub;
pub mod guard_ring;
pub mod mos;
pub mod switch_quad;

pub use dnw_tub::DnwTub;
pub use guard_ring::{GuardRing, TapKind};
pub use mos::{Flavour, Mos};
pub use switch_quad::SwitchQuad;
