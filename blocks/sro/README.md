# sro: the SRO laid out whole (not built)

The core (`sro_core`) and the quench generator (`quench`) placed as instances in one block at least area, the
area row (<= 0.1 mm2) over the whole. The binding rows of the specification hold here, at every corner of the PVT
set after extraction: f0 within 10 % of 4.5 GHz, envelope gain >= 35 dB, FM-to-AM >= 6 dB, average current
<= 1.5 mA, area <= 0.1 mm2, gain under mismatch; the SNR at -80 dBm is printed (stretch). The planted faults of
the specification (`faults.tsv`) are caught on this block.

- Declaration: `block.toml` (children sro_core and quench). Specification: `spec.tsv`. Planted faults: `faults.tsv`.
- Status: not built. It needs the quench generator, hierarchy in the generator (cells placed inside cells), and its
  benches (fr, env, cur, mc, noise).
