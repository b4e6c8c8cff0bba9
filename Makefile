# sarcap build and checks
SHELL := /bin/bash
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python
export TMPDIR := /tmp

.DELETE_ON_ERROR:

.PHONY: all ctrl tables layout extracted test tx flow signoff check crossed yield mismatch plots clean

all: ctrl tables extracted

ctrl: build/ctrl/sarcap_ctrl.spice

build/ctrl/sarcap_ctrl.spice: rtl/sarcap_ctrl.sv scripts/synth_ctrl.tcl scripts/verilog_to_spice.py
	mkdir -p build/ctrl
	yosys -q -l build/ctrl/synth.log -c scripts/synth_ctrl.tcl
	$(PYTHON) scripts/verilog_to_spice.py build/ctrl/sarcap_ctrl.v $@

layout: build/layout/core.gds

build/layout/core.gds: layout/core.py spice/core.spice spice/driver.spice spice/array.spice
	$(PYTHON) layout/core.py --out $@

# Magic's netlist of the core, then one device a final instead of one a finger
extracted: build/extracted/core_merged.spice

# An extraction that fails must not leave the last netlist behind for signoff run to pick up.
build/extracted/core_merged.spice: build/layout/core.gds layout/merge_fingers.py
	rm -f $@ build/extracted/core.spice
	signoff extract signoff/core.toml core -D netlist= --to build/extracted --out build/signoff/extract
	$(PYTHON) layout/merge_fingers.py build/extracted/core.spice $@

tables: build/tables/summary.txt

build/tables/summary.txt: python/sarcap/tables.py signoff/sarcap.limits.toml
	$(PYTHON) -m sarcap.tables --out build/tables

test:
	$(PYTHON) -m pytest -q tests

tx: all
	signoff sim signoff/sarcap.toml tx --corner tt

# control block through the stock OpenROAD flow, for a hand run
flow:
	rm -rf build/flow
	scripts/flow.sh build/flow
	$(PYTHON) -m sarcap.flow_report build/flow

# every configuration in signoff/, whole
# At most four runs side by side: each ngspice run holds a few hundred MB of per-device model cards, and
# eight side by side took a third more CPU time each than one alone, four about 7% more.
JOBS := $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))
signoff: all
	@cat signoff/pending
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run -j $(JOBS) $$config"; signoff run -j $(JOBS) $$config || exit 1; done

check: all test signoff

# crossed corners, outside CI: each block's shortest bench and the rows it holds
CROSSED := ss_cold_1v98,ff_cold_1v62,ff_hot_1v62,tt_cold,tt_hot,ss_cold_rc_low,ff_hot_rc_high
crossed: all
	signoff sim benches/crossed.toml rxstart rxloop div dnl ampm tx --corner $(CROSSED) --samples 0 --out build/crossed

# model yield of the 256-code INL at 1.62 V, outside CI: the model bench's parameters at tt, then
# fixed-seed mismatch samples of the array
yield: all
	signoff sim signoff/sarcap.toml model --corner tt --at vdd=1.62 --out build/yield_model
	$(PYTHON) scripts/model_yield.py build/yield_model/spec/model/tt_vdd_1.62/model/model.params \
	  --samples 200 --seed 1 --out build/yield --record doc/model_yield.md

# AM-PM of the full ampm bench over 5 fixed-seed mismatch samples at ss_cold, outside CI, recorded in
# doc/ampm_mismatch.md with every sample, failures included
MISMATCH := signoff sim benches/mismatch.toml ampm_full --corner ss_cold -j 2 --out build/mismatch
mismatch: all
	start=$$(date +%s); commit=$$(git rev-parse --short HEAD); \
	changed=$$(git status --porcelain --untracked-files=no -- . ':!doc' | tr '\n' ' '); \
	$(MISMATCH) > build/mismatch.log 2>&1; status=$$?; cat build/mismatch.log; \
	$(PYTHON) scripts/ampm_mismatch.py build/mismatch/spec/values.csv --command "$(MISMATCH)" --status $$status \
	  --seconds $$(( $$(date +%s) - start )) --commit $$commit --changed "$$changed" --record doc/ampm_mismatch.md

# datasheet plots from the typical runs of the last sign-off
RUNS := build/signoff/sarcap/spec
plots:
	$(PYTHON) scripts/plots.py $(RUNS) --out doc

clean:
	rm -rf build
