//! The tank capacitors: two cap_cmim cross-connected between the two tank nodes (top of one on
//! outp, top of the other on outn), so each node sees the same plate mix and the differential
//! capacitance is the sum. Each sits between the two TopMetal2 tank leads: its top plate joins
//! one lead through TopVia2, its bottom plate (Metal5) runs under the other lead to a via stack.

use sg13g2_tech::draw::{cmim, cut_array, via_rule, via_stack, via_stack_min, Metal};
use sg13g2_tech::{Layout, Nm, Rect, Tech};

/// Lead geometry the tank is drawn against: two vertical TopMetal2 leads of width `lead_w`
/// centred at x_left and x_right.
#[derive(Debug, Clone, Copy)]
pub struct Leads {
    pub x_left: Nm,
    pub x_right: Nm,
    pub lead_w: Nm,
}

/// Clearance from a MIM edge to a via stack's TopMetal1: MIM.e, and TopMetal1 spacing to the top plate.
pub fn mim_to_stack(t: &Tech) -> Nm {
    t.nm("Mim_e").max(t.nm("TM1_b"))
}

/// Lead separation needed for a MIM of width w between the leads.
pub fn lead_separation(t: &Tech, w: Nm, lead_w: Nm) -> Nm {
    t.rules.snap_up(lead_w / 2 + w + mim_to_stack(t) + via_stack_min(t, Metal::M5, Metal::TM2) / 2)
}

/// Draw one capacitor of w x l with its MIM's lower edge at y0. `top_on_left` says which lead
/// the top plate joins. Returns the layout and the rectangle it occupies.
pub fn draw_cap(t: &Tech, leads: Leads, w: Nm, l: Nm, y0: Nm, top_on_left: bool) -> Result<(Layout, Rect), String> {
    let cap = cmim(t, w, l)?;
    let stack = via_stack_min(t, Metal::M5, Metal::TM2);
    let (x_top, x_bot) = if top_on_left { (leads.x_left, leads.x_right) } else { (leads.x_right, leads.x_left) };
    // The MIM's edge lines up with the outer edge of its own lead.
    let x0 = if top_on_left { x_top - leads.lead_w / 2 } else { x_top + leads.lead_w / 2 - w };
    let mut lay = Layout::new();
    lay.place(&cap.layout, x0, y0);
    let mim = cap.mim.shift(x0, y0);
    let top = cap.top.shift(x0, y0);
    let bottom = cap.bottom.shift(x0, y0);
    if (x_bot - mim.cx()).abs() - stack / 2 - w / 2 < mim_to_stack(t) {
        return Err(format!("tank: leads {} nm apart are too close for a {w} nm wide MIM", leads.x_right - leads.x_left));
    }
    // Top plate to its lead: a TopVia2 array where the lead crosses the plate.
    let v = via_rule(t, Metal::TM1);
    let enc = v.enc_below.max(v.enc_above);
    let lead_over_top = Rect::new(x_top - leads.lead_w / 2, top.y0, x_top + leads.lead_w / 2, top.y1);
    let overlap = Rect::new(lead_over_top.x0.max(top.x0), top.y0, lead_over_top.x1.min(top.x1), top.y1);
    cut_array(t, &mut lay, v.layer, overlap.grow(-enc), v.size, v.space);
    // Bottom plate to the other lead: Metal5 runs out to a Metal5..TopMetal2 stack under that lead.
    let stack_rect = Rect::centered(x_bot, bottom.cy(), stack, stack);
    via_stack(t, &mut lay, Metal::M5, Metal::TM2, stack_rect);
    let m5 = Metal::M5.drawing(t);
    let strap_h = bottom.h().min(stack);
    let strap = if top_on_left {
        Rect::new(bottom.x1 - stack, bottom.cy() - strap_h / 2, stack_rect.x1, bottom.cy() - strap_h / 2 + strap_h)
    } else {
        Rect::new(stack_rect.x0, bottom.cy() - strap_h / 2, bottom.x0 + stack, bottom.cy() - strap_h / 2 + strap_h)
    };
    lay.rect(m5, strap);
    let extent = lay.bbox().unwrap();
    Ok((lay, extent))
}
