//! Helpers shared by the model's integration tests.

use sro_model::Complex;
use std::f64::consts::PI;

/// G(jw) written out directly from eq. (3), independent of network.rs.
pub fn g_direct(k0: f64, q0: f64, f0: f64, f: f64) -> Complex {
    let (w0, w) = (2.0 * PI * f0, 2.0 * PI * f);
    let s = Complex::new(0.0, w);
    let num = s * Complex::from(k0 * w0 / q0);
    let den = s * s + s * Complex::from(w0 / q0) + Complex::from(w0 * w0);
    num / den
}
