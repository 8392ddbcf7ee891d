// ---------------------------------------------------------------------------
// variation/plot.rs : SVG figures of the die study
// ---------------------------------------------------------------------------

use std::path::Path;

use anyhow::{anyhow, ensure, Result};
use plotters::prelude::*;

const SIZE: (u32, u32) = (900, 520);
const FONT: (&str, u32) = ("sans-serif", 18);

/// A line `intercept + slope x`.
#[derive(Clone, Copy, Debug)]
pub struct Line {
    pub intercept: f64,
    pub slope: f64,
}

impl Line {
    fn at(&self, x: f64) -> f64 {
        self.intercept + self.slope * x
    }
}

/// One die of the delay plot: its mean delay at each depth and its fitted line.
pub struct DieSeries {
    pub label: String,
    pub means: Vec<(f64, f64)>,
    pub line: Line,
}

/// A 95% interval and its estimate.
#[derive(Clone, Copy, Debug)]
pub struct Interval {
    pub lower: f64,
    pub estimate: f64,
    pub upper: f64,
}

fn range(values: impl Iterator<Item = f64>) -> Result<(f64, f64)> {
    let (mut low, mut high) = (f64::INFINITY, f64::NEG_INFINITY);
    for value in values {
        ensure!(value.is_finite(), "a plotted value is {value}");
        low = low.min(value);
        high = high.max(value);
    }
    ensure!(low.is_finite(), "nothing to plot");
    let pad = 0.05 * (high - low).max(1e-9 * high.abs().max(1.0));
    Ok((low - pad, high + pad))
}

fn failed<E: std::fmt::Display>(error: E) -> anyhow::Error {
    anyhow!("plotting: {error}")
}

fn canvas(path: &Path) -> Result<DrawingArea<SVGBackend<'_>, plotters::coord::Shift>> {
    let root = SVGBackend::new(path, SIZE).into_drawing_area();
    root.fill(&WHITE).map_err(failed)?;
    Ok(root)
}

fn builder<'a, 'b>(root: &'a DrawingArea<SVGBackend<'b>, plotters::coord::Shift>, caption: &str, y_area: u32) -> ChartBuilder<'a, 'static, SVGBackend<'b>> {
    let mut builder = ChartBuilder::on(root);
    builder.caption(caption, FONT).margin(12).x_label_area_size(40).y_label_area_size(y_area);
    builder
}

/// Delay against depth: each die's means and line, and the pooled line in black.
pub fn delay_against_depth(path: &Path, caption: &str, dies: &[DieSeries], pooled: Line) -> Result<()> {
    ensure!(!dies.is_empty(), "no dies to plot");
    let depths: Vec<f64> = dies.iter().flat_map(|d| d.means.iter().map(|m| m.0)).collect();
    let (x_low, x_high) = range(depths.iter().copied())?;
    let (y_low, y_high) = range(dies.iter().flat_map(|d| d.means.iter().map(|m| m.1)).chain([pooled.at(x_low), pooled.at(x_high)]))?;

    let root = canvas(path)?;
    let mut chart = builder(&root, caption, 70)
        .build_cartesian_2d(x_low.min(0.0)..x_high, y_low.min(0.0)..y_high)
        .map_err(failed)?;
    chart.configure_mesh().x_desc("chain depth, stages").y_desc("path delay, ps").draw().map_err(failed)?;

    for (k, die) in dies.iter().enumerate() {
        let colour = Palette99::pick(k).mix(0.8);
        chart.draw_series(die.means.iter().map(|&(x, y)| Circle::new((x, y), 3, colour.filled()))).map_err(failed)?;
        chart.draw_series(LineSeries::new([(0.0, die.line.at(0.0)), (x_high, die.line.at(x_high))], colour)).map_err(failed)?;
    }
    chart
        .draw_series(LineSeries::new([(0.0, pooled.at(0.0)), (x_high, pooled.at(x_high))], BLACK.stroke_width(2)))
        .map_err(failed)?
        .label("pooled")
        .legend(|(x, y)| PathElement::new([(x, y), (x + 20, y)], BLACK.stroke_width(2)));
    chart.configure_series_labels().background_style(WHITE).border_style(BLACK).draw().map_err(failed)?;
    root.present().map_err(failed)?;
    Ok(())
}

