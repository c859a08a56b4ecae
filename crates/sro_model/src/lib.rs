//! Frequency-domain model of a super-regenerative oscillator (SRO): signal
//! gain, signal and noise output power, spectra and SNR, after Bonet-Dalmau
//! et al., "Signal and Noise Power Spectra in Superregenerative Oscillators",
//! using the technique of their ref. [11].

pub mod analysis;
pub mod complex;
pub mod network;
pub mod quench;
pub mod reference;
pub mod solve;
pub mod timedomain;

pub use analysis::{analyse, CaseInput, CaseResult, Discretisation};
pub use complex::Complex;
pub use network::Network;
pub use quench::{Quench, QuenchShape};
