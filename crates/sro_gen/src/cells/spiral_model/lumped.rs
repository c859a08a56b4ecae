//! The lumped network the netlists carry, fitted to the computed model (mod.rs) and tested
//! against it: a 2-pi per spiral (Cao et al., "Frequency-independent equivalent-circuit model
//! for on-chip spiral inductors", IEEE JSSC 38(3), 2003, in spirit) with a skin-effect ladder.
//!
//! Per spiral, ports p1 and p2, substrate pin sub:
//! * two equal series halves p1 -> m -> p2, each `R0/2 + L0/2 + sum_k (R_k/2 || L_k/2)`: the
//!   ladder rungs carry inductance at low frequency and resistance at high frequency (skin and
//!   proximity effect). The rung corners w_k = R_k/L_k are fixed (1.5, 5, 15 GHz); R0, L0 and
//!   the L_k are a linear least-squares fit to the computed series impedance from 0.1 to 20 GHz;
//! * at p1, m and p2 the oxide capacitance (fractions (1-b)/2, b, (1-b)/2 of the computed total)
//!   into a substrate node, and from it to sub the substrate's R || C (the same fractions);
//! * Cp from p1 to p2 (inter-turn and crossing capacitance seen between the ports).
//!   b and Cp are fitted to the computed single-ended and differential impedances, 1 to 10 GHz.
//! * two spirals of one cell couple through K elements between their L0 halves carrying the
//!   computed mutual inductance of the two whole paths.
//!
//! Corners: every series resistor is written as `value * kr` with `tc1` = the resistance-
//! weighted TC1 of its metals; `kr` is the metal corner's sheet-resistance ratio (resistance-
//! weighted over TopMetal2, TopMetal1 and vias). Scaling every conductor resistance of an R-L
//! network by k is exact for a change of resistivity by k: the skin/proximity impedance obeys
//! Z(w; k rho) = k Z(w/k; rho), and so does the ladder. The substrate branch is not scaled.

use super::cplx::{c, inverse, Mat, C64};
use super::{Corner, MetalCorner, SpiralModel};

/// Rung corner frequencies of the skin-effect ladder (Hz).
pub const RUNGS: [f64; 3] = [1.5e9, 5e9, 15e9];

#[derive(Debug, Clone)]
pub struct Lumped {
    pub r0: f64,
    pub l0: f64,
    /// (R_k, L_k) of each rung kept by the fit (L_k > 0).
    pub rungs: Vec<(f64, f64)>,
    pub c_ox: f64,
    pub r_sub: f64,
    pub c_sub: f64,
    /// Fraction of the oxide capacitance at the middle node.
    pub b_mid: f64,
    pub c_p: f64,
    /// Resistance-weighted TC1 (1/K) and the sheet-resistance ratios of the min / max metal corner.
    pub tc1: f64,
    pub k_min: f64,
    pub k_max: f64,
}

/// Series impedance of one spiral's bars alone (no capacitance): every bar in series.
pub fn series_z(m: &SpiralModel, s: usize, f: f64) -> C64 {
    let zb = m.net.peec.zb(f);
    let r = m.spirals[s].bars.clone();
    let mut z = C64::ZERO;
    for i in r.clone() {
        for j in r.clone() {
            z += zb.at(i, j);
        }
    }
    z
}

fn log_grid(f0: f64, f1: f64, n: usize) -> Vec<f64> {
    (0..n).map(|k| f0 * (f1 / f0).powf(k as f64 / (n - 1) as f64)).collect()
}

/// Least squares by normal equations (small, well-scaled systems).
fn lstsq(rows: &[Vec<f64>], rhs: &[f64]) -> Option<Vec<f64>> {
    let n = rows[0].len();
    let mut a = vec![vec![0.0; n + 1]; n];
    for (r, y) in rows.iter().zip(rhs) {
        for i in 0..n {
            for j in 0..n {
                a[i][j] += r[i] * r[j];
            }
            a[i][n] += r[i] * y;
        }
    }
    for k in 0..n {
        let p = (k..n).max_by(|&x, &y| a[x][k].abs().total_cmp(&a[y][k].abs()))?;
        a.swap(k, p);
        if a[k][k].abs() < 1e-300 {
            return None;
        }
        for i in 0..n {
            if i != k {
                let f = a[i][k] / a[k][k];
                for j in k..=n {
                    a[i][j] -= f * a[k][j];
                }
            }
        }
    }
    Some((0..n).map(|i| a[i][n] / a[i][i]).collect())
}

