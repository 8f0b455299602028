use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::Deserialize;

use crate::pad::Node;

/// Temperatures outside this range are always marked as extrapolated.
pub const TEMPERATURE_RANGE: (f64, f64) = (-40.0, 125.0);

/// Allowed node values on each axis of a grid.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct GridDefinition {
    pub core: Vec<f64>,
    pub io: Vec<f64>,
    pub temp: Vec<f64>,
    pub age: Vec<f64>,
}

impl GridDefinition {
    pub fn load(path: &Path) -> Result<GridDefinition> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        GridDefinition::from_str(&text).with_context(|| format!("grid definition {}", path.display()))
    }

    pub fn from_str(text: &str) -> Result<GridDefinition> {
        let grid: GridDefinition = toml::from_str(text).context("parsing grid definition")?;
        for (name, axis) in grid.axes() {
            if axis.is_empty() {
                bail!("axis {} has no node", name);
            }
            if axis.iter().any(|value| !value.is_finite()) || axis.windows(2).any(|pair| pair[1] <= pair[0]) {
                bail!("axis {} must be finite and strictly increasing", name);
            }
        }
        if grid.age[0] < 0.0 || grid.core[0] <= 0.0 || grid.io[0] <= 0.0 {
            bail!("supplies must be positive and ages at least 0");
        }
        Ok(grid)
    }

    fn axes(&self) -> [(&'static str, &[f64]); 4] {
        [("core", &self.core), ("io", &self.io), ("temp", &self.temp), ("age", &self.age)]
    }
}

/// A point that a view is written for.
#[derive(Clone, Debug, PartialEq)]
pub struct Target {
    pub process: String,
    pub core: f64,
    pub io: f64,
    pub temp: f64,
    pub age: f64,
}

/// The nodes of one axis that a target needs, and how far it lies outside them.
#[derive(Clone, Debug, PartialEq)]
pub struct AxisStencil {
    pub nodes: Vec<f64>,
    /// Distance beyond the first (negative) or last (positive) node of the list.
    pub outside: Option<f64>,
}

/// Bracketing nodes of `value`: the node alone when it is one, else the two around it,
/// and with `wide` one more on each side where the list has one. Outside the list the
/// last interval on that side is taken, for linear extrapolation.
pub fn axis_stencil(nodes: &[f64], value: f64, wide: bool) -> Result<AxisStencil> {
    if !value.is_finite() {
        bail!("target value {} is not a number", value);
    }
    let (first, last) = match (nodes.first(), nodes.last()) {
        (Some(first), Some(last)) => (*first, *last),
        _ => bail!("an axis without nodes gives no stencil"),
    };
    if let Some(node) = nodes.iter().find(|node| **node == value) {
        return Ok(AxisStencil { nodes: vec![*node], outside: None });
    }
    if nodes.len() < 2 {
        bail!("{} lies off the only node {}, so nothing can be interpolated", value, first);
    }
    if value < first {
        return Ok(AxisStencil { nodes: nodes[..2].to_vec(), outside: Some(value - first) });
    }
    if value > last {
        return Ok(AxisStencil { nodes: nodes[nodes.len() - 2..].to_vec(), outside: Some(value - last) });
    }
    let upper = nodes.iter().position(|node| *node > value).context("bracket")?;
    let lower = upper - 1;
    let (from, to) = if wide { (lower.saturating_sub(1), (upper + 1).min(nodes.len() - 1)) } else { (lower, upper) };
    Ok(AxisStencil { nodes: nodes[from..=to].to_vec(), outside: None })
}

/// The stencil of a target: linear on core supply, temperature and age, PCHIP on the I/O supply.
#[derive(Clone, Debug, PartialEq)]
pub struct Stencil {
    pub process: String,
    pub core: AxisStencil,
    pub io: AxisStencil,
    pub temp: AxisStencil,
    pub age: AxisStencil,
}

pub fn stencil(grid: &GridDefinition, target: &Target) -> Result<Stencil> {
    Ok(Stencil {
        process: target.process.clone(),
        core: axis_stencil(&grid.core, target.core, false).context("core supply")?,
        io: axis_stencil(&grid.io, target.io, true).context("I/O supply")?,
        temp: axis_stencil(&grid.temp, target.temp, false).context("temperature")?,
        age: axis_stencil(&grid.age, target.age, false).context("age")?,
    })
}

