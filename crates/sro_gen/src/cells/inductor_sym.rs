//! Symmetric (interleaved, differential, no centre tap) octagonal spiral on TopMetal2, in the
//! style of the kit's `inductor2` PCell, drawn by our own code, and its centre-line path for the
//! spiral model.
//!
//! # Geometry
//! `turns` concentric octagonal rings (index 0 innermost) with the same half-sizes and 45-degree
//! intercepts as the single-ended drawer ([`super::inductor`]): ring k has the inner flat-to-flat
//! half-size `inner_d/2 + k (w+s)`. Every ring is split into a left and a right half.
//! * Ports: both on the bottom flat of the outer ring; lead A (port 1, x < 0) and lead B (x > 0)
//!   run straight down, a gap of at least `s` apart, to stubs below the IND marker.
//! * Crossover j (j = 0 .. turns-2) joins ring k = turns-1-j with ring k-1, on the top flat for
//!   even j and on the bottom flat for odd j: ring k's left half continues in ring k-1's right half
//!   and ring k's right half in ring k-1's left half. Both branches are Z shapes (a flat, a
//!   45-degree band across the gap, a flat) centred on x = 0, mirror images of each other; one stays
//!   on TopMetal2, the other is TopMetal1 with a TopVia2 array at each end, landing under the ring
//!   halves. Which branch is on TopMetal1 alternates from one crossover to the next, so the two
//!   port halves of the winding each carry about half of the underpasses.
//! * The innermost ring is closed on the flat without a crossover.
//! * The path from port 1: lead A, left half of the outer ring up to the top crossover, the next
//!   ring in, ... the innermost ring round, and back out symmetrically to lead B.
//!
//! Every ring half ends at |x| = `x_r` at a crossover: far enough that the 45-degree TopMetal2
//! band keeps at least `s` from the ring ends of the other branch. TopMetal2 falls into `turns`
//! pieces (one TopMetal1 branch per crossover), so the kit's extractor counts nr_r = turns, and
//! the core's bounding box is the outer flat-to-flat size (d = inner_d), as for
//! [`super::inductor`]. Markers, port pins and texts follow [`super::inductor::draw`].

use super::inductor::{
    check_params, finish, octagon_ring_poly, plan_with_hint, PlanError, octagon_rings, simplify, snap_up, CentreLine, SegKind, Segment, SpiralDrawn,
    SpiralParams,
};
use sg13g2_tech::draw::{cut_array, via_rule, Metal};
use sg13g2_tech::{pt, Layout, Nm, Pt, Rect, Tech};

/// One crossover between ring `k` (outer) and ring `k - 1`.
#[derive(Debug, Clone, Copy)]
struct Crossing {
    k: usize,
    /// +1: top flat, -1: bottom flat.
    sig: Nm,
    /// Side (sign of x) on which the inward path (from port 1) reaches the outer ring.
    a: Nm,
    /// The inward branch (outer side `a` to inner side `-a`) is the TopMetal2 one; else the
    /// outward branch (outer side `-a` to inner side `a`) is.
    tm2_in: bool,
}

#[derive(Debug, Clone)]
struct SymPlan {
    n: usize,
    w: Nm,
    hi: Vec<Nm>,
    ho: Vec<Nm>,
    ci: Vec<Nm>,
    co: Vec<Nm>,
    /// Ring halves end at |x| = x_r on a crossover flat.
    x_r: Nm,
    /// Lead A spans -xq-w..-xq, lead B xq..xq+w.
    xq: Nm,
    /// The 45-degree band of a crossover between rings k and k-1 spans
    /// ho[k-1] + delta <= u - m x <= ho[k-1] + delta + wj (u: distance from the centre outwards
    /// across the flat, m: the side of the branch's outer end).
    delta: Nm,
    wj: Nm,
    /// Via landing length, TopVia2 cuts per landing.
    lp: Nm,
    cuts: usize,
    margin: Nm,
    stub: Nm,
    cross: Vec<Crossing>,
}

impl SymPlan {
    fn marker_bottom(&self) -> Nm {
        -self.ho[self.n - 1] - self.margin
    }
    /// The flat of ring 0 that has no crossover (+1 top, -1 bottom).
    fn join_sig(&self) -> Nm {
        match self.cross.last() {
            Some(c) => -c.sig,
            None => 1,
        }
    }
}

fn plan(t: &Tech, p: &SpiralParams) -> Result<SymPlan, String> {
    plan_with_hint(t, p, plan_at, "symmetric inductor", "the crossovers and their TopVia2 landings on the innermost flats")
}

