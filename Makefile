# fivmin build and test
PYTHON ?= python3
VENV := build/venv
BIN := $(abspath $(VENV)/bin)
JOBS ?= $(shell nproc)
# The 0.50 V constraint searches do not fit in the CI budget, so the sample holds constraints at 1.20 V only,
# and of sg13g2_dfrbp_1 only; sg13g2_dllrq_1 is left to the release build (signoff/pending)
SAMPLE := --supply 1.2 --supply 0.5 --constraint-supply 1.2 --constraint-cell sg13g2_dfrbp_1 \
	--cell sg13g2_dfrbp_1 --cell sg13g2_dfrbpq_2 --cell sg13g2_dlhrq_1
# The release build searches every constraint of every cell at both corners, in a build folder of its own
RELEASE := --supply 1.2 --supply 0.5 --cell sg13g2_dfrbp_1 --cell sg13g2_dfrbpq_2 --cell sg13g2_dlhrq_1 --cell sg13g2_dllrq_1
# The spread bench of signoff/fivmin.toml runs at 0.50 V, so the CI Monte Carlo sample does too
MC_SAMPLE := --supply 0.5 --samples 100 --cell sg13g2_dfrbp_1

.PHONY: install tools run test sample mc-sample signoff crosscheck pending release release-check clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

install: $(VENV)/installed

tools:
	@for tool in ngspice sta yosys signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool is not on the path"; exit 1; }; \
	done
	@echo "tools: ngspice sta yosys signoff found"

run: install tools
	$(BIN)/fivmin -j $(JOBS) run

sample: install tools
	$(BIN)/fivmin -j $(JOBS) liberty $(SAMPLE)

mc-sample: install tools
	$(BIN)/fivmin -j $(JOBS) mc $(MC_SAMPLE)

signoff: install tools
	PATH=$(BIN):$$PATH signoff run signoff/fivmin.toml

release: install tools
	$(BIN)/fivmin -j $(JOBS) --build build/release liberty $(RELEASE)

release-check: sample mc-sample release
	PATH=$(BIN):$$PATH signoff run signoff/fivmin.toml
	PATH=$(BIN):$$PATH signoff run signoff/fivmin_release.toml

crosscheck: install
	$(BIN)/python -m fivmin.crosscheck

pending: install
	$(BIN)/python -m fivmin.pending signoff/pending

test: install tools
	$(BIN)/python -m pytest -q
	$(MAKE) sample mc-sample signoff crosscheck pending

clean:
	rm -rf build
