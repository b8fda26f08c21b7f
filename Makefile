IVERILOG ?= iverilog
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS = $(filter-out %_common,$(basename $(notdir $(wildcard layout/*.tcl))))
PYTHON ?= python3
JOBS ?= 8

.PHONY: all cosim logic records layout crossings plots test signoff clean flow flow-figures flow-png flow-libraries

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

# long records on the real-number model, outside all and CI
MODEL_PARAMS ?= tests/cases/model_params_typical.txt
RECORDS_DIR ?= build/records
LONG_RECORDS = pulse_60bpm pulse_120bpm steps drift linearity

records:
	mkdir -p $(RECORDS_DIR)
	status=0; for name in $(LONG_RECORDS); do \
	  csv=; [ $$name = linearity ] && csv=$(RECORDS_DIR)/linearity.csv; \
	  echo "record_$$name"; \
	  model/run.sh record tests/cases/record_$$name.txt $(MODEL_PARAMS) $(RECORDS_DIR) $$csv || status=1; \
	done; exit $$status

# tobex_cal through the stock OpenROAD flow, outside all
FLOW_INPUTS = rtl/tobex_cal.sv flow/run.sh flow/config.mk flow/tobex_cal.sdc flow/corners.tcl

flow: build/flow/done

build/flow/done: $(FLOW_INPUTS)
	rm -rf build/flow
	mkdir -p build/flow
	flow/run.sh > build/flow/run.log 2>&1 || { tail -n 30 build/flow/run.log >&2; exit 1; }
	touch $@

flow-figures: flow
	$(PYTHON) flow/figures.py build/flow

flow-png: flow
	$${PYTHON_EXE:-python3} layout/png.py routed

flow-libraries: flow
	openroad -no_init -no_splash -threads 2 -exit flow/libraries.tcl > build/flow/libraries.log 2>&1 || { tail -n 30 build/flow/libraries.log >&2; exit 1; }
	grep -E 'library|MET|VIOLATED|^Total' build/flow/libraries.log

# datasheet curves from a sign-off run folder, outside all and CI; matplotlib comes from pip
RUNS ?= build/signoff/tobex/spec

plots:
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py $(RUNS)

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