impl Stencil {
    /// Every node of the stencil, core supply outermost and age innermost.
    pub fn nodes(&self) -> Vec<Node> {
        let mut nodes = Vec::new();
        for &core in &self.core.nodes {
            for &io in &self.io.nodes {
                for &temp in &self.temp.nodes {
                    for &age in &self.age.nodes {
                        nodes.push(Node { process: self.process.clone(), core, io, temp, age });
                    }
                }
            }
        }
        nodes
    }

    /// Axes on which the view is extrapolated, with the distance from the last node. A
    /// temperature outside TEMPERATURE_RANGE is marked whatever the grid holds.
    pub fn extrapolated(&self, target: &Target) -> Vec<(&'static str, f64)> {
        let mut marks = Vec::new();
        for (name, axis) in [("core", &self.core), ("io", &self.io), ("temp", &self.temp), ("age", &self.age)] {
            if let Some(distance) = axis.outside {
                marks.push((name, distance));
            }
        }
        let (low, high) = TEMPERATURE_RANGE;
        if (target.temp < low || target.temp > high) && self.temp.outside.is_none() {
            let distance = if target.temp < low { target.temp - low } else { target.temp - high };
            marks.push(("temp", distance));
        }
        marks
    }
}

/// A distance from the last node in at most six decimals, as the report and the view print it.
pub fn distance_text(distance: f64) -> String {
    let digits = format!("{:.6}", distance);
    digits.trim_end_matches('0').trim_end_matches('.').to_string()
}

// INTERPOLATION

/// Linear interpolation through one or two nodes; outside them the line is extended.
pub fn linear(xs: &[f64], ys: &[f64], x: f64) -> Result<f64> {
    match (xs, ys) {
        ([x0], [y0]) if *x0 == x => Ok(*y0),
        ([x0], _) => bail!("one node at {} cannot give a value at {}", x0, x),
        ([x0, x1], [y0, y1]) if x1 > x0 => Ok(y0 + (y1 - y0) * (x - x0) / (x1 - x0)),
        _ => bail!("linear interpolation needs one or two increasing nodes with a value each"),
    }
}

/// Monotone piecewise cubic (Fritsch and Carlson) through the nodes. Between nodes it never
/// leaves the range of the two around it; outside the nodes the last interval is extended
/// linearly, as for every other axis.
pub fn pchip(xs: &[f64], ys: &[f64], x: f64) -> Result<f64> {
    if xs.len() != ys.len() || xs.is_empty() {
        bail!("PCHIP needs one value for each node");
    }
    if xs.windows(2).any(|pair| pair[1] <= pair[0]) || ys.iter().any(|value| !value.is_finite()) {
        bail!("PCHIP needs strictly increasing nodes and finite values");
    }
    let count = xs.len();
    if count <= 2 {
        return linear(xs, ys, x);
    }
    if x < xs[0] {
        return linear(&xs[..2], &ys[..2], x);
    }
    if x > xs[count - 1] {
        return linear(&xs[count - 2..], &ys[count - 2..], x);
    }

    let widths: Vec<f64> = xs.windows(2).map(|pair| pair[1] - pair[0]).collect();
    let slopes: Vec<f64> = (0..count - 1).map(|k| (ys[k + 1] - ys[k]) / widths[k]).collect();
    let mut derivatives = vec![0.0; count];
    for k in 1..count - 1 {
        if slopes[k - 1] * slopes[k] > 0.0 {
            let first = 2.0 * widths[k] + widths[k - 1];
            let second = widths[k] + 2.0 * widths[k - 1];
            derivatives[k] = (first + second) / (first / slopes[k - 1] + second / slopes[k]);
        }
    }
    derivatives[0] = end_derivative(widths[0], widths[1], slopes[0], slopes[1]);
    derivatives[count - 1] =
        end_derivative(widths[count - 2], widths[count - 3], slopes[count - 2], slopes[count - 3]);

    let k = xs.windows(2).position(|pair| x <= pair[1]).context("interval")?;
    let t = (x - xs[k]) / widths[k];
    let h00 = (1.0 + 2.0 * t) * (1.0 - t) * (1.0 - t);
    let h10 = t * (1.0 - t) * (1.0 - t);
    let h01 = t * t * (3.0 - 2.0 * t);
    let h11 = t * t * (t - 1.0);
    Ok(h00 * ys[k] + h10 * widths[k] * derivatives[k] + h01 * ys[k + 1] + h11 * widths[k] * derivatives[k + 1])
}

