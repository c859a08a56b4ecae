//! Primitive device drawers. Every dimension comes from a named kit rule (see RULES_USED); the
//! drawers hold no process numbers of their own. Their only constants are the stated maxima of
//! their parameter ranges (`mos_range`, `ntap_ring_range`, `rppd_range`), checked before drawing.

use crate::geom::{pt, Layout, Nm, Rect};
use crate::layers::GdsLayer;
use crate::Tech;

/// Rules the drawers read; Tech::load fails with `nokit:` if any is missing.
pub const RULES_USED: &[&str] = &[
    "grid", "Act_a", "Gat_a", "Gat_b", "Gat_c", "Gat_d", "Cnt_a", "Cnt_b", "Cnt_b1", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f",
    "pSD_c1", "pSD_d", "M1_a", "M1_b", "M1_c1", "M1_e", "V1_a", "V1_b1", "V1_c1", "Vn_a", "Vn_b1", "Vn_c1", "Mn_a", "Mn_b", "Mn_d",
    "Mn_e", "TV1_a", "TV1_b", "TV1_c", "TV1_d", "TM1_a", "TM1_b", "TV2_a", "TV2_b", "TV2_c", "TV2_d", "TM2_a", "TM2_b", "TM2_bR",
    "Mim_a", "Mim_b", "Mim_c", "Mim_d", "Mim_e", "Mim_f", "LU_b", "LU_a", "Act_b", "Act_d", "Act_e", "NW_c", "NW_e",
    "pSD_c", "pSD_i", "pSD_d1", "pSD_n", "M1_d", "CntB_a", "CntB_a1", "CntB_d", "CntB_h1", "Sal_a", "Sal_c", "Rppd_a",
    "Rppd_b", "Rppd_c", "Rppd_d", "Rppd_e",
];

/// Layers the drawers and cells use.
pub const LAYERS_USED: &[&str] = &[
    "Activ.drawing", "GatPoly.drawing", "Cont.drawing", "pSD.drawing", "Metal1.drawing", "Metal1.pin", "Metal1.text",
    "Via1.drawing", "Metal2.drawing", "Metal2.pin", "Metal2.text", "Via2.drawing", "Metal3.drawing", "Metal3.pin",
    "Metal3.text", "Via3.drawing", "Metal4.drawing", "Via4.drawing", "Metal5.drawing", "TopVia1.drawing",
    "TopMetal1.drawing", "TopMetal1.pin", "TopMetal1.text", "TopVia2.drawing", "TopMetal2.drawing", "TopMetal2.pin",
    "TopMetal2.text", "MIM.drawing", "Vmim.drawing", "IND.drawing", "IND.pin", "IND.text", "TEXT.drawing",
    "NWell.drawing", "SalBlock.drawing", "EXTBlock.drawing", "PolyRes.drawing",
];

/// The routing metals, bottom to top.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Metal {
    M1,
    M2,
    M3,
    M4,
    M5,
    TM1,
    TM2,
}

impl Metal {
    pub const ALL: [Metal; 7] = [Metal::M1, Metal::M2, Metal::M3, Metal::M4, Metal::M5, Metal::TM1, Metal::TM2];

    pub fn name(self) -> &'static str {
        match self {
            Metal::M1 => "Metal1",
            Metal::M2 => "Metal2",
            Metal::M3 => "Metal3",
            Metal::M4 => "Metal4",
            Metal::M5 => "Metal5",
            Metal::TM1 => "TopMetal1",
            Metal::TM2 => "TopMetal2",
        }
    }
    pub fn index(self) -> usize {
        self as usize
    }
    pub fn above(self) -> Option<Metal> {
        Metal::ALL.get(self.index() + 1).copied()
    }
    pub fn drawing(self, t: &Tech) -> GdsLayer {
        t.layer(&format!("{}.drawing", self.name()))
    }
    pub fn pin(self, t: &Tech) -> GdsLayer {
        t.layer(&format!("{}.pin", self.name()))
    }
    /// Net-name texts: the kit's LVS reads names only from datatype 25 (the .text purpose).
    pub fn text(self, t: &Tech) -> GdsLayer {
        t.layer(&format!("{}.text", self.name()))
    }
    pub fn min_width(self, t: &Tech) -> Nm {
        match self {
            Metal::M1 => t.nm("M1_a"),
            Metal::M2 | Metal::M3 | Metal::M4 | Metal::M5 => t.nm("Mn_a"),
            Metal::TM1 => t.nm("TM1_a"),
            Metal::TM2 => t.nm("TM2_a"),
        }
    }
    /// Spacing that also holds for wide lines (the kit's wide-metal rule), so cells need not care.
    pub fn safe_space(self, t: &Tech) -> Nm {
        match self {
            Metal::M1 => t.nm("M1_e"),
            Metal::M2 | Metal::M3 | Metal::M4 | Metal::M5 => t.nm("Mn_e"),
            Metal::TM1 => t.nm("TM1_b"),
            Metal::TM2 => t.nm("TM2_b"),
        }
    }
}

/// A via layer between `below` and the metal above it.
pub struct ViaRule {
    pub layer: GdsLayer,
    pub size: Nm,
    pub space: Nm,
    pub enc_below: Nm,
    pub enc_above: Nm,
}

pub fn via_rule(t: &Tech, below: Metal) -> ViaRule {
    let (layer, size, space, enc_below, enc_above) = match below {
        // End-cap enclosure on all four sides: safe whichever way the via is approached.
        Metal::M1 => ("Via1", "V1_a", "V1_b1", "V1_c1", "Vn_c1"),
        Metal::M2 => ("Via2", "Vn_a", "Vn_b1", "Vn_c1", "Vn_c1"),
        Metal::M3 => ("Via3", "Vn_a", "Vn_b1", "Vn_c1", "Vn_c1"),
        Metal::M4 => ("Via4", "Vn_a", "Vn_b1", "Vn_c1", "Vn_c1"),
        Metal::M5 => ("TopVia1", "TV1_a", "TV1_b", "TV1_c", "TV1_d"),
        Metal::TM1 => ("TopVia2", "TV2_a", "TV2_b", "TV2_c", "TV2_d"),
        Metal::TM2 => panic!("no via above TopMetal2"),
    };
    ViaRule {
        layer: t.layer(&format!("{layer}.drawing")),
        size: t.nm(size),
        space: t.nm(space),
        enc_below: t.nm(enc_below),
        enc_above: t.nm(enc_above),
    }
}

