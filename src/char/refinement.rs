// ---------------------------------------------------------------------------
// char/refinement.rs : verdicts of sigma grid refinement
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

/// Axes a missed centre adds to its grid.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Axes {
    Slew,
    Load,
    Both,
}

impl Axes {
    pub fn word(self) -> &'static str {
        match self {
            Axes::Slew => "slew",
            Axes::Load => "load",
            Axes::Both => "both",
        }
    }
}

/// One edge midpoint of a grid cell and the two ends of its edge.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct EdgePoint {
    pub point: (f64, f64),
    pub ends: [(f64, f64); 2],
}

/// One judged centre, on the shared first samples of its points.
#[derive(Clone, Debug)]
pub struct Verdict {
    pub arc: usize,
    /// Arc label, as the miss list names it.
    pub label: String,
    pub output_rise: bool,
    pub centre: (f64, f64),
    /// Corners in the order (low slew, low load), (high, low), (low, high), (high, high).
    pub corners: [(f64, f64); 4],
    /// Samples of each corner's written figure.
    pub corner_samples: [usize; 4],
    /// Centre less bilinear interpolation, delay and transition.
    pub miss: [f64; 2],
    /// The slew and load edge midpoints with their misses, run where the centre missed.
    pub midpoints: Option<[(EdgePoint, [f64; 2]); 2]>,
    pub axes: Option<Axes>,
}

/// Refinement and raising of one arc and output edge.
#[derive(Clone, Debug)]
pub struct EdgeSummary {
    pub arc: String,
    pub output_rise: bool,
    pub kit: (usize, usize),
    pub grid: (usize, usize),
    /// Written table points.
    pub points: usize,
    /// Raised table points by their sample count.
    pub raised: BTreeMap<usize, usize>,
    pub judged: usize,
    pub missed: usize,
    /// Missed centres that added the slew axis only, the load axis only and both.
    pub axes: [usize; 3],
    /// Cells whose largest corner sigma asks for a centre that the one round left unjudged.
    pub unjudged: usize,
    /// Samples over every point run: table points, centres and edge midpoints.
    pub figure_samples: usize,
    pub failure: Option<String>,
}

/// Refinement and raising of one cell's sigma grids.
#[derive(Clone, Debug)]
pub struct Refinement {
    /// First samples of every point, which refinement shares.
    pub samples: usize,
    pub summaries: Vec<EdgeSummary>,
    pub verdicts: Vec<Verdict>,
    /// Point-samples measured, every side state counted.
    pub point_samples: usize,
    pub cpu_seconds: f64,
}