fn plan_at(t: &Tech, p: &SpiralParams) -> Result<SymPlan, PlanError> {
    check_params(t, p).map_err(PlanError::Bad)?;
    let g = t.rules.grid;
    let (w, s, d) = (p.width, p.space, p.inner_d);
    let n = p.turns as usize;
    let (hi, ho, ci, co) = octagon_rings(g, n, w, s, d);
    let r2 = std::f64::consts::SQRT_2;
    let v = via_rule(t, Metal::TM1);
    let enc = v.enc_below.max(v.enc_above);
    let fit = |span: Nm| ((span - 2 * enc + v.space) / (v.size + v.space)).max(0) as usize;
    let lp = w.max(v.size + 2 * enc);
    let cuts = fit(w) * fit(lp);
    // Band of perpendicular width >= w, centred (to the grid) on the middle of the gap.
    let wj = snap_up(g, w as f64 * r2);
    let delta = (s - wj).div_euclid(2 * g) * g;
    // Perpendicular distance >= s from the band to the corner of the other branch's ring ends:
    // outer ring end at (x_r, hi[k]) from the band's far edge, inner ring end at (-x_r, ho[k-1])
    // from its near edge (both written for m = -1).
    let x_r = snap_up(g, (delta + wj - s).max(-delta) as f64 + s as f64 * r2);
    let xq = snap_up(g, s as f64 / 2.0);
    let cross: Vec<Crossing> = (0..n.saturating_sub(1))
        .map(|j| Crossing {
            k: n - 1 - j,
            sig: if j % 2 == 0 { 1 } else { -1 },
            a: if j % 2 == 0 { -1 } else { 1 },
            tm2_in: j % 2 == 0,
        })
        .collect();
    // Everything at a flat must stay on the straight part of the innermost ring's inner edge there.
    let flat0 = ci[0] - hi[0];
    let need = if n == 1 { xq + w } else { x_r + lp };
    if need + g > flat0 {
        return Err(PlanError::TooSmall);
    }
    if ci[n - 1] - hi[n - 1] < xq + w + g {
        return Err(PlanError::TooSmall);
    }
    let margin = t.nm("TM2_bR");
    let stub = snap_up(2 * g, w as f64);
    Ok(SymPlan { n, w, hi, ho, ci, co, x_r, xq, delta, wj, lp, cuts, margin, stub, cross })
}

fn mirror_x(v: &[Pt]) -> Vec<Pt> {
    v.iter().rev().map(|q| pt(-q.x, q.y)).collect()
}
fn mirror_y(v: &[Pt]) -> Vec<Pt> {
    v.iter().rev().map(|q| pt(q.x, -q.y)).collect()
}

/// The Z-shaped polygon of a crossover branch whose outer end is on side `m`, with flats
/// reaching |x| = `x_end`, on flat `sig`.
fn z_poly(pl: &SymPlan, c: &Crossing, m: Nm, x_end: Nm) -> Vec<Pt> {
    let k = c.k;
    let (hk, ok, hk1, ok1) = (pl.hi[k], pl.ho[k], pl.hi[k - 1], pl.ho[k - 1]);
    let e0 = ok1 + pl.delta;
    let e1 = e0 + pl.wj;
    // Written for m = -1 (outer end left, inner end right) in (x, u).
    let xu = [
        (-x_end, ok),
        (e1 - ok, ok),
        (e1 - ok1, ok1),
        (x_end, ok1),
        (x_end, hk1),
        (e0 - hk1, hk1),
        (e0 - hk, hk),
        (-x_end, hk),
    ];
    let v: Vec<Pt> = xu.iter().map(|&(x, u)| pt(-m * x, c.sig * u)).collect();
    simplify(v)
}

/// Right half of ring k >= 1 (both flats open); the bottom end carries lead B on the outer ring.
fn half_poly(pl: &SymPlan, k: usize, y0: Nm) -> Vec<Pt> {
    let (h, c, ho, co) = (pl.hi[k], pl.ci[k], pl.ho[k], pl.co[k]);
    let (f, fo) = (c - h, co - ho);
    let (xr, xq, w) = (pl.x_r, pl.xq, pl.w);
    let lead = k == pl.n - 1;
    let mut v = vec![pt(if lead { xq } else { xr }, -h)];
    v.extend([pt(f, -h), pt(h, -f), pt(h, f), pt(f, h), pt(xr, h), pt(xr, ho)]);
    v.extend([pt(fo, ho), pt(ho, fo), pt(ho, -fo), pt(fo, -ho)]);
    if lead {
        v.extend([pt(xq + w, -ho), pt(xq + w, y0), pt(xq, y0)]);
    } else {
        v.push(pt(xr, -ho));
    }
    simplify(v)
}

