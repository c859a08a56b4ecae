"""The flow: one package that takes a block (blocks/<name>/) through its views, sign-off, benches and
specification table. Modules: tables (TSV files), blocks (declarations), spec (specification tables), corners (the
corner table), bench (one ngspice run), runner (many runs), warp (the screening view's step mapping), spec_table
(a block's table and datasheet), summary (every block, one UNMET list), faults, gates, area, lef_check, pvt_cover,
run_tests."""