/// Fit R0, L0 and the rung inductances to the computed series impedance (rungs that would come
/// out negative are dropped, and the fit repeated).
fn fit_series(m: &SpiralModel, s: usize) -> (f64, f64, Vec<(f64, f64)>) {
    let fs = log_grid(1e8, 2e10, 40);
    let zs: Vec<C64> = fs.iter().map(|&f| series_z(m, s, f)).collect();
    let mut keep: Vec<f64> = RUNGS.to_vec();
    loop {
        let mut rows = Vec::new();
        let mut rhs = Vec::new();
        for (&f, z) in fs.iter().zip(&zs) {
            let w = 2.0 * std::f64::consts::PI * f;
            let wt = 1.0 / z.abs();
            // unknowns: R0, L0, L_k
            let mut re = vec![wt, 0.0];
            let mut im = vec![0.0, wt * w];
            for &fk in &keep {
                let wk = 2.0 * std::f64::consts::PI * fk;
                // j w wk / (wk + j w) = (w^2 wk + j w wk^2) / (wk^2 + w^2)
                let d = wk * wk + w * w;
                re.push(wt * w * w * wk / d);
                im.push(wt * w * wk * wk / d);
            }
            rows.push(re);
            rhs.push(wt * z.re);
            rows.push(im);
            rhs.push(wt * z.im);
        }
        let x = lstsq(&rows, &rhs).expect("series fit");
        if let Some(bad) = (2..x.len()).filter(|&i| x[i] <= 0.0).min_by(|&a, &b| x[a].total_cmp(&x[b])) {
            keep.remove(bad - 2);
            continue;
        }
        let rungs = keep.iter().zip(&x[2..]).map(|(&fk, &lk)| (2.0 * std::f64::consts::PI * fk * lk, lk)).collect();
        return (x[0].max(0.0), x[1], rungs);
    }
}

impl Lumped {
    /// Series impedance of the whole spiral at resistance factor k.
    pub fn series(&self, f: f64, k: f64) -> C64 {
        let w = 2.0 * std::f64::consts::PI * f;
        let mut z = c(self.r0 * k, w * self.l0);
        for &(r, l) in &self.rungs {
            let zr = c(r * k, 0.0);
            let zl = c(0.0, w * l);
            z += zr * zl / (zr + zl);
        }
        z
    }
    fn shunt(&self, frac: f64, w: f64) -> C64 {
        if frac <= 0.0 {
            return C64::ZERO;
        }
        let yox = c(0.0, w * self.c_ox * frac);
        let ysub = c(frac / self.r_sub, w * self.c_sub * frac);
        (yox.recip() + ysub.recip()).recip()
    }
    /// 2x2 impedance matrix of the lumped network (ports p1, p2 to sub) at resistance factor k.
    pub fn z2(&self, f: f64, k: f64) -> [[C64; 2]; 2] {
        let w = 2.0 * std::f64::consts::PI * f;
        let zh = self.series(f, k).scale(0.5);
        let yh = zh.recip();
        let ye = self.shunt((1.0 - self.b_mid) / 2.0, w);
        let ymid = self.shunt(self.b_mid, w);
        let yp = c(0.0, w * self.c_p);
        // Nodes p1, p2, m.
        let mut y = Mat::zeros(3);
        y.add(0, 0, yh + ye + yp);
        y.add(1, 1, yh + ye + yp);
        y.add(2, 2, yh + yh + ymid);
        y.add(0, 1, -yp);
        y.add(1, 0, -yp);
        y.add(0, 2, -yh);
        y.add(2, 0, -yh);
        y.add(1, 2, -yh);
        y.add(2, 1, -yh);
        let z = inverse(&y).expect("lumped network");
        [[z.at(0, 0), z.at(0, 1)], [z.at(1, 0), z.at(1, 1)]]
    }
}

/// Single-ended (port 2 grounded) and differential impedances of a 2x2 matrix.
pub fn se_diff(z: [[C64; 2]; 2]) -> (C64, C64) {
    let se = z[0][0] - z[0][1] * z[1][0] / z[1][1];
    let diff = z[0][0] - z[0][1] - z[1][0] + z[1][1];
    (se, diff)
}

/// Relative complex error: |ln(a/b)| (captures magnitude and phase; 0.02 ~ 2 %).
pub fn log_err(a: C64, b: C64) -> f64 {
    let r = a / b;
    r.abs().ln().hypot(r.arg())
}