/// Draw the symmetric spiral. Origin: the marker's lower-left corner.
pub fn draw_symmetric(t: &Tech, p: &SpiralParams) -> Result<SpiralDrawn, String> {
    let pl = plan(t, p)?;
    let (n, w) = (pl.n, pl.w);
    let tm2 = t.layer("TopMetal2.drawing");
    let tm1 = t.layer("TopMetal1.drawing");
    let ymb = pl.marker_bottom();
    let y0 = ymb - pl.stub;
    let (xq, xr) = (pl.xq, pl.x_r);
    let mut l = Layout::new();
    // Rings.
    for k in 1..n {
        let right = half_poly(&pl, k, y0);
        l.poly(tm2, mirror_x(&right));
        l.poly(tm2, right);
    }
    let (h0, c0, o0, co0) = (pl.hi[0], pl.ci[0], pl.ho[0], pl.co[0]);
    let ring0 = if n == 1 {
        let left = vec![pt(-xq - w, -o0), pt(-xq - w, y0), pt(-xq, y0), pt(-xq, -h0)];
        let right = vec![pt(xq, -h0), pt(xq, y0), pt(xq + w, y0), pt(xq + w, -o0)];
        octagon_ring_poly(h0, c0, o0, co0, left, right)
    } else {
        let left = vec![pt(-xr, -o0), pt(-xr, -h0)];
        let right = vec![pt(xr, -h0), pt(xr, -o0)];
        let bottom_gap = octagon_ring_poly(h0, c0, o0, co0, left, right);
        if pl.join_sig() == -1 {
            mirror_y(&bottom_gap)
        } else {
            bottom_gap
        }
    };
    l.poly(tm2, ring0);
    // Crossovers.
    let v = via_rule(t, Metal::TM1);
    let enc = v.enc_below.max(v.enc_above);
    for c in &pl.cross {
        let m2 = if c.tm2_in { c.a } else { -c.a };
        let m1 = -m2;
        l.poly(tm2, z_poly(&pl, c, m2, xr));
        l.poly(tm1, z_poly(&pl, c, m1, xr + pl.lp));
        let k = c.k;
        // Landings: outer ring on side m1, inner ring on side -m1.
        let span = |side: Nm| Rect::new(side * xr, 0, side * (xr + pl.lp), 0);
        for (side, lo, hi_) in [(m1, pl.hi[k], pl.ho[k]), (-m1, pl.hi[k - 1], pl.ho[k - 1])] {
            let sx = span(side);
            let pad = Rect::new(sx.x0, c.sig * lo, sx.x1, c.sig * hi_);
            let cnt = cut_array(t, &mut l, v.layer, pad.grow(-enc), v.size, v.space);
            debug_assert_eq!(cnt, pl.cuts);
        }
    }
    let port_a = Rect::new(-xq - w, y0, -xq, ymb);
    let port_b = Rect::new(xq, y0, xq + w, ymb);
    Ok(finish(t, l, pl.ho[n - 1] + pl.margin, ymb, pl.stub, port_a, port_b, 2 * pl.ho[n - 1]))
}

/// Segment collector: drops zero-length metal segments and merges a straight continuation of the
/// previous segment (same metal, same width).
struct Path(Vec<Segment>);

impl Path {
    fn push(&mut self, a: (f64, f64), b: (f64, f64), width: f64, kind: SegKind) {
        let via = matches!(kind, SegKind::TopVia2 { .. });
        if a == b && !via {
            return;
        }
        if !via {
            if let Some(last) = self.0.last_mut() {
                let (ux, uy) = (last.b.0 - last.a.0, last.b.1 - last.a.1);
                let (vx, vy) = (b.0 - a.0, b.1 - a.1);
                if last.kind == kind && last.width == width && last.b == a && ux * vy == uy * vx && ux * vx + uy * vy > 0.0 {
                    last.b = b;
                    return;
                }
            }
        }
        self.0.push(Segment { a, b, width, kind });
    }
    fn extend(&mut self, segs: Vec<Segment>) {
        for s in segs {
            self.push(s.a, s.b, s.width, s.kind);
        }
    }
}

