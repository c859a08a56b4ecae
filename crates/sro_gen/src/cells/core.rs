//! The SRO core: circuit description (sizes and nets) and its layout.
//!
//! Floorplan, bottom to top: the pair cell in its guard ring (pins rfp, rfn, q and VSS on the
//! bottom edge); the tank leads on TopMetal2 with the two cross-connected MIM capacitors between
//! them; the VDD bar on TopMetal1; the two spirals side by side, ports down.

use super::inductor::{self, SpiralParams};
use super::pair::{self, PairFaults};
use super::tank::{self, Leads};
use super::Pin;
use crate::circuit::{Circuit, Device, DeviceKind};
use lef21::{LefPinDirection, LefPinUse};
use sg13g2_tech::draw::{cut_array, via_rule, via_stack, via_stack_min, Metal, MosParams};
use sg13g2_tech::{Layout, Nm, Rect, Tech};

pub const CELL: &str = "sro_core";
pub const PORTS: [&str; 7] = ["VDD", "VSS", "outp", "outn", "rfp", "rfn", "q"];

/// Every size of the core. Defaults are the signed-off design (see bench/README.md for the sizing).
#[derive(Debug, Clone, PartialEq)]
pub struct CoreParams {
    pub pair: MosParams,
    pub tail: MosParams,
    pub mirror: MosParams,
    pub input: MosParams,
    /// Each of the two tank MIMs, w x l in nm.
    pub cap_w: Nm,
    pub cap_l: Nm,
    pub spiral: SpiralParams,
}

impl Default for CoreParams {
    /// Sizing (hand analysis in bench/README.md): 5 nH spirals (Q about 10 at 4.5 GHz) leave
    /// about 250 fF per side, most of it the pair's own capacitance, so the MIM share stays small
    /// and the +-10 % MIM corners move f0 by little more than 1 %.
    fn default() -> Self {
        CoreParams {
            pair: MosParams { w: 30000, l: 130, ng: 15 },
            tail: MosParams { w: 16000, l: 500, ng: 8 },
            mirror: MosParams { w: 4000, l: 500, ng: 2 },
            input: MosParams { w: 2000, l: 130, ng: 1 },
            cap_w: 3700,
            cap_l: 3700,
            spiral: SpiralParams { turns: 5, width: 5000, space: 2000, inner_d: 100000 },
        }
    }
}

/// Names accepted by CoreParams::set (sizing studies: `sro-gen --param pair_w=30000`).
pub const PARAM_NAMES: [&str; 14] = [
    "pair_w", "pair_l", "pair_ng", "tail_w", "tail_l", "tail_ng", "mirror_w", "mirror_ng", "input_w", "cap_w", "cap_l",
    "spiral_turns", "spiral_width", "spiral_inner_d",
];

impl CoreParams {
    pub fn set(&mut self, name: &str, v: i64) -> Result<(), String> {
        if v <= 0 {
            return Err(format!("parameter {name}={v} must be positive"));
        }
        match name {
            "pair_w" => self.pair.w = v,
            "pair_l" => self.pair.l = v,
            "pair_ng" => self.pair.ng = v as u32,
            "tail_w" => self.tail.w = v,
            "tail_l" => self.tail.l = v,
            "tail_ng" => self.tail.ng = v as u32,
            "mirror_w" => self.mirror.w = v,
            "mirror_ng" => self.mirror.ng = v as u32,
            "input_w" => self.input.w = v,
            "cap_w" => self.cap_w = v,
            "cap_l" => self.cap_l = v,
            "spiral_turns" => self.spiral.turns = v as u32,
            "spiral_width" => self.spiral.width = v,
            "spiral_inner_d" => self.spiral.inner_d = v,
            _ => return Err(format!("unknown parameter '{name}'; known: {}", PARAM_NAMES.join(", "))),
        }
        Ok(())
    }
}

fn nets(n: &[&str]) -> Vec<String> {
    n.iter().map(|s| s.to_string()).collect()
}

