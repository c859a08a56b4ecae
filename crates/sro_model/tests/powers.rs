//! Total signal and noise powers (and K at the project's operating point)
//! held against computations that share nothing with the harmonic solver:
//! plain quadrature of the closed-loop response for a constant quench, and
//! RK4 integration of the loop in time (src/timedomain.rs) with a DFT of the
//! periodic steady state for a time-varying one. Every tolerance is far
//! below 3 dB, so a factor of 2 in either total fails.

use sro_model::analysis::{
    analyse, resolve_grid, signal_response, CaseInput, CaseResult, Discretisation, Workload, MAX_OPERATIONS,
    MAX_STORAGE,
};
use sro_model::quench::{Quench, QuenchShape};
use sro_model::{reference, Complex, Network};
use std::f64::consts::PI;

mod common;
use common::{g_direct, time_domain};


fn db_ratio(a: f64, b: f64) -> f64 {
    10.0 * (a / b).log10()
}

/// This project's operating point: `sro-model run --f0 4.5e9 --fq 50e6 --q0 8`.
fn project_case() -> CaseInput {
    let mut case = reference::case(QuenchShape::Sinusoidal);
    case.network.f0_hz = 4.5e9;
    case.network.q0 = 8.0;
    case.fq_hz = 50e6;
    case.signal_freq_hz = 4.5e9;
    case
}

/// Output band [f_lo, f_hi] of eq. (15) from the grid.
fn band(case: &CaseInput, r: &CaseResult) -> (f64, f64) {
    let g = r.grid;
    let f0 = case.network.f0_hz;
    (f0 - g.k1 as f64 * g.delta_f, f0 + g.k2 as f64 * g.delta_f)
}


/// Power of the real signal sampled uniformly over a window of `window_s`
/// seconds (one period of a periodic signal) in the lines k / window_s that
/// fall in [f_lo, f_hi]: sum of 2|V_k|^2, V_k = (1/S) sum_s v_s e^{-j2pi k s/S}.
fn band_power(samples: &[f64], window_s: f64, f_lo: f64, f_hi: f64) -> f64 {
    let len = samples.len();
    let twiddle: Vec<Complex> = (0..len).map(|s| Complex::cis(-2.0 * PI * s as f64 / len as f64)).collect();
    let k_lo = (f_lo * window_s - 1e-6).ceil().max(1.0) as usize;
    let k_hi = (f_hi * window_s + 1e-6).floor() as usize;
    assert!(k_hi < len / 2, "window sampled too coarsely for the band");
    (k_lo..=k_hi)
        .map(|k| {
            let (mut acc, mut idx) = (Complex::ZERO, 0);
            for &v in samples {
                acc += twiddle[idx].scale(v);
                idx += k;
                if idx >= len {
                    idx -= len;
                }
            }
            2.0 * acc.scale(1.0 / len as f64).norm_sqr()
        })
        .sum()
}

/// Signal power in the output band from the time domain: f_in must be a
/// multiple of f_q / `periods` so that the steady state repeats after
/// `periods` quench periods.
fn time_domain_signal_power(case: &CaseInput, r: &CaseResult, steps: usize, settle: usize, periods: usize) -> f64 {
    let ratio = case.signal_freq_hz * periods as f64 / case.fq_hz;
    assert!((ratio - ratio.round()).abs() < 1e-9, "output not periodic over the window");
    let v = time_domain(case, steps, settle).steady_state(periods, 0.0);
    let (f_lo, f_hi) = band(case, r);
    band_power(&v, periods as f64 / case.fq_hz, f_lo, f_hi)
}

