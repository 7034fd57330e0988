COLD_RUNS := build/coldstart
COLD_CELLS := "dickson_core", "bp_driver", "phase_gen", "iso_switch", "wake_seq", "cs_osc", "cs_pump", "vout_detect"

# The rise of 1 nF from empty takes thousands of cold-start periods at each corner, and the
# photocurrent floor a bisection of coldstart runs, so CI runs neither. Each configuration is the
# project's own with one more bench, written here.
.PHONY: coldstart-rise coldstart-floor
coldstart-rise: deps build/wake_seq.spice layout
	mkdir -p $(COLD_RUNS)
	{ cat signoff/emmer_lift.toml; printf '\n[[bench]]\nname = "cold_rise"\ndeck = "benches/cold_rise.sp"\npost = "python3 -m emmer_lift.measure cold_rise"\nminutes = 240\n'; } > $(COLD_RUNS)/cold_rise.toml
	signoff sim $(COLD_RUNS)/cold_rise.toml cold_rise --corner tt,ss_cold,ff_hot --at vdd=0.35 --samples 0 -j 3 --out $(COLD_RUNS)/rise
	$(PYTHON) scripts/plot_cold_rise.py --runs $(COLD_RUNS)/rise/spec/cold_rise --doc doc

# VOUT held at 1.25 V, the top of the rising threshold's window, so that the floor holds for any
# threshold within it; the bisection starts from VPV 0.35 V.
coldstart-floor: deps build/wake_seq.spice layout
	mkdir -p $(COLD_RUNS)
	{ cat signoff/emmer_lift.toml; printf '\n[[bench]]\nname = "coldstart_floor"\ncommand = "python3 -m emmer_lift.coldstart_floor"\ncell = [%s]\nminutes = 120\n' '$(COLD_CELLS)'; } > $(COLD_RUNS)/floor.toml
	signoff sim $(COLD_RUNS)/floor.toml coldstart_floor --corner tt,ss_cold,ff_hot --at vdd=0.35 --at vout=1.25 --samples 0 -j 3 --out $(COLD_RUNS)/floor