/// One-sided three-point end slope, kept monotone.
fn end_derivative(width: f64, next_width: f64, slope: f64, next_slope: f64) -> f64 {
    let derivative = ((2.0 * width + next_width) * slope - width * next_slope) / (width + next_width);
    if derivative * slope <= 0.0 {
        0.0
    } else if slope * next_slope <= 0.0 && derivative.abs() > 3.0 * slope.abs() {
        3.0 * slope
    } else {
        derivative
    }
}

/// One table entry at the target from its value at every stencil node: PCHIP over the I/O
/// supply, then linear in age, temperature and core supply. Age is linear in t^n, with n the
/// time exponent of the ageing input (`exponent`), so a target between age nodes needs it.
pub fn interpolate_entry(stencil: &Stencil, target: &Target, exponent: Option<f64>, value: impl Fn(&Node) -> Result<f64>) -> Result<f64> {
    let ages = &stencil.age.nodes;
    let age_axis = if ages.len() > 1 {
        let Some(n) = exponent else {
            bail!("age {} lies between or beyond age nodes, and interpolation in age needs the ageing input's exponent", target.age);
        };
        if !(n.is_finite() && n > 0.0 && n <= 1.0) {
            bail!("the ageing exponent {} lies outside 0 to 1", n);
        }
        if target.age < 0.0 {
            bail!("age {} is negative", target.age);
        }
        Some((ages.iter().map(|age| age.powf(n)).collect::<Vec<f64>>(), target.age.powf(n)))
    } else {
        None
    };
    let mut over_core = Vec::new();
    for &core in &stencil.core.nodes {
        let mut over_temp = Vec::new();
        for &temp in &stencil.temp.nodes {
            let mut over_age = Vec::new();
            for &age in ages {
                let mut over_io = Vec::new();
                for &io in &stencil.io.nodes {
                    let node = Node { process: stencil.process.clone(), core, io, temp, age };
                    over_io.push(value(&node).with_context(|| format!("node {}", node.name()))?);
                }
                over_age.push(pchip(&stencil.io.nodes, &over_io, target.io)?);
            }
            over_temp.push(match &age_axis {
                Some((xs, x)) => linear(xs, &over_age, *x)?,
                None => linear(ages, &over_age, target.age)?,
            });
        }
        over_core.push(linear(&stencil.temp.nodes, &over_temp, target.temp)?);
    }
    linear(&stencil.core.nodes, &over_core, target.core)
}

#[cfg(test)]
mod tests {
    use super::*;

    const CI_GRID: &str = include_str!("../../../config/grid_ci.toml");
    const DEFAULT_GRID: &str = include_str!("../../../config/grid_default.toml");

    fn target(core: f64, io: f64, temp: f64) -> Target {
        Target { process: "tt".into(), core, io, temp, age: 0.0 }
    }

    // STENCILS

    #[test]
    fn ci_grid_gives_six_nodes_for_the_held_out_point() {
        let grid = GridDefinition::from_str(CI_GRID).unwrap();
        let stencil = stencil(&grid, &target(1.70, 3.15, 100.0)).unwrap();
        assert_eq!(stencil.core.nodes, vec![1.60, 1.80]);
        assert_eq!(stencil.io.nodes, vec![3.00, 3.30, 3.60]);
        assert_eq!(stencil.temp.nodes, vec![100.0]);
        assert_eq!(stencil.nodes().len(), 6);
        assert!(stencil.extrapolated(&target(1.70, 3.15, 100.0)).is_empty());
    }

    #[test]
    fn default_grid_gives_sixteen_nodes_off_every_list() {
        let grid = GridDefinition::from_str(DEFAULT_GRID).unwrap();
        let stencil = stencil(&grid, &target(1.70, 3.15, 50.0)).unwrap();
        assert_eq!(stencil.io.nodes, vec![2.50, 3.00, 3.30, 3.60]);
        assert_eq!(stencil.temp.nodes, vec![25.0, 65.0]);
        assert_eq!(stencil.nodes().len(), 16);
    }

