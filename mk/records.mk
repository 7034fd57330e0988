RECORD_RUNS := build/records

# Datasheet records of VOUT_OK under disturbance, never run by CI. Each configuration is the
# project's own with one more bench, written here. The corners run one after the other (-j 1),
# each with its own call and folder: signoff sim empties its --out folder first, so a corner
# rerun alone leaves the others' records, and the dip's level is set per corner.

# corner:level of the held VOUT under the dip.
VOK_DIP_POINTS := tt:1.10 ss_cold:1.10 ff_hot:1.10
# corner:length of the 2 uA load. The detector lags a fall of about 1 V/ms by 0.1 to 0.3 ms
# (benches/brownout.sp): 200 us drops VOUT_OK at ff_hot alone, so tt takes 400 us (VOUT_OK fell
# 293 us into a 0.9 V/ms fall from 1.15 V on a held VOUT) and ss_cold 400 us (on a held VOUT
# falling at 1.4 V/ms for 400 us and climbing back at that rate, VOUT_OK fell 517 us in, at
# 0.753 V on the way back up).
BROWNOUT_POINTS := tt:400u ss_cold:400u ff_hot:200u

.PHONY: vok-dip brownout
vok-dip: deps build/wake_seq.spice layout
	mkdir -p $(RECORD_RUNS)
	{ cat signoff/emmer_lift.toml; printf '\n[[bench]]\nname = "vok_dip"\ndeck = "benches/vok_dip.sp"\npost = "python3 -m emmer_lift.measure vok_dip"\n'; } > $(RECORD_RUNS)/vok_dip.toml
	status=0; for point in $(VOK_DIP_POINTS); do \
	    corner=$${point%%:*}; level=$${point#*:}; \
	    signoff sim $(RECORD_RUNS)/vok_dip.toml vok_dip --corner $$corner --at level=$$level \
	        --samples 0 -j 1 --out $(RECORD_RUNS)/vok_dip/$$corner || status=1; \
	done; exit $$status

# The brown-out restarts the cold start, whose rate spans decades over the corners: the deck
# stops on READY's return or on its own bound in simulated time, and minutes only bounds a run
# that hangs.
brownout: deps build/wake_seq.spice layout
	mkdir -p $(RECORD_RUNS)
	{ cat signoff/emmer_lift.toml; printf '\n[[bench]]\nname = "brownout"\ndeck = "benches/brownout.sp"\npost = "python3 -m emmer_lift.measure brownout"\nminutes = 600\n'; } > $(RECORD_RUNS)/brownout.toml
	status=0; for point in $(BROWNOUT_POINTS); do \
	    corner=$${point%%:*}; length=$${point#*:}; \
	    signoff sim $(RECORD_RUNS)/brownout.toml brownout --corner $$corner --at vdd=0.40 --at load_for=$$length \
	        --samples 0 -j 1 --out $(RECORD_RUNS)/brownout/$$corner || status=1; \
	done; exit $$status