/// The circuit: one description that the netlist writers print and the layout draws.
pub fn circuit(p: &CoreParams) -> Circuit {
    let mos = |name: &str, m: MosParams, n: &[&str]| Device { name: name.into(), kind: DeviceKind::Nmos(m), nets: nets(n) };
    let cap = |name: &str, n: &[&str]| Device { name: name.into(), kind: DeviceKind::Cmim { w: p.cap_w, l: p.cap_l }, nets: nets(n) };
    let spiral = |name: &str, n: &[&str]| Device { name: name.into(), kind: DeviceKind::Spiral(p.spiral.clone()), nets: nets(n) };
    Circuit {
        name: CELL.into(),
        ports: nets(&PORTS),
        devices: vec![
            // Cross-coupled pair: each drain on its own tank node, gate on the other.
            mos("pair_p", p.pair, &["outp", "outn", "tail", "VSS"]),
            mos("pair_n", p.pair, &["outn", "outp", "tail", "VSS"]),
            // Tail, mirrored from the quench current that enters pin q.
            mos("tail", p.tail, &["tail", "q", "VSS", "VSS"]),
            mos("mirror", p.mirror, &["q", "q", "VSS", "VSS"]),
            // Input pair: the RF signal as a differential current into the tank.
            mos("in_p", p.input, &["outn", "rfp", "VSS", "VSS"]),
            mos("in_n", p.input, &["outp", "rfn", "VSS", "VSS"]),
            // Tank: two MIMs cross-connected, two spirals from VDD (terminal 1 = smaller x).
            cap("tank_a", &["outp", "outn"]),
            cap("tank_b", &["outn", "outp"]),
            spiral("ind_p", &["VDD", "outp", "VSS"]),
            spiral("ind_n", &["outn", "VDD", "VSS"]),
        ],
    }
}

/// Layout-only faults (the netlist keeps the circuit's sizes and nets).
#[derive(Debug, Clone, Default, PartialEq)]
pub struct LayoutFaults {
    pub pair: PairFaults,
    /// Draw the tail at this width instead of the circuit's.
    pub tail_w: Option<Nm>,
}

pub struct CoreLayout {
    pub layout: Layout,
    pub pins: Vec<Pin>,
}

/// Which layout to draw: the real one, or the extraction input without the spirals (kpex 0.6.12
/// cannot model the kit's IND.pin layer in RC mode; the spirals are simulated with our lumped
/// model in both views anyway, joined at the pins, which sit where the leads meet the spirals).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum View {
    Full,
    WithoutSpirals,
}

