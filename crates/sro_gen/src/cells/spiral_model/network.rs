//! The spiral's full network: the bars (series impedance matrix from peec.rs, mutuals included)
//! between the centre-line nodes, capacitance between nodes (inter-turn sidewall, crossings) and
//! from each node through the oxide into the substrate and on to ground. Solved by modified nodal
//! analysis at each frequency for the port impedance matrix.

use super::cplx::{c, Lu, Mat, C64};
use super::peec::Peec;

/// A node's path to ground: oxide capacitance into the substrate, then the substrate's
/// conductance and capacitance in parallel to the ground contact.
#[derive(Debug, Clone)]
pub struct Shunt {
    pub node: usize,
    pub c_ox: f64,
    pub g_sub: f64,
    pub c_sub: f64,
}

impl Shunt {
    pub fn y(&self, w: f64) -> C64 {
        let yox = c(0.0, w * self.c_ox);
        let ysub = c(self.g_sub, w * self.c_sub);
        if self.c_ox == 0.0 {
            return C64::ZERO;
        }
        (yox.recip() + ysub.recip()).recip()
    }
}

pub struct Network {
    pub peec: Peec,
    /// Number of nodes (ground excluded).
    pub nn: usize,
    /// Capacitance between two nodes (F).
    pub couplings: Vec<(usize, usize, f64)>,
    pub shunts: Vec<Shunt>,
    /// Port nodes, in port order.
    pub ports: Vec<usize>,
}

impl Network {
    /// Port impedance matrix at f (Hz > 0); ports not driven are open.
    pub fn z(&self, f: f64) -> Result<Mat, String> {
        let w = 2.0 * std::f64::consts::PI * f;
        let nb = self.peec.bars.len();
        let nn = self.nn;
        let n = nn + nb;
        let mut m = Mat::zeros(n);
        for s in &self.shunts {
            m.add(s.node, s.node, s.y(w));
        }
        for &(a, b, cc) in &self.couplings {
            let y = c(0.0, w * cc);
            m.add(a, a, y);
            m.add(b, b, y);
            m.add(a, b, -y);
            m.add(b, a, -y);
        }
        let zb = self.peec.zb(f);
        for (k, bar) in self.peec.bars.iter().enumerate() {
            let col = nn + k;
            m.add(bar.na, col, c(1.0, 0.0));
            m.add(bar.nb, col, c(-1.0, 0.0));
            m.add(col, bar.na, c(1.0, 0.0));
            m.add(col, bar.nb, c(-1.0, 0.0));
            for j in 0..nb {
                m.add(col, nn + j, -zb.at(k, j));
            }
        }
        let lu = Lu::new(&m).map_err(|e| format!("spiral network at {f} Hz: {e}"))?;
        let np = self.ports.len();
        let mut z = Mat::zeros(np);
        for (j, &pj) in self.ports.iter().enumerate() {
            let mut rhs = vec![C64::ZERO; n];
            rhs[pj] = c(1.0, 0.0);
            let x = lu.solve(&rhs);
            for (i, &pi) in self.ports.iter().enumerate() {
                z.set(i, j, x[pi]);
            }
        }
        Ok(z)
    }
}
