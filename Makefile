# ---------------------------------------------------------------------------
# Makefile  build, tests and sign-off of logfoldsar
# ---------------------------------------------------------------------------

SIGNOFF  ?= signoff
PYTHON   ?= python3
BUILD    := build
COSIM    := $(BUILD)/cosim/logfoldsar_cosim.so
GDS      := $(BUILD)/gds/cdac_array.gds
KLAYOUT  ?= klayout
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cosim gds flow test signoff ci sampler crossed sar_deadline sign_deadline model_record plots pending clean

all: cosim gds

# ===========================================================================
# Controller for d_cosim, built from source with vlnggen
# ===========================================================================
$(COSIM): rtl/logfoldsar_ctrl.sv cosim/logfoldsar_cosim.v
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- -Wno-fatal -sv \
	    $(CURDIR)/rtl/logfoldsar_ctrl.sv $(CURDIR)/cosim/logfoldsar_cosim.v \
	    --top-module logfoldsar_cosim > vlnggen.log 2>&1 || (tail -30 vlnggen.log; exit 1)
	test -f $@

cosim: $(COSIM)

# ===========================================================================
# CDAC unit array, drawn with the kit's PCells
# ===========================================================================
$(GDS): layout/cdac_array.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r $<
	test -f $@

gds: $(GDS)

# ===========================================================================
# Controller through the OpenROAD flow, run folder build/flow
# ===========================================================================
flow:
	$(PYTHON) flow/run.py

# ===========================================================================
# Tests: measurement code and controller
# ===========================================================================
test:
	$(PYTHON) -m pytest -q tests

# ===========================================================================
# Sign-off of every configuration
# ===========================================================================
signoff: cosim gds
	@status=0; for config in $(CONFIGS); do \
	    echo "=== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "=== signoff/pending"; cat signoff/pending

ci: cosim test signoff pending

# ===========================================================================
# Longer runs, recorded in doc/records.rst
# ===========================================================================
sampler:
	@for corner in ss_cold ss_hot tt ff_hot; do \
	    $(SIGNOFF) sim signoff/logfoldsar.toml sampler --corner $$corner; \
	done

# Block benches at the crossed corners of corners/crossed.toml
CROSSED := ss_cold_fastrc,ff_hot_lowvdd_slowrc,ff_cold_highvdd,ss_hot_highvdd,sf_cold,fs_cold

crossed: cosim gds
	$(SIGNOFF) sim corners/crossed.toml sampler cdac_settle sar_noise sar_tran flash_stress \
	    --corner $(CROSSED) --out $(BUILD)/crossed

# A SAR decision 50 ps either side of the fall of its clock
sar_deadline: cosim gds
	$(SIGNOFF) sim signoff/logfoldsar.toml sar_deadline --corner tt,ss_cold --out $(BUILD)/sar_deadline

# An exactly-zero input and a sign 50 ps either side of the fall of sclk
sign_deadline: cosim gds
	$(SIGNOFF) sim signoff/logfoldsar.toml sign_deadline --corner ss_cold,tt --out $(BUILD)/sign_deadline

# Long records of the model at tt: the model_sndr block runs give the
# parameters, then a slow ramp, a 16384-point spectrum and SNDR sweeps of
# input level and frequency
model_record: gds
	$(SIGNOFF) sim signoff/logfoldsar.toml model_sndr --corner tt --out $(BUILD)/model_record
	$(PYTHON) benches/model_record.py $(BUILD)/model_record/spec/model_sndr/tt/model.params \
	    --out $(BUILD)/model_record/records
	$(PYTHON) doc/plots/plot_model.py $(BUILD)/model_record/records

clean:
	rm -rf $(BUILD)

plots: cosim gds
	$(SIGNOFF) sim signoff/logfoldsar.toml conversion --corner tt
	$(PYTHON) doc/plots/plot_conversion.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r doc/plots/plot_layout.py