/// Fill `region` with square cuts of `size` at least `space` apart, centred on the grid.
/// Returns how many were drawn (at least one: a region smaller than one cut is a drawer bug).
pub fn cut_array(t: &Tech, l: &mut Layout, layer: GdsLayer, region: Rect, size: Nm, space: Nm) -> usize {
    let fit = |span: Nm| ((span + space) / (size + space)).max(0);
    let (nx, ny) = (fit(region.w()), fit(region.h()));
    assert!(nx >= 1 && ny >= 1, "region {region:?} cannot hold a {size} nm cut");
    let g = t.rules.grid;
    let start = |lo: Nm, span: Nm, n: Nm| {
        let used = n * size + (n - 1) * space;
        lo + ((span - used) / 2 / g) * g
    };
    let (x0, y0) = (start(region.x0, region.w(), nx), start(region.y0, region.h(), ny));
    for i in 0..nx {
        for j in 0..ny {
            let x = x0 + i * (size + space);
            let y = y0 + j * (size + space);
            l.rect(layer, Rect::new(x, y, x + size, y + size));
        }
    }
    (nx * ny) as usize
}

/// Metal pads on every layer from `from` to `to` over `region`, with the cut arrays between them.
/// `region` must be large enough for the largest via in the stack with its enclosures.
pub fn via_stack(t: &Tech, l: &mut Layout, from: Metal, to: Metal, region: Rect) {
    assert!(from <= to);
    let mut m = from;
    while m < to {
        let v = via_rule(t, m);
        let enc = v.enc_below.max(v.enc_above);
        cut_array(t, l, v.layer, region.grow(-enc), v.size, v.space);
        m = m.above().unwrap();
    }
    for m in Metal::ALL.iter().filter(|m| **m >= from && **m <= to) {
        l.rect(m.drawing(t), region);
    }
}

/// The smallest square region that carries a via stack from `from` to `to`.
pub fn via_stack_min(t: &Tech, from: Metal, to: Metal) -> Nm {
    let mut need = from.min_width(t);
    // A square pad of a thin metal (Metal2..Metal5) must also hold the minimum area Mn.d.
    if Metal::ALL.iter().any(|m| *m >= from && *m <= to && matches!(m, Metal::M2 | Metal::M3 | Metal::M4 | Metal::M5)) {
        need = need.max((t.rules.um("Mn_d").sqrt() * 1000.0).ceil() as Nm);
    }
    let mut m = from;
    while m < to {
        let v = via_rule(t, m);
        need = need.max(v.size + 2 * v.enc_below.max(v.enc_above));
        m = m.above().unwrap();
        need = need.max(m.min_width(t));
    }
    // An even number of grid steps: a stack centred on the grid keeps its edges on it.
    let step = 2 * t.rules.grid;
    (need + step - 1) / step * step
}

/// A straight wire on one metal from the rectangle's bounds (a shorthand).
pub fn wire(t: &Tech, l: &mut Layout, m: Metal, r: Rect) {
    assert!(r.w().min(r.h()) >= m.min_width(t), "{} wire {r:?} narrower than the minimum", m.name());
    l.rect(m.drawing(t), r);
}

/// Parameters of a multi-finger sg13_lv_nmos or sg13_lv_pmos: total width, length, number of gate
/// fingers (what the kit's LVS compares as W, L and ng).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct MosParams {
    pub w: Nm,
    pub l: Nm,
    pub ng: u32,
}

/// A drawn finger pattern (an NMOS as it stands). Origin at the lower-left corner of Activ.
#[derive(Debug, Clone)]
pub struct MosDrawn {
    pub layout: Layout,
    pub active: Rect,
    /// Metal1 strips over the source/drain columns, left to right; even index = source, odd = drain.
    pub sd: Vec<Rect>,
    /// Metal1 bar over the gate contacts, above the active area.
    pub gate: Rect,
    /// Everything drawn (poly end caps included).
    pub extent: Rect,
}

/// Geometry of the finger pattern, from rules only.
pub struct MosPitch {
    /// Activ from the outer edge to the first gate: contact enclosure + contact + contact-to-gate.
    pub edge_sd: Nm,
    /// Activ between two gates: contact-to-gate + contact + contact-to-gate.
    pub inner_sd: Nm,
}

pub fn mos_pitch(t: &Tech) -> MosPitch {
    MosPitch {
        edge_sd: t.nm("Cnt_c") + t.nm("Cnt_a") + t.nm("Cnt_f"),
        inner_sd: t.nm("Cnt_a") + 2 * t.nm("Cnt_f"),
    }
}

/// An sg13_lv_nmos: the finger pattern alone; its body is the substrate, tied by the caller's guard
/// ring. It checks the kit's minimums and the grid only (not `mos_range`'s maxima): the SRO core
/// generator states its own, wider, parameter ranges for the devices it draws with it.
///
/// Its Metal1 is what the SRO core's routing extends: at ng = 1 the gate bar, and with one contact
/// per column the strips, are below Metal1's minimum area M1.d until that routing joins them.
pub fn nmos(t: &Tech, p: MosParams) -> Result<MosDrawn, String> {
    finger_pattern(t, p, "nmos", false)
}

/// An sg13_lv_nmos that stands on its own (a cell of one device): the same finger pattern with its
/// strips and gate bar lengthened to Metal1's minimum area M1.d where they fall short, as `pmos`
/// draws them; checked against `mos_range` first.
pub fn nmos_standalone(t: &Tech, p: MosParams) -> Result<MosDrawn, String> {
    check_mos(t, "nmos", p)?;
    finger_pattern(t, p, "nmos", true)
}

