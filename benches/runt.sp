emmer-lift runt: CKG with EN rising and falling at eight phases of CLK, wake_seq driving the clock path
.param period=5u edge=5n
.param first={period/2+2*period}   ; rising edge of CLK that opens the first block
.param block={11*period} awake={6*period}

* EN PHASES
* From the start of a rising edge of CLK. The first two lie on the rising edge and the fifth and
* sixth on the falling one, so that EN's ramp overlaps the clock's.
.param phase0=-2n phase1=2n phase2=0.8u phase3=1.65u
.param phase4={period/2-2n} phase5={period/2+2n} phase6=3.3u phase7=4.15u

* SUPPLIES AND INPUTS THROUGH 1 KOHM
VDDD vddd 0 {vout}
VSOURCE source 0 {vdd}
RSOURCE source vpv 1k
VCLK clk_source 0 pulse(0 {vout} {period/2} {edge} {edge} {period/2-edge} {period})
RCLK clk_source clk 1k
VRESET reset_source 0 pwl(0 0 1u 0 {1u+edge} {vout})
RRESET reset_source reset_n 1k
REN en_source en 1k

* Block i: EN rises at phase i, stays high for six cycles, falls at phase i+3 and stays low for
* five, long enough for CKG to start and to stop and for PON to drop before the next rise.
VEN en_source 0 pwl(0 0
+ {first+phase0} 0 {first+phase0+edge} {vout} {first+awake+phase3} {vout} {first+awake+phase3+edge} 0
+ {first+block+phase1} 0 {first+block+phase1+edge} {vout}
+ {first+block+awake+phase4} {vout} {first+block+awake+phase4+edge} 0
+ {first+2*block+phase2} 0 {first+2*block+phase2+edge} {vout}
+ {first+2*block+awake+phase5} {vout} {first+2*block+awake+phase5+edge} 0
+ {first+3*block+phase3} 0 {first+3*block+phase3+edge} {vout}
+ {first+3*block+awake+phase6} {vout} {first+3*block+awake+phase6+edge} 0
+ {first+4*block+phase4} 0 {first+4*block+phase4+edge} {vout}
+ {first+4*block+awake+phase7} {vout} {first+4*block+awake+phase7+edge} 0
+ {first+5*block+phase5} 0 {first+5*block+phase5+edge} {vout}
+ {first+5*block+awake+phase0} {vout} {first+5*block+awake+phase0+edge} 0
+ {first+6*block+phase6} 0 {first+6*block+phase6+edge} {vout}
+ {first+6*block+awake+phase1} {vout} {first+6*block+awake+phase1+edge} 0
+ {first+7*block+phase7} 0 {first+7*block+phase7+edge} {vout}
+ {first+7*block+awake+phase2} {vout} {first+7*block+awake+phase2+edge} 0)

XSEQ clk en reset_n pon iso_on ckg ready vddd 0 wake_seq

* CLOCK PATH
* CKG drives the generator, whose phases drive both plate drivers, and VCK comes through the
* header of the isolation switch as in the macro.
XISO vcore vddd vddd vck pon iso_on 0 iso_switch
XPHASE ckg vddd p1 p2 p3 vck 0 phase_gen
XDRVA p1 p2 bpa vpv vck 0 bp_driver
XDRVB p2 p1 bpb vpv vck 0 bp_driver

* PLATE GROUPS AS LOAD
* The drivers see the core's own MIM capacitors and P3 the reuse NMOS gate, as in
* blocks/dickson_core.spice. The core's top side does not reach CKG, so the top plates sit on VSS.
XCA1_0 0 bpa sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCA1_1 0 bpa sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCA1_2 0 bpa sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCA1_3 0 bpa sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCB2_0 0 bpa sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCB2_1 0 bpa sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCB2_2 0 bpa sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCB2_3 0 bpa sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCA3_0 0 bpa sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCA3_1 0 bpa sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCA3_2 0 bpa sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCA3_3 0 bpa sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCB4 0 bpa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB1_0 0 bpb sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCB1_1 0 bpb sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCB1_2 0 bpb sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCB1_3 0 bpb sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCA2_0 0 bpb sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCA2_1 0 bpb sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCA2_2 0 bpb sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCA2_3 0 bpb sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCB3_0 0 bpb sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCB3_1 0 bpb sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCB3_2 0 bpb sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCB3_3 0 bpb sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCA4 0 bpb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XNR bpa p3 bpb 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* chgtol 1 fC as in benches/fixture.inc. At the default the steps taken on the clock's ramps let
* kit flops flip while their own clock was steady, so PON rose a cycle early. Bypass skips the
* sequencer's idle devices between edges. It misjudges nanoampere currents, and this bench reads
* logic levels only. Keep the 50 ns step limit. At 250 ns the long step before a ramp left the
* first step on it large enough to flip both synchroniser flops at tt, 1.6 V.
.options chgtol=1e-15 bypass=1
.save v(clk) v(en) v(reset_n) v(ckg) v(pon) v(ready)
.tran 1n {first+8*block} 0 50n uic

.control
run
let steps = length(time)
echo "steps = $&steps"
set wr_singlescale
set wr_vecnames
let clk = v(clk)
let en = v(en)
let reset_n = v(reset_n)
let ckg = v(ckg)
let pon = v(pon)
let ready = v(ready)
wrdata runt.dat clk en reset_n ckg pon ready
.endc
.end