/// Centre-line half-size, 45-degree intercept and diagonal width of ring k.
fn ring_centre(pl: &SymPlan, k: usize) -> (f64, f64, f64) {
    let h = (pl.hi[k] + pl.ho[k]) as f64 / 2.0;
    let cc = (pl.ci[k] + pl.co[k]) as f64 / 2.0;
    let wd = (pl.co[k] - pl.ci[k]) as f64 / std::f64::consts::SQRT_2;
    (h, cc - h, wd)
}

/// Half of ring k on side `side`, from flat `from` (+1 top, -1 bottom) at x = x_from to the
/// other flat at x = x_to, on TopMetal2.
fn half_path(path: &mut Path, pl: &SymPlan, k: usize, side: Nm, from: Nm, x_from: f64, x_to: f64) {
    let (h, f, wd) = ring_centre(pl, k);
    let w = pl.w as f64;
    let sx = side as f64;
    // Bottom to top on side `side`.
    let mut corners = vec![(sx * f, -h), (sx * h, -f), (sx * h, f), (sx * f, h)];
    if from == 1 {
        corners.reverse();
    }
    let fy = from as f64 * h;
    let mut at = (x_from, fy);
    for (i, &q) in corners.iter().enumerate() {
        path.push(at, q, if i % 2 == 1 { wd } else { w }, SegKind::TopMetal2);
        at = q;
    }
    path.push(at, (x_to, -fy), w, SegKind::TopMetal2);
}

/// The centre line of crossover `c`, inward (outer ring to inner ring along the inward branch)
/// or outward (inner ring to outer ring along the other branch).
fn crossing_path(pl: &SymPlan, c: &Crossing, inward: bool) -> Vec<Segment> {
    let k = c.k;
    let w = pl.w as f64;
    let mo = (if inward { c.a } else { -c.a }) as f64;
    let on_tm2 = inward == c.tm2_in;
    let (uo, _, _) = ring_centre(pl, k);
    let (ui, _, _) = ring_centre(pl, k - 1);
    let em = (pl.ho[k - 1] + pl.delta) as f64 + pl.wj as f64 / 2.0;
    let wdz = pl.wj as f64 / std::f64::consts::SQRT_2;
    let sig = c.sig as f64;
    let at = |x: f64, u: f64| (x, sig * u);
    let p1 = at(mo * (uo - em), uo);
    let p2 = at(mo * (ui - em), ui);
    let mut v = Vec::new();
    if on_tm2 {
        let xr = pl.x_r as f64;
        let tm2 = SegKind::TopMetal2;
        v.push(Segment { a: at(mo * xr, uo), b: p1, width: w, kind: tm2 });
        v.push(Segment { a: p1, b: p2, width: wdz, kind: tm2 });
        v.push(Segment { a: p2, b: at(-mo * xr, ui), width: w, kind: tm2 });
    } else {
        let xv = (pl.x_r as f64) + pl.lp as f64 / 2.0;
        let via = SegKind::TopVia2 { cuts: pl.cuts, w: pl.w, l: pl.lp };
        let tm1 = SegKind::TopMetal1;
        let (v0, v3) = (at(mo * xv, uo), at(-mo * xv, ui));
        v.push(Segment { a: v0, b: v0, width: w, kind: via });
        v.push(Segment { a: v0, b: p1, width: w, kind: tm1 });
        v.push(Segment { a: p1, b: p2, width: wdz, kind: tm1 });
        v.push(Segment { a: p2, b: v3, width: w, kind: tm1 });
        v.push(Segment { a: v3, b: v3, width: w, kind: via });
    }
    if !inward {
        v.reverse();
        for s in &mut v {
            std::mem::swap(&mut s.a, &mut s.b);
        }
    }
    v
}

