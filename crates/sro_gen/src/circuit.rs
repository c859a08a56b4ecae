//! The circuit description: a list of devices with their sizes and nets, and instances of other
//! circuits (subcircuits). The SPICE and CDL writers print it and the layout cells draw it, so LVS
//! matches by construction. A circuit without instances is what the SPICE and CDL writers have
//! always written: one subckt of devices.

use crate::cells::inductor::SpiralParams;
use sg13g2_tech::draw::{MosParams, RppdParams};
use sg13g2_tech::Nm;
use std::rc::Rc;

#[derive(Debug, Clone, PartialEq)]
pub enum DeviceKind {
    /// sg13_lv_nmos; nets: drain, gate, source, bulk.
    Nmos(MosParams),
    /// sg13_lv_pmos; nets: drain, gate, source, bulk (its n-well).
    Pmos(MosParams),
    /// rppd, straight (b = 0), w x l the body; nets: terminal a, terminal b, substrate.
    Rppd(RppdParams),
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

/// A placement of another circuit: its ports (in the cell's order) on this circuit's `nets`.
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    /// Instance name without the SPICE letter; the writers add X.
    pub name: String,
    pub cell: Rc<Circuit>,
    pub nets: Vec<String>,
}

/// The separator of a flattened name: instance, then the name inside it ("u1.m0", "u1.n3").
#[cfg_attr(not(test), allow(dead_code))] // no cell function places subcircuits yet; the tests do
pub const PATH_SEP: &str = ".";

#[derive(Debug, Clone, PartialEq)]
pub struct Circuit {
    pub name: String,
    /// The subckt's ports in order: the block's declared ports (crate::block).
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    /// Placed subcircuits, in the order the netlists write them.
    pub instances: Vec<Instance>,
}

impl Circuit {
    /// A circuit of devices only.
    #[cfg_attr(not(test), allow(dead_code))] // no cell function places subcircuits yet; the tests do
    pub fn new(name: &str, ports: &[&str], devices: Vec<Device>) -> Circuit {
        Circuit { name: name.into(), ports: ports.iter().map(|p| p.to_string()).collect(), devices, instances: Vec::new() }
    }

    /// Place `cell` as instance `name` with its ports on `nets`; refused when the number of nets
    /// is not the number of the cell's ports.
    #[cfg_attr(not(test), allow(dead_code))] // no cell function places subcircuits yet; the tests do
    pub fn add_instance(&mut self, name: &str, cell: &Rc<Circuit>, nets: &[&str]) -> Result<(), String> {
        let inst = Instance { name: name.into(), cell: Rc::clone(cell), nets: nets.iter().map(|n| n.to_string()).collect() };
        check_instance(&self.name, &inst)?;
        self.instances.push(inst);
        Ok(())
    }

    /// The distinct circuits placed below this one, bottom-up: each after every circuit it
    /// places, in placement order, depth first (this circuit itself is not listed). Checks the
    /// whole hierarchy on the way: every instance's nets match its cell's ports in number, names of
    /// devices and instances are unique in each circuit, and no two different circuits share a
    /// name (an equal copy of a circuit is the same circuit).
    pub fn subcircuits(&self) -> Result<Vec<&Circuit>, String> {
        let mut out: Vec<&Circuit> = Vec::new();
        self.collect(&mut out)?;
        out.pop(); // this circuit, listed last
        Ok(out)
    }

    fn collect<'a>(&'a self, out: &mut Vec<&'a Circuit>) -> Result<(), String> {
        if let Some(seen) = out.iter().find(|c| c.name.eq_ignore_ascii_case(&self.name)) {
            // SPICE names are case-insensitive: "Unit" and "unit" are one subckt name.
            return if std::ptr::eq(*seen, self) || **seen == *self {
                Ok(())
            } else {
                Err(format!("two different circuits are named {}", self.name))
            };
        }
        let mut names: Vec<&str> = Vec::new();
        for n in self.devices.iter().map(|d| d.name.as_str()).chain(self.instances.iter().map(|i| i.name.as_str())) {
            if names.contains(&n) {
                return Err(format!("circuit {}: two devices or instances named {n}", self.name));
            }
            names.push(n);
        }
        for i in &self.instances {
            check_instance(&self.name, i)?;
            i.cell.collect(out)?;
        }
        if out.iter().any(|c| c.name.eq_ignore_ascii_case(&self.name)) {
            return Err(format!("two different circuits are named {}", self.name));
        }
        out.push(self);
        Ok(())
    }

    /// The same circuit with the devices of every level in it and no instances: a device `m0` of
    /// instance `u1` becomes `u1.m0` (PATH_SEP), its nets mapped through the instance: a port of
    /// the cell becomes the parent's net on it, any other net `n` of the cell becomes `u1.n`.
    /// Devices come in the order the netlist lists them: this circuit's own, then each instance's.
    /// Refused: what [`Circuit::subcircuits`] refuses, and a flattened name met twice.
    #[cfg_attr(not(test), allow(dead_code))] // no cell function places subcircuits yet; the tests do
    pub fn flattened(&self) -> Result<Circuit, String> {
        self.subcircuits()?;
        let mut devices = self.devices.clone();
        for i in &self.instances {
            let sub = i.cell.flattened()?;
            let map = |n: &String| match sub.ports.iter().position(|p| p == n) {
                Some(k) => i.nets[k].clone(),
                None => format!("{}{PATH_SEP}{n}", i.name),
            };
            for d in &sub.devices {
                devices.push(Device { name: format!("{}{PATH_SEP}{}", i.name, d.name), kind: d.kind.clone(), nets: d.nets.iter().map(map).collect() });
            }
        }
        for (k, d) in devices.iter().enumerate() {
            if devices[..k].iter().any(|e| e.name == d.name) {
                return Err(format!("flattening {}: two devices named {}", self.name, d.name));
            }
        }
        Ok(Circuit { name: self.name.clone(), ports: self.ports.clone(), devices, instances: Vec::new() })
    }

    pub fn device(&self, name: &str) -> &Device {
        self.devices.iter().find(|d| d.name == name).unwrap_or_else(|| panic!("no device {name}"))
    }
    pub fn device_mut(&mut self, name: &str) -> &mut Device {
        self.devices.iter_mut().find(|d| d.name == name).unwrap_or_else(|| panic!("no device {name}"))
    }
    pub fn mos(&self, name: &str) -> MosParams {
        match self.device(name).kind {
            DeviceKind::Nmos(p) | DeviceKind::Pmos(p) => p,
            _ => panic!("{name} is not a MOSFET"),
        }
    }
    /// The same circuit without its own spirals (the extraction input; see cells::core::View);
    /// placed subcircuits are kept as they are.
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

