//! The SRO core: circuit description (sizes and nets) and its layout.
//!
//! Floorplan, bottom to top: the pair cell in its guard ring (pins rfp, rfn, q and VSS on the
//! bottom edge); the tank feeds on TopMetal2 with the two cross-connected MIM capacitors between
//! them; the VDD bar on TopMetal1; the two spirals side by side, ports down.

use super::inductor::{self, SpiralParams};
use super::spiral_model::Placed;
use super::pair::{self, PairFaults};
use super::trim::{self, BitCaps};
use super::{Marks, Pin};
use crate::circuit::{Circuit, Device, DeviceKind};
use sg13g2_tech::draw::{cut_array, via_rule, via_stack, via_stack_min, Metal, MosParams};
use sg13g2_tech::{pt, Layout, Nm, Rect, Tech};

/// The top cell this module draws.
pub const CELL: &str = "sro_core";
/// Bits of the tank's trim bank: its gates are the nets trim0..trim{TRIM_BITS-1}.
pub const TRIM_BITS: usize = 5;

/// Every size of the core. Defaults are the signed-off design (see blocks/sro_core/README.md, "Sizing notes").
#[derive(Debug, Clone, PartialEq)]
pub struct CoreParams {
    pub pair: MosParams,
    pub tail: MosParams,
    pub mirror: MosParams,
    pub input: MosParams,
    /// The tank's switched-capacitor trim bank (its capacitors are the tank's only MIMs).
    pub trim: TrimParams,
    pub spiral: SpiralParams,
}

/// The trim bank: per bit k, a cap_cmim from outp and one from outn (each of 2^k times the LSB's
/// capacitance, by the kit's cmim model) to the two sides of an NMOS switch whose gate is pin
/// trim<k>; the switch is 2^k fingers of the LSB switch, so every bit has the same Q. A small NMOS
/// pull-down on the same gate holds the bit's nodes at VSS while it is on.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct TrimParams {
    /// Side of bit 0's square MIM, nm.
    pub lsb_side: Nm,
    /// Bit 0's switch (one finger); bit k has 2^k such fingers.
    pub sw: MosParams,
    /// The pull-down of every bit.
    pub pd: MosParams,
}

impl TrimParams {
    /// Bit k's switch.
    pub fn switch(&self, k: usize) -> MosParams {
        let n = 1u32 << k;
        MosParams { w: self.sw.w * n as Nm, l: self.sw.l, ng: self.sw.ng * n }
    }
    /// Side (nm) of bit k's square MIM: 2^k times the unit capacitance (a MIM of `lsb_side` by the kit's
    /// cmim model) times the bit's weight correction `TRIM_WEIGHT[k]`, rounded to a 20 nm step (the MIM's
    /// centre, where its via stack sits, stays on the 10 nm step).
    pub fn cap_side(&self, m: &sg13g2_tech::CmimModel, k: usize) -> Nm {
        let s0 = self.lsb_side as f64 / 1e3;
        let c = m.c(s0, s0) * (1u64 << k) as f64 * TRIM_WEIGHT.get(k).copied().unwrap_or(1.0);
        ((m.square_side(c) * 50.0).round() as Nm) * 20
    }
}

/// Per-bit correction of the binary MIM weights. A bit moves f0 by its MIMs less what stays on when it is off
/// (its nodes' wiring and the switch's junctions, a larger share of a small MIM): with plain binary MIMs the five
/// bits moved the tank capacitance by 1 : 2.34 : 4.80 : 9.94 : 20.31 (extracted, tt, AC), so the largest steps came
/// where bit 4 or 3 turns on (1.01 % and 0.94 % against a mean of 0.6 %). Scaled so that bit 2 stays as it is; with
/// these the steps at tt run 0.45 to 0.82 % (mean 0.63 %).
pub const TRIM_WEIGHT: [f64; TRIM_BITS] = [1.10, 1.03, 1.00, 0.965, 0.945];

impl Default for CoreParams {
    /// Sizing (blocks/sro_core/README.md, "Sizing notes"): two 4-turn spirals and the trim bank's capacitors, which are the
    /// tank's only MIMs; the bank spans about 4.1 to 4.9 GHz at tt, code 16 near 4.5 GHz.
    fn default() -> Self {
        CoreParams {
            pair: MosParams { w: 30000, l: 130, ng: 15 },
            tail: MosParams { w: 16000, l: 500, ng: 8 },
            mirror: MosParams { w: 4000, l: 500, ng: 2 },
            input: MosParams { w: 2000, l: 130, ng: 1 },
            // Unit: a 2.2 um MIM (about 7.6 fF a side, 3.8 fF differential: about 0.63 % of f0 a code at tt;
            // with 2.1 um the range sat 1.5 % high: code 0 10.9 % above fin_c, code 31 7.9 % below);
            // 2.4 um switch fingers: Q of a switched branch about 35 at 4.5 GHz (blocks/sro_core/README.md).
            trim: TrimParams {
                lsb_side: 2200,
                sw: MosParams { w: 2400, l: 130, ng: 1 },
                pd: MosParams { w: 1000, l: 130, ng: 1 },
            },
            // 4 turns: the bank's switched capacitance needs a smaller L than the untrimmed tank had
            // for a range of +-9 % (the corner spread plus +-5 % model uncertainty).
            spiral: SpiralParams { turns: 4, width: 5000, space: 2000, inner_d: 124000 },
        }
    }
}