/// The centre-line path of the spiral draw_symmetric() draws, as one connected segment list from
/// port 1 (LA) to port 2 (LB) in draw_symmetric()'s frame: lead A, ring halves and crossovers
/// inwards, the innermost ring round, crossovers and ring halves outwards, lead B. A TopMetal1
/// branch runs between its two via-array centres (a TopVia2 segment at each); the 45-degree
/// pieces carry their drawn width.
pub fn centre_line_symmetric(t: &Tech, p: &SpiralParams) -> Result<CentreLine, String> {
    let pl = plan(t, p)?;
    let n = pl.n;
    let w = pl.w as f64;
    let ymb = pl.marker_bottom() as f64;
    let (uo, _, _) = ring_centre(&pl, n - 1);
    let xa = -(pl.xq as f64 + w / 2.0);
    let xb = pl.xq as f64 + w / 2.0;
    let mut path = Path(Vec::new());
    path.push((xa, ymb), (xa, -uo), w, SegKind::TopMetal2);
    // Current ring half: (ring, side, flat it starts from, x where it starts).
    let (mut ring, mut side, mut from, mut x_from) = (n - 1, -1 as Nm, -1 as Nm, xa);
    for c in &pl.cross {
        let cr = crossing_path(&pl, c, true);
        half_path(&mut path, &pl, ring, side, from, x_from, cr[0].a.0);
        x_from = cr.last().unwrap().b.0;
        path.extend(cr);
        ring = c.k - 1;
        side = -side;
        from = c.sig;
    }
    // Innermost ring: round through its closed flat.
    half_path(&mut path, &pl, ring, side, from, x_from, 0.0);
    side = -side;
    from = -from;
    x_from = 0.0;
    for c in pl.cross.iter().rev() {
        let cr = crossing_path(&pl, c, false);
        half_path(&mut path, &pl, ring, side, from, x_from, cr[0].a.0);
        x_from = cr.last().unwrap().b.0;
        path.extend(cr);
        ring = c.k;
        side = -side;
        from = c.sig;
    }
    half_path(&mut path, &pl, ring, side, from, x_from, xb);
    path.push((xb, -uo), (xb, ymb), w, SegKind::TopMetal2);
    let half = (pl.ho[n - 1] + pl.margin) as f64;
    let mut segs = path.0;
    for sg in &mut segs {
        sg.a = (sg.a.0 + half, sg.a.1 + half);
        sg.b = (sg.b.0 + half, sg.b.1 + half);
    }
    Ok(CentreLine { segments: segs, outer_d: 2 * pl.ho[n - 1], inner_d: 2 * pl.hi[0], centre: (half, half), turns: p.turns })
}

#[cfg(test)]
mod tests {
    use super::*;
    use sg13g2_tech::Geom;

    fn tech() -> Tech {
        Tech::from_env().unwrap_or_else(|e| panic!("{e}: set PDK_ROOT to run the inductor tests"))
    }
    fn l6n2() -> SpiralParams {
        SpiralParams { turns: 4, width: 8000, space: 5500, inner_d: 160000 }
    }
    fn cases() -> Vec<SpiralParams> {
        let mut v = vec![l6n2()];
        for turns in 1..=6 {
            v.push(SpiralParams { turns, width: 8000, space: 5500, inner_d: 160000 });
            v.push(SpiralParams { turns, width: 6000, space: 2500, inner_d: 90000 });
            v.push(SpiralParams { turns, width: 2000, space: 2100, inner_d: 40000 });
        }
        v
    }
    fn polys(l: &Layout, layer: sg13g2_tech::layers::GdsLayer) -> Vec<Vec<Pt>> {
        l.shapes
            .iter()
            .filter(|s| s.layer == layer)
            .map(|s| match &s.geom {
                Geom::Rect(r) => vec![pt(r.x0, r.y0), pt(r.x1, r.y0), pt(r.x1, r.y1), pt(r.x0, r.y1)],
                Geom::Poly(v) => v.clone(),
            })
            .collect()
    }
    fn inside(poly: &[Pt], x: f64, y: f64) -> bool {
        // Even-odd rule; points on the boundary count as inside.
        let n = poly.len();
        let mut c = false;
        for i in 0..n {
            let (a, b) = (poly[i], poly[(i + 1) % n]);
            let (ax, ay, bx, by) = (a.x as f64, a.y as f64, b.x as f64, b.y as f64);
            if seg_dist((x, y), (ax, ay), (bx, by)) < 1e-6 {
                return true;
            }
            if (ay > y) != (by > y) && x < ax + (y - ay) * (bx - ax) / (by - ay) {
                c = !c;
            }
        }
        c
    }
    fn seg_dist(p: (f64, f64), a: (f64, f64), b: (f64, f64)) -> f64 {
        let (dx, dy) = (b.0 - a.0, b.1 - a.1);
        let l2 = dx * dx + dy * dy;
        let t = if l2 == 0.0 { 0.0 } else { (((p.0 - a.0) * dx + (p.1 - a.1) * dy) / l2).clamp(0.0, 1.0) };
        ((p.0 - a.0 - t * dx).powi(2) + (p.1 - a.1 - t * dy).powi(2)).sqrt()
    }
    fn cross(a: (f64, f64), b: (f64, f64), c: (f64, f64), d: (f64, f64)) -> bool {
        let o = |p: (f64, f64), q: (f64, f64), r: (f64, f64)| (q.0 - p.0) * (r.1 - p.1) - (q.1 - p.1) * (r.0 - p.0);
        let (d1, d2, d3, d4) = (o(c, d, a), o(c, d, b), o(a, b, c), o(a, b, d));
        ((d1 > 0.0 && d2 < 0.0) || (d1 < 0.0 && d2 > 0.0)) && ((d3 > 0.0 && d4 < 0.0) || (d3 < 0.0 && d4 > 0.0))
    }
    /// Smallest distance between two polygons' boundaries (0 if they touch, cross or nest).
    fn poly_dist(p: &[Pt], q: &[Pt]) -> f64 {
        let f = |v: Pt| (v.x as f64, v.y as f64);
        let mut d = f64::MAX;
        for i in 0..p.len() {
            let (a, b) = (f(p[i]), f(p[(i + 1) % p.len()]));
            for j in 0..q.len() {
                let (c, e) = (f(q[j]), f(q[(j + 1) % q.len()]));
                if cross(a, b, c, e) {
                    return 0.0;
                }
                d = d.min(seg_dist(a, c, e)).min(seg_dist(b, c, e)).min(seg_dist(c, a, b)).min(seg_dist(e, a, b));
            }
        }
        let (p0, q0) = (f(p[0]), f(q[0]));
        if inside(q, p0.0, p0.1) || inside(p, q0.0, q0.1) {
            return 0.0;
        }
        d
    }

