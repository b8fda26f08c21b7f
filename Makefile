IVERILOG ?= /usr/local/bin/iverilog
PYTHON ?= python3

.PHONY: all cosim logic test signoff clean

all: cosim

cosim: build/cosim/tobex_cal.vvp

build/cosim/tobex_cal.vvp: rtl/tobex_cal.sv rtl/tobex_cal_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tobex_cal_cosim -o $@ $^

logic:
	tb/logic/run.sh

test:
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet --disable-pip-version-check pytest
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/tobex.toml

clean:
	rm -rf build
