//! Direct time-domain integration of the same linear time-varying loop, used
//! as an independent check of the frequency-domain model:
//!   v'' + (w0/Q0) v' + w0^2 v = k0 (w0/Q0) d/dt[ v_i + k_a(t) v ],
//! driven by v_i = 2 A cos(w_in t + phase), integrated with fixed-step RK4.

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
        let dt = 1.0 / (self.signal_freq_hz * self.steps_per_cycle as f64);
        let steps_per_period = (1.0 / (self.fq_hz * dt)).round() as usize;
        let samples = self.integrate(dt, steps_per_period * self.settle_periods, steps_per_period, 0.0);
        let peak = samples.iter().fold(0.0f64, |p, v| p.max(v.abs()));
        peak / (2.0 * self.amplitude)
    }

    /// v_o(t) in steady state over `periods` quench periods, for the input
    /// 2A cos(w_in t + phase): `periods` times P samples, uniformly spaced by
    /// T_q / P, where P = ceil(steps_per_cycle * max(f_in, f0) / f_q) so a
    /// quench period is a whole number of steps (for a DFT over the window).
    pub fn steady_state(&self, periods: usize, phase: f64) -> Vec<f64> {
        let top = self.signal_freq_hz.max(self.network.f0_hz);
        let per_period = (self.steps_per_cycle as f64 * top / self.fq_hz).ceil() as usize;
        let dt = 1.0 / (self.fq_hz * per_period as f64);
        self.integrate(dt, per_period * self.settle_periods, per_period * periods, phase)
    }

    /// RK4 from rest; returns v after each of the `keep` steps that follow
    /// the first `skip` steps.
    fn integrate(&self, dt: f64, skip: usize, keep: usize, phase: f64) -> Vec<f64> {
        let w0 = self.network.w0();
        let damping = w0 / self.network.q0; // w0/Q0
        let k0 = self.network.k0;
        let wq = 2.0 * PI * self.fq_hz;
        let w_in = 2.0 * PI * self.signal_freq_hz;
        let a2 = 2.0 * self.amplitude;

        // State (v, v'); returns (v', v'').
        let deriv = |t: f64, v: f64, dv: f64| {
            let ka = self.quench.value_at(wq * t);
            let dka = self.quench.derivative_at(wq * t) * wq;
            let dvi = -a2 * w_in * (w_in * t + phase).sin();
            let ddv = -damping * (1.0 - k0 * ka) * dv - w0 * w0 * v + k0 * damping * (dka * v + dvi);
            (dv, ddv)
        };

        let (mut t, mut v, mut dv) = (0.0, 0.0, 0.0);
        let mut samples = Vec::with_capacity(keep);
        for step in 0..skip + keep {
            let (k1v, k1d) = deriv(t, v, dv);
            let (k2v, k2d) = deriv(t + dt / 2.0, v + dt / 2.0 * k1v, dv + dt / 2.0 * k1d);
            let (k3v, k3d) = deriv(t + dt / 2.0, v + dt / 2.0 * k2v, dv + dt / 2.0 * k2d);
            let (k4v, k4d) = deriv(t + dt, v + dt * k3v, dv + dt * k3d);
            v += dt / 6.0 * (k1v + 2.0 * k2v + 2.0 * k3v + k4v);
            dv += dt / 6.0 * (k1d + 2.0 * k2d + 2.0 * k3d + k4d);
            t = (step + 1) as f64 * dt;
            if step >= skip {
                samples.push(v);
            }
        }
        samples
    }
}