/// Intervals with the pooled one first, as the study draws its chips.
pub fn intervals(path: &Path, caption: &str, unit: &str, pooled: Interval, dies: &[(String, Interval)]) -> Result<()> {
    ensure!(!dies.is_empty(), "no dies to plot");
    let all: Vec<Interval> = std::iter::once(pooled).chain(dies.iter().map(|d| d.1)).collect();
    for interval in &all {
        ensure!(interval.lower <= interval.estimate && interval.estimate <= interval.upper, "interval {interval:?} is out of order");
    }
    let (y_low, y_high) = range(all.iter().flat_map(|i| [i.lower, i.upper]))?;
    let labels: Vec<String> = std::iter::once("pooled".to_string()).chain(dies.iter().map(|d| d.0.clone())).collect();
    let count = labels.len() as i32;

    let root = canvas(path)?;
    let mut chart = builder(&root, caption, 80)
        .build_cartesian_2d(-1..count, y_low..y_high)
        .map_err(failed)?;
    chart
        .configure_mesh()
        .x_labels(labels.len() + 2)
        .x_label_formatter(&|x| usize::try_from(*x).ok().and_then(|k| labels.get(k).cloned()).unwrap_or_default())
        .y_desc(unit)
        .draw()
        .map_err(failed)?;
    chart
        .draw_series(all.iter().enumerate().map(|(k, i)| {
            let colour = if k == 0 { BLACK } else { BLUE };
            ErrorBar::new_vertical(k as i32, i.lower, i.estimate, i.upper, colour.filled(), 10)
        }))
        .map_err(failed)?;
    chart
        .draw_series(LineSeries::new([(-1, pooled.lower), (count, pooled.lower)], BLACK.mix(0.4)))
        .map_err(failed)?;
    chart
        .draw_series(LineSeries::new([(-1, pooled.upper), (count, pooled.upper)], BLACK.mix(0.4)))
        .map_err(failed)?;
    root.present().map_err(failed)?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn folder() -> std::path::PathBuf {
        let folder = std::env::temp_dir().join(format!("epav-plot-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    #[test]
    fn draws_both_figures() {
        let folder = folder();
        let line = Line { intercept: 3.0, slope: 25.0 };
        let dies = vec![
            DieSeries { label: "die 1".into(), means: vec![(1.0, 28.0), (2.0, 53.1), (4.0, 103.0), (8.0, 203.2)], line },
            DieSeries { label: "die 2".into(), means: vec![(1.0, 29.0), (2.0, 55.0), (4.0, 107.0), (8.0, 211.0)], line: Line { intercept: 3.0, slope: 26.0 } },
        ];
        let path = folder.join("delay.svg");
        delay_against_depth(&path, "delay", &dies, line).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.starts_with("<svg") && text.contains("pooled"), "{}", &text[..80]);

        let interval = |m: f64| Interval { lower: m - 0.1, estimate: m, upper: m + 0.1 };
        let path = folder.join("slopes.svg");
        intervals(&path, "slopes", "ps a stage", interval(25.0), &[("1".into(), interval(25.05)), ("2".into(), interval(24.9))]).unwrap();
        assert!(std::fs::read_to_string(&path).unwrap().contains("pooled"));
    }

    #[test]
    fn bad_input_fails() {
        let folder = folder();
        let line = Line { intercept: 0.0, slope: 1.0 };
        assert!(delay_against_depth(&folder.join("a.svg"), "x", &[], line).is_err());
        let nan = DieSeries { label: "1".into(), means: vec![(1.0, f64::NAN)], line };
        assert!(delay_against_depth(&folder.join("b.svg"), "x", &[nan], line).is_err());
        let backwards = Interval { lower: 2.0, estimate: 1.5, upper: 1.0 };
        let good = Interval { lower: 1.0, estimate: 1.5, upper: 2.0 };
        assert!(intervals(&folder.join("c.svg"), "x", "ps", good, &[("1".into(), backwards)]).is_err());
        assert!(intervals(&folder.join("d.svg"), "x", "ps", good, &[]).is_err());
    }
}
