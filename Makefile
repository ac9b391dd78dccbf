# Witlev build, tests and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all run test pytest signoff cpu ramp-long clean

all: build/witlev_mode.vvp

build/witlev_mode.vvp: rtl/witlev_mode.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# whole circuit at typical, with the code and mode of every clock
run: all
	$(SIGNOFF) sim signoff/witlev.toml stepped --corner tt
	$(PYTHON) -m measure codes build/signoff/witlev.sim.stepped/spec/stepped/tt/stepped.raw

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

test: all pytest signoff

# CPU seconds of one 100-clock whole-circuit run on one thread
cpu: all
	/usr/bin/time -f "cpu_seconds = %U user + %S system" $(SIGNOFF) sim signoff/witlev.toml stepped --corner tt

# 1000-clock ramp at ss_hot, recorded in doc/ramp_long.md
ramp-long: all
	$(SIGNOFF) sim signoff/witlev.toml ramp_long --corner ss_hot

clean:
	rm -rf build
