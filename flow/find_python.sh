#!/usr/bin/env bash
# find_python.sh MIN: print the path of a Python >= MIN (e.g. 3.12) that can make a venv (klayout-pex needs
# Python >= 3.12; this machine's default python3 is 3.11). Tried in order: python3.12 on PATH, pyenv's 3.12.x
# installs, python3.13 / python3 on PATH and /usr/bin/python3. No user's home is assumed: pyenv is found on PATH.
# Prints nothing and exits 1 when there is none.
set -u
min=${1:-3.12}
ok() { "$1" -c "import sys, venv, ensurepip; sys.exit(0 if sys.version_info[:2] >= tuple(map(int, '$min'.split('.'))) else 1)" 2>/dev/null; }
cands=()
for n in python3.12 python3.13 python3 ; do
  p=$(command -v "$n" 2>/dev/null) && cands+=("$p")
done
if command -v pyenv >/dev/null 2>&1; then
  root=$(pyenv root 2>/dev/null)
  for v in $(pyenv versions --bare 2>/dev/null | grep -E '^3\.1[2-9](\.|$)' | sort -Vr); do
    cands=("$root/versions/$v/bin/python" "${cands[@]}")
  done
fi
cands+=(/usr/bin/python3)
for p in "${cands[@]}"; do
  # a pyenv shim that cannot pick a version fails here and is skipped
  if [ -x "$p" ] && ok "$p"; then
    "$p" -c 'import sys; print(sys.executable)'
    exit 0
  fi
done
exit 1