/// One sizing parameter of `sro-gen --param name=value`: its stated range (inclusive, nm or a
/// count) and what it sizes.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct ParamRange {
    pub name: &'static str,
    pub min: i64,
    pub max: i64,
    /// "nm" or "count".
    pub unit: &'static str,
    pub what: &'static str,
}

/// Every parameter CoreParams::set accepts, with its range. The ranges bound memory and run time
/// by count, before anything is drawn: the largest drawing they allow holds a few 10^5 shapes
/// (worst case in the `worst_case_sizes_stay_bounded` test), and every coordinate stays below
/// about 10^8 nm, so no product of two coordinates (about 10^16) comes near i64's 9.2 * 10^18
/// and every coordinate fits GDSII's i32. The lower limits only keep a value positive: the kit's
/// own minimum sizes and its grid are checked by the drawers, also before any view is written.
pub const PARAMS: [ParamRange; 14] = [
    ParamRange { name: "pair_w", min: 1, max: MAX_MOS_W, unit: "nm", what: "cross-coupled pair, total gate width of each device" },
    ParamRange { name: "pair_l", min: 1, max: MAX_MOS_L, unit: "nm", what: "cross-coupled pair, gate length" },
    ParamRange { name: "pair_ng", min: 1, max: MAX_MOS_NG, unit: "count", what: "cross-coupled pair, gate fingers per device" },
    ParamRange { name: "tail_w", min: 1, max: MAX_MOS_W, unit: "nm", what: "tail NMOS, total gate width" },
    ParamRange { name: "tail_l", min: 1, max: MAX_MOS_L, unit: "nm", what: "tail NMOS, gate length" },
    ParamRange { name: "tail_ng", min: 1, max: MAX_MOS_NG, unit: "count", what: "tail NMOS, gate fingers" },
    ParamRange { name: "mirror_w", min: 1, max: MAX_MOS_W, unit: "nm", what: "mirror NMOS on q, total gate width" },
    ParamRange { name: "mirror_ng", min: 1, max: MAX_MOS_NG, unit: "count", what: "mirror NMOS on q, gate fingers" },
    ParamRange { name: "input_w", min: 1, max: MAX_MOS_W, unit: "nm", what: "input pair, gate width of each device (one finger)" },
    ParamRange { name: "trim_lsb_side", min: 1, max: MAX_CAP_SIDE / 16, unit: "nm", what: "trim bank, side of bit 0's square MIM (bit k: 2^k x its C)" },
    ParamRange { name: "trim_sw_w", min: 1, max: MAX_MOS_W / 16, unit: "nm", what: "trim bank, bit 0's switch width (one finger; bit k: 2^k fingers)" },
    ParamRange { name: "spiral_turns", min: 1, max: 20, unit: "count", what: "each spiral, turns" },
    ParamRange { name: "spiral_width", min: 1, max: 50_000, unit: "nm", what: "each spiral, TopMetal2 line width" },
    ParamRange { name: "spiral_inner_d", min: 1, max: 1_000_000, unit: "nm", what: "each spiral, inner flat-to-flat diameter" },
];

/// 1 mm of total gate width: at most about 6000 contacts per device (Cont.a + Cont.b pitch).
const MAX_MOS_W: i64 = 1_000_000;
/// 20 um gate length.
const MAX_MOS_L: i64 = 20_000;
/// 500 fingers: with the largest length, a device row of about 10 mm.
const MAX_MOS_NG: i64 = 500;
/// 200 um MIM side (about 60 pF): at most about 57 000 Vmim cuts per capacitor (the trim bank's
/// largest bit, 16x the LSB's area, stays within it).
const MAX_CAP_SIDE: i64 = 200_000;

/// The range of a parameter, by name.
pub fn param_range(name: &str) -> Result<&'static ParamRange, String> {
    PARAMS.iter().find(|p| p.name == name).ok_or_else(|| {
        let names: Vec<_> = PARAMS.iter().map(|p| p.name).collect();
        format!("unknown parameter '{name}'; known: {}", names.join(", "))
    })
}

