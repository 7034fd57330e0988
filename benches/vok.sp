emmer-lift vok: VOUT_OK and STOP on VOUT ramped 0 -> {vout} -> 0.8 V, whole macro asleep, VPV dark at {vdd}
.include blocks/emmer_lift.spice

* The rise to 0.9 V follows the cold start's own rate. Above it the ramp runs at 31.25 mV/s, slow
* against the detector at ss_cold, whose delay there is about 15 ms: a scratch run at half this
* rate read both thresholds within a few mV of this one.
.param start=0.9 bottom=0.8 cold_rate=20 slow_rate=31.25m
.param top_at={start/cold_rate+(vout-start)/slow_rate}
.param stop_at={top_at+(vout-bottom)/slow_rate}

* PHOTODIODE DARK
* VPV stays at 0, so that the cold-start ring cannot run and set the time step.
VSOURCE source 0 {vdd}
RSOURCE source vpv 1k

* RAMPED STORAGE RAIL
VRAIL rail 0 pwl(0 0 {start/cold_rate} {start} {top_at} {vout} {stop_at} {bottom})
VMETER_VOUT rail vout_pin 0
VMETER_VDDA rail vdda_pin 0
VMETER_VDDD rail vddd_pin 0

* ASLEEP
VCLK clk 0 0
VEN en 0 0
VRESET reset_n 0 0
VREUSE reuse_en 0 0

XDUT vpv vout_pin vdda_pin vddd_pin 0 clk en reset_n reuse_en ready vout_ok emmer_lift

* CHIP INPUT ON VOUT_OK
CVOUT_OK vout_ok 0 10f

* DETECTOR CURRENT
* A second copy of the detector on its own source at 1.6 V, with PON low and its outputs loaded
* like the macro's. The VOUT pin current of the macro holds the other blocks as well, so idet
* comes from this copy alone, averaged over the second half of the record.
VIDLE idle_source 0 pwl(0 0 {1.6/cold_rate} 1.6)
VMETER_IDLE idle_source idle_rail 0
XIDLE idle_rail 0 0 idle_ok idle_stop 0 vout_detect
CIDLE_OK idle_ok 0 10f
CIDLE_STOP idle_stop 0 5f

* The detector runs on picoamperes at ss_cold. ngspice's default gmin of 1e-12 S across each
* junction passes as much and moved the thresholds there by up to 36 mV, so it is cut to 1e-15 S.
* Gear integration: on the long steps of the slow ramp the trapezoidal rule rang between
* alternate points and flipped the detector early at ff_hot.
.options gmin=1e-15 method=gear
.save v(rail) v(vout_ok) v(xdut.stop) v(xdut.pon) v(idle_rail) i(vmeter_idle)
.tran 1m {stop_at} 0 2m uic

.control
run
let steps = length(time)
echo "steps = $&steps"
set wr_singlescale
set wr_vecnames
* The steps at the ramp's corners are closer than ten digits of the time can tell apart.
set numdgt=15
let vout = v(rail)
let vok = v(vout_ok)
let stop = v(xdut.stop)
let pon = v(xdut.pon)
let vidle = v(idle_rail)
let idet = i(vmeter_idle)
wrdata vok.dat vout vok stop pon vidle idet
.endc
.end