    #[test]
    fn path_is_connected_from_port_to_port() {
        let t = tech();
        for p in cases() {
            let d = draw_symmetric(&t, &p).unwrap();
            let cl = centre_line_symmetric(&t, &p).unwrap();
            let (first, last) = (cl.segments.first().unwrap(), cl.segments.last().unwrap());
            assert_eq!(first.a, (d.port1.cx() as f64, d.port1.y1 as f64), "{p:?}: starts at port 1 on the marker edge");
            assert_eq!(last.b, (d.port2.cx() as f64, d.port2.y1 as f64), "{p:?}: ends at port 2 on the marker edge");
            assert_eq!(d.port1.y1, d.marker.y0);
            assert!(d.port1.x1 < d.port2.x0 && d.port2.x0 - d.port1.x1 >= p.space);
            for w in cl.segments.windows(2) {
                assert_eq!(w[0].b, w[1].a, "{p:?}: gap in the path");
            }
            let n = p.turns as usize;
            let vias = cl.segments.iter().filter(|s| matches!(s.kind, SegKind::TopVia2 { .. })).count();
            assert_eq!(vias, 2 * (n - 1), "{p:?}");
            // The metal changes exactly at the vias.
            let mut metal = SegKind::TopMetal2;
            let mut after_via = false;
            for s in &cl.segments {
                match s.kind {
                    SegKind::TopVia2 { .. } => {
                        assert_eq!(s.a, s.b);
                        after_via = true;
                    }
                    k => {
                        if after_via {
                            assert_ne!(k, metal, "{p:?}: a via between segments of the same metal");
                            metal = k;
                        } else {
                            assert_eq!(k, metal, "{p:?}: metal change without a via");
                        }
                        after_via = false;
                    }
                }
            }
            assert_eq!(metal, SegKind::TopMetal2);
            // Only 0/45/90-degree segments; 45-degree ones at least w wide.
            for s in &cl.segments {
                let (dx, dy) = ((s.b.0 - s.a.0).abs(), (s.b.1 - s.a.1).abs());
                assert!(dx == 0.0 || dy == 0.0 || dx == dy, "{p:?}: {s:?}");
                assert!(s.width >= p.width as f64);
            }
            // Turn count: the path winds n times round the centre (sum of the angle it sweeps).
            let (cx, cy) = cl.centre;
            let mut turn = 0.0;
            for s in &cl.segments {
                let a0 = (s.a.1 - cy).atan2(s.a.0 - cx);
                let a1 = (s.b.1 - cy).atan2(s.b.0 - cx);
                let mut da = a1 - a0;
                while da > std::f64::consts::PI {
                    da -= 2.0 * std::f64::consts::PI;
                }
                while da < -std::f64::consts::PI {
                    da += 2.0 * std::f64::consts::PI;
                }
                turn += da;
            }
            let turns = turn.abs() / (2.0 * std::f64::consts::PI);
            assert!((turns - n as f64).abs() < 0.15, "{p:?}: winds {turns} times");
            // Length: about n turns of the average octagon perimeter.
            let len: f64 = cl.segments.iter().map(|s| ((s.b.0 - s.a.0).powi(2) + (s.b.1 - s.a.1).powi(2)).sqrt()).sum();
            let davg = (cl.outer_d + cl.inner_d) as f64 / 2.0;
            let rough = n as f64 * 8.0 * (std::f64::consts::SQRT_2 - 1.0) * davg;
            assert!((len - rough).abs() / rough < 0.2, "{p:?}: length {len} vs {rough}");
            // Every segment runs on drawn metal of its kind (its middle and both ends).
            let tm2 = polys(&d.layout, t.layer("TopMetal2.drawing"));
            let tm1 = polys(&d.layout, t.layer("TopMetal1.drawing"));
            for s in &cl.segments {
                let on: &[&Vec<Vec<Pt>>] = match s.kind {
                    SegKind::TopMetal2 => &[&tm2],
                    SegKind::TopMetal1 => &[&tm1],
                    SegKind::TopVia2 { .. } => &[&tm1, &tm2],
                };
                for layer in on {
                    for q in [s.a, s.b, ((s.a.0 + s.b.0) / 2.0, (s.a.1 + s.b.1) / 2.0)] {
                        assert!(layer.iter().any(|pg| inside(pg, q.0, q.1)), "{p:?}: {s:?} off its metal at {q:?}");
                    }
                }
            }
            // Each crossover's TopMetal1 branch: a flat, the 45-degree band, a flat.
            let mut pieces: Vec<(i64, i64, i64, i64)> = cl
                .segments
                .iter()
                .filter(|s| s.kind == SegKind::TopMetal1)
                .map(|s| (s.a.0.round() as i64, s.a.1.round() as i64, s.b.0.round() as i64, s.b.1.round() as i64))
                .collect();
            pieces.sort();
            assert_eq!(pieces.len(), 3 * (n - 1));
        }
    }

