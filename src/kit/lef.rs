// ---------------------------------------------------------------------------
// lef.rs : macro sizes from the kit LEF
// ---------------------------------------------------------------------------

use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

/// Width and height in microns from `SIZE w BY h ;` of one macro.
pub fn size(lef_text: &str, cell: &str) -> Result<(f64, f64)> {
    let tokens: Vec<&str> = lef_text
        .lines()
        .map(|line| match line.find('#') {
            Some(comment) => &line[..comment],
            None => line,
        })
        .flat_map(str::split_whitespace)
        .collect();

    // macro body
    let start = tokens
        .windows(2)
        .position(|pair| pair[0] == "MACRO" && pair[1] == cell)
        .ok_or_else(|| anyhow!("no MACRO {} in LEF", cell))?;
    let body = &tokens[start + 2..];
    let end = body
        .windows(2)
        .position(|pair| pair[0] == "END" && pair[1] == cell)
        .ok_or_else(|| anyhow!("MACRO {} has no END", cell))?;
    let body = &body[..end];

    // SIZE statement
    let at = body
        .iter()
        .position(|&token| token == "SIZE")
        .ok_or_else(|| anyhow!("MACRO {} has no SIZE", cell))?;
    match body.get(at + 1..at + 5) {
        Some([width, "BY", height, ";"]) => {
            let width: f64 = width
                .parse()
                .with_context(|| format!("MACRO {} SIZE width {}", cell, width))?;
            let height: f64 = height
                .parse()
                .with_context(|| format!("MACRO {} SIZE height {}", cell, height))?;
            Ok((width, height))
        }
        _ => bail!("MACRO {} SIZE is not `SIZE w BY h ;`", cell),
    }
}

pub fn read_size(path: &Path, cell: &str) -> Result<(f64, f64)> {
    let text =
        std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    size(&text, cell).with_context(|| format!("in {}", path.display()))
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const LEF: &str = "VERSION 5.7 ;
SITE nokit_site
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
END nokit_site
MACRO nokit_inv_2
  CLASS CORE ;
  SIZE 1.84 BY 2.72 ;
END nokit_inv_2
MACRO nokit_inv
  CLASS CORE ; # SIZE 9 BY 9 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
  END A
END nokit_inv
MACRO nokit_bare
  CLASS CORE ;
  PIN A
  END A
END nokit_bare
MACRO nokit_wide
  SIZE 4.6 BY 2.72 ;
END nokit_wide
";

    #[test]
    fn macro_size() {
        assert_eq!(size(LEF, "nokit_inv").unwrap(), (1.38, 2.72));
        assert_eq!(size(LEF, "nokit_inv_2").unwrap(), (1.84, 2.72));
        assert_eq!(size(LEF, "nokit_wide").unwrap(), (4.6, 2.72));
    }

    #[test]
    fn missing_macro_or_size_fails() {
        assert!(size(LEF, "nokit_nand").is_err());
        assert!(size(LEF, "nokit_site").is_err());
        assert!(size(LEF, "nokit_bare").is_err());
        assert!(size(
            "MACRO nokit_inv\n  SIZE 1.38 BY ;\nEND nokit_inv\n",
            "nokit_inv"
        )
        .is_err());
        assert!(size("MACRO nokit_inv\n  SIZE 1.38 BY 2.72 ;\n", "nokit_inv").is_err());
    }

    #[test]
    fn kit_lef() {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set, so the kit's LEF cannot be read");
        let path =
            Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
        let (width, height) = read_size(&path, "sky130_fd_sc_hd__lpflow_clkinvkapwr_4").unwrap();
        assert!((width - 3.22).abs() < 1e-9 && (height - 2.72).abs() < 1e-9);
    }
}
