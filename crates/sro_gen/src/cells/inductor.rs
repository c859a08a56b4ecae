//! Single-ended octagonal spiral inductor on TopMetal2, drawn for the kit's LVS `inductor2`
//! extractor, and the project's stated lumped model for it (the kit has no spiral model).
//!
//! # Geometry
//! `turns` concentric octagonal rings on TopMetal2 (ring 1 innermost). Ring k has the inner
//! flat-to-flat half-size `H_i = inner_d/2 + (k-1)(w+s)` and outer half-size `H_o = H_i + w`;
//! horizontal and vertical flats are exact, the 45-degree sides are placed on the 5 nm grid with
//! the width and the gap never below `w` and `s`. Every ring is open on its bottom flat:
//! * lead A (port 1, smaller x) comes up from the marker's bottom edge into the outer ring;
//! * at the right end of its gap each ring k > 1 steps one pitch inwards with a vertical riser;
//! * the innermost ring ends in lead B (port 2), which runs straight down on TopMetal2 across the
//!   bottom flats of rings 2..n; each of those rings dives under lead B on TopMetal1
//!   (TopVia2 arrays on both sides).
//!
//! So TopMetal2 inside the marker falls into exactly `turns` separate pieces, the bounding box of
//! TopMetal2+TopMetal1 inside the marker is the outer flat-to-flat size, and the kit's extractor
//! reports `nr_r = turns` and `d = inner_d` (see [`SpiralParams::cdl_params`]).
//!
//! # Kit LVS facts used (KIT/libs.tech/klayout/tech/lvs/rule_decks)
//! * core = (TopMetal2 + TopMetal1) inside IND.drawing; ports = IND.pin inside the core, touching
//!   the marker edge, named by IND.text `LA` / `LB`; the marker must hold TEXT.drawing `inductor2`.
//! * `nr_r` = number of separate TopMetal2 pieces inside the core (custom_extractor.lvs,
//!   calc_ind_params: `meas_mk.merged.count`).
//! * `d` = (width of the core's bounding box) - 2 (nr_r - 1) s - 2 nr_r w: the box edges touching a
//!   port edge are dropped and so are the two sides touching it; what is left is the top edge.
//! * `w`, `s` = minimum width / space of TopMetal2 in the core (projection metrics).
//! * terminal 1 is the port whose merged polygon has the smallest first point (smaller x).
//! * the third terminal is the p-substrate under the marker: with no substrate tie it is an unnamed
//!   internal net (the schematic must then not list it as a port); with a labelled ptap it is that net.
//!
//! The marker is the outer octagon's bounding box grown by TM2.bR on every side; the port stubs
//! (w x w TopMetal2) hang below its bottom edge. The bottom flats must hold lead A, the risers and
//! the underpasses with their landings, which sets a minimum inner_d that grows with the turn count
//! (w 6 um, s 2.5 um: roughly 59 / 71 / 83 / 95 um for 2 / 3 / 4 / 5 turns); draw() reports it.

use sg13g2_tech::draw::{cut_array, via_rule, Metal};
use sg13g2_tech::{pt, Layout, Nm, Pt, Rect, Tech};

/// Spiral parameters (nm). `inner_d` is the inner flat-to-flat diameter, as the kit's LVS reports `d`.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct SpiralParams {
    pub turns: u32,
    pub width: Nm,
    pub space: Nm,
    pub inner_d: Nm,
}

/// A drawn spiral: layout in its own frame (marker's lower-left corner at the origin).
#[derive(Debug, Clone)]
pub struct SpiralDrawn {
    pub layout: Layout,
    /// TopMetal2 stub just below the marker where the cell connects: port 1 (smaller x, LVS terminal 1, `LA`).
    pub port1: Rect,
    /// Port 2 (`LB`), on the same (bottom) edge.
    pub port2: Rect,
    /// The IND.drawing rectangle (read by examples/inductor_alone).
    #[allow(dead_code)]
    pub marker: Rect,
    /// Bounding box of everything drawn (marker plus the port stubs).
    pub extent: Rect,
    /// Outer flat-to-flat size of the spiral (nm) (read by examples/inductor_alone).
    #[allow(dead_code)]
    pub outer_d: Nm,
}

