PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

.PHONY: seq
seq: build/wake_seq.spice build/wake_seq.v

# The Yosys script reads the Liberty under a fixed name, since a .ys file sees no variables.
build/wake_seq.json: rtl/wake_seq.sv rtl/clock_gate_sky130.sv scripts/synth_wake_seq.ys
	mkdir -p build
	ln -sf $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/wake_seq.lib
	TMPDIR=/tmp yosys -q -l build/wake_seq.yosys.log scripts/synth_wake_seq.ys

build/wake_seq.spice: build/wake_seq.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $(SC_HD)/spice/sky130_fd_sc_hd.spice $@ \
		--top wake_seq --source "rtl/wake_seq.sv by scripts/synth_wake_seq.ys"

build/wake_seq.v: build/wake_seq.json
	TMPDIR=/tmp yosys -q -p "read_json $<; write_verilog -noattr $@"

# SEQUENCER BENCH
SEQ_MODEL := benches/seq/wake_seq_model.sv
SEQ_RTL := rtl/wake_seq.sv rtl/clock_gate.sv
SC_HD_MODELS := $(SC_HD)/verilog/primitives.v $(SC_HD)/verilog/sky130_fd_sc_hd.v

.PHONY: seq-bench seq-bench-build
seq-bench:
	scripts/seq_bench.sh

seq-bench-build: build/seq/rtl/wake_seq_tb build/seq/gates_tb.vvp build/seq/rtl_reset.vvp \
	build/seq/gates_reset.vvp

build/seq/rtl/wake_seq_tb: $(SEQ_MODEL) benches/seq/wake_seq_tb.sv $(SEQ_RTL)
	mkdir -p $(@D)
	verilator --binary --timing --sched-zero-delay -j 2 --top-module wake_seq_tb \
		--Mdir $(@D) -o $(@F) $^

build/seq/gates_tb.vvp: $(SEQ_MODEL) benches/seq/wake_seq_tb.sv build/wake_seq.v
	mkdir -p $(@D)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $@ $(SC_HD_MODELS) $^

build/seq/rtl_reset.vvp: benches/seq/wake_seq_reset_tb.sv $(SEQ_RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/seq/gates_reset.vvp: benches/seq/wake_seq_reset_tb.sv build/wake_seq.v
	mkdir -p $(@D)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $@ $(SC_HD_MODELS) $^
