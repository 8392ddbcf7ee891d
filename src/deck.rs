// ---------------------------------------------------------------------------
// deck.rs : SPICE templates with named fields
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

/// A template from decks/, with fields written `{{name}}`.
#[derive(Clone, Debug)]
pub struct Template {
    pub name: String,
    pub text: String,
}

impl Template {
    pub fn load(directory: &Path, name: &str) -> Result<Template> {
        let path = directory.join(name);
        let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
        Ok(Template { name: name.to_string(), text })
    }

    pub fn fields(&self) -> Result<BTreeSet<String>> {
        let mut fields = BTreeSet::new();
        let mut rest = self.text.as_str();
        while let Some(start) = rest.find("{{") {
            let Some(length) = rest[start..].find("}}") else {
                bail!("{}: unclosed field", self.name);
            };
            fields.insert(rest[start + 2..start + length].trim().to_string());
            rest = &rest[start + length + 2..];
        }
        Ok(fields)
    }

    /// Fills every field. A field without a value, or a value without a field, is an error.
    pub fn fill(&self, values: &BTreeMap<&str, String>) -> Result<String> {
        let fields = self.fields()?;
        for field in &fields {
            if !values.contains_key(field.as_str()) {
                bail!("{}: no value for field '{field}'", self.name);
            }
        }
        for key in values.keys() {
            if !fields.contains(*key) {
                bail!("{}: no field '{key}'", self.name);
            }
        }
        let mut text = self.text.clone();
        for (key, value) in values {
            text = text.replace(&format!("{{{{{key}}}}}"), value);
        }
        Ok(text)
    }
}

/// Seconds as ngspice reads them, with enough digits for sub-femtosecond steps.
pub fn seconds(value: f64) -> String {
    format!("{value:.6e}")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn template() -> Template {
        Template { name: "t.sp".into(), text: "* {{title}}\nv1 a 0 {{volts}}\n.end\n".into() }
    }

    #[test]
    fn fills_fields() {
        let values = BTreeMap::from([("title", "inv".to_string()), ("volts", "1.8".to_string())]);
        assert_eq!(template().fill(&values).unwrap(), "* inv\nv1 a 0 1.8\n.end\n");
    }

    #[test]
    fn missing_field_fails() {
        let values = BTreeMap::from([("title", "inv".to_string())]);
        assert!(template().fill(&values).is_err());
    }

    #[test]
    fn unused_value_fails() {
        let values = BTreeMap::from([
            ("title", "inv".to_string()),
            ("volts", "1.8".to_string()),
            ("temp", "25".to_string()),
        ]);
        assert!(template().fill(&values).is_err());
    }

    #[test]
    fn unclosed_field_fails() {
        let broken = Template { name: "b.sp".into(), text: "* {{title\n".into() };
        assert!(broken.fields().is_err());
    }
}

// ---------------------------------------------------------------------------
// Bench: what every deck of one cell shares
// ---------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct Bench {
    pub cell: String,
    pub netlist: String,
    pub ports: Vec<String>,
    /// Include set of the section, in section order, each file that defines
    /// a device of the cell replaced by its copy cut to the cell's bins.
    pub models: Vec<PathBuf>,
    /// Every file those read, for the cache key.
    pub files: Vec<PathBuf>,
    /// The FET parameter file with each process term drawn once.
    pub drawn_once: PathBuf,
    /// The section's `.param` lines.
    pub params: Vec<(String, String)>,
    /// Supply port and its voltage.
    pub supplies: Vec<(String, f64)>,
    pub vdd: f64,
    pub temperature: f64,
    pub templates: PathBuf,
}

impl Bench {
    pub fn supplies_text(&self) -> String {
        self.supplies.iter().map(|(port, volts)| format!("v{port} {port} 0 {volts}\n")).collect()
    }

    pub fn template(&self, name: &str) -> Result<Template> {
        Template::load(&self.templates, name)
    }
}

/// The `.option seed` of one deck, from the run seed, the study, the factorial
/// cell or die, the cell and the sample. Any change of these gives another draw.
pub fn seed(run: u64, study: &str, group: &str, cell: &str, sample: usize) -> u64 {
    use sha2::{Digest, Sha256};
    let mut hash = Sha256::new();
    for part in [run.to_string().as_str(), study, group, cell, sample.to_string().as_str()] {
        hash.update(part.as_bytes());
        hash.update([0u8]);
    }
    let digest = hash.finalize();
    let value = u64::from_le_bytes(digest[..8].try_into().expect("eight bytes"));
    // ngspice takes a positive 31-bit seed
    1 + value % 0x7fff_fffe
}

#[cfg(test)]
mod seed_tests {
    use super::seed;

    #[test]
    fn seeds_differ_by_every_part() {
        let base = seed(1, "nominal", "-", "nokit_inv", 0);
        assert_ne!(base, seed(2, "nominal", "-", "nokit_inv", 0));
        assert_ne!(base, seed(1, "factorial", "-", "nokit_inv", 0));
        assert_ne!(base, seed(1, "nominal", "die3", "nokit_inv", 0));
        assert_ne!(base, seed(1, "nominal", "-", "nokit_buf", 0));
        assert_ne!(base, seed(1, "nominal", "-", "nokit_inv", 1));
        assert_eq!(base, seed(1, "nominal", "-", "nokit_inv", 0));
        assert!(base >= 1 && base < 0x7fff_ffff);
    }
}
