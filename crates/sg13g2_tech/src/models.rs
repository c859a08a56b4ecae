//! Device-model facts read from the kit's ngspice model files (never restated in code): the MIM
//! capacitor's area and perimeter capacitance at the typical corner, which the trim bank's binary
//! weighting is sized from.

use crate::kit::{read, Kit, KitError, KitResult};

/// cap_cmim at the typical corner: C = area * w * l + perimeter * 2 (w + l), w and l in um.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct CmimModel {
    /// F per um^2 (`cap_carea` of cornerCAP.lib section cap_typ).
    pub area: f64,
    /// F per um of perimeter (`CJSW` of model cmim_core in capacitors_mod.lib).
    pub perimeter: f64,
}

impl CmimModel {
    pub fn load(kit: &Kit) -> KitResult<CmimModel> {
        let dir = kit.root.join("libs.tech/ngspice/models");
        let corner = read(&dir.join("cornerCAP.lib"))?;
        let area = section(&corner, "cap_typ")
            .and_then(|s| param(s, "cap_carea"))
            .ok_or_else(|| KitError(format!("no .param cap_carea in section cap_typ of {}", dir.join("cornerCAP.lib").display())))?;
        let models = read(&dir.join("capacitors_mod.lib"))?;
        let perimeter = models
            .lines()
            .find(|l| l.to_ascii_lowercase().starts_with(".model cmim_core"))
            .and_then(|l| model_value(l, "CJSW"))
            .ok_or_else(|| KitError(format!("no CJSW in .model cmim_core of {}", dir.join("capacitors_mod.lib").display())))?;
        Ok(CmimModel { area, perimeter })
    }

    /// Capacitance of a w x l um MIM, in F.
    pub fn c(&self, w_um: f64, l_um: f64) -> f64 {
        self.area * w_um * l_um + self.perimeter * 2.0 * (w_um + l_um)
    }

    /// Side (um) of the square MIM whose capacitance is `c` F.
    pub fn square_side(&self, c: f64) -> f64 {
        // area s^2 + 4 perimeter s - c = 0
        let (a, b) = (self.area, 4.0 * self.perimeter);
        (-b + (b * b + 4.0 * a * c).sqrt()) / (2.0 * a)
    }
}

fn section<'a>(text: &'a str, name: &str) -> Option<&'a str> {
    let lower = text.to_ascii_lowercase();
    let start = lower.find(&format!(".lib {}\n", name.to_ascii_lowercase()))?;
    let end = lower[start..].find(".endl")? + start;
    Some(&text[start..end])
}

fn param(text: &str, name: &str) -> Option<f64> {
    text.lines().find_map(|l| {
        let t = l.trim();
        let rest = t.strip_prefix(".param").or_else(|| t.strip_prefix(".PARAM"))?;
        let (k, v) = rest.split_once('=')?;
        (k.trim().eq_ignore_ascii_case(name)).then(|| v.trim().parse().ok()).flatten()
    })
}

fn model_value(line: &str, key: &str) -> Option<f64> {
    let inner = line.split_once('(')?.1.trim_end().trim_end_matches(')');
    inner.split_whitespace().find_map(|kv| {
        let (k, v) = kv.split_once('=')?;
        k.eq_ignore_ascii_case(key).then(|| v.parse().ok()).flatten()
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_the_kit_cmim_model() {
        let kit = Kit::from_env().expect("set PDK_ROOT");
        let m = CmimModel::load(&kit).unwrap();
        // The kit's figures are 1.5 fF/um2 and 40 aF/um; read, not restated, so only their order is checked.
        assert!(m.area > 1e-15 && m.area < 3e-15, "{m:?}");
        assert!(m.perimeter > 1e-18 && m.perimeter < 1e-16, "{m:?}");
        for c in [4e-15, 30e-15, 70e-15] {
            let s = m.square_side(c);
            assert!((m.c(s, s) - c).abs() < 1e-21, "{c} {s}");
        }
    }

    #[test]
    fn parses_sections_and_models() {
        let lib = ".LIB cap_wcs\n.param cap_carea = 1.65E-15\n.ENDL cap_wcs\n.LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n";
        assert_eq!(section(lib, "cap_typ").and_then(|s| param(s, "cap_carea")), Some(1.5e-15));
        assert_eq!(model_value(".model cmim_core C (TC1=3.6E-6 TC2=2E-9 CJ=cap_carea CJSW=40E-18)", "CJSW"), Some(40e-18));
    }
}
