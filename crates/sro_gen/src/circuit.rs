//! The circuit description: one list of devices with their sizes and nets. The SPICE and CDL
//! writers print it and the layout cells draw it, so LVS matches by construction.

use crate::cells::inductor::SpiralParams;
use sg13g2_tech::draw::MosParams;
use sg13g2_tech::Nm;

#[derive(Debug, Clone, PartialEq)]
pub enum DeviceKind {
    /// sg13_lv_nmos; nets: drain, gate, source, bulk.
    Nmos(MosParams),
    /// cap_cmim of w x l (the MIM rectangle); nets: top plate, bottom plate.
    Cmim { w: Nm, l: Nm },
    /// Our drawn spiral; nets: port 1 (smaller x), port 2, substrate.
    Spiral(SpiralParams),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    /// Instance name without the SPICE letter (e.g. "pair_p"); the writers add M/C/L or X.
    pub name: String,
    pub kind: DeviceKind,
    pub nets: Vec<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Circuit {
    pub name: String,
    /// The subckt's ports in order: the block's declared ports (crate::block).
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
}

impl Circuit {
    pub fn device(&self, name: &str) -> &Device {
        self.devices.iter().find(|d| d.name == name).unwrap_or_else(|| panic!("no device {name}"))
    }
    pub fn device_mut(&mut self, name: &str) -> &mut Device {
        self.devices.iter_mut().find(|d| d.name == name).unwrap_or_else(|| panic!("no device {name}"))
    }
    pub fn mos(&self, name: &str) -> MosParams {
        match self.device(name).kind {
            DeviceKind::Nmos(p) => p,
            _ => panic!("{name} is not a MOSFET"),
        }
    }
    /// The same circuit without its spirals (the extraction input; see cells::core::View).
    pub fn without_spirals(&self) -> Circuit {
        let mut c = self.clone();
        c.devices.retain(|d| !matches!(d.kind, DeviceKind::Spiral(_)));
        c
    }

    /// Nets of a device in its terminal order.
    pub fn nets(&self, name: &str) -> &[String] {
        &self.device(name).nets
    }
}

/// Micrometres with up to three decimals, no trailing zeros: 2000 nm -> "2u", 130 -> "0.13u".
pub fn um(v: Nm) -> String {
    let s = format!("{:.3}", v as f64 / 1000.0);
    let s = s.trim_end_matches('0').trim_end_matches('.');
    format!("{s}u")
}

#[cfg(test)]
mod tests {
    use super::um;
    #[test]
    fn micrometre_strings() {
        assert_eq!(um(2000), "2u");
        assert_eq!(um(130), "0.13u");
        assert_eq!(um(15480), "15.48u");
        assert_eq!(um(5), "0.005u");
    }
}
