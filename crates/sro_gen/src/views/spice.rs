//! Simulation netlist: X cards to the kit's model subcircuits, and our lumped model for each drawn
//! spiral (the kit has no SPICE model for spirals).

use crate::cells::inductor;
use crate::circuit::{um, Circuit, DeviceKind};
use sg13g2_tech::Tech;

/// Frequency at which the spiral's series resistance (skin effect) is evaluated.
pub const MODEL_FREQ_HZ: f64 = 4.5e9;

/// The spirals alone, to splice into the extracted netlist: instance lines on the block's port
/// nets, then their model subcircuits.
pub fn spiral_splice(t: &Tech, c: &Circuit, header: &str) -> Result<String, String> {
    let mut s = super::comment(header);
    let mut models = String::new();
    for d in &c.devices {
        if let DeviceKind::Spiral(p) = &d.kind {
            let sub = format!("spiral_{}", d.name);
            s += &format!("XL{} {} {sub}\n", d.name, d.nets.join(" "));
            models += &inductor::try_lumped_model(t, p, MODEL_FREQ_HZ)?.spice_subckt(&sub);
        }
    }
    Ok(s + "\n" + &models)
}

pub fn netlist(t: &Tech, c: &Circuit, header: &str) -> Result<String, String> {
    let mut s = super::comment(header);
    s += &format!(".subckt {} {}\n", c.name, c.ports.join(" "));
    let mut models = String::new();
    for d in &c.devices {
        let nets = d.nets.join(" ");
        match &d.kind {
            DeviceKind::Nmos(p) => {
                s += &format!("XM{} {nets} sg13_lv_nmos w={} l={} ng={} m=1\n", d.name, um(p.w), um(p.l), p.ng)
            }
            DeviceKind::Cmim { w, l } => s += &format!("XC{} {nets} cap_cmim w={} l={} m=1\n", d.name, um(*w), um(*l)),
            DeviceKind::Spiral(p) => {
                let sub = format!("spiral_{}", d.name);
                s += &format!("XL{} {nets} {sub}\n", d.name);
                models += &inductor::try_lumped_model(t, p, MODEL_FREQ_HZ)?.spice_subckt(&sub);
            }
        }
    }
    s += &format!(".ends {}\n\n", c.name);
    Ok(s + &models)
}
