//! Direct time-domain integration of the same linear time-varying loop, used
//! as an independent check of the frequency-domain model:
//!   v'' + (w0/Q0) v' + w0^2 v = k0 (w0/Q0) d/dt[ v_i + k_a(t) v ],
//! driven by v_i = 2 A cos(w_in t), integrated with fixed-step RK4.

use crate::network::Network;
use crate::quench::Quench;
use std::f64::consts::PI;

pub struct TimeDomainRun {
    pub network: Network,
    pub quench: Quench,
    pub fq_hz: f64,
    /// Positive-frequency phasor amplitude A (real input is 2A cos).
    pub amplitude: f64,
    pub signal_freq_hz: f64,
    /// RK4 steps per input carrier cycle.
    pub steps_per_cycle: usize,
    /// Quench periods discarded while the start-up transient dies out.
    pub settle_periods: usize,
}

impl TimeDomainRun {
    /// Peak |v_o| over one quench period in steady state, divided by the input
    /// amplitude 2A: the same K as the frequency-domain envelope peak.
    pub fn peak_gain(&self) -> f64 {
        let w0 = self.network.w0();
        let damping = w0 / self.network.q0; // w0/Q0
        let k0 = self.network.k0;
        let wq = 2.0 * PI * self.fq_hz;
        let w_in = 2.0 * PI * self.signal_freq_hz;
        let a2 = 2.0 * self.amplitude;
        let dt = 1.0 / (self.signal_freq_hz * self.steps_per_cycle as f64);
        let steps_per_period = (1.0 / (self.fq_hz * dt)).round() as usize;

        // State (v, v'); returns (v', v'').
        let deriv = |t: f64, v: f64, dv: f64| {
            let ka = self.quench.value_at(wq * t);
            let dka = self.quench.derivative_at(wq * t) * wq;
            let dvi = -a2 * w_in * (w_in * t).sin();
            let ddv = -damping * (1.0 - k0 * ka) * dv - w0 * w0 * v + k0 * damping * (dka * v + dvi);
            (dv, ddv)
        };

        let (mut t, mut v, mut dv) = (0.0, 0.0, 0.0);
        let mut peak: f64 = 0.0;
        let total = steps_per_period * (self.settle_periods + 1);
        for step in 0..total {
            let (k1v, k1d) = deriv(t, v, dv);
            let (k2v, k2d) = deriv(t + dt / 2.0, v + dt / 2.0 * k1v, dv + dt / 2.0 * k1d);
            let (k3v, k3d) = deriv(t + dt / 2.0, v + dt / 2.0 * k2v, dv + dt / 2.0 * k2d);
            let (k4v, k4d) = deriv(t + dt, v + dt * k3v, dv + dt * k3d);
            v += dt / 6.0 * (k1v + 2.0 * k2v + 2.0 * k3v + k4v);
            dv += dt / 6.0 * (k1d + 2.0 * k2d + 2.0 * k3d + k4d);
            t = (step + 1) as f64 * dt;
            if step >= steps_per_period * self.settle_periods {
                peak = peak.max(v.abs());
            }
        }
        peak / a2
    }
}