/// Fit the lumped network of spiral s of a model built at the typical corner.
pub fn fit(m: &SpiralModel, s: usize) -> Result<Lumped, String> {
    if m.corner.metal != MetalCorner::Typ || m.corner.temp_c != 27.0 {
        return Err("spiral: the lumped network is fitted at the typical corner, 27 C".into());
    }
    let info = &m.spirals[s];
    let (r0, l0, rungs) = fit_series(m, s);
    // Resistance-weighted TC and corner ratios.
    let pr = &m.process;
    let (mut r2, mut r1, mut rv) = (0.0, 0.0, 0.0);
    for i in info.bars.clone() {
        let b = &m.net.peec.bars[i];
        match b.layer {
            super::peec::Layer::Tm2 => r2 += b.r_dc(),
            super::peec::Layer::Tm1 => r1 += b.r_dc(),
            super::peec::Layer::Via => rv += b.r_dc(),
        }
    }
    let rt = r2 + r1 + rv;
    let tc1 = ((r2 + rv) * pr.tc_tm2 + r1 * pr.tc_tm1) / rt;
    let ratio = |k: usize| (r2 * pr.rs_tm2[k] / pr.rs_tm2[1] + r1 * pr.rs_tm1[k] / pr.rs_tm1[1] + rv * pr.rtv2[k] / pr.rtv2[1]) / rt;
    let mut lm = Lumped {
        r0,
        l0,
        rungs,
        c_ox: info.c_ox,
        r_sub: info.r_sub,
        c_sub: info.c_sub,
        b_mid: 0.5,
        c_p: 0.0,
        tc1,
        k_min: ratio(0),
        k_max: ratio(2),
    };
    // Fit b and Cp to the computed single-ended and differential impedances, 1 to 10 GHz.
    let fs = log_grid(1e9, 1e10, 24);
    let mut target = Vec::new();
    for &f in &fs {
        let z = m.net.z(f)?;
        let [p1, p2] = info.ports;
        target.push(se_diff([[z.at(p1, p1), z.at(p1, p2)], [z.at(p2, p1), z.at(p2, p2)]]));
    }
    let cost = |lm: &Lumped| -> f64 {
        fs.iter()
            .zip(&target)
            .map(|(&f, &(se, df))| {
                let (a, b) = se_diff(lm.z2(f, 1.0));
                log_err(a, se).powi(2) + log_err(b, df).powi(2)
            })
            .sum()
    };
    let cmax = info.c_ox.max(1e-15);
    let mut best = (f64::INFINITY, 0.5, 0.0);
    for bi in 0..=20 {
        for ci in 0..=40 {
            let (b, cp) = (bi as f64 / 20.0, cmax * ci as f64 / 40.0);
            lm.b_mid = b;
            lm.c_p = cp;
            let e = cost(&lm);
            if e < best.0 {
                best = (e, b, cp);
            }
        }
    }
    // Refine by shrinking coordinate steps.
    let (mut b, mut cp) = (best.1, best.2);
    let (mut db, mut dc) = (0.05, cmax / 40.0);
    let mut e0 = best.0;
    for _ in 0..60 {
        let mut moved = false;
        for (nb, nc) in [(b + db, cp), (b - db, cp), (b, cp + dc), (b, cp - dc)] {
            if !(0.0..=1.0).contains(&nb) || nc < 0.0 {
                continue;
            }
            lm.b_mid = nb;
            lm.c_p = nc;
            let e = cost(&lm);
            if e < e0 {
                e0 = e;
                b = nb;
                cp = nc;
                moved = true;
            }
        }
        if !moved {
            db /= 2.0;
            dc /= 2.0;
        }
    }
    lm.b_mid = b;
    lm.c_p = cp;
    Ok(lm)
}

/// Resistance factor of the lumped network at a corner (what the SPICE expressions compute).
pub fn k_at(lm: &Lumped, corner: Corner) -> f64 {
    let k = match corner.metal {
        MetalCorner::Min => lm.k_min,
        MetalCorner::Typ => 1.0,
        MetalCorner::Max => lm.k_max,
    };
    k * (1.0 + lm.tc1 * (corner.temp_c - 27.0))
}