pub(crate) fn um_str(v: Nm) -> String {
    let s = format!("{:.3}", v as f64 / 1000.0);
    let s = s.trim_end_matches('0').trim_end_matches('.');
    format!("{s}u")
}

impl SpiralParams {
    /// The instance parameters the kit's LVS compares, for an `L... p1 p2 sub inductor ...` card:
    /// `w=..u s=..u d=..u nr_r=..` (w, s, d within 5 %, nr_r exactly). With this drawer the
    /// extractor measures exactly the drawn width, space, inner diameter and turn count.
    pub fn cdl_params(&self) -> String {
        format!("w={} s={} d={} nr_r={}", um_str(self.width), um_str(self.space), um_str(self.inner_d), self.turns)
    }
}

pub(crate) fn snap_up(g: Nm, v: f64) -> Nm {
    ((v / g as f64) - 1e-9).ceil() as Nm * g
}
pub(crate) fn snap(g: Nm, v: f64) -> Nm {
    (v / g as f64).round() as Nm * g
}

/// Everything draw() and the model need, in the spiral's centred frame (octagon centre at 0,0).
#[derive(Debug, Clone)]
struct Plan {
    n: usize,
    w: Nm,
    s: Nm,
    /// Per ring (index 0 = innermost): inner / outer flat half-sizes and 45-degree intercepts
    /// (the diagonal sides lie on |x| + |y| = c).
    hi: Vec<Nm>,
    ho: Vec<Nm>,
    ci: Vec<Nm>,
    co: Vec<Nm>,
    /// Riser from ring k up to ring k-1 (k >= 1): xj[k] - w <= x <= xj[k].
    xj: Vec<Nm>,
    /// Lead A spans xa..xa+w, lead B xb..xb+w.
    xa: Nm,
    xb: Nm,
    /// Via landing length on each side of an underpass.
    lp: Nm,
    /// TopVia2 cuts per landing.
    cuts: usize,
    /// Marker margin around the outer octagon, port stub length, IND.pin half height.
    margin: Nm,
    stub: Nm,
}

impl Plan {
    fn marker_bottom(&self) -> Nm {
        -self.ho[self.n - 1] - self.margin
    }
    fn underpass(&self, k: usize) -> Rect {
        Rect::new(self.xb - self.s - self.lp, -self.ho[k], self.xb + self.w + self.s + self.lp, -self.hi[k])
    }
}

pub(crate) enum PlanError {
    Bad(String),
    TooSmall,
}

/// Run a spiral planner; when the inner diameter is too small for what sits on the flats, say so
/// with the smallest inner diameter that fits (searched on the 2-grid step, up to 1 mm more).
pub(crate) fn plan_with_hint<P>(
    t: &Tech,
    p: &SpiralParams,
    plan_at: impl Fn(&Tech, &SpiralParams) -> Result<P, PlanError>,
    who: &str,
    what: &str,
) -> Result<P, String> {
    match plan_at(t, p) {
        Ok(pl) => Ok(pl),
        Err(PlanError::Bad(e)) => Err(e),
        Err(PlanError::TooSmall) => {
            let mut q = *p;
            let step = 2 * t.rules.grid;
            let found = loop {
                q.inner_d += step;
                match plan_at(t, &q) {
                    Ok(_) => break Some(q.inner_d),
                    Err(PlanError::TooSmall) if q.inner_d < p.inner_d + 1_000_000 => continue,
                    _ => break None,
                }
            };
            let hint = found.map(|d| format!("the smallest inner_d that fits is {d} nm")).unwrap_or_default();
            Err(format!(
                "{who}: inner_d {} nm is too small for {what} of {} turn(s) (w {}, s {}); {hint}",
                p.inner_d, p.turns, p.width, p.space
            ))
        }
    }
}

fn plan(t: &Tech, p: &SpiralParams) -> Result<Plan, String> {
    plan_with_hint(t, p, plan_at, "inductor", "the leads, risers and TopMetal1 underpasses on the bottom flats")
}

