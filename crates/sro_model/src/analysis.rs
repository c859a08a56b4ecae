//! Signal and noise analysis of the SRO loop v_o = G(s)[v_i + k_a(t) v_o]
//! with the frequency-domain technique of Bonet-Dalmau et al.
//!
//! For an input phasor A at w_in the output has components c_n at
//! w_in + n w_q. Eq. (8), c = G a + G D c, is solved here in the form
//!     (diag(1/G_n) - D) c = a,      D_{n,k} = B_{n-k},
//! which is banded with L sub- and super-diagonals and avoids dividing by G.

use crate::complex::Complex;
use crate::network::Network;
use crate::quench::Quench;
use crate::solve::{BandedLu, ColumnBlock};
use std::f64::consts::PI;

/// Boltzmann constant, J/K.
pub const BOLTZMANN: f64 = 1.380_649e-23;

/// Discretisation of the paper: Delta w = w_q/m, noise range
/// w0/(1+r/Q0) .. w0(1+r/Q0), N harmonics each side of an input line.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Discretisation {
    pub m: usize,
    pub r: f64,
    /// None: use the smallest N the paper allows, ceil((K1+K2)/m).
    pub harmonics: Option<usize>,
}

/// Everything that defines one SRO case.
#[derive(Clone, Debug)]
pub struct CaseInput {
    pub network: Network,
    pub fq_hz: f64,
    pub quench: Quench,
    /// Positive-frequency phasor amplitude |A| of the input sinusoid, V
    /// (the real input is 2|A| cos(w_in t), power 2|A|^2).
    pub signal_amplitude: f64,
    pub signal_freq_hz: f64,
    /// Double-sided input noise PSD eta/2, V^2/Hz.
    pub noise_psd: f64,
    pub discretisation: Discretisation,
}

/// Resolved discretisation (eq. 5-6 and 23).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Grid {
    pub m: usize,
    /// Noise impulses i = -k1..=k2 at f0 + i * delta_f.
    pub k1: usize,
    pub k2: usize,
    /// Harmonics kept each side of an input line.
    pub n: usize,
    /// Delta f = f_q / m, Hz.
    pub delta_f: f64,
}

impl Grid {
    pub fn min_harmonics(&self) -> usize {
        (self.k1 + self.k2).div_ceil(self.m)
    }
}

/// One line of the output signal spectrum (positive frequencies).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SpectralLine {
    pub freq_hz: f64,
    /// |C_n|^2 in V^2; the line's share of total power is twice this.
    pub power: f64,
}

/// One bin of the output noise PSD (eq. 4).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PsdBin {
    pub freq_hz: f64,
    /// Double-sided PSD, V^2/Hz.
    pub psd: f64,
}

#[derive(Clone, Debug)]
pub struct CaseResult {
    pub grid: Grid,
    /// Peak envelope amplitude gain K (linear).
    pub gain: f64,
    /// Eq. (25), V^2.
    pub signal_power: f64,
    /// Eq. (18), V^2.
    pub noise_power: f64,
    pub signal_lines: Vec<SpectralLine>,
    pub noise_spectrum: Vec<PsdBin>,
}

impl CaseResult {
    pub fn gain_db(&self) -> f64 {
        20.0 * self.gain.log10()
    }
    pub fn signal_dbv(&self) -> f64 {
        10.0 * self.signal_power.log10()
    }
    pub fn noise_dbv(&self) -> f64 {
        10.0 * self.noise_power.log10()
    }
    /// Eq. (26).
    pub fn snr_db(&self) -> f64 {
        10.0 * (self.signal_power / self.noise_power).log10()
    }
}

