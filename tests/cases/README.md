# Synthetic bench records

The `.dat` files here are written by `make_cases.py` (`python3 tests/cases/make_cases.py`) in
the form of ngspice's `wrdata` after `set wr_singlescale` and `set wr_vecnames`: a header of names,
then one row per time point. Edit the generator and run it again rather than editing a file;
`test_cases_are_up_to_date` fails when they disagree.

Every signal is piecewise linear with its breakpoints on the written time points, so the
trapezoid means are exact. The clock period is 5 us, its first rising edge at 3 us.

| file | known answer |
| --- | --- |
| steady.dat | after 15 cycles: iout 0.8 uA, ipv 5 uA, iclk 0.2 uA, eff 46 %, vpv min 0.394 V, gap 20 ns, 0.3 nA from VOUT into the cold start; the cold-start ring (cs_ck, 400 kHz) stops before the window, so 0 kHz; EN at 0.5 us, ISO_ON after the 5th and READY after the 24th rising edge from EN |
| steady_iso_late.dat | as steady.dat, ISO_ON after the 18th edge, low in the window's first cycles: refused |
| steady_ready_late.dat, steady_ready_early.dat | as steady.dat, READY after the 25th and the 23rd edge: refused |
| steady_not_ready.dat | as steady.dat, READY never rises: refused |
| steady_ring.dat | as steady.dat, with the ring running through the window: 400 kHz |
| reuse_on.dat, reuse_off.dat | ratio 5.0 and 6.25, gain 20 % |
| wake_ref.dat | iout 1.0 uA after 15 cycles |
| core.dat | after 15 cycles: iout 0.7 uA, ipv 0.75 uA |
| wake.dat | reaches 90 % at window 5, dips at window 7, settles at 9 cycles; last 5 cycles 0.98 uA and 0.2 nA into the cold start; READY 24 cycles after EN, after the 24th rising edge |
| wake_ready_late.dat | as wake.dat, READY after the 25th edge: refused |
| wake_not_ready.dat | as wake.dat, READY never rises |
| wake_never.dat | peaks at 89 % of the reference |
| wake.dat (VCORE, ISO_ON) | ISO_ON 9.8 cycles after EN; VCORE 0.25 V at most over VOUT between EN and ISO_ON, 0.10 V over it as ISO_ON rises (0.4 V before EN, 0.5 V after ISO_ON) |
| wake_two_dips.dat | running charge after EN -10 pC, back to -8 pC, then down to -20 pC: wake charge 20 pC |
| wake_no_draw.dat | as wake.dat without the clock ripple: running charge never below zero, wake charge 0 |
| wake_no_isolation.dat | as wake.dat, ISO_ON never rises |
| pdown.dat | last 10 cycles: ivout 4 nA, iseq 1.5 nA, vck 0.012 V, 0.5 nA into the cold start; PON and ISO_ON fall before the window |
| pdown_powered.dat, pdown_isolated.dat | as pdown.dat, PON and ISO_ON high into the window: refused |
| cold_rise.dat | VOUT_OK rises at 2.0 ms with VOUT 1.12 V, READY at 2.3 ms, no fall, VOUT 1.15 V at the end; VOUT_OK 40 mV above half of VOUT near 0.03 V is no rise |
| cold_rise_hiccup.dat | as cold_rise.dat, VOUT_OK falls once at 2.1 ms and rises again |
| cold_rise_not_ready.dat | as cold_rise.dat, READY never rises |
| gap_rise.dat, gap_fall.dat, gap_overlap.dat | gap 24 ns, 14 ns, -6 ns at 10 % of vck = 1.0 V |
| vok.dat | VOUT 0 -> 1.4 -> 0.8 V: VOUT_OK rises at 1.12 V, falls at 1.04 V; no false high; idet 1.5 nA in the second half |
| vok_swapped.dat | as vok.dat with the edges at 1.04 V rising and 1.12 V falling: hysteresis -0.08 V |
| vok_false_high.dat | as vok.dat, with three two-sample pulses below 0.9 V (two on STOP, one on VOUT_OK): 6 false highs |
| vok_never.dat | VOUT_OK never rises |
| vok_ramps.dat | VOUT held at 0.9 V, up at 20 mV/ms to 1.4 V at 26 ms, down to 1.3 V and held to 30 ms, then the drain (marker from 30 ms) down at 0.1 V/ms to 0.8 V: VOUT_OK rises at 1.15 V on the climb and falls at 0.98 V in the drain, STOP (up at 1.10 V) falls at 0.97 V in the drain; 2 edges of VOUT_OK |
| vok_ramps_swapped.dat | as vok_ramps.dat with VOUT_OK rising at 0.95 V and falling at 1.02 V: the same figures, no refusal |
| vok_ramps_never.dat | as vok_ramps.dat, VOUT_OK never rises: refused |
| vok_ramps_stays_high.dat | as vok_ramps.dat, VOUT_OK stays high through the drain: refused |
| vok_ramps_glitch.dat | as vok_ramps.dat, VOUT_OK low from 28.0 to 28.2 ms in the hold at 1.3 V, before the drain: refused |
| vok_ramps_rises_again.dat | as vok_ramps.dat, VOUT_OK rises again at 0.90 V after its fall in the drain: refused |
| vok_ramps_no_drain.dat | as vok_ramps.dat, the drain marker never rises: refused |

Each steady-type record is different before its window, in its first two window cycles (raised
then lowered by the same amount) and in the part cycle after its last edge, so a window taken
from the wrong edges or the wrong count gives another mean.