/// The parameter checks every octagon drawer shares (grid, TM2/TM1 width and space rules,
/// a TopVia2 cut across the line width, positive inner diameter).
pub(crate) fn check_params(t: &Tech, p: &SpiralParams) -> Result<(), String> {
    let g = t.rules.grid;
    let (w, s, d) = (p.width, p.space, p.inner_d);
    if p.turns == 0 {
        return Err("inductor: turns must be at least 1".into());
    }
    if w % g != 0 || s % g != 0 || d % (2 * g) != 0 {
        return Err(format!(
            "inductor: width {w} nm and space {s} nm must be on the {g} nm grid and inner_d {d} nm on a {} nm step \
             (the octagon centre must sit on the grid)",
            2 * g
        ));
    }
    if w < t.nm("TM2_a") {
        return Err(format!("inductor: width {w} nm is below TM2.a = {} nm", t.nm("TM2_a")));
    }
    if w < t.nm("TM1_a") {
        return Err(format!(
            "inductor: width {w} nm is below TM1.a = {} nm (the underpasses have the line width)",
            t.nm("TM1_a")
        ));
    }
    if s < t.nm("TM2_b") || s < t.nm("TM1_b") {
        return Err(format!(
            "inductor: space {s} nm is below TM2.b = {} nm / TM1.b = {} nm",
            t.nm("TM2_b"),
            t.nm("TM1_b")
        ));
    }
    let v = via_rule(t, Metal::TM1);
    let enc = v.enc_below.max(v.enc_above);
    let fit = |span: Nm| ((span - 2 * enc + v.space) / (v.size + v.space)).max(0) as usize;
    if fit(w) == 0 {
        return Err(format!("inductor: width {w} nm cannot hold a TopVia2 cut with its enclosure"));
    }
    if d <= 0 {
        return Err("inductor: inner_d must be positive".into());
    }
    Ok(())
}

/// Concentric octagonal rings (index 0 innermost): inner / outer flat half-sizes and 45-degree
/// intercepts (the diagonal sides lie on |x| + |y| = c), on the grid, width and gap never below
/// `w` and `s`. Returns (hi, ho, ci, co).
pub(crate) fn octagon_rings(g: Nm, n: usize, w: Nm, s: Nm, d: Nm) -> (Vec<Nm>, Vec<Nm>, Vec<Nm>, Vec<Nm>) {
    let r2 = std::f64::consts::SQRT_2;
    let wj = snap_up(g, w as f64 * r2);
    let sj = snap_up(g, s as f64 * r2);
    let (mut hi, mut ho, mut ci, mut co) = (vec![], vec![], vec![], vec![]);
    for k in 0..n {
        let h_in = d / 2 + k as Nm * (w + s);
        let h_out = h_in + w;
        let c_in = match k {
            0 => snap(g, h_in as f64 * r2),
            _ => snap(g, h_in as f64 * r2).max(co[k - 1] + sj),
        };
        let c_out = snap(g, h_out as f64 * r2).max(c_in + wj);
        hi.push(h_in);
        ho.push(h_out);
        ci.push(c_in);
        co.push(c_out);
    }
    (hi, ho, ci, co)
}

fn plan_at(t: &Tech, p: &SpiralParams) -> Result<Plan, PlanError> {
    let g = t.rules.grid;
    let (w, s, d) = (p.width, p.space, p.inner_d);
    check_params(t, p).map_err(PlanError::Bad)?;
    let v = via_rule(t, Metal::TM1);
    let enc = v.enc_below.max(v.enc_above);
    let fit = |span: Nm| ((span - 2 * enc + v.space) / (v.size + v.space)).max(0) as usize;
    let n = p.turns as usize;
    let (hi, ho, ci, co) = octagon_rings(g, n, w, s, d);
    // Landings two line widths long: twice the TopVia2 cuts of a w x w landing, half the via resistance.
    let lp = (2 * w).max(v.size + 2 * enc);
    let cuts = fit(w) * fit(lp);
    // Positions with lead A at x = 0; the whole set is shifted sideways afterwards.
    let mut xj = vec![0; n];
    let xb;
    if n == 1 {
        xb = w + s;
    } else {
        // Outer riser s to the right of lead A; each inner riser one pitch further right.
        xj[n - 1] = 2 * w + s;
        for k in (1..n - 1).rev() {
            xj[k] = xj[k + 1] + w + s;
        }
        // Ring 2's landing (riser included) holds lp, then s, before lead B.
        xb = xj[1] - w + lp + s;
    }
    // Leftmost and rightmost feature on each ring's bottom flat; all must stay on the flat.
    let (mut lo, mut hi_lim) = (Nm::MIN, Nm::MAX);
    for k in 0..n {
        let left = if k == n - 1 { 0 } else { xj[k + 1] - w };
        let right = if k == 0 || n == 1 { xb + w } else { xb + w + s + lp };
        let flat = ci[k] - hi[k]; // inner (shorter) flat half-length
        lo = lo.max(-flat + g - left);
        hi_lim = hi_lim.min(flat - g - right);
    }
    if lo > hi_lim {
        return Err(PlanError::TooSmall);
    }
    let x0 = ((lo + hi_lim) / 2).div_euclid(g) * g;
    for j in xj.iter_mut().skip(1) {
        *j += x0;
    }
    let margin = t.nm("TM2_bR");
    let stub = snap_up(2 * g, w as f64);
    Ok(Plan { n, w, s, hi, ho, ci, co, xj, xa: x0, xb: xb + x0, lp, cuts, margin, stub })
}