pub fn layout(t: &Tech, c: &Circuit, faults: &LayoutFaults, view: View) -> Result<CoreLayout, String> {
    let mut drawn = c.clone();
    if let Some(w) = faults.tail_w {
        if let DeviceKind::Nmos(m) = &mut drawn.device_mut("tail").kind {
            m.w = w;
        }
    }
    let pair = pair::draw(t, &drawn, faults.pair)?;
    let mut l = pair.layout.clone();
    let mut pins = pair.pins.clone();
    let ring = pair.ring_outer;
    let (xp, xn) = (pair.up["outp"].cx(), pair.up["outn"].cx());

    let DeviceKind::Cmim { w: cap_w, l: cap_l } = c.device("tank_a").kind else { unreachable!() };
    let DeviceKind::Spiral(sp) = &c.device("ind_p").kind else { unreachable!() };
    let spiral = inductor::draw(t, sp)?;

    let tm2 = Metal::TM2.drawing(t);
    let tm1 = Metal::TM1.drawing(t);
    let tm2_space = Metal::TM2.safe_space(t);
    let tv2 = via_rule(t, Metal::TM1);
    let lead_w = t.rules.snap_up(2 * (tv2.size + tv2.enc_below.max(tv2.enc_above)) + tv2.space);
    let bar_w = lead_w;
    let gap = 2 * t.nm("TM1_b").max(tm2_space);

    // Lead separation: room for a MIM between the leads, and for the jogs to the pair.
    let cx = (xp + xn) / 2;
    let sep = tank::lead_separation(t, cap_w, lead_w).max(xn - xp + 2 * lead_w + 2 * tm2_space);
    let sep = sep + sep % (2 * t.rules.grid);
    let leads = Leads { x_left: cx - sep / 2, x_right: cx + sep / 2, lead_w };

    // Pair to tank: Metal3 verticals up to Metal3..TopMetal2 stacks, TopMetal2 jogs out to the leads.
    let s3 = via_stack_min(t, Metal::M3, Metal::TM2);
    let y_s = ring.y1 + Metal::M3.safe_space(t) + s3 / 2;
    for (net, x, lead_x) in [("outp", xp, leads.x_left), ("outn", xn, leads.x_right)] {
        let v = pair.up[net];
        l.rect(Metal::M3.drawing(t), Rect::new(v.x0, v.y1 - v.w(), v.x1, y_s));
        via_stack(t, &mut l, Metal::M3, Metal::TM2, Rect::centered(x, y_s, s3, s3));
        l.rect(tm2, Rect::new(lead_x.min(x) - lead_w / 2, y_s - lead_w / 2, lead_x.max(x) + lead_w / 2, y_s + lead_w / 2));
    }

    // Tank capacitors, lower one with its top plate on outn (right), upper one on outp (left).
    let mim_gap = 2 * t.nm("Mim_c") + gap;
    let y_cb = y_s + lead_w / 2 + mim_gap;
    let (cb, cb_ext) = tank::draw_cap(t, leads, cap_w, cap_l, y_cb, false)?;
    let y_ca = cb_ext.y1 + mim_gap;
    let (ca, ca_ext) = tank::draw_cap(t, leads, cap_w, cap_l, y_ca, true)?;
    l.append(cb);
    l.append(ca);

    // VDD bar on TopMetal1 above the caps; the spirals above it, ports down.
    let y_vdd = ca_ext.y1 + gap + bar_w / 2;
    let y_jog = y_vdd + bar_w / 2 + gap + lead_w / 2;
    let port_y = y_jog + lead_w / 2 + gap;
    let half_gap = gap / 2;
    // Place the two spirals symmetric about cx, spaced by `gap`, their port bottoms at port_y.
    let dy = port_y - spiral.port1.y0.min(spiral.port2.y0);
    let dx_left = cx - half_gap - spiral.extent.x1;
    let dx_right = cx + half_gap - spiral.extent.x0;
    if view == View::Full {
        l.place(&spiral.layout, dx_left, dy);
        l.place(&spiral.layout, dx_right, dy);
    }
    let p1_left = spiral.port1.shift(dx_left, dy);
    let p2_left = spiral.port2.shift(dx_left, dy);
    let p1_right = spiral.port1.shift(dx_right, dy);
    let p2_right = spiral.port2.shift(dx_right, dy);
    if p2_left.cx() > leads.x_left || p1_right.cx() < leads.x_right {
        return Err("core: spiral ports lie inside the tank leads; the jog plan needs them outside".into());
    }

    // Tank leads: port -> down to the jog -> across to the lead -> down to the pair's jog.
    for (port, lead_x) in [(p2_left, leads.x_left), (p1_right, leads.x_right)] {
        let px = port.cx();
        l.rect(tm2, Rect::new(px - lead_w / 2, y_jog - lead_w / 2, px + lead_w / 2, port.y1));
        l.rect(tm2, Rect::new(px.min(lead_x) - lead_w / 2, y_jog - lead_w / 2, px.max(lead_x) + lead_w / 2, y_jog + lead_w / 2));
        l.rect(tm2, Rect::new(lead_x - lead_w / 2, y_s - lead_w / 2, lead_x + lead_w / 2, y_jog + lead_w / 2));
    }
    // VDD: the outer ports down to the TopMetal1 bar through TopVia2 arrays.
    let bar = Rect::new(p1_left.cx() - lead_w / 2, y_vdd - bar_w / 2, p2_right.cx() + lead_w / 2, y_vdd + bar_w / 2);
    l.rect(tm1, bar);
    for port in [p1_left, p2_right] {
        let px = port.cx();
        let down = Rect::new(px - lead_w / 2, bar.y0, px + lead_w / 2, port.y1);
        l.rect(tm2, down);
        let landing = Rect::new(down.x0, bar.y0, down.x1, bar.y1);
        cut_array(t, &mut l, tv2.layer, landing.grow(-tv2.enc_below.max(tv2.enc_above)), tv2.size, tv2.space);
    }

    // Pins where the spirals meet their leads (outp, outn) and at the VDD bar's centre.
    pins.push(Pin::new("VDD", Metal::TM1, Rect::centered(cx, y_vdd, 2 * bar_w, bar_w), LefPinDirection::Inout, LefPinUse::Power));
    for (net, port) in [("outp", p2_left), ("outn", p1_right)] {
        let r = Rect::new(port.cx() - lead_w / 2, port.y1 - lead_w, port.cx() + lead_w / 2, port.y1);
        pins.push(Pin::new(net, Metal::TM2, r, LefPinDirection::Output { tristate: false }, LefPinUse::Analog));
    }
    for p in &pins {
        p.draw(t, &mut l);
    }
    Ok(CoreLayout { layout: l, pins })
}
