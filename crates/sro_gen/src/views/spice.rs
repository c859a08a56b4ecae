//! Simulation netlist: X cards to the kit's model subcircuits, and our lumped model of the drawn
//! spirals (the kit has no SPICE model for spirals): the spirals of a cell form one subcircuit,
//! so their mutual inductance is in every netlist that carries them.
//!
//! A circuit that places others is written hierarchically: each distinct placed circuit once, as
//! its own .subckt before the first circuit that places it (children first), holding plain model
//! cards (MOSFETs per finger with their drawn diffusions, views::fingers, on the nets themselves:
//! the parasitic estimate covers the top's own devices only); each placement is an
//! `X<inst> <nets> <cell>` card in its parent.

use crate::cells::spiral_model::{self, lumped, Corner, Placed};
use super::estimate::Parasitics;
use crate::circuit::{um, Circuit, DeviceKind};
use sg13g2_tech::Tech;

/// The spirals' subcircuit name for a cell.
pub fn spirals_name(c: &Circuit) -> String {
    format!("spirals_{}", c.name)
}

/// A cell's spirals as SPICE: the instance line on the cell's nets and the model subcircuit
/// (empty when the cell has no spiral). Built once per run and written into both netlists.
#[derive(Debug, Clone, Default)]
pub struct SpiralText {
    pub inst: String,
    pub models: String,
}

/// The cell's spirals (in circuit order) with their placement: the model computed and fitted.
pub fn spirals(t: &Tech, c: &Circuit, placed: &[(String, Placed)]) -> Result<SpiralText, String> {
    let devs: Vec<_> = c.devices.iter().filter(|d| matches!(d.kind, DeviceKind::Spiral(_))).collect();
    if devs.is_empty() {
        return Ok(SpiralText::default());
    }
    let mut list = Vec::new();
    for d in &devs {
        let pl = placed
            .iter()
            .find(|(n, _)| *n == d.name)
            .ok_or_else(|| format!("spiral {} has no placement", d.name))?;
        if let DeviceKind::Spiral(p) = &d.kind {
            if *p != pl.1.params {
                return Err(format!("spiral {}: placed parameters differ from the circuit's", d.name));
            }
        }
        list.push(pl.1.clone());
    }
    let sub = &devs[0].nets[2];
    if devs.iter().any(|d| &d.nets[2] != sub) {
        return Err("spirals of one cell must share their substrate net".into());
    }
    let m = spiral_model::build(t, &list, Corner::TYPICAL, 1.0)?;
    let keys = lumped::res_corner_keys(t)?;
    let mut fitted = Vec::new();
    for (i, d) in devs.iter().enumerate() {
        fitted.push((d.name.clone(), lumped::fit(&m, i)?));
    }
    let name = spirals_name(c);
    let nets: Vec<String> = devs.iter().flat_map(|d| [d.nets[0].clone(), d.nets[1].clone()]).collect();
    let inst = format!("XL{} {} {sub} {name}\n", devs.iter().map(|d| d.name.as_str()).collect::<Vec<_>>().join("_"), nets.join(" "));
    let mut text = format!(
        "* {name}: the lumped model of the drawn spirals {} (see cells/spiral_model), fitted to the\n\
         * segment-by-segment computation at the typical metal corner and 27 C\n",
        devs.iter().map(|d| d.name.as_str()).collect::<Vec<_>>().join(", ")
    );
    text += &lumped::spice_subckt(&name, &fitted, &m.m_dc, keys);
    Ok(SpiralText { inst, models: text })
}

/// The spirals alone, to splice into the extracted netlist: the instance line on the block's
/// port nets, then the model subcircuit.
pub fn spiral_splice(sp: &SpiralText, header: &str) -> String {
    super::comment(header) + &sp.inst + "\n" + &sp.models
}

/// A placed circuit as a .subckt of plain cards (no parasitic estimate), then a blank line.
fn child_subckt(t: &Tech, c: &Circuit) -> Result<String, String> {
    let mut s = format!(".subckt {} {}\n", c.name, c.ports.join(" "));
    for d in &c.devices {
        match &d.kind {
            DeviceKind::Nmos(p) => s += &super::fingers::cards(t, &d.name, *p, &d.nets, &|n, _| n.to_string())?,
            DeviceKind::Pmos(p) => s += &super::fingers::cards_of(t, "sg13_lv_pmos", &d.name, *p, &d.nets, &|n, _| n.to_string())?,
            DeviceKind::Rppd(p) => s += &rppd_card(&d.name, &d.nets, p),
            DeviceKind::Cmim { w, l } => s += &format!("XC{} {} cap_cmim w={} l={} m=1\n", d.name, d.nets.join(" "), um(*w), um(*l)),
            // The spiral model is fitted to the spirals' placement in the top cell (spirals()).
            DeviceKind::Spiral(_) => {
                return Err(format!("circuit {}: spiral {} in a placed circuit has no model (spirals belong to the top cell)", c.name, d.name))
            }
        }
    }
    s += &instance_cards(c);
    s += &format!(".ends {}\n\n", c.name);
    Ok(s)
}

/// The kit's rppd subcircuit card of a straight resistor (b = 0).
fn rppd_card(name: &str, nets: &[String], p: &sg13g2_tech::draw::RppdParams) -> String {
    format!("XR{name} {} rppd w={} l={} b=0 m=1\n", nets.join(" "), um(p.w), um(p.l))
}

/// A circuit's placements as X cards.
fn instance_cards(c: &Circuit) -> String {
    c.instances.iter().map(|i| format!("X{} {} {}\n", i.name, i.nets.join(" "), i.cell.name)).collect()
}

/// The simulation netlist. Each NMOS is written per finger with its drawn diffusions
/// (views::fingers), its terminals on the nodes of the parasitic estimate `par`
/// (views::estimate), whose R and C cards go in before `.ends`. Placed circuits come first, each
/// once (see the module's note), and the top's X cards after its devices.
pub fn netlist(t: &Tech, c: &Circuit, sp: &SpiralText, header: &str, par: &Parasitics) -> Result<String, String> {
    let mut s = super::comment(header);
    for sub in c.subcircuits()? {
        s += &child_subckt(t, sub)?;
    }
    s += &format!(".subckt {} {}\n", c.name, c.ports.join(" "));
    for d in &c.devices {
        let nets = d.nets.join(" ");
        match &d.kind {
            DeviceKind::Nmos(p) => {
                let node = |net: &str, role| par.node(net, &d.name, role);
                s += &super::fingers::cards(t, &d.name, *p, &d.nets, &node)?
            }
            DeviceKind::Pmos(p) => s += &super::fingers::cards_of(t, "sg13_lv_pmos", &d.name, *p, &d.nets, &|n, _| n.to_string())?,
            DeviceKind::Rppd(p) => s += &rppd_card(&d.name, &d.nets, p),
            DeviceKind::Cmim { w, l } => s += &format!("XC{} {nets} cap_cmim w={} l={} m=1\n", d.name, um(*w), um(*l)),
            DeviceKind::Spiral(_) => {}
        }
    }
    s += &instance_cards(c);
    s += &sp.inst;
    s += &par.spice_cards();
    s += &format!(".ends {}\n\n", c.name);
    Ok(s + &sp.models)
}