/// One TopMetal2 polygon: ring k with the given ends on its bottom flat. `left` runs from the
/// ring's outer (lower) edge to its inner (upper) edge at the left end of the gap; `right` from
/// the inner edge down to the outer edge at the right end. The result is counter-clockwise.
fn ring_poly(pl: &Plan, k: usize, left: Vec<Pt>, right: Vec<Pt>) -> Vec<Pt> {
    octagon_ring_poly(pl.hi[k], pl.ci[k], pl.ho[k], pl.co[k], left, right)
}

/// [`ring_poly`] for a ring given by its inner / outer half-sizes `h`, `ho` and intercepts `c`, `co`.
pub(crate) fn octagon_ring_poly(h: Nm, c: Nm, ho: Nm, co: Nm, left: Vec<Pt>, right: Vec<Pt>) -> Vec<Pt> {
    let f = c - h;
    let fo = co - ho;
    let mut v = left;
    // Inner boundary, clockwise from the bottom-left of the flat.
    v.extend([pt(-f, -h), pt(-h, -f), pt(-h, f), pt(-f, h), pt(f, h), pt(h, f), pt(h, -f), pt(f, -h)]);
    v.extend(right);
    // Outer boundary, counter-clockwise from the bottom-right.
    v.extend([pt(fo, -ho), pt(ho, -fo), pt(ho, fo), pt(fo, ho), pt(-fo, ho), pt(-ho, fo), pt(-ho, -fo), pt(-fo, -ho)]);
    simplify(v)
}

/// Drop repeated vertices and vertices in the middle of a straight edge.
pub(crate) fn simplify(mut v: Vec<Pt>) -> Vec<Pt> {
    loop {
        let n = v.len();
        let drop = (0..n).find(|&i| {
            let (a, b, c) = (v[(i + n - 1) % n], v[i], v[(i + 1) % n]);
            b == a || (b.x - a.x) * (c.y - b.y) == (b.y - a.y) * (c.x - b.x)
        });
        match drop {
            Some(i) if n > 3 => {
                v.remove(i);
            }
            _ => return v,
        }
    }
}

