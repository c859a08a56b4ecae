//! IHP SG13G2 technology: the kit's rules, layers and interconnect stack read at run time, and
//! primitive device drawers (NMOS and PMOS, p-substrate and n-well tap rings, MIM capacitor, rppd
//! resistor, vias) built only from those rules.

pub mod draw;
pub mod geom;
pub mod kit;
pub mod layers;
pub mod models;
pub mod rules;
pub mod stack;

pub use geom::{pt, Cell, CellInst, Geom, Layout, Nm, Orient, Pt, Rect, Shape, Text};
pub use kit::{Kit, KitError, KitResult};
pub use layers::{GdsLayer, Layers};
pub use rules::Rules;
pub use models::CmimModel;
pub use stack::Stack;

/// Everything a generator needs to know about the process, loaded once from the kit.
#[derive(Debug, Clone)]
pub struct Tech {
    pub kit: Kit,
    pub rules: Rules,
    pub layers: Layers,
    pub stack: Stack,
    /// cap_cmim's typical area and perimeter capacitance (the kit's ngspice models).
    pub cmim: CmimModel,
}

impl Tech {
    pub fn load(kit: Kit) -> KitResult<Tech> {
        let rules = Rules::load(&kit)?;
        let layers = Layers::load(&kit)?;
        let stack = Stack::load(&kit)?;
        let cmim = CmimModel::load(&kit)?;
        let tech = Tech { kit, rules, layers, stack, cmim };
        tech.check()?;
        Ok(tech)
    }
    pub fn from_env() -> KitResult<Tech> {
        Tech::load(Kit::from_env()?)
    }

    /// Fail early, with a nokit message, if the kit lacks a rule or layer the drawers use.
    fn check(&self) -> KitResult<()> {
        for r in draw::RULES_USED {
            if !self.rules.has(r) {
                return Err(KitError(format!("rule {r} missing from {}", self.kit.rules_json().display())));
            }
        }
        for l in draw::LAYERS_USED {
            if self.layers.try_get(l).is_none() {
                return Err(KitError(format!("layer {l} missing from {}", self.kit.layer_props().display())));
            }
        }
        Ok(())
    }

    pub fn layer(&self, name: &str) -> GdsLayer {
        self.layers.get(name)
    }
    pub fn nm(&self, rule: &str) -> Nm {
        self.rules.nm(rule)
    }
}
