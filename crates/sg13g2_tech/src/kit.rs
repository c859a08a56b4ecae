//! Locating the IHP SG13G2 kit. Every fact about the process is read from the kit's own files at
//! run time; a missing or unknown kit is an error whose message starts with `nokit:`.

use std::fmt;
use std::path::{Path, PathBuf};

/// Error raised when the kit, or a file inside it, is missing or unreadable.
#[derive(Debug, Clone)]
pub struct KitError(pub String);

impl fmt::Display for KitError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "nokit: {}", self.0)
    }
}
impl std::error::Error for KitError {}

pub type KitResult<T> = Result<T, KitError>;

/// The kit's root folder and the files we read from it.
#[derive(Debug, Clone)]
pub struct Kit {
    pub root: PathBuf,
}

impl Kit {
    /// The kit named by $PDK_ROOT/ihp-sg13g2 (or $SG13G2_KIT, which points at the kit folder itself).
    pub fn from_env() -> KitResult<Kit> {
        let root = if let Ok(p) = std::env::var("SG13G2_KIT") {
            PathBuf::from(p)
        } else {
            let pdk_root = std::env::var("PDK_ROOT")
                .map_err(|_| KitError("PDK_ROOT is not set (expected $PDK_ROOT/ihp-sg13g2)".into()))?;
            Path::new(&pdk_root).join("ihp-sg13g2")
        };
        Kit::at(root)
    }

    pub fn at(root: PathBuf) -> KitResult<Kit> {
        let kit = Kit { root };
        for f in [kit.rules_json(), kit.layer_props(), kit.stack_itf()] {
            if !f.is_file() {
                return Err(KitError(format!("missing kit file {}", f.display())));
            }
        }
        Ok(kit)
    }

    pub fn klayout_tech(&self) -> PathBuf {
        self.root.join("libs.tech/klayout/tech")
    }
    /// Design-rule values: {"drc_rules": {"NW_a": 0.62, ...}} in micrometres.
    pub fn rules_json(&self) -> PathBuf {
        self.klayout_tech().join("drc/rule_decks/sg13g2_tech_default.json")
    }
    /// Layer properties: every layer's name.purpose with its GDS layer/datatype.
    pub fn layer_props(&self) -> PathBuf {
        self.klayout_tech().join("sg13g2.lyp")
    }
    /// Interconnect stack: thicknesses, sheet resistances, dielectric constants.
    pub fn stack_itf(&self) -> PathBuf {
        self.root.join("libs.tech/parasitics/itf/sg13g2_typ.itf")
    }
}

pub(crate) fn read(path: &Path) -> KitResult<String> {
    std::fs::read_to_string(path).map_err(|e| KitError(format!("cannot read {}: {e}", path.display())))
}