/// Draw the spiral. Origin: the marker's lower-left corner.
pub fn draw(t: &Tech, p: &SpiralParams) -> Result<SpiralDrawn, String> {
    let pl = plan(t, p)?;
    let (n, w, s) = (pl.n, pl.w, pl.s);
    let tm2 = t.layer("TopMetal2.drawing");
    let tm1 = t.layer("TopMetal1.drawing");
    let ymb = pl.marker_bottom();
    let y0 = ymb - pl.stub; // bottom of the port stubs
    let (xa, xb) = (pl.xa, pl.xb);
    let mut l = Layout::new();
    for k in 0..n {
        let left = if k == n - 1 {
            // Lead A joins the outer ring.
            vec![pt(xa, -pl.ho[k]), pt(xa, y0), pt(xa + w, y0), pt(xa + w, -pl.hi[k])]
        } else {
            // Riser from ring k+1, carrying ring k+1's landing left of lead B.
            let j = pl.xj[k + 1];
            let (ho1, hi1) = (pl.ho[k + 1], pl.hi[k + 1]);
            vec![
                pt(j - w, -pl.ho[k]),
                pt(j - w, -ho1),
                pt(xb - s, -ho1),
                pt(xb - s, -hi1),
                pt(j, -hi1),
                pt(j, -pl.hi[k]),
            ]
        };
        let right = if k == 0 {
            // The innermost ring ends in lead B.
            vec![pt(xb, -pl.hi[0]), pt(xb, y0), pt(xb + w, y0), pt(xb + w, -pl.ho[0])]
        } else {
            let x = xb + w + s;
            vec![pt(x, -pl.hi[k]), pt(x, -pl.ho[k])]
        };
        l.poly(tm2, ring_poly(&pl, k, left, right));
    }
    let v = via_rule(t, Metal::TM1);
    let enc = v.enc_below.max(v.enc_above);
    for k in 1..n {
        let u = pl.underpass(k);
        l.rect(tm1, u);
        let pads = [Rect::new(u.x0, u.y0, u.x0 + pl.lp, u.y1), Rect::new(u.x1 - pl.lp, u.y0, u.x1, u.y1)];
        for pad in pads {
            let cnt = cut_array(t, &mut l, v.layer, pad.grow(-enc), v.size, v.space);
            debug_assert_eq!(cnt, pl.cuts);
        }
    }
    let port_a = Rect::new(xa, y0, xa + w, ymb);
    let port_b = Rect::new(xb, y0, xb + w, ymb);
    Ok(finish(t, l, pl.ho[n - 1] + pl.margin, ymb, pl.stub, port_a, port_b, 2 * pl.ho[n - 1]))
}

/// The part every octagon drawer shares once its metal is drawn (centred frame): the IND marker
/// (half-size `half`), the IND.pin boxes and LA/LB texts on the port stubs at the marker's bottom
/// edge `ymb`, the `inductor2` text, and the move of the marker's lower-left corner to the origin.
#[allow(clippy::too_many_arguments)]
pub(crate) fn finish(t: &Tech, mut l: Layout, half: Nm, ymb: Nm, stub: Nm, port_a: Rect, port_b: Rect, outer_d: Nm) -> SpiralDrawn {
    let marker_c = Rect::new(-half, -half, half, half);
    l.rect(t.layer("IND.drawing"), marker_c);
    let dp = stub / 2 / t.rules.grid * t.rules.grid;
    for (r, name) in [(port_a, "LA"), (port_b, "LB")] {
        let pin = Rect::new(r.x0, ymb - dp, r.x1, ymb + dp);
        l.rect(t.layer("IND.pin"), pin);
        l.text(t.layer("IND.text"), name, pt(pin.cx(), ymb));
    }
    l.text(t.layer("TEXT.drawing"), "inductor2", pt(0, 0));
    let (dx, dy) = (half, half);
    let layout = l.transformed(|q| pt(q.x + dx, q.y + dy));
    let sh = |r: Rect| r.shift(dx, dy);
    let extent = layout.bbox().expect("spiral drew nothing");
    SpiralDrawn { layout, port1: sh(port_a), port2: sh(port_b), marker: sh(marker_c), extent, outer_d }
}

/// What a centre-line segment of the drawn spiral is made of.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum SegKind {
    TopMetal2,
    TopMetal1,
    /// A TopVia2 array of `cuts` cuts covering `w` x `l` nm, from the metal of the previous segment
    /// to the metal of the next one (a and b are the same point in plan view).
    TopVia2 { cuts: usize, w: Nm, l: Nm },
}

/// One straight piece of the drawn conductor path, in the drawing's frame (nm): current runs from
/// `a` to `b`; `width` is the drawn width across it.
#[derive(Debug, Clone, PartialEq)]
pub struct Segment {
    pub a: (f64, f64),
    pub b: (f64, f64),
    pub width: f64,
    pub kind: SegKind,
}

/// The drawn spiral as the model sees it: the conductor path from port 1 (LA) to port 2 (LB),
/// segment by segment along the centre lines of the drawn polygons, in draw()'s frame.
#[derive(Debug, Clone)]
pub struct CentreLine {
    pub segments: Vec<Segment>,
    /// Outer and inner flat-to-flat sizes (nm), and the octagon's centre in draw()'s frame (the
    /// tests wind the path around it).
    pub outer_d: Nm,
    pub inner_d: Nm,
    #[cfg_attr(not(test), allow(dead_code))]
    pub centre: (f64, f64),
    pub turns: u32,
}

