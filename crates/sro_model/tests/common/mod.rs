//! Helpers shared by the model's integration tests.

use sro_model::analysis::CaseInput;
use sro_model::timedomain::TimeDomainRun;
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

/// The time-domain integration of one case (an independent check of the frequency-domain model).
pub fn time_domain(case: &CaseInput, steps_per_cycle: usize, settle_periods: usize) -> TimeDomainRun {
    TimeDomainRun {
        network: case.network,
        quench: case.quench.clone(),
        fq_hz: case.fq_hz,
        amplitude: case.signal_amplitude,
        signal_freq_hz: case.signal_freq_hz,
        steps_per_cycle,
        settle_periods,
    }
}
