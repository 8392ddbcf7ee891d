// ---------------------------------------------------------------------------
// cell.rs : cell model from netlist and DC operating points
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

// ---------------------------------------------------------------------------
// Types
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PgPin {
    pub name: String,
    pub pg_type: String,
    pub voltage_name: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct SignalPin {
    pub name: String,
    pub direction: Direction,
    pub related_power_pin: String,
    pub related_ground_pin: String,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
    Non,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
            Sense::Non => "non_unate",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TimingType {
    Combinational,
    RisingEdge,
}

impl TimingType {
    pub fn liberty(self) -> &'static str {
        match self {
            TimingType::Combinational => "combinational",
            TimingType::RisingEdge => "rising_edge",
        }
    }
}

/// Levels of the other inputs while one input switches.
pub type SideState = BTreeMap<String, bool>;

#[derive(Clone, Debug, PartialEq)]
pub struct Arc {
    pub input: String,
    pub output: String,
    pub timing_type: TimingType,
    pub sense: Sense,
    pub side_states: Vec<SideState>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Latch {
    pub data: String,
    pub enable: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Cell {
    pub name: String,
    /// Ports in netlist order.
    pub ports: Vec<String>,
    pub pg_pins: Vec<PgPin>,
    pub pins: Vec<SignalPin>,
    /// Liberty function of each output pin.
    pub functions: BTreeMap<String, String>,
    pub arcs: Vec<Arc>,
    pub latch: Option<Latch>,
    /// Area in square microns, from the LEF.
    pub area: f64,
}

// ---------------------------------------------------------------------------
// Ports and supplies
// ---------------------------------------------------------------------------

use anyhow::{anyhow, bail, Result};

use crate::kit::Subckt;

/// Splits netlist ports into pg pins (named in the voltage map) and signal pins,
/// and finds each signal pin's supplies through the devices that connect it.
pub fn classify_ports(
    subckt: &Subckt,
    voltage_map: &BTreeMap<String, f64>,
    pg_type: &dyn Fn(&str) -> Result<String>,
) -> Result<(Vec<PgPin>, Vec<SignalPin>)> {
    let mut pg_pins = Vec::new();
    for port in subckt.ports.iter().filter(|p| voltage_map.contains_key(*p)) {
        pg_pins.push(PgPin { name: port.clone(), pg_type: pg_type(port)?, voltage_name: port.clone() });
    }
    let is_power = |net: &str| pg_pins.iter().any(|p| p.name == net && p.pg_type.ends_with("_power"));
    let is_ground = |net: &str| pg_pins.iter().any(|p| p.name == net && p.pg_type.ends_with("_ground"));

    let mut pins = Vec::new();
    for port in subckt.ports.iter().filter(|p| !voltage_map.contains_key(*p)) {
        let gates: Vec<_> = subckt.devices.iter().filter(|d| &d.gate == port).collect();
        let direction = if gates.is_empty() { Direction::Output } else { Direction::Input };
        let starts = |pfet: bool| -> Vec<String> {
            if direction == Direction::Input {
                gates
                    .iter()
                    .filter(|d| d.is_pfet() == pfet)
                    .flat_map(|d| [d.drain.clone(), d.source.clone()])
                    .collect()
            } else {
                vec![port.clone()]
            }
        };
        let power = reach(subckt, &starts(true), true, &is_power)
            .map_err(|e| anyhow!("{} pin {port}: {e}", subckt.name))?;
        let ground = reach(subckt, &starts(false), false, &is_ground)
            .map_err(|e| anyhow!("{} pin {port}: {e}", subckt.name))?;
        pins.push(SignalPin {
            name: port.clone(),
            direction,
            related_power_pin: power,
            related_ground_pin: ground,
        });
    }
    Ok((pg_pins, pins))
}

/// The one supply reached from `starts` through channels of one device type.
fn reach(subckt: &Subckt, starts: &[String], pfet: bool, is_supply: &dyn Fn(&str) -> bool) -> Result<String> {
    let mut seen: std::collections::BTreeSet<String> = starts.iter().cloned().collect();
    let mut queue: Vec<String> = starts.to_vec();
    let mut found = std::collections::BTreeSet::new();
    while let Some(net) = queue.pop() {
        if is_supply(&net) {
            found.insert(net);
            continue;
        }
        for device in subckt.devices.iter().filter(|d| d.is_pfet() == pfet) {
            let other = if device.drain == net {
                &device.source
            } else if device.source == net {
                &device.drain
            } else {
                continue;
            };
            if seen.insert(other.clone()) {
                queue.push(other.clone());
            }
        }
    }
    match found.len() {
        1 => Ok(found.into_iter().next().unwrap()),
        0 => bail!("no {} path to a supply", if pfet { "pfet" } else { "nfet" }),
        _ => bail!("paths to several supplies {found:?}"),
    }
}

// ---------------------------------------------------------------------------
// Function, senses and side states
// ---------------------------------------------------------------------------

/// Level of input `k` in vector `index`.
pub fn level(index: usize, k: usize) -> bool {
    index >> k & 1 == 1
}

/// Minimal sum of products over `inputs`, where truth[index] is the output.
pub fn sop(inputs: &[String], truth: &[bool]) -> Result<String> {
    let n = inputs.len();
    if truth.len() != 1 << n {
        bail!("truth table of {} rows for {n} inputs", truth.len());
    }
    if truth.iter().all(|t| !t) {
        return Ok("0".to_string());
    }
    if truth.iter().all(|t| *t) {
        return Ok("1".to_string());
    }

    // cubes as (care mask, value); prime implicants by exhaustive search
    let covers = |mask: usize, value: usize| (0..truth.len()).filter(move |m| m & mask == value);
    let mut implicants = Vec::new();
    for mask in 0..1usize << n {
        for value in 0..1usize << n {
            if value & !mask != 0 {
                continue;
            }
            if covers(mask, value).all(|m| truth[m]) {
                implicants.push((mask, value));
            }
        }
    }
    let primes: Vec<(usize, usize)> = implicants
        .iter()
        .copied()
        .filter(|&(mask, value)| {
            !implicants.iter().any(|&(other_mask, other_value)| {
                other_mask != mask && other_mask & mask == other_mask && value & other_mask == other_value
            })
        })
        .collect();

    // smallest cover, fewest literals among equals
    let minterms: Vec<usize> = (0..truth.len()).filter(|&m| truth[m]).collect();
    let mut best: Option<(usize, u32, Vec<(usize, usize)>)> = None;
    for choice in 1usize..1 << primes.len() {
        let chosen: Vec<(usize, usize)> =
            primes.iter().enumerate().filter(|(i, _)| choice >> i & 1 == 1).map(|(_, p)| *p).collect();
        if !minterms.iter().all(|&m| chosen.iter().any(|&(mask, value)| m & mask == value)) {
            continue;
        }
        let literals: u32 = chosen.iter().map(|(mask, _)| mask.count_ones()).sum();
        let better = match &best {
            None => true,
            Some((count, lits, _)) => (chosen.len(), literals) < (*count, *lits),
        };
        if better {
            best = Some((chosen.len(), literals, chosen));
        }
    }
    let (_, _, cover) = best.ok_or_else(|| anyhow!("no cover"))?;
    let terms: Vec<String> = cover
        .iter()
        .map(|&(mask, value)| {
            let literals: Vec<String> = (0..n)
                .filter(|k| mask >> k & 1 == 1)
                .map(|k| if value >> k & 1 == 1 { inputs[k].clone() } else { format!("!{}", inputs[k]) })
                .collect();
            format!("({})", literals.join("&"))
        })
        .collect();
    Ok(terms.join(" | "))
}

/// Combinational arcs of one output: sense and the side states that sensitise each input.
pub fn arcs_from_truth(inputs: &[String], output: &str, truth: &[bool]) -> Vec<Arc> {
    let mut arcs = Vec::new();
    for (k, input) in inputs.iter().enumerate() {
        let mut rising = false;
        let mut falling = false;
        let mut side_states = Vec::new();
        for index in (0..truth.len()).filter(|&i| !level(i, k)) {
            let low = truth[index];
            let high = truth[index | 1 << k];
            if low == high {
                continue;
            }
            if high {
                rising = true;
            } else {
                falling = true;
            }
            let state: SideState = inputs
                .iter()
                .enumerate()
                .filter(|(j, _)| *j != k)
                .map(|(j, name)| (name.clone(), level(index, j)))
                .collect();
            side_states.push(state);
        }
        if side_states.is_empty() {
            continue;
        }
        let sense = match (rising, falling) {
            (true, false) => Sense::Positive,
            (false, true) => Sense::Negative,
            _ => Sense::Non,
        };
        arcs.push(Arc {
            input: input.clone(),
            output: output.to_string(),
            timing_type: TimingType::Combinational,
            sense,
            side_states,
        });
    }
    arcs
}

/// Output level from an operating point: a rail within 10% of the swing, else an error.
pub fn logic_level(volts: f64, vdd: f64) -> Result<bool> {
    if volts > 0.9 * vdd {
        Ok(true)
    } else if volts < 0.1 * vdd {
        Ok(false)
    } else {
        bail!("output at {volts:.3} V is not within 10% of a rail")
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn and_with_inverted_input() {
        // index bit 0 is A, bit 1 is SLEEP
        let truth = [false, true, false, false];
        assert_eq!(sop(&names(&["A", "SLEEP"]), &truth).unwrap(), "(A&!SLEEP)");
        let arcs = arcs_from_truth(&names(&["A", "SLEEP"]), "X", &truth);
        assert_eq!(arcs[0].sense, Sense::Positive);
        assert_eq!(arcs[1].sense, Sense::Negative);
        assert_eq!(arcs[1].side_states, vec![BTreeMap::from([("A".to_string(), true)])]);
    }

    #[test]
    fn or_and_inverter() {
        let truth = [false, true, true, true];
        assert_eq!(sop(&names(&["A", "B"]), &truth).unwrap(), "(A) | (B)");
        assert_eq!(sop(&names(&["A"]), &[true, false]).unwrap(), "(!A)");
    }

    #[test]
    fn xor_is_non_unate() {
        let truth = [false, true, true, false];
        let arcs = arcs_from_truth(&names(&["A", "B"]), "X", &truth);
        assert_eq!(arcs[0].sense, Sense::Non);
        assert_eq!(arcs[0].side_states.len(), 2);
        assert_eq!(sop(&names(&["A", "B"]), &truth).unwrap(), "(A&!B) | (!A&B)");
    }

    #[test]
    fn wrong_table_size_fails() {
        assert!(sop(&names(&["A", "B"]), &[true, false]).is_err());
    }

    #[test]
    fn rail_levels() {
        assert!(logic_level(1.63, 1.8).unwrap());
        assert!(!logic_level(0.17, 1.8).unwrap());
        // just past 10% of the swing from either rail
        assert!(logic_level(1.61, 1.8).is_err());
        assert!(logic_level(0.19, 1.8).is_err());
    }
}

// ---------------------------------------------------------------------------
// Cell model from simulation
// ---------------------------------------------------------------------------

use crate::bench::{self, frame, Block, Dut, Frame, LATCH_SEQUENCE};
use crate::deck::{seconds, Bench};
use crate::kit::shipped::Shipped;
use crate::spec::CellEntry;
use crate::spice::Runner;

/// The cell as deck framing sees it.
pub fn dut(cell: &Cell) -> Dut {
    let pins = |direction| cell.pins.iter().filter(|p| p.direction == direction).map(|p| p.name.clone()).collect();
    Dut { name: cell.name.clone(), inputs: pins(Direction::Input), outputs: pins(Direction::Output) }
}

fn inputs_of(pins: &[SignalPin]) -> Vec<String> {
    pins.iter().filter(|p| p.direction == Direction::Input).map(|p| p.name.clone()).collect()
}

/// Output levels over the given input vectors, from one operating-point deck.
pub fn operating_points(
    bench: &Bench,
    cell: &Cell,
    shipped: &Shipped,
    runner: &Runner,
    vectors: &[SideState],
) -> Result<Vec<BTreeMap<String, bool>>> {
    let outputs: Vec<String> =
        cell.pins.iter().filter(|p| p.direction == Direction::Output).map(|p| p.name.clone()).collect();
    let mut blocks = Vec::new();
    for (index, vector) in vectors.iter().enumerate() {
        let waves = bench::side_levels(vector, bench.vdd);
        let names: Vec<String> = (0..outputs.len()).map(|k| format!("o{index}x{k}")).collect();
        let prints = outputs
            .iter()
            .zip(&names)
            .map(|(pin, name)| format!("let {name} = v({pin})\nprint {name}"))
            .collect::<Vec<_>>()
            .join("\n");
        let fields = BTreeMap::from([
            ("point", index.to_string()),
            ("label", format!("{vector:?}")),
            ("prints", prints),
        ]);
        blocks.push(Block { waves, load: 0.0, template: "vector.sp", fields, names });
    }
    let deck = frame(bench, &dut(cell), shipped, &blocks, &Frame::nominal(bench, 1)?)?;
    let outcome = runner.run(&deck.text, &bench.files, &deck.names)?;
    let mut levels = Vec::new();
    for index in 0..vectors.len() {
        let mut row = BTreeMap::new();
        for (k, pin) in outputs.iter().enumerate() {
            let volts = outcome.get(&format!("o{index}x{k}"))?;
            let high = logic_level(volts, bench.vdd).map_err(|e| anyhow!("{} {pin} at {:?}: {e}", cell.name, vectors[index]))?;
            row.insert(pin.clone(), high);
        }
        levels.push(row);
    }
    Ok(levels)
}

/// Builds the cell model: ports and supplies from the netlist, function and arcs
/// from operating points, or for a latch from the cell list, confirmed by a
/// simulated write-and-hold sequence.
pub fn model(
    entry: &CellEntry,
    subckt: &Subckt,
    shipped: &Shipped,
    bench: &Bench,
    runner: &Runner,
    area: f64,
) -> Result<Cell> {
    let (pg_pins, pins) = classify_ports(subckt, &shipped.voltage_map, &|name| shipped.pg_type(name))?;
    let inputs = inputs_of(&pins);
    let outputs: Vec<String> = pins.iter().filter(|p| p.direction == Direction::Output).map(|p| p.name.clone()).collect();
    let mut cell = Cell {
        name: subckt.name.clone(),
        ports: subckt.ports.clone(),
        pg_pins,
        pins,
        functions: BTreeMap::new(),
        arcs: Vec::new(),
        latch: None,
        area,
    };

    match entry.kind.as_deref() {
        None => {
            let vectors: Vec<SideState> = (0..1usize << inputs.len())
                .map(|index| inputs.iter().enumerate().map(|(k, pin)| (pin.clone(), level(index, k))).collect())
                .collect();
            let levels = operating_points(bench, &cell, shipped, runner, &vectors)?;
            for output in &outputs {
                let truth: Vec<bool> = levels.iter().map(|row| row[output]).collect();
                cell.functions.insert(output.clone(), sop(&inputs, &truth)?);
                cell.arcs.extend(arcs_from_truth(&inputs, output, &truth));
            }
        }
        Some("latch") => {
            let data = entry.data.clone().ok_or_else(|| anyhow!("{}: latch without data pin", entry.name))?;
            let enable = entry.enable.clone().ok_or_else(|| anyhow!("{}: latch without enable pin", entry.name))?;
            if inputs.len() != 2 || outputs.len() != 1 || !inputs.contains(&data) || !inputs.contains(&enable) {
                bail!("{}: expected inputs {data} and {enable} and one output, found {inputs:?} {outputs:?}", entry.name);
            }
            let output = outputs[0].clone();
            cell.latch = Some(Latch { data: data.clone(), enable: enable.clone() });

            // transparent: data sense from operating points with the enable high
            let vectors: Vec<SideState> = [false, true]
                .iter()
                .map(|&d| BTreeMap::from([(data.clone(), d), (enable.clone(), true)]))
                .collect();
            let levels = operating_points(bench, &cell, shipped, runner, &vectors)?;
            let truth: Vec<bool> = levels.iter().map(|row| row[&output]).collect();
            let transparent = arcs_from_truth(std::slice::from_ref(&data), &output, &truth);
            let Some(mut data_arc) = transparent.into_iter().next() else {
                bail!("{}: {output} does not follow {data} with {enable} high", entry.name);
            };
            data_arc.side_states = vec![BTreeMap::from([(enable.clone(), true)])];
            confirm_latch(bench, &cell, shipped, runner, &data, &enable, &output)?;

            cell.functions.insert(output.clone(), "IQ".to_string());
            cell.arcs.push(data_arc);
            cell.arcs.push(Arc {
                input: enable.clone(),
                output: output.clone(),
                timing_type: TimingType::RisingEdge,
                sense: Sense::Non,
                side_states: vec![BTreeMap::from([(data.clone(), true)]), BTreeMap::from([(data.clone(), false)])],
            });
        }
        Some(other) => bail!("{}: unknown kind {other}", entry.name),
    }
    Ok(cell)
}

/// Runs the sequence, one step a nanosecond, and checks the output near the end of each step.
pub fn confirm_latch(
    bench: &Bench,
    cell: &Cell,
    shipped: &Shipped,
    runner: &Runner,
    data: &str,
    enable: &str,
    output: &str,
) -> Result<()> {
    let step = 1e-9;
    let (enable_wave, data_wave) = bench::latch_sequence(bench.vdd, step, 20e-12);
    let names: Vec<String> = (0..LATCH_SEQUENCE.len()).map(|k| format!("q{k}")).collect();
    let finds = names
        .iter()
        .enumerate()
        .map(|(k, name)| format!("meas tran {name} find v({output}) at={}", seconds((k as f64 + 0.95) * step)))
        .collect::<Vec<_>>()
        .join("\n");
    let fields = BTreeMap::from([
        ("point", "0".to_string()),
        ("label", "write and hold".to_string()),
        ("step", seconds(1e-12)),
        ("stop", seconds(LATCH_SEQUENCE.len() as f64 * step)),
        ("finds", finds),
    ]);
    let waves = BTreeMap::from([(enable.to_string(), enable_wave), (data.to_string(), data_wave)]);
    let loads = shipped.cell(&cell.name).ok().and_then(|c| c.grid(output, enable).ok()).map(|(_, l)| l[0]);
    let load = loads.ok_or_else(|| anyhow!("{}: no kit grid for {enable} -> {output}", cell.name))?;
    let block = Block { waves, load, template: "sequence.sp", fields, names: names.clone() };
    let deck = frame(bench, &dut(cell), shipped, &[block], &Frame::nominal(bench, 1)?)?;
    let outcome = runner.run(&deck.text, &bench.files, &names)?;
    for (k, (_, _, expected)) in LATCH_SEQUENCE.iter().enumerate() {
        let volts = outcome.get(&names[k])?;
        let high = logic_level(volts, bench.vdd).map_err(|e| anyhow!("{} sequence step {k}: {e}", cell.name))?;
        if high != *expected {
            bail!("{} sequence step {k}: {output} is {high}, expected {expected}", cell.name);
        }
    }
    Ok(())
}