/// Noise power in the output band from the time domain: each impulse of
/// eq. (5) (amplitude sqrt(eta/2 Delta f) at f0 + i Delta f) is driven as a
/// sinusoid, its output repeats after m quench periods (f0 must be a multiple
/// of Delta f), and its band power is averaged over input phases 0 and pi/2,
/// which cancels the cross term of a line and a coinciding image
/// (independent noise impulses have random phases). Summed over impulses,
/// two impulses at a time on two threads.
fn time_domain_noise_power(case: &CaseInput, r: &CaseResult, steps: usize, settle: usize) -> f64 {
    let g = r.grid;
    let f0 = case.network.f0_hz;
    assert!((f0 / g.delta_f - (f0 / g.delta_f).round()).abs() < 1e-9, "f0 not on the Delta f grid");
    let (f_lo, f_hi) = band(case, r);
    let amplitude = (case.noise_psd * g.delta_f).sqrt();
    let impulse = |i: i64| {
        let mut one = case.clone();
        one.signal_freq_hz = f0 + i as f64 * g.delta_f;
        one.signal_amplitude = amplitude;
        let run = time_domain(&one, steps, settle);
        [0.0, PI / 2.0]
            .iter()
            .map(|&phase| {
                let v = run.steady_state(g.m, phase);
                0.5 * band_power(&v, g.m as f64 / case.fq_hz, f_lo, f_hi)
            })
            .sum::<f64>()
    };
    let impulses: Vec<i64> = (-(g.k1 as i64)..=g.k2 as i64).collect();
    std::thread::scope(|scope| {
        let handles: Vec<_> = (0..2)
            .map(|t| {
                let (impulses, impulse) = (&impulses, &impulse);
                scope.spawn(move || impulses.iter().skip(t).step_by(2).map(|&i| impulse(i)).sum::<f64>())
            })
            .collect();
        handles.into_iter().map(|h| h.join().unwrap()).sum()
    })
}

#[test]
fn project_operating_point_gain_matches_time_domain() {
    // Its noise windows reach f0 - K1 Delta f - N f_q = -0.75 GHz: this case
    // used to be refused.
    let case = project_case();
    let r = analyse(&case).unwrap();
    let g = r.grid;
    let lowest = case.network.f0_hz - g.k1 as f64 * g.delta_f - g.n as f64 * case.fq_hz;
    assert!(lowest < 0.0, "the case should exercise negative frequencies ({lowest} Hz)");

    // 64 RK4 steps per carrier cycle, 90 cycles per quench period; the mean
    // decay per period is exp(-2 pi 90 * 0.2 / 16) = e^-7.1, so six periods
    // settle the start-up transient far below 0.01 dB.
    let td = time_domain(&case, 64, 6);
    let k_time = 20.0 * td.peak_gain().log10();
    eprintln!(
        "project point: K {:.3} dB (RK4 {k_time:.3} dB), Psig {:.3} dBV, Pnoise {:.3} dBV, SNR {:.3} dB",
        r.gain_db(),
        r.signal_dbv(),
        r.noise_dbv(),
        r.snr_db()
    );
    assert!((r.gain_db() - k_time).abs() < 0.5, "K {} vs RK4 {k_time}", r.gain_db());
    // It is in fact far closer than 0.5 dB.
    assert!((r.gain_db() - k_time).abs() < 0.05, "K {} vs RK4 {k_time}", r.gain_db());

    // Signal power of the same run: f_in = 90 f_q, so one quench period is
    // one period of the steady-state output.
    let p_time = time_domain_signal_power(&case, &r, 64, 6, 1);
    let diff = db_ratio(r.signal_power, p_time);
    eprintln!("project point: Psig {:.4e} V^2, RK4 + DFT {p_time:.4e} V^2 ({diff:.4} dB)", r.signal_power);
    assert!(diff.abs() < 0.1, "{diff} dB");
}

