emmer-lift backflow: current from VOUT into the cold start once it has run and been stopped, VOUT {vout}, VPV {vdd} through 1 kohm
.include blocks/emmer_lift.spice
.param period=5u edge=5n start=0.95

* Until EN the flops in reset and the ring set the time step; with the clock running, the kit
* flops at VDDD 1.6 V need gear and trtol 1 to count (tool notes), or ISO_ON never rises.
.options method=gear trtol=1

* PHOTODIODE AND STORAGE RAIL
* VOUT holds at 0.95 V while the cold start fills from empty; the control block below makes it
* climb to {vout} with the cold start running, as on a storage that it fills.
VSOURCE source 0 {vdd}
RSOURCE source vpv 1k
VRAIL rail 0 pwl(0 {start} 1 {start})
VMETER_VOUT rail vout_pin 0
VMETER_VDDA rail vdda_pin 0
VMETER_VDDD rail vddd_pin 0

* CHIP
* Asleep until the control block sets VWAKE: then the chip releases RESET_N, lets CLK through and
* raises EN, each through 1 kohm. The clock runs from the start and is gated, because a pulse
* source altered during a run gets no breakpoints: its edges smeared over a whole time step and
* the sequencer miscounted.
VCLK clock 0 pulse(0 {vout} {period/2} {edge} {edge} {period/2-edge} {period})
VWAKE wake 0 0
BCLK clk_source 0 V = v(clock) * v(wake)
RCLK clk_source clk 1k
BRESET reset_source 0 V = {vout} * v(wake)
RRESET reset_source reset_n 1k
BEN en_source 0 V = {vout} * v(wake)
REN en_source en 1k
VREUSE reuse_source 0 {vout}
RREUSE reuse_source reuse_en 1k

XDUT vpv vout_pin vdda_pin vddd_pin 0 clk en reset_n reuse_en ready vout_ok emmer_lift

* CHIP INPUT ON VOUT_OK
CVOUT_OK vout_ok 0 10f

* The detector's divider starts split on the starting VOUT, as in the other benches; every other
* node starts discharged, the cold start's as on an empty storage and the main pump's as after it.
.ic v(xdut.xdetect.t1)={1*start/11} v(xdut.xdetect.t2)={2*start/11} v(xdut.xdetect.t3)={3*start/11} v(xdut.xdetect.t4)={4*start/11}
+ v(xdut.xdetect.t5)={5*start/11} v(xdut.xdetect.t6)={6*start/11} v(xdut.xdetect.t7)={7*start/11} v(xdut.xdetect.t8)={8*start/11}
+ v(xdut.xdetect.t9)={9*start/11} v(xdut.xdetect.t10)={10*start/11}

.save v(clk) v(en) v(rail) v(vpv) v(xdut.iso_on) v(xdut.stop) v(xdut.cs_ck) i(v.xdut.xcspump.vmeter_out)

* RING PERIODS
* The ring's frequency spans decades over the corners, so the run counts ring periods, never a
* fixed time. VOUT holds for 20 periods (the pump fills from empty within about 20), then climbs
* over the next 8, timed from the last four, where VOUT_OK may stop the ring. The chip wakes at the
* next low half of CLK and runs 11 clock cycles: PON stops the ring about two cycles in where
* VOUT_OK has not, ISO_ON rises at the fifth edge, and the measure averages the last five.
.csparam level={vdd/2}
.csparam start_level={start}
.csparam top={vout}
.csparam clock_period={period}

.control
let counted = 0
let first = 0
stop when v(xdut.cs_ck) > $&level
tran 10n 20m 0 2u uic
while counted < 20
  if counted = 16
    let first = time[length(time) - 1]
  end
  delete all
  stop when v(xdut.cs_ck) < $&level
  resume
  delete all
  stop when v(xdut.cs_ck) > $&level
  resume
  let counted = counted + 1
end
delete all

* CLIMB AND WAKE
* The wake comes just after a falling edge of the free clock, so that CLK starts on a whole pulse.
let now = time[length(time) - 1]
let wake_at = ceil((now + 8 * (now - first) / 4) / clock_period) * clock_period + 10n
let stop_at = wake_at + 11 * clock_period + 4u
alter @vrail[pwl] = [ 0 $&start_level $&now $&start_level $&wake_at $&top ]
stop when time > $&wake_at
resume
delete all
alter @vwake[dc] = 1
stop when time > $&stop_at
resume
delete all

set wr_singlescale
set wr_vecnames
let steps = length(time) + 0 * time
let clk = v(clk)
let en = v(en)
let vout = v(rail)
let vpv = v(vpv)
let iso_on = v(xdut.iso_on)
let stop = v(xdut.stop)
let cs_ck = v(xdut.cs_ck)
let cs_ivout = i(v.xdut.xcspump.vmeter_out)
wrdata backflow.dat clk en vout vpv iso_on stop cs_ck cs_ivout steps
.endc
.end
