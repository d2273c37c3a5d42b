pub mod dnw_tub;
pub mod frame;
pub mod guard_ring;
pub mod mirror;
pub mod mos;
pub mod pair;
pub mod resistor;
pub mod switch_quad;

pub use dnw_tub::DnwTub;
pub use frame::framed;
pub use guard_ring::{GuardRing, TapKind};
pub use mirror::{Bulk, CurrentMirror};
pub use mos::{Flavour, Mos};
pub use pair::{Arrangement, CentroidPair, PairUnit};
pub use resistor::XhighPo;
pub use switch_quad::SwitchQuad;