/// The multi-finger pattern shared by `nmos` and `pmos`: Activ, a contact column with its Metal1
/// strip left of, between and right of the gates, gate fingers with their end caps below Activ,
/// joined by a poly bar above it with one contact per finger under a Metal1 gate bar. Origin at
/// the lower-left corner of Activ. `who` names the device in error messages. With `min_area`, a
/// strip or gate bar below Metal1's minimum area M1.d is lengthened to it (strips up and down,
/// the gate bar sideways), so the device is clean on its own; without it (`nmos`) they stay at
/// the contacts' enclosure.
fn finger_pattern(t: &Tech, p: MosParams, who: &str, min_area: bool) -> Result<MosDrawn, String> {
    let g = t.rules.grid;
    if p.ng == 0 {
        return Err(format!("{who}: ng must be >= 1"));
    }
    let ng = p.ng as Nm;
    if p.w % (ng * g) != 0 {
        return Err(format!("{who}: finger width {} nm / {} is off the {} nm grid", p.w, ng, g));
    }
    let wf = p.w / ng;
    let (ca, cc, cd, cf) = (t.nm("Cnt_a"), t.nm("Cnt_c"), t.nm("Cnt_d"), t.nm("Cnt_f"));
    if p.l < t.nm("Gat_a") || p.l % g != 0 {
        return Err(format!("{who}: L {} nm below Gat.a or off grid", p.l));
    }
    if wf < (ca + 2 * cc).max(t.nm("Act_a")) {
        return Err(format!("{who}: finger width {wf} nm too narrow for a contact column"));
    }
    let pitch = mos_pitch(t);
    let mut l = Layout::new();
    let act_w = 2 * pitch.edge_sd + ng * p.l + (ng - 1) * pitch.inner_sd;
    let active = Rect::new(0, 0, act_w, wf);
    l.rect(t.layer("Activ.drawing"), active);

    // Source/drain contact columns and their Metal1 strips (wide enough to land a Via1).
    let cnt_space = t.nm("Cnt_b");
    let m1_end = t.nm("M1_c1");
    let strip_w = t.rules.snap_up(t.nm("M1_a").max(t.nm("V1_a") + 2 * t.nm("V1_c1")));
    let mut sd = Vec::new();
    for j in 0..=ng {
        let cx = if j == 0 {
            cc + ca / 2
        } else {
            pitch.edge_sd + j * p.l + (j - 1) * pitch.inner_sd + cf + ca / 2
        };
        let col = Rect::new(cx - ca / 2, cc, cx + ca / 2, wf - cc);
        let n = cut_array(t, &mut l, t.layer("Cont.drawing"), col, ca, cnt_space);
        let used = n as Nm * ca + (n as Nm - 1) * cnt_space;
        let y0 = cc + ((col.h() - used) / 2 / g) * g;
        let mut strip = Rect::new(cx - strip_w / 2, y0 - m1_end, cx - strip_w / 2 + strip_w, y0 + used + m1_end);
        if min_area {
            // Downwards only, away from the gate bar: the bar (and the gate poly up to it) stays
            // as close to Activ as the contacts allow, so the gate carries no more poly than it must.
            let (lo, hi) = m1_area_growth(t, strip.h(), strip.w());
            strip.y0 -= lo + hi;
        }
        l.rect(t.layer("Metal1.drawing"), strip);
        sd.push(strip);
    }

    // Gate fingers joined by a poly bar above the active area; the bar's gap to Activ keeps the gate
    // contacts clear of Activ (Cnt.e) and the gate Metal1 clear of the source/drain strips (M1.b).
    let strip_top = sd.iter().map(|r| r.y1).max().unwrap();
    let gap = t.rules.snap_up(
        t.nm("Gat_d").max(t.nm("Cnt_e") - cd).max(strip_top + t.nm("M1_b") - cd - wf),
    );
    let bar_h = ca + 2 * cd;
    let bar = Rect::new(0, wf + gap, 0, wf + gap + bar_h);
    let gate_x = |i: Nm| pitch.edge_sd + i * (p.l + pitch.inner_sd);
    let poly = t.layer("GatPoly.drawing");
    for i in 0..ng {
        l.rect(poly, Rect::new(gate_x(i), -t.nm("Gat_c"), gate_x(i) + p.l, bar.y1));
    }
    let c_first = gate_x(0) + p.l / 2;
    let c_last = gate_x(ng - 1) + p.l / 2;
    let bar_x0 = gate_x(0).min(t.rules.snap(c_first - ca / 2 - cd));
    let bar_x1 = (gate_x(ng - 1) + p.l).max(t.rules.snap(c_last + ca / 2 + cd));
    l.rect(poly, Rect::new(bar_x0, bar.y0, bar_x1, bar.y1));
    let cy0 = bar.y0 + cd;
    for i in 0..ng {
        let cx = t.rules.snap(gate_x(i) + p.l / 2 - ca / 2);
        l.rect(t.layer("Cont.drawing"), Rect::new(cx, cy0, cx + ca, cy0 + ca));
    }
    let mut gate = Rect::new(
        t.rules.snap(c_first - ca / 2) - m1_end,
        cy0,
        t.rules.snap(c_last - ca / 2) + ca + m1_end,
        cy0 + ca,
    );
    if min_area {
        // The bar lies above the strips by M1.b: it grows upwards, away from them, into a pad no
        // wider than its contacts need (a bar lengthened sideways would run along the strips' ends
        // and couple to them).
        let (lo, hi) = m1_area_growth(t, gate.h(), gate.w());
        gate.y1 += lo + hi;
    }
    l.rect(t.layer("Metal1.drawing"), gate);
    let extent = l.bbox().unwrap();
    Ok(MosDrawn { layout: l, active, sd, gate, extent })
}

/// How far to lengthen a Metal1 line of `len` by `width` at each end (on the grid) so that it
/// holds Metal1's minimum area M1.d; (0, 0) if it already does.
fn m1_area_growth(t: &Tech, len: Nm, width: Nm) -> (Nm, Nm) {
    let g = t.rules.grid;
    let min_area = (t.rules.um("M1_d") * 1e6).ceil() as Nm;
    let need = t.rules.snap_up((min_area + width - 1) / width);
    if len >= need {
        return (0, 0);
    }
    let lo = (need - len) / 2 / g * g;
    (lo, need - len - lo)
}

/// Largest finger width (W/ng) `pmos` accepts: 10 um. The OTA and mirror devices of a quench
/// generator reach their width with more fingers; a longer finger only adds resistance along its
/// source/drain Metal1 strip and gate poly. At 10 um every p+ point stays well within LU.a of the
/// tap below the device.
pub const MOS_MAX_WF: Nm = 10_000;
/// Longest gate `pmos` accepts: 10 um, for current-mirror devices whose matching and output
/// resistance want a long channel; longer ones are drawn as devices in series.
pub const MOS_MAX_L: Nm = 10_000;
/// Most gate fingers `pmos` accepts: 16, enough to interdigitate an OTA's input pair or a mirror;
/// larger devices are placed as several.
pub const MOS_MAX_NG: u32 = 16;

/// The stated range of `pmos`'s parameters (inclusive): finger width W/ng and L in nm from the
/// kit's minimum to our maximum, ng from 1. `nmos` draws every size in it too, but checks only the
/// kit's minimums (see `nmos`).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct MosRange {
    pub wf: (Nm, Nm),
    pub l: (Nm, Nm),
    pub ng: (u32, u32),
}

