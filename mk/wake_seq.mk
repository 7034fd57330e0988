PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

.PHONY: seq
seq: build/wake_seq.spice

# The Yosys script reads the Liberty under a fixed name, since a .ys file sees no variables.
build/wake_seq.json: rtl/wake_seq.sv scripts/synth_wake_seq.ys
	mkdir -p build
	ln -sf $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/wake_seq.lib
	TMPDIR=/tmp yosys -q -l build/wake_seq.yosys.log scripts/synth_wake_seq.ys

build/wake_seq.spice: build/wake_seq.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $(SC_HD)/spice/sky130_fd_sc_hd.spice $@ \
		--top wake_seq --source "rtl/wake_seq.sv by scripts/synth_wake_seq.ys"
