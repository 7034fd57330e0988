COLD_RUNS := build/coldstart

# The rise of 1 nF from empty takes thousands of cold-start periods at each corner, so CI never
# runs it. The configuration is the project's own with one more bench, written here.
.PHONY: coldstart-rise
coldstart-rise: deps build/wake_seq.spice layout
	mkdir -p $(COLD_RUNS)
	{ cat signoff/emmer_lift.toml; printf '\n[[bench]]\nname = "cold_rise"\ndeck = "benches/cold_rise.sp"\npost = "python3 -m emmer_lift.measure cold_rise"\nminutes = 240\n'; } > $(COLD_RUNS)/cold_rise.toml
	signoff sim $(COLD_RUNS)/cold_rise.toml cold_rise --corner tt,ss_cold,ff_hot --at vdd=0.35 --samples 0 -j 3 --out $(COLD_RUNS)/rise
	$(PYTHON) scripts/plot_cold_rise.py --runs $(COLD_RUNS)/rise/spec/cold_rise --doc doc
