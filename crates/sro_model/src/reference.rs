//! The paper's reference case (Section IV-V) and its published figures.

use crate::analysis::{CaseInput, Discretisation, BOLTZMANN};
use crate::network::Network;
use crate::quench::{Quench, QuenchShape, PAPER_HARMONICS};

pub const K0: f64 = 1.0;
pub const Q0: f64 = 50.0;
pub const F0_HZ: f64 = 2.4e9;
pub const FQ_HZ: f64 = 2.4e6;
pub const B0: f64 = 0.8;
/// Sinusoidal quench B1 (k_a = B0 + 2 B1 cos), i.e. peak-to-peak 4 B1.
pub const SINE_B1: f64 = 0.2465;
pub const RECT_PEAK_TO_PEAK: f64 = 0.7049;
pub const SAW_PEAK_TO_PEAK: f64 = 1.1693;
pub const M: usize = 10;
/// Noise range half-width in bandwidths. The paper reports no relevant
/// change for r > 3; r = 4 is the smallest integer above that.
pub const R: f64 = 4.0;
/// -80 dBm into 50 ohm: A0^2 = 2.5e-10 V^2 (positive-frequency phasor).
pub const SIGNAL_AMPLITUDE: f64 = 1.581_138_830_084_189_7e-5;
pub const SOURCE_OHMS: f64 = 50.0;
pub const TEMPERATURE_K: f64 = 290.0;

/// eta/2 = R k_B T / 2 (about 1e-19 V^2/Hz).
pub fn input_noise_psd() -> f64 {
    SOURCE_OHMS * BOLTZMANN * TEMPERATURE_K / 2.0
}

pub fn network() -> Network {
    Network { k0: K0, q0: Q0, f0_hz: F0_HZ }
}

pub fn quench(shape: QuenchShape) -> Quench {
    match shape {
        QuenchShape::Sinusoidal => Quench::sinusoidal_b1(B0, SINE_B1),
        QuenchShape::Rectangular => Quench::from_shape(shape, B0, RECT_PEAK_TO_PEAK, PAPER_HARMONICS),
        QuenchShape::Sawtooth => Quench::from_shape(shape, B0, SAW_PEAK_TO_PEAK, PAPER_HARMONICS),
    }
}

pub fn case(shape: QuenchShape) -> CaseInput {
    CaseInput {
        network: network(),
        fq_hz: FQ_HZ,
        quench: quench(shape),
        signal_amplitude: SIGNAL_AMPLITUDE,
        signal_freq_hz: F0_HZ,
        noise_psd: input_noise_psd(),
        discretisation: Discretisation { m: M, r: R, harmonics: None },
    }
}

/// Figures printed in the paper, for side-by-side display only.
#[derive(Clone, Copy, Debug)]
pub struct PaperFigures {
    pub gain_db: f64,
    pub signal_dbv: f64,
    pub noise_dbv: f64,
    pub snr_db: f64,
}

pub fn paper_figures(shape: QuenchShape) -> PaperFigures {
    match shape {
        QuenchShape::Sinusoidal => PaperFigures { gain_db: 60.0, signal_dbv: -41.6, noise_dbv: -66.4, snr_db: 24.8 },
        QuenchShape::Rectangular => PaperFigures { gain_db: 60.0, signal_dbv: -44.8, noise_dbv: -69.2, snr_db: 24.3 },
        QuenchShape::Sawtooth => PaperFigures { gain_db: 60.0, signal_dbv: -48.1, noise_dbv: -74.4, snr_db: 26.3 },
    }
}
