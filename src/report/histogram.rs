// ---------------------------------------------------------------------------
// report/histogram.rs : error histograms as SVG and CSV
// ---------------------------------------------------------------------------

use std::fmt::Write as _;
use std::path::Path;

use anyhow::{anyhow, bail, ensure, Result};
use plotters::prelude::*;

const SIZE: (u32, u32) = (900, 520);
const FONT: (&str, u32) = ("sans-serif", 18);
const FEWEST_BINS: usize = 5;
const MOST_BINS: usize = 20;

/// One bin, lower edge inclusive; the last bin holds its upper edge too.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bin {
    pub lower: f64,
    pub upper: f64,
    pub count: usize,
}

/// The square root of the count, between FEWEST_BINS and MOST_BINS.
pub fn bin_count(values: usize) -> usize {
    ((values as f64).sqrt().ceil() as usize).clamp(FEWEST_BINS, MOST_BINS)
}

/// Equal bins from the least to the greatest value. Values that are all
/// equal take bins of width 1% of their size around them.
pub fn bins(values: &[f64], count: usize) -> Result<Vec<Bin>> {
    ensure!(!values.is_empty(), "no values to bin");
    ensure!(count >= 1, "no bins");
    if let Some(k) = values.iter().position(|v| !v.is_finite()) {
        bail!("value {} of {} is {}", k + 1, values.len(), values[k]);
    }
    let mut low = values.iter().copied().fold(f64::INFINITY, f64::min);
    let mut high = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    if high == low {
        let half = 0.005 * low.abs().max(1e-12) * count as f64;
        low -= half;
        high += half;
    }
    let width = (high - low) / count as f64;
    let mut found: Vec<Bin> = (0..count).map(|k| Bin { lower: low + k as f64 * width, upper: low + (k + 1) as f64 * width, count: 0 }).collect();
    found[count - 1].upper = high;
    for &value in values {
        let k = (((value - low) / width).floor() as usize).min(count - 1);
        found[k].count += 1;
    }
    Ok(found)
}

/// Bins over the values between two nearest-rank quantiles, and the counts
/// left below and above them.
#[derive(Clone, Debug, PartialEq)]
pub struct Histogram {
    pub bins: Vec<Bin>,
    pub below: usize,
    pub above: usize,
}

