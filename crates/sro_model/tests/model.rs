//! The model held against independent computations (never against the paper).

use sro_model::analysis::{analyse, noise_output, resolve_grid, signal_response, CaseInput, Discretisation};
use sro_model::quench::{Quench, QuenchShape};
use sro_model::{reference, Complex, Network};
use std::f64::consts::PI;

mod common;
use common::{g_direct, time_domain};


fn small_case(quench: Quench, k0: f64) -> CaseInput {
    CaseInput {
        network: Network { k0, q0: 20.0, f0_hz: 1.0e6 },
        fq_hz: 1.0e4,
        quench,
        signal_amplitude: 0.3,
        signal_freq_hz: 1.013e6, // off centre on purpose
        noise_psd: 1e-18,
        discretisation: Discretisation { m: 4, r: 3.0, harmonics: None },
    }
}

fn db(x: f64) -> f64 {
    20.0 * x.log10()
}

#[test]
fn no_quench_gives_bare_network_response() {
    let zeros = Quench::from_coefficients(vec![Complex::ZERO; 6]).unwrap();
    let case = small_case(zeros, 1.7);
    let grid = resolve_grid(&case).unwrap();
    let c = signal_response(&case, &grid).unwrap();
    let expected = g_direct(1.7, 20.0, 1.0e6, case.signal_freq_hz).scale(case.signal_amplitude);
    let centre = c[grid.n];
    assert!((centre - expected).abs() < 1e-12 * expected.abs(), "{centre:?} vs {expected:?}");
    for (k, v) in c.iter().enumerate() {
        if k != grid.n {
            assert_eq!(v.abs(), 0.0, "component {k} should be zero");
        }
    }
    // And K is |G(j w_in)|.
    let r = analyse(&case).unwrap();
    assert!((r.gain - expected.abs() / case.signal_amplitude).abs() < 1e-9);
}

#[test]
fn constant_quench_gives_closed_loop_response() {
    let (k0, b0) = (1.3, 0.55);
    let case = small_case(Quench::constant(b0), k0);
    let grid = resolve_grid(&case).unwrap();
    let c = signal_response(&case, &grid).unwrap();
    let g = g_direct(k0, 20.0, 1.0e6, case.signal_freq_hz);
    let expected = (g / (Complex::ONE - g.scale(b0))).scale(case.signal_amplitude);
    assert!((c[grid.n] - expected).abs() < 1e-12 * expected.abs(), "{:?} vs {expected:?}", c[grid.n]);
    assert!(c.iter().enumerate().all(|(k, v)| k == grid.n || v.abs() == 0.0));

    // Noise with a constant quench: each impulse only reaches its own
    // frequency, so PSD_out = PSD_in |G/(1-B0 G)|^2 bin by bin.
    let noise = noise_output(&case, &grid, 2).unwrap();
    for (idx, p) in noise.iter().enumerate() {
        let f = case.network.f0_hz + (idx as f64 - grid.k1 as f64) * grid.delta_f;
        let h = g_direct(k0, 20.0, 1.0e6, f);
        let want = (h / (Complex::ONE - h.scale(b0))).norm_sqr() * case.noise_psd * grid.delta_f;
        assert!((p - want).abs() < 1e-10 * want, "bin {idx}: {p} vs {want}");
    }
}

/// Reference sinusoidal quench, with time scaled down by 2400 (f0 = 1 MHz,
/// f_q = 1 kHz): the same equation in units of 1/w0, so K is unchanged.
fn scaled_reference(quench: Quench) -> CaseInput {
    let mut case = reference::case(QuenchShape::Sinusoidal);
    case.network.f0_hz = 1.0e6;
    case.fq_hz = 1.0e3;
    case.signal_freq_hz = 1.0e6;
    case.quench = quench;
    case
}

fn time_domain_gain(case: &CaseInput) -> f64 {
    // Net decay over one period is exp(-2 pi f0/fq (1-k0 B0)/(2 Q0)) ~ e^-12.6,
    // so four periods leave the start-up transient far below 0.01 dB.
    time_domain(case, 64, 4).peak_gain()
}

