# startup: bias release on the harvested rail (not built, next release)

Watches the harvested rail and releases the receiver's bias (`en`) once the rail is up: an rppd divider into a
comparator with hysteresis, run from the rail itself, drawing under 1 uA until it releases. Rows: the release
threshold, the hysteresis and the quiescent current (`spec.tsv`).

- Declaration: `block.toml`. Specification: `spec.tsv`. Planted faults: `faults.tsv`. Status: not built.