/// Check the inputs, work out K1, K2, N, and refuse a run above the size
/// limits (MAX_IMPULSES, MAX_OPERATIONS, MAX_STORAGE) before any solving.
pub fn resolve_grid(input: &CaseInput) -> Result<Grid, String> {
    let net = &input.network;
    let disc = &input.discretisation;
    let positive = |name: &str, v: f64| {
        if v.is_finite() && v > 0.0 {
            Ok(())
        } else {
            Err(format!("{name} must be a finite number > 0 (got {v})"))
        }
    };
    positive("Q0", net.q0)?;
    positive("k0", net.k0)?;
    positive("f0", net.f0_hz)?;
    positive("f_q", input.fq_hz)?;
    positive("r", disc.r)?;
    positive("signal amplitude", input.signal_amplitude)?;
    positive("signal frequency", input.signal_freq_hz)?;
    positive("noise PSD", input.noise_psd)?;
    if disc.m == 0 {
        return Err("m must be >= 1".into());
    }
    if net.k0 * input.quench.mean() >= 1.0 {
        return Err(format!(
            "k0*B0 = {} >= 1: mean damping is not positive, so there is no periodic steady state",
            net.k0 * input.quench.mean()
        ));
    }
    let m = disc.m;
    let delta_f = input.fq_hz / m as f64;
    let k2 = (net.f0_hz * disc.r / net.q0 / delta_f).round();
    let k1 = (net.f0_hz * (1.0 - 1.0 / (1.0 + disc.r / net.q0)) / delta_f).round();
    if k1 + k2 >= MAX_IMPULSES || !(k1 + k2).is_finite() {
        return Err(format!("noise range needs {} impulses; reduce m or r", k1 + k2 + 1.0));
    }
    let (k1, k2) = (k1 as usize, k2 as usize);
    let mut grid = Grid { m, k1, k2, n: 0, delta_f };
    let min_n = grid.min_harmonics();
    grid.n = disc.harmonics.unwrap_or(min_n);
    if grid.n < min_n {
        return Err(format!(
            "N = {} is too small for the noise range: need N >= (K1+K2)/m = {} (K1 = {k1}, K2 = {k2}, m = {m})",
            grid.n, min_n
        ));
    }
    // The signal window must also cover the output range (eq. 15).
    let (f_lo, f_hi) = output_band(input, &grid);
    let span = grid.n as f64 * input.fq_hz;
    if input.signal_freq_hz - span > f_lo || input.signal_freq_hz + span < f_hi {
        return Err(format!(
            "N = {} is too small: harmonics of the signal at {} Hz do not cover the output range {f_lo} .. {f_hi} Hz",
            grid.n, input.signal_freq_hz
        ));
    }
    // Windows may reach DC and negative frequencies: the response to the
    // positive input phasor has components at w_in + n w_q for every n, and
    // G(jw) at w < 0 is conj(G(-jw)), so those rows are solved like any
    // other (see factor_system for w = 0 and fold_signal_lines /
    // noise_class for lines that land at negative frequencies).
    let work = Workload::estimate(input, &grid);
    work.check()?;
    Ok(grid)
}

/// Output frequency range of eq. (15), Hz.
fn output_band(input: &CaseInput, grid: &Grid) -> (f64, f64) {
    let f0 = input.network.f0_hz;
    (f0 - grid.k1 as f64 * grid.delta_f, f0 + grid.k2 as f64 * grid.delta_f)
}

/// Largest noise range accepted, in impulses K1 + K2 (checked first, before
/// the grid is built).
pub const MAX_IMPULSES: f64 = 1e7;
/// Largest run accepted, in estimated complex multiply-adds (factorisations,
/// solves, envelope search). 1e11 is a few minutes on one core at the rates
/// measured for this solver; the reference cases need about 6e8, and the
/// rectangular reference quench at a ten times lower f_q about 2.3e10.
pub const MAX_OPERATIONS: f64 = 1e11;
/// Largest run accepted, in complex values held by the factors and solution
/// blocks of all banded systems together (16 bytes each; at most this, as
/// only the systems being solved at one time are alive): 1e8 = 1.6 GB.
pub const MAX_STORAGE: f64 = 1e8;

/// Size of one run, counted from the grid before anything is solved, so
/// that a run too large to finish is refused at once (by count, not time).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Workload {
    /// Noise impulses K1 + K2 + 1.
    pub impulses: f64,
    /// Estimated complex multiply-adds.
    pub operations: f64,
    /// Complex values in factors and solution blocks, summed over systems.
    pub storage: f64,
}

