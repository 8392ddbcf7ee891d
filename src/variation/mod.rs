// ---------------------------------------------------------------------------
// variation/mod.rs : studies of global and local variation
// ---------------------------------------------------------------------------

pub mod factorial;
pub mod report;