    #[test]
    fn brackets_at_the_ends_and_outside() {
        let nodes = [1.65, 1.95, 2.50, 3.00];
        assert_eq!(axis_stencil(&nodes, 2.90, true).unwrap().nodes, vec![1.95, 2.50, 3.00]);
        assert_eq!(axis_stencil(&nodes, 1.70, true).unwrap().nodes, vec![1.65, 1.95, 2.50]);
        assert_eq!(axis_stencil(&nodes, 2.90, false).unwrap().nodes, vec![2.50, 3.00]);
        assert_eq!(axis_stencil(&nodes, 2.50, true).unwrap().nodes, vec![2.50]);
        let below = axis_stencil(&nodes, 1.60, true).unwrap();
        assert_eq!((below.nodes, below.outside), (vec![1.65, 1.95], Some(1.60 - 1.65)));
        let above = axis_stencil(&nodes, 3.10, false).unwrap();
        assert_eq!(above.nodes, vec![2.50, 3.00]);
        assert!((above.outside.unwrap() - 0.10).abs() < 1e-12);
        assert!(axis_stencil(&[25.0], 30.0, false).is_err());
        assert!(axis_stencil(&[], 30.0, false).is_err());
        assert!(axis_stencil(&nodes, f64::NAN, false).is_err());
    }

    #[test]
    fn temperature_outside_the_kit_range_is_marked() {
        let grid = GridDefinition::from_str("core = [1.6, 1.8]\nio = [3.0, 3.3]\ntemp = [-50.0, 25.0, 150.0]\nage = [0.0]\n").unwrap();
        let hot = target(1.7, 3.1, 130.0);
        assert_eq!(stencil(&grid, &hot).unwrap().extrapolated(&hot), vec![("temp", 5.0)]);
        let cold = target(1.7, 3.1, -45.0);
        assert_eq!(stencil(&grid, &cold).unwrap().extrapolated(&cold), vec![("temp", -5.0)]);
        let inside = target(1.7, 3.1, 125.0);
        assert!(stencil(&grid, &inside).unwrap().extrapolated(&inside).is_empty());
        let beyond = target(1.9, 3.1, 25.0);
        let marks = stencil(&grid, &beyond).unwrap().extrapolated(&beyond);
        assert_eq!(marks.len(), 1);
        assert_eq!(marks[0].0, "core");
    }

    #[test]
    fn distances_print_plainly() {
        assert_eq!(distance_text(30.0), "30");
        assert_eq!(distance_text(100.0), "100");
        assert_eq!(distance_text(1.9 - 1.8), "0.1");
        assert_eq!(distance_text(1.9 - 1.95), "-0.05");
    }

    #[test]
    fn garbled_grids_are_refused() {
        for text in [
            "core = [1.8, 1.6]\nio = [3.3]\ntemp = [25.0]\nage = [0.0]\n",
            "core = []\nio = [3.3]\ntemp = [25.0]\nage = [0.0]\n",
            "core = [1.8]\nio = [3.3]\ntemp = [25.0]\n",
            "core = [1.8]\nio = [3.3]\ntemp = [25.0]\nage = [-1.0]\n",
            "core = [1.8]\nio = [3.3]\ntemp = [25.0, 25.0]\nage = [0.0]\n",
        ] {
            assert!(GridDefinition::from_str(text).is_err(), "{}", text);
        }
    }

    // INTERPOLATION
    //
    // A strongly curved entry whose corners all differ, sampled at the nodes
    //   f(core, io, temp) = core^3 x (1 + (temp / 50)^2) / io^2
    // on core 1.6 and 1.8 V, io 3.0, 3.3 and 3.6 V, temp 25, 65 and 100 C. Each case below is
    // worked out by hand from those node values: core^3 is 4.096 and 5.832, io^2 is 9 and
    // 10.89, and the temperature factor is 1.25, 2.69 and 5 at 25, 65 and 100 C.

    fn curved(node: &Node) -> Result<f64> {
        Ok(node.core.powi(3) * (1.0 + (node.temp / 50.0).powi(2)) / (node.io * node.io))
    }

