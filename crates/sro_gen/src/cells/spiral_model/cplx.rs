//! A small complex type and dense complex LU, enough for the spiral computation (no dependency).

use std::ops::{Add, AddAssign, Div, Mul, Neg, Sub, SubAssign};

#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct C64 {
    pub re: f64,
    pub im: f64,
}

pub const fn c(re: f64, im: f64) -> C64 {
    C64 { re, im }
}

impl C64 {
    pub const ZERO: C64 = C64 { re: 0.0, im: 0.0 };
    pub fn abs(self) -> f64 {
        self.re.hypot(self.im)
    }
    pub fn arg(self) -> f64 {
        self.im.atan2(self.re)
    }
    pub fn scale(self, k: f64) -> C64 {
        c(self.re * k, self.im * k)
    }
    pub fn recip(self) -> C64 {
        let d = self.re * self.re + self.im * self.im;
        c(self.re / d, -self.im / d)
    }
}
impl Add for C64 {
    type Output = C64;
    fn add(self, o: C64) -> C64 {
        c(self.re + o.re, self.im + o.im)
    }
}
impl Sub for C64 {
    type Output = C64;
    fn sub(self, o: C64) -> C64 {
        c(self.re - o.re, self.im - o.im)
    }
}
impl Mul for C64 {
    type Output = C64;
    fn mul(self, o: C64) -> C64 {
        c(self.re * o.re - self.im * o.im, self.re * o.im + self.im * o.re)
    }
}
impl Div for C64 {
    type Output = C64;
    fn div(self, o: C64) -> C64 {
        self * o.recip()
    }
}
impl Neg for C64 {
    type Output = C64;
    fn neg(self) -> C64 {
        c(-self.re, -self.im)
    }
}
impl AddAssign for C64 {
    fn add_assign(&mut self, o: C64) {
        self.re += o.re;
        self.im += o.im;
    }
}
impl SubAssign for C64 {
    fn sub_assign(&mut self, o: C64) {
        self.re -= o.re;
        self.im -= o.im;
    }
}

/// Dense square complex matrix, row-major.
#[derive(Clone, Debug)]
pub struct Mat {
    pub n: usize,
    pub a: Vec<C64>,
}

impl Mat {
    pub fn zeros(n: usize) -> Mat {
        Mat { n, a: vec![C64::ZERO; n * n] }
    }
    pub fn at(&self, i: usize, j: usize) -> C64 {
        self.a[i * self.n + j]
    }
    pub fn add(&mut self, i: usize, j: usize, v: C64) {
        self.a[i * self.n + j] += v;
    }
    pub fn set(&mut self, i: usize, j: usize, v: C64) {
        self.a[i * self.n + j] = v;
    }
}

/// LU factorisation with partial pivoting.
pub struct Lu {
    n: usize,
    a: Vec<C64>,
    piv: Vec<usize>,
}

impl Lu {
    pub fn new(m: &Mat) -> Result<Lu, String> {
        let n = m.n;
        let mut a = m.a.clone();
        let mut piv: Vec<usize> = (0..n).collect();
        for k in 0..n {
            let mut p = k;
            let mut best = a[k * n + k].abs();
            for i in k + 1..n {
                let v = a[i * n + k].abs();
                if v > best {
                    best = v;
                    p = i;
                }
            }
            if best == 0.0 || !best.is_finite() {
                return Err(format!("singular matrix at pivot {k} of {n}"));
            }
            if p != k {
                for j in 0..n {
                    a.swap(k * n + j, p * n + j);
                }
                piv.swap(k, p);
            }
            let inv = a[k * n + k].recip();
            for i in k + 1..n {
                let f = a[i * n + k] * inv;
                if f == C64::ZERO {
                    continue;
                }
                a[i * n + k] = f;
                let (top, bottom) = a.split_at_mut(i * n);
                let rowk = &top[k * n..k * n + n];
                let rowi = &mut bottom[..n];
                for j in k + 1..n {
                    rowi[j] -= f * rowk[j];
                }
            }
        }
        Ok(Lu { n, a, piv })
    }
    pub fn solve(&self, b: &[C64]) -> Vec<C64> {
        let n = self.n;
        let mut x: Vec<C64> = self.piv.iter().map(|&p| b[p]).collect();
        for i in 0..n {
            let mut s = x[i];
            for j in 0..i {
                s -= self.a[i * n + j] * x[j];
            }
            x[i] = s;
        }
        for i in (0..n).rev() {
            let mut s = x[i];
            for j in i + 1..n {
                s -= self.a[i * n + j] * x[j];
            }
            x[i] = s / self.a[i * n + i];
        }
        x
    }
}

/// Inverse of a square matrix.
pub fn inverse(m: &Mat) -> Result<Mat, String> {
    let lu = Lu::new(m)?;
    let n = m.n;
    let mut out = Mat::zeros(n);
    let mut e = vec![C64::ZERO; n];
    for j in 0..n {
        e.iter_mut().for_each(|v| *v = C64::ZERO);
        e[j] = c(1.0, 0.0);
        let x = lu.solve(&e);
        for i in 0..n {
            out.set(i, j, x[i]);
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn lu_solves_a_small_system() {
        let mut m = Mat::zeros(3);
        let v = [[c(2.0, 1.0), c(0.0, 1.0), c(1.0, 0.0)], [c(1.0, 0.0), c(3.0, -1.0), c(0.5, 0.5)], [c(0.0, 2.0), c(1.0, 1.0), c(4.0, 0.0)]];
        for i in 0..3 {
            for j in 0..3 {
                m.set(i, j, v[i][j]);
            }
        }
        let x0 = [c(1.0, -1.0), c(0.5, 2.0), c(-1.0, 0.25)];
        let b: Vec<C64> = (0..3).map(|i| (0..3).fold(C64::ZERO, |s, j| s + v[i][j] * x0[j])).collect();
        let x = Lu::new(&m).unwrap().solve(&b);
        for i in 0..3 {
            assert!((x[i] - x0[i]).abs() < 1e-12);
        }
    }
}
