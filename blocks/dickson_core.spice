.subckt dickson_core VPV BPA BPB P3 VCORE VSS

* FLYING CAPACITORS
* A1, B2, A3 hang on BPA and B1, A2, B3 on BPB, so that the two reuse groups carry equal capacitance.
* Four 50 x 50 um units a cap, 20 pF at typical; the switch path settles within a half period against it.
XCA1_0 A1 BPA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCA1_1 A1 BPA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCA1_2 A1 BPA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCA1_3 A1 BPA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCB2_0 B2 BPA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCB2_1 B2 BPA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCB2_2 B2 BPA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCB2_3 B2 BPA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCA3_0 A3 BPA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCA3_1 A3 BPA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCA3_2 A3 BPA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCA3_3 A3 BPA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCB1_0 B1 BPB sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCB1_1 B1 BPB sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCB1_2 B1 BPB sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCB1_3 B1 BPB sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCA2_0 A2 BPB sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCA2_1 A2 BPB sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCA2_2 A2 BPB sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCA2_3 A2 BPB sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCB3_0 B3 BPB sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCB3_1 B3 BPB sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCB3_2 B3 BPB sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCB3_3 B3 BPB sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* GATE-ONLY FOURTH CELL
* It only drives the gates of the stage-3 NMOS pair: 1.8 pF keeps its droop small against their gate charge.
XCA4 A4 BPB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB4 B4 BPA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* W 4 um: from discharged nodes this pair sets how fast the stage-3 gates reach pumping levels (wake-up bench)
XNA4 VCORE B4 A4 VCORE sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB4 VCORE A4 B4 VCORE sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STAGE 1
* NMOS: lvt at L 0.5 um has a lower threshold than at 0.15 um (halo), W 3 um from the width sweep.
* nfet_01v8 here cut reverse leakage at ff_hot and VOUT 1.6 V a little, but doubled the wake-up at
* ss_cold and VOUT 1.0 V.
XNA1 VPV A2 A1 VPV sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNB1 VPV B2 B1 VPV sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* PMOS: gated from a bottom plate, so its window is wider than in stages 2 and 3, and L 3 um cuts
* reverse leakage at ff_hot and high VOUT while it still conducts at ss_cold and VOUT 1.0 V.
XPA1 D1 BPB A1 D1 sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPB1 D1 BPA B1 D1 sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* STAGE 2
* PMOS: lvt at L 1.2 um holds ff_hot leakage at |Vgs| = g; W 8 um here and in stage 3 for the drive
* at ss_cold and VOUT 1.0 V
XNA2 D1 A3 A2 D1 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNB2 D1 B3 B2 D1 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPA2 D2 A1 A2 D2 sky130_fd_pr__pfet_01v8_lvt w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB2 D2 B1 B2 D2 sky130_fd_pr__pfet_01v8_lvt w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* STAGE 3
XNA3 D2 A4 A3 D2 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNB3 D2 B4 B3 D2 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPA3 VCORE A2 A3 VCORE sky130_fd_pr__pfet_01v8_lvt w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB3 VCORE B2 B3 VCORE sky130_fd_pr__pfet_01v8_lvt w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* START-UP PAIRS
* Own-stage cross-coupled NMOS at minimum size, so that a stage conducts forward from all-zero nodes even
* where its neighbour's gate is still low. Too weak to matter once pumping.
XSA1 VPV B1 A1 VPV sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSB1 VPV A1 B1 VPV sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSA2 D1 B2 A2 D1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSB2 D1 A2 B2 D1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSA3 D2 B3 A3 D2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSB3 D2 A3 B3 D2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CHARGE REUSE
* W 1.5 um: the share's R*C is about 2 ns against some 1.3 pF, well inside a P3 pulse; its gate
* charge is paid from VOUT twice a period, so it is kept no wider
XNR BPA P3 BPB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends
