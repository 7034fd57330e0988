.param stage_step={(vout-vdd)/3} period=5u edge=5n

* SOLVER
* chgtol 1 fC in place of the default 10 fC. A logic device of the sequencer holds only a few fC,
* so at the default the step control did not see it, and at VDDD 1.6 V one step on CLK's ramp
* flipped sequencer flops whose own clock was steady. No bypass here: it moved pdown's sleep
* current by a tenth at ss_cold.
.options chgtol=1e-15

* PHOTODIODE AND HELD STORAGE RAIL
VSOURCE source 0 {vdd}
RSOURCE source vpv 1k
VRAIL rail 0 {vout}
VMETER_VOUT rail vout_pin 0
VMETER_VDDA rail vdda_pin 0
VMETER_VDDD rail vddd_pin 0

* CLOCK AND CONTROLS THROUGH 1 KOHM
VCLK clk_source 0 pulse(0 {vout} {period/2} {edge} {edge} {period/2-edge} {period})
RCLK clk_source clk 1k
VRESET reset_source 0 pwl(0 0 1u 0 {1u+edge} {vout})
RRESET reset_source reset_n 1k
VEN en_source 0 pwl(0 0 {en_at} 0 {en_at+edge} {vout})
REN en_source en 1k
VREUSE reuse_source 0 {reuse*vout}
RREUSE reuse_source reuse_en 1k

XDUT vpv vout_pin vdda_pin vddd_pin 0 clk en reset_n reuse_en ready vout_ok emmer_lift

* CHIP INPUT ON VOUT_OK
CVOUT_OK vout_ok 0 10f

* INITIAL NODES
* With charged = 1 the DC nodes sit at their stage levels and the flying caps at their low-phase
* levels, so that a steady record settles in a few cycles instead of a hundred. With charged = 0
* every internal node starts discharged.
.ic v(vpv)={charged*vdd} v(xdut.vcore)={charged*vout} v(xdut.vck)={charged*vout}
+ v(xdut.xcore.d1)={charged*(vdd+stage_step)} v(xdut.xcore.d2)={charged*(vdd+2*stage_step)}
+ v(xdut.xcore.a1)={charged*vdd} v(xdut.xcore.b1)={charged*vdd}
+ v(xdut.xcore.a2)={charged*(vdd+stage_step)} v(xdut.xcore.b2)={charged*(vdd+stage_step)}
+ v(xdut.xcore.a3)={charged*(vdd+2*stage_step)} v(xdut.xcore.b3)={charged*(vdd+2*stage_step)}
+ v(xdut.xcore.a4)={charged*vout} v(xdut.xcore.b4)={charged*vout}

* THE DETECTOR
* It starts as it rests on a storage that has passed V_on: its output chain high (VOUT_OK and STOP
* at VOUT, so the cold start is stopped as in a running chip) and its divider split with the top
* element shorted by the hysteresis switch, k/10 of VOUT. From zero the divider's 1.8 pF charged
* on picoamperes for longer than a record and added some 10 nA to the sleep current at ff_hot; and
* its current reference, which `uic` starts at zero, takes up to milliseconds at ss_cold to bias
* the comparator, so a chain left to decide from zero kept STOP low and the cold start pumped into
* VOUT through pdown's record at tt. The reference still starts from zero here, so every record
* carries its start-up; at ff_hot it is still settling when pdown's record ends.
.ic v(xdut.xdetect.t1)={1*vout/10} v(xdut.xdetect.t2)={2*vout/10} v(xdut.xdetect.t3)={3*vout/10} v(xdut.xdetect.t4)={4*vout/10}
+ v(xdut.xdetect.t5)={5*vout/10} v(xdut.xdetect.t6)={6*vout/10} v(xdut.xdetect.t7)={7*vout/10} v(xdut.xdetect.t8)={8*vout/10}
+ v(xdut.xdetect.t9)={9*vout/10} v(xdut.xdetect.t10)={vout}
+ v(xdut.xdetect.cmp)={vout} v(xdut.xdetect.cmp_b)=0 v(xdut.xdetect.ok_i)={vout} v(xdut.xdetect.ok_b)=0
+ v(vout_ok)={vout} v(xdut.xdetect.stop_b)=0 v(xdut.stop)={vout} v(xdut.xdetect.hold)=0

.save v(clk) v(en) v(ready) v(source) v(vpv) v(rail) i(vsource) i(vmeter_vout) i(vmeter_vdda) i(vmeter_vddd)
+ v(xdut.vck) v(xdut.p3) v(xdut.xdrva.gh) v(xdut.xdrva.gl) v(xdut.xdrvb.gh) v(xdut.xdrvb.gl)
+ v(xdut.vcore) v(xdut.iso_on) v(xdut.cs_ck)
.save i(v.xdut.xcspump.vmeter_out)
.save v(xdut.pon)