/// The range `pmos` accepts. Minimum finger width: a contact with its Activ enclosure on both
/// sides (Cnt.a + 2 Cnt.c), at least Act.a; minimum L: Gat.a.
pub fn mos_range(t: &Tech) -> MosRange {
    MosRange {
        wf: (t.rules.snap_up((t.nm("Cnt_a") + 2 * t.nm("Cnt_c")).max(t.nm("Act_a"))), MOS_MAX_WF),
        l: (t.nm("Gat_a"), MOS_MAX_L),
        ng: (1, MOS_MAX_NG),
    }
}

/// Refuse `v` outside `lo..=hi` or off the kit's grid, naming the drawer, the parameter and its range.
fn check_nm(t: &Tech, who: &str, what: &str, v: Nm, (lo, hi): (Nm, Nm)) -> Result<(), String> {
    let g = t.rules.grid;
    if v < lo || v > hi {
        return Err(format!("{who}: {what} = {v} nm is outside its range {lo}..{hi} nm"));
    }
    if v % g != 0 {
        return Err(format!("{who}: {what} = {v} nm is off the kit's {g} nm grid (range {lo}..{hi} nm)"));
    }
    Ok(())
}

/// Check MOS parameters against `mos_range` before anything is drawn.
pub fn check_mos(t: &Tech, who: &str, p: MosParams) -> Result<(), String> {
    let r = mos_range(t);
    if p.ng < r.ng.0 || p.ng > r.ng.1 {
        return Err(format!("{who}: ng = {} is outside its range {}..{}", p.ng, r.ng.0, r.ng.1));
    }
    if p.w % p.ng as Nm != 0 {
        return Err(format!("{who}: W = {} nm does not split into {} equal fingers", p.w, p.ng));
    }
    check_nm(t, who, "finger width W/ng", p.w / p.ng as Nm, r.wf)?;
    check_nm(t, who, "L", p.l, r.l)
}

/// A drawn sg13_lv_pmos with its own n-well tie. Origin at the lower-left corner of the p+ Activ.
#[derive(Debug, Clone)]
pub struct PmosDrawn {
    pub layout: Layout,
    /// The p+ Activ (source, drain and channel).
    pub active: Rect,
    /// Metal1 strips over the source/drain columns, left to right; even index = source, odd = drain.
    pub sd: Vec<Rect>,
    /// Metal1 bar over the gate contacts, above the active area.
    pub gate: Rect,
    /// Metal1 over the n+ tap: the body (NWell) terminal.
    pub tap: Rect,
    /// The tap's n+ Activ (Activ outside pSD), below the device.
    pub tap_active: Rect,
    /// The pSD over the p+ Activ.
    pub psd: Rect,
    pub nwell: Rect,
    /// Everything drawn (NWell, poly bar and end caps included).
    pub extent: Rect,
}

/// A multi-finger sg13_lv_pmos: the `nmos` finger pattern (its Metal1 strips and gate bar lengthened
/// to the minimum area M1.d where they fall short, so the device is clean on its own), pSD over its
/// Activ, an n+ tap (Activ, contacts, Metal1) along the whole width below the gate end caps, and
/// one NWell over both.
/// The source/drain strips leave the device through Via1 on the strips (they are drawn wide enough
/// for one): the tap's Metal1 runs below them and the gate bar above.
/// Parameters are checked against `mos_range` first.
pub fn pmos(t: &Tech, p: MosParams) -> Result<PmosDrawn, String> {
    check_mos(t, "pmos", p)?;
    let d = finger_pattern(t, p, "pmos", true)?;
    let mut l = d.layout;
    let active = d.active;

    // pSD encloses the p+ Activ by pSD.c and every gate by pSD.i; the gates reach Activ's lower and
    // upper edges, so the larger of the two holds all round.
    let psd_enc = t.nm("pSD_c").max(t.nm("pSD_i"));
    let psd = active.grow(psd_enc);
    l.rect(t.layer("pSD.drawing"), psd);

    // The n+ tap: one contact row in Activ outside pSD, Metal1 over the same rectangle. Its upper
    // edge keeps pSD.d1 from the pSD, Gat.d from the gate end caps (its contacts Cnt.f), Act.b from
    // the p+ Activ and Metal1's wide-line space from the source/drain strips.
    let (ca, cc) = (t.nm("Cnt_a"), t.nm("Cnt_c"));
    let strip_bottom = d.sd.iter().map(|r| r.y0).min().unwrap();
    let gap = t.rules.snap_up(
        (psd_enc + t.nm("pSD_d1"))
            .max(t.nm("Gat_c") + t.nm("Gat_d"))
            .max(t.nm("Gat_c") + t.nm("Cnt_f") - cc)
            .max(t.nm("Act_b"))
            .max(Metal::M1.safe_space(t) - strip_bottom),
    );
    let tap_h = t.rules.snap_up((ca + 2 * cc).max(t.nm("Act_a")).max(t.nm("M1_a")));
    // As wide as the Activ above, and at least as large as the kit's minimum Activ and Metal1 areas.
    let min_area = (t.rules.um("Act_d").max(t.rules.um("M1_d")) * 1e6).ceil() as Nm;
    let tap_w = active.w().max(t.rules.snap_up((min_area + tap_h - 1) / tap_h));
    let tap_active = Rect::new(active.x0, active.y0 - gap - tap_h, active.x0 + tap_w, active.y0 - gap);
    // Every p+ point lies above the tap's span, so its distance to the tap is vertical.
    let reach = active.y1 - tap_active.y1;
    if reach > t.nm("LU_a") {
        return Err(format!("pmos: the farthest p+ Activ is {reach} nm from the tap, beyond LU.a"));
    }
    l.rect(t.layer("Activ.drawing"), tap_active);
    let end = cc.max(t.nm("M1_c1"));
    cut_array(t, &mut l, t.layer("Cont.drawing"), tap_active.grow_xy(-end, -cc), ca, t.nm("Cnt_b"));
    let tap = tap_active;
    l.rect(t.layer("Metal1.drawing"), tap);

    // NWell encloses the p+ Activ by NW.c and the tap by NW.e.
    let nwell = active.grow(t.nm("NW_c")).union(&tap_active.grow(t.nm("NW_e")));
    l.rect(t.layer("NWell.drawing"), nwell);
    let extent = l.bbox().unwrap();
    Ok(PmosDrawn { layout: l, active, sd: d.sd, gate: d.gate, tap, tap_active, psd, nwell, extent })
}

