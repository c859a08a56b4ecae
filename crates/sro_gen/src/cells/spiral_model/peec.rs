//! Partial inductance and resistance of the drawn conductors (a PEEC reduction, Ruehli 1972).
//!
//! Every conductor of a spiral is a straight bar of rectangular cross-section along its drawn
//! centre line. Three numbers describe how bars couple:
//! * parallel bars: the exact mutual inductance of two parallel filaments (Grover 1946, ch. 7)
//!   `M = mu0/4pi * [F(s1b-s2a) - F(s1b-s2b) - F(s1a-s2a) + F(s1a-s2b)]`,
//!   `F(x) = x asinh(x/d) - sqrt(x^2+d^2)`, d the distance between the filament axes; the self
//!   term of a filament uses the geometric mean distance of its rectangle, 0.2235 (a+b), which
//!   gives Grover's / Ruehli's bar formula `L = mu0 l/2pi (ln(2l/(a+b)) + 1/2 + 0.2235 (a+b)/l)`;
//! * bars at 45 degrees: Neumann's integral `M = mu0/4pi u1.u2 int int ds dt/r` on the centre
//!   lines, the inner integral in closed form and the outer one by graded Gauss-Legendre;
//! * perpendicular bars: zero.
//!
//! Frequency dependence (skin and proximity effect): each bar is split into nw x nt filaments
//! (graded towards the surfaces, cells about one skin depth at 10 GHz or finer). Bars that run
//! parallel within `PROXIMITY` of each other (the turns on one side of the octagon, the
//! underpasses under a lead) form a group whose filaments are solved together at each frequency:
//! `Z_f = R_f + j w M_f`, filaments of a bar share its voltage and carry its current, so the
//! group's bar impedance matrix is `(B^T Z_f^-1 B)^-1`. Bars in different groups couple through
//! their uniform-current mutual inductance (their fields barely redistribute each other's
//! current: they are far apart or at 45 degrees). The group matrices are computed on a fixed
//! frequency grid (DC and 8 points per decade from 0.1 to 40 GHz) and interpolated in log f.

use super::cplx::{c, inverse, Lu, Mat, C64};

pub const MU0: f64 = 4.0e-7 * std::f64::consts::PI;
const K: f64 = 1.0e-7; // mu0 / 4 pi

/// Parallel bars closer than this (axis to axis, beyond their half widths) share a filament solve.
pub const PROXIMITY: f64 = 12.0e-6;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Layer {
    Tm2,
    Tm1,
    Via,
}

/// One straight conductor: current flows from `a` to `b` (m). `width` is its in-plane extent
/// across the current, `thick` its vertical extent (for a via: its two lateral extents).
#[derive(Clone, Debug)]
pub struct Bar {
    pub a: [f64; 3],
    pub b: [f64; 3],
    pub width: f64,
    pub thick: f64,
    pub layer: Layer,
    /// Resistivity (ohm m) for metal bars; for vias the DC resistance (ohm) of the via array.
    pub rho: f64,
    /// Network nodes at a and b.
    pub na: usize,
    pub nb: usize,
}

fn sub3(p: [f64; 3], q: [f64; 3]) -> [f64; 3] {
    [p[0] - q[0], p[1] - q[1], p[2] - q[2]]
}
fn dot(p: [f64; 3], q: [f64; 3]) -> f64 {
    p[0] * q[0] + p[1] * q[1] + p[2] * q[2]
}
fn norm(p: [f64; 3]) -> f64 {
    dot(p, p).sqrt()
}
fn add_scaled(p: [f64; 3], u: [f64; 3], k: f64) -> [f64; 3] {
    [p[0] + k * u[0], p[1] + k * u[1], p[2] + k * u[2]]
}

impl Bar {
    pub fn len(&self) -> f64 {
        norm(sub3(self.b, self.a))
    }
    pub fn dir(&self) -> [f64; 3] {
        let d = sub3(self.b, self.a);
        let l = norm(d);
        [d[0] / l, d[1] / l, d[2] / l]
    }
    /// Unit vectors across the width and across the thickness.
    fn frame(&self) -> ([f64; 3], [f64; 3]) {
        let u = self.dir();
        if u[2].abs() > 0.5 {
            ([1.0, 0.0, 0.0], [0.0, 1.0, 0.0])
        } else {
            let h = (u[0] * u[0] + u[1] * u[1]).sqrt();
            ([-u[1] / h, u[0] / h, 0.0], [0.0, 0.0, 1.0])
        }
    }
    /// DC resistance (ohm) at the resistivity stored in the bar.
    pub fn r_dc(&self) -> f64 {
        match self.layer {
            Layer::Via => self.rho,
            _ => self.rho * self.len() / (self.width * self.thick),
        }
    }
}

