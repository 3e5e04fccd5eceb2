use anyhow::{anyhow, Result};
use serde::{Deserialize, Serialize};

// Liberty units throughout: ns, pF, V, pJ (pF * V^2)

/// Name of Liberty's built-in template of a single value.
pub const SCALAR: &str = "scalar";

/// A lookup table; `values` is row-major with index_1 as rows. A 1-D table has an empty index_2.
#[derive(Clone, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct Table {
    pub template: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<f64>,
}

impl Table {
    pub fn columns(&self) -> usize {
        self.index_2.len().max(1)
    }

    pub fn at(&self, row: usize, column: usize) -> f64 {
        self.values[row * self.columns() + column]
    }
}

#[derive(Clone, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct Thresholds {
    pub input_rise_pct: f64,
    pub input_fall_pct: f64,
    pub output_rise_pct: f64,
    pub output_fall_pct: f64,
    pub slew_lower_rise_pct: f64,
    pub slew_lower_fall_pct: f64,
    pub slew_upper_rise_pct: f64,
    pub slew_upper_fall_pct: f64,
    pub slew_derate: f64,
}

#[derive(Clone, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct OperatingConditions {
    pub name: String,
    pub voltage: f64,
    pub process: f64,
    pub temperature: f64,
    pub tree_type: String,
}

#[derive(Clone, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct TableTemplate {
    /// "power_lut_template" or "lu_table_template"
    pub kind: String,
    pub name: String,
    pub variables: Vec<String>,
    pub indices: Vec<Vec<f64>>,
}

/// The library-level part of a Liberty file, as read from the shipped library.
#[derive(Clone, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct Header {
    pub library_name: String,
    /// simple attributes in file order, value text as written (quotes kept)
    pub attributes: Vec<(String, String)>,
    /// complex attributes in file order, such as capacitive_load_unit or library_features, argument text as written
    pub complex: Vec<(String, String)>,
    /// define(...) argument text in file order
    pub defines: Vec<String>,
    pub thresholds: Thresholds,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub nom_process: f64,
    pub split_model: bool,
    pub operating_conditions: Vec<OperatingConditions>,
    pub voltage_map: Vec<(String, f64)>,
    pub templates: Vec<TableTemplate>,
}

#[derive(Clone, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct PgPin {
    pub name: String,
    pub pg_type: String,
    pub voltage_name: String,
    pub related_bias_pin: Option<String>,
    pub physical_connection: Option<String>,
}

#[derive(Clone, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct Timing {
    pub related_pin: String,
    pub timing_sense: String,
    pub timing_type: String,
    pub when: Option<String>,
    pub cell_rise: Option<Table>,
    pub cell_fall: Option<Table>,
    pub rise_transition: Option<Table>,
    pub fall_transition: Option<Table>,
}

#[derive(Clone, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct Power {
    pub related_pin: Option<String>,
    pub when: Option<String>,
    pub rise_power: Option<Table>,
    pub fall_power: Option<Table>,
}

#[derive(Clone, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct Pin {
    pub name: String,
    pub direction: String,
    pub function: Option<String>,
    pub three_state: Option<String>,
    pub capacitance: Option<f64>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub max_transition: Option<f64>,
    pub max_capacitance: Option<f64>,
    pub related_power_pin: Option<String>,
    pub related_ground_pin: Option<String>,
    pub timing: Vec<Timing>,
    pub power: Vec<Power>,
}

#[derive(Clone, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct Cell {
    pub name: String,
    pub area: f64,
    pub cell_footprint: Option<String>,
    pub pg_pins: Vec<PgPin>,
    pub pins: Vec<Pin>,
}

impl Cell {
    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|pin| pin.name == name)
    }

    pub fn inputs(&self) -> Vec<&Pin> {
        self.pins.iter().filter(|pin| pin.direction == "input").collect()
    }

    pub fn outputs(&self) -> Vec<&Pin> {
        self.pins.iter().filter(|pin| pin.direction == "output").collect()
    }
}

#[derive(Clone, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct Library {
    pub header: Header,
    pub cells: Vec<Cell>,
}

/// One library unit of time in ns, of capacitance in pF and of internal energy in pJ.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Units {
    pub time_ns: f64,
    pub capacitance_pf: f64,
    pub energy_pj: f64,
}

fn scaled(text: &str, suffixes: &[(&str, f64)]) -> Option<f64> {
    let text = text.trim().trim_matches('"').trim().to_ascii_lowercase();
    suffixes.iter().find_map(|(suffix, scale)| {
        let value = text.strip_suffix(suffix)?.trim().parse::<f64>().ok()?;
        (value.is_finite() && value > 0.0).then_some(value * scale)
    })
}

/// Internal power tables hold energy in capacitive_load_unit times voltage_unit squared,
/// as Liberty has no unit of its own for them.
pub fn units(header: &Header) -> Result<Units> {
    let attribute = |name: &str| {
        header
            .attributes
            .iter()
            .find(|(key, _)| key == name)
            .map(|(_, value)| value.as_str())
            .ok_or_else(|| anyhow!("library has no {name}"))
    };

    let time = attribute("time_unit")?;
    let time_ns = scaled(time, &[("ps", 1e-3), ("ns", 1.0), ("us", 1e3)])
        .ok_or_else(|| anyhow!("time_unit {time} is not a count of ps, ns or us"))?;

    let voltage = attribute("voltage_unit")?;
    let volts = scaled(voltage, &[("mv", 1e-3), ("v", 1.0)])
        .ok_or_else(|| anyhow!("voltage_unit {voltage} is not a count of mV or V"))?;

    let load = header
        .complex
        .iter()
        .find(|(key, _)| key == "capacitive_load_unit")
        .map(|(_, args)| args.as_str())
        .ok_or_else(|| anyhow!("library has no capacitive_load_unit"))?;
    let joined: String = load
        .chars()
        .filter(|c| !matches!(c, ',' | '"') && !c.is_whitespace())
        .collect();
    let picofarads = scaled(&joined, &[("ff", 1e-3), ("pf", 1.0)])
        .ok_or_else(|| anyhow!("capacitive_load_unit({load}) is not a count of ff or pf"))?;

    Ok(Units {
        time_ns,
        capacitance_pf: picofarads,
        energy_pj: picofarads * volts * volts,
    })
}