/// The four sides of a tap ring between `inner` and `outer` (bottom and top with the corners, then
/// left and right), each drawn as Activ, Metal1 over the same rectangle, and its contact array.
/// Returns the sides in that order.
fn tap_ring_sides(t: &Tech, l: &mut Layout, inner: Rect, outer: Rect) -> [Rect; 4] {
    let (ca, cc) = (t.nm("Cnt_a"), t.nm("Cnt_c"));
    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0), // bottom, corners included
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1), // top, corners included
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1), // left
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1), // right
    ];
    let space = t.nm("Cnt_b1");
    for (i, s) in sides.iter().enumerate() {
        l.rect(t.layer("Activ.drawing"), *s);
        l.rect(t.layer("Metal1.drawing"), *s);
        // Side columns stop a contact space short of the rows so no two cuts come closer than Cnt.b1.
        let region = if i < 2 { s.grow(-cc) } else { s.grow_xy(-cc, -space) };
        cut_array(t, l, t.layer("Cont.drawing"), region, ca, space);
    }
    sides
}

/// A p+ substrate-tie ring (Activ + pSD + contacts + Metal1) whose inner edge is `inner`.
/// Returns the layout and the ring's outer edge; the Metal1 ring is the VSS conductor.
pub fn ptap_ring(t: &Tech, inner: Rect, width: Nm) -> (Layout, Rect) {
    let (ca, cc) = (t.nm("Cnt_a"), t.nm("Cnt_c"));
    assert!(width >= ca + 2 * cc, "guard ring narrower than a contact with its enclosure");
    let outer = inner.grow(width);
    let mut l = Layout::new();
    tap_ring_sides(t, &mut l, inner, outer);
    let psd = t.nm("pSD_c1");
    let psd_outer = outer.grow(psd);
    let psd_inner = inner.grow(-psd);
    for s in [
        Rect::new(psd_outer.x0, psd_outer.y0, psd_outer.x1, psd_inner.y0),
        Rect::new(psd_outer.x0, psd_inner.y1, psd_outer.x1, psd_outer.y1),
        Rect::new(psd_outer.x0, psd_inner.y0, psd_inner.x0, psd_inner.y1),
        Rect::new(psd_inner.x1, psd_inner.y0, psd_outer.x1, psd_inner.y1),
    ] {
        l.rect(t.layer("pSD.drawing"), s);
    }
    (l, outer)
}

/// Clearance from the guard ring's Activ to n+ Activ and gates inside it: the ring's pSD must keep
/// pSD.d from n+ Activ.
pub fn ring_clearance(t: &Tech) -> Nm {
    t.nm("pSD_d") + t.nm("pSD_c1")
}

/// Widest n-well tap ring `ntap_ring` accepts: 2 um (5 contact rows). The ring ties the well of
/// the PMOS inside it; past a few rows its Metal1 and contacts no longer set the tie's resistance,
/// and the contact count grows with the width.
pub const NTAP_RING_MAX_WIDTH: Nm = 2_000;
/// Largest inner side of an n-well tap ring: 50 um, room for the quench generator's PMOS devices
/// (OTA, mirrors) in one well: the whole SRO is held to 0.1 mm2, so a larger well is not drawn in
/// one ring (two rings, or two wells, serve); it also bounds the ring's contact count.
pub const NTAP_RING_MAX_INNER: Nm = 50_000;

/// The stated range of `ntap_ring` (inclusive, nm): the ring's width and each side of its inner edge.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct RingRange {
    pub width: (Nm, Nm),
    pub inner: (Nm, Nm),
}

/// The range `ntap_ring` accepts. Minimum width: a contact with its Activ enclosure (Cnt.a +
/// 2 Cnt.c), at least Act.a and M1.a. Minimum inner side: a side column still holds one contact
/// between its Cnt.b1 spaces to the rows (Cnt.a + 2 Cnt.b1), and the hole keeps Act.b, Metal1's
/// wide-line space and the Activ enclosed area Act.e.
pub fn ntap_ring_range(t: &Tech) -> RingRange {
    let width = (t.nm("Cnt_a") + 2 * t.nm("Cnt_c")).max(t.nm("Act_a")).max(t.nm("M1_a"));
    let hole = (t.rules.um("Act_e").sqrt() * 1000.0).ceil() as Nm;
    let inner = (t.nm("Cnt_a") + 2 * t.nm("Cnt_b1")).max(t.nm("Act_b")).max(Metal::M1.safe_space(t)).max(hole);
    RingRange {
        width: (t.rules.snap_up(width), NTAP_RING_MAX_WIDTH),
        inner: (t.rules.snap_up(inner), NTAP_RING_MAX_INNER),
    }
}

/// A drawn n-well tap ring.
#[derive(Debug, Clone)]
pub struct NtapRing {
    /// The ring's inner edge (as asked for).
    pub inner: Rect,
    /// The ring's outer edge (its n+ Activ and Metal1).
    pub outer: Rect,
    /// NWell over the ring and everything inside it.
    pub nwell: Rect,
    /// The Metal1 ring, as bottom and top (corners included), left, right: the well's terminal.
    pub m1: [Rect; 4],
}

/// An n-well tap ring whose inner edge is `inner`: n+ Activ (no pSD), contact arrays and Metal1,
/// like `ptap_ring`, with one NWell over the ring and everything inside it (NW.e beyond the outer
/// edge), so PMOS devices placed inside share the well. A PMOS inside keeps `ntap_ring_clearance`
/// between its extent and `inner`. Outside, n+ Activ keeps NW.d and a substrate tie NW.f from `nwell`.
pub fn ntap_ring(t: &Tech, inner: Rect, width: Nm) -> Result<(Layout, NtapRing), String> {
    let r = ntap_ring_range(t);
    check_nm(t, "ntap_ring", "width", width, r.width)?;
    check_nm(t, "ntap_ring", "inner width", inner.w(), r.inner)?;
    check_nm(t, "ntap_ring", "inner height", inner.h(), r.inner)?;
    let g = t.rules.grid;
    if inner.x0 % g != 0 || inner.y0 % g != 0 {
        return Err(format!("ntap_ring: inner corner ({}, {}) nm is off the kit's {g} nm grid", inner.x0, inner.y0));
    }
    let outer = inner.grow(width);
    let mut l = Layout::new();
    let m1 = tap_ring_sides(t, &mut l, inner, outer);
    let nwell = outer.grow(t.nm("NW_e"));
    l.rect(t.layer("NWell.drawing"), nwell);
    Ok((l, NtapRing { inner, outer, nwell, m1 }))
}

