# fivmin build and test
PYTHON ?= python3
VENV := build/venv
BIN := $(abspath $(VENV)/bin)
JOBS ?= $(shell nproc)
# The CI sample holds sg13g2_dfrbp_1 at 1.20 V and 0.50 V, and sg13g2_dlhrq_1 and sg13g2_slgcp_1 at 1.20 V, each
# with its delay tables and pin capacitance, and the constraint tables of CI_TABLES at 1.20 V only. The latch and
# the clock gate have corners of their own, so they are built in build/latch and build/gate and judged by
# signoff/fivmin_latch.toml and signoff/fivmin_gate.toml. Every other table and cell is searched by the release
# build (signoff/pending)
SAMPLE_FLOP := sg13g2_dfrbp_1
SAMPLE_LATCH := sg13g2_dlhrq_1
SAMPLE_GATE := sg13g2_slgcp_1
SAMPLE_CELLS := $(SAMPLE_FLOP) $(SAMPLE_LATCH)
# The D setup tables of the flop and the latch, both D edges each. The flop's D hold tables, searched in three
# histories, were 405 of the sample's 567 searches, so tests/test_late_search.py searches one of them on two index
# points instead. The clock gate's smallest class, its hold tables of GATE and SCE, took about 7,500 ngspice CPU s
# at 1.20 V at rest and 7,100 more with the enable moving last, so CI builds its delay tables and pin capacitance
# only (--no-constraints)
CI_TABLES := sg13g2_dfrbp_1:D/setup_rising/rise_constraint sg13g2_dfrbp_1:D/setup_rising/fall_constraint \
	sg13g2_dlhrq_1:D/setup_falling/rise_constraint sg13g2_dlhrq_1:D/setup_falling/fall_constraint
tables_of = $(foreach name,$(filter $(1):%,$(CI_TABLES)),--constraint-table $(name))
# A cell with no table named would have every table searched, so each sample cell must have one
BARE_CELLS := $(strip $(foreach cell,$(SAMPLE_CELLS),$(if $(filter $(cell):%,$(CI_TABLES)),,$(cell))))
# The release build searches every constraint of every cell at both corners but the clock gate's hold at 0.50 V,
# in build folders of its own: the four cells of the first release in build/release, and the scan flop and the
# clock gate in build/release2-1p20V and build/release2-0p50V. The second took 60,888 ngspice CPU s at 1.20 V
# (doc/performance.md), so each of its corners has a command and a sign-off of its own
RELEASE := --supply 1.2 --supply 0.5 --cell sg13g2_dfrbp_1 --cell sg13g2_dfrbpq_2 --cell sg13g2_dlhrq_1 --cell sg13g2_dllrq_1
RELEASE2 := --cell sg13g2_sdfbbp_1 --cell sg13g2_slgcp_1
# At 0.50 V every table of the scan flop and the clock gate's setup tables; the clock gate's hold class, about
# 20,200 ngspice CPU s at 1.20 V in its three histories, is not searched there (signoff/pending)
SDFBBP_TABLES := $(foreach pin,D SCD SCE,$(foreach kind,setup hold,$(pin)/$(kind)_rising/rise_constraint \
	$(pin)/$(kind)_rising/fall_constraint)) CLK/min_pulse_width/rise_constraint CLK/min_pulse_width/fall_constraint \
	$(foreach pin,RESET_B SET_B,$(pin)/min_pulse_width/fall_constraint $(pin)/recovery_rising/rise_constraint \
	$(pin)/removal_rising/rise_constraint)
SLGCP_050_TABLES := $(foreach pin,GATE SCE,$(pin)/setup_rising/rise_constraint $(pin)/setup_rising/fall_constraint)
RELEASE2_050_TABLES := $(addprefix sg13g2_sdfbbp_1:,$(SDFBBP_TABLES)) $(addprefix sg13g2_slgcp_1:,$(SLGCP_050_TABLES))
# The spread bench of signoff/fivmin.toml runs at 0.50 V, so the CI Monte Carlo sample does too
MC_SAMPLE := --supply 0.5 --samples 100 --cell sg13g2_dfrbp_1