    fn grid() -> GridDefinition {
        GridDefinition::from_str("core = [1.6, 1.8]\nio = [3.0, 3.3, 3.6]\ntemp = [25.0, 65.0, 100.0]\nage = [0.0, 10.0]\n")
            .unwrap()
    }

    fn at(core: f64, io: f64, temp: f64) -> f64 {
        let target = target(core, io, temp);
        interpolate_entry(&stencil(&grid(), &target).unwrap(), &target, None, curved).unwrap()
    }

    fn close(value: f64, expected: f64) {
        assert!((value - expected).abs() < 1e-9 * expected.abs(), "interpolated {} against the hand value {}", value, expected);
    }

    #[test]
    fn exactly_at_a_node() {
        close(at(1.8, 3.3, 100.0), 5.832 * 5.0 / 10.89);
    }

    #[test]
    fn off_the_grid_in_core_and_temperature() {
        // At 35 C the temperature share is 10/40, so 1.25 + 0.25 x (2.69 - 1.25) = 1.61.
        // At 1.7 V the core share is 1/2, so (4.096 + 5.832) / 2 = 4.964.
        close(at(1.7, 3.3, 35.0), 4.964 * 1.61 / 10.89);
    }

    #[test]
    fn in_the_last_interval_of_temperature() {
        // At 90 C, between 65 and 100 C: 2.69 + 25/35 x (5 - 2.69) = 4.34.
        close(at(1.8, 3.3, 90.0), 5.832 * 4.34 / 10.89);
    }

    #[test]
    fn extrapolated_on_both_sides_of_temperature() {
        // At 10 C from 25 and 65 C: 1.25 - 15 x 1.44/40 = 0.71.
        // At 110 C from 65 and 100 C: 5 + 10 x 2.31/35 = 5.66.
        close(at(1.6, 3.0, 10.0), 4.096 * 0.71 / 9.0);
        close(at(1.6, 3.0, 110.0), 4.096 * 5.66 / 9.0);
    }

    #[test]
    fn pchip_by_hand_on_the_io_supply() {
        // Values 1/io^2 at 3.0, 3.3 and 3.6 V: 0.111111, 0.091827, 0.077160.
        // Slopes: d0 = (0.091827 - 0.111111) / 0.3 = -0.064279, d1 = -0.048890.
        // Middle derivative (equal widths): 2 / (1/d0 + 1/d1) = -0.055538.
        // End derivative at 3.0 V: (3 d0 - d1) / 2 = -0.071974, same sign as d0.
        // At 3.15 V (t = 1/2): (y0 + y1) / 2 + 0.3 x (m0 - m1) / 8
        let y0 = 1.0 / 9.0;
        let y1 = 1.0 / (3.3 * 3.3);
        let y2 = 1.0 / (3.6 * 3.6);
        let d0 = (y1 - y0) / 0.3;
        let d1 = (y2 - y1) / 0.3;
        let m1 = 2.0 / (1.0 / d0 + 1.0 / d1);
        let m0 = (3.0 * d0 - d1) / 2.0;
        let expected = (y0 + y1) / 2.0 + 0.3 * (m0 - m1) / 8.0;
        close(pchip(&[3.0, 3.3, 3.6], &[y0, y1, y2], 3.15).unwrap(), expected);
        assert!((expected - 1.0 / (3.15 * 3.15)).abs() < 2e-4);
    }

    #[test]
    fn pchip_does_not_overshoot_a_step() {
        let xs = [1.65, 1.95, 2.50, 3.00];
        let ys = [10.0, 9.9, 2.0, 1.9];
        for step in 0..=100 {
            let x = 1.65 + (3.00 - 1.65) * step as f64 / 100.0;
            let value = pchip(&xs, &ys, x).unwrap();
            let k = xs.windows(2).position(|pair| x <= pair[1]).unwrap();
            let (low, high) = (ys[k].min(ys[k + 1]), ys[k].max(ys[k + 1]));
            assert!(value >= low - 1e-12 && value <= high + 1e-12, "{} at {}", value, x);
        }
    }