#[test]
fn windows_through_dc_and_negative_frequencies_converge() {
    // N = 200 puts a harmonic at DC (f_in = 90 f_q, and the noise lattice
    // f0 + i Delta f with f0 = 900 Delta f; equal to 0 up to rounding here)
    // and reaches -5.5 GHz;
    // only the truncation changes, so the results must agree with N = 75.
    let base = analyse(&project_case()).unwrap();
    let mut wide = project_case();
    wide.discretisation.harmonics = Some(200);
    let r = analyse(&wide).unwrap();
    for (what, a, b) in [
        ("K", r.gain_db(), base.gain_db()),
        ("Psig", r.signal_dbv(), base.signal_dbv()),
        ("Pnoise", r.noise_dbv(), base.noise_dbv()),
    ] {
        assert!((a - b).abs() < 0.01, "{what}: N=200 {a} vs N=75 {b}");
    }
    // The component exactly at DC is zero (G(j0) = 0).
    let grid = resolve_grid(&wide).unwrap();
    let c = signal_response(&wide, &grid).unwrap();
    assert!(c[grid.n - 90].abs() <= 1e-15 * c[grid.n].abs(), "DC component {:?}", c[grid.n - 90]);
    assert!(c.iter().all(|v| v.is_finite()));
}

#[test]
fn harmonic_exactly_at_dc_is_solved_and_matches_time_domain() {
    // f_in = f0 = 4 f_q with binary-exact ratios: the signal lattice and the
    // noise lattice (f0 = 8 Delta f) hit w = 0 exactly in floating point, where
    // 1/G is infinite; without the identity row this case is "singular". Low
    // Q0 and N = 20 also put strong components at negative frequencies whose
    // images fall on the band lines.
    let case = CaseInput {
        network: Network { k0: 1.0, q0: 2.0, f0_hz: 1.0e6 },
        fq_hz: 2.5e5,
        quench: Quench::sinusoidal_b1(0.5, 0.2),
        signal_amplitude: 1e-3,
        signal_freq_hz: 1.0e6,
        noise_psd: 1e-12,
        discretisation: Discretisation { m: 2, r: 1.0, harmonics: Some(20) },
    };
    let r = analyse(&case).unwrap();
    let grid = resolve_grid(&case).unwrap();
    let c = signal_response(&case, &grid).unwrap();
    assert_eq!(case.signal_freq_hz + -4.0 * case.fq_hz, 0.0);
    assert!(c[grid.n - 4].abs() <= 1e-15 * c[grid.n].abs(), "DC component {:?}", c[grid.n - 4]);
    // Decay per quench period ~ e^-(0.5 w0/(2 Q0) T_q) = e^-3.1: 10 periods settle.
    let p_time = time_domain_signal_power(&case, &r, 128, 10, 1);
    let n_time = time_domain_noise_power(&case, &r, 128, 10);
    let (ds, dn) = (db_ratio(r.signal_power, p_time), db_ratio(r.noise_power, n_time));
    eprintln!("DC case: Psig {ds:.4} dB, Pnoise {dn:.4} dB from RK4");
    assert!(ds.abs() < 0.1, "signal {ds} dB");
    assert!(dn.abs() < 0.1, "noise {dn} dB");
}

