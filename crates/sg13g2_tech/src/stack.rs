//! Interconnect stack from the kit's ITF file: conductor thickness and sheet resistance, dielectric
//! thickness and permittivity, in the order the file lists them (top first).

use crate::kit::{read, Kit, KitError, KitResult};

#[derive(Debug, Clone)]
pub enum StackLayer {
    Dielectric { name: String, thickness_um: f64, er: f64 },
    Conductor { name: String, thickness_um: f64, rpsq: f64 },
}

/// A via layer of the ITF: the conductors it joins and its resistance per cut.
#[derive(Debug, Clone)]
pub struct StackVia {
    pub name: String,
    pub from: String,
    pub to: String,
    pub rpv: f64,
}

#[derive(Debug, Clone)]
pub struct Stack {
    pub layers: Vec<StackLayer>,
    pub vias: Vec<StackVia>,
}

impl Stack {
    pub fn load(kit: &Kit) -> KitResult<Stack> {
        let path = kit.stack_itf();
        let text = read(&path)?;
        let mut layers = Vec::new();
        let mut vias = Vec::new();
        for line in text.lines() {
            let line = line.trim();
            let mut words = line.split_whitespace();
            let kind = words.next().unwrap_or("");
            let name = words.next().unwrap_or("").to_string();
            let text_field = |key: &str| -> Option<&str> {
                let i = line.find(&format!("{key}="))? + key.len() + 1;
                line[i..].split(|c: char| c.is_whitespace() || c == '}').next()
            };
            let field = |key: &str| -> Option<f64> { text_field(key)?.parse().ok() };
            match kind {
                "DIELECTRIC" => layers.push(StackLayer::Dielectric {
                    name,
                    thickness_um: field("THICKNESS").unwrap_or(0.0),
                    er: field("ER").unwrap_or(1.0),
                }),
                "CONDUCTOR" => layers.push(StackLayer::Conductor {
                    name,
                    thickness_um: field("THICKNESS").unwrap_or(0.0),
                    rpsq: field("RPSQ").unwrap_or(0.0),
                }),
                "VIA" => {
                    if let (Some(from), Some(to), Some(rpv)) = (text_field("FROM"), text_field("TO"), field("RPV")) {
                        vias.push(StackVia { name, from: from.to_string(), to: to.to_string(), rpv });
                    }
                }
                _ => {}
            }
        }
        if layers.is_empty() {
            return Err(KitError(format!("{} lists no stack layers", path.display())));
        }
        Ok(Stack { layers, vias })
    }

    /// Resistance per cut of an ITF via layer, ohm.
    pub fn via_rpv(&self, name: &str) -> KitResult<f64> {
        self.vias
            .iter()
            .find(|v| v.name == name)
            .map(|v| v.rpv)
            .ok_or_else(|| KitError(format!("via {name} not in the ITF stack")))
    }

    pub fn conductor(&self, name: &str) -> KitResult<(f64, f64)> {
        self.layers
            .iter()
            .find_map(|l| match l {
                StackLayer::Conductor { name: n, thickness_um, rpsq } if n == name => Some((*thickness_um, *rpsq)),
                _ => None,
            })
            .ok_or_else(|| KitError(format!("conductor {name} not in the ITF stack")))
    }

    /// Height of a conductor's bottom above the substrate and the series permittivity of the
    /// dielectrics below it: eps_eff = h / sum(t_i / er_i).
    pub fn height_and_eps_below(&self, name: &str) -> KitResult<(f64, f64)> {
        let idx = self
            .layers
            .iter()
            .position(|l| matches!(l, StackLayer::Conductor { name: n, .. } if n == name))
            .ok_or_else(|| KitError(format!("conductor {name} not in the ITF stack")))?;
        let (mut h, mut t_over_er) = (0.0, 0.0);
        for l in &self.layers[idx + 1..] {
            if let StackLayer::Dielectric { thickness_um, er, .. } = l {
                h += thickness_um;
                t_over_er += thickness_um / er;
            }
        }
        Ok((h, h / t_over_er))
    }
}