/// A histogram whose bins leave out `tail_share` of the values at each end,
/// so that a few far points do not crowd the rest into one bin.
pub fn histogram(values: &[f64], count: usize, tail_share: f64) -> Result<Histogram> {
    ensure!((0.0..0.5).contains(&tail_share), "a tail share of {tail_share} leaves nothing to bin");
    ensure!(!values.is_empty(), "no values to bin");
    if let Some(k) = values.iter().position(|v| !v.is_finite()) {
        bail!("value {} of {} is {}", k + 1, values.len(), values[k]);
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let last = sorted.len() - 1;
    let low = sorted[(tail_share * last as f64).floor() as usize];
    let high = sorted[((1.0 - tail_share) * last as f64).ceil() as usize];
    let inside: Vec<f64> = values.iter().copied().filter(|v| (low..=high).contains(v)).collect();
    Ok(Histogram {
        bins: bins(&inside, count)?,
        below: values.iter().filter(|&&v| v < low).count(),
        above: values.iter().filter(|&&v| v > high).count(),
    })
}

fn failed<E: std::fmt::Display>(error: E) -> anyhow::Error {
    anyhow!("plotting: {error}")
}

/// The bins as bars, on an axis wide enough to show each gate in red.
pub fn svg(path: &Path, caption: &str, unit: &str, found: &[Bin], limits: &[f64]) -> Result<()> {
    let (first, last) = match (found.first(), found.last()) {
        (Some(first), Some(last)) => (first, last),
        _ => bail!("no bins to draw"),
    };
    ensure!(limits.iter().all(|l| l.is_finite()), "a gate of {limits:?} cannot be drawn");
    let low = limits.iter().copied().fold(first.lower, f64::min);
    let high = limits.iter().copied().fold(last.upper, f64::max);
    let pad = 0.02 * (high - low);
    let tallest = found.iter().map(|b| b.count).max().unwrap_or(0);
    let root = SVGBackend::new(path, SIZE).into_drawing_area();
    root.fill(&WHITE).map_err(failed)?;
    let mut chart = ChartBuilder::on(&root)
        .caption(caption, FONT)
        .margin(12)
        .x_label_area_size(40)
        .y_label_area_size(60)
        .build_cartesian_2d(low - pad..high + pad, 0usize..tallest + 1)
        .map_err(failed)?;
    chart.configure_mesh().x_desc(unit).y_desc("figures").draw().map_err(failed)?;
    chart
        .draw_series(found.iter().map(|b| Rectangle::new([(b.lower, 0), (b.upper, b.count)], BLUE.mix(0.6).filled())))
        .map_err(failed)?;
    for &limit in limits {
        chart.draw_series(LineSeries::new([(limit, 0), (limit, tallest + 1)], RED.stroke_width(2))).map_err(failed)?;
    }
    root.present().map_err(failed)?;
    Ok(())
}

/// A field for a CSV file, quoted where it holds a comma or a quote.
pub fn csv_field(text: &str) -> String {
    if text.contains([',', '"', '\n']) {
        format!("\"{}\"", text.replace('"', "\"\""))
    } else {
        text.to_string()
    }
}

/// The bins as a Markdown table, with the values left out at each end.
pub fn table(found: &Histogram, digits: usize) -> String {
    let mut text = String::from("| from | to | figures |\n|---|---|---|\n");
    if let (Some(first), Some(last)) = (found.bins.first(), found.bins.last()) {
        if found.below > 0 {
            let _ = writeln!(text, "| below | {:.digits$} | {} |", first.lower, found.below);
        }
        for bin in &found.bins {
            let _ = writeln!(text, "| {:.digits$} | {:.digits$} | {} |", bin.lower, bin.upper, bin.count);
        }
        if found.above > 0 {
            let _ = writeln!(text, "| {:.digits$} | above | {} |", last.upper, found.above);
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn counts_and_edges() {
        let values = [0.0, 0.1, 0.25, 0.5, 0.99, 1.0];
        let found = bins(&values, 4).unwrap();
        assert_eq!(found.iter().map(|b| b.count).collect::<Vec<_>>(), [2, 1, 1, 2]);
        assert_eq!(found[0].lower, 0.0);
        assert_eq!(found[3].upper, 1.0);
        // the greatest value falls in the last bin, and order does not matter
        let mut reversed = values;
        reversed.reverse();
        assert_eq!(bins(&reversed, 4).unwrap(), found);
        // a value on an inner edge opens the upper bin
        assert_eq!(bins(&[0.0, 0.5, 1.0], 2).unwrap().iter().map(|b| b.count).collect::<Vec<_>>(), [1, 2]);
    }

    #[test]
    fn tails_left_out_at_each_end() {
        // 0 to 99 and one far point each way
        let mut values: Vec<f64> = (0..100).map(f64::from).collect();
        values.push(-500.0);
        values.push(900.0);
        let found = histogram(&values, 10, 0.01).unwrap();
        assert_eq!((found.below, found.above), (1, 1));
        assert_eq!(found.bins.iter().map(|b| b.count).sum::<usize>(), 100);
        assert_eq!((found.bins[0].lower, found.bins[9].upper), (0.0, 99.0));
        let text = table(&found, 1);
        assert!(text.contains("| below | 0.0 | 1 |") && text.contains("| 99.0 | above | 1 |"), "{text}");
        // with no tail left out every value is binned
        let whole = histogram(&values, 10, 0.0).unwrap();
        assert_eq!((whole.below, whole.above, whole.bins[0].lower), (0, 0, -500.0));
        assert!(histogram(&values, 10, 0.5).is_err());
        assert!(histogram(&[1.0, f64::NAN], 10, 0.01).is_err());
    }

    #[test]
    fn equal_values_and_bad_input() {
        let found = bins(&[2.0, 2.0], 5).unwrap();
        assert_eq!(found.iter().map(|b| b.count).sum::<usize>(), 2);
        assert!(found[0].lower < 2.0 && found[4].upper > 2.0);
        assert!(bins(&[], 5).is_err());
        assert!(bins(&[1.0, f64::NAN], 5).is_err());
        assert!(bins(&[1.0, f64::INFINITY], 5).is_err());
        assert!(bins(&[1.0], 0).is_err());
    }

    #[test]
    fn bin_counts_just_past_each_end() {
        assert_eq!(bin_count(1), FEWEST_BINS);
        assert_eq!(bin_count(25), 5);
        assert_eq!(bin_count(26), 6);
        assert_eq!(bin_count(400), 20);
        assert_eq!(bin_count(401), MOST_BINS);
    }

    #[test]
    fn draws_bars_and_limits() {
        let folder = std::env::temp_dir().join(format!("epav-histogram-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("errors.svg");
        let found = bins(&[-0.4, -0.1, 0.0, 0.2, 0.3, 1.2], 5).unwrap();
        svg(&path, "errors", "ps", &found, &[-1.5, 1.0]).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.starts_with("<svg") && text.contains("errors"));
        assert!(svg(&folder.join("none.svg"), "x", "ps", &[], &[]).is_err());
        assert_eq!(csv_field("A->X/combinational"), "A->X/combinational");
        assert_eq!(csv_field("rise, 0.1"), "\"rise, 0.1\"");
        let whole = Histogram { bins: found.clone(), below: 0, above: 0 };
        assert!(table(&whole, 2).contains("| -0.40 | -0.08 | 2 |"), "{}", table(&whole, 2));
    }
}