#[test]
fn time_domain_rk4_matches_gain_sinusoidal_quench() {
    let case = scaled_reference(reference::quench(QuenchShape::Sinusoidal));
    let freq = analyse(&case).unwrap().gain_db();
    let time = db(time_domain_gain(&case));
    eprintln!("sinusoidal K: frequency domain {freq:.4} dB, RK4 {time:.4} dB");
    assert!((freq - time).abs() < 0.5, "K differs: {freq} vs {time}");
    // It is in fact far closer than the required 0.5 dB.
    assert!((freq - time).abs() < 0.05, "K differs: {freq} vs {time}");
}

#[test]
fn time_domain_rk4_matches_gain_off_tune_and_truncated_sawtooth() {
    // A few harmonics keep the RK4 quench evaluation cheap.
    let quench = Quench::from_shape(QuenchShape::Sawtooth, 0.8, 1.17, 8);
    let mut case = scaled_reference(quench);
    case.signal_freq_hz = 1.0e6 * (1.0 + 0.2 / case.network.q0); // 0.2 bandwidths off
    let freq = analyse(&case).unwrap().gain_db();
    let time = db(time_domain_gain(&case));
    eprintln!("sawtooth(L=8) off-tune K: frequency domain {freq:.4} dB, RK4 {time:.4} dB");
    assert!((freq - time).abs() < 0.5, "K differs: {freq} vs {time}");
}

#[test]
fn results_converge_as_harmonics_grow() {
    for shape in [QuenchShape::Rectangular, QuenchShape::Sawtooth] {
        let mut case = reference::case(shape);
        case.discretisation.r = 0.5; // min N = 20, so small N are allowed
        let run = |n: usize| {
            let mut c = case.clone();
            c.discretisation.harmonics = Some(n);
            let r = analyse(&c).unwrap();
            (r.gain_db(), r.signal_dbv(), r.noise_dbv())
        };
        let results: Vec<_> = [20, 40, 80, 160, 320].into_iter().map(run).collect();
        for w in results.windows(3) {
            let (a, b, c) = (w[0], w[1], w[2]);
            assert!((c.0 - b.0).abs() < (b.0 - a.0).abs(), "{shape} K not converging: {results:?}");
            assert!((c.1 - b.1).abs() < (b.1 - a.1).abs(), "{shape} Psig not converging: {results:?}");
        }
        eprintln!("{shape} (K, Psig, Pnoise) for N = 20, 40, 80, 160, 320: {results:?}");
        let (last, prev) = (results[4], results[3]);
        assert!((last.0 - prev.0).abs() < 0.01, "{shape}: {results:?}");
        assert!((last.1 - prev.1).abs() < 0.01, "{shape}: {results:?}");
        assert!((last.2 - prev.2).abs() < 0.01, "{shape}: {results:?}");
    }
}

/// The per-class shared window against the paper's per-impulse truncation,
/// done naively: one solve per noise impulse, powers summed per frequency.
#[test]
fn shared_window_noise_matches_per_impulse_solves() {
    let quenches = [
        reference::quench(QuenchShape::Sinusoidal),
        Quench::from_shape(QuenchShape::Rectangular, 0.8, 0.7049, 21),
    ];
    for quench in quenches {
        let mut case = reference::case(QuenchShape::Sinusoidal);
        case.quench = quench;
        case.discretisation = Discretisation { m: 4, r: 1.0, harmonics: Some(60) };
        let grid = resolve_grid(&case).unwrap();
        let fast = noise_output(&case, &grid, 3).unwrap();

        let mut naive = vec![0.0; grid.k1 + grid.k2 + 1];
        for i in -(grid.k1 as i64)..=grid.k2 as i64 {
            let mut single = case.clone();
            single.signal_freq_hz = case.network.f0_hz + i as f64 * grid.delta_f;
            single.signal_amplitude = (case.noise_psd * grid.delta_f).sqrt();
            let c = signal_response(&single, &grid).unwrap();
            for (k, v) in c.iter().enumerate() {
                let i_prime = i + grid.m as i64 * (k as i64 - grid.n as i64);
                if i_prime >= -(grid.k1 as i64) && i_prime <= grid.k2 as i64 {
                    naive[(i_prime + grid.k1 as i64) as usize] += v.norm_sqr();
                }
            }
        }
        let total_fast: f64 = fast.iter().sum();
        let total_naive: f64 = naive.iter().sum();
        let diff_db = 10.0 * (total_fast / total_naive).log10();
        eprintln!("L={}: shared window vs per-impulse noise power: {diff_db:.5} dB", case.quench.harmonics());
        assert!(diff_db.abs() < 0.02, "{diff_db} dB");
    }
}