    #[test]
    fn pchip_extends_the_last_interval_linearly() {
        let xs = [3.0, 3.3, 3.6];
        let ys = [3.0, 2.0, 1.5];
        close(pchip(&xs, &ys, 2.7).unwrap(), 4.0);
        close(pchip(&xs, &ys, 3.9).unwrap(), 1.0);
        assert!(pchip(&xs, &ys[..2], 3.1).is_err());
        assert!(pchip(&[3.0, 3.0], &[1.0, 2.0], 3.0).is_err());
    }

    #[test]
    fn age_between_nodes_needs_the_exponent() {
        let aged = Target { age: 5.0, ..target(1.7, 3.3, 35.0) };
        assert!(interpolate_entry(&stencil(&grid(), &aged).unwrap(), &aged, None, curved).is_err());
        for bad in [0.0, -0.4, 1.5, f64::NAN] {
            assert!(interpolate_entry(&stencil(&grid(), &aged).unwrap(), &aged, Some(bad), curved).is_err(), "{}", bad);
        }
    }

    // AGE
    //
    // The entry above times an age factor that is curved in t, so that no corner of the
    // stencil repeats: g(age) = 1 + 0.3 x sqrt(age) + 0.01 x age, on age nodes 0, 1, 3 and
    // 10 years, with the time exponent n = 0.45. Its node values are g(0) = 1,
    // g(1) = 1.31, g(3) = 1.5496152423 and g(10) = 2.0486832981. Linear in t^n, a target at age
    // a between nodes a0 and a1 takes the share (a^n - a0^n) / (a1^n - a0^n) of the way.

    fn aged_curved(node: &Node) -> Result<f64> {
        Ok(curved(node)? * (1.0 + 0.3 * node.age.sqrt() + 0.01 * node.age))
    }

    fn aged_grid() -> GridDefinition {
        GridDefinition::from_str("core = [1.6, 1.8]\nio = [3.0, 3.3, 3.6]\ntemp = [25.0, 65.0, 100.0]\nage = [0.0, 1.0, 3.0, 10.0]\n").unwrap()
    }

    fn aged_at(core: f64, io: f64, temp: f64, age: f64) -> f64 {
        let target = Target { age, ..target(core, io, temp) };
        interpolate_entry(&stencil(&aged_grid(), &target).unwrap(), &target, Some(0.45), aged_curved).unwrap()
    }

    #[test]
    fn off_the_grid_in_temperature_and_age() {
        // At 0.5 years, between 0 and 1: 0.5^0.45 = 0.7320428480, so the age factor is
        // 1 + 0.7320428480 x 0.31 = 1.2269332829. At 80 C the temperature share between 65
        // and 100 C is 15/35, so 2.69 + 15/35 x 2.31 = 3.68.
        close(aged_at(1.8, 3.3, 80.0, 0.5), 5.832 * 3.68 / 10.89 * 1.2269332829);
    }

    #[test]
    fn in_the_last_interval_of_age() {
        // At 5 years, between 3 and 10: 3^0.45 = 1.6394741168, 5^0.45 = 2.0631770677 and
        // 10^0.45 = 2.8183829313, so the share is 0.4237029509 / 1.1789088145 = 0.3594026490,
        // and the age factor 1.5496152423 + 0.3594026490 x 0.4990680558 = 1.7289816236.
        close(aged_at(1.6, 3.0, 100.0, 5.0), 4.096 * 5.0 / 9.0 * 1.7289816236);
        // Off the grid in core supply and temperature too, at 1.7 V and 35 C.
        close(aged_at(1.7, 3.3, 35.0, 5.0), 4.964 * 1.61 / 10.89 * 1.7289816236);
    }

    #[test]
    fn beyond_the_last_age_node() {
        // At 20 years, the line through 3 and 10 years in t^n: 20^0.45 = 3.8500245431, share
        // (3.8500245431 - 1.6394741168) / 1.1789088145 = 1.8750817698, factor
        // 1.5496152423 + 1.8750817698 x 0.4990680558 = 2.4854086555.
        close(aged_at(1.8, 3.3, 100.0, 20.0), 5.832 * 5.0 / 10.89 * 2.4854086555);
    }

    #[test]
    fn a_failing_node_fails_the_entry() {
        let target = target(1.7, 3.3, 35.0);
        let missing = |_: &Node| -> Result<f64> { bail!("node not in the store") };
        assert!(interpolate_entry(&stencil(&grid(), &target).unwrap(), &target, None, missing).is_err());
    }
}
