IVERILOG ?= iverilog
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS = $(filter-out %_common,$(basename $(notdir $(wildcard layout/*.tcl))))
PYTHON ?= python3
JOBS ?= 8

.PHONY: all cosim logic layout crossings test signoff clean

all: cosim layout

cosim: build/cosim/tobex_cal.vvp

build/cosim/tobex_cal.vvp: rtl/tobex_cal.sv rtl/tobex_cal_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tobex_cal_cosim -o $@ $^

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl $(wildcard layout/*_common.tcl)
	mkdir -p $(@D)
	cd $(@D) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	test -s $@

logic:
	tb/logic/run.sh

test:
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet --disable-pip-version-check pytest
	$(PYTHON) -m pytest -q tests

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: all
	signoff sim tb/crossings.toml loop noise leak vtoi_loop dac comparator latch untrimmed -j $(JOBS) --out build/crossings > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

signoff: all
	signoff run signoff/tobex.toml

clean:
	rm -rf build
