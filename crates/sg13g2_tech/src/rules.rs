//! Design rules from the kit's rules JSON, held in integer nanometres on the kit's grid.

use crate::kit::{read, Kit, KitError, KitResult};
use crate::Nm;
use std::collections::BTreeMap;

#[derive(Debug, Clone)]
pub struct Rules {
    values_um: BTreeMap<String, f64>,
    pub grid: Nm,
}

impl Rules {
    pub fn load(kit: &Kit) -> KitResult<Rules> {
        let path = kit.rules_json();
        let text = read(&path)?;
        let json: serde_json::Value = serde_json::from_str(&text)
            .map_err(|e| KitError(format!("{} is not JSON: {e}", path.display())))?;
        let table = json
            .get("drc_rules")
            .and_then(|v| v.as_object())
            .ok_or_else(|| KitError(format!("{} has no drc_rules table", path.display())))?;
        let mut values_um = BTreeMap::new();
        for (k, v) in table {
            if let Some(x) = v.as_f64() {
                values_um.insert(k.clone(), x);
            }
        }
        let grid_um = *values_um
            .get("grid")
            .ok_or_else(|| KitError(format!("{} has no grid", path.display())))?;
        Ok(Rules { values_um, grid: (grid_um * 1000.0).round() as Nm })
    }

    /// A rule value in micrometres, as the kit states it.
    pub fn um(&self, name: &str) -> f64 {
        match self.values_um.get(name) {
            Some(v) => *v,
            None => panic!("nokit: rule {name} is not in the kit's rules JSON"),
        }
    }

    /// A rule value in nanometres, rounded up to the grid (a minimum is never undercut).
    pub fn nm(&self, name: &str) -> Nm {
        self.snap_up((self.um(name) * 1000.0).round() as Nm)
    }

    pub fn has(&self, name: &str) -> bool {
        self.values_um.contains_key(name)
    }

    pub fn snap_up(&self, v: Nm) -> Nm {
        let g = self.grid;
        (v + g - 1).div_euclid(g) * g
    }
    pub fn snap(&self, v: Nm) -> Nm {
        let g = self.grid;
        ((v as f64 / g as f64).round() as Nm) * g
    }
}