/// Space to keep between an n-well tap ring's inner edge and the extent of a PMOS drawn by `pmos`
/// inside it (its NWell may overlap the ring's). Any of the PMOS's shapes may lie on its extent's
/// edge, so the space holds for each: Metal1's wide-line space to the ring's Metal1, Act.b to the
/// ring's Activ, Gat.d from its poly to that Activ (and Cnt.f to the ring's contacts, Cnt.c
/// inside it), pSD.d1 from its pSD to the ring's n+ Activ.
pub fn ntap_ring_clearance(t: &Tech) -> Nm {
    t.rules.snap_up(
        Metal::M1.safe_space(t)
            .max(t.nm("Act_b"))
            .max(t.nm("Gat_d"))
            .max(t.nm("Cnt_f") - t.nm("Cnt_c"))
            .max(t.nm("pSD_d1")),
    )
}

/// A drawn cap_cmim: Metal5 bottom plate, MIM, Vmim array, TopMetal1 top plate (inside the MIM).
#[derive(Debug, Clone)]
pub struct CapDrawn {
    pub layout: Layout,
    pub mim: Rect,
    pub top: Rect,
    pub bottom: Rect,
}

/// cap_cmim of w x l (the MIM rectangle, which is what LVS measures). Origin at the MIM's lower left.
pub fn cmim(t: &Tech, w: Nm, l_: Nm) -> Result<CapDrawn, String> {
    let g = t.rules.grid;
    if w % g != 0 || l_ % g != 0 {
        return Err(format!("cmim: {w} x {l_} nm off the grid"));
    }
    // The top plate is TopMetal1 over the whole MIM (at least TopMetal1's minimum width) holding at
    // least one Vmim with its MIM enclosure; the caller contacts it (a TopVia2 array on a large plate,
    // or TopMetal1 led out of the MIM to a landing, as the kit's own cmim does at its minimum size).
    let need = t.nm("Mim_a").max(Metal::TM1.min_width(t)).max(t.nm("TV1_a") + 2 * t.nm("Mim_d"));
    if w < need || l_ < need {
        return Err(format!("cmim: {w} x {l_} nm is below the {need} nm the plates and vias need"));
    }
    let area_um2 = (w as f64 / 1e3) * (l_ as f64 / 1e3);
    if area_um2 < t.rules.um("Mim_f") {
        return Err(format!("cmim: {area_um2:.3} um2 is below the kit's minimum MIM area {} um2 (MIM.f)", t.rules.um("Mim_f")));
    }
    let mut l = Layout::new();
    let mim = Rect::new(0, 0, w, l_);
    l.rect(t.layer("MIM.drawing"), mim);
    let bottom = mim.grow(t.nm("Mim_c"));
    l.rect(t.layer("Metal5.drawing"), bottom);
    let inner = mim.grow(-t.nm("Mim_d"));
    cut_array(t, &mut l, t.layer("Vmim.drawing"), inner, t.nm("TV1_a"), t.nm("TV1_b"));
    // The top plate covers the Vmim array with TopVia1's TopMetal1 enclosure, and stays on the MIM.
    let top = inner.grow(t.nm("TV1_d").min(t.nm("Mim_d")));
    l.rect(t.layer("TopMetal1.drawing"), top);
    Ok(CapDrawn { layout: l, mim, top, bottom })
}

/// Widest rppd body `rppd` accepts: 10 um. Wider bodies only lower the resistance per square further
/// (a few tens of ohms at 10 um), which a quench generator's kilo-ohm resistors do not need.
pub const RPPD_MAX_W: Nm = 10_000;
/// Longest straight rppd body `rppd` accepts: 50 um, 100 squares at the minimum width (about
/// 26 kOhm at the kit's nominal 260 ohm/sq); larger values are built from several in series.
pub const RPPD_MAX_L: Nm = 50_000;

/// rppd parameters as the kit's LVS measures them (`R1 a b sub rppd w=.. l=..`): the body's width
/// and its salicide-blocked length between the two contact heads.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct RppdParams {
    pub w: Nm,
    pub l: Nm,
}

/// The stated range of `rppd` (inclusive, nm).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct RppdRange {
    pub w: (Nm, Nm),
    pub l: (Nm, Nm),
}

/// The range `rppd` accepts. Minimum w: Rppd.a, and a ContBar of at least CntB.a1 inside the poly
/// by CntB.d; minimum l: Rppd.e, at least Sal.a.
pub fn rppd_range(t: &Tech) -> RppdRange {
    let w = t.nm("Rppd_a").max(t.nm("CntB_a1") + 2 * t.nm("CntB_d"));
    let l = t.nm("Rppd_e").max(t.nm("Sal_a"));
    RppdRange { w: (t.rules.snap_up(w), RPPD_MAX_W), l: (t.rules.snap_up(l), RPPD_MAX_L) }
}

/// A drawn rppd resistor.
#[derive(Debug, Clone)]
pub struct RppdDrawn {
    pub layout: Layout,
    /// The resistor body: PolyRes, w high and l long (x from 0 to l).
    pub body: Rect,
    /// Metal1 over each contact, left (x < 0) then right: the two terminals.
    pub term: [Rect; 2],
    /// The ContBar at each end, left then right.
    pub cont: [Rect; 2],
    pub extent: Rect,
}

