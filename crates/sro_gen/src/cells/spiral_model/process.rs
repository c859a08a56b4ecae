//! Process numbers the spiral model needs beyond the ITF stack, read at run time from the kit's
//! process specification (KIT/libs.doc/doc/SG13G2_os_process_spec.pdf, through `pdftotext -layout`
//! from poppler-utils): TopMetal2 / TopMetal1 sheet resistance (min, target, max) and their
//! temperature coefficients, TopVia2 resistance, and the substrate (epi and bulk resistivity and
//! thickness, silicon permittivity) from the cross-section figure. Nothing here is retyped.

use sg13g2_tech::Tech;
use std::path::PathBuf;
use std::sync::OnceLock;

#[derive(Debug, Clone, PartialEq)]
pub struct Process {
    /// Sheet resistance (ohm/sq): min, target, max.
    pub rs_tm2: [f64; 3],
    pub rs_tm1: [f64; 3],
    /// TopVia2 resistance per via (ohm): min, target, max.
    pub rtv2: [f64; 3],
    /// First-order temperature coefficients (1/K), reference 27 C.
    pub tc_tm2: f64,
    pub tc_tm1: f64,
    /// Epi and bulk: resistivity (ohm m) and thickness (m); relative permittivity of silicon.
    pub rho_epi: f64,
    pub t_epi: f64,
    pub rho_bulk: f64,
    pub t_bulk: f64,
    pub eps_si: f64,
    /// Passivation over TopMetal2: oxide and nitride thickness (m).
    pub t_pass_ox: f64,
    pub t_pass_nit: f64,
    /// Where the numbers came from.
    pub source: String,
}

pub fn spec_pdf(t: &Tech) -> PathBuf {
    t.kit.root.join("libs.doc/doc/SG13G2_os_process_spec.pdf")
}

fn numbers(s: &str) -> Vec<f64> {
    s.split(|c: char| c.is_whitespace() || c == ',' || c == '=')
        .filter_map(|w| w.trim_end_matches(|c: char| c.is_alphabetic() || c == 'µ').parse::<f64>().ok())
        .collect()
}

/// Numbers on the line that holds `name` as a word, after it.
fn row(text: &str, name: &str) -> Result<Vec<f64>, String> {
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if let Some(i) = words.iter().position(|w| *w == name) {
            let v = numbers(&words[i + 1..].join(" "));
            if !v.is_empty() {
                return Ok(v);
            }
        }
    }
    Err(format!("nokit: process spec has no row {name}"))
}

/// The resistivity ("s = 20 Wcm") and thickness ("3750nm" / "750µm") printed near a label of the
/// cross-section figure.
fn layer_of_figure(text: &str, label: &str) -> Result<(f64, f64), String> {
    let lines: Vec<&str> = text.lines().collect();
    let i = lines.iter().position(|l| l.contains(label)).ok_or(format!("nokit: process spec figure has no '{label}'"))?;
    let mut rho = None;
    let mut thick = None;
    for l in &lines[i..(i + 6).min(lines.len())] {
        if rho.is_none() {
            if let Some(k) = l.find("s =") {
                rho = numbers(&l[k + 3..]).first().copied().map(|v| v * 1e-2); // ohm cm -> ohm m
            }
        }
        if thick.is_none() {
            for w in l.split_whitespace() {
                if let Some(v) = w.strip_suffix("nm").and_then(|x| x.parse::<f64>().ok()) {
                    thick = Some(v * 1e-9);
                } else if let Some(v) = w.strip_suffix("µm").and_then(|x| x.parse::<f64>().ok()) {
                    thick = Some(v * 1e-6);
                }
            }
        }
    }
    match (rho, thick) {
        (Some(r), Some(t)) => Ok((r, t)),
        _ => Err(format!("nokit: cannot read resistivity and thickness of '{label}' from the process spec")),
    }
}