impl Workload {
    /// Counts for the signal system (2N+1 harmonics, one right-hand side,
    /// envelope search) and the m noise systems (class rho with c impulses:
    /// c + 2N harmonics, c right-hand sides), each with half-band
    /// b = min(L, size - 1): factor ~2 size b^2, solve ~3 size b c, plus
    /// size c to clear and sum the solution block and 1 per class.
    /// Everything in f64, so absurd inputs cannot overflow.
    pub fn estimate(input: &CaseInput, grid: &Grid) -> Self {
        let l = input.quench.harmonics() as f64;
        let n = grid.n as f64;
        let m = grid.m as f64;
        let system = |size: f64, rhs: f64| {
            if size <= 0.0 {
                return (0.0, 0.0);
            }
            let b = l.min(size - 1.0);
            let ops = 2.0 * size * b * b + 3.0 * size * b * rhs + size * rhs;
            let storage = size * (3.0 * b + 1.0) + size * rhs;
            (ops, storage)
        };
        let signal_size = 2.0 * n + 1.0;
        let (mut operations, mut storage) = system(signal_size, 1.0);
        // peak_envelope: max(16 S, 256) + 120 Horner sweeps of S terms.
        operations += ((16.0 * signal_size).max(256.0) + 120.0) * signal_size;

        // Impulses per class: ceil(T/m) for T mod m classes, floor(T/m) for the rest.
        let impulses = (grid.k1 + grid.k2) as f64 + 1.0;
        let (lo, hi) = ((impulses / m).floor(), (impulses / m).ceil());
        let classes_hi = impulses - lo * m; // T mod m
        for (count, c) in [(classes_hi, hi), (m - classes_hi, lo)] {
            if count > 0.0 && c > 0.0 {
                let (ops, st) = system(c + 2.0 * n, c);
                operations += count * ops;
                storage += count * st;
            }
        }
        operations += m;
        Workload { impulses, operations, storage }
    }

    /// Refuse a run above MAX_OPERATIONS or MAX_STORAGE.
    pub fn check(&self) -> Result<(), String> {
        if self.operations.is_nan() || self.operations > MAX_OPERATIONS {
            return Err(format!(
                "run too large: about {:.3e} complex multiply-adds ({} noise impulses) exceeds the limit of {:.0e}; \
                 raise f_q or reduce m, r or N",
                self.operations, self.impulses, MAX_OPERATIONS
            ));
        }
        if self.storage.is_nan() || self.storage > MAX_STORAGE {
            return Err(format!(
                "run too large: about {:.3e} stored complex values ({} noise impulses) exceeds the limit of {:.0e}; \
                 raise f_q or reduce m, r or N",
                self.storage, self.impulses, MAX_STORAGE
            ));
        }
        Ok(())
    }
}

/// Factor the system (diag(1/G) - D) for `size` harmonics at base_w + k w_q.
///
/// Rows may lie at negative frequencies, where 1/G(jw) = conj(1/G(-jw)) is
/// finite. The only singular row is w = 0: there G(j0) = 0, so that
/// component is exactly c = G (a + (D c)) = 0, and the row is replaced by
/// the identity (right-hand sides are zero there: inputs are at w > 0). A
/// lattice point within the rounding of base_w + k w_q (a few ulps of the
/// operands) of zero is DC: it cannot be told apart from it in f64.
fn factor_system(input: &CaseInput, base_w: f64, size: usize) -> Result<BandedLu, String> {
    let wq = 2.0 * PI * input.fq_hz;
    let band = input.quench.harmonics().min(size.saturating_sub(1));
    BandedLu::factor(size, band, band, |i, j| {
        let w = base_w + i as f64 * wq;
        if w.abs() <= 16.0 * f64::EPSILON * (base_w.abs() + i as f64 * wq) {
            return if i == j { Complex::ONE } else { Complex::ZERO };
        }
        let b = input.quench.coefficient(i as i64 - j as i64);
        if i == j {
            input.network.inverse_response(w) - b
        } else {
            -b
        }
    })
}

/// Components c_n, n = -N..=N, of the response to the input phasor A at
/// w_in (per-impulse truncation exactly as in the paper).
pub fn signal_response(input: &CaseInput, grid: &Grid) -> Result<Vec<Complex>, String> {
    let size = 2 * grid.n + 1;
    let wq = 2.0 * PI * input.fq_hz;
    let base_w = 2.0 * PI * input.signal_freq_hz - grid.n as f64 * wq;
    let lu = factor_system(input, base_w, size)?;
    let mut a = vec![Complex::ZERO; size];
    a[grid.n] = Complex::from(input.signal_amplitude);
    Ok(lu.solve(&a))
}

/// Peak over one quench period of |sum_n c_n e^{j n theta}| (c_n for n = -N..N).
pub fn peak_envelope(components: &[Complex]) -> f64 {
    // |sum c_n z^n| = |sum c_n z^(n+N)| on |z| = 1: Horner in z.
    let envelope = |theta: f64| {
        let z = Complex::cis(theta);
        components.iter().rev().fold(Complex::ZERO, |acc, &c| acc * z + c).abs()
    };
    // Dense grid finer than the highest harmonic, then golden-section refine.
    let points = (16 * components.len()).max(256);
    let step = 2.0 * PI / points as f64;
    let (mut best_theta, mut best) = (0.0, envelope(0.0));
    for k in 1..points {
        let v = envelope(k as f64 * step);
        if v > best {
            best = v;
            best_theta = k as f64 * step;
        }
    }
    let (mut lo, mut hi) = (best_theta - step, best_theta + step);
    let ratio = (5f64.sqrt() - 1.0) / 2.0;
    for _ in 0..60 {
        let a = hi - ratio * (hi - lo);
        let b = lo + ratio * (hi - lo);
        if envelope(a) > envelope(b) {
            hi = b;
        } else {
            lo = a;
        }
    }
    best.max(envelope(0.5 * (lo + hi)))
}

