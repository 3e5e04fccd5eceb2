use std::collections::HashMap;
use std::fs;
use std::io::Write as _;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

use anyhow::{anyhow, bail, Context, Result};

use crate::kit::model::{
    Cell, Header, Library, OperatingConditions, PgPin, Pin, Power, Table, TableTemplate, Timing, SCALAR,
};
use crate::kit::tables;

const WAVEFORM_TEMPLATE: &str = "driver_waveform_template";
const WAVEFORM_NAME: &str = "ramp";
const INDENT: &str = "    ";

pub fn driver_waveform(slews: &[f64], lower_pct: f64, upper_pct: f64) -> Table {
    let voltages = [0.0, 0.5, 1.0];
    let span = (upper_pct - lower_pct) / 100.0;
    let values = slews
        .iter()
        .flat_map(|slew| {
            let ramp = slew / span;
            voltages.iter().map(move |voltage| voltage * ramp)
        })
        .collect();
    Table {
        template: WAVEFORM_TEMPLATE.to_string(),
        index_1: slews.to_vec(),
        index_2: voltages.to_vec(),
        values,
    }
}

pub fn write_library(
    library: &Library,
    name: &str,
    corner: &OperatingConditions,
    waveform: &Table,
) -> Result<String> {
    let mut writer = Writer::default();
    writer
        .library(library, name, corner, waveform)
        .with_context(|| format!("cannot write Liberty library {name}"))?;
    Ok(writer.text)
}

pub fn write_file(path: &Path, text: &str) -> Result<()> {
    static SERIAL: AtomicUsize = AtomicUsize::new(0);

    let file_name = path
        .file_name()
        .ok_or_else(|| anyhow!("{} does not name a file", path.display()))?;
    let parent = match path.parent() {
        Some(parent) if !parent.as_os_str().is_empty() => parent.to_path_buf(),
        _ => PathBuf::from("."),
    };
    fs::create_dir_all(&parent)
        .with_context(|| format!("cannot create folder {}", parent.display()))?;

    let mut temporary_name = std::ffi::OsString::from(".");
    temporary_name.push(file_name);
    temporary_name.push(format!(
        ".{}.{}.tmp",
        std::process::id(),
        SERIAL.fetch_add(1, Ordering::Relaxed)
    ));
    let temporary = parent.join(temporary_name);

    let result = (|| -> Result<()> {
        let mut file = fs::File::create(&temporary)
            .with_context(|| format!("cannot create {}", temporary.display()))?;
        file.write_all(text.as_bytes())
            .with_context(|| format!("cannot write {}", temporary.display()))?;
        file.sync_all()
            .with_context(|| format!("cannot flush {}", temporary.display()))?;
        fs::rename(&temporary, path)
            .with_context(|| format!("cannot move {} to {}", temporary.display(), path.display()))
    })();
    if result.is_err() {
        let _ = fs::remove_file(&temporary);
    }
    result
}

// numbers in the kit's fixed style, rounded to 10 significant digits
fn number(value: f64) -> Result<String> {
    if !value.is_finite() {
        bail!("number {value} is not finite");
    }
    if value == 0.0 {
        return Ok("0.0000000000".to_string());
    }

    let scientific = format!("{:.9e}", value.abs());
    let (mantissa, exponent) = scientific
        .split_once('e')
        .ok_or_else(|| anyhow!("cannot format {value}"))?;
    let exponent: i32 = exponent.parse()?;
    let digits: String = mantissa.chars().filter(|c| *c != '.').collect();

    let (integer, mut fraction) = if exponent >= 0 {
        let split = exponent as usize + 1;
        if split >= digits.len() {
            (format!("{digits:0<split$}"), String::new())
        } else {
            (digits[..split].to_string(), digits[split..].to_string())
        }
    } else {
        let zeros = "0".repeat((-exponent - 1) as usize);
        ("0".to_string(), format!("{zeros}{digits}"))
    };

    // the kit pads to 10 decimals below one and to 11 digits in all above
    while fraction.ends_with('0') {
        fraction.pop();
    }
    let decimals = if integer == "0" {
        10
    } else {
        11usize.saturating_sub(integer.len()).max(1)
    };
    while fraction.len() < decimals {
        fraction.push('0');
    }

    let sign = if value < 0.0 { "-" } else { "" };
    Ok(format!("{sign}{integer}.{fraction}"))
}

fn numbers(values: &[f64]) -> Result<String> {
    let texts = values
        .iter()
        .map(|value| number(*value))
        .collect::<Result<Vec<_>>>()?;
    Ok(texts.join(", "))
}

fn quoted(text: &str) -> Result<String> {
    if text.contains(['"', '\\', '\n', '\r']) {
        bail!("string {text:?} holds a quote, backslash or line break");
    }
    Ok(format!("\"{text}\""))
}


// a table group needs an index; the scalar template is written apart
fn check_table(table: &Table) -> Result<()> {
    if table.index_1.is_empty() {
        bail!("table has an empty index_1");
    }
    tables::check_table(table)
}

struct Writer {
    text: String,
    // template name to its number of variables
    templates: HashMap<String, usize>,
    // one library energy unit in pJ
    energy_unit_pj: f64,
}

impl Default for Writer {
    fn default() -> Self {
        Writer { text: String::new(), templates: HashMap::new(), energy_unit_pj: 1.0 }
    }
}

/// Liberty gives internal power no unit of its own: its tables hold capacitive_load_unit times
/// voltage_unit squared. The model holds pJ, so each energy is divided by that unit in pJ.
fn energy_unit_pj(header: &Header) -> Result<f64> {
    let units = crate::kit::model::units(header).context("energy unit of the header")?;
    Ok(units.energy_pj)
}

impl Writer {
    fn line(&mut self, depth: usize, text: &str) {
        for _ in 0..depth {
            self.text.push_str(INDENT);
        }
        self.text.push_str(text);
        self.text.push('\n');
    }

    fn attribute(&mut self, depth: usize, name: &str, value: &str) {
        self.line(depth, &format!("{name} : {value};"));
    }

