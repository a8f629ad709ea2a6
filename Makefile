# sakgm build and test targets

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

NGSPICE ?= ngspice
IVERILOG ?= iverilog
VVP ?= vvp

SAR_RTL := rtl/sakgm_sar.sv
SAR_DIR := build/sar
SAR_LIB := $(SAR_DIR)/sakgm_sar.so
SAR_PARAMS := tests/cases/sar_model_params.txt
TB_DIR := build/tb
CORNER ?= tt
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= python3
export FLOW_HOME ?= /opt/orfs/flow
CORE_GDS := build/gds/sakgm_core.gds

# Every bench simulates the SAR through d_cosim and the drawn core from its GDS
BENCH_INPUTS := $(SAR_LIB) $(CORE_GDS)

.PHONY: all setup check-tools sar gds layout-png layout-rules trim-rc test test-rtl test-python signoff calibrate cosim-smoke plots mismatch crossings model model-mismatch test-sar-model flow clean

all: sar gds

# Install the packages that the build and the tests use
setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends make g++ python3 python3-venv patch > /dev/null
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check pytest matplotlib
	@$(MAKE) --no-print-directory check-tools

# Stop with a clear message when a tool or the kit is missing
check-tools:
	@for tool in $(NGSPICE) verilator $(IVERILOG) $(VVP) yosys openroad signoff; do \
	  command -v $$tool > /dev/null || { echo "missing tool: $$tool must be on PATH"; exit 1; }; \
	done
	@test -d $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice || { echo "missing kit: no ihp-sg13g2 under $(PDK_ROOT)"; exit 1; }
	@test -f $(FLOW_HOME)/platforms/ihp-sg13g2/config.mk || { echo "missing flow: no ihp-sg13g2 platform under FLOW_HOME=$(FLOW_HOME)"; exit 1; }
	@$(PYTHON_EXE) -c "import klayout.db" || { echo "missing tool: PYTHON_EXE=$(PYTHON_EXE) has no klayout module"; exit 1; }
	@echo "tools and kit found"

sar: $(SAR_LIB)

# Build the Verilator library for d_cosim
#
# vlnggen names the library after the first argument ending in .v, so the
# source is linked in as sakgm_sar.v. It exits 0 on failure, so the library's
# presence is the test. The library holds the search alone, because the
# netlists build the recal synchroniser from the kit's flip-flops.
$(SAR_LIB): $(SAR_RTL)
	rm -rf $(SAR_DIR)
	mkdir -p $(SAR_DIR)
	ln -s ../../$(SAR_RTL) $(SAR_DIR)/sakgm_sar.v
	cd $(SAR_DIR) && $(NGSPICE) vlnggen -- --x-initial 0 --top-module sakgm_search sakgm_sar.v > vlnggen.log 2>&1 || true
	@test -f $@ || { tail -n 40 $(SAR_DIR)/vlnggen.log; echo "vlnggen built no $@"; exit 1; }
	@echo "built $@"

# Draw the core from the kit's PCells
gds: $(CORE_GDS)

$(CORE_GDS): layout/sakgm_core.py
	$(PYTHON_EXE) layout/sakgm_core.py $@

# Draw the layout picture for the datasheet
layout-png: $(CORE_GDS)
	$(PYTHON_EXE) layout/draw_png.py $(CORE_GDS) doc/sakgm_core_layout.png

# Measure LU.b and the wide-metal spacing on the drawn core
layout-rules: $(CORE_GDS)
	$(PYTHON_EXE) layout/check_rules.py $(CORE_GDS) sakgm_core

# Extract the core with wire resistance and run raw on it at three corners, outside CI
#
# The copies in build/ keep their paths relative to the project's root. The
# whole-circuit copy takes the core from the extracted netlist in place of its
# own capacitance-only extraction.
TRIM_RC := build/trim_rc
TRIM_CORNERS := tt,ss_cold,ff_hot

trim-rc: $(BENCH_INPUTS)
	mkdir -p $(TRIM_RC)
	sed '/^\[library\]/a parasitics = "rc"' signoff/sakgm_core.toml > $(TRIM_RC)/sakgm_core.toml
	sed '/^layout = "build\/gds\/sakgm_core.gds"/a extracted = "$(TRIM_RC)/extracted/sakgm_core.spice"' signoff/sakgm.toml > $(TRIM_RC)/sakgm.toml
	@grep -qx 'parasitics = "rc"' $(TRIM_RC)/sakgm_core.toml && grep -q '^extracted = ' $(TRIM_RC)/sakgm.toml \
	  || { echo "trim-rc: the configuration copies did not take the rc settings"; exit 1; }
	signoff extract $(TRIM_RC)/sakgm_core.toml --to $(TRIM_RC)/extracted
	signoff sim $(TRIM_RC)/sakgm.toml raw --corner $(TRIM_CORNERS) -j $(CORES) --out $(TRIM_RC)/raw | tee $(TRIM_RC)/raw.log
	python3 benches/trim_table.py signoff/sakgm.toml $(TRIM_RC)/raw $(TRIM_CORNERS)

# Run every test, then the whole sign-off
test: sar gds test-rtl test-python layout-rules signoff

