.PHONY: seq-sta seq-flow

# The clock gates' enables against their clocks on the synthesised netlist, at the slow and the
# fast Liberty (the design review's DR12); any negative slack fails.
seq-sta: build/wake_seq.v
	mkdir -p build/seq_sta
	scripts/seq_timing.sh build/wake_seq.v build/seq_sta > build/seq_sta/figures.txt
	@cat build/seq_sta/figures.txt
	@awk '$$2 == "=" && $$3 < 0 { print "negative slack: " $$1; failed = 1 } END { exit failed }' \
		build/seq_sta/figures.txt

seq-flow:
	scripts/seq_flow.sh
