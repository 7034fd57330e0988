.subckt dickson_core VPV BPA BPB P3 VCORE VSS

* FLYING CAPACITORS
* A1, B2, A3 hang on BPA and B1, A2, B3 on BPB, so that the two reuse groups carry equal capacitance.
* 100 x 100 um gives 20 pF at typical; the switch path settles within a half period against it.
XCA1 A1 BPA sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCB2 B2 BPA sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCA3 A3 BPA sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCB1 B1 BPB sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCA2 A2 BPB sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCB3 B3 BPB sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* GATE-ONLY FOURTH CELL
* It only drives the gates of the stage-3 NMOS pair: 1.8 pF keeps its droop small against their gate charge.
XCA4 A4 BPB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB4 B4 BPA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* W 4 um: from discharged nodes this pair sets how fast the stage-3 gates reach pumping levels (wake-up bench)
XNA4 VCORE B4 A4 VCORE sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB4 VCORE A4 B4 VCORE sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STAGE 1
* NMOS: lvt at L 0.5 um has a lower threshold than at 0.15 um (halo), W 3 um from the width sweep at ss_cold and ff_hot
XNA1 VPV A2 A1 VPV sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNB1 VPV B2 B1 VPV sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* PMOS: lvt at L 1.2 um, long enough to hold ff_hot leakage at |Vgs| = g, W 6 um for ss_cold drive
XPA1 D1 BPB A1 D1 sky130_fd_pr__pfet_01v8_lvt w=6 l=1.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPB1 D1 BPA B1 D1 sky130_fd_pr__pfet_01v8_lvt w=6 l=1.2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* STAGE 2
XNA2 D1 A3 A2 D1 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNB2 D1 B3 B2 D1 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPA2 D2 A1 A2 D2 sky130_fd_pr__pfet_01v8_lvt w=6 l=1.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPB2 D2 B1 B2 D2 sky130_fd_pr__pfet_01v8_lvt w=6 l=1.2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* STAGE 3
XNA3 D2 A4 A3 D2 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNB3 D2 B4 B3 D2 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPA3 VCORE A2 A3 VCORE sky130_fd_pr__pfet_01v8_lvt w=6 l=1.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPB3 VCORE B2 B3 VCORE sky130_fd_pr__pfet_01v8_lvt w=6 l=1.2 ad=1.74 as=1.74 pd=12.58 ps=12.58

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

* ESTIMATED WIRE LOADS (removed once the core is drawn)
* Bottom plates: met3 plate and its strap over field, about 0.2 pF for each 20 pF cap.
CWPA BPA VSS 0.6p
CWPB BPB VSS 0.6p
* Flying nodes: capm straps and switch wiring.
CWA1 A1 VSS 0.1p
CWA2 A2 VSS 0.1p
CWA3 A3 VSS 0.1p
CWB1 B1 VSS 0.1p
CWB2 B2 VSS 0.1p
CWB3 B3 VSS 0.1p
CWA4 A4 VSS 0.05p
CWB4 B4 VSS 0.05p
CWD1 D1 VSS 0.05p
CWD2 D2 VSS 0.05p
CWCO VCORE VSS 0.1p

.ends
