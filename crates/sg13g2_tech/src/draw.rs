//! Primitive device drawers. Every dimension comes from a named kit rule (see RULES_USED); the
//! drawers hold no process numbers of their own.

use crate::geom::{pt, Layout, Nm, Rect};
use crate::layers::GdsLayer;
use crate::Tech;

/// Rules the drawers read; Tech::load fails with `nokit:` if any is missing.
pub const RULES_USED: &[&str] = &[
    "grid", "Act_a", "Gat_a", "Gat_b", "Gat_c", "Gat_d", "Cnt_a", "Cnt_b", "Cnt_b1", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f",
    "pSD_c1", "pSD_d", "M1_a", "M1_b", "M1_c1", "M1_e", "V1_a", "V1_b1", "V1_c1", "Vn_a", "Vn_b1", "Vn_c1", "Mn_a", "Mn_b", "Mn_d",
    "Mn_e", "TV1_a", "TV1_b", "TV1_c", "TV1_d", "TM1_a", "TM1_b", "TV2_a", "TV2_b", "TV2_c", "TV2_d", "TM2_a", "TM2_b", "TM2_bR",
    "Mim_a", "Mim_b", "Mim_c", "Mim_d", "Mim_e", "Mim_f", "LU_b",
];

/// Layers the drawers and cells use.
pub const LAYERS_USED: &[&str] = &[
    "Activ.drawing", "GatPoly.drawing", "Cont.drawing", "pSD.drawing", "Metal1.drawing", "Metal1.pin", "Metal1.text",
    "Via1.drawing", "Metal2.drawing", "Metal2.pin", "Metal2.text", "Via2.drawing", "Metal3.drawing", "Metal3.pin",
    "Metal3.text", "Via3.drawing", "Metal4.drawing", "Via4.drawing", "Metal5.drawing", "TopVia1.drawing",
    "TopMetal1.drawing", "TopMetal1.pin", "TopMetal1.text", "TopVia2.drawing", "TopMetal2.drawing", "TopMetal2.pin",
    "TopMetal2.text", "MIM.drawing", "Vmim.drawing", "IND.drawing", "IND.pin", "IND.text", "TEXT.drawing",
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

/// Parameters of a multi-finger sg13_lv_nmos: total width, length, number of gate fingers.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct MosParams {
    pub w: Nm,
    pub l: Nm,
    pub ng: u32,
}

/// A drawn NMOS. Origin at the lower-left corner of Activ.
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

pub fn nmos(t: &Tech, p: MosParams) -> Result<MosDrawn, String> {
    let g = t.rules.grid;
    if p.ng == 0 {
        return Err("nmos: ng must be >= 1".into());
    }
    let ng = p.ng as Nm;
    if p.w % (ng * g) != 0 {
        return Err(format!("nmos: finger width {} nm / {} is off the {} nm grid", p.w, ng, g));
    }
    let wf = p.w / ng;
    let (ca, cc, cd, cf) = (t.nm("Cnt_a"), t.nm("Cnt_c"), t.nm("Cnt_d"), t.nm("Cnt_f"));
    if p.l < t.nm("Gat_a") || p.l % g != 0 {
        return Err(format!("nmos: L {} nm below Gat.a or off grid", p.l));
    }
    if wf < (ca + 2 * cc).max(t.nm("Act_a")) {
        return Err(format!("nmos: finger width {wf} nm too narrow for a contact column"));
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
        let strip = Rect::new(cx - strip_w / 2, y0 - m1_end, cx - strip_w / 2 + strip_w, y0 + used + m1_end);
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
    let gate = Rect::new(
        t.rules.snap(c_first - ca / 2) - m1_end,
        cy0,
        t.rules.snap(c_last - ca / 2) + ca + m1_end,
        cy0 + ca,
    );
    l.rect(t.layer("Metal1.drawing"), gate);
    let extent = l.bbox().unwrap();
    Ok(MosDrawn { layout: l, active, sd, gate, extent })
}

/// A p+ substrate-tie ring (Activ + pSD + contacts + Metal1) whose inner edge is `inner`.
/// Returns the layout and the ring's outer edge; the Metal1 ring is the VSS conductor.
pub fn ptap_ring(t: &Tech, inner: Rect, width: Nm) -> (Layout, Rect) {
    let (ca, cc) = (t.nm("Cnt_a"), t.nm("Cnt_c"));
    assert!(width >= ca + 2 * cc, "guard ring narrower than a contact with its enclosure");
    let outer = inner.grow(width);
    let mut l = Layout::new();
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
        cut_array(t, &mut l, t.layer("Cont.drawing"), region, ca, space);
    }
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

    #[test]
    fn via_stack_min_covers_topvia2() {
        let Some(t) = tech() else { panic!("nokit: set PDK_ROOT to run the technology tests") };
        assert!(via_stack_min(&t, Metal::M1, Metal::TM2) >= t.nm("TV2_a") + 2 * t.nm("TV2_c"));
    }
}
