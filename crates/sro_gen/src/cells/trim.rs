//! The trim bank's capacitors. Each bit's two cap_cmim (A on outp, B on outn) sit side by side right
//! above the bit's switch in the pair row, so the bit's nodes (ta, tb) are a short Metal3 vertical
//! and a stack: every femtofarad on them is capacitance the switch cannot take away.
//!
//! Bottom plates (Metal5) drop through a Metal3..Metal5 stack onto the bit's vertical. Top plates
//! are TopMetal1 over the whole MIM, led up out of it (small MIMs cannot hold a TopVia2 on the
//! plate; the kit's own cmim is contacted the same way at its minimum size): the B plates end in a
//! landing under the outn bus (TopMetal2, joined by TopVia2), the A plates run on, under that bus,
//! into the outp bar (TopMetal1), which joins the outp lead through a TopVia2 array.

use sg13g2_tech::draw::{cmim, cut_array, via_rule, via_stack, via_stack_min, Metal};
use sg13g2_tech::{Layout, Nm, Rect, Tech};

/// One bit's capacitor pair: the bit and the side of its two square MIMs.
#[derive(Debug, Clone, Copy)]
pub struct BitCaps {
    pub bit: usize,
    pub side: Nm,
}

/// A placed pair: the MIMs' lower-left x of A (outp, left) and B (outn, right).
#[derive(Debug, Clone, Copy)]
pub struct Placed {
    pub bit: usize,
    pub side: Nm,
    pub a_x0: Nm,
    pub b_x0: Nm,
}

impl Placed {
    pub fn a_cx(&self) -> Nm {
        self.a_x0 + self.side / 2
    }
    pub fn b_cx(&self) -> Nm {
        self.b_x0 + self.side / 2
    }
    pub fn x0(&self) -> Nm {
        self.a_x0
    }
    pub fn x1(&self) -> Nm {
        self.b_x0 + self.side
    }
}

/// Width of a bit's Metal3 vertical and of its stack onto the bottom plate: a bit's series resistance
/// costs the tank Q in proportion to its capacitance, so the wiring widens with the bit's weight
/// (a quarter of the MIM's side), from a via landing up to the MIM's side.
pub fn vertical_width(t: &Tech, p: &Placed) -> Nm {
    let s35 = via_stack_min(t, Metal::M3, Metal::M5);
    let step = 2 * t.rules.grid;
    let w = (p.side / 4).max(s35).min(p.side);
    (w + step - 1) / step * step
}

/// Width of a TopMetal1 landing that holds a TopVia2 array.
fn landing_w(t: &Tech) -> Nm {
    let v = via_rule(t, Metal::TM1);
    t.rules.snap_up(v.size + 2 * v.enc_below.max(v.enc_above))
}

/// Space between neighbouring MIMs: MIM.b, the Metal5 plates' enclosure and space, and the TopMetal1
/// plates' space (each plate covers its MIM; a B landing wider than its MIM overhangs it), on a
/// 20 nm step so that every MIM's centre stays on the 10 nm step.
pub fn cap_gap(t: &Tech, smallest_side: Nm) -> Nm {
    let overhang = ((landing_w(t) - smallest_side).max(0) + 1) / 2;
    let g = t.nm("Mim_b").max(2 * t.nm("Mim_c") + Metal::M5.safe_space(t)).max(Metal::TM1.safe_space(t) + overhang);
    let step = 4 * t.rules.grid;
    (g + step - 1) / step * step
}

/// Place bit pairs outward from `edge` (to the left when `leftward`), in the order given.
pub fn place(bits: &[BitCaps], edge: Nm, leftward: bool, gap: Nm) -> Vec<Placed> {
    let mut x = edge;
    bits.iter()
        .map(|b| {
            let w = 2 * b.side + gap;
            let x0 = if leftward { x - w } else { x };
            x = if leftward { x - w - gap } else { x + w + gap };
            Placed { bit: b.bit, side: b.side, a_x0: x0, b_x0: x0 + b.side + gap }
        })
        .collect()
}

