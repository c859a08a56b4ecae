#!/usr/bin/env bash
# The flow needs the IHP SG13G2 kit, KLayout with its Python module, and ngspice. Anything missing: `nokit: ...`, exit 3.
set -u
kit="${PDK_ROOT:-}/ihp-sg13g2"
miss() { echo "nokit: $*"; exit 3; }
[ -n "${PDK_ROOT:-}" ] || miss "PDK_ROOT is not set (expected \$PDK_ROOT/ihp-sg13g2)"
for f in libs.tech/klayout/tech/drc/run_drc.py libs.tech/klayout/tech/lvs/run_lvs.py \
         libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json libs.tech/klayout/tech/sg13g2.lyp \
         libs.tech/parasitics/itf/sg13g2_typ.itf libs.tech/ngspice/.spiceinit libs.tech/ngspice/models/cornerMOSlv.lib \
         libs.tech/ngspice/osdi/psp103.osdi; do
  [ -e "$kit/$f" ] || miss "$kit/$f missing"
done
command -v ngspice >/dev/null || miss "ngspice not on PATH"
command -v klayout >/dev/null || miss "klayout not on PATH"
"${PYTHON_EXE:-python3}" -c 'import klayout.db' 2>/dev/null || miss "PYTHON_EXE=${PYTHON_EXE:-python3} lacks the klayout module"
echo "kit: $kit (ngspice $(ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -1), klayout $(klayout -v 2>/dev/null | awk '{print $2}'))"