#[test]
fn constant_quench_totals_match_quadrature_of_closed_loop() {
    // LTI closed loop G_cl = G / (1 - B0 G) (G contains k0). Independent of
    // the harmonic machinery: signal 2|A|^2 |G_cl(w_in)|^2, noise
    // 2 * integral over [f0/(1+r/Q0), f0(1+r/Q0)] of (eta/2)|G_cl|^2 df by
    // composite Simpson.
    let (k0, b0, q0, f0) = (1.3, 0.55, 20.0, 1.0e6);
    let case = CaseInput {
        network: Network { k0, q0, f0_hz: f0 },
        fq_hz: 1.0e4,
        quench: Quench::constant(b0),
        signal_amplitude: 0.3,
        signal_freq_hz: 1.013e6,
        noise_psd: 1e-18,
        discretisation: Discretisation { m: 4, r: 3.0, harmonics: None },
    };
    let closed = |f: f64| {
        let g = g_direct(k0, q0, f0, f);
        (g / (Complex::ONE - g.scale(b0))).norm_sqr()
    };
    let r = analyse(&case).unwrap();

    let signal = 2.0 * case.signal_amplitude.powi(2) * closed(case.signal_freq_hz);
    let (lo, hi) = (f0 / (1.0 + 3.0 / q0), f0 * (1.0 + 3.0 / q0));
    let intervals = 20_000;
    let h = (hi - lo) / intervals as f64;
    let simpson: f64 = (0..=intervals)
        .map(|k| {
            let w = if k == 0 || k == intervals { 1.0 } else if k % 2 == 1 { 4.0 } else { 2.0 };
            w * closed(lo + k as f64 * h)
        })
        .sum::<f64>()
        * h
        / 3.0;
    let noise = 2.0 * case.noise_psd * simpson;
    let (ds, dn) = (db_ratio(r.signal_power, signal), db_ratio(r.noise_power, noise));
    eprintln!("constant quench: Psig {ds:.5} dB, Pnoise {dn:.5} dB from quadrature");
    // Signal: the same number by two routes. Noise: the model's sum over
    // Delta f bins vs the integral, which differ by the Riemann error and
    // half a bin at each band edge (|G_cl|^2 is down 27 dB there).
    assert!(ds.abs() < 1e-6, "signal {ds} dB");
    assert!(dn.abs() < 0.02, "noise {dn} dB");
    // Gain is |G_cl(w_in)| too.
    assert!((r.gain - closed(case.signal_freq_hz).sqrt()).abs() < 1e-9 * r.gain);
}

#[test]
fn sinusoidal_quench_signal_power_matches_time_domain() {
    // The reference case with time scaled down by 2400 (f0 = 1 MHz, f_q = 1 kHz,
    // f_in = f0 = 1000 f_q): same equation in units of 1/w0, so K, Psig and
    // Pnoise are the reference figures. Net decay per period ~ e^-12.6, so four
    // settle periods suffice.
    let mut case = reference::case(QuenchShape::Sinusoidal);
    case.network.f0_hz = 1.0e6;
    case.fq_hz = 1.0e3;
    case.signal_freq_hz = 1.0e6;
    let r = analyse(&case).unwrap();
    let p_time = time_domain_signal_power(&case, &r, 64, 4, 1);
    let diff = db_ratio(r.signal_power, p_time);
    eprintln!("scaled reference sinusoid: Psig {:.4e} V^2, RK4 + DFT {p_time:.4e} V^2 ({diff:.4} dB)", r.signal_power);
    assert!(diff.abs() < 0.1, "{diff} dB");
}

/// A low-Q SRO whose noise can be integrated impulse by impulse in the time
/// domain at small cost: f0/f_q = 50, Q0 = 10, 38 noise impulses.
fn small_sro() -> CaseInput {
    CaseInput {
        network: Network { k0: 1.0, q0: 10.0, f0_hz: 1.0e6 },
        fq_hz: 2.0e4,
        quench: Quench::sinusoidal_b1(0.8, 0.2465),
        signal_amplitude: 1e-3,
        signal_freq_hz: 1.0e6,
        noise_psd: 1e-12,
        // N above the minimum (19) so the per-impulse truncation is converged.
        discretisation: Discretisation { m: 2, r: 2.0, harmonics: Some(40) },
    }
}

#[test]
fn sinusoidal_quench_noise_power_matches_time_domain() {
    let case = small_sro();
    let r = analyse(&case).unwrap();
    // The quench matters here: a constant B0 would give K = 1/(1 - 0.8) = 14 dB.
    assert!(r.gain_db() > 20.0, "K = {} dB", r.gain_db());
    // Decay per quench period e^-(2 pi 50 * 0.2 / 20) = e^-3.1: 8 periods settle.
    let p_time = time_domain_signal_power(&case, &r, 64, 8, 1);
    let n_time = time_domain_noise_power(&case, &r, 64, 8);
    let (ds, dn) = (db_ratio(r.signal_power, p_time), db_ratio(r.noise_power, n_time));
    eprintln!(
        "small SRO: K {:.3} dB; Psig {:.4e} vs RK4 {p_time:.4e} ({ds:.4} dB); Pnoise {:.4e} vs RK4 {n_time:.4e} ({dn:.4} dB)",
        r.gain_db(),
        r.signal_power,
        r.noise_power
    );
    assert!(ds.abs() < 0.1, "signal {ds} dB");
    assert!(dn.abs() < 0.1, "noise {dn} dB");
}

