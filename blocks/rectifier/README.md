# rectifier: differential-drive RF rectifier (not built, next release)

Harvests the sensor node's supply from a 2.4 GHz ISM source: cross-coupled stages, each device's gate driven from
the opposite RF phase so that it conducts with a gate overdrive of the full differential swing, stacked to reach the
1.2 V rail at -10 dBm. Rows: the DC output into 100 kohm and the power conversion efficiency (`spec.tsv`).

- Declaration: `block.toml`. Specification: `spec.tsv`. Planted faults: `faults.tsv`. Status: not built.