/// An instance's nets must match its cell's ports in number.
fn check_instance(parent: &str, i: &Instance) -> Result<(), String> {
    if i.nets.len() != i.cell.ports.len() {
        return Err(format!(
            "circuit {parent}: instance {} of {} has {} nets for {} ports ({})",
            i.name,
            i.cell.name,
            i.nets.len(),
            i.cell.ports.len(),
            i.cell.ports.join(" ")
        ));
    }
    Ok(())
}

/// Micrometres with up to three decimals, no trailing zeros: 2000 nm -> "2u", 130 -> "0.13u".
pub fn um(v: Nm) -> String {
    let s = format!("{:.3}", v as f64 / 1000.0);
    let s = s.trim_end_matches('0').trim_end_matches('.');
    format!("{s}u")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn mos(name: &str, nets: &[&str]) -> Device {
        Device { name: name.into(), kind: DeviceKind::Nmos(MosParams { w: 1000, l: 130, ng: 1 }), nets: nets.iter().map(|n| n.to_string()).collect() }
    }

    #[test]
    fn flattening_maps_ports_and_prefixes_internal_nets() {
        // A two-device stack with an internal node x, placed twice; one more device at the top.
        let stack = Rc::new(Circuit::new("stack", &["a", "b", "vss"], vec![mos("m0", &["a", "g", "x", "vss"]), mos("m1", &["x", "g", "b", "vss"])]));
        let mut top = Circuit::new("top", &["p", "q", "VSS"], vec![mos("m2", &["p", "q", "VSS", "VSS"])]);
        top.add_instance("s1", &stack, &["p", "mid", "VSS"]).unwrap();
        top.add_instance("s2", &stack, &["mid", "q", "VSS"]).unwrap();
        assert_eq!(top.subcircuits().unwrap().iter().map(|c| c.name.as_str()).collect::<Vec<_>>(), ["stack"]);
        let f = top.flattened().unwrap();
        assert!(f.instances.is_empty());
        assert_eq!((f.name.as_str(), f.ports.clone()), ("top", top.ports.clone()));
        let got: Vec<(String, String)> = f.devices.iter().map(|d| (d.name.clone(), d.nets.join(" "))).collect();
        let want = [
            ("m2", "p q VSS VSS"),
            ("s1.m0", "p s1.g s1.x VSS"),
            ("s1.m1", "s1.x s1.g mid VSS"),
            ("s2.m0", "mid s2.g s2.x VSS"),
            ("s2.m1", "s2.x s2.g q VSS"),
        ];
        assert_eq!(got, want.map(|(a, b)| (a.to_string(), b.to_string())));
        // A flattened name that meets a device of the same name is refused.
        let mut clash = Circuit::new("clash", &["p", "q", "VSS"], vec![mos("s1.m0", &["p", "q", "VSS", "VSS"])]);
        clash.add_instance("s1", &stack, &["p", "q", "VSS"]).unwrap();
        assert!(clash.flattened().unwrap_err().contains("two devices named s1.m0"));
        // Two names in one circuit.
        let mut twice = Circuit::new("twice", &["p"], vec![mos("s1", &["p", "p", "p", "p"])]);
        twice.add_instance("s1", &stack, &["p", "p", "p"]).unwrap();
        assert!(twice.subcircuits().unwrap_err().contains("two devices or instances named s1"));
    }

    #[test]
    fn micrometre_strings() {
        assert_eq!(um(2000), "2u");
        assert_eq!(um(130), "0.13u");
        assert_eq!(um(15480), "15.48u");
        assert_eq!(um(5), "0.005u");
    }
}