/// |C_i'|^2 (V^2) for i' = -K1..=K2 (eq. 14 and 16), index i' + K1.
///
/// Impulse i = rho + m q (rho = 0..m-1) sits at w0 + (rho/m + q) w_q, so all
/// impulses of one residue class rho couple to the same harmonic lattice: one
/// banded system per class serves them all, solved with one right-hand side
/// per impulse (the columns of the inverse that are needed).
///
/// Approximation relative to the paper's per-impulse truncation: the paper
/// keeps harmonics q-N..q+N around each impulse q. We keep, for every impulse
/// of a class, the union window q_min-N .. q_max+N (q_min/q_max: the class's
/// extreme impulses). Each impulse therefore sees all of its own harmonics
/// plus up to (K1+K2)/m extra ones on one side, i.e. a slightly *larger*
/// truncation; the two agree as N grows (checked by the convergence tests).
pub fn noise_output(input: &CaseInput, grid: &Grid, threads: usize) -> Result<Vec<f64>, String> {
    let impulse_power = input.noise_psd * grid.delta_f; // A^2, eq. (2)
    let classes: Vec<usize> = (0..grid.m).collect();
    let threads = threads.clamp(1, grid.m);
    let results: Vec<Result<Vec<(usize, f64)>, String>> = std::thread::scope(|scope| {
        let handles: Vec<_> = (0..threads)
            .map(|t| {
                let classes = &classes;
                scope.spawn(move || {
                    let mut out = Vec::new();
                    for &rho in classes.iter().skip(t).step_by(threads) {
                        out.extend(noise_class(input, grid, rho)?);
                    }
                    Ok(out)
                })
            })
            .collect();
        handles.into_iter().map(|h| h.join().expect("noise worker panicked")).collect()
    });
    let mut power = vec![0.0; grid.k1 + grid.k2 + 1];
    for part in results {
        for (idx, p) in part? {
            power[idx] += p * impulse_power;
        }
    }
    Ok(power)
}

/// Output power per unit input impulse power for one residue class:
/// pairs (i' + K1, sum over impulses of |c|^2).
fn noise_class(input: &CaseInput, grid: &Grid, rho: usize) -> Result<Vec<(usize, f64)>, String> {
    let (m, k1, k2) = (grid.m as i64, grid.k1 as i64, grid.k2 as i64);
    let rho_i = rho as i64;
    let q_min = (-k1 - rho_i).div_euclid(m) + i64::from((-k1 - rho_i).rem_euclid(m) != 0);
    let q_max = (k2 - rho_i).div_euclid(m);
    if q_min > q_max {
        return Ok(Vec::new());
    }
    let n = grid.n as i64;
    let window_lo = q_min - n;
    let size = (q_max + n - window_lo + 1) as usize;
    let impulses = (q_max - q_min + 1) as usize;
    let wq = 2.0 * PI * input.fq_hz;
    let base_w = input.network.w0() + (rho as f64 / grid.m as f64 + window_lo as f64) * wq;
    let lu = factor_system(input, base_w, size)?;

    // Rows below the impulses that lie at negative frequencies -f with f in
    // the output band: the real output is the phasor response plus its
    // conjugate, so such a row is output power at +f. Each noise impulse has
    // a random phase, so on average this power adds to whatever else lands
    // at +f, even a line of the same impulse (the cross term averages out).
    // It goes to the bin at f (the nearest one when 2 f0 is not a multiple
    // of Delta f; the total power is kept).
    let (f0, df) = (input.network.f0_hz, grid.delta_f);
    let images: Vec<(usize, usize)> = (0..grid.n)
        .filter_map(|row| {
            let i = rho_i + m * (window_lo + row as i64); // row frequency f0 + i df
            let f = f0 + i as f64 * df;
            if f >= 0.0 {
                return None;
            }
            let bin = ((-f - f0) / df).round();
            (bin >= -(k1 as f64) && bin <= k2 as f64).then(|| (row, (bin as i64 + k1) as usize))
        })
        .collect();

    // Column c: unit impulse at window position N + c.
    let first_pos = grid.n;
    let keep_from = images.first().map_or(first_pos, |&(row, _)| row.min(first_pos));
    let mut block = ColumnBlock::zeros(size, impulses);
    let starts: Vec<usize> = (0..impulses).map(|c| first_pos + c).collect();
    for (c, &pos) in starts.iter().enumerate() {
        block.set(pos, c, Complex::ONE);
    }
    lu.solve_columns(&mut block, &starts, keep_from);

    // Output rows in the same range as the impulses (eq. 15-16), then images.
    let mut out: Vec<(usize, f64)> = (0..impulses)
        .map(|r| {
            let i_prime = rho_i + m * (q_min + r as i64);
            ((i_prime + k1) as usize, block.row_energy(first_pos + r))
        })
        .collect();
    out.extend(images.iter().map(|&(row, idx)| (idx, block.row_energy(row))));
    Ok(out)
}

