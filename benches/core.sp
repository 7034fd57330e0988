emmer-lift core: net current into VCORE held, the core alone
.param stage_step={(vout-vdd)/3} period=5u
.param plate_rise=30n plate_fall=5n plate_delay=56n plate_end=6n reuse_delay=17n reuse_width=27n

* PHOTODIODE AND HELD CORE OUTPUT
VSOURCE source 0 {vdd}
RSOURCE source vpv 1k
VRAIL rail 0 {vout}
VMETER_VCORE rail vcore 0

* BOTTOM PLATES AND REUSE GATE
* Timed as phase_gen and bp_driver leave them at tt: a plate rises 56 ns after the clock edge
* with the slow ramp of the high side, and falls 6 ns after the next one. One 1.5 kohm stands for
* the driver's output stage at every corner. The plates are held low through the gap rather than
* left floating, so the reuse switch shares next to no charge here.
VPLATE_A plate_a 0 pulse(0 {vdd} {plate_delay} {plate_rise} {plate_fall}
+ {period/2+plate_end-plate_delay-plate_rise} {period})
RPLATE_A plate_a bpa 1.5k
VPLATE_B plate_b 0 pulse(0 {vdd} {period/2+plate_delay} {plate_rise} {plate_fall}
+ {period/2+plate_end-plate_delay-plate_rise} {period})
RPLATE_B plate_b bpb 1.5k
VREUSE reuse 0 pulse(0 {vout} {reuse_delay} 3n 3n {reuse_width} {period/2})
RREUSE reuse p3 1k

XCORE vpv bpa bpb p3 vcore 0 dickson_core

* INITIAL NODES
.ic v(vpv)={vdd} v(xcore.d1)={vdd+stage_step} v(xcore.d2)={vdd+2*stage_step}
+ v(xcore.a1)={vdd} v(xcore.b1)={vdd} v(xcore.a2)={vdd+stage_step} v(xcore.b2)={vdd+stage_step}
+ v(xcore.a3)={vdd+2*stage_step} v(xcore.b3)={vdd+2*stage_step} v(xcore.a4)={vout} v(xcore.b4)={vout}

.save v(plate_a) v(vpv) i(vsource) i(vmeter_vcore)
.tran 2n 110u 0 40n uic

.control
run
set wr_singlescale
set wr_vecnames
let clk = v(plate_a)
let ipv = -i(vsource)
let iout = -i(vmeter_vcore)
wrdata core.dat clk vpv ipv iout
.endc
.end
