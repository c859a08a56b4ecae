# signoff/pex.mk -- klayout-pex (kpex) in a private venv inside build/.
# Included by the top Makefile.  `make kpex` builds build/venv once (stamp file); later calls are no-ops.
# klayout-pex needs Python >= 3.12 (this machine's default python3 is 3.11): flow/find_python.sh finds one
# (python3.12 on PATH, pyenv's 3.12.x, then python3.13 / python3); set PEX_PYTHON to choose another.
# Versions are pinned: klayout-pex 0.6.12 + uv 0.13.15 (+ its klayout 0.30.12 module), checked with
# signoff/pex.py on the IHP SG13G2 kit 0.3.0 with Python 3.12; install about 15 s.
# kpex also calls the system `klayout` executable (0.30.8 here) for its LVS step.

PEX_PYTHON      ?= $(shell flow/find_python.sh 3.12)
KPEX_VERSION    := 0.6.12
UV_VERSION      := 0.13.15
# klayout (Python module) is pulled in by klayout-pex; pinned to the version tested.
KLAYOUT_PY_VERSION := 0.30.12
PEX_VENV        := build/venv
KPEX            := $(PEX_VENV)/bin/kpex
PEX_VENV_STAMP  := $(PEX_VENV)/.kpex-$(KPEX_VERSION)-uv-$(UV_VERSION)-klayout-$(KLAYOUT_PY_VERSION).stamp

.PHONY: kpex kpex-clean

kpex: $(PEX_VENV_STAMP)

$(PEX_VENV_STAMP):
	@test -n "$(PEX_PYTHON)" -a -x "$(PEX_PYTHON)" || { echo "nokit: no Python >= 3.12 with venv for klayout-pex (set PEX_PYTHON)"; exit 3; }
	rm -rf $(PEX_VENV)
	$(PEX_PYTHON) -m venv $(PEX_VENV)
	$(PEX_VENV)/bin/python -m pip install --quiet --disable-pip-version-check uv==$(UV_VERSION)
	VIRTUAL_ENV=$(abspath $(PEX_VENV)) $(PEX_VENV)/bin/uv pip install --quiet \
	    --python $(PEX_VENV)/bin/python klayout-pex==$(KPEX_VERSION) klayout==$(KLAYOUT_PY_VERSION)
	$(KPEX) --version
	touch $@

kpex-clean:
	rm -rf $(PEX_VENV)
