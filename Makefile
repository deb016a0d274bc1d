SIGNOFF ?= signoff
CONFIG  := signoff/biera.toml
JOBS    ?= $(shell nproc)

RTL      := rtl/biera_ctrl.sv rtl/biera_clock_gate.sv rtl/biera_cosim.sv
COSIM    := build/rtl/biera_cosim.vvp
LAYOUTS  := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/*.tcl))
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all rtl layout convert logic flow test pytest signoff crossings review powerup model-records pending clean

all: convert

rtl: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s biera_cosim $(RTL)

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl
	mkdir -p $(dir $@)
	$(MAGIC) $< > build/gds/$*.log 2>&1
	test -s $@

convert: rtl
	$(SIGNOFF) sim $(CONFIG) convert --corner typical

logic:
	python3 scripts/logic_bench.py

flow:
	bash flow/run.sh

test: rtl layout pytest signoff pending

pytest: rtl
	python3 -m pytest -q tests

# the drawn core's run is short and mostly serial, so it shares the machine with the main run, and
# its report follows the main one
signoff: rtl layout
	mkdir -p build
	$(SIGNOFF) run signoff/biera_core.toml -j 2 > build/signoff_core.log 2>&1 & core=$$!; \
	$(SIGNOFF) run $(CONFIG) -j $(JOBS); main=$$?; \
	wait $$core; status=$$?; cat build/signoff_core.log; \
	test $$main -eq 0 && test $$status -eq 0

# process, supply, temperature and passive crossings, run by hand outside CI
crossings: rtl
	$(SIGNOFF) run records/crossings.toml -j $(JOBS)

# converter runs of the design review at input common mode, late input step, fast mismatch and overrange,
# and the model beside the converter in mismatch samples at the slow corner
review: rtl layout
	$(SIGNOFF) run records/review.toml -j $(JOBS)
	$(SIGNOFF) run records/overrange.toml -j $(JOBS)
	$(SIGNOFF) run records/agreement.toml -j $(JOBS)

# converter runs at the slow corner from a supply ramp with reset released at its end, and on a steady supply
powerup: rtl layout
	$(SIGNOFF) run records/powerup.toml -j $(JOBS)

# model linearity, ENOB against amplitude and the datasheet plots, from the last sign-off run's model parameters
model-records:
	python3 scripts/model_records.py
	python3 scripts/model_plots.py

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build spec
