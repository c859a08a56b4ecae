//! LVS netlist in CDL style: M/C/L device letters with the parameters the kit's LVS compares.

use crate::circuit::{um, Circuit, DeviceKind};

pub fn netlist(c: &Circuit, header: &str) -> String {
    let mut s = super::comment(header);
    s += &format!(".SUBCKT {} {}\n", c.name, c.ports.join(" "));
    for d in &c.devices {
        let nets = d.nets.join(" ");
        match &d.kind {
            DeviceKind::Nmos(p) => {
                s += &format!("MM{} {nets} sg13_lv_nmos W={} L={} ng={} m=1\n", d.name, um(p.w), um(p.l), p.ng)
            }
            DeviceKind::Cmim { w, l } => s += &format!("CC{} {nets} cap_cmim w={} l={} m=1\n", d.name, um(*w), um(*l)),
            DeviceKind::Spiral(p) => s += &format!("LL{} {nets} inductor {}\n", d.name, p.cdl_params()),
        }
    }
    s += &format!(".ENDS {}\n", c.name);
    s
}