/// Mutual inductance of two parallel filaments on one axis: extents [s1a, s1b], [s2a, s2b]
/// along the axis, distance d between the axes (exact, Grover).
pub fn m_parallel(s1a: f64, s1b: f64, s2a: f64, s2b: f64, d: f64) -> f64 {
    let f = |x: f64| -> f64 {
        if d > 0.0 {
            x * (x / d).asinh() - (x * x + d * d).sqrt()
        } else if x == 0.0 {
            0.0
        } else {
            // d -> 0 limit; the ln d terms cancel between the four terms for segments that do not overlap.
            x.abs() * x.abs().ln() - x.abs()
        }
    };
    K * (f(s1b - s2a) - f(s1b - s2b) - f(s1a - s2a) + f(s1a - s2b))
}

/// Partial self inductance of a straight bar of rectangular cross-section a x b and length l.
#[cfg(test)]
fn l_self_bar(l: f64, a: f64, b: f64) -> f64 {
    m_parallel(0.0, l, 0.0, l, 0.2235 * (a + b))
}

/// Gauss-Legendre nodes/weights on [-1, 1], 8 points.
const GL8: [(f64, f64); 8] = [
    (-0.960_289_856_497_536_2, 0.101_228_536_290_376_3),
    (-0.796_666_477_413_626_7, 0.222_381_034_453_374_5),
    (-0.525_532_409_916_329_0, 0.313_706_645_877_887_3),
    (-0.183_434_642_495_649_8, 0.362_683_783_378_362_0),
    (0.183_434_642_495_649_8, 0.362_683_783_378_362_0),
    (0.525_532_409_916_329_0, 0.313_706_645_877_887_3),
    (0.796_666_477_413_626_7, 0.222_381_034_453_374_5),
    (0.960_289_856_497_536_2, 0.101_228_536_290_376_3),
];

/// int_0^l dt / |p - (a + t u)| in closed form.
fn line_integral(p: [f64; 3], a: [f64; 3], u: [f64; 3], l: f64) -> f64 {
    let d = sub3(p, a);
    let s = dot(d, u);
    let rho2 = (dot(d, d) - s * s).max(0.0);
    let rho = rho2.sqrt();
    if rho > 1e-15 * l {
        ((l - s) / rho).asinh() + (s / rho).asinh()
    } else if s < 0.0 {
        ((l - s) / -s).ln()
    } else if s > l {
        (s / (s - l)).ln()
    } else {
        f64::INFINITY
    }
}

/// Mutual inductance of two straight filaments in any orientation (Neumann), the outer integral
/// by Gauss-Legendre on panels graded geometrically towards the end of filament 1 nearer to filament 2.
pub fn m_general(a1: [f64; 3], b1: [f64; 3], a2: [f64; 3], b2: [f64; 3]) -> f64 {
    let (d1, d2) = (sub3(b1, a1), sub3(b2, a2));
    let (l1, l2) = (norm(d1), norm(d2));
    let u1 = [d1[0] / l1, d1[1] / l1, d1[2] / l1];
    let u2 = [d2[0] / l2, d2[1] / l2, d2[2] / l2];
    let cosang = dot(u1, u2);
    if cosang.abs() < 1e-12 {
        return 0.0;
    }
    // Distance of each end of filament 1 from filament 2 (end points suffice for the grading).
    let dist = |p: [f64; 3]| {
        let s = dot(sub3(p, a2), u2).clamp(0.0, l2);
        norm(sub3(p, add_scaled(a2, u2, s)))
    };
    let (da, db) = (dist(a1), dist(b1));
    // Panels in t in [0,1] from the near end: [0, r^(n-1)], ..., [r, 1] with r = 0.3.
    let near_a = da <= db;
    let mut edges = vec![0.0, 1.0];
    if da.min(db) < 2.0 * l1 {
        edges = vec![0.0];
        let n = 14;
        for k in (0..n).rev() {
            edges.push(0.3f64.powi(k));
        }
    }
    let mut sum = 0.0;
    for w in edges.windows(2) {
        let (t0, t1) = (w[0], w[1]);
        for (x, wt) in GL8 {
            let t = t0 + (t1 - t0) * (x + 1.0) / 2.0;
            let s = if near_a { t * l1 } else { (1.0 - t) * l1 };
            let p = add_scaled(a1, u1, s);
            sum += wt * (t1 - t0) / 2.0 * l1 * line_integral(p, a2, u2, l2);
        }
    }
    K * cosang * sum
}