/// A straight (unbent) rppd along x: GatPoly body with a contact head at each end, PolyRes over the
/// body, SalBlock over the body (Sal.c past the poly's sides), pSD and EXTBlock around all the poly,
/// a ContBar across each head exactly Rppd.c from the SalBlock (the kit states Rppd.c as both the
/// minimum and the maximum) and Metal1 over it. The body (PolyRes and SalBlock) is exactly l long,
/// the length the kit's LVS extracts: it measures l along PolyRes within SalBlock and pSD (PolyRes
/// reaching past the SalBlock leaves the heads unconnected in that LVS), and the drawn poly is
/// longer by the two heads. Origin at the body's lower-left corner.
pub fn rppd(t: &Tech, p: RppdParams) -> Result<RppdDrawn, String> {
    let r = rppd_range(t);
    check_nm(t, "rppd", "w", p.w, r.w)?;
    check_nm(t, "rppd", "l", p.l, r.l)?;
    let (c, bar_w, bar_enc) = (t.nm("Rppd_c"), t.nm("CntB_a"), t.nm("CntB_d"));
    let body = Rect::new(0, 0, p.l, p.w);
    let head = c + bar_w + bar_enc;
    let poly = Rect::new(-head, 0, p.l + head, p.w);
    let cont = [
        Rect::new(-c - bar_w, bar_enc, -c, p.w - bar_enc),
        Rect::new(p.l + c, bar_enc, p.l + c + bar_w, p.w - bar_enc),
    ];
    // Metal1 encloses each ContBar by CntB.h1 (and the end cap M1.c1) all round; if that is below
    // Metal1's minimum area M1.d, it grows outward, away from the body.
    let enc = t.nm("CntB_h1").max(t.nm("M1_c1"));
    let min_area = (t.rules.um("M1_d") * 1e6).ceil() as Nm;
    let mut term = cont.map(|b| b.grow(enc));
    let need_w = t.rules.snap_up((min_area + term[0].h() - 1) / term[0].h());
    if term[0].w() < need_w {
        let more = need_w - term[0].w();
        term[0].x0 -= more;
        term[1].x1 += more;
    }
    let mut l = Layout::new();
    l.rect(t.layer("GatPoly.drawing"), poly);
    l.rect(t.layer("PolyRes.drawing"), body);
    l.rect(t.layer("SalBlock.drawing"), body.grow_xy(0, t.nm("Sal_c")));
    l.rect(t.layer("pSD.drawing"), poly.grow(t.nm("Rppd_b").max(t.nm("pSD_n"))));
    l.rect(t.layer("EXTBlock.drawing"), poly.grow(t.nm("Rppd_d")));
    for b in cont {
        l.rect(t.layer("Cont.drawing"), b);
    }
    for m in term {
        l.rect(t.layer("Metal1.drawing"), m);
    }
    let extent = l.bbox().unwrap();
    Ok(RppdDrawn { layout: l, body, term, cont, extent })
}