SHELL := /bin/bash
# Time a step into build/steps.txt, whose lines .ci/run prints at the end
timed = mkdir -p build; TIMEFORMAT='$(1): %0R s wall, %0U s user and %0S s system CPU'; \
	{ time $(2) 2>&3; } 3>&2 2>>build/steps.txt

.PHONY: install tools run test sample mc-sample signoff crosscheck pending release release1 release2-1p20V \
	release2-0p50V release-check ci-tables release2-0p50V-tables cpu clean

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
	@test -z "$(BARE_CELLS)" || { echo "CI_TABLES names no table of $(BARE_CELLS)"; exit 1; }
	$(BIN)/fivmin liberty --check $(addprefix --cell ,$(SAMPLE_CELLS)) $(addprefix --constraint-table ,$(CI_TABLES))
	$(call timed,fivmin liberty (CI sample),$(BIN)/fivmin -j $(JOBS) liberty --supply 1.2 --supply 0.5 \
		--constraint-supply 1.2 --cell $(SAMPLE_FLOP) $(call tables_of,$(SAMPLE_FLOP)))
	$(call timed,fivmin liberty (CI latch),$(BIN)/fivmin -j $(JOBS) --build build/latch liberty --supply 1.2 \
		--cell $(SAMPLE_LATCH) $(call tables_of,$(SAMPLE_LATCH)))
	$(call timed,fivmin liberty (CI clock gate),$(BIN)/fivmin -j $(JOBS) --build build/gate liberty --supply 1.2 \
		--cell $(SAMPLE_GATE) --no-constraints)

mc-sample: install tools
	$(call timed,fivmin mc (CI sample),$(BIN)/fivmin -j $(JOBS) mc $(MC_SAMPLE))

signoff: install tools
	$(call timed,signoff run signoff/fivmin.toml,PATH=$(BIN):$$PATH signoff run signoff/fivmin.toml)
	$(call timed,signoff run signoff/fivmin_latch.toml,PATH=$(BIN):$$PATH signoff run signoff/fivmin_latch.toml)
	$(call timed,signoff run signoff/fivmin_gate.toml,PATH=$(BIN):$$PATH signoff run signoff/fivmin_gate.toml)

release: release1 release2-1p20V release2-0p50V

release1: install tools
	$(BIN)/fivmin -j $(JOBS) --build build/release liberty $(RELEASE)

# One corner of the second release build; signoff/fivmin_release2_1p20V.toml and _0p50V.toml judge them
release2-1p20V: install tools
	$(BIN)/fivmin -j $(JOBS) --build build/release2-1p20V liberty --supply 1.2 $(RELEASE2)

release2-0p50V: install tools
	$(BIN)/fivmin -j $(JOBS) --build build/release2-0p50V liberty --supply 0.5 $(RELEASE2) \
		$(addprefix --constraint-table ,$(RELEASE2_050_TABLES))

release-check: sample mc-sample release
	PATH=$(BIN):$$PATH signoff run signoff/fivmin.toml
	PATH=$(BIN):$$PATH signoff run signoff/fivmin_latch.toml
	PATH=$(BIN):$$PATH signoff run signoff/fivmin_gate.toml
	PATH=$(BIN):$$PATH signoff run signoff/fivmin_release.toml
	PATH=$(BIN):$$PATH signoff run signoff/fivmin_release2_1p20V.toml
	PATH=$(BIN):$$PATH signoff run signoff/fivmin_release2_0p50V.toml

ci-tables:
	@echo $(CI_TABLES)

release2-0p50V-tables:
	@echo $(RELEASE2_050_TABLES)

cpu: install
	$(BIN)/python -m fivmin.sim.cputime build build/latch build/gate

crosscheck: install
	$(BIN)/python -m fivmin.montecarlo.crosscheck

pending: install
	$(BIN)/python -m fivmin.pending signoff/pending

test: install tools
	$(call timed,pytest,$(BIN)/python -m pytest -q -n $(JOBS) --dist loadfile)
	$(MAKE) sample mc-sample signoff crosscheck pending

clean:
	rm -rf build