/// The centre-line path of the spiral draw() draws, from the same plan: lead A up to the outer
/// ring; each ring clockwise from the left end of its gap round to the right end, on TopMetal2
/// except where it dives under lead B (via array, TopMetal1 between the via-array centres, via
/// array); the riser to the next ring in; the innermost ring into lead B and down to the marker
/// edge. The 45-degree sides carry the drawn diagonal width (co - ci)/sqrt 2.
pub fn centre_line(t: &Tech, p: &SpiralParams) -> Result<CentreLine, String> {
    let pl = plan(t, p)?;
    let (n, w, s) = (pl.n, pl.w as f64, pl.s as f64);
    let r2 = std::f64::consts::SQRT_2;
    let ymb = pl.marker_bottom() as f64;
    let hc: Vec<f64> = (0..n).map(|k| (pl.hi[k] + pl.ho[k]) as f64 / 2.0).collect();
    let mut segs: Vec<Segment> = Vec::new();
    let mut push = |a: (f64, f64), b: (f64, f64), width: f64, kind: SegKind| {
        if a != b || matches!(kind, SegKind::TopVia2 { .. }) {
            segs.push(Segment { a, b, width, kind });
        }
    };
    let tm2 = SegKind::TopMetal2;
    let xa = pl.xa as f64 + w / 2.0;
    let xb = pl.xb as f64 + w / 2.0;
    push((xa, ymb), (xa, -hc[n - 1]), w, tm2);
    for k in (0..n).rev() {
        let h = hc[k];
        let cc = (pl.ci[k] + pl.co[k]) as f64 / 2.0;
        let f = cc - h;
        let wd = (pl.co[k] - pl.ci[k]) as f64 / r2;
        let x_left = if k == n - 1 { xa } else { pl.xj[k + 1] as f64 - w / 2.0 };
        let corners = [(-f, -h), (-h, -f), (-h, f), (-f, h), (f, h), (h, f), (h, -f), (f, -h)];
        let mut at = (x_left, -h);
        for (i, &q) in corners.iter().enumerate() {
            // Odd corners end a diagonal (from the previous corner); even ones end a flat.
            let width = if i % 2 == 1 { wd } else { w };
            push(at, q, width, tm2);
            at = q;
        }
        if k == 0 {
            push(at, (xb, -h), w, tm2);
            push((xb, -h), (xb, ymb), w, tm2);
        } else {
            let u = pl.underpass(k);
            let (xr, xl) = (u.x1 as f64 - pl.lp as f64 / 2.0, u.x0 as f64 + pl.lp as f64 / 2.0);
            let via = SegKind::TopVia2 { cuts: pl.cuts, w: pl.w, l: pl.lp };
            let x_right = pl.xj[k] as f64 - w / 2.0;
            push(at, (xr, -h), w, tm2);
            push((xr, -h), (xr, -h), w, via);
            push((xr, -h), (xl, -h), w, SegKind::TopMetal1);
            push((xl, -h), (xl, -h), w, via);
            push((xl, -h), (x_right, -h), w, tm2);
            push((x_right, -h), (x_right, -hc[k - 1]), w, tm2);
        }
    }
    let _ = s;
    // Into draw()'s frame: the marker's lower-left corner at the origin.
    let half = (pl.ho[n - 1] + pl.margin) as f64;
    for sg in &mut segs {
        sg.a = (sg.a.0 + half, sg.a.1 + half);
        sg.b = (sg.b.0 + half, sg.b.1 + half);
    }
    Ok(CentreLine { segments: segs, outer_d: 2 * pl.ho[n - 1], inner_d: 2 * pl.hi[0], centre: (half, half), turns: p.turns })
}