    #[test]
    fn grid_angles_and_closed_polygons() {
        let t = tech();
        let g = t.rules.grid;
        for p in cases() {
            let d = draw_symmetric(&t, &p).unwrap();
            for sh in &d.layout.shapes {
                let pts: Vec<Pt> = match &sh.geom {
                    Geom::Rect(r) => vec![pt(r.x0, r.y0), pt(r.x1, r.y1)],
                    Geom::Poly(v) => v.clone(),
                };
                for q in &pts {
                    assert!(q.x % g == 0 && q.y % g == 0, "{p:?}: off-grid vertex {q:?}");
                }
                if let Geom::Poly(v) = &sh.geom {
                    assert!(v.len() >= 4);
                    for i in 0..v.len() {
                        let (a, b) = (v[i], v[(i + 1) % v.len()]);
                        let (dx, dy) = ((b.x - a.x).abs(), (b.y - a.y).abs());
                        assert!(dx + dy > 0, "{p:?}: repeated vertex");
                        assert!(dx == 0 || dy == 0 || dx == dy, "{p:?}: non-45 edge {a:?}-{b:?}");
                    }
                    // Simple polygon: no two non-adjacent edges cross.
                    let f = |q: Pt| (q.x as f64, q.y as f64);
                    let n = v.len();
                    for i in 0..n {
                        for j in i + 2..n {
                            if (j + 1) % n == i {
                                continue;
                            }
                            assert!(!cross(f(v[i]), f(v[(i + 1) % n]), f(v[j]), f(v[(j + 1) % n])), "{p:?}: self-crossing");
                        }
                    }
                }
            }
            let tm2 = t.layer("TopMetal2.drawing");
            let core = d.layout.bbox_on(tm2).unwrap();
            assert_eq!(core.w(), d.outer_d);
            let n = p.turns as Nm;
            assert_eq!(core.w() - 2 * (n - 1) * p.space - 2 * n * p.width, p.inner_d);
            assert_eq!(d.extent.y0, d.port1.y0);
            let ind = d.layout.bbox_on(t.layer("IND.drawing")).unwrap();
            assert!(ind.x0 < core.x0 && ind.x1 > core.x1 && ind.y1 > core.y1 && ind.y0 == d.port1.y1);
        }
    }

