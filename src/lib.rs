// ---------------------------------------------------------------------------
// lib.rs : epav crate root
// ---------------------------------------------------------------------------

pub mod aocv;
pub mod bench;
pub mod cell;
pub mod chain;
pub mod char;
pub mod check;
pub mod deck;
pub mod flow;
pub mod kit;
pub mod liberty;
pub mod qa;
pub mod report;
pub mod sigma;
pub mod spec;
pub mod spice;
pub mod stats;
pub mod variation;