/// The bank's heights above `y_base` (the stacks' bottom edge): the MIMs' lower edge, the outn bus's
/// centre and the outp bar's centre (both `bar_w` wide).
pub struct Heights {
    pub y_mim: Nm,
    pub y_n: Nm,
    pub y_p: Nm,
}

pub fn heights(t: &Tech, placed: &[Placed], y_base: Nm, bar_w: Nm) -> Heights {
    let stack = placed.iter().map(|p| vertical_width(t, p)).max().unwrap_or(0);
    let y_mim = y_base + stack + t.nm("Mim_c");
    let tallest = placed.iter().map(|p| p.side).max().unwrap_or(0);
    let y_n = y_mim + tallest + t.nm("Mim_e") + bar_w / 2;
    let y_p = y_n + bar_w + Metal::TM1.safe_space(t).max(Metal::TM2.safe_space(t));
    Heights { y_mim, y_n, y_p }
}

/// Draw the bank: MIMs, stacks, plates, the outn bus to `lead_n` and the outp bar to `lead_p` (the
/// TopMetal2 leads' rectangles).
pub fn draw(t: &Tech, placed: &[Placed], y_base: Nm, h: &Heights, bar_w: Nm, lead_p: Rect, lead_n: Rect) -> Result<Layout, String> {
    let (tm1, tm2) = (Metal::TM1.drawing(t), Metal::TM2.drawing(t));
    let v = via_rule(t, Metal::TM1);
    let enc = v.enc_below.max(v.enc_above);
    let lw = landing_w(t);
    let mut l = Layout::new();
    let bus = |x0: Nm, x1: Nm, y: Nm| Rect::new(x0, y - bar_w / 2, x1, y - bar_w / 2 + bar_w);
    let (mut a_hi, mut b_lo) = (Nm::MIN, Nm::MAX);
    for p in placed {
        for (x0, is_a) in [(p.a_x0, true), (p.b_x0, false)] {
            let cap = cmim(t, p.side, p.side).map_err(|e| format!("trim bit {}: {e}", p.bit))?;
            l.place(&cap.layout, x0, h.y_mim);
            let cx = x0 + p.side / 2;
            let w = vertical_width(t, p);
            via_stack(t, &mut l, Metal::M3, Metal::M5, Rect::new(cx - w / 2, y_base, cx - w / 2 + w, y_base + w));
            // Metal5 from the stack up into the bottom plate (the stacks are as tall as the widest).
            l.rect(Metal::M5.drawing(t), Rect::new(cx - w / 2, y_base, cx - w / 2 + w, h.y_mim));
            if is_a {
                l.rect(tm1, Rect::new(x0, h.y_mim, x0 + p.side, h.y_p + bar_w / 2));
                a_hi = a_hi.max(x0 + p.side);
            } else {
                let band = bus(cx - lw.max(p.side) / 2, cx - lw.max(p.side) / 2 + lw.max(p.side), h.y_n);
                l.rect(tm1, Rect::new(x0, h.y_mim, x0 + p.side, band.y0));
                l.rect(tm1, band);
                cut_array(t, &mut l, v.layer, band.grow(-enc), v.size, v.space);
                b_lo = b_lo.min(band.x0);
            }
        }
    }
    if placed.is_empty() {
        return Ok(l);
    }
    // outn bus (TopMetal2) from the leftmost B landing into the outn lead.
    let n_bus = bus(b_lo.min(lead_n.x0), b_lo.max(lead_n.x1), h.y_n);
    if n_bus.x0 < lead_p.x1 + Metal::TM2.safe_space(t) && n_bus.x1 > lead_p.x0 {
        return Err("trim: the outn bus would reach the outp lead".into());
    }
    l.rect(tm2, n_bus);
    // outp bar (TopMetal1) from the outp lead to the rightmost A plate, joined to the lead by TopVia2.
    let p_bar = bus(lead_p.x0.min(a_hi), lead_p.x1.max(a_hi), h.y_p);
    l.rect(tm1, p_bar);
    let at = Rect::new(lead_p.x0.max(p_bar.x0), p_bar.y0, lead_p.x1.min(p_bar.x1), p_bar.y1);
    cut_array(t, &mut l, v.layer, at.grow(-enc), v.size, v.space);
    Ok(l)
}