    fn library(
        &mut self,
        library: &Library,
        name: &str,
        corner: &OperatingConditions,
        waveform: &Table,
    ) -> Result<()> {
        let header = &library.header;
        self.energy_unit_pj = energy_unit_pj(header)?;
        self.line(0, &format!("library ({}) {{", quoted(name)?));

        for define in &header.defines {
            self.line(1, &format!("define({});", define.trim()));
        }
        self.line(1, "technology(\"cmos\");");

        self.header_attributes(header, corner)?;

        self.line(
            1,
            &format!("operating_conditions ({}) {{", quoted(&corner.name)?),
        );
        self.conditions(corner)
            .with_context(|| format!("in operating conditions {}", corner.name))?;
        self.line(1, "}");

        for template in &header.templates {
            self.template(template)
                .with_context(|| format!("in template {}", template.name))?;
        }
        self.waveform(waveform)
            .context("in normalized_driver_waveform")?;

        for (supply, voltage) in &header.voltage_map {
            let voltage = number(*voltage).with_context(|| format!("in voltage_map {supply}"))?;
            self.line(1, &format!("voltage_map({}, {voltage});", quoted(supply)?));
        }

        for cell in &library.cells {
            self.cell(cell)
                .with_context(|| format!("in cell {}", cell.name))?;
        }
        self.line(0, "}");
        Ok(())
    }

    fn header_attributes(&mut self, header: &Header, corner: &OperatingConditions) -> Result<()> {
        let thresholds = &header.thresholds;
        let mut overrides = vec![
            ("default_operating_conditions", quoted(&corner.name)?, true),
            (
                "nom_process",
                number(corner.process).context("in corner process")?,
                true,
            ),
            (
                "nom_temperature",
                number(corner.temperature).context("in corner temperature")?,
                true,
            ),
            (
                "nom_voltage",
                number(corner.voltage).context("in corner voltage")?,
                true,
            ),
        ];

        // fallbacks when the header text lacks the measurement thresholds
        let fallbacks = [
            ("input_threshold_pct_fall", thresholds.input_fall_pct),
            ("input_threshold_pct_rise", thresholds.input_rise_pct),
            ("output_threshold_pct_fall", thresholds.output_fall_pct),
            ("output_threshold_pct_rise", thresholds.output_rise_pct),
            ("slew_derate_from_library", thresholds.slew_derate),
            (
                "slew_lower_threshold_pct_fall",
                thresholds.slew_lower_fall_pct,
            ),
            (
                "slew_lower_threshold_pct_rise",
                thresholds.slew_lower_rise_pct,
            ),
            (
                "slew_upper_threshold_pct_fall",
                thresholds.slew_upper_fall_pct,
            ),
            (
                "slew_upper_threshold_pct_rise",
                thresholds.slew_upper_rise_pct,
            ),
        ];
        for (attribute, value) in fallbacks {
            if value > 0.0 {
                let text = number(value).with_context(|| format!("in threshold {attribute}"))?;
                overrides.push((attribute, text, false));
            }
        }

        // unit attributes go ahead of the values that use them, as in the kit
        // technology and voltage_map have places of their own in the library group
        let (units, others): (Vec<_>, Vec<_>) = header
            .complex
            .iter()
            .filter(|(attribute, _)| attribute != "technology" && attribute != "voltage_map")
            .partition(|(attribute, _)| attribute.ends_with("_unit"));
        let last_unit = header
            .attributes
            .iter()
            .rposition(|(attribute, _)| attribute.ends_with("_unit"));
        if last_unit.is_none() {
            self.complex_attributes(&units);
        }

        let mut written = Vec::new();
        for (position, (attribute, value)) in header.attributes.iter().enumerate() {
            // the model carries no wire_load groups, and a dangling default upsets readers
            if attribute != "default_wire_load" {
                match overrides.iter().find(|(name, _, _)| name == attribute) {
                    Some((_, text, true)) => self.attribute(1, attribute, text),
                    _ => self.attribute(1, attribute, value.trim()),
                }
                written.push(attribute.as_str());
            }
            if Some(position) == last_unit {
                self.complex_attributes(&units);
            }
        }
        for (attribute, text, _) in &overrides {
            if !written.contains(attribute) {
                self.attribute(1, attribute, text);
            }
        }

        self.complex_attributes(&others);
        Ok(())
    }

    fn complex_attributes(&mut self, attributes: &[&(String, String)]) {
        for (attribute, arguments) in attributes {
            self.line(1, &format!("{attribute}({});", arguments.trim()));
        }
    }

    fn conditions(&mut self, corner: &OperatingConditions) -> Result<()> {
        self.attribute(2, "voltage", &number(corner.voltage)?);
        self.attribute(2, "process", &number(corner.process)?);
        self.attribute(2, "temperature", &number(corner.temperature)?);
        if !corner.tree_type.is_empty() {
            self.attribute(2, "tree_type", &quoted(&corner.tree_type)?);
        }
        Ok(())
    }

    fn template(&mut self, template: &TableTemplate) -> Result<()> {
        if template.kind != "lu_table_template" && template.kind != "power_lut_template" {
            bail!("unknown template kind {:?}", template.kind);
        }
        if template.variables.is_empty() || template.variables.len() > 3 {
            bail!("template has {} variables", template.variables.len());
        }
        if template.variables.len() != template.indices.len() {
            bail!(
                "template has {} variables but {} indices",
                template.variables.len(),
                template.indices.len()
            );
        }
        if self.templates.contains_key(&template.name) {
            bail!("template is defined twice");
        }

        self.line(
            1,
            &format!("{} ({}) {{", template.kind, quoted(&template.name)?),
        );
        for (position, variable) in template.variables.iter().enumerate() {
            self.attribute(2, &format!("variable_{}", position + 1), &quoted(variable)?);
        }
        for (position, index) in template.indices.iter().enumerate() {
            let label = format!("index_{}", position + 1);
            tables::check_index(&label, index)?;
            self.line(2, &format!("{label}(\"{}\");", numbers(index)?));
        }
        self.line(1, "}");

        self.templates
            .insert(template.name.clone(), template.variables.len());
        Ok(())
    }