The cold-start records run the ring at 25 kHz (period 40 us, 0.35 V high) with its rising edges
at 5.01 us + k x 40 us, VPV rising to 0.35 V in 100 ns, and carry the step count in a column as
the bench writes it. STOP rises to 0.30 V with VPV and is back at 0 by 100 us, peaks at 42 mV in
the window's fourth period and rises to 0.5 V after the window's last edge.

| file | known answer |
| --- | --- |
| coldstart.dat | after 25 ring periods, 10 whole periods: iout 30 nA, ipv 300 nA, ring 2 nA, plate drivers 250 nA, 25 kHz, STOP at most 42 mV (0 after 29 periods), steps 160 (the row count) |
| coldstart_no_steps.dat | as coldstart.dat without the steps column: refused |
| coldstart_stalled.dat | the ring stops after 28 rising edges, 2 whole periods after the 25 skipped: refused |
| coldstart_no_ring.dat | the ring swings to 30 mV only, never through half of VPV: refused as a ring that never starts |

The clean-stop records run the clock from the start, EN from 1 us after clock edge 1, STOP from
1 us after edge 3 and ISO_ON from 1 us after edge 4; the ring (period 500 ns, 0.40 V high against
VPV 0.40 V) runs from 0.1 us until STOP rises.

| file | known answer |
| --- | --- |
| backflow.dat | 37 ring periods before STOP; last 5 whole clock cycles: 0.4 nA from VOUT into the cold start (300 nA before the window, 5 nA after it); steps 210 (the row count) |
| backflow_reversed.dat | as backflow.dat with the current reversed: magnitude 0.4 nA, signed -0.4 nA |
| backflow_never_ran.dat | the ring makes 5 periods and stops long before STOP: refused |
| backflow_ring_runs.dat | the ring runs on through the window: refused |
| backflow_late_isolation.dat | ISO_ON rises inside the window: refused |

The dip records hold VOUT at 0.9 V to 1 ms, take it up at 20 mV/ms to 1.3 V at 21 ms, hold it to
23 ms, bring it down to 1.10 V at 25 ms and hold it; at 27 ms the dip takes it 50 mV down in
1 us, holds it 10 us and brings it back in 1 us, and the record ends at 29.5 ms. The dip marker
rises in the 20 ns before the dip; VOUT_OK sits at VOUT while high, and STOP with it.

| file | known answer |
| --- | --- |
| vok_dip.dat | VOUT_OK rises at 1.15 V on the climb and stays high; in the dip it sags to 0.7 of VOUT without crossing half of it: no fall, least ratio 0.7, level 1.10 V, floor 1.05 V |
| vok_dip_falls.dat | as vok_dip.dat, VOUT_OK falls 5 us into the dip and rises again 0.2 ms after it starts: 1 fall, least ratio 0 |
| vok_dip_never.dat | VOUT_OK never rises: refused |
| vok_dip_late.dat | VOUT_OK rises only 0.2 ms after the dip starts: refused |
| vok_held.dat | VOUT_OK and STOP rise at 1.06 V on the climb and stay high through the descent from 20 ms and the hold at 1.00 V from 22 to 42 ms; 3 ms into it VOUT_OK sags to 0.8 of VOUT: no low sample, least ratio 0.8, level 1.00 V |
| vok_held_falls.dat | as vok_held.dat, VOUT_OK and STOP fall at 30 ms and the record ends 50 us later: the two samples after the fall are low |
| vok_held_stop_falls.dat | as vok_held_falls.dat with VOUT_OK high: STOP alone is low in the same two samples |
| vok_held_never.dat | VOUT_OK never rises: refused |
| vok_held_short.dat | as vok_held.dat, the record ends at 30 ms with VOUT_OK high: refused |
| vok_held_descent.dat | as vok_held_falls.dat, the fall at 21 ms in the descent from 1.3 V (VOUT 1.15 V) and the record's end 50 us later (1.1425 V): two low samples, least VOUT 1.1425 V |

The brown-out records hold VOUT at 1.15 V to 200 us; the load marker is 1 from 200 to 400 us,
while VOUT falls to 1.04 V at 300 us and 0.85 V at 400 us; VOUT then climbs to 1.13 V at 1.4 ms,
falls to 1.10 V at 1.5 ms and ends at 1.12 V at 1.75 ms. READY is high from 130 to 301 us;
EN, RESET_N, PON and STOP follow VOUT_OK.

| file | known answer |
| --- | --- |
| brownout.dat | VOUT_OK high from the start, falls at 300 us (VOUT 1.04 V) and rises at 1.4 ms (VOUT 1.13 V, 1.0 ms after the load's end), READY again at 1.55 ms (1.15 ms after it): VOUT 1.15 V at the load's start, least 0.85 V, 2 edges of VOUT_OK |
| brownout_chatter.dat | as brownout.dat, VOUT_OK falls again at 1.42 ms and rises at 1.43 ms: the same figures and 4 edges |
| brownout_no_fall.dat | VOUT only sags to 1.08 V and VOUT_OK never falls: refused |
| brownout_no_return.dat | VOUT_OK falls at 300 us and never rises again: refused |
| brownout_not_ready.dat | as brownout.dat, READY never rises again: refused |

The tests garble copies of vok_dip.dat and brownout.dat themselves (text in a column, a short
row, a missing column, a marker that never rises, READY low at the load's start) and run each
mode on an empty folder.
