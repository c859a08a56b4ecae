//! The spiral model: computed from the drawn centre-line segments of whatever spirals a cell
//! places (one spiral alone, or the tank's two side by side), at a metal corner and temperature.
//!
//! * Conductors (peec.rs): partial self and mutual inductances of finite-thickness bars
//!   (Greenhouse's sum over segments with Ruehli / Grover bar formulas), leads, risers, TopMetal1
//!   underpasses and TopVia2 arrays included; R and L versus frequency from a filament split.
//! * Metal resistance: sheet resistance of the corner (process spec min / target / max) times
//!   `1 + TC1 (T - 27 C)` (process spec TC1 of each top metal; the vias take TopMetal2's TC1,
//!   the spec gives none for them).
//! * Capacitance (this file), per unit length of a bar, with h the height of its bottom over the
//!   substrate, eps_r the ITF dielectrics below it, as coupled microstrip lines over the
//!   substrate (the textbook closed forms: Hammerstad & Jensen for the single line, Garg & Bahl,
//!   "Characteristics of coupled microstriplines", IEEE MTT 27(7), 1979, for the pair):
//!   - single line: C = sqrt(eps_eff)/(c Z0) = C_p + 2 C_f, C_p = eps w/h (plate), C_f the fringe
//!     of one edge, with the line's thickness t as Hammerstad & Jensen's extra width
//!     dw = t/pi (1 + ln(2h/t));
//!   - an edge facing a neighbouring turn (gap s) gives up C_f for the even-mode fringe
//!     C_f' = C_f / (1 + A (h/s) tanh(8 s/h)) sqrt(eps_r/eps_eff), A = exp(-0.1 exp(2.33 - 2.53 w/h));
//!   - the pair's mutual capacitance C_m = (C_odd - C_even)/2 = (C_ga + C_gd - C_f')/2 plus the
//!     sidewall plate eps t/s of the finite thickness (the gaps are filled with oxide), with
//!     C_ga = eps0 eps_up K(k')/K(k), k = s/(s + 2w), eps_up the series permittivity of the
//!     first s/2 over the lines (passivation oxide and nitride of the process spec, then air), and
//!     C_gd = eps/pi ln coth(pi s/4h) + 0.65 C_f (0.02 sqrt(eps_r)/(s/h) + 1 - eps_r^-2);
//!   - where a TopMetal1 underpass crosses a TopMetal2 lead: the overlap grown by the gap on each
//!     side, `eps (w1+g)(w2+g)/g`.
//!   Capacitances sit at the bar ends (linear weights along the bars).
//! * Substrate (process spec: epi over bulk): the spiral's footprint (its outer octagon) as a
//!   disc of equal area, radius r, on the bulk: spreading resistance `rho_bulk / (4 r)` plus the
//!   epi's vertical `rho_epi t_epi / A`, and in parallel the bulk's capacitance `4 eps_si r`
//!   (same geometry: R C = rho eps). Each node's oxide capacitance reaches ground through its
//!   share (its oxide-capacitance fraction) of that branch. Ground is the substrate contact.

pub mod cplx;
pub mod lumped;
pub mod network;
pub mod peec;
pub mod process;

use crate::cells::inductor::{self, CentreLine, SegKind, SpiralParams};
use network::{Network, Shunt};
use peec::{Bar, Layer, Peec};
use process::Process;
use sg13g2_tech::Tech;

const EPS0: f64 = 8.854_187_812_8e-12;

/// Metal corner: which column of the process spec's sheet resistance (min / target / max).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum MetalCorner {
    Min,
    Typ,
    Max,
}