/// Lines of the real output inside the positive output band [f_lo, f_hi].
///
/// The real output is sum_n c_n e^{j w_n t} + conj, so a component at
/// w_n < 0 shows at -w_n with phasor conj(c_n). Such an image lands on a
/// direct line when 2 f_in is a multiple of f_q; both come from the same
/// input with a fixed phase, so there they add as phasors, not powers.
fn fold_signal_lines(input: &CaseInput, grid: &Grid, components: &[Complex]) -> Vec<SpectralLine> {
    let (f_lo, f_hi) = output_band(input, grid);
    let tolerance = 1e-9 * grid.delta_f;
    let in_band = |f: f64| f >= f_lo - tolerance && f <= f_hi + tolerance;
    let mut phasors: Vec<(f64, Complex)> = components
        .iter()
        .enumerate()
        .filter_map(|(k, &c)| {
            let f = input.signal_freq_hz + (k as f64 - grid.n as f64) * input.fq_hz;
            if in_band(f) {
                Some((f, c))
            } else if f < 0.0 && in_band(-f) {
                Some((-f, c.conj()))
            } else {
                None
            }
        })
        .collect();
    phasors.sort_by(|a, b| a.0.total_cmp(&b.0));
    let mut merged: Vec<(f64, Complex)> = Vec::with_capacity(phasors.len());
    for (f, c) in phasors {
        match merged.last_mut() {
            Some(last) if (f - last.0).abs() <= tolerance.max(1e-12 * f.abs()) => last.1 += c,
            _ => merged.push((f, c)),
        }
    }
    merged.into_iter().map(|(freq_hz, c)| SpectralLine { freq_hz, power: c.norm_sqr() }).collect()
}

/// Run one complete case: K, signal and noise power, spectra.
pub fn analyse(input: &CaseInput) -> Result<CaseResult, String> {
    let threads = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
    analyse_with_threads(input, threads)
}

pub fn analyse_with_threads(input: &CaseInput, threads: usize) -> Result<CaseResult, String> {
    let grid = resolve_grid(input)?;
    let components = signal_response(input, &grid)?;
    let gain = peak_envelope(&components) / input.signal_amplitude;

    // Eq. (23)-(25): signal lines inside the output band.
    let signal_lines = fold_signal_lines(input, &grid, &components);
    let signal_power = 2.0 * signal_lines.iter().map(|l| l.power).sum::<f64>();

    let noise_lines = noise_output(input, &grid, threads)?;
    let noise_power = 2.0 * noise_lines.iter().sum::<f64>();
    let f0 = input.network.f0_hz;
    let noise_spectrum = noise_lines
        .iter()
        .enumerate()
        .map(|(idx, &p)| PsdBin {
            freq_hz: f0 + (idx as f64 - grid.k1 as f64) * grid.delta_f,
            psd: p / grid.delta_f, // eq. (4): |C|^2 * 2 pi / Delta w
        })
        .collect();

    for (what, v) in [("gain", gain), ("signal power", signal_power), ("noise power", noise_power)] {
        if !v.is_finite() {
            return Err(format!("{what} is not finite; the system is ill-conditioned"));
        }
    }
    Ok(CaseResult { grid, gain, signal_power, noise_power, signal_lines, noise_spectrum })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn peak_envelope_of_two_tones() {
        // |1 + 0.5 e^{j(theta + 1)}| peaks at 1.5 at an off-grid phase.
        let c = [Complex::ZERO, Complex::ONE, Complex::cis(1.0).scale(0.5)];
        assert!((peak_envelope(&c) - 1.5).abs() < 1e-12);
    }
}