/// The Mohan et al. current-sheet inductance of the drawn octagon (the printed second method):
/// S. S. Mohan, M. del Mar Hershenson, S. P. Boyd, T. H. Lee, "Simple accurate expressions for
/// planar spiral inductances", IEEE JSSC 34(10), 1999, eq. (3), octagon c1..c4 = 1.07, 2.29, 0, 0.19:
/// `L = mu0 n^2 d_avg c1 / 2 (ln(c2/rho) + c3 rho + c4 rho^2)`, d_avg and rho = fill ratio from the
/// drawn outer and inner flat-to-flat sizes.
pub fn current_sheet_l(t: &Tech, p: &SpiralParams) -> Result<f64, String> {
    let pl = plan(t, p)?;
    Ok(current_sheet_l_of(pl.n, 2 * pl.ho[pl.n - 1], 2 * pl.hi[0]))
}

/// [`current_sheet_l`] from the turn count and the drawn outer / inner flat-to-flat sizes (nm).
pub(crate) fn current_sheet_l_of(n: usize, outer_d: Nm, inner_d: Nm) -> f64 {
    let d_out = outer_d as f64 * 1e-9;
    let d_in = inner_d as f64 * 1e-9;
    let d_avg = (d_out + d_in) / 2.0;
    let fill = (d_out - d_in) / (d_out + d_in);
    let nf = n as f64;
    let mu0 = 4.0e-7 * std::f64::consts::PI;
    mu0 * nf * nf * d_avg * 1.07 / 2.0 * ((2.29 / fill).ln() + 0.19 * fill * fill)
}

#[cfg(test)]
mod tests {
    use super::*;
    use sg13g2_tech::Geom;

    fn tech() -> Tech {
        Tech::from_env().unwrap_or_else(|e| panic!("{e}: set PDK_ROOT to run the inductor tests"))
    }
    fn reference() -> SpiralParams {
        SpiralParams { turns: 3, width: 6000, space: 2500, inner_d: 110000 }
    }

    #[test]
    fn current_sheet_matches_modified_wheeler() {
        let t = tech();
        let p = reference();
        // Hand computation, modified Wheeler (Mohan 1999 eq. 1), octagon K1 = 2.25, K2 = 3.55,
        // diameters from the parameters alone: d_out = d_in + 2 n w + 2 (n-1) s.
        let mu0 = 4.0e-7 * std::f64::consts::PI;
        let (n, w, s, din) = (3.0, 6e-6, 2.5e-6, 110e-6);
        let dout = din + 2.0 * n * w + 2.0 * (n - 1.0) * s; // 156 um
        let davg = (dout + din) / 2.0;
        let rho = (dout - din) / (dout + din);
        let l_wheeler = 2.25 * mu0 * n * n * davg / (1.0 + 3.55 * rho);
        let l = current_sheet_l(&t, &p).unwrap();
        assert!((l - l_wheeler).abs() / l_wheeler < 0.10, "L {} nH vs Wheeler {} nH", l * 1e9, l_wheeler * 1e9);
        let cl = centre_line(&t, &p).unwrap();
        assert_eq!(cl.outer_d as f64 * 1e-9, dout);
    }

    #[test]
    fn centre_line_is_one_connected_path_from_port_to_port() {
        let t = tech();
        for turns in 1..=5 {
            let p = SpiralParams { turns, width: 6000, space: 2500, inner_d: 130000 };
            let d = draw(&t, &p).unwrap();
            let cl = centre_line(&t, &p).unwrap();
            let first = cl.segments.first().unwrap();
            let last = cl.segments.last().unwrap();
            assert_eq!(first.a, (d.port1.cx() as f64, d.port1.y1 as f64), "starts at port 1 on the marker edge");
            assert_eq!(last.b, (d.port2.cx() as f64, d.port2.y1 as f64), "ends at port 2 on the marker edge");
            for w in cl.segments.windows(2) {
                assert_eq!(w[0].b, w[1].a, "gap in the path ({turns} turns)");
            }
            let vias = cl.segments.iter().filter(|s| matches!(s.kind, SegKind::TopVia2 { .. })).count();
            assert_eq!(vias, 2 * (turns as usize - 1));
            // Path length: about n turns of the average octagon perimeter (8 tan(22.5) d_avg).
            let len: f64 = cl.segments.iter().map(|s| ((s.b.0 - s.a.0).powi(2) + (s.b.1 - s.a.1).powi(2)).sqrt()).sum();
            let davg = (cl.outer_d + cl.inner_d) as f64 / 2.0;
            let rough = turns as f64 * 8.0 * (std::f64::consts::SQRT_2 - 1.0) * davg;
            assert!((len - rough).abs() / rough < 0.2, "{turns} turns: length {len} vs {rough}");
            // Every segment lies on drawn metal: its midpoint is inside the marker.
            for sg in &cl.segments {
                let (mx, my) = ((sg.a.0 + sg.b.0) / 2.0, (sg.a.1 + sg.b.1) / 2.0);
                assert!(mx > d.marker.x0 as f64 && mx < d.marker.x1 as f64 && my >= d.marker.y0 as f64 && my < d.marker.y1 as f64);
            }
        }
    }

