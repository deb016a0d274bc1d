SIGNOFF ?= signoff
CONFIG  := signoff/biera.toml
JOBS    ?= $(shell nproc)

RTL      := rtl/biera_ctrl.sv rtl/biera_cosim.sv
COSIM    := build/rtl/biera_cosim.vvp

.PHONY: all rtl convert test pytest signoff pending clean

all: convert

rtl: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s biera_cosim $(RTL)

convert: rtl
	$(SIGNOFF) sim $(CONFIG) convert --corner typical

test: rtl pytest signoff pending

pytest: rtl
	python3 -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build spec
