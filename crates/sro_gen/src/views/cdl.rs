//! LVS netlist in CDL style: M/C/L device letters with the parameters the kit's LVS compares.
//! A circuit that places others is written hierarchically: each distinct placed circuit once, as
//! its own .SUBCKT, before the first circuit that places it (children first, the top last), and
//! each placement as an `X<inst> <nets> <cell>` card. Primitive devices keep their letters at
//! every level: the kit's reader takes an X card as a subcircuit call, never as a device.

use crate::circuit::{um, Circuit, DeviceKind};

/// One .SUBCKT: its devices, then its instances.
fn subckt(c: &Circuit) -> String {
    let mut s = format!(".SUBCKT {} {}\n", c.name, c.ports.join(" "));
    for d in &c.devices {
        let nets = d.nets.join(" ");
        match &d.kind {
            DeviceKind::Nmos(p) => {
                s += &format!("MM{} {nets} sg13_lv_nmos W={} L={} ng={} m=1\n", d.name, um(p.w), um(p.l), p.ng)
            }
            DeviceKind::Pmos(p) => {
                s += &format!("MM{} {nets} sg13_lv_pmos W={} L={} ng={} m=1\n", d.name, um(p.w), um(p.l), p.ng)
            }
            // A straight resistor (b = 0): bent ones make the kit's LVS read another l.
            DeviceKind::Rppd(p) => s += &format!("RR{} {nets} rppd w={} l={} b=0 m=1\n", d.name, um(p.w), um(p.l)),
            DeviceKind::Cmim { w, l } => s += &format!("CC{} {nets} cap_cmim w={} l={} m=1\n", d.name, um(*w), um(*l)),
            DeviceKind::Spiral(p) => s += &format!("LL{} {nets} inductor {}\n", d.name, p.cdl_params()),
        }
    }
    for i in &c.instances {
        s += &format!("X{} {} {}\n", i.name, i.nets.join(" "), i.cell.name);
    }
    s += &format!(".ENDS {}\n", c.name);
    s
}

/// The netlist: the header, the placed circuits (each once, children first, each followed by a
/// blank line), then `c`. Refused: a hierarchy that Circuit::subcircuits refuses.
pub fn netlist(c: &Circuit, header: &str) -> Result<String, String> {
    let mut s = super::comment(header);
    for sub in c.subcircuits()? {
        s += &subckt(sub);
        s += "\n";
    }
    s += &subckt(c);
    Ok(s)
}
