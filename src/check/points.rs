// ---------------------------------------------------------------------------
// points.rs : check points that no table run uses
// ---------------------------------------------------------------------------

use anyhow::{bail, Result};

/// Share of an interval at which a check point sits. Refinement only adds
/// midpoints, so a third is never a table point, centre or added point.
pub const SHARE: f64 = 1.0 / 3.0;

/// Deepest halving of an interval tested for a point that refinement could add.
pub const HALVINGS: u32 = 20;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Place {
    Inner,
    Last,
}

impl Place {
    pub fn word(self) -> &'static str {
        match self {
            Place::Inner => "inner",
            Place::Last => "last",
        }
    }
}

/// One check point, slew and load in library units, with the intervals it sits in.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CheckPoint {
    pub slew: f64,
    pub load: f64,
    pub slew_place: Place,
    pub load_place: Place,
}

/// The interval of an index at `place`: the inner one starts at (n - 2) / 2.
pub fn interval(index: &[f64], place: Place) -> Result<usize> {
    if index.len() < 3 {
        bail!("an index of {} points has no inner interval apart from its last", index.len());
    }
    if index.windows(2).any(|w| !(w[1] > w[0])) {
        bail!("index {index:?} is not increasing");
    }
    Ok(match place {
        Place::Inner => (index.len() - 2) / 2,
        Place::Last => index.len() - 2,
    })
}

pub fn coordinate(index: &[f64], place: Place) -> Result<f64> {
    let i = interval(index, place)?;
    Ok(index[i] + SHARE * (index[i + 1] - index[i]))
}

/// The four points of a table's index: (inner, inner), (last, inner), (inner, last), (last, last).
pub fn check_points(slews: &[f64], loads: &[f64]) -> Result<[CheckPoint; 4]> {
    let point = |slew_place: Place, load_place: Place| -> Result<CheckPoint> {
        Ok(CheckPoint { slew: coordinate(slews, slew_place)?, load: coordinate(loads, load_place)?, slew_place, load_place })
    };
    Ok([
        point(Place::Inner, Place::Inner)?,
        point(Place::Last, Place::Inner)?,
        point(Place::Inner, Place::Last)?,
        point(Place::Last, Place::Last)?,
    ])
}

/// Fails where `x` is an index point or a dyadic fraction of its interval (a
/// centre or a point refinement could add), or lies outside the index.
pub fn unseen(index: &[f64], x: f64) -> Result<()> {
    if index.len() < 2 || index.windows(2).any(|w| !(w[1] > w[0])) {
        bail!("index {index:?} is not an increasing axis");
    }
    let (first, last) = (index[0], index[index.len() - 1]);
    if !(x > first && x < last) {
        bail!("{x} lies outside the index ({first} to {last})");
    }
    let i = index.windows(2).position(|w| x >= w[0] && x <= w[1]).unwrap_or(0);
    let share = (x - index[i]) / (index[i + 1] - index[i]);
    let steps = f64::from(1u32 << HALVINGS);
    let nearest = (share * steps).round() / steps;
    if (share - nearest).abs() <= 1e-9 {
        bail!("{x} sits at {nearest} of the interval from {} to {}, a point the table runs can use", index[i], index[i + 1]);
    }
    Ok(())
}

/// Both axes of a point against a table's index.
pub fn check_unseen(slews: &[f64], loads: &[f64], point: &CheckPoint) -> Result<()> {
    unseen(slews, point.slew)?;
    unseen(loads, point.load)?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const SLEWS: [f64; 7] = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5];
    const LOADS: [f64; 7] = [0.0005, 0.00118, 0.00279, 0.00658, 0.0155, 0.0366, 0.0864];

    fn centres(index: &[f64]) -> Vec<f64> {
        index.windows(2).map(|w| 0.5 * (w[0] + w[1])).collect()
    }

    /// The index with every interval halved `rounds` times.
    fn refined(index: &[f64], rounds: usize) -> Vec<f64> {
        let mut grid = index.to_vec();
        for _ in 0..rounds {
            let mut next = Vec::new();
            for w in grid.windows(2) {
                next.extend([w[0], 0.5 * (w[0] + w[1])]);
            }
            next.push(*grid.last().unwrap());
            grid = next;
        }
        grid
    }

    #[test]
    fn places_of_the_kit_grid() {
        let points = check_points(&SLEWS, &LOADS).unwrap();
        // inner interval from index 2, last from index 5
        assert!((points[0].slew - (0.0531329 + (0.122474 - 0.0531329) / 3.0)).abs() < 1e-12);
        assert!((points[1].slew - (0.650743 + (1.5 - 0.650743) / 3.0)).abs() < 1e-12);
        assert!((points[2].load - (0.0366 + (0.0864 - 0.0366) / 3.0)).abs() < 1e-12);
        assert_eq!((points[3].slew_place, points[3].load_place), (Place::Last, Place::Last));
        assert_eq!(interval(&[1.0, 2.0, 3.0], Place::Inner).unwrap(), 0);
        assert_eq!(interval(&[1.0, 2.0, 3.0, 4.0], Place::Inner).unwrap(), 1);
        assert!(interval(&[1.0, 2.0], Place::Inner).is_err());
        assert!(interval(&[1.0, 3.0, 2.0], Place::Last).is_err());
    }

    #[test]
    fn points_never_on_table_centre_or_added_points() {
        for rounds in 0..4 {
            let slews = refined(&SLEWS, rounds);
            let loads = refined(&LOADS, rounds);
            for point in check_points(&slews, &loads).unwrap() {
                check_unseen(&slews, &loads, &point).unwrap();
                check_unseen(&SLEWS, &LOADS, &point).unwrap();
                for (index, x) in [(&slews, point.slew), (&loads, point.load)] {
                    assert!(index.iter().all(|v| (v - x).abs() > 1e-6 * v.abs()));
                    assert!(centres(index).iter().all(|c| (c - x).abs() > 1e-6 * c.abs()));
                    assert!(refined(index, 3).iter().all(|v| (v - x).abs() > 1e-6 * v.abs()));
                }
            }
        }
    }

    #[test]
    fn used_points_are_caught() {
        for x in SLEWS[1..6].iter().copied().chain(centres(&SLEWS)).chain(refined(&SLEWS, 4)[1..96].iter().copied()) {
            assert!(unseen(&SLEWS, x).is_err(), "{x}");
        }
        // outside the index, or at its ends
        assert!(unseen(&SLEWS, 0.01).is_err());
        assert!(unseen(&SLEWS, 1.6).is_err());
        assert!(unseen(&SLEWS, 0.005).is_err());
        assert!(unseen(&[0.1, 0.1, 0.2], 0.15).is_err());
    }
}