    #[test]
    fn spaces_between_separate_pieces() {
        let t = tech();
        for p in cases() {
            let d = draw_symmetric(&t, &p).unwrap();
            let n = p.turns as usize;
            let s = p.space as f64;
            for (layer, rule) in [("TopMetal2.drawing", "TM2_b"), ("TopMetal1.drawing", "TM1_b")] {
                let pg = polys(&d.layout, t.layer(layer));
                let mut touching = 0;
                for i in 0..pg.len() {
                    for j in i + 1..pg.len() {
                        let dd = poly_dist(&pg[i], &pg[j]);
                        if dd == 0.0 {
                            touching += 1;
                        } else {
                            assert!(dd >= s - 1e-6 && dd >= t.nm(rule) as f64, "{p:?} {layer}: pieces {i} and {j} {dd} nm apart");
                        }
                    }
                }
                // TopMetal2: each crossover's TopMetal2 branch abuts the two ring halves it joins;
                // nothing else touches.
                let expect = if layer.starts_with("TopMetal2") { 2 * (n - 1) } else { 0 };
                assert_eq!(touching, expect, "{p:?} {layer}");
            }
            // The ring halves' own notches at a crossover (ring end to the band) are covered above;
            // the vias sit inside both metals with the kit's enclosure.
            let v = via_rule(&t, Metal::TM1);
            let tm1 = polys(&d.layout, t.layer("TopMetal1.drawing"));
            let tm2 = polys(&d.layout, t.layer("TopMetal2.drawing"));
            let cuts = polys(&d.layout, v.layer);
            assert!(n == 1 || !cuts.is_empty());
            for c in &cuts {
                let (x0, y0, x1, y1) = (c[0].x as f64, c[0].y as f64, c[2].x as f64, c[2].y as f64);
                assert_eq!((c[2].x - c[0].x, c[2].y - c[0].y), (v.size, v.size));
                let e = v.enc_below.max(v.enc_above) as f64;
                for q in [(x0 - e, y0 - e), (x1 + e, y0 - e), (x1 + e, y1 + e), (x0 - e, y1 + e)] {
                    assert!(tm1.iter().any(|pg| inside(pg, q.0, q.1)) && tm2.iter().any(|pg| inside(pg, q.0, q.1)));
                }
            }
        }
    }

    #[test]
    fn tm2_pieces_and_labels() {
        let t = tech();
        let p = l6n2();
        let d = draw_symmetric(&t, &p).unwrap();
        // LVS nr_r counts the merged TopMetal2 pieces: the ring halves joined through the TopMetal2
        // branches fall into one piece per turn.
        let pg = polys(&d.layout, t.layer("TopMetal2.drawing"));
        let mut parent: Vec<usize> = (0..pg.len()).collect();
        fn find(p: &mut Vec<usize>, i: usize) -> usize {
            if p[i] != i {
                let r = find(p, p[i]);
                p[i] = r;
            }
            p[i]
        }
        for i in 0..pg.len() {
            for j in i + 1..pg.len() {
                if poly_dist(&pg[i], &pg[j]) == 0.0 {
                    let (a, b) = (find(&mut parent, i), find(&mut parent, j));
                    parent[a] = b;
                }
            }
        }
        let mut roots: Vec<usize> = (0..pg.len()).map(|i| find(&mut parent, i)).collect();
        roots.sort();
        roots.dedup();
        assert_eq!(roots.len(), p.turns as usize);
        let texts: Vec<&str> = d.layout.texts.iter().map(|t| t.text.as_str()).collect();
        for name in ["LA", "LB", "inductor2"] {
            assert!(texts.contains(&name));
        }
        // The 4-turn, 8 um / 5.5 um, d 160 um spiral is about 257 um wide (the measured L6n2).
        assert_eq!(d.outer_d, 160000 + 2 * 4 * 8000 + 2 * 3 * 5500);
    }

    #[test]
    fn bad_input_rejected() {
        let t = tech();
        let ok = l6n2();
        assert!(draw_symmetric(&t, &SpiralParams { turns: 0, ..ok }).is_err());
        assert!(draw_symmetric(&t, &SpiralParams { width: t.nm("TM2_a") - 5, ..ok }).unwrap_err().contains("TM2.a"));
        assert!(draw_symmetric(&t, &SpiralParams { inner_d: 20000, ..ok }).unwrap_err().contains("too small"));
        assert!(centre_line_symmetric(&t, &SpiralParams { inner_d: 20000, ..ok }).is_err());
    }
}
