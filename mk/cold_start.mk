COLD_RUNS := build/coldstart
COLD_CELLS := "dickson_core", "bp_driver", "phase_gen", "iso_switch", "wake_seq", "cs_osc", "cs_pump", "vout_detect"

# The rise of 1 nF from empty takes thousands of cold-start periods at each corner, and the
# photocurrent floor a bisection of coldstart runs, so CI runs neither. Each configuration is the
# project's own with one more bench, written here.
.PHONY: coldstart-rise coldstart-floor
coldstart-rise: deps build/wake_seq.spice layout
	mkdir -p $(COLD_RUNS)
	{ cat signoff/emmer_lift.toml; printf '\n[[bench]]\nname = "cold_rise"\ndeck = "benches/cold_rise.sp"\npost = "python3 -m emmer_lift.measure cold_rise"\nminutes = 1500\n'; } > $(COLD_RUNS)/cold_rise.toml
	signoff sim $(COLD_RUNS)/cold_rise.toml cold_rise --corner tt,ss_cold,ff_hot --at vdd=0.35 --samples 0 -j 3 --out $(COLD_RUNS)/rise
	$(PYTHON) scripts/plot_cold_rise.py --runs $(COLD_RUNS)/rise/spec/cold_rise --doc doc

# VOUT is held below each corner's falling threshold from the vok bench (1.043, 0.980 and
# 1.110 V at tt, ss_cold and ff_hot, schematic): 10 mV below it at ss_cold, 60 mV at tt and
# ff_hot. Held between the thresholds, a detector that starts high stays high and stops the ring;
# a held step to 1.10 V at ff_hot and to 1.033 V at tt left it high (coldstart_floor runs). The current there
# is a little above that at the rising threshold. The bisection starts from VPV 0.35 V.
FLOOR_POINTS := tt:0.983 ss_cold:0.970 ff_hot:1.050

coldstart-floor: deps build/wake_seq.spice layout
	mkdir -p $(COLD_RUNS)
	{ cat signoff/emmer_lift.toml; printf '\n[[bench]]\nname = "coldstart_floor"\ncommand = "python3 -m emmer_lift.coldstart_floor"\ncell = [%s]\nminutes = 120\n' '$(COLD_CELLS)'; } > $(COLD_RUNS)/floor.toml
	pids=""; for point in $(FLOOR_POINTS); do \
	    corner=$${point%%:*}; vout=$${point#*:}; \
	    signoff sim $(COLD_RUNS)/floor.toml coldstart_floor --corner $$corner --at vdd=0.35 --at vout=$$vout \
	        --samples 0 --out $(COLD_RUNS)/floor_$$corner > $(COLD_RUNS)/floor_$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	cat $(COLD_RUNS)/floor_*.log; exit $$status