# Run the tests of the project's own measurement scripts
test-python:
	python3 -m pytest -q tests

# Run the sign-off and print what is still open
signoff: $(BENCH_INPUTS)
	@echo "open items in signoff/pending:"
	@grep -v '^#' signoff/pending | grep -v '^$$' | sed 's/^/  /'
	signoff run signoff/sakgm_core.toml
	signoff run signoff/sakgm.toml

# Run the whole-circuit calibration at one corner and print the code and gm
calibrate: $(BENCH_INPUTS)
	signoff sim signoff/sakgm.toml cal --corner $(CORNER) --out build/signoff/calibrate | grep '^row'
	@grep -E '^(code|code_time_us|done_time_us|gm_us|gm_cref_pct|iout_done_err_pct|idd_ua|copy_ua|recal_time_us|recal_code|recal_gm_cref_pct) = ' \
	  build/signoff/calibrate/spec/cal/$(CORNER)/run.log \
	  || { echo "calibrate: no figures in the run's log"; exit 1; }

# Run raw over 20 mismatch seeds at tt, outside CI
mismatch: $(BENCH_INPUTS)
	signoff sim signoff/sakgm.toml raw --corner tt --samples 20 --out build/mismatch | tee build/mismatch.log

# Run each block's shortest bench and the whole circuit at the crossings, outside CI
CORES ?= 6
CROSSINGS := ss_cold_low,ff_hot_low,ss_bcs_cold,ff_wcs_hot,ss_wcs_hot_low,fs_cold_low

crossings: $(BENCH_INPUTS)
	signoff sim crossings/sakgm_crossings.toml raw --corner $(CROSSINGS) -j $(CORES) --out build/crossings/raw | tee build/crossings.log
	signoff sim crossings/sakgm_crossings.toml startup --corner $(CROSSINGS) -j $(CORES) --at ramp=1e-8,1e-6,1e-4 --out build/crossings/startup | tee -a build/crossings.log
	signoff sim crossings/sakgm_crossings.toml sense --corner $(CROSSINGS) -j $(CORES) --out build/crossings/sense | tee -a build/crossings.log
	signoff sim crossings/sakgm_crossings.toml offset --corner $(CROSSINGS) -j $(CORES) --out build/crossings/offset | tee -a build/crossings.log
	signoff sim crossings/sakgm_crossings.toml ugf --corner $(CROSSINGS) -j $(CORES) --out build/crossings/ugf | tee -a build/crossings.log
	signoff sim crossings/sakgm_crossings.toml step --corner $(CROSSINGS) -j $(CORES) --out build/crossings/step | tee -a build/crossings.log
	signoff sim crossings/sakgm_crossings.toml cal --corner $(CROSSINGS) -j $(CORES) --out build/crossings/cal | tee -a build/crossings.log

# Draw the datasheet curves from the last sign-off run
plots:
	$(VENV)/bin/python doc/plot_curves.py --runs build/signoff/sakgm/spec --out doc

# Run the self-checking testbench in Icarus with the comparator stand-in
#
# The bench is built with the model, which reads its table even when it only
# looks on, and the bench ends with status 0 whatever it finds, so the log is
# the test.
test-rtl:
	mkdir -p $(TB_DIR)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $(TB_DIR)/sakgm_sar_tb.vvp -s sakgm_sar_tb \
	  tb/sakgm_sar_tb.sv model/sakgm_model.sv $(SAR_RTL)
	$(VVP) -N $(TB_DIR)/sakgm_sar_tb.vvp +comparator=stand_in +model_params=$(SAR_PARAMS) | tee $(TB_DIR)/sakgm_sar_tb.log
	@grep -qx 'failures = 0' $(TB_DIR)/sakgm_sar_tb.log && grep -qx 'unknown_outputs = 0' $(TB_DIR)/sakgm_sar_tb.log \
	  || { echo "SAR bench with the stand-in: failures or unknown outputs"; exit 1; }

# Run the SAR benches on the model and stop on a failed check or an unknown output
test-sar-model:
	mkdir -p build
	tb/run_sar.sh | tee build/sar_model.log
	@grep -qx 'failures = 0' build/sar_model.log && grep -qx 'unknown_outputs = 0' build/sar_model.log \
	  || { echo "SAR benches on the model: failures or unknown outputs"; exit 1; }

# Run the model bench at one corner, the whole circuit, the chip's blocks and the model
model: $(BENCH_INPUTS)
	signoff sim signoff/sakgm.toml model --corner $(CORNER) --out build/model

# Run the model's mismatch bench over its 20 seeds
model-mismatch: $(BENCH_INPUTS)
	signoff sim signoff/sakgm.toml model_mc --corner tt --samples 20 -j $(CORES) --out build/model_mc

# Run the SAR through the OpenROAD flow into build/flow
flow:
	flow/run_flow.sh

# Run the co-simulation smoke deck, at tt unless CORNER is given
cosim-smoke: $(BENCH_INPUTS)
	signoff sim signoff/sakgm.toml cosim --corner $(CORNER)

clean:
	rm -rf $(SAR_DIR) $(TB_DIR) build/gds build/signoff build/mismatch build/crossings
