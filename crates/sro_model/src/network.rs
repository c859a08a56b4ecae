//! Selective network G(s) = k0 (s w0/Q0) / (s^2 + s w0/Q0 + w0^2).

use crate::complex::Complex;
use std::f64::consts::PI;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Network {
    pub k0: f64,
    pub q0: f64,
    /// Centre frequency f0 in Hz.
    pub f0_hz: f64,
}

impl Network {
    pub fn w0(&self) -> f64 {
        2.0 * PI * self.f0_hz
    }

    /// G(j w), w in rad/s.
    pub fn response(&self, w: f64) -> Complex {
        self.inverse_response(w).recip()
    }

    /// 1/G(j w) = 1/k0 - j (Q0/k0)(w0/w - w/w0); finite everywhere except w = 0,
    /// which is why the solver is written in terms of 1/G rather than G.
    pub fn inverse_response(&self, w: f64) -> Complex {
        let w0 = self.w0();
        Complex::new(1.0 / self.k0, -(self.q0 / self.k0) * (w0 / w - w / w0))
    }

    /// Closed loop with a constant quench B0: G / (1 - B0 G) (G already contains k0).
    pub fn constant_quench_response(&self, w: f64, b0: f64) -> Complex {
        let g = self.response(w);
        g / (Complex::ONE - g.scale(b0))
    }
}