#[test]
fn quench_builders_give_expected_waveforms() {
    let (b0, points) = (0.8, 4096);
    let mean = |q: &Quench| (0..points).map(|k| q.value_at(2.0 * PI * k as f64 / points as f64)).sum::<f64>() / points as f64;

    let sine = Quench::from_shape(QuenchShape::Sinusoidal, b0, 0.986, 101);
    assert_eq!(sine.harmonics(), 1);
    assert!((sine.coefficient(1).re - 0.2465).abs() < 1e-15);
    let (lo, hi) = sine.sampled_range(points);
    assert!((mean(&sine) - b0).abs() < 1e-12);
    assert!((hi - lo - 0.986).abs() < 1e-9);
    assert!((sine.value_at(0.0) - (b0 + 0.493)).abs() < 1e-12);
    // derivative_at (used by the RK4 check) against a central difference.
    for q in [&sine, &Quench::from_shape(QuenchShape::Sawtooth, b0, 1.0, 8)] {
        let (th, h) = (0.7, 1e-6);
        let fd = (q.value_at(th + h) - q.value_at(th - h)) / (2.0 * h);
        assert!((q.derivative_at(th) - fd).abs() < 1e-6, "derivative");
    }

    // Truncated series: Gibbs overshoot ~9 % of the jump at each edge.
    let gibbs = |pp: f64, lo: f64, hi: f64| hi - lo >= pp && hi - lo <= 1.2 * pp;

    let pp = 0.7049;
    let rect = Quench::from_shape(QuenchShape::Rectangular, b0, pp, 101);
    assert_eq!(rect.harmonics(), 101);
    let (lo, hi) = rect.sampled_range(points);
    assert!((mean(&rect) - b0).abs() < 1e-12);
    assert!(gibbs(pp, lo, hi), "rect p-p {}", hi - lo);
    // Flat tops away from the edges at +-pi/2.
    assert!((rect.value_at(0.0) - (b0 + pp / 2.0)).abs() < 0.01 * pp);
    assert!((rect.value_at(PI) - (b0 - pp / 2.0)).abs() < 0.01 * pp);
    assert!((rect.value_at(PI / 2.0) - b0).abs() < 1e-9, "edge midpoint");

    let pp = 1.1693;
    let saw = Quench::from_shape(QuenchShape::Sawtooth, b0, pp, 101);
    let (lo, hi) = saw.sampled_range(points);
    assert!((mean(&saw) - b0).abs() < 1e-12);
    assert!(gibbs(pp, lo, hi), "saw p-p {}", hi - lo);
    // Slow linear rise from B0 - pp/2 to B0 + pp/2 over the period.
    for frac in [0.25, 0.5, 0.75] {
        let want = b0 + pp * (frac - 0.5);
        assert!((saw.value_at(2.0 * PI * frac) - want).abs() < 0.01 * pp, "saw at {frac}");
    }
    let slope = (saw.value_at(1.5 * PI) - saw.value_at(0.5 * PI)) / PI;
    assert!((slope - pp / (2.0 * PI)).abs() < 0.01 * pp, "rise slope {slope}");
    // Sharp drop at theta = 0: value just before is near the top, just after near the bottom.
    assert!(saw.value_at(-0.1) > b0 + 0.4 * pp && saw.value_at(0.1) < b0 - 0.4 * pp);
}

#[test]
fn invalid_inputs_are_rejected() {
    let base = reference::case(QuenchShape::Sinusoidal);
    let mut c = base.clone();
    c.network.q0 = 0.0;
    assert!(resolve_grid(&c).unwrap_err().contains("Q0"));
    let mut c = base.clone();
    c.discretisation.m = 0;
    assert!(resolve_grid(&c).is_err());
    let mut c = base.clone();
    c.discretisation.harmonics = Some(100);
    assert!(resolve_grid(&c).unwrap_err().contains("too small"));
    let mut c = base.clone();
    c.quench = Quench::constant(1.0);
    assert!(resolve_grid(&c).is_err(), "k0 B0 = 1 has no steady state");
    assert!("triangle".parse::<QuenchShape>().is_err());
}