    #[test]
    fn ports_on_bottom_edge_and_grid() {
        let t = tech();
        let g = t.rules.grid;
        for turns in 1..=4 {
            let p = SpiralParams { turns, width: 6000, space: 2500, inner_d: 120000 };
            let d = draw(&t, &p).unwrap();
            assert_eq!(d.port1.y1, d.marker.y0);
            assert_eq!(d.port2.y1, d.marker.y0);
            assert!(d.port1.x1 < d.port2.x0, "port1 must be left of port2");
            assert!(d.port1.x0 > d.marker.x0 && d.port2.x1 < d.marker.x1);
            assert_eq!(d.extent.y0, d.port1.y0);
            for sh in &d.layout.shapes {
                let pts: Vec<Pt> = match &sh.geom {
                    Geom::Rect(r) => vec![pt(r.x0, r.y0), pt(r.x1, r.y1)],
                    Geom::Poly(v) => v.clone(),
                };
                for q in &pts {
                    assert!(q.x % g == 0 && q.y % g == 0, "off-grid vertex {q:?}");
                }
                if let Geom::Poly(v) = &sh.geom {
                    // Only 0/45/90-degree edges, no zero-length edges.
                    for i in 0..v.len() {
                        let (a, b) = (v[i], v[(i + 1) % v.len()]);
                        let (dx, dy) = ((b.x - a.x).abs(), (b.y - a.y).abs());
                        assert!(dx + dy > 0, "repeated vertex in turn {turns}");
                        assert!(dx == 0 || dy == 0 || dx == dy, "non-45 edge {a:?}-{b:?}");
                    }
                }
            }
            // TopMetal2 pieces in the marker: one per turn (what LVS reports as nr_r).
            let tm2 = t.layer("TopMetal2.drawing");
            assert_eq!(d.layout.shapes.iter().filter(|s| s.layer == tm2).count(), turns as usize);
            // LVS d: width of the core's bounding box minus 2(n-1)s + 2nw.
            let core = d.layout.bbox_on(tm2).unwrap();
            let n = turns as Nm;
            assert_eq!(core.w() - 2 * (n - 1) * p.space - 2 * n * p.width, p.inner_d);
            assert_eq!(core.w(), d.outer_d);
        }
    }

    #[test]
    fn bad_input_rejected() {
        let t = tech();
        let ok = SpiralParams { turns: 2, width: 6000, space: 2500, inner_d: 100000 };
        assert!(draw(&t, &ok).is_ok());
        assert!(draw(&t, &SpiralParams { turns: 0, ..ok }).unwrap_err().contains("turns"));
        assert!(draw(&t, &SpiralParams { width: t.nm("TM2_a") - 5, ..ok }).unwrap_err().contains("TM2.a"));
        assert!(draw(&t, &SpiralParams { space: t.nm("TM2_b") - 5, ..ok }).unwrap_err().contains("TM2.b"));
        assert!(draw(&t, &SpiralParams { inner_d: 20000, ..ok }).unwrap_err().contains("too small"));
        assert!(draw(&t, &SpiralParams { width: 6002, ..ok }).is_err());
        assert!(centre_line(&t, &SpiralParams { turns: 0, ..ok }).is_err());
    }

    #[test]
    fn cdl_params_text() {
        let p = SpiralParams { turns: 2, width: 6000, space: 2500, inner_d: 75480 };
        assert_eq!(p.cdl_params(), "w=6u s=2.5u d=75.48u nr_r=2");
    }
}