/// Filaments of one bar.
#[derive(Clone, Debug)]
struct Fil {
    a: [f64; 3],
    b: [f64; 3],
    area: f64,
    gmd: f64,
    r: f64,
}

/// Edges of n cells on [-h, h], graded towards both ends.
fn graded(h: f64, n: usize) -> Vec<f64> {
    let alpha: f64 = 1.2;
    (0..=n).map(|k| h * (alpha * (2.0 * k as f64 / n as f64 - 1.0)).tanh() / alpha.tanh()).collect()
}

/// Skin depth (m) of resistivity rho at f.
pub fn skin_depth(rho: f64, f: f64) -> f64 {
    (rho / (std::f64::consts::PI * f * MU0)).sqrt()
}

/// Filament counts across width and thickness: cells of about one skin depth at 10 GHz (graded,
/// so the surface cells are finer), at least 3 x 2.
pub fn mesh_counts(bar: &Bar, fine: f64) -> (usize, usize) {
    if bar.layer == Layer::Via {
        return (1, 1);
    }
    let delta = skin_depth(bar.rho, 10e9);
    let nw = ((fine * bar.width / delta).ceil() as usize).clamp(3, 15);
    let nt = ((fine * bar.thick / delta).ceil() as usize).clamp(2, 8);
    (nw, nt)
}

fn filaments(bar: &Bar, fine: f64) -> Vec<Fil> {
    let (v, z) = bar.frame();
    let (nw, nt) = mesh_counts(bar, fine);
    let ew = graded(bar.width / 2.0, nw);
    let et = graded(bar.thick / 2.0, nt);
    let l = bar.len();
    let mut out = Vec::new();
    for i in 0..nw {
        for j in 0..nt {
            let (dw, dt) = (ew[i + 1] - ew[i], et[j + 1] - et[j]);
            let (ow, ot) = ((ew[i + 1] + ew[i]) / 2.0, (et[j + 1] + et[j]) / 2.0);
            let shift = |p: [f64; 3]| add_scaled(add_scaled(p, v, ow), z, ot);
            let area = dw * dt;
            let r = match bar.layer {
                Layer::Via => bar.rho,
                _ => bar.rho * l / area,
            };
            out.push(Fil { a: shift(bar.a), b: shift(bar.b), area, gmd: 0.2235 * (dw + dt), r });
        }
    }
    out
}

/// Mutual (or self, if the same filament) inductance of two parallel filaments.
fn m_fil(f: &Fil, g: &Fil, same: bool) -> f64 {
    let d = sub3(f.b, f.a);
    let l = norm(d);
    let u = [d[0] / l, d[1] / l, d[2] / l];
    if same {
        return m_parallel(0.0, l, 0.0, l, f.gmd);
    }
    let (s1a, s1b) = (dot(f.a, u), dot(f.b, u));
    let (mut s2a, mut s2b) = (dot(g.a, u), dot(g.b, u));
    let sign = if s2b >= s2a { 1.0 } else { -1.0 };
    if sign < 0.0 {
        std::mem::swap(&mut s2a, &mut s2b);
    }
    let off = sub3(g.a, f.a);
    let along = dot(off, u);
    let perp = (dot(off, off) - along * along).max(0.0).sqrt();
    sign * m_parallel(s1a.min(s1b), s1a.max(s1b), s2a, s2b, perp)
}

fn parallel(u: [f64; 3], v: [f64; 3]) -> bool {
    dot(u, v).abs() > 1.0 - 1e-9
}

