// ---------------------------------------------------------------------------
// variation/mod.rs : studies of global and local variation
// ---------------------------------------------------------------------------

pub mod dies;
pub mod factorial;
pub mod plot;
pub mod reference;
pub mod report;
