.subckt cs_osc VPV STOP CS_CK CS_CKB VSS

* RING SUPPLY METER
* A 0 V source that only meters the ring's VPV current for the coldstart bench; a short in layout.
VMETER_RING VPV VPR 0

* HEADER
* STOP sits at VOUT levels, 0.9 V and more above VPV once it rises, so this PMOS is reverse-biased
* off and every pull-up below floats: the stopped ring draws only leakage and no crowbar current.
XMH VR STOP VPR VPR sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PULL-UP BIAS
* The pull-ups are mirrored from a long nfet_01v8 at VGS = VPV, so both edges of the ring follow
* the same kind of device over the corners. Long devices stay single: in a series stack the kit's
* capacitance model drives the inner nodes above the supply after a step of VPV.
XMBD BP BP VR VPR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBR BP VPR VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=20 ad=0.189 as=0.189 pd=1.88 ps=1.88      ; W 0.42..0.55 at L 20 fails the model check at ss
XMBC VSS BP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; holds BP below its level at power-up, so the ring starts at once

* STAGE 1
XMPS1 U1 BP VR VPR sky130_fd_pr__pfet_01v8_lvt w=3.5 l=2 ad=1.015 as=1.015 pd=7.58 ps=7.58    ; 8 x the bias branch
XMP1 N1 N3 U1 VPR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; off below the pull-up current at ff_hot, unlike pfet_01v8_lvt
XMN1 N1 N3 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; lvt: switches well within VPV
XMNS1 D1 VPR VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=20 ad=1.044 as=1.044 pd=7.78 ps=7.78    ; 5.5 x the bias branch: 32.9 kHz at ss_cold and 0.35 V (coldstart), 3.4 MHz at ff_hot and 0.45 V (scratch run of cs_osc and cs_pump)

* STAGE 2
XMPS2 U2 BP VR VPR sky130_fd_pr__pfet_01v8_lvt w=3.5 l=2 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMP2 N2 N1 U2 VPR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN2 N2 N1 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNS2 D2 VPR VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=20 ad=1.044 as=1.044 pd=7.78 ps=7.78

* STAGE 3
XMPS3 U3 BP VR VPR sky130_fd_pr__pfet_01v8_lvt w=3.5 l=2 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMP3 N3 N2 U3 VPR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN3 N3 N2 D3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNS3 D3 VPR VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=20 ad=1.044 as=1.044 pd=7.78 ps=7.78

* OUTPUT TAPER
* No driver hangs on the ring. A ring node turns back short of VPV: as CS_CK it peaked at 0.29 V
* (coldstart, tt, VPV 0.35 V, mismatch sample 6) against 0.19 to 0.24 V where an inverter of these
* sizes switches (scratch DC sweep over the corners), and plate A's first inverter stalled there.
* The first inverter below is a ring stage's input pair loaded by one more such pair, so it switches
* within a ring stage's time; the next two restore both outputs to the rails.
XMOP M1 N1 VR VPR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMON M1 N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMKP CS_CK M1 VR VPR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMKN CS_CK M1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBP CS_CKB CS_CK VR VPR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMBN CS_CKB CS_CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* STOP PULL-DOWNS
* Both outputs low is the stop code that cs_pump reads.
XMHK CS_CK STOP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHB CS_CKB STOP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ESTIMATED WIRE LOADS (removed once the oscillator is drawn)
CWM1 M1 VSS 1f
CWCK CS_CK VSS 1f
CWCKB CS_CKB VSS 1f

.ends