/// Distance between the axes of two parallel bars and whether their extents overlap along the axis.
fn side_by_side(p: &Bar, q: &Bar) -> (f64, bool) {
    let u = p.dir();
    let off = sub3(q.a, p.a);
    let along = dot(off, u);
    let perp = (dot(off, off) - along * along).max(0.0).sqrt();
    let (s1a, s1b) = (0.0, p.len());
    let (t0, t1) = (dot(sub3(q.a, p.a), u), dot(sub3(q.b, p.a), u));
    let overlap = t0.max(t1).min(s1b) - t0.min(t1).max(s1a);
    (perp, overlap > 0.0)
}

/// The inductive part of a set of bars: uniform-current partial inductances (DC), the proximity
/// groups, and each group's bar impedance matrix on the frequency grid.
pub struct Peec {
    pub bars: Vec<Bar>,
    /// Uniform-current partial inductance matrix (H).
    pub l_dc: Vec<Vec<f64>>,
    groups: Vec<Vec<usize>>,
    grid: Vec<f64>,
    /// Per group, per grid frequency: (R, L) matrices of the group's bars.
    table: Vec<Vec<(Vec<Vec<f64>>, Vec<Vec<f64>>)>>,
    /// Filaments per bar (for reports).
    pub filaments: usize,
}

/// The frequency grid of the filament solves (Hz): 0 and 8 points per decade from 0.1 to 40 GHz.
pub fn grid() -> Vec<f64> {
    let mut g = vec![0.0];
    let mut f: f64 = 1e8;
    while f < 4.01e10 {
        g.push(f);
        f *= 10f64.powf(1.0 / 8.0);
    }
    g
}

impl Peec {
    /// `fine` scales the filament counts (1 = one skin depth at 10 GHz per cell; tests use 2).
    pub fn new(bars: Vec<Bar>, fine: f64) -> Result<Peec, String> {
        let n = bars.len();
        let fils: Vec<Vec<Fil>> = bars.iter().map(|b| filaments(b, fine)).collect();
        let total_fil: usize = fils.iter().map(|v| v.len()).sum();
        // Groups: union of parallel bars side by side within PROXIMITY (beyond half widths).
        let mut parent: Vec<usize> = (0..n).collect();
        fn find(p: &mut Vec<usize>, i: usize) -> usize {
            let mut r = i;
            while p[r] != r {
                r = p[r];
            }
            p[i] = r;
            r
        }
        for i in 0..n {
            for j in i + 1..n {
                if !parallel(bars[i].dir(), bars[j].dir()) {
                    continue;
                }
                let (perp, overlap) = side_by_side(&bars[i], &bars[j]);
                if overlap && perp < PROXIMITY + (bars[i].width + bars[j].width) / 2.0 {
                    let (a, b) = (find(&mut parent, i), find(&mut parent, j));
                    parent[a] = b;
                }
            }
        }
        let mut groups: Vec<Vec<usize>> = Vec::new();
        let mut gid = vec![usize::MAX; n];
        for i in 0..n {
            let r = find(&mut parent, i);
            if gid[r] == usize::MAX {
                gid[r] = groups.len();
                groups.push(Vec::new());
            }
            groups[gid[r]].push(i);
        }
        // Uniform-current partial inductances: filament average within a group, centre lines otherwise.
        let mut l_dc = vec![vec![0.0; n]; n];
        let mut same_group = vec![vec![false; n]; n];
        for g in &groups {
            for &i in g {
                for &j in g {
                    same_group[i][j] = true;
                }
            }
        }
        for i in 0..n {
            for j in i..n {
                let m = if same_group[i][j] {
                    let (ai, aj): (f64, f64) = (fils[i].iter().map(|f| f.area).sum(), fils[j].iter().map(|f| f.area).sum());
                    let mut s = 0.0;
                    for (fi, f) in fils[i].iter().enumerate() {
                        for (gi, g) in fils[j].iter().enumerate() {
                            s += f.area / ai * g.area / aj * m_fil(f, g, i == j && fi == gi);
                        }
                    }
                    s
                } else if i == j {
                    unreachable!()
                } else {
                    let (p, q) = (&bars[i], &bars[j]);
                    if parallel(p.dir(), q.dir()) {
                        let fp = Fil { a: p.a, b: p.b, area: 1.0, gmd: 0.0, r: 0.0 };
                        let fq = Fil { a: q.a, b: q.b, area: 1.0, gmd: 0.0, r: 0.0 };
                        m_fil(&fp, &fq, false)
                    } else {
                        m_general(p.a, p.b, q.a, q.b)
                    }
                };
                l_dc[i][j] = m;
                l_dc[j][i] = m;
            }
        }
        let grid = grid();
        let mut table = Vec::new();
        for g in &groups {
            let gf: Vec<&Fil> = g.iter().flat_map(|&i| fils[i].iter()).collect();
            let owner: Vec<usize> = g.iter().enumerate().flat_map(|(k, &i)| std::iter::repeat(k).take(fils[i].len())).collect();
            let nf = gf.len();
            let mut mf = vec![0.0; nf * nf];
            for p in 0..nf {
                for q in p..nf {
                    let m = m_fil(gf[p], gf[q], p == q);
                    mf[p * nf + q] = m;
                    mf[q * nf + p] = m;
                }
            }
            let nb = g.len();
            let mut per_f = Vec::new();
            for &f in &grid {
                if f == 0.0 {
                    let mut r = vec![vec![0.0; nb]; nb];
                    let mut l = vec![vec![0.0; nb]; nb];
                    for (a, &i) in g.iter().enumerate() {
                        r[a][a] = bars[i].r_dc();
                        for (b, &j) in g.iter().enumerate() {
                            l[a][b] = l_dc[i][j];
                        }
                    }
                    per_f.push((r, l));
                    continue;
                }
                let w = 2.0 * std::f64::consts::PI * f;
                let mut z = Mat::zeros(nf);
                for p in 0..nf {
                    for q in 0..nf {
                        z.set(p, q, c(if p == q { gf[p].r } else { 0.0 }, w * mf[p * nf + q]));
                    }
                }
                let lu = Lu::new(&z)?;
                // Y_b = B^T Z^-1 B
                let mut yb = Mat::zeros(nb);
                for b in 0..nb {
                    let rhs: Vec<C64> = (0..nf).map(|p| if owner[p] == b { c(1.0, 0.0) } else { C64::ZERO }).collect();
                    let x = lu.solve(&rhs);
                    for p in 0..nf {
                        yb.add(owner[p], b, x[p]);
                    }
                }
                let zb = inverse(&yb)?;
                let r: Vec<Vec<f64>> = (0..nb).map(|a| (0..nb).map(|b| zb.at(a, b).re).collect()).collect();
                let l: Vec<Vec<f64>> = (0..nb).map(|a| (0..nb).map(|b| zb.at(a, b).im / w).collect()).collect();
                per_f.push((r, l));
            }
            table.push(per_f);
        }
        Ok(Peec { bars, l_dc, groups, grid, table, filaments: total_fil })
    }

