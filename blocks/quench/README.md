# quench: the SRO's sawtooth quench generator (not built)

The core (`blocks/sro_core`) is quenched today by an ideal bench source (`bench_quench` in its benches'
`stimulus.inc`): a sawtooth current into `q`, 80 uA peak, 0.5 uA during a 9 ns hold, a 10 ns linear rise and a
1 ns drop, 50 MHz, PTAT. This block replaces it with a drawn circuit.

Planned topology: a cap_cmim ramp charged by a current source and reset by an NMOS switch on `qclk`; an OTA drives
a transconductor whose rppd feedback resistor turns the ramp's voltage into the quench current. The peak current
must track the core's start-up threshold over the corners (the core's gain moves about 1.1 dB per uA near the peak
at the nominal corner), including the RES corner, which sets the spirals' metal and so the tank's loss.

- Declaration: `block.toml` (ports VDD, VSS, q, qclk). Specification: `spec.tsv`. Planted faults: `faults.tsv`.
- Status: not built. Every row, bench and fault stands in the flow's UNMET list until it is.