    fn waveform(&mut self, waveform: &Table) -> Result<()> {
        if waveform.template.is_empty() {
            bail!("waveform table has no template name");
        }
        if waveform.index_2.is_empty() {
            bail!("waveform table has no normalized voltage index");
        }
        check_table(waveform)?;
        let columns = waveform.columns();
        for (row, slew) in waveform.index_1.iter().enumerate() {
            let times = &waveform.values[row * columns..(row + 1) * columns];
            if times[0] < 0.0 || times.windows(2).any(|pair| pair[1] < pair[0]) {
                bail!("waveform for slew {slew} does not rise from zero time");
            }
        }

        if !self.templates.contains_key(&waveform.template) {
            self.template(&TableTemplate {
                kind: "lu_table_template".to_string(),
                name: waveform.template.clone(),
                variables: vec![
                    "input_net_transition".to_string(),
                    "normalized_voltage".to_string(),
                ],
                indices: vec![waveform.index_1.clone(), waveform.index_2.clone()],
            })?;
        }

        self.line(
            1,
            &format!(
                "normalized_driver_waveform ({}) {{",
                quoted(&waveform.template)?
            ),
        );
        self.line(2, &format!("index_1(\"{}\");", numbers(&waveform.index_1)?));
        self.line(2, &format!("index_2(\"{}\");", numbers(&waveform.index_2)?));
        self.attribute(2, "driver_waveform_name", &quoted(WAVEFORM_NAME)?);
        self.values(2, waveform)?;
        self.line(1, "}");
        Ok(())
    }

    fn values(&mut self, depth: usize, table: &Table) -> Result<()> {
        let width = if table.index_2.is_empty() {
            table.values.len()
        } else {
            table.columns()
        };
        let rows = table
            .values
            .chunks(width.max(1))
            .map(numbers)
            .collect::<Result<Vec<_>>>()?;
        let last = rows.len() - 1;
        for (position, row) in rows.iter().enumerate() {
            let (opening, indent) = if position == 0 {
                ("values(", depth)
            } else {
                ("", depth + 1)
            };
            let ending = if position == last { ");" } else { ", \\" };
            self.line(indent, &format!("{opening}\"{row}\"{ending}"));
        }
        Ok(())
    }

    fn table(&mut self, depth: usize, group: &str, table: &Table) -> Result<()> {
        let result = (|| -> Result<()> {
            // Liberty's built-in template of one value
            if table.template == SCALAR {
                if !table.index_1.is_empty() || !table.index_2.is_empty() || table.values.len() != 1 {
                    bail!("a scalar table holds one value and no index, not {} values", table.values.len());
                }
                self.line(depth, &format!("{group} ({}) {{", quoted(SCALAR)?));
                self.values(depth + 1, table)?;
                self.line(depth, "}");
                return Ok(());
            }
            let variables = *self.templates.get(&table.template).ok_or_else(|| {
                anyhow!("template {:?} is not defined in the header", table.template)
            })?;
            check_table(table)?;
            let dimensions = if table.index_2.is_empty() { 1 } else { 2 };
            if dimensions != variables {
                bail!(
                    "table has {dimensions} indices but template {} has {variables} variables",
                    table.template
                );
            }

            self.line(depth, &format!("{group} ({}) {{", quoted(&table.template)?));
            self.line(
                depth + 1,
                &format!("index_1(\"{}\");", numbers(&table.index_1)?),
            );
            if !table.index_2.is_empty() {
                self.line(
                    depth + 1,
                    &format!("index_2(\"{}\");", numbers(&table.index_2)?),
                );
            }
            self.values(depth + 1, table)?;
            self.line(depth, "}");
            Ok(())
        })();
        result.with_context(|| format!("in {group}"))
    }

    fn optional_table(&mut self, depth: usize, group: &str, table: &Option<Table>) -> Result<()> {
        match table {
            Some(table) => self.table(depth, group, table),
            None => Ok(()),
        }
    }

    fn optional_number(&mut self, depth: usize, name: &str, value: Option<f64>) -> Result<()> {
        if let Some(value) = value {
            let text = number(value).with_context(|| format!("in {name}"))?;
            self.attribute(depth, name, &text);
        }
        Ok(())
    }

    fn optional_string(&mut self, depth: usize, name: &str, value: &Option<String>) -> Result<()> {
        if let Some(value) = value {
            let text = quoted(value).with_context(|| format!("in {name}"))?;
            self.attribute(depth, name, &text);
        }
        Ok(())
    }

    fn cell(&mut self, cell: &Cell) -> Result<()> {
        if cell.name.is_empty() {
            bail!("cell has no name");
        }
        self.line(1, &format!("cell ({}) {{", quoted(&cell.name)?));
        self.attribute(2, "area", &number(cell.area).context("in area")?);
        self.optional_string(2, "cell_footprint", &cell.cell_footprint)?;
        for pg_pin in &cell.pg_pins {
            self.pg_pin(pg_pin)
                .with_context(|| format!("in pg_pin {}", pg_pin.name))?;
        }
        for pin in &cell.pins {
            self.pin(pin)
                .with_context(|| format!("in pin {}", pin.name))?;
        }
        self.line(1, "}");
        Ok(())
    }

    fn pg_pin(&mut self, pg_pin: &PgPin) -> Result<()> {
        self.line(2, &format!("pg_pin ({}) {{", quoted(&pg_pin.name)?));
        self.attribute(3, "pg_type", &quoted(&pg_pin.pg_type)?);
        self.attribute(3, "voltage_name", &quoted(&pg_pin.voltage_name)?);
        self.optional_string(3, "related_bias_pin", &pg_pin.related_bias_pin)?;
        self.optional_string(3, "physical_connection", &pg_pin.physical_connection)?;
        self.line(2, "}");
        Ok(())
    }

    fn pin(&mut self, pin: &Pin) -> Result<()> {
        if pin.direction.is_empty() {
            bail!("pin has no direction");
        }
        self.line(2, &format!("pin ({}) {{", quoted(&pin.name)?));
        self.attribute(3, "direction", &quoted(&pin.direction)?);
        self.optional_string(3, "function", &pin.function)?;
        self.optional_string(3, "three_state", &pin.three_state)?;
        self.optional_number(3, "capacitance", pin.capacitance)?;
        self.optional_number(3, "rise_capacitance", pin.rise_capacitance)?;
        self.optional_number(3, "fall_capacitance", pin.fall_capacitance)?;
        self.optional_number(3, "max_transition", pin.max_transition)?;
        self.optional_number(3, "max_capacitance", pin.max_capacitance)?;
        self.optional_string(3, "related_power_pin", &pin.related_power_pin)?;
        self.optional_string(3, "related_ground_pin", &pin.related_ground_pin)?;
        for (position, power) in pin.power.iter().enumerate() {
            self.power(power)
                .with_context(|| format!("in internal_power {}", position + 1))?;
        }
        for timing in &pin.timing {
            self.timing(timing)
                .with_context(|| format!("in timing from {}", timing.related_pin))?;
        }
        self.line(2, "}");
        Ok(())
    }