fn unit_text(r: &ParamRange) -> &'static str {
    if r.unit == "nm" {
        " nm"
    } else {
        ""
    }
}

fn limit_text(r: &ParamRange) -> String {
    format!("{}..{}{}", r.min, r.max, unit_text(r))
}

/// `--help` text: one line per parameter with its range.
pub fn params_help() -> String {
    let w = PARAMS.iter().map(|p| p.name.len()).max().unwrap_or(0);
    PARAMS
        .iter()
        .map(|p| format!("    {:w$}  {:>18}  {}\n", p.name, limit_text(p), p.what))
        .collect()
}

/// Parse `name=value` from the command line: the name must be known and the value an integer in
/// the parameter's range. Values too large for any integer type are refused with the limit too.
pub fn parse_param(kv: &str) -> Result<(String, i64), String> {
    let (k, v) = kv.split_once('=').ok_or_else(|| format!("--param {kv}: expected name=value"))?;
    let r = param_range(k)?;
    let v = v.trim();
    let n: i64 = match v.parse() {
        Ok(n) => n,
        Err(_) => {
            let digits = v.strip_prefix(['-', '+']).unwrap_or(v);
            let what = if !digits.is_empty() && digits.bytes().all(|b| b.is_ascii_digit()) {
                "is out of range"
            } else {
                "is not an integer"
            };
            return Err(format!("parameter {k}={v} {what}: its range is {} ({})", limit_text(r), r.what));
        }
    };
    check_range(r, n)?;
    Ok((k.to_string(), n))
}

fn check_range(r: &ParamRange, v: i64) -> Result<(), String> {
    if v < r.min {
        return Err(format!(
            "parameter {}={v} is below its limit {}{} (range {}; {})",
            r.name,
            r.min,
            unit_text(r),
            limit_text(r),
            r.what
        ));
    }
    if v > r.max {
        return Err(format!(
            "parameter {}={v} is above its limit {}{} (range {}; {})",
            r.name,
            r.max,
            unit_text(r),
            limit_text(r),
            r.what
        ));
    }
    Ok(())
}

impl CoreParams {
    /// Set one parameter; refuses unknown names and values outside the stated range (see PARAMS).
    pub fn set(&mut self, name: &str, v: i64) -> Result<(), String> {
        let r = param_range(name)?;
        check_range(r, v)?;
        // In range, so counts fit u32 (the largest count limit is far below u32::MAX).
        let count = || u32::try_from(v).map_err(|_| format!("parameter {name}={v} does not fit a count"));
        match name {
            "pair_w" => self.pair.w = v,
            "pair_l" => self.pair.l = v,
            "pair_ng" => self.pair.ng = count()?,
            "tail_w" => self.tail.w = v,
            "tail_l" => self.tail.l = v,
            "tail_ng" => self.tail.ng = count()?,
            "mirror_w" => self.mirror.w = v,
            "mirror_ng" => self.mirror.ng = count()?,
            "input_w" => self.input.w = v,
            "trim_lsb_side" => self.trim.lsb_side = v,
            "trim_sw_w" => self.trim.sw.w = v,
            "spiral_turns" => self.spiral.turns = count()?,
            "spiral_width" => self.spiral.width = v,
            "spiral_inner_d" => self.spiral.inner_d = v,
            _ => unreachable!("PARAMS lists {name} but set() does not handle it"),
        }
        Ok(())
    }
}

fn nets(n: &[&str]) -> Vec<String> {
    n.iter().map(|s| s.to_string()).collect()
}

