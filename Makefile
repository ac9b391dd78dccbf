# Witlev build, tests and sign-off

SIGNOFF ?= signoff
RUN ?= build/signoff/witlev
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LAYOUT_GDS = build/layout/witlev_flash.gds
RUN_OUT = build/run
STEPPED_TT = $(RUN_OUT)/spec/stepped/tt_vdd_1.8

.PHONY: all deps layout layout-png flow logic-cells run test pytest signoff cpu ramp-long mismatch-groups mismatch-conversion model-params model-spread calibrated-ramp calibration-drift plots clean

all: build/witlev_mode.vvp build/witlev_logic.vvp

# Python packages that the measurement code and its tests import
deps:
	$(PYTHON) -m pip install --quiet numpy pytest

# a GDS left by a failed Magic run must not count as drawn
.DELETE_ON_ERROR:

# witlev_flash drawn by its Magic script, into build/layout
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/witlev_flash.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/witlev_flash.tcl > build/layout/magic.log 2>&1 < /dev/null
	test -s $@

# picture of the drawn flash, committed as doc/witlev_flash_layout.png
layout-png: layout
	$${PYTHON_EXE:-python3} layout/witlev_flash_png.py build/layout/witlev_flash.gds doc/witlev_flash_layout.png

# witlev_logic (mode block and calibration) through the stock OpenROAD flow, into build/flow
flow:
	tclsh flow/witlev_logic.tcl build/flow

build/witlev_mode.vvp: rtl/witlev_mode.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# the routed witlev_logic as the kit's sky130_fd_sc_hd cells for ngspice; the
# generated file is committed, and the flow runs first when its netlist is missing
FLOW_NETLIST = build/flow/results/sky130hd/witlev_logic/base/6_final.v
LOGIC_SOURCES = rtl/witlev_logic.sv rtl/witlev_mode.sv rtl/witlev_cal.sv
logic-cells: circuits/witlev_logic_cells.spice

$(FLOW_NETLIST): $(LOGIC_SOURCES) flow/config.mk flow/witlev_logic.sdc flow/witlev_logic.tcl
	tclsh flow/witlev_logic.tcl build/flow

circuits/witlev_logic_cells.spice: $(FLOW_NETLIST) scripts/cells_to_spice.py
	$(PYTHON) scripts/cells_to_spice.py $(FLOW_NETLIST) rtl/witlev_logic.sv $@

# witlev_logic for d_cosim under Icarus
build/witlev_logic.vvp: $(LOGIC_SOURCES)
	mkdir -p build
	iverilog -g2012 -s witlev_logic -o $@ $^

# whole circuit at typical, with the code and mode of every clock; the
# benches simulate the extracted flash, so the layout is drawn first, and
# --at keeps the stretch row's second run at 1.5 V out
# signoff sim exits non-zero when a row is missed; the table is printed either way
run: deps all $(LAYOUT_GDS)
	$(SIGNOFF) sim signoff/witlev.toml stepped --corner tt --at vdd=1.8 --out $(RUN_OUT); status=$$?; \
	$(PYTHON) -m measure codes $(STEPPED_TT)/stepped.raw && exit $$status

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: all layout
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

test: deps all pytest signoff

# CPU time of one 100-clock whole-circuit run on one thread: the deck that
# signoff wrote for the stepped run at tt, run again alone
cpu: all $(LAYOUT_GDS)
	-$(SIGNOFF) sim signoff/witlev.toml stepped --corner tt --at vdd=1.8 --out $(RUN_OUT) > /dev/null
	cd $(STEPPED_TT) && HOME=$$PWD/../../../spice /usr/bin/time -f "cpu_seconds = %U user + %S system" ngspice -b run.sp > cpu.log

# 1000-clock ramp at ss_hot, recorded in doc/ramp_long.md
ramp-long: all $(LAYOUT_GDS)
	$(SIGNOFF) sim signoff/witlev.toml ramp_long --corner ss_hot

# zero-signal error with mismatch on one group of devices at a time, 30 samples
# at tt for each group, one group after another
mismatch-groups: layout
	tclsh scripts/mismatch_groups.tcl

# conversion at ss_hot with mismatch on one group of devices at a time, the
# same way, recorded in doc/mismatch.md
mismatch-conversion: layout
	tclsh scripts/mismatch_groups.tcl conversion

# parameter file of the real-number model, fitted from the block simulations at tt
model-params: layout
	$(SIGNOFF) sim signoff/witlev.toml model_params --corner tt --out build/model/run
	cp build/model/run/spec/model_params/tt/model.params build/model/tt.params

build/model/tt.params:
	$(MAKE) model-params

# threshold 1 over 1000 parts of the model at tt, untrimmed and calibrated,
# into doc/threshold1_spread.png; the sigmas are the stated ones unless
# SPREAD_RUN names a sign-off run whose samples give them
SPREAD_RUN ?=
model-spread: all build/model/tt.params
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/model_spread.py --params build/model/tt.params --parts 1000 --seed 1 --jobs 2 \
		$(if $(SPREAD_RUN),--run $(SPREAD_RUN))

# the mismatch sample with the largest untrimmed zero error in a sign-off run
# ($(RUN)): the ramp without and with the calibration, and the calibrated code
# held at -20, 27 and 85 C; recorded in doc/calibration.md
calibrated-ramp: all $(LAYOUT_GDS)
	$(PYTHON) scripts/calibration_runs.py ramp --run $(RUN)

calibration-drift: all $(LAYOUT_GDS)
	$(PYTHON) scripts/calibration_runs.py drift --run $(RUN)

# datasheet plots in doc/ from the records of a whole sign-off run
plots:
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/datasheet_plots.py $(RUN) --out doc

clean:
	rm -rf build