/// Put a pin (shape on .pin and a net-name text on .text) on a metal.
pub fn pin(t: &Tech, l: &mut Layout, m: Metal, r: Rect, name: &str) {
    l.rect(m.pin(t), r);
    l.text(m.text(t), name, pt(r.cx(), r.cy()));
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tech() -> Option<Tech> {
        Tech::from_env().ok()
    }

    #[test]
    fn nmos_fingers_and_strips() {
        let Some(t) = tech() else { panic!("nokit: set PDK_ROOT to run the technology tests") };
        let d = nmos(&t, MosParams { w: 4000, l: 130, ng: 4 }).unwrap();
        assert_eq!(d.sd.len(), 5);
        assert_eq!(d.active.h(), 1000);
        // Gate Metal1 keeps M1.b from every strip.
        for s in &d.sd {
            assert!(d.gate.y0 - s.y1 >= t.nm("M1_b"));
        }
    }

    #[test]
    fn nmos_rejects_bad_sizes() {
        let Some(t) = tech() else { panic!("nokit: set PDK_ROOT to run the technology tests") };
        assert!(nmos(&t, MosParams { w: 4001, l: 130, ng: 1 }).is_err());
        assert!(nmos(&t, MosParams { w: 4000, l: 100, ng: 1 }).is_err());
        assert!(nmos(&t, MosParams { w: 4000, l: 130, ng: 0 }).is_err());
    }

    /// The kit's grid, for off-grid cases.
    fn grid(t: &Tech) -> Nm {
        t.rules.grid
    }

    #[test]
    fn pmos_draws_inside_its_well() {
        let Some(t) = tech() else { panic!("nokit: set PDK_ROOT to run the technology tests") };
        let r = mos_range(&t);
        for p in [
            MosParams { w: r.wf.0, l: r.l.0, ng: 1 },
            MosParams { w: 4000, l: 130, ng: 4 },
            MosParams { w: r.wf.1 * r.ng.1 as Nm, l: r.l.1, ng: r.ng.1 },
        ] {
            let d = pmos(&t, p).unwrap();
            assert_eq!(d.sd.len(), p.ng as usize + 1);
            // NW.c around the p+ Activ, NW.e around the tap.
            assert!(d.nwell.x0 <= d.active.x0 - t.nm("NW_c") && d.nwell.x1 >= d.active.x1 + t.nm("NW_c"));
            assert!(d.nwell.y1 >= d.active.y1 + t.nm("NW_c"));
            assert!(d.nwell.y0 <= d.tap_active.y0 - t.nm("NW_e"));
            // The tap is n+: below the pSD by pSD.d1, and its Metal1 clear of every strip.
            assert!(d.psd.y0 - d.tap_active.y1 >= t.nm("pSD_d1"));
            for s in &d.sd {
                assert!(s.y0 - d.tap.y1 >= Metal::M1.safe_space(&t));
            }
            assert!(d.active.y1 - d.tap_active.y1 <= t.nm("LU_a"));
            for m in d.sd.iter().chain([&d.gate, &d.tap]) {
                assert!(m.area_um2() >= t.rules.um("M1_d"), "{m:?}");
            }
        }
        // Where no Metal1 falls short of M1.d, the finger pattern is the NMOS's, shape for shape.
        let p = MosParams { w: 4000, l: 130, ng: 4 };
        let (d, n) = (pmos(&t, p).unwrap(), nmos(&t, p).unwrap());
        assert_eq!((n.active, n.gate, &n.sd), (d.active, d.gate, &d.sd));
        assert_eq!(&d.layout.shapes[..n.layout.shapes.len()], &n.layout.shapes[..]);
    }

    #[test]
    fn pmos_refuses_out_of_range() {
        let Some(t) = tech() else { panic!("nokit: set PDK_ROOT to run the technology tests") };
        let (r, g) = (mos_range(&t), grid(&t));
        let ok = |w: Nm, l: Nm, ng: u32| pmos(&t, MosParams { w, l, ng });
        assert!(ok(r.wf.0, r.l.0, 1).is_ok());
        for (w, l, ng, what) in [
            (r.wf.0 - g, r.l.0, 1, "finger width"),
            (r.wf.1 + g, r.l.0, 1, "finger width"),
            (r.wf.0 + 1, r.l.0, 1, "grid"),
            (r.wf.0, r.l.0 - g, 1, "L = "),
            (r.wf.0, r.l.1 + g, 1, "L = "),
            (r.wf.0, r.l.0 + 1, 1, "grid"),
            (0, r.l.0, 0, "ng = 0"),
            (r.wf.0 * (r.ng.1 as Nm + 1), r.l.0, r.ng.1 + 1, "ng = "),
            (2 * r.wf.0 + 1, r.l.0, 2, "equal fingers"),
        ] {
            let e = ok(w, l, ng).unwrap_err();
            assert!(e.starts_with("pmos: ") && e.contains(what), "{e}");
        }
        assert!(ok(r.wf.0, r.l.0 + 1, 1).unwrap_err().contains("range"));
    }

    #[test]
    fn ntap_ring_covers_its_inside_with_nwell() {
        let Some(t) = tech() else { panic!("nokit: set PDK_ROOT to run the technology tests") };
        let r = ntap_ring_range(&t);
        for (side, w) in [(r.inner.0, r.width.0), (20_000, 1_000), (r.inner.1, r.width.1)] {
            let inner = Rect::new(0, 0, side, side);
            let (l, ring) = ntap_ring(&t, inner, w).unwrap();
            assert_eq!(ring.outer, inner.grow(w));
            assert_eq!(ring.nwell, ring.outer.grow(t.nm("NW_e")));
            assert_eq!(l.bbox_on(t.layer("Metal1.drawing")), Some(ring.outer));
            assert!(l.bbox_on(t.layer("pSD.drawing")).is_none());
        }
        assert!(ntap_ring_clearance(&t) >= Metal::M1.safe_space(&t));
    }

    #[test]
    fn ntap_ring_refuses_out_of_range() {
        let Some(t) = tech() else { panic!("nokit: set PDK_ROOT to run the technology tests") };
        let (r, g) = (ntap_ring_range(&t), grid(&t));
        let sq = |s: Nm| Rect::new(0, 0, s, s);
        assert!(ntap_ring(&t, sq(r.inner.0), r.width.0).is_ok());
        for (inner, w, what) in [
            (sq(r.inner.0), r.width.0 - g, "width = "),
            (sq(r.inner.0), r.width.1 + g, "width = "),
            (sq(r.inner.0), r.width.0 + 1, "grid"),
            (Rect::new(0, 0, r.inner.0 - g, r.inner.0), r.width.0, "inner width"),
            (Rect::new(0, 0, r.inner.0, r.inner.1 + g), r.width.0, "inner height"),
            (Rect::new(0, 0, r.inner.0 + 1, r.inner.0), r.width.0, "grid"),
            (sq(r.inner.0).shift(1, 0), r.width.0, "grid"),
        ] {
            let e = ntap_ring(&t, inner, w).unwrap_err();
            assert!(e.starts_with("ntap_ring: ") && e.contains(what), "{e}");
        }
    }

    #[test]
    fn rppd_contacts_sit_rppd_c_from_the_salblock() {
        let Some(t) = tech() else { panic!("nokit: set PDK_ROOT to run the technology tests") };
        let r = rppd_range(&t);
        for p in [RppdParams { w: r.w.0, l: r.l.0 }, RppdParams { w: 1000, l: 10_000 }, RppdParams { w: r.w.1, l: r.l.1 }] {
            let d = rppd(&t, p).unwrap();
            assert_eq!((d.body.w(), d.body.h()), (p.l, p.w));
            let sal = d.layout.bbox_on(t.layer("SalBlock.drawing")).unwrap();
            assert_eq!((sal.x0, sal.x1), (d.body.x0, d.body.x1));
            assert_eq!(sal.x0 - d.cont[0].x1, t.nm("Rppd_c"));
            assert_eq!(d.cont[1].x0 - sal.x1, t.nm("Rppd_c"));
            assert_eq!(d.cont[0].w(), t.nm("CntB_a"));
            for m in d.term {
                assert!(m.area_um2() >= t.rules.um("M1_d"));
            }
        }
    }

    #[test]
    fn rppd_refuses_out_of_range() {
        let Some(t) = tech() else { panic!("nokit: set PDK_ROOT to run the technology tests") };
        let (r, g) = (rppd_range(&t), grid(&t));
        assert!(rppd(&t, RppdParams { w: r.w.0, l: r.l.0 }).is_ok());
        for (w, l, what) in [
            (r.w.0 - g, r.l.0, "w = "),
            (r.w.1 + g, r.l.0, "w = "),
            (r.w.0 + 1, r.l.0, "grid"),
            (r.w.0, r.l.0 - g, "l = "),
            (r.w.0, r.l.1 + g, "l = "),
            (r.w.0, r.l.0 + 1, "grid"),
        ] {
            let e = rppd(&t, RppdParams { w, l }).unwrap_err();
            assert!(e.starts_with("rppd: ") && e.contains(what), "{e}");
        }
    }

    #[test]
    fn via_stack_min_covers_topvia2() {
        let Some(t) = tech() else { panic!("nokit: set PDK_ROOT to run the technology tests") };
        assert!(via_stack_min(&t, Metal::M1, Metal::TM2) >= t.nm("TV2_a") + 2 * t.nm("TV2_c"));
    }

    /// A device of one finger drawn to stand alone: every Metal1 shape holds M1.d, the strips grow
    /// downwards only and the gate pad upwards only (away from each other); out of range refused.
    #[test]
    fn nmos_standalone_holds_metal1_area_and_its_range() {
        let Some(t) = tech() else { panic!("nokit: set PDK_ROOT to run the technology tests") };
        let r = mos_range(&t);
        let p = MosParams { w: r.wf.0, l: r.l.0, ng: 1 };
        let (a, b) = (nmos(&t, p).unwrap(), nmos_standalone(&t, p).unwrap());
        let m1_d = t.rules.um("M1_d");
        for m in b.sd.iter().chain([&b.gate]) {
            assert!(m.area_um2() >= m1_d - 1e-9, "{m:?}");
        }
        for (s0, s1) in a.sd.iter().zip(&b.sd) {
            assert_eq!(s0.y1, s1.y1, "a strip grows downwards only");
            assert!(s1.y0 < s0.y0);
        }
        assert_eq!((a.gate.x0, a.gate.x1, a.gate.y0), (b.gate.x0, b.gate.x1, b.gate.y0));
        assert!(b.gate.y1 > a.gate.y1);
        assert_eq!(a.active, b.active);
        assert!(nmos_standalone(&t, MosParams { w: r.wf.1 * 2, l: r.l.0, ng: 1 }).unwrap_err().contains("outside its range"));
        assert!(nmos_standalone(&t, MosParams { w: r.wf.0, l: r.l.1 + t.rules.grid, ng: 1 }).is_err());
        assert!(nmos_standalone(&t, MosParams { w: r.wf.0 * 17, l: r.l.0, ng: r.ng.1 + 1 }).is_err());
    }
}
