emmer-lift vok_dip: VOUT_OK through a 50 mV, 10 us dip of a held VOUT at {level}, whole macro asleep, VPV lit at {vdd}
.include blocks/emmer_lift.spice

* HELD STORAGE RAIL WITH A DIP
* From a held 0.9 V, VOUT climbs at 20 mV/ms (the cold start's rate into 1 nF at ss_cold, as in
* vok_ramps.sp) to 1.3 V, above V_on at every corner, so that VOUT_OK rises; it holds there 2 ms,
* comes down at 0.1 V/ms to {level} and holds 2 ms, so that the detector has settled at the level.
* Then the dip: down 50 mV in 1 us, 10 us there, back up in 1 us, and 2.5 ms more at the level.
* {level} is 1.10 V, the wake-up row's storage level, above the static falling threshold V_off at
* every corner.
.param level=1.10 depth=0.05 width=10u edge=1u
.param hold=1m rise_rate=20 fall_rate=100 top=1.3
.param top_at={hold+(top-0.9)/rise_rate}
.param down_at={top_at+2m}
.param level_at={down_at+(top-level)/fall_rate}
.param dip_at={level_at+2m}
.param dip_end={dip_at+2*edge+width}
.param stop_at={dip_end+2.5m}
VRAIL rail 0 pwl(0 0.9 {hold} 0.9 {top_at} {top} {down_at} {top} {level_at} {level} {dip_at} {level}
+ {dip_at+edge} {level-depth} {dip_at+edge+width} {level-depth} {dip_end} {level} {stop_at} {level})
VMETER_VOUT rail vout_pin 0
VMETER_VDDA rail vdda_pin 0
VMETER_VDDD rail vddd_pin 0
* The dip marker: 0 V until the dip starts, 1 V from then on (no load; for the measure).
VDIP dip 0 pwl(0 0 {dip_at} 0 {dip_at+1n} 1)

* PHOTODIODE
* Dark through the climb, lit at {vdd} from the hold at 1.3 V on, as in vok_ramps.sp: lit through
* the climb, the ring runs until VOUT_OK rises and sets the time step. VOUT is a held source, so
* the ring cannot move it; with STOP down in a dip the ring would start, and the record shows it.
VSOURCE source 0 pwl(0 0 {top_at} 0 {top_at+100n} {vdd})
RSOURCE source vpv 1k

* ASLEEP
VCLK clk 0 0
VEN en 0 0
VRESET reset_n 0 0
VREUSE reuse_en 0 0

XDUT vpv vout_pin vdda_pin vddd_pin 0 clk en reset_n reuse_en ready vout_ok emmer_lift

* CHIP INPUT ON VOUT_OK
CVOUT_OK vout_ok 0 10f

* DETECTOR START
* From an operating point at 0.9 V, below V_off, where the detector's only state is low; the .ic
* gives the output chain that state, so that the operating point does not rest between the two.
.ic v(xdut.xdetect.cmp_b)=0.9 v(xdut.xdetect.ok_i)=0 v(xdut.xdetect.ok_b)=0.9 v(vout_ok)=0
+ v(xdut.xdetect.stop_b)=0.9 v(xdut.stop)=0

* The detector runs on tens of picoamperes at ss_cold: gmin cut to 1e-15 S and gear integration,
* as in the vok bench.
.options gmin=1e-15 method=gear
.save v(rail) v(vout_ok) v(xdut.stop) v(dip)

* Steps of at most 20 us; the pwl's corners set the steps through the dip's edges. The run's
* length is the pwl's, {stop_at}.
.csparam stop_at={stop_at}
.control
tran 2u $&stop_at 0 20u
let steps = length(time)
echo "steps = $&steps"
set wr_singlescale
set wr_vecnames
set numdgt=15
let vout = v(rail)
let vok = v(vout_ok)
let stop = v(xdut.stop)
let dip = v(dip)
wrdata vok_dip.dat vout vok stop dip
.endc
.end