/// The circuit: one description that the netlist writers print and the layout draws. Its ports,
/// in the subckt's order, are the block's declaration's (`ports`); that each is a net of the
/// circuit and has its pin is checked against the declaration (Block::check_circuit,
/// Block::check_pins in crate::block), not here.
pub fn circuit(p: &CoreParams, cmim: &sg13g2_tech::CmimModel, ports: &[String]) -> Circuit {
    let mos = |name: &str, m: MosParams, n: &[&str]| Device { name: name.into(), kind: DeviceKind::Nmos(m), nets: nets(n) };
    let spiral = |name: &str, n: &[&str]| Device { name: name.into(), kind: DeviceKind::Spiral(p.spiral.clone()), nets: nets(n) };
    let mut c = Circuit {
        name: CELL.into(),
        ports: ports.to_vec(),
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
            // Tank: two spirals from VDD (terminal 1 = smaller x); its capacitors are the trim bank's.
            spiral("ind_p", &["VDD", "outp", "VSS"]),
            spiral("ind_n", &["outn", "VDD", "VSS"]),
        ],
        instances: Vec::new(),
    };
    // Trim bank, bit k: outp -|ca_k|- ta_k -[sw_k]- tb_k -|cb_k|- outn, gate trim_k; the pull-down
    // holds the bit's nodes at VSS while it is on.
    for k in 0..TRIM_BITS {
        let (ta, tb, g) = (format!("ta{k}"), format!("tb{k}"), format!("trim{k}"));
        let side = p.trim.cap_side(cmim, k);
        let cap = |name: String, top: &str, bottom: &str| Device {
            name,
            kind: DeviceKind::Cmim { w: side, l: side },
            nets: vec![top.to_string(), bottom.to_string()],
        };
        c.devices.push(cap(format!("ca{k}"), "outp", &ta));
        c.devices.push(cap(format!("cb{k}"), "outn", &tb));
        c.devices.push(mos(&format!("sw{k}"), p.trim.switch(k), &[&ta, &g, &tb, "VSS"]));
        c.devices.push(mos(&format!("pd{k}"), p.trim.pd, &[&ta, &g, "VSS", "VSS"]));
    }
    c
}

/// Layout-only faults (the netlist keeps the circuit's sizes and nets).
#[derive(Debug, Clone, Default, PartialEq)]
pub struct LayoutFaults {
    pub pair: PairFaults,
    /// Draw these MOSFETs at these total widths instead of the circuit's (device name, W in nm).
    pub drawn_w: Vec<(&'static str, Nm)>,
    /// Put the net-name text of the first pin on the second pin's shape (both pins on one metal);
    /// the shapes stay as they are.
    pub label_on: Option<(&'static str, &'static str)>,
}

pub struct CoreLayout {
    pub layout: Layout,
    pub pins: Vec<Pin>,
    /// Where each spiral device sits (draw()'s frame offset), for the spiral model.
    pub spirals: Vec<(String, Placed)>,
    /// Net names of pinless tracks and the devices' terminals (from the pair cell), for
    /// views::estimate.
    pub marks: Marks,
}

/// Which layout to draw: the real one, or the extraction input without the spirals (kpex 0.6.12
/// cannot model the kit's IND.pin layer in RC mode; the spirals are simulated with our lumped
/// model in both views anyway, joined at the pins, which sit where the feeds meet the spirals).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum View {
    Full,
    WithoutSpirals,
}

