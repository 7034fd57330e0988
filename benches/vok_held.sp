emmer-lift vok_held: VOUT_OK through a hold of VOUT at {level} after a rise past V_on, whole macro asleep, VPV lit at {vdd} from the top
.include blocks/emmer_lift.spice

* HELD STORAGE RAIL
* From a held 0.85 V, below V_off, VOUT climbs to 1.3 V in 10 ms, above V_on at every corner, and
* holds there 10 ms; it comes down to {level} in 2 ms and is held there 20 ms. The chip holds
* RESET_N low while VOUT_OK is low, so at a storage level inside 1.0..1.6 V VOUT_OK must stay high.
.param start=0.85 top=1.3 climb=10m top_hold=10m fall=2m level_hold=20m
.param down_at={climb+top_hold}
.param level_at={down_at+fall}
.param stop_at={level_at+level_hold}
VRAIL rail 0 pwl(0 {start} {climb} {top} {down_at} {top} {level_at} {level} {stop_at} {level})
VMETER_VOUT rail vout_pin 0
VMETER_VDDA rail vdda_pin 0
VMETER_VDDD rail vddd_pin 0
* The hold marker: 0 V before the descent, 1 V through the descent and the hold at {level}, 2 V
* once the hold has run its length.
VHOLD hold 0 pwl(0 0 {down_at} 0 {down_at+1n} 1 {stop_at} 1 {stop_at+1n} 2)

* PHOTODIODE
* Dark on the climb and lit at {vdd} from the top on, where VOUT_OK holds STOP high, as in
* vok_ramps.sp: lit on the climb, the cold start's ring would set the time step until VOUT_OK rose.
VSOURCE source 0 pwl(0 0 {climb} 0 {climb+100n} {vdd})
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
* From an operating point at 0.85 V, where the detector's only state is low; the .ic gives the
* output chain that state, so that the operating point does not rest between the two.
.ic v(xdut.xdetect.cmp_b)={start} v(xdut.xdetect.ok_i)=0 v(xdut.xdetect.ok_b)={start} v(vout_ok)=0
+ v(xdut.xdetect.stop_b)={start} v(xdut.stop)=0

* gmin 1e-15 S and Gear, as in the vok bench.
.options gmin=1e-15 method=gear
.save v(rail) v(vout_ok) v(xdut.stop) v(hold)

* A VOUT_OK that falls in the descent or the hold lets STOP fall and the lit ring run, which would
* set the time step for the rest of the record: the run then stops 10 us after the fall.
.csparam down_at={down_at}
.csparam end_at={stop_at+10u}
.control
stop when time > $&down_at
tran 2u $&end_at 0 20u
delete all
stop when v(vout_ok) < 0.45
resume
let after = time[length(time) - 1] + 10u
if after < end_at
  delete all
  stop when time > $&after
  resume
end
delete all
let steps = length(time)
echo "steps = $&steps"
set wr_singlescale
set wr_vecnames
set numdgt=15
let vout = v(rail)
let vok = v(vout_ok)
let stop = v(xdut.stop)
let hold = v(hold)
wrdata vok_held.dat vout vok stop hold
.endc
.end