    fn power(&mut self, power: &Power) -> Result<()> {
        self.line(3, "internal_power () {");
        self.optional_string(4, "related_pin", &power.related_pin)?;
        self.optional_string(4, "when", &power.when)?;
        let scale = |table: &Option<Table>| {
            table.as_ref().map(|table| Table { values: table.values.iter().map(|v| v / self.energy_unit_pj).collect(), ..table.clone() })
        };
        let (rise, fall) = (scale(&power.rise_power), scale(&power.fall_power));
        self.optional_table(4, "rise_power", &rise)?;
        self.optional_table(4, "fall_power", &fall)?;
        self.line(3, "}");
        Ok(())
    }

    fn timing(&mut self, timing: &Timing) -> Result<()> {
        self.line(3, "timing () {");
        self.attribute(4, "related_pin", &quoted(&timing.related_pin)?);
        if !timing.timing_sense.is_empty() {
            self.attribute(4, "timing_sense", &quoted(&timing.timing_sense)?);
        }
        if !timing.timing_type.is_empty() {
            self.attribute(4, "timing_type", &quoted(&timing.timing_type)?);
        }
        self.optional_string(4, "when", &timing.when)?;
        self.optional_table(4, "cell_rise", &timing.cell_rise)?;
        self.optional_table(4, "cell_fall", &timing.cell_fall)?;
        self.optional_table(4, "rise_transition", &timing.rise_transition)?;
        self.optional_table(4, "fall_transition", &timing.fall_transition)?;
        self.line(3, "}");
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::model::Thresholds;
    use std::process::Command;

    fn scratch(label: &str) -> PathBuf {
        let folder =
            std::env::temp_dir().join(format!("zapcorn-liberty-{}-{label}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).unwrap();
        folder
    }

    // hands out distinct table values and remembers them
    #[derive(Default)]
    struct Values {
        next: usize,
        given: Vec<f64>,
    }

    impl Values {
        fn take(&mut self, count: usize, negative: bool) -> Vec<f64> {
            let sign = if negative { -1.0 } else { 1.0 };
            let values: Vec<f64> = (0..count)
                .map(|_| {
                    self.next += 1;
                    sign * (0.0123 + 0.000731 * self.next as f64)
                })
                .collect();
            self.given.extend(&values);
            values
        }

        fn index(&mut self, values: &[f64]) -> Vec<f64> {
            self.given.extend(values);
            values.to_vec()
        }

        fn table(
            &mut self,
            template: &str,
            index_1: &[f64],
            index_2: &[f64],
            negative: bool,
        ) -> Table {
            let count = index_1.len() * index_2.len().max(1);
            Table {
                template: template.to_string(),
                index_1: self.index(index_1),
                index_2: self.index(index_2),
                values: self.take(count, negative),
            }
        }
    }

    const SLEWS: [f64; 3] = [0.011, 0.21, 1.31];
    const LOADS: [f64; 3] = [0.0006, 0.0071, 0.097];

    fn text_pair(name: &str, value: &str) -> (String, String) {
        (name.to_string(), value.to_string())
    }

    fn header(values: &mut Values) -> Header {
        let template =
            |kind: &str, name: &str, variables: &[&str], indices: Vec<Vec<f64>>| TableTemplate {
                kind: kind.to_string(),
                name: name.to_string(),
                variables: variables
                    .iter()
                    .map(|variable| variable.to_string())
                    .collect(),
                indices,
            };
        let small = values.index(&[1.0, 2.0, 3.0]);
        Header {
            library_name: "test_lib_source".to_string(),
            attributes: vec![
                text_pair("delay_model", "\"table_lookup\""),
                text_pair("bus_naming_style", "\"%s[%d]\""),
                text_pair("time_unit", "\"1ns\""),
                text_pair("voltage_unit", "\"1V\""),
                text_pair("leakage_power_unit", "\"1nW\""),
                text_pair("current_unit", "\"1mA\""),
                text_pair("pulling_resistance_unit", "\"1kohm\""),
                text_pair("default_max_transition", "1.5000000000"),
                text_pair("default_operating_conditions", "\"source_corner\""),
                text_pair("default_wire_load", "\"Small\" "),
                text_pair("default_wire_load_mode", "top"),
                text_pair("driver_model", "\"ramp\""),
                text_pair("input_threshold_pct_fall", "50.000000000"),
                text_pair("input_threshold_pct_rise", "50.000000000"),
                text_pair("nom_process", "1.0000000000"),
                text_pair("nom_temperature", "25.000000000"),
                text_pair("nom_voltage", "1.8000000000"),
                text_pair("output_threshold_pct_fall", "50.000000000"),
                text_pair("output_threshold_pct_rise", "50.000000000"),
                text_pair("slew_lower_threshold_pct_fall", "20.000000000"),
                text_pair("slew_lower_threshold_pct_rise", "20.000000000"),
                text_pair("slew_upper_threshold_pct_fall", " 80.00000000"),
                text_pair("slew_upper_threshold_pct_rise", " 80.00000000"),
                text_pair("switching_power_split_model", "\"true\""),
            ],
            complex: vec![
                text_pair("capacitive_load_unit", "1.0000000000, \"pf\""),
                text_pair("library_features", "\"report_delay_calculation\""),
            ],
            defines: vec![
                "def_sim_opt,library,string".to_string(),
                "switching_power_split_model,library,string".to_string(),
            ],
            thresholds: Thresholds {
                input_rise_pct: 50.0,
                input_fall_pct: 50.0,
                output_rise_pct: 50.0,
                output_fall_pct: 50.0,
                slew_lower_rise_pct: 20.0,
                slew_lower_fall_pct: 20.0,
                slew_upper_rise_pct: 80.0,
                slew_upper_fall_pct: 80.0,
                slew_derate: 1.0,
            },
            nom_voltage: 1.8,
            nom_temperature: 25.0,
            nom_process: 1.0,
            split_model: true,
            operating_conditions: vec![OperatingConditions {
                name: "source_corner".to_string(),
                voltage: 1.8,
                process: 1.0,
                temperature: 25.0,
                tree_type: "balanced_tree".to_string(),
            }],
            voltage_map: vec![
                ("VGND".to_string(), 0.0),
                ("VNB".to_string(), 0.0),
                ("VPB".to_string(), 1.62),
                ("VPWR".to_string(), 1.62),
            ],
            templates: vec![
                template(
                    "power_lut_template",
                    "power_inputs_1",
                    &["input_transition_time"],
                    vec![small.clone()],
                ),
                template(
                    "power_lut_template",
                    "power_outputs_1",
                    &["input_transition_time", "total_output_net_capacitance"],
                    vec![small.clone(), small.clone()],
                ),
                template(
                    "lu_table_template",
                    "del_1_3_3",
                    &["input_net_transition", "total_output_net_capacitance"],
                    vec![small.clone(), small],
                ),
            ],
        }
    }

    fn supplies() -> Vec<PgPin> {
        let pg_pin =
            |name: &str, pg_type: &str, bias: Option<&str>, physical: Option<&str>| PgPin {
                name: name.to_string(),
                pg_type: pg_type.to_string(),
                voltage_name: name.to_string(),
                related_bias_pin: bias.map(str::to_string),
                physical_connection: physical.map(str::to_string),
            };
        vec![
            pg_pin("VGND", "primary_ground", Some("VNB"), None),
            pg_pin("VNB", "pwell", None, Some("device_layer")),
            pg_pin("VPB", "nwell", None, Some("device_layer")),
            pg_pin("VPWR", "primary_power", Some("VPB"), None),
        ]
    }

    fn input(name: &str, values: &mut Values) -> Pin {
        let power = Power {
            related_pin: None,
            when: None,
            rise_power: Some(values.table("power_inputs_1", &SLEWS, &[], false)),
            fall_power: Some(values.table("power_inputs_1", &SLEWS, &[], true)),
        };
        Pin {
            name: name.to_string(),
            direction: "input".to_string(),
            capacitance: Some(0.00231),
            rise_capacitance: Some(0.00242),
            fall_capacitance: Some(0.00221),
            max_transition: Some(1.5),
            related_power_pin: Some("VPWR".to_string()),
            related_ground_pin: Some("VGND".to_string()),
            power: vec![power],
            ..Pin::default()
        }
    }

    fn output(function: &str, related: &[(&str, Option<&str>)], values: &mut Values) -> Pin {
        let mut pin = Pin {
            name: "Y".to_string(),
            direction: "output".to_string(),
            function: Some(function.to_string()),
            max_capacitance: Some(0.0812),
            related_power_pin: Some("VPWR".to_string()),
            related_ground_pin: Some("VGND".to_string()),
            ..Pin::default()
        };
        for (related_pin, when) in related {
            pin.power.push(Power {
                related_pin: Some(related_pin.to_string()),
                when: when.map(str::to_string),
                rise_power: Some(values.table("power_outputs_1", &SLEWS, &LOADS, false)),
                fall_power: Some(values.table("power_outputs_1", &SLEWS, &LOADS, true)),
            });
            pin.timing.push(Timing {
                related_pin: related_pin.to_string(),
                timing_sense: "negative_unate".to_string(),
                timing_type: "combinational".to_string(),
                when: None,
                cell_rise: Some(values.table("del_1_3_3", &SLEWS, &LOADS, false)),
                cell_fall: Some(values.table("del_1_3_3", &SLEWS, &LOADS, false)),
                rise_transition: Some(values.table("del_1_3_3", &SLEWS, &LOADS, false)),
                fall_transition: Some(values.table("del_1_3_3", &SLEWS, &LOADS, false)),
            });
        }
        pin
    }

    fn test_library(values: &mut Values) -> Library {
        let header = header(values);
        let inverter = Cell {
            name: "test_cell_inv".to_string(),
            area: 3.75,
            cell_footprint: Some("test_inv".to_string()),
            pg_pins: supplies(),
            pins: vec![input("A", values), output("(!A)", &[("A", None)], values)],
        };
        let nand = Cell {
            name: "test_cell_nand2".to_string(),
            area: 6.25,
            cell_footprint: None,
            pg_pins: supplies(),
            pins: vec![
                input("A", values),
                input("B", values),
                output("(!A) | (!B)", &[("A", Some("B")), ("B", Some("A"))], values),
            ],
        };
        Library {
            header,
            cells: vec![inverter, nand],
        }
    }

    fn corner() -> OperatingConditions {
        OperatingConditions {
            name: "test_corner_1v62".to_string(),
            voltage: 1.62,
            process: 1.0,
            temperature: 100.0,
            tree_type: "balanced_tree".to_string(),
        }
    }

    fn written(values: &mut Values) -> (Library, String) {
        let library = test_library(values);
        let waveform = driver_waveform(&values.index(&SLEWS), 20.0, 80.0);
        values.given.extend(&waveform.values);
        values.given.extend(&waveform.index_2);
        let text = write_library(&library, "test_lib", &corner(), &waveform).unwrap();
        (library, text)
    }

    fn library_error(library: &Library) -> String {
        let waveform = driver_waveform(&SLEWS, 20.0, 80.0);
        let error = write_library(library, "test_lib", &corner(), &waveform).unwrap_err();
        format!("{error:#}")
    }

    fn first_timing(library: &mut Library) -> &mut Timing {
        &mut library.cells[0].pins[1].timing[0]
    }

    #[test]
    fn waveform_is_a_linear_ramp() {
        let waveform = driver_waveform(&[0.01, 0.5], 20.0, 80.0);
        assert_eq!(waveform.template, "driver_waveform_template");
        assert_eq!(waveform.index_1, vec![0.01, 0.5]);
        assert_eq!(waveform.index_2, vec![0.0, 0.5, 1.0]);
        let expected = [0.0, 0.01 / 1.2, 0.01 / 0.6, 0.0, 0.5 / 1.2, 0.5 / 0.6];
        assert_eq!(waveform.values.len(), expected.len());
        for (value, expected) in waveform.values.iter().zip(expected) {
            assert!(
                (value - expected).abs() < 1e-15,
                "{value} against {expected}"
            );
        }
        assert!((waveform.values[1] - 0.008333).abs() < 1e-6);
        assert!((waveform.values[2] - 0.016667).abs() < 1e-6);

        let wide = driver_waveform(&[0.01], 10.0, 90.0);
        assert!((wide.values[2] - 0.0125).abs() < 1e-15);
    }

    #[test]
    fn numbers_follow_the_kit_style() {
        let cases = [
            (0.019022, "0.0190220000"),
            (1.0, "1.0000000000"),
            (25.0, "25.000000000"),
            (1.5, "1.5000000000"),
            (-0.0131912, "-0.0131912000"),
            (0.0, "0.0000000000"),
            (-0.0, "0.0000000000"),
            (0.01 / 1.2, "0.008333333333"),
            (0.000001234567891234, "0.000001234567891"),
            (9.99999999999, "10.000000000"),
            (123456.789, "123456.78900"),
            (123456789012.5, "123456789000.0"),
        ];
        for (value, expected) in cases {
            assert_eq!(number(value).unwrap(), expected, "formatting {value}");
        }
        assert!(number(f64::NAN).is_err());
        assert!(number(f64::INFINITY).is_err());
        assert!(number(f64::NEG_INFINITY).is_err());
    }

    #[test]
    fn header_follows_the_source_with_the_corner() {
        let mut values = Values::default();
        let (_, text) = written(&mut values);
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], "library (\"test_lib\") {");
        assert_eq!(lines[1], "    define(def_sim_opt,library,string);");
        assert_eq!(lines[3], "    technology(\"cmos\");");
        assert_eq!(*lines.last().unwrap(), "}");

        let position = |needle: &str| {
            text.find(needle)
                .unwrap_or_else(|| panic!("{needle} missing from\n{text}"))
        };
        assert!(text.contains("    default_operating_conditions : \"test_corner_1v62\";\n"));
        assert!(text.contains("    nom_voltage : 1.6200000000;\n"));
        assert!(text.contains("    nom_temperature : 100.00000000;\n"));
        assert!(text.contains("    nom_process : 1.0000000000;\n"));
        assert!(text.contains("    slew_upper_threshold_pct_rise : 80.00000000;\n"));
        assert!(!text.contains("source_corner"));
        assert!(!text.contains("default_wire_load :"));
        assert_eq!(text.matches("operating_conditions (").count(), 1);
        assert!(text.contains(
            "    operating_conditions (\"test_corner_1v62\") {\n        voltage : 1.6200000000;\n        process : 1.0000000000;\n        temperature : 100.00000000;\n        tree_type : \"balanced_tree\";\n    }\n"
        ));

        assert!(position("delay_model") < position("time_unit"));
        assert!(
            position("pulling_resistance_unit")
                < position("capacitive_load_unit(1.0000000000, \"pf\");")
        );
        assert!(position("capacitive_load_unit") < position("default_max_transition"));
        assert!(position("switching_power_split_model :") < position("library_features"));
        assert!(position("library_features") < position("operating_conditions ("));
        assert!(
            position("operating_conditions (")
                < position("power_lut_template (\"power_inputs_1\")")
        );
        assert!(
            position("lu_table_template (\"del_1_3_3\")")
                < position("lu_table_template (\"driver_waveform_template\")")
        );
        assert!(
            position("lu_table_template (\"driver_waveform_template\")")
                < position("normalized_driver_waveform")
        );
        assert!(
            position("normalized_driver_waveform")
                < position("voltage_map(\"VGND\", 0.0000000000);")
        );
        assert!(
            position("voltage_map(\"VPWR\", 1.6200000000);") < position("cell (\"test_cell_inv\")")
        );
        assert!(position("cell (\"test_cell_inv\")") < position("cell (\"test_cell_nand2\")"));
        assert!(text.contains("        driver_waveform_name : \"ramp\";\n"));
    }

    #[test]
    fn waveform_template_is_written_once() {
        let mut values = Values::default();
        let mut library = test_library(&mut values);
        library.header.templates.push(TableTemplate {
            kind: "lu_table_template".to_string(),
            name: "driver_waveform_template".to_string(),
            variables: vec![
                "input_net_transition".to_string(),
                "normalized_voltage".to_string(),
            ],
            indices: vec![vec![1.0, 2.0], vec![1.0, 2.0]],
        });
        let waveform = driver_waveform(&SLEWS, 20.0, 80.0);
        let text = write_library(&library, "test_lib", &corner(), &waveform).unwrap();
        assert_eq!(
            text.matches("lu_table_template (\"driver_waveform_template\")")
                .count(),
            1
        );
        assert!(text.contains("        index_1(\"1.0000000000, 2.0000000000\");\n"));
    }

    #[test]
    fn cells_keep_the_kit_layout() {
        let mut values = Values::default();
        let (_, text) = written(&mut values);
        let expected_pin = [
            "        pin (\"A\") {",
            "            direction : \"input\";",
            "            capacitance : 0.0023100000;",
            "            rise_capacitance : 0.0024200000;",
            "            fall_capacitance : 0.0022100000;",
            "            max_transition : 1.5000000000;",
            "            related_power_pin : \"VPWR\";",
            "            related_ground_pin : \"VGND\";",
            "            internal_power () {",
            "                rise_power (\"power_inputs_1\") {",
            "                    index_1(\"0.0110000000, 0.2100000000, 1.3100000000\");",
        ]
        .join("\n");
        assert!(text.contains(&expected_pin), "{text}");
        assert!(text.contains(
            "        area : 3.7500000000;\n        cell_footprint : \"test_inv\";\n        pg_pin (\"VGND\") {\n            pg_type : \"primary_ground\";\n            voltage_name : \"VGND\";\n            related_bias_pin : \"VNB\";\n        }\n"
        ));
        assert!(text.contains("            physical_connection : \"device_layer\";\n"));
        assert!(text.contains("            function : \"(!A) | (!B)\";\n            max_capacitance : 0.0812000000;\n"));
        assert!(text.contains("                related_pin : \"A\";\n                when : \"B\";\n                rise_power (\"power_outputs_1\") {\n"));
        assert!(text.contains(
            "                related_pin : \"B\";\n                timing_sense : \"negative_unate\";\n                timing_type : \"combinational\";\n                cell_rise (\"del_1_3_3\") {\n"
        ));

        // 2-D values one row a line with continuations
        let rows: Vec<&str> = text
            .lines()
            .skip_while(|line| !line.contains("cell_fall (\"del_1_3_3\")"))
            .skip(3)
            .take(3)
            .collect();
        assert!(
            rows[0].starts_with("                    values(\"0."),
            "{rows:?}"
        );
        assert!(rows[0].ends_with("\", \\"));
        assert!(rows[1].starts_with("                        \"0."));
        assert!(rows[1].ends_with("\", \\"));
        assert!(rows[2].ends_with("\");"));
        assert_eq!(rows[2].matches(", ").count(), 2);

        assert!(!text.contains("three_state"));
        assert!(!text.contains("when : \"A\";\n                cell_"));
    }

    #[test]
    fn no_table_value_is_invented() {
        let mut values = Values::default();
        let (library, text) = written(&mut values);

        let mut found = 0;
        let mut inside = false;
        for line in text.lines() {
            let line = line.trim();
            let listed = line.starts_with("index_") || line.starts_with("values(");
            if !(listed || inside) {
                continue;
            }
            inside = line.ends_with('\\');
            let start = line.find('"').unwrap();
            let end = line.rfind('"').unwrap();
            // printed values keep 10 significant digits
            for field in line[start + 1..end].split(", ") {
                let value: f64 = field
                    .parse()
                    .unwrap_or_else(|_| panic!("bad number {field:?}"));
                assert!(
                    values
                        .given
                        .iter()
                        .any(|given| (given - value).abs() <= 1e-9 * given.abs()),
                    "{value} in the output was never put in"
                );
                if line.starts_with("values(") || !listed {
                    found += 1;
                }
            }
        }

        let mut expected = 3 * 3;
        for cell in &library.cells {
            for pin in &cell.pins {
                for power in &pin.power {
                    for table in [&power.rise_power, &power.fall_power].into_iter().flatten() {
                        expected += table.values.len();
                    }
                }
                for timing in &pin.timing {
                    let tables = [
                        &timing.cell_rise,
                        &timing.cell_fall,
                        &timing.rise_transition,
                        &timing.fall_transition,
                    ];
                    for table in tables.into_iter().flatten() {
                        expected += table.values.len();
                    }
                }
            }
        }
        assert_eq!(found, expected);
    }

    #[test]
    fn opensta_reads_without_warnings() {
        let folder = scratch("sta");
        let mut values = Values::default();
        let (_, text) = written(&mut values);
        let library = folder.join("test_lib.lib");
        write_file(&library, &text).unwrap();
        let script = folder.join("read.tcl");
        fs::write(
            &script,
            format!(
                "read_liberty {{{}}}\nputs \"cells [llength [get_lib_cells test_lib/*]]\"\n",
                library.display()
            ),
        )
        .unwrap();

        let run = Command::new("sta")
            .args(["-no_init", "-no_splash", "-exit"])
            .arg(&script)
            .output()
            .expect("sta (OpenSTA) must be on PATH");
        let log = format!(
            "{}{}",
            String::from_utf8_lossy(&run.stdout),
            String::from_utf8_lossy(&run.stderr)
        );
        assert!(run.status.success(), "sta failed:\n{log}");
        assert!(!log.contains("Warning"), "sta warned:\n{log}");
        assert!(!log.contains("Error"), "sta reported an error:\n{log}");
        assert!(
            log.contains("cells 2"),
            "sta did not load both cells:\n{log}"
        );
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn yosys_reads_the_library() {
        let folder = scratch("yosys");
        let mut values = Values::default();
        let (_, text) = written(&mut values);
        let library = folder.join("test_lib.lib");
        write_file(&library, &text).unwrap();

        let run = Command::new("yosys")
            .arg("-q")
            .arg("-p")
            .arg(format!("read_liberty -lib {}", library.display()))
            .output()
            .expect("yosys must be on PATH");
        assert!(
            run.status.success(),
            "yosys failed:\n{}{}",
            String::from_utf8_lossy(&run.stdout),
            String::from_utf8_lossy(&run.stderr)
        );
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_scalar_table_is_one_value_with_no_index() {
        let mut values = Values::default();
        let mut library = test_library(&mut values);
        let scalar = Table { template: SCALAR.into(), index_1: vec![], index_2: vec![], values: vec![0.0] };
        let timing = library.cells[0].pins.iter_mut().find_map(|p| p.timing.first_mut()).unwrap();
        timing.rise_transition = Some(scalar.clone());
        let waveform = driver_waveform(&SLEWS, 20.0, 80.0);
        let text = write_library(&library, "lib", &corner(), &waveform).unwrap();
        assert!(text.contains("rise_transition (\"scalar\") {"), "{text}");
        let read = crate::kit::parse_liberty(&text, &[library.cells[0].name.as_str()]).unwrap();
        let back = read.cells[0].pins.iter().find_map(|p| p.timing.first()).unwrap();
        assert_eq!(back.rise_transition.as_ref().unwrap().values, [0.0]);
        assert!(back.rise_transition.as_ref().unwrap().index_1.is_empty());

        let timing = library.cells[0].pins.iter_mut().find_map(|p| p.timing.first_mut()).unwrap();
        timing.rise_transition = Some(Table { values: vec![0.0, 1.0], ..scalar });
        assert!(write_library(&library, "lib", &corner(), &waveform).is_err());
    }

    #[test]
    fn values_count_must_match_indices() {
        let mut values = Values::default();
        let mut library = test_library(&mut values);
        first_timing(&mut library)
            .cell_rise
            .as_mut()
            .unwrap()
            .values
            .pop();
        let message = library_error(&library);
        assert!(
            message.contains("has 8 values but its indices give 3 x 3"),
            "{message}"
        );
        assert!(message.contains("test_cell_inv"), "{message}");
        assert!(message.contains("cell_rise"), "{message}");

        let mut library = test_library(&mut values);
        first_timing(&mut library)
            .cell_rise
            .as_mut()
            .unwrap()
            .values
            .push(0.5);
        assert!(library_error(&library).contains("has 10 values"));

        let mut library = test_library(&mut values);
        let power = library.cells[0].pins[0].power[0]
            .rise_power
            .as_mut()
            .unwrap();
        power.values.push(0.5);
        assert!(library_error(&library).contains("has 4 values but its indices give 3 x 1"));
    }

    #[test]
    fn non_finite_numbers_fail() {
        let mut values = Values::default();
        let mut library = test_library(&mut values);
        first_timing(&mut library)
            .fall_transition
            .as_mut()
            .unwrap()
            .values[4] = f64::NAN;
        let message = library_error(&library);
        assert!(message.contains("row 1, column 1"), "{message}");
        assert!(message.contains("fall_transition"), "{message}");

        let mut library = test_library(&mut values);
        first_timing(&mut library)
            .cell_fall
            .as_mut()
            .unwrap()
            .values[0] = f64::INFINITY;
        assert!(library_error(&library).contains("not finite"));

        let mut library = test_library(&mut values);
        first_timing(&mut library)
            .cell_fall
            .as_mut()
            .unwrap()
            .index_2[2] = f64::NAN;
        assert!(library_error(&library).contains("index_2"));

        let mut library = test_library(&mut values);
        library.cells[1].pins[0].capacitance = Some(f64::NAN);
        let message = library_error(&library);
        assert!(
            message.contains("capacitance") && message.contains("test_cell_nand2"),
            "{message}"
        );

        let library = test_library(&mut values);
        let mut waveform = driver_waveform(&SLEWS, 20.0, 80.0);
        waveform.values[2] = f64::NAN;
        assert!(write_library(&library, "test_lib", &corner(), &waveform).is_err());

        let flat = driver_waveform(&SLEWS, 50.0, 50.0);
        assert!(write_library(&library, "test_lib", &corner(), &flat).is_err());
    }

    #[test]
    fn garbled_tables_fail() {
        let mut values = Values::default();

        let mut library = test_library(&mut values);
        first_timing(&mut library)
            .cell_rise
            .as_mut()
            .unwrap()
            .template = "nokit_template".to_string();
        assert!(library_error(&library).contains("\"nokit_template\" is not defined"));

        let mut library = test_library(&mut values);
        first_timing(&mut library)
            .cell_rise
            .as_mut()
            .unwrap()
            .index_1 = vec![0.2, 0.2, 0.3];
        assert!(library_error(&library).contains("index_1 is not strictly increasing"));

        let mut library = test_library(&mut values);
        first_timing(&mut library)
            .cell_rise
            .as_mut()
            .unwrap()
            .index_1 = vec![0.3, 0.2, 0.1];
        assert!(library_error(&library).contains("index_1 is not strictly increasing"));

        let mut library = test_library(&mut values);
        let table = first_timing(&mut library).cell_rise.as_mut().unwrap();
        table.index_2.clear();
        table.values.truncate(3);
        assert!(
            library_error(&library).contains("table has 1 indices but template del_1_3_3 has 2")
        );

        let mut library = test_library(&mut values);
        first_timing(&mut library)
            .cell_rise
            .as_mut()
            .unwrap()
            .index_1
            .clear();
        assert!(library_error(&library).contains("empty index_1"));

        let mut library = test_library(&mut values);
        library.cells[0].pins[1].function = Some("\"A".to_string());
        assert!(library_error(&library).contains("quote"));

        let mut library = test_library(&mut values);
        library.header.templates[0].kind = "nokit_template".to_string();
        assert!(library_error(&library).contains("unknown template kind"));

        // a falling ramp comes from thresholds given in the wrong order
        let library = test_library(&mut values);
        let falling = driver_waveform(&SLEWS, 80.0, 20.0);
        let error = write_library(&library, "test_lib", &corner(), &falling).unwrap_err();
        assert!(format!("{error:#}").contains("does not rise"));
    }

    #[test]
    fn write_creates_folders_and_replaces_whole_files() {
        let folder = scratch("replace");
        let target = folder.join("deeper").join("nested").join("out.lib");
        write_file(&target, "first\n").unwrap();
        assert_eq!(fs::read_to_string(&target).unwrap(), "first\n");
        write_file(&target, "second\n").unwrap();
        assert_eq!(fs::read_to_string(&target).unwrap(), "second\n");
        let entries: Vec<_> = fs::read_dir(target.parent().unwrap()).unwrap().collect();
        assert_eq!(entries.len(), 1);
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn write_is_atomic() {
        let folder = scratch("atomic");

        // a writer error leaves no target behind
        let target = folder.join("broken.lib");
        let mut values = Values::default();
        let mut library = test_library(&mut values);
        first_timing(&mut library)
            .cell_rise
            .as_mut()
            .unwrap()
            .values
            .pop();
        let waveform = driver_waveform(&SLEWS, 20.0, 80.0);
        let result = write_library(&library, "test_lib", &corner(), &waveform)
            .and_then(|text| write_file(&target, &text));
        assert!(result.is_err());
        assert!(!target.exists());

        // a failed rename leaves neither the target file nor a temporary
        let blocked = folder.join("blocked.lib");
        fs::create_dir_all(blocked.join("inside")).unwrap();
        let error = write_file(&blocked, "text\n").unwrap_err();
        assert!(format!("{error:#}").contains("blocked.lib"), "{error:#}");
        assert!(blocked.is_dir());
        let names: Vec<String> = fs::read_dir(&folder)
            .unwrap()
            .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
            .collect();
        assert_eq!(names, vec!["blocked.lib".to_string()]);

        // a parent that is a file cannot hold the target
        let plain = folder.join("plain");
        fs::write(&plain, "x").unwrap();
        let error = write_file(&plain.join("out.lib"), "text\n").unwrap_err();
        assert!(
            format!("{error:#}").contains("cannot create folder"),
            "{error:#}"
        );
        fs::remove_dir_all(&folder).unwrap();
    }
}
