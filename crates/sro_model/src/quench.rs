//! Periodic quench k_a(t) as a truncated Fourier series
//! k_a(t) = sum_{l=-L..L} B_l e^{j l w_q t},  B_{-l} = conj(B_l).

use crate::complex::Complex;
use std::f64::consts::PI;
use std::fmt;
use std::str::FromStr;

/// Harmonic count the paper uses for the rectangular and sawtooth quenches.
pub const PAPER_HARMONICS: usize = 101;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum QuenchShape {
    /// k_a = B0 + 2 B1 cos(w_q t): peak-to-peak = 4 B1.
    Sinusoidal,
    /// 50 % duty square wave, high for |t| < T/4 (peak at t = 0 like the cosine).
    Rectangular,
    /// Slow linear rise over the whole period, sharp drop at t = 0 (mod T).
    Sawtooth,
}

impl QuenchShape {
    pub const ALL: [QuenchShape; 3] =
        [QuenchShape::Sinusoidal, QuenchShape::Rectangular, QuenchShape::Sawtooth];

    pub fn name(self) -> &'static str {
        match self {
            QuenchShape::Sinusoidal => "sinusoidal",
            QuenchShape::Rectangular => "rectangular",
            QuenchShape::Sawtooth => "sawtooth",
        }
    }
}

impl fmt::Display for QuenchShape {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.name())
    }
}

impl FromStr for QuenchShape {
    type Err = String;
    fn from_str(s: &str) -> Result<Self, String> {
        match s.to_ascii_lowercase().as_str() {
            "sinusoidal" | "sine" | "sin" => Ok(QuenchShape::Sinusoidal),
            "rectangular" | "rect" | "square" => Ok(QuenchShape::Rectangular),
            "sawtooth" | "saw" => Ok(QuenchShape::Sawtooth),
            _ => Err(format!(
                "unknown quench shape '{s}' (expected sinusoidal, rectangular or sawtooth)"
            )),
        }
    }
}

/// Fourier coefficients B_0..B_L of a real periodic quench (negative l by conjugation).
#[derive(Clone, Debug, PartialEq)]
pub struct Quench {
    /// B_l for l = 0..=L.
    coeffs: Vec<Complex>,
}

impl Quench {
    /// From B_0..B_L; B_0 must be real because k_a(t) is real.
    pub fn from_coefficients(coeffs: Vec<Complex>) -> Result<Self, String> {
        if coeffs.is_empty() {
            return Err("quench needs at least B0".into());
        }
        if coeffs[0].im != 0.0 {
            return Err("B0 must be real (k_a(t) is real)".into());
        }
        if coeffs.iter().any(|b| !b.is_finite()) {
            return Err("quench coefficients must be finite".into());
        }
        Ok(Quench { coeffs })
    }

    /// Constant quench k_a = B0 (no harmonics).
    pub fn constant(b0: f64) -> Self {
        Quench { coeffs: vec![Complex::from(b0)] }
    }

    /// k_a = B0 + 2 B1 cos(w_q t).
    pub fn sinusoidal_b1(b0: f64, b1: f64) -> Self {
        Quench { coeffs: vec![Complex::from(b0), Complex::from(b1)] }
    }

    /// Build a shape from its mean B0 and nominal (untruncated) peak-to-peak
    /// amplitude. `harmonics` (L) is ignored for the sinusoid, which needs only L = 1.
    pub fn from_shape(shape: QuenchShape, b0: f64, peak_to_peak: f64, harmonics: usize) -> Self {
        let mut coeffs = vec![Complex::from(b0)];
        match shape {
            QuenchShape::Sinusoidal => coeffs.push(Complex::from(peak_to_peak / 4.0)),
            QuenchShape::Rectangular => {
                // pp * (rect(|t|<T/4) - 1/2): B_l = pp sin(pi l/2)/(pi l)
                for l in 1..=harmonics {
                    let lf = l as f64;
                    let b = peak_to_peak * (PI * lf / 2.0).sin() / (PI * lf);
                    // sin(pi l/2) is exactly 0 for even l; avoid 1e-17 residue.
                    coeffs.push(Complex::from(if l % 2 == 0 { 0.0 } else { b }));
                }
            }
            QuenchShape::Sawtooth => {
                // pp * (t/T - 1/2) on [0, T): B_l = j pp / (2 pi l)
                for l in 1..=harmonics {
                    coeffs.push(Complex::new(0.0, peak_to_peak / (2.0 * PI * l as f64)));
                }
            }
        }
        Quench { coeffs }
    }

    /// L, the highest harmonic index.
    pub fn harmonics(&self) -> usize {
        self.coeffs.len() - 1
    }

    pub fn mean(&self) -> f64 {
        self.coeffs[0].re
    }

    /// B_l for any integer l (zero outside -L..L).
    pub fn coefficient(&self, l: i64) -> Complex {
        let idx = l.unsigned_abs() as usize;
        match self.coeffs.get(idx) {
            None => Complex::ZERO,
            Some(&b) if l >= 0 => b,
            Some(&b) => b.conj(),
        }
    }

    /// k_a at quench phase theta = w_q t (radians).
    pub fn value_at(&self, theta: f64) -> f64 {
        let mut v = self.coeffs[0].re;
        for (l, b) in self.coeffs.iter().enumerate().skip(1) {
            // B_l e^{j l th} + conj = 2 Re(B_l e^{j l th})
            v += 2.0 * (*b * Complex::cis(l as f64 * theta)).re;
        }
        v
    }

    /// d k_a / d theta at quench phase theta.
    pub fn derivative_at(&self, theta: f64) -> f64 {
        let mut v = 0.0;
        for (l, b) in self.coeffs.iter().enumerate().skip(1) {
            let lf = l as f64;
            v += 2.0 * (*b * Complex::new(0.0, lf) * Complex::cis(lf * theta)).re;
        }
        v
    }

    /// (min, max) of k_a over one period, sampled at `points` phases.
    pub fn sampled_range(&self, points: usize) -> (f64, f64) {
        let mut lo = f64::INFINITY;
        let mut hi = f64::NEG_INFINITY;
        for i in 0..points {
            let v = self.value_at(2.0 * PI * i as f64 / points as f64);
            lo = lo.min(v);
            hi = hi.max(v);
        }
        (lo, hi)
    }
}