impl MetalCorner {
    fn idx(self) -> usize {
        match self {
            MetalCorner::Min => 0,
            MetalCorner::Typ => 1,
            MetalCorner::Max => 2,
        }
    }
    pub fn name(self) -> &'static str {
        match self {
            MetalCorner::Min => "min",
            MetalCorner::Typ => "typ",
            MetalCorner::Max => "max",
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Corner {
    pub metal: MetalCorner,
    pub temp_c: f64,
}

impl Corner {
    pub const TYPICAL: Corner = Corner { metal: MetalCorner::Typ, temp_c: 27.0 };
}

/// A spiral as a cell places it: parameters and the offset (nm) of draw()'s frame.
#[derive(Debug, Clone, PartialEq)]
pub struct Placed {
    pub params: SpiralParams,
    pub dx: f64,
    pub dy: f64,
}

/// Per-spiral figures of the built model.
#[derive(Debug, Clone)]
pub struct SpiralInfo {
    /// Indices of its two ports in the network's port list.
    pub ports: [usize; 2],
    pub bars: std::ops::Range<usize>,
    pub r_dc: f64,
    pub l_dc: f64,
    pub c_ox: f64,
    pub r_sub: f64,
    pub c_sub: f64,
    pub outer_d: f64,
    pub inner_d: f64,
    pub turns: u32,
    /// Centre-line length on TopMetal2 and TopMetal1 (m), via arrays.
    pub len_tm2: f64,
    pub len_tm1: f64,
    pub vias: usize,
}

pub struct SpiralModel {
    pub net: Network,
    pub spirals: Vec<SpiralInfo>,
    pub corner: Corner,
    pub process: Process,
    /// Mutual inductance between the spirals' whole paths (uniform current), [i][j] (H).
    pub m_dc: Vec<Vec<f64>>,
}

/// L (H) and Q of an impedance at f.
pub fn l_of(z: cplx::C64, f: f64) -> f64 {
    z.im / (2.0 * std::f64::consts::PI * f)
}
pub fn q_of(z: cplx::C64) -> f64 {
    z.im / z.re
}

impl SpiralModel {
    /// Replace spiral s's substrate branch (spreading R and C of its whole footprint) by given
    /// values, shared over its nodes as before: a what-if for a known substrate return (for
    /// example a measured one); never used for the netlists.
    pub fn set_substrate(&mut self, s: usize, r_sub: f64, c_sub: f64) {
        let info = &mut self.spirals[s];
        let nodes: Vec<usize> = info.bars.clone().flat_map(|i| [self.net.peec.bars[i].na, self.net.peec.bars[i].nb]).collect();
        for sh in self.net.shunts.iter_mut().filter(|sh| nodes.contains(&sh.node)) {
            let share = sh.c_ox / info.c_ox;
            sh.g_sub = share / r_sub;
            sh.c_sub = share * c_sub;
        }
        info.r_sub = r_sub;
        info.c_sub = c_sub;
    }

    /// Spiral s as a two-port (the other spirals' ports open).
    pub fn z2(&self, s: usize, f: f64) -> Result<[[cplx::C64; 2]; 2], String> {
        let z = self.net.z(f)?;
        let [p1, p2] = self.spirals[s].ports;
        Ok([[z.at(p1, p1), z.at(p1, p2)], [z.at(p2, p1), z.at(p2, p2)]])
    }
    /// Single-ended (port 2 grounded) and differential (Z11 - Z12 - Z21 + Z22) impedance.
    pub fn se_diff(&self, s: usize, f: f64) -> Result<(cplx::C64, cplx::C64), String> {
        Ok(lumped::se_diff(self.z2(s, f)?))
    }
    /// First self-resonance (Im Z from + to -), single-ended or differential.
    pub fn srf(&self, s: usize, diff: bool) -> Result<Option<f64>, String> {
        first_resonance(|f| {
            let (se, df) = self.se_diff(s, f)?;
            Ok(if diff { df.im } else { se.im })
        })
    }
}

/// The first frequency where `im` goes from positive to zero or below: a log scan from 0.2 to
/// 60 GHz (80 steps), then bisection to 1e-5 relative. None if it stays positive.
pub fn first_resonance(im: impl Fn(f64) -> Result<f64, String>) -> Result<Option<f64>, String> {
    let n = 80;
    let (f0, f1) = (2e8, 6e10);
    let mut prev = (f0, im(f0)?);
    for k in 1..=n {
        let f = f0 * (f1 / f0).powf(k as f64 / n as f64);
        let v = im(f)?;
        if prev.1 > 0.0 && v <= 0.0 {
            let (mut a, mut b) = (prev.0, f);
            while (b - a) / a > 1e-5 {
                let mid = (a * b).sqrt();
                if im(mid)? > 0.0 {
                    a = mid;
                } else {
                    b = mid;
                }
            }
            return Ok(Some((a * b).sqrt()));
        }
        prev = (f, v);
    }
    Ok(None)
}

struct Heights {
    z_bottom: f64,
    t: f64,
    eps_below: f64,
    eps_lat: f64,
    /// Dielectrics over the conductor's top, nearest first: (thickness m, eps_r); the last is open-ended.
    above: Vec<(f64, f64)>,
}

impl Heights {
    /// Series permittivity of the first `hgt` metres over the conductor's top.
    fn eps_up(&self, hgt: f64) -> f64 {
        let (mut left, mut t_over_e) = (hgt, 0.0);
        for &(th, er) in &self.above {
            let d = th.min(left);
            t_over_e += d / er;
            left -= d;
            if left <= 0.0 {
                break;
            }
        }
        hgt / t_over_e
    }
}

fn heights(t: &Tech, name: &str) -> Result<Heights, String> {
    let (h, eps_below) = t.stack.height_and_eps_below(name).map_err(|e| e.to_string())?;
    let (th, _) = t.stack.conductor(name).map_err(|e| e.to_string())?;
    // The dielectric the conductor sits in: the one listed just above it in the ITF.
    use sg13g2_tech::stack::StackLayer;
    let idx = t.stack.layers.iter().position(|l| matches!(l, StackLayer::Conductor { name: n, .. } if n == name)).unwrap();
    let eps_lat = t.stack.layers[..idx]
        .iter()
        .rev()
        .find_map(|l| if let StackLayer::Dielectric { er, .. } = l { Some(*er) } else { None })
        .ok_or_else(|| format!("nokit: no dielectric above {name} in the ITF"))?;
    Ok(Heights { z_bottom: h * 1e-6, t: th * 1e-6, eps_below, eps_lat, above: vec![(f64::INFINITY, eps_lat)] })
}

fn seg_len(a: [f64; 3], b: [f64; 3]) -> f64 {
    ((b[0] - a[0]).powi(2) + (b[1] - a[1]).powi(2) + (b[2] - a[2]).powi(2)).sqrt()
}

/// Build the model of the placed spirals at a corner. `fine` scales the filament density (1 for
/// the generator; the tests check that 2 changes nothing that matters).
pub fn build(t: &Tech, placed: &[Placed], corner: Corner, fine: f64) -> Result<SpiralModel, String> {
    let lines = placed
        .iter()
        .map(|sp| Ok((inductor::centre_line(t, &sp.params)?, sp.dx, sp.dy)))
        .collect::<Result<Vec<_>, String>>()?;
    build_lines(t, &lines, corner, fine)
}

/// [`build`] from centre lines already drawn (any drawer's), each with the offset (nm) of its frame.
pub fn build_lines(t: &Tech, lines: &[(CentreLine, f64, f64)], corner: Corner, fine: f64) -> Result<SpiralModel, String> {
    let pr = process::load(t)?;
    let mut h2 = heights(t, "TopMetal2")?;
    // Over TopMetal2: the passivation of the process spec (oxide, then nitride), then air; the
    // permittivities from the ITF (the oxide TopMetal2 sits in, the ITF's nitride over it).
    let er_nit = {
        use sg13g2_tech::stack::StackLayer;
        t.stack.layers.iter().find_map(|l| match l {
            StackLayer::Dielectric { er, .. } if *er > 1.0 => Some(*er),
            _ => None,
        })
    }
    .ok_or("nokit: no passivation dielectric in the ITF")?;
    h2.above = vec![(pr.t_pass_ox, h2.eps_lat), (pr.t_pass_nit, er_nit), (f64::INFINITY, 1.0)];
    let h1 = heights(t, "TopMetal1")?;
    let dt = corner.temp_c - 27.0;
    let k = corner.metal.idx();
    let rho2 = pr.rs_tm2[k] * h2.t * (1.0 + pr.tc_tm2 * dt);
    let rho1 = pr.rs_tm1[k] * h1.t * (1.0 + pr.tc_tm1 * dt);
    let rvia = pr.rtv2[k] * (1.0 + pr.tc_tm2 * dt);
    let z2 = h2.z_bottom + h2.t / 2.0;
    let z1 = h1.z_bottom + h1.t / 2.0;
    let mut bars: Vec<Bar> = Vec::new();
    let mut infos = Vec::new();
    let mut ports = Vec::new();
    let mut nn = 0;
    for (cl, dx, dy) in lines {
        let m = |v: f64| v * 1e-9;
        let base = nn;
        let first_bar = bars.len();
        let (mut len2, mut len1, mut vias) = (0.0, 0.0, 0);
        let mut prev_metal = SegKind::TopMetal2;
        for (i, sg) in cl.segments.iter().enumerate() {
            let (ax, ay) = (m(sg.a.0 + dx), m(sg.a.1 + dy));
            let (bx, by) = (m(sg.b.0 + dx), m(sg.b.1 + dy));
            let (na, nb) = (base + i, base + i + 1);
            let bar = match sg.kind {
                SegKind::TopMetal2 => {
                    prev_metal = SegKind::TopMetal2;
                    len2 += seg_len([ax, ay, 0.0], [bx, by, 0.0]);
                    Bar { a: [ax, ay, z2], b: [bx, by, z2], width: m(sg.width), thick: h2.t, layer: Layer::Tm2, rho: rho2, na, nb }
                }
                SegKind::TopMetal1 => {
                    prev_metal = SegKind::TopMetal1;
                    len1 += seg_len([ax, ay, 0.0], [bx, by, 0.0]);
                    Bar { a: [ax, ay, z1], b: [bx, by, z1], width: m(sg.width), thick: h1.t, layer: Layer::Tm1, rho: rho1, na, nb }
                }
                SegKind::TopVia2 { cuts, w, l } => {
                    vias += 1;
                    let (za, zb) = if prev_metal == SegKind::TopMetal2 { (z2, z1) } else { (z1, z2) };
                    Bar { a: [ax, ay, za], b: [bx, by, zb], width: m(w as f64), thick: m(l as f64), layer: Layer::Via, rho: rvia / cuts as f64, na, nb }
                }
            };
            bars.push(bar);
        }
        let nseg = cl.segments.len();
        nn += nseg + 1;
        ports.push(base);
        ports.push(base + nseg);
        infos.push(SpiralInfo {
            ports: [ports.len() - 2, ports.len() - 1],
            bars: first_bar..bars.len(),
            r_dc: 0.0,
            l_dc: 0.0,
            c_ox: 0.0,
            r_sub: 0.0,
            c_sub: 0.0,
            outer_d: m(cl.outer_d as f64),
            inner_d: m(cl.inner_d as f64),
            turns: cl.turns,
            len_tm2: len2,
            len_tm1: len1,
            vias,
        });
    }
    let (couplings, cground) = capacitances(&bars, nn, &h2, &h1)?;
    let peec = Peec::new(bars, fine)?;
    // DC figures and the substrate branch of each spiral.
    let mut shunts = Vec::new();
    let ns = infos.len();
    let mut m_dc = vec![vec![0.0; ns]; ns];
    for (a, ia) in infos.iter().enumerate() {
        for (b, ib) in infos.iter().enumerate() {
            m_dc[a][b] = ia.bars.clone().flat_map(|i| ib.bars.clone().map(move |j| (i, j))).map(|(i, j)| peec.l_dc[i][j]).sum();
        }
    }
    for (s, info) in infos.iter_mut().enumerate() {
        info.r_dc = info.bars.clone().map(|i| peec.bars[i].r_dc()).sum();
        info.l_dc = m_dc[s][s];
        let nodes: Vec<usize> = {
            let mut v: Vec<usize> = info.bars.clone().flat_map(|i| [peec.bars[i].na, peec.bars[i].nb]).collect();
            v.sort();
            v.dedup();
            v
        };
        let cox: f64 = nodes.iter().map(|&n| cground[n]).sum();
        let d = info.outer_d;
        let area = 2.0 * (std::f64::consts::SQRT_2 - 1.0) * d * d;
        let r = (area / std::f64::consts::PI).sqrt();
        let r_sub = pr.rho_bulk / (4.0 * r) + pr.rho_epi * pr.t_epi / area;
        let c_sub = 4.0 * pr.eps_si * EPS0 * r;
        for &n in &nodes {
            if cground[n] > 0.0 {
                let share = cground[n] / cox;
                shunts.push(Shunt { node: n, c_ox: cground[n], g_sub: share / r_sub, c_sub: share * c_sub });
            }
        }
        info.c_ox = cox;
        info.r_sub = r_sub;
        info.c_sub = c_sub;
    }
    Ok(SpiralModel { net: Network { peec, nn, couplings, shunts, ports }, spirals: infos, corner, process: pr, m_dc })
}

/// Node-to-node couplings and each node's capacitance to the substrate (see the module text).
fn capacitances(bars: &[Bar], nn: usize, h2: &Heights, h1: &Heights) -> Result<(Vec<(usize, usize, f64)>, Vec<f64>), String> {
    let n = bars.len();
    let hts = |b: &Bar| if b.layer == Layer::Tm2 { h2 } else { h1 };
    let dir2 = |b: &Bar| {
        let (dx, dy) = (b.b[0] - b.a[0], b.b[1] - b.a[1]);
        let l = (dx * dx + dy * dy).sqrt();
        (dx / l, dy / l, l)
    };
    // Spread a capacitance at fraction ai along bar i and bj along bar j onto their end nodes.
    let put = |cc: &mut Vec<(usize, usize, f64)>, i: &Bar, ai: f64, j: &Bar, bj: f64, cap: f64| {
        for (ni, wi) in [(i.na, 1.0 - ai), (i.nb, ai)] {
            for (nj, wj) in [(j.na, 1.0 - bj), (j.nb, bj)] {
                if ni != nj && wi * wj > 0.0 {
                    cc.push((ni.min(nj), ni.max(nj), cap * wi * wj));
                }
            }
        }
    };
    // Pass 1: each bar's nearest parallel neighbours on each side (same metal, side by side).
    // neigh[i][side] = (gap, overlap start, overlap end along i, j)
    let mut neigh: Vec<[Vec<(f64, f64, f64, usize)>; 2]> = vec![[Vec::new(), Vec::new()]; n];
    for i in 0..n {
        let bi = &bars[i];
        if bi.layer == Layer::Via {
            continue;
        }
        let (ux, uy, li) = dir2(bi);
        let mut cands: [Vec<(f64, f64, f64, usize)>; 2] = [Vec::new(), Vec::new()];
        for (j, bj) in bars.iter().enumerate() {
            if j == i || bj.layer != bi.layer {
                continue;
            }
            let (vx, vy, _) = dir2(bj);
            if (ux * vx + uy * vy).abs() < 1.0 - 1e-9 {
                continue;
            }
            let (ox, oy) = (bj.a[0] - bi.a[0], bj.a[1] - bi.a[1]);
            let perp = -uy * ox + ux * oy; // signed: + to the left of bar i
            let gap = perp.abs() - (bi.width + bj.width) / 2.0;
            if gap <= 0.0 || gap > 20e-6 {
                continue;
            }
            let t0 = ox * ux + oy * uy;
            let t1 = (bj.b[0] - bi.a[0]) * ux + (bj.b[1] - bi.a[1]) * uy;
            let (s0, s1) = (t0.min(t1).max(0.0), t0.max(t1).min(li));
            if s1 - s0 > 1e-9 {
                cands[if perp > 0.0 { 0 } else { 1 }].push((gap, s0, s1, j));
            }
        }
        for side in 0..2 {
            if let Some(gmin) = cands[side].iter().map(|c| c.0).reduce(f64::min) {
                neigh[i][side] = cands[side].iter().copied().filter(|c| c.0 <= gmin * 1.05).collect();
            }
        }
    }
    // Pass 2: one coupling per neighbouring pair, from the lower index when it sees the pair.
    let mut couplings: Vec<(usize, usize, f64)> = Vec::new();
    for i in 0..n {
        for side in 0..2 {
            for &(gap, s0, s1, j) in &neigh[i][side] {
                let seen_by_j = neigh[j].iter().flatten().any(|c| c.3 == i);
                if j < i && seen_by_j {
                    continue;
                }
                let (bi, bj) = (&bars[i], &bars[j]);
                let (ux, uy, li) = dir2(bi);
                let h = hts(bi);
                let per_len = microstrip(h, (bi.width + bj.width) / 2.0, Some(gap)).c_m;
                let lj = dir2(bj).2;
                for (p0, p1) in [(s0, (s0 + s1) / 2.0), ((s0 + s1) / 2.0, s1)] {
                    let sm = (p0 + p1) / 2.0;
                    let (px, py) = (bi.a[0] + ux * sm, bi.a[1] + uy * sm);
                    let fj = (((px - bj.a[0]) * (bj.b[0] - bj.a[0]) + (py - bj.a[1]) * (bj.b[1] - bj.a[1])) / (lj * lj)).clamp(0.0, 1.0);
                    put(&mut couplings, bi, sm / li, bj, fj, per_len * (p1 - p0));
                }
            }
        }
    }
    // Ground capacitance per bar: plate (grown by half of each covered gap) and uncovered fringe halves.
    let mut ground = vec![0.0; nn];
    for (i, b) in bars.iter().enumerate() {
        if b.layer == Layer::Via {
            continue;
        }
        let h = hts(b);
        let li = dir2(b).2;
        let single = microstrip(h, b.width, None);
        let mut per_len = single.c_p;
        for side in 0..2 {
            let cover: f64 = neigh[i][side].iter().map(|c| c.2 - c.1).sum::<f64>();
            let frac = (cover / li).min(1.0);
            let fp = if cover > 0.0 {
                neigh[i][side].iter().map(|c| microstrip(h, b.width, Some(c.0)).c_f_even * (c.2 - c.1)).sum::<f64>() / cover
            } else {
                0.0
            };
            per_len += frac * fp + (1.0 - frac) * single.c_f;
        }
        let cap = per_len * li;
        ground[b.na] += cap / 2.0;
        ground[b.nb] += cap / 2.0;
    }
    // Crossings: a TopMetal1 bar under a TopMetal2 bar at right angles.
    let gap = h2.z_bottom - (h1.z_bottom + h1.t);
    for p in bars.iter().filter(|b| b.layer == Layer::Tm1) {
        let (ux, uy, lp) = dir2(p);
        for q in bars.iter().filter(|b| b.layer == Layer::Tm2) {
            let (vx, vy, lq) = dir2(q);
            if (ux * vx + uy * vy).abs() > 1e-9 {
                continue;
            }
            let den = ux * vy - uy * vx;
            let (dx, dy) = (q.a[0] - p.a[0], q.a[1] - p.a[1]);
            let s = (dx * vy - dy * vx) / den;
            let tq = (dx * uy - dy * ux) / den;
            if s < -1e-9 || s > lp + 1e-9 || tq < -1e-9 || tq > lq + 1e-9 {
                continue;
            }
            let cap = EPS0 * h1.eps_lat * (p.width + gap) * (q.width + gap) / gap;
            put(&mut couplings, p, (s / lp).clamp(0.0, 1.0), q, (tq / lq).clamp(0.0, 1.0), cap);
        }
    }
    Ok((merge(couplings), ground))
}

/// Per-unit-length capacitances of a line of width w over the substrate (see the module text).
pub struct Microstrip {
    pub c_p: f64,
    pub c_f: f64,
    pub c_f_even: f64,
    pub c_m: f64,
}

/// K(k')/K(k) (Hilberg's approximations, error below 1e-5).
fn elliptic_ratio(k: f64) -> f64 {
    let kp = (1.0 - k * k).sqrt();
    if k <= std::f64::consts::FRAC_1_SQRT_2 {
        (2.0 * (1.0 + kp.sqrt()) / (1.0 - kp.sqrt())).ln() / std::f64::consts::PI
    } else {
        std::f64::consts::PI / (2.0 * (1.0 + k.sqrt()) / (1.0 - k.sqrt())).ln()
    }
}

fn microstrip(h: &Heights, w: f64, gap: Option<f64>) -> Microstrip {
    let (er, hh, t) = (h.eps_below, h.z_bottom, h.t);
    // Finite thickness: the line acts wider by dw (Hammerstad & Jensen's thickness correction).
    let dw = if w / hh >= 1.0 / (2.0 * std::f64::consts::PI) {
        t / std::f64::consts::PI * (1.0 + (2.0 * hh / t).ln())
    } else {
        t / std::f64::consts::PI * (1.0 + (4.0 * std::f64::consts::PI * w / t).ln())
    };
    let u = (w + dw) / hh;
    let eeff = (er + 1.0) / 2.0 + (er - 1.0) / 2.0 * if u <= 1.0 { (1.0 + 12.0 / u).powf(-0.5) + 0.04 * (1.0 - u).powi(2) } else { (1.0 + 12.0 / u).powf(-0.5) };
    let eta = 376.730_313;
    let z0 = if u <= 1.0 {
        eta / (2.0 * std::f64::consts::PI * eeff.sqrt()) * (8.0 / u + u / 4.0).ln()
    } else {
        eta / (eeff.sqrt() * (u + 1.393 + 0.667 * (u + 1.444).ln()))
    };
    let c0 = 299_792_458.0;
    let c_tot = eeff.sqrt() / (c0 * z0);
    let c_p = EPS0 * er * w / hh;
    let c_f = (c_tot - c_p) / 2.0;
    let (mut c_f_even, mut c_m) = (c_f, 0.0);
    if let Some(s) = gap {
        let u = w / hh;
        let a = (-0.1 * (2.33 - 2.53 * u).exp()).exp();
        c_f_even = c_f / (1.0 + a * (hh / s) * (8.0 * s / hh).tanh()) * (er / eeff).sqrt();
        let k = s / (s + 2.0 * w);
        // The side over the lines is the passivation, then air: its permittivity over s/2.
        let c_ga = EPS0 * h.eps_up(s / 2.0) * elliptic_ratio(k);
        let x = std::f64::consts::PI * s / (4.0 * hh);
        let c_gd = EPS0 * er / std::f64::consts::PI * (1.0 / x.tanh()).ln() + 0.65 * c_f * (0.02 * er.sqrt() / (s / hh) + 1.0 - 1.0 / (er * er));
        c_m = (c_ga + c_gd - c_f_even) / 2.0 + EPS0 * h.eps_lat * t / s;
    }
    Microstrip { c_p, c_f, c_f_even, c_m }
}

/// Sum couplings on the same node pair.
fn merge(mut v: Vec<(usize, usize, f64)>) -> Vec<(usize, usize, f64)> {
    v.sort_by(|a, b| (a.0, a.1).cmp(&(b.0, b.1)));
    let mut out: Vec<(usize, usize, f64)> = Vec::new();
    for (a, b, c) in v {
        match out.last_mut() {
            Some(l) if l.0 == a && l.1 == b => l.2 += c,
            _ => out.push((a, b, c)),
        }
    }
    out
}