    /// Bar impedance matrix at f (ohm): group blocks interpolated on the grid, j w M elsewhere.
    pub fn zb(&self, f: f64) -> Mat {
        let n = self.bars.len();
        let w = 2.0 * std::f64::consts::PI * f;
        let mut z = Mat::zeros(n);
        for i in 0..n {
            for j in 0..n {
                z.set(i, j, c(0.0, w * self.l_dc[i][j]));
            }
        }
        // Bracketing grid points: linear in f below the first non-zero point, in log f above.
        let g = &self.grid;
        let k = match g.iter().position(|&x| x >= f) {
            Some(0) => 0,
            Some(k) => k,
            None => g.len() - 1,
        };
        let (k0, k1, t) = if k == 0 {
            (0, 0, 0.0)
        } else if g[k] < f {
            (k, k, 0.0)
        } else if g[k - 1] == 0.0 {
            (k - 1, k, f / g[k])
        } else {
            (k - 1, k, (f / g[k - 1]).ln() / (g[k] / g[k - 1]).ln())
        };
        for (gi, grp) in self.groups.iter().enumerate() {
            let (r0, l0) = &self.table[gi][k0];
            let (r1, l1) = &self.table[gi][k1];
            for (a, &i) in grp.iter().enumerate() {
                for (b, &j) in grp.iter().enumerate() {
                    let r = r0[a][b] + t * (r1[a][b] - r0[a][b]);
                    let l = l0[a][b] + t * (l1[a][b] - l0[a][b]);
                    z.set(i, j, c(r, w * l));
                }
            }
        }
        z
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn bar(a: [f64; 3], b: [f64; 3], w: f64, t: f64) -> Bar {
        Bar { a, b, width: w, thick: t, layer: Layer::Tm2, rho: 3.3e-8, na: 0, nb: 1 }
    }

    #[test]
    fn filament_self_matches_grover_bar_formula() {
        // Grover: L = mu0 l / 2pi (ln(2l/(a+b)) + 0.5 + 0.2235 (a+b)/l), l >> a+b.
        let (l, a, b): (f64, f64, f64) = (200e-6, 8e-6, 3e-6);
        let grover = MU0 * l / (2.0 * std::f64::consts::PI) * ((2.0 * l / (a + b)).ln() + 0.5 + 0.2235 * (a + b) / l);
        let ours = l_self_bar(l, a, b);
        assert!((ours - grover).abs() / grover < 0.005, "{ours} vs {grover}");
        // The filament average of a meshed bar converges to the same number.
        let p = Peec::new(vec![bar([0.0; 3], [l, 0.0, 0.0], a, b)], 1.0).unwrap();
        assert!((p.l_dc[0][0] - grover).abs() / grover < 0.01, "{} vs {grover}", p.l_dc[0][0]);
    }

    #[test]
    fn meeting_filaments_match_grover() {
        // Two filaments meeting at a point at angle theta (Grover): with both pointing away from the
        // vertex, M = mu0/4pi * 2 cos(theta) [l atanh(m/(l+R)) + m atanh(l/(m+R))], R^2 = l^2+m^2-2lm cos.
        let (l, m) = (100e-6, 60e-6);
        for theta in [std::f64::consts::FRAC_PI_4, 3.0 * std::f64::consts::FRAC_PI_4] {
            let rr = (l * l + m * m - 2.0 * l * m * theta.cos()).sqrt();
            let grover = K * 2.0 * theta.cos() * (l * (m / (l + rr)).atanh() + m * (l / (m + rr)).atanh());
            let ours = m_general([0.0; 3], [l, 0.0, 0.0], [0.0; 3], [m * theta.cos(), m * theta.sin(), 0.0]);
            assert!((ours - grover).abs() / grover.abs() < 1e-4, "theta {theta}: {ours} vs {grover}");
        }
    }

    #[test]
    fn parallel_formula_agrees_with_neumann_integral() {
        let (a1, b1) = ([0.0, 0.0, 0.0], [80e-6, 0.0, 0.0]);
        let (a2, b2) = ([30e-6, 7e-6, 2e-6], [150e-6, 7e-6, 2e-6]);
        let closed = m_parallel(0.0, 80e-6, 30e-6, 150e-6, (49e-12f64 + 4e-12).sqrt());
        // Neumann on a slightly tilted copy converges to the parallel value.
        let numeric = m_general(a1, b1, a2, [b2[0], b2[1] + 1e-12, b2[2]]);
        assert!((closed - numeric).abs() / closed < 1e-3, "{closed} vs {numeric}");
        // Antiparallel flips the sign.
        assert!((m_general(a1, b1, b2, a2) + numeric).abs() < 1e-18);
    }

    #[test]
    fn skin_effect_of_an_isolated_bar() {
        // A 3 um x 8 um TopMetal2-like bar: R rises above DC once the skin depth is below the
        // half thickness; its internal inductance falls. The mesh is converged: doubling the
        // filament density moves R at 5 GHz by less than 3 %.
        let b = bar([0.0; 3], [300e-6, 0.0, 0.0], 8e-6, 3e-6);
        let p1 = Peec::new(vec![b.clone()], 1.0).unwrap();
        let p2 = Peec::new(vec![b.clone()], 2.0).unwrap();
        let rdc = b.r_dc();
        let z1 = p1.zb(5e9).at(0, 0);
        let z2 = p2.zb(5e9).at(0, 0);
        assert!((p1.zb(1e6).at(0, 0).re - rdc).abs() / rdc < 1e-3);
        assert!(z1.re > 1.2 * rdc && z1.re < 3.0 * rdc, "R(5 GHz) {} vs R_dc {rdc}", z1.re);
        assert!((z1.re - z2.re).abs() / z2.re < 0.03, "mesh: {} vs {}", z1.re, z2.re);
        let w = 2.0 * std::f64::consts::PI * 5e9;
        assert!(z1.im / w < p1.l_dc[0][0]);
    }
}