pub fn parse(text: &str, source: &str) -> Result<Process, String> {
    let three = |name: &str, scale: f64| -> Result<[f64; 3], String> {
        let v = row(text, name)?;
        if v.len() < 3 || !(v[0] <= v[1] && v[1] <= v[2]) {
            return Err(format!("nokit: process spec row {name} is not min/target/max: {v:?}"));
        }
        Ok([v[0] * scale, v[1] * scale, v[2] * scale])
    };
    let one = |name: &str, scale: f64| -> Result<f64, String> { Ok(row(text, name)?[0] * scale) };
    let (rho_epi, t_epi) = layer_of_figure(text, "Epi layer")?;
    let (rho_bulk, t_bulk) = layer_of_figure(text, "Si bulk")?;
    let eps_si = {
        let l = text.lines().find(|l| l.contains("s = 20") || (l.contains("eR =") && l.contains("Wcm"))).unwrap_or("");
        l.find("eR =").and_then(|k| numbers(&l[k + 4..]).first().copied()).ok_or("nokit: no silicon permittivity in the process spec")?
    };
    let p = Process {
        rs_tm2: three("RSTM2", 1e-3)?,
        rs_tm1: three("RSTM1", 1e-3)?,
        rtv2: three("RTV2", 1.0)?,
        tc_tm2: one("TC1RSTM2", 1e-6)?,
        tc_tm1: one("TC1RSTM1", 1e-6)?,
        rho_epi,
        t_epi,
        rho_bulk,
        t_bulk,
        eps_si,
        t_pass_ox: one("TPASS1", 1e-9)?,
        t_pass_nit: one("TPASS2", 1e-9)?,
        source: source.to_string(),
    };
    let bulk = three("RSBLK", 1e-2)?;
    if (bulk[1] - p.rho_bulk).abs() > 1e-9 {
        return Err(format!("nokit: bulk resistivity {} (figure) differs from RSBLK {}", p.rho_bulk, bulk[1]));
    }
    Ok(p)
}

static CACHE: OnceLock<Result<Process, String>> = OnceLock::new();

/// The kit's process numbers (read once per run).
pub fn load(t: &Tech) -> Result<Process, String> {
    CACHE
        .get_or_init(|| {
            let pdf = spec_pdf(t);
            if !pdf.is_file() {
                return Err(format!("nokit: missing {}", pdf.display()));
            }
            let out = std::process::Command::new("pdftotext")
                .args(["-layout", "-enc", "UTF-8"])
                .arg(&pdf)
                .arg("-")
                .output()
                .map_err(|e| format!("cannot run pdftotext (poppler-utils) to read {}: {e}", pdf.display()))?;
            if !out.status.success() {
                return Err(format!("pdftotext failed on {}", pdf.display()));
            }
            parse(&String::from_utf8_lossy(&out.stdout), &pdf.display().to_string())
        })
        .clone()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_the_kit_process_spec() {
        let t = Tech::from_env().expect("nokit: set PDK_ROOT");
        let p = load(&t).unwrap();
        // The figures the kit notes quote (../shared/notes): a wrong column or unit shows here.
        let near = |a: [f64; 3], b: [f64; 3]| a.iter().zip(b).all(|(x, y)| (x - y).abs() < 1e-12);
        assert!(near(p.rs_tm2, [7.5e-3, 11e-3, 14.5e-3]), "{:?}", p.rs_tm2);
        assert!(near(p.rs_tm1, [15e-3, 18e-3, 21e-3]), "{:?}", p.rs_tm1);
        assert!((p.tc_tm2 - 3.8e-3).abs() < 1e-12 && (p.tc_tm1 - 3.7e-3).abs() < 1e-12);
        assert!((p.rho_epi - 0.2).abs() < 1e-12 && (p.t_epi - 3.75e-6).abs() < 1e-15);
        assert!((p.rho_bulk - 0.5).abs() < 1e-12 && (p.t_bulk - 750e-6).abs() < 1e-12);
        assert!((p.eps_si - 11.9).abs() < 1e-12);
        assert!((p.t_pass_ox - 1.5e-6).abs() < 1e-15 && (p.t_pass_nit - 0.4e-6).abs() < 1e-15);
        assert!(near(p.rtv2, [0.5, 1.1, 2.2]), "{:?}", p.rtv2);
    }

    #[test]
    fn a_malformed_spec_is_refused() {
        assert!(parse("RSTM2 m 11 7.5 14.5", "x").is_err());
        assert!(parse("nothing here", "x").unwrap_err().starts_with("nokit"));
    }
}