#[test]
fn negative_frequency_images_fold_onto_the_band() {
    // Degenerate parametric amplifier: f_q = 2 f0, f_in = f0. The response to
    // the input phasor has a strong component at f_in - f_q = -f0, whose
    // image lands on the input line at +f0 and adds coherently; noise
    // impulses at f0 + i Delta f have images at f0 - i Delta f.
    let case = CaseInput {
        network: Network { k0: 1.0, q0: 5.0, f0_hz: 1.0e6 },
        fq_hz: 2.0e6,
        quench: Quench::sinusoidal_b1(0.5, 0.2),
        signal_amplitude: 1e-3,
        signal_freq_hz: 1.0e6,
        noise_psd: 1e-12,
        discretisation: Discretisation { m: 10, r: 2.0, harmonics: Some(10) },
    };
    let r = analyse(&case).unwrap();
    // Output repeats after one input period = 2 quench periods; 128 steps per
    // carrier cycle, slowest decay ~ e^-(0.3 w0/(2 Q0) t): 200 periods settle.
    let p_time = time_domain_signal_power(&case, &r, 128, 200, 2);
    let n_time = time_domain_noise_power(&case, &r, 128, 200);
    let (ds, dn) = (db_ratio(r.signal_power, p_time), db_ratio(r.noise_power, n_time));

    // Without the image, the band would hold the direct line alone.
    let grid = resolve_grid(&case).unwrap();
    let c = signal_response(&case, &grid).unwrap();
    let direct_only = 2.0 * c[grid.n].norm_sqr();
    let missing = db_ratio(p_time, direct_only);
    eprintln!(
        "parametric: Psig {ds:.4} dB, Pnoise {dn:.4} dB from RK4; direct line alone is {missing:.2} dB low"
    );
    assert!(missing > 1.0, "the image should matter here ({missing} dB)");
    assert!(ds.abs() < 0.1, "signal {ds} dB");
    assert!(dn.abs() < 0.1, "noise {dn} dB");
}

#[test]
fn reference_and_project_cases_are_under_the_size_limit() {
    let mut cases: Vec<(String, CaseInput)> =
        QuenchShape::ALL.iter().map(|&s| (format!("reference {s}"), reference::case(s))).collect();
    for shape in QuenchShape::ALL {
        let mut c = project_case();
        c.quench = reference::quench(shape);
        cases.push((format!("project {shape}"), c));
    }
    for (name, case) in &cases {
        let w = Workload::estimate(case, &resolve_grid(case).unwrap());
        eprintln!("{name}: {:.3e} operations, {:.3e} stored values", w.operations, w.storage);
        // Well under, not just under: at least 20x margin.
        assert!(w.operations < MAX_OPERATIONS / 20.0 && w.storage < MAX_STORAGE / 20.0, "{name}: {w:?}");
    }
    // The rectangular reference quench has 1542 impulses in 10 classes of
    // 465 harmonics with half-band 101: about 3.2e8 operations.
    let rect = reference::case(QuenchShape::Rectangular);
    let w = Workload::estimate(&rect, &resolve_grid(&rect).unwrap());
    assert!(w.operations > 2e8 && w.operations < 5e8, "{w:?}");

    // f_q = 1 kHz: 3.7e6 impulses in systems of 1.1e6 harmonics.
    let mut big = reference::case(QuenchShape::Sinusoidal);
    big.fq_hz = 1e3;
    let err = resolve_grid(&big).unwrap_err();
    assert!(err.contains("run too large") && err.contains("limit of 1e11"), "{err}");
}