pub fn layout(t: &Tech, c: &Circuit, faults: &LayoutFaults, view: View) -> Result<CoreLayout, String> {
    let mut drawn = c.clone();
    for (name, w) in &faults.drawn_w {
        match &mut drawn.device_mut(name).kind {
            DeviceKind::Nmos(m) => m.w = *w,
            _ => return Err(format!("core: fault resizes {name}, which is not a MOSFET")),
        }
    }
    // First pass: where the row puts the pair (the trim capacitors sit above the row beside the tank
    // stacks, and their verticals must be known before the row's tracks and ring are drawn).
    let first = pair::draw(t, &drawn, &pair::plan(&drawn, &[]), faults.pair)?;
    let bits = pair::trim_bits(c);
    let (xp0, xn0) = (first.up["outp"].cx(), first.up["outn"].cx());
    let s3 = via_stack_min(t, Metal::M3, Metal::TM2);
    let bit_caps = |ks: &[usize]| -> Result<Vec<BitCaps>, String> {
        ks.iter()
            .map(|k| match c.device(&format!("ca{k}")).kind {
                DeviceKind::Cmim { w, .. } => Ok(BitCaps { bit: *k, side: w }),
                _ => Err(format!("core: ca{k} is not a MIM")),
            })
            .collect()
    };
    let (left, right) = pair::trim_sides(bits);
    let (caps_l, caps_r) = (bit_caps(&left)?, bit_caps(&right)?);
    let smallest = caps_l.iter().chain(&caps_r).map(|b| b.side).min().unwrap_or(0);
    let gap_cap = trim::cap_gap(t, smallest);
    // Outward from the pair's tank stacks, each bit above its switch.
    let step = 2 * t.rules.grid;
    let clear = s3 / 2 + gap_cap;
    let placed_l = trim::place(&caps_l, (xp0 - clear).div_euclid(step) * step, true, gap_cap);
    let placed_r = trim::place(&caps_r, (xn0 + clear + step - 1).div_euclid(step) * step, false, gap_cap);
    let placed: Vec<trim::Placed> = placed_l.iter().chain(&placed_r).copied().collect();
    let mut at_x: Vec<(String, Nm)> = Vec::new();
    let mut widths: Vec<(String, Nm)> = Vec::new();
    for p in &placed {
        at_x.push((format!("ta{}", p.bit), p.a_cx()));
        at_x.push((format!("tb{}", p.bit), p.b_cx()));
        let w = trim::vertical_width(t, p);
        widths.push((format!("ta{}", p.bit), w));
        widths.push((format!("tb{}", p.bit), w));
    }
    for (c, _) in at_x.iter().filter(|(_, x)| x % step != 0) {
        return Err(format!("core: trim cap {c} is off the 10 nm step its stack is centred on"));
    }
    // Each code pin's vertical runs down through the row near its switch, clear of every other
    // vertical (the capacitors' rise through the row too).
    let pad = first.up["outp"].w();
    let m3_space = Metal::M3.safe_space(t);
    // (centre, width) of every vertical already placed.
    let mut taken: Vec<(Nm, Nm)> = at_x.iter().zip(&widths).map(|((_, x), (_, w))| (*x, *w)).collect();
    taken.extend(first.up.values().map(|r| (r.cx(), r.w())));
    taken.extend(first.pins.iter().filter(|p| p.metal == Metal::M3 && !p.name.starts_with("trim")).map(|p| (p.rect.cx(), p.rect.w())));
    for k in 0..bits {
        let dev = first.marks.devices.iter().find(|d| d.device == format!("sw{k}")).ok_or("core: no trim switch")?;
        let home = (dev.active.cx()).div_euclid(step) * step;
        // Search outward from the switch's centre (its gate track reaches the vertical wherever it is).
        let x = (0..=20 * (pad + m3_space) / step)
            .flat_map(|i: Nm| [home + i * step, home - i * step])
            .find(|x| taken.iter().all(|(o, w)| (x - o).abs() >= (pad + w) / 2 + m3_space))
            .ok_or_else(|| format!("core: no room for trim{k}'s vertical over sw{k}"))?;
        taken.push((x, pad));
        at_x.push((format!("trim{k}"), x));
    }
    let mut plan = pair::plan(&drawn, &at_x);
    plan.width = widths;
    let pair = pair::draw(t, &drawn, &plan, faults.pair)?;
    let mut l = pair.layout.clone();
    let mut pins = pair.pins.clone();
    let ring = pair.ring_outer;
    let (xp, xn) = (pair.up["outp"].cx(), pair.up["outn"].cx());

    let DeviceKind::Spiral(sp) = &c.device("ind_p").kind else { unreachable!() };
    let spiral = inductor::draw(t, sp)?;

    let tm2 = Metal::TM2.drawing(t);
    let tm1 = Metal::TM1.drawing(t);
    let tm2_space = Metal::TM2.safe_space(t);
    let tv2 = via_rule(t, Metal::TM1);
    let feed_w = t.rules.snap_up(2 * (tv2.size + tv2.enc_below.max(tv2.enc_above)) + tv2.space);
    let bar_w = feed_w;
    let gap = 2 * t.nm("TM1_b").max(tm2_space);

    // Feed separation: the feeds stand outside the trim bank, symmetric about the pair.
    let cx = (xp + xn) / 2;
    let bank_x0 = placed.iter().map(|p| p.x0()).min().unwrap_or(xp);
    let bank_x1 = placed.iter().map(|p| p.x1()).max().unwrap_or(xn);
    let half = (cx - bank_x0).max(bank_x1 - cx).max((xn - xp) / 2) + tm2_space + feed_w / 2;
    let half = half + half % step;
    let (x_left, x_right) = (cx - half, cx + half);

    // Pair to tank: Metal3 verticals up to Metal3..TopMetal2 stacks, TopMetal2 jogs out to the feeds.
    let y_base = ring.y1 + Metal::M3.safe_space(t);
    let y_s = y_base + s3 / 2;
    for (net, x, feed_x) in [("outp", xp, x_left), ("outn", xn, x_right)] {
        let v = pair.up[net];
        l.rect(Metal::M3.drawing(t), Rect::new(v.x0, v.y1 - v.w(), v.x1, y_s));
        via_stack(t, &mut l, Metal::M3, Metal::TM2, Rect::centered(x, y_s, s3, s3));
        l.rect(tm2, Rect::new(feed_x.min(x) - feed_w / 2, y_s - feed_w / 2, feed_x.max(x) + feed_w / 2, y_s + feed_w / 2));
    }

    // Trim capacitors above the row; the outn bus and the outp bar join the feeds.
    let h = trim::heights(t, &placed, y_base, bar_w);
    let h = trim::Heights { y_n: h.y_n.max(y_s + feed_w / 2 + tm2_space + bar_w / 2), ..h };
    let h = trim::Heights { y_p: h.y_p.max(h.y_n + bar_w + gap / 2), ..h };
    let feed_rect = |x: Nm| Rect::new(x - feed_w / 2, y_s - feed_w / 2, x + feed_w / 2, h.y_p + bar_w / 2);
    l.append(trim::draw(t, &placed, y_base, &h, bar_w, feed_rect(x_left), feed_rect(x_right))?);
    let cap_top = h.y_p + bar_w / 2;
    for (net, _) in at_x.iter().filter(|(n, _)| !n.starts_with("trim")) {
        // The bit's vertical rises from the ring to its capacitor's stack.
        let v = pair.up[net.as_str()];
        l.rect(Metal::M3.drawing(t), Rect::new(v.x0, v.y1 - v.w(), v.x1, y_base + v.w()));
    }

    // VDD bar on TopMetal1 above the trim bars; the spirals above it, ports down.
    let y_vdd = cap_top + gap + bar_w / 2;
    let y_jog = y_vdd + bar_w / 2 + gap + feed_w / 2;
    let port_y = y_jog + feed_w / 2 + gap;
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
    if p2_left.cx() > x_left || p1_right.cx() < x_right {
        return Err("core: spiral ports lie inside the tank feeds; the jog plan needs them outside".into());
    }

    // Tank feeds: port -> down to the jog -> across to the feed -> down to the pair's jog.
    for (port, feed_x) in [(p2_left, x_left), (p1_right, x_right)] {
        let px = port.cx();
        l.rect(tm2, Rect::new(px - feed_w / 2, y_jog - feed_w / 2, px + feed_w / 2, port.y1));
        l.rect(tm2, Rect::new(px.min(feed_x) - feed_w / 2, y_jog - feed_w / 2, px.max(feed_x) + feed_w / 2, y_jog + feed_w / 2));
        l.rect(tm2, Rect::new(feed_x - feed_w / 2, y_s - feed_w / 2, feed_x + feed_w / 2, y_jog + feed_w / 2));
    }
    // VDD: the outer ports down to the TopMetal1 bar through TopVia2 arrays.
    let bar = Rect::new(p1_left.cx() - feed_w / 2, y_vdd - bar_w / 2, p2_right.cx() + feed_w / 2, y_vdd + bar_w / 2);
    l.rect(tm1, bar);
    for port in [p1_left, p2_right] {
        let px = port.cx();
        let down = Rect::new(px - feed_w / 2, bar.y0, px + feed_w / 2, port.y1);
        l.rect(tm2, down);
        let landing = Rect::new(down.x0, bar.y0, down.x1, bar.y1);
        cut_array(t, &mut l, tv2.layer, landing.grow(-tv2.enc_below.max(tv2.enc_above)), tv2.size, tv2.space);
    }

    // Pins where the spirals meet their feeds (outp, outn) and at the VDD bar's centre.
    pins.push(Pin::new("VDD", Metal::TM1, Rect::centered(cx, y_vdd, 2 * bar_w, bar_w)));
    for (net, port) in [("outp", p2_left), ("outn", p1_right)] {
        let r = Rect::new(port.cx() - feed_w / 2, port.y1 - feed_w, port.cx() + feed_w / 2, port.y1);
        pins.push(Pin::new(net, Metal::TM2, r));
    }
    match faults.label_on {
        None => {
            for p in &pins {
                p.draw(t, &mut l);
            }
        }
        Some((label, on)) => {
            let find = |n: &str| pins.iter().find(|p| p.name == n).ok_or_else(|| format!("core: no pin {n}"));
            let (from, to) = (find(label)?, find(on)?);
            if from.metal != to.metal {
                return Err(format!("core: pins {label} and {on} are on different metals"));
            }
            for p in &pins {
                if p.name == label {
                    // The pin shape stays; only its net-name text moves onto the other net's shape.
                    l.rect(p.metal.pin(t), p.rect);
                    l.text(p.metal.text(t), &p.name, pt(to.rect.cx(), to.rect.cy()));
                } else {
                    p.draw(t, &mut l);
                }
            }
        }
    }
    let spirals = vec![
        ("ind_p".to_string(), Placed { params: *sp, dx: dx_left as f64, dy: dy as f64 }),
        ("ind_n".to_string(), Placed { params: *sp, dx: dx_right as f64, dy: dy as f64 }),
    ];
    Ok(CoreLayout { layout: l, pins, spirals, marks: pair.marks })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::pair::TrackSpace;
    use sg13g2_tech::Geom;

    /// The declared ports of sro_core.
    fn ports() -> Vec<String> {
        crate::block::sro_core().port_names()
    }

    fn tech() -> Tech {
        Tech::from_env().unwrap_or_else(|e| panic!("{e}: set PDK_ROOT to run the core tests"))
    }

    #[test]
    fn every_parameter_has_a_range_and_is_set() {
        for r in PARAMS {
            assert!(r.min >= 1 && r.min <= r.max, "{}", r.name);
            let mut p = CoreParams::default();
            p.set(r.name, r.max).unwrap();
            assert_ne!(p, CoreParams::default(), "{} did not change anything", r.name);
            assert!(p.set(r.name, r.max + 1).is_err());
            assert!(p.set(r.name, r.min - 1).is_err());
        }
        assert!(help_names_every_parameter());
    }

    fn help_names_every_parameter() -> bool {
        let h = params_help();
        PARAMS.iter().all(|r| h.contains(r.name) && h.contains(&limit_text(r)))
    }

    #[test]
    fn counts_that_do_not_fit_are_refused_not_wrapped() {
        let mut p = CoreParams::default();
        // 2^32 + 1 would wrap to 1 as a u32.
        let e = p.set("pair_ng", 4_294_967_297).unwrap_err();
        assert!(e.contains("pair_ng=4294967297") && e.contains("limit 500"), "{e}");
        assert_eq!(p, CoreParams::default());
        let e = parse_param("spiral_turns=18446744073709551617").unwrap_err();
        assert!(e.contains("spiral_turns") && e.contains("out of range") && e.contains("1..20"), "{e}");
        let e = parse_param("tail_w=1000000000000").unwrap_err();
        assert!(e.contains("tail_w=1000000000000") && e.contains("limit 1000000 nm"), "{e}");
        let e = parse_param("spiral_inner_d=4000000000").unwrap_err();
        assert!(e.contains("spiral_inner_d=4000000000") && e.contains("limit 1000000 nm"), "{e}");
        assert!(parse_param("trim_lsb_side=0").unwrap_err().contains("below its limit 1 nm"));
        assert!(parse_param("trim_lsb_side=1e3").unwrap_err().contains("not an integer"));
        assert!(parse_param("nope=3").unwrap_err().contains("unknown parameter"));
        assert_eq!(parse_param("pair_ng=16").unwrap(), ("pair_ng".to_string(), 16));
    }

    /// Largest coordinate and shape count of a drawing (both views).
    fn size_of(t: &Tech, p: &CoreParams) -> Result<(usize, i64), String> {
        let c = circuit(p, &t.cmim, &ports());
        let mut shapes = 0;
        let mut reach = 0;
        for view in [View::Full, View::WithoutSpirals] {
            let l = layout(t, &c, &LayoutFaults::default(), view)?.layout;
            shapes += l.shapes.len();
            for s in &l.shapes {
                let b = s.geom.bbox();
                reach = reach.max(b.x0.abs()).max(b.x1.abs()).max(b.y0.abs()).max(b.y1.abs());
            }
        }
        Ok((shapes, reach))
    }

    #[test]
    fn worst_case_sizes_stay_bounded() {
        let t = tech();
        // The limits the ranges promise: shapes (both views) and coordinates (i32 for GDSII, and
        // small enough that no product of two coordinates overflows i64).
        const MAX_SHAPES: usize = 1_000_000;
        const MAX_REACH: i64 = 200_000_000; // 20 cm: products stay below 4e16
        let mut cases: Vec<(String, CoreParams)> = Vec::new();
        for r in PARAMS {
            let mut p = CoreParams::default();
            p.set(r.name, r.max).unwrap();
            cases.push((format!("{}={}", r.name, r.max), p));
        }
        let all = |turns: i64, inner: i64| {
            let mut p = CoreParams::default();
            for r in PARAMS {
                p.set(r.name, r.max).unwrap();
            }
            p.set("spiral_turns", turns).unwrap();
            p.set("spiral_inner_d", inner).unwrap();
            p
        };
        cases.push(("all at their limits".into(), all(20, 1_000_000)));
        cases.push(("all at their limits, 8 turns".into(), all(8, 1_000_000)));
        let mut big_tank = CoreParams::default();
        for (k, v) in [("trim_lsb_side", MAX_CAP_SIDE / 16), ("spiral_width", 50_000), ("spiral_inner_d", 1_000_000), ("spiral_turns", 8)] {
            big_tank.set(k, v).unwrap();
        }
        cases.push(("largest tank".into(), big_tank.clone()));
        let mut big_mos = big_tank;
        for (k, v) in [("pair_w", 1_000_000), ("pair_ng", 500), ("tail_w", 1_000_000), ("mirror_w", 1_000_000), ("input_w", 1_000_000)] {
            big_mos.set(k, v).unwrap();
        }
        cases.push(("largest tank and devices".into(), big_mos));
        let mut drawn = 0;
        for (name, p) in &cases {
            match size_of(&t, p) {
                Ok((shapes, reach)) => {
                    drawn += 1;
                    println!("{name}: {shapes} shapes, coordinates up to {reach} nm");
                    assert!(shapes <= MAX_SHAPES, "{name}: {shapes} shapes");
                    assert!(reach <= MAX_REACH, "{name}: coordinate {reach} nm");
                }
                Err(e) => println!("{name}: refused: {e}"),
            }
        }
        assert!(drawn >= 3, "the worst-case test drew too few cases to mean anything");
    }

    /// Smallest space between two Metal2 shapes that face each other over a positive length,
    /// with that length.
    fn m2_facing_space(t: &Tech, l: &Layout) -> (Nm, Nm) {
        let m2 = Metal::M2.drawing(t);
        let rects: Vec<Rect> = l
            .shapes
            .iter()
            .filter(|s| s.layer == m2)
            .map(|s| match &s.geom {
                Geom::Rect(r) => *r,
                Geom::Poly(_) => panic!("Metal2 polygon"),
            })
            .collect();
        let mut best = (Nm::MAX, 0);
        for (i, a) in rects.iter().enumerate() {
            for b in &rects[i + 1..] {
                let run = a.x1.min(b.x1) - a.x0.max(b.x0);
                let gap = (b.y0 - a.y1).max(a.y0 - b.y1);
                if run > 0 && gap > 0 && (gap < best.0 || (gap == best.0 && run > best.1)) {
                    best = (gap, run);
                }
            }
        }
        best
    }

    #[test]
    fn metal2_track_space_follows_the_kit_rule() {
        let t = tech();
        let c = circuit(&CoreParams::default(), &t.cmim, &ports());
        let space = |ts: TrackSpace| {
            let f = PairFaults { track_space: ts, ..Default::default() };
            m2_facing_space(&t, &pair::draw(&t, &c, &pair::plan(&c, &[]), f).unwrap().layout)
        };
        let (safe, _) = space(TrackSpace::Safe);
        assert_eq!(safe, Metal::M2.safe_space(&t));
        let (min, run_min) = space(TrackSpace::Minimum);
        assert_eq!(min, t.nm("Mn_b"));
        let (cut, run_cut) = space(TrackSpace::OneStepUnderMinimum);
        assert_eq!(cut, t.nm("Mn_b") - t.rules.grid);
        // The tracks face each other over microns, so the space rule sees a real edge pair.
        assert!(run_min > 1000 && run_cut > 1000, "facing runs {run_min} / {run_cut} nm");
    }

    #[test]
    fn a_layout_resize_leaves_the_netlist_alone() {
        let t = tech();
        let p = CoreParams::default();
        let c = circuit(&p, &t.cmim, &ports());
        let g = t.rules.grid;
        let faults = LayoutFaults { drawn_w: vec![("pair_p", p.pair.w + p.pair.ng as Nm * g)], ..Default::default() };
        let activ = t.layer("Activ.drawing");
        let heights = |f: &LayoutFaults| -> Vec<Nm> {
            let l = layout(&t, &c, f, View::Full).unwrap().layout;
            l.shapes.iter().filter(|s| s.layer == activ).map(|s| s.geom.bbox().h()).collect()
        };
        let (before, after) = (heights(&LayoutFaults::default()), heights(&faults));
        let wf = p.pair.w / p.pair.ng as Nm;
        let count = |v: &[Nm], h: Nm| v.iter().filter(|x| **x == h).count();
        assert_eq!(count(&before, wf + g), 0);
        assert_eq!(count(&after, wf + g), 1, "one device with fingers one grid step wider");
        assert_eq!(count(&after, wf), count(&before, wf) - 1, "every other device as drawn before");
        assert_eq!(c, circuit(&p, &t.cmim, &ports()));
    }

    #[test]
    fn a_misplaced_label_moves_only_the_text() {
        let t = tech();
        let c = circuit(&CoreParams::default(), &t.cmim, &ports());
        let good = layout(&t, &c, &LayoutFaults::default(), View::Full).unwrap();
        let faults = LayoutFaults { label_on: Some(("q", "rfp")), ..Default::default() };
        let bad = layout(&t, &c, &faults, View::Full).unwrap();
        assert_eq!(good.layout.shapes, bad.layout.shapes);
        let rfp = good.pins.iter().find(|p| p.name == "rfp").unwrap().rect;
        let q = bad.layout.texts.iter().find(|x| x.text == "q").unwrap();
        assert_eq!(q.layer, Metal::M3.text(&t));
        assert!(q.at.x > rfp.x0 && q.at.x < rfp.x1 && q.at.y > rfp.y0 && q.at.y < rfp.y1);
        assert_eq!(good.layout.texts.len(), bad.layout.texts.len());
    }
}