/// The kit's sheet resistance of rppd in each RES corner section (cornerRES.lib), which the
/// metal corner follows: res_typ -> target, res_wcs -> max, res_bcs -> min sheet resistance.
pub fn res_corner_keys(t: &sg13g2_tech::Tech) -> Result<[f64; 3], String> {
    let path = t.kit.root.join("libs.tech/ngspice/models/cornerRES.lib");
    let text = std::fs::read_to_string(&path).map_err(|e| format!("nokit: cannot read {}: {e}", path.display()))?;
    let mut out = [f64::NAN; 3];
    let mut section = "";
    for line in text.lines() {
        let w: Vec<&str> = line.split_whitespace().collect();
        if w.len() >= 2 && w[0].eq_ignore_ascii_case(".lib") {
            section = w[1];
        }
        if w.len() >= 4 && w[0] == ".param" && w[1] == "rsh_rppd" && w[2] == "=" {
            let v: f64 = w[3].parse().map_err(|_| format!("nokit: bad rsh_rppd in {}", path.display()))?;
            match section {
                "res_bcs" => out[0] = v,
                "res_typ" => out[1] = v,
                "res_wcs" => out[2] = v,
                _ => {}
            }
        }
    }
    if out.iter().any(|v| v.is_nan()) || !(out[0] < out[1] && out[1] < out[2]) {
        return Err(format!("nokit: rsh_rppd of res_bcs/res_typ/res_wcs not found in order in {}", path.display()));
    }
    Ok(out)
}

fn num(v: f64) -> String {
    format!("{v:.6e}")
}

/// SPICE subcircuit `name` of a group of spirals: ports `<p1> <p2>` of each spiral in order, then
/// `sub`. `mutual[i][j]` is the mutual inductance of spirals i and j (H).
pub fn spice_subckt(name: &str, spirals: &[(String, Lumped)], mutual: &[Vec<f64>], keys: [f64; 3]) -> String {
    let mut s = String::new();
    let ports: Vec<String> = spirals.iter().flat_map(|(p, _)| [format!("{p}1"), format!("{p}2")]).collect();
    s += &format!(".subckt {name} {} sub\n", ports.join(" "));
    let hi = (keys[1] + keys[2]) / 2.0;
    let lo = (keys[0] + keys[1]) / 2.0;
    for (p, lm) in spirals {
        s += &format!("* spiral {p}: R0 {:.4} ohm, L0 {:.4} nH, rungs (R ohm, L nH) {}; C_ox {:.2} fF (mid fraction {:.3}), R_sub {:.1} ohm, C_sub {:.2} fF, Cp {:.3} fF\n",
            lm.r0, lm.l0 * 1e9,
            lm.rungs.iter().map(|(r, l)| format!("({r:.3}, {:.4})", l * 1e9)).collect::<Vec<_>>().join(" "),
            lm.c_ox * 1e15, lm.b_mid, lm.r_sub, lm.c_sub * 1e15, lm.c_p * 1e15);
        s += &format!("*   metal corner follows the kit's RES corner (rsh_rppd): x{:.4} at res_wcs, x{:.4} at res_bcs; tc1 {:.4e}/K\n", lm.k_max, lm.k_min, lm.tc1);
        s += &format!(".param kr_{p} = {{rsh_rppd > {hi} ? {:.6} : (rsh_rppd < {lo} ? {:.6} : 1)}}\n", lm.k_max, lm.k_min);
        for (half, (from, to)) in [(1, (format!("{p}1"), format!("{p}m"))), (2, (format!("{p}m"), format!("{p}2")))] {
            let mut node = from.clone();
            let next = |k: usize| format!("{p}_{half}_{k}");
            let n1 = next(1);
            s += &format!("R{p}0_{half} {node} {n1} {{{}*kr_{p}}} tc1={:.6e}\n", num(lm.r0 / 2.0), lm.tc1);
            node = n1;
            let last = lm.rungs.len();
            let n2 = if last == 0 { to.clone() } else { next(2) };
            s += &format!("L{p}0_{half} {node} {n2} {}\n", num(lm.l0 / 2.0));
            node = n2;
            for (k, &(r, l)) in lm.rungs.iter().enumerate() {
                let nx = if k + 1 == last { to.clone() } else { next(k + 3) };
                s += &format!("R{p}{}_{half} {node} {nx} {{{}*kr_{p}}} tc1={:.6e}\n", k + 1, num(r / 2.0), lm.tc1);
                s += &format!("L{p}{}_{half} {node} {nx} {}\n", k + 1, num(l / 2.0));
                node = nx;
            }
        }
        for (tag, node, frac) in [("1", format!("{p}1"), (1.0 - lm.b_mid) / 2.0), ("m", format!("{p}m"), lm.b_mid), ("2", format!("{p}2"), (1.0 - lm.b_mid) / 2.0)] {
            if frac <= 0.0 {
                continue;
            }
            s += &format!("C{p}ox{tag} {node} {p}s{tag} {}\n", num(lm.c_ox * frac));
            s += &format!("R{p}sub{tag} {p}s{tag} sub {}\n", num(lm.r_sub / frac));
            s += &format!("C{p}sub{tag} {p}s{tag} sub {}\n", num(lm.c_sub * frac));
        }
        if lm.c_p > 0.0 {
            s += &format!("C{p}p {p}1 {p}2 {}\n", num(lm.c_p));
        }
    }
    for i in 0..spirals.len() {
        for j in i + 1..spirals.len() {
            let (pi, li) = (&spirals[i].0, &spirals[i].1);
            let (pj, lj) = (&spirals[j].0, &spirals[j].1);
            let k = mutual[i][j] / 4.0 / ((li.l0 / 2.0) * (lj.l0 / 2.0)).sqrt();
            s += &format!("* mutual inductance {pi}-{pj}: {:.4} nH (k over the whole paths {:.4})\n", mutual[i][j] * 1e9,
                mutual[i][j] / (mutual[i][i] * mutual[j][j]).sqrt());
            for hi in 1..=2 {
                for hj in 1..=2 {
                    s += &format!("K{pi}{pj}_{hi}{hj} L{pi}0_{hi} L{pj}0_{hj} {k:.6}\n");
                }
            }
        }
    }
    s += &format!(".ends {name}\n");
    s
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::core::{self, CoreParams, LayoutFaults, View};
    use crate::cells::inductor::SpiralParams;
    use crate::cells::spiral_model::{build, Placed};
    use sg13g2_tech::Tech;

    /// |Z| and phase of the lumped network within 2 % of the computation from 1 to 8 GHz,
    /// single-ended and differential; returns the worst (|Z| %, phase %, at f).
    fn check(lm: &Lumped, m: &SpiralModel, s: usize) -> (f64, f64) {
        let k = k_at(lm, m.corner);
        let (mut wm, mut wp) = (0.0f64, 0.0f64);
        for f in log_grid(1e9, 8e9, 29) {
            let (se, df) = m.se_diff(s, f).unwrap();
            let (a, b) = se_diff(lm.z2(f, k));
            for (x, y) in [(a, se), (b, df)] {
                wm = wm.max((x.abs() / y.abs() - 1.0).abs() * 100.0);
                wp = wp.max(((x.arg() - y.arg()) / y.arg()).abs() * 100.0);
            }
        }
        (wm, wp)
    }

    #[test]
    fn lumped_network_follows_the_computation_1_to_8_ghz() {
        let t = Tech::from_env().expect("nokit: set PDK_ROOT");
        // The tank's two spirals as the core places them, then one spiral alone (another size).
        let c = core::circuit(&CoreParams::default(), &t.cmim, &crate::block::sro_core().port_names());
        let lay = core::layout(&t, &c, &LayoutFaults::default(), View::Full).unwrap();
        let placed: Vec<Placed> = lay.spirals.iter().map(|(_, p)| p.clone()).collect();
        let alone = [Placed { params: SpiralParams { turns: 3, width: 8000, space: 3000, inner_d: 140000 }, dx: 0.0, dy: 0.0 }];
        for set in [placed.as_slice(), &alone] {
            let m = build(&t, set, Corner::TYPICAL, 1.0).unwrap();
            for s in 0..set.len() {
                let lm = fit(&m, s).unwrap();
                let (em, ep) = check(&lm, &m, s);
                assert!(em < 2.0 && ep < 2.0, "spiral {s} of {}: |Z| {em:.2} %, phase {ep:.2} %", set.len());
                // At the slow metal corner and 85 C the scaled network still follows the model.
                let hot = build(&t, set, Corner { metal: MetalCorner::Max, temp_c: 85.0 }, 1.0).unwrap();
                let (em, ep) = check(&lm, &hot, s);
                assert!(em < 2.0 && ep < 2.0, "max/85 C, spiral {s}: |Z| {em:.2} %, phase {ep:.2} %");
            }
        }
    }

    #[test]
    fn filament_mesh_is_converged() {
        // Doubling the filament density moves the tank spiral's R and L at 4.5 GHz by less than 2 % / 0.5 %.
        let t = Tech::from_env().expect("nokit: set PDK_ROOT");
        let p = [Placed { params: CoreParams::default().spiral, dx: 0.0, dy: 0.0 }];
        let a = series_z(&build(&t, &p, Corner::TYPICAL, 1.0).unwrap(), 0, 4.5e9);
        let b = series_z(&build(&t, &p, Corner::TYPICAL, 2.0).unwrap(), 0, 4.5e9);
        assert!((a.re / b.re - 1.0).abs() < 0.02, "R {} vs {}", a.re, b.re);
        assert!((a.im / b.im - 1.0).abs() < 0.005, "X {} vs {}", a.im, b.im);
    }
}
