.subckt cs_pump VPV STOP CS_CK CS_CKB VOUT VSS

* DRIVER SUPPLY METER
* A 0 V source that meters the plate drivers' VPV current for the coldstart bench, header included;
* a short in layout.
VMETER_DRIVE VPV VPM 0

* OUTPUT METER
* A 0 V source that meters the current from VOUT into the cold start, positive inwards; a short in
* layout.
VMETER_OUT VOUT VOM 0

* DRIVER HEADER
* Stopped, the drivers hold their plates still, and at ff_hot and VPV 0.45 V their off devices and
* the forward body junctions of the body-on-gate NMOS drew about 700 nA from VPV beside the main
* pump. STOP (VOUT levels, 0.6 V and more above VPV once high) turns these PMOS hard off. Running,
* they sit in weak inversion at ss_cold like the drivers: four W 24 um cost 2 nA of the 22 nA into
* VOUT there (coldstart), so there are eight, four times the plate PMOS.
XMHD0 VPD STOP VPM VPM sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMHD1 VPD STOP VPM VPM sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMHD2 VPD STOP VPM VPM sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMHD3 VPD STOP VPM VPM sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMHD4 VPD STOP VPM VPM sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMHD5 VPD STOP VPM VPM sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMHD6 VPD STOP VPM VPM sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMHD7 VPD STOP VPM VPM sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

* PLATE DRIVERS
* Five inverters from each oscillator output, so each plate is the complement of its clock. The NMOS
* of every inverter after the first has its body on its gate, in an isolated p-well whose deep
* n-well sits on VPV: the lower threshold while on makes each plate fall ahead of the other
* plate's rise. With both plates high the latched stages conduct backwards: with these bodies
* on VSS the net current at tt fell from 135 to 36 nA. The body junctions forward-bias by VPV
* at most, where the kit's junction model is still exponential.

* PLATE A
XMPA1 A1 CS_CK VPD VPD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  ; standard Vt: less crowbar current
XMNA1 A1 CS_CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; least load on the oscillator's output
XMPA2 A2 A1 VPD VPD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; taper of 2 a stage
XMNA2 A2 A1 VSS A1 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPA3 A3 A2 VPD VPD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNA3 A3 A2 VSS A2 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPA4 A4 A3 VPD VPD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNA4 A4 A3 VSS A3 sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.5 ad=0.974 as=0.974 pd=7.3 ps=7.3
XMPA PLA A4 VPD VPD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; about 30 pF of flying caps on the plate
XMNA PLA A4 VSS A4 sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58  ; 2.5 x the PMOS: falls lead rises

* PLATE B
XMPB1 B1 CS_CKB VPD VPD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  ; standard Vt: less crowbar current
XMNB1 B1 CS_CKB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; least load on the oscillator's output
XMPB2 B2 B1 VPD VPD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; taper of 2 a stage
XMNB2 B2 B1 VSS B1 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPB3 B3 B2 VPD VPD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNB3 B3 B2 VSS B2 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPB4 B4 B3 VPD VPD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNB4 B4 B3 VSS B3 sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.5 ad=0.974 as=0.974 pd=7.3 ps=7.3
XMPB PLB B4 VPD VPD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; about 30 pF of flying caps on the plate
XMNB PLB B4 VSS B4 sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58  ; 2.5 x the PMOS: falls lead rises

* LATCHED STAGES
* Each stage adds VPV: N = 4 gives 1.75 V open circuit at VPV 0.35 V, above the detector's rising
* threshold. Every NMOS switch has its body on its gate in an isolated p-well, with the deep n-well
* on the stage output, so its threshold drops while on; its body junctions forward-bias by VPV at
* most (0.45 V at ff_hot in a scratch run). The PMOS switches sit in an n-well on the stage output.

* STAGE 1
XCA1_0 XA1 PLA sky130_fd_pr__cap_mim_m3_1 w=43 l=43  ; MIM: a MOS cap would sit near depletion, with its gate only k x VPV above the plate
XCA1_1 XA1 PLA sky130_fd_pr__cap_mim_m3_1 w=43 l=43
XCB1_0 XB1 PLB sky130_fd_pr__cap_mim_m3_1 w=43 l=43
XCB1_1 XB1 PLB sky130_fd_pr__cap_mim_m3_1 w=43 l=43
XNA1 VPV XB1 XA1 XB1 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; W 16: on about VPV of gate drive at ss_cold
XNB1 VPV XA1 XB1 XA1 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSA1 VPV VPV XA1 VPV sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; diode from the stage input: fills the flying node from empty, so the latch starts
XSB1 VPV VPV XB1 VPV sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPA1 D1 XB1 XA1 D1 sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; W 3: its gate swings a whole stage step
XPB1 D1 XA1 XB1 D1 sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* STAGE 2
XCA2_0 XA2 PLA sky130_fd_pr__cap_mim_m3_1 w=43 l=43  ; MIM: a MOS cap would sit near depletion, with its gate only k x VPV above the plate
XCA2_1 XA2 PLA sky130_fd_pr__cap_mim_m3_1 w=43 l=43
XCB2_0 XB2 PLB sky130_fd_pr__cap_mim_m3_1 w=43 l=43
XCB2_1 XB2 PLB sky130_fd_pr__cap_mim_m3_1 w=43 l=43
XNA2 D1 XB2 XA2 XB2 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; W 16: on about VPV of gate drive at ss_cold
XNB2 D1 XA2 XB2 XA2 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSA2 D1 D1 XA2 D1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; diode from the stage input: fills the flying node from empty, so the latch starts
XSB2 D1 D1 XB2 D1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPA2 D2 XB2 XA2 D2 sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; W 3: its gate swings a whole stage step
XPB2 D2 XA2 XB2 D2 sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* STAGE 3
XCA3_0 PLA XA3 PLA PLA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; MOS cap in inversion from 3 x VPV: 4 x the MIM's capacitance an area; isolated p-well on the plate, deep n-well on VPV
XCA3_1 PLA XA3 PLA PLA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCA3_2 PLA XA3 PLA PLA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCA3_3 PLA XA3 PLA PLA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCA3_4 PLA XA3 PLA PLA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCA3_5 PLA XA3 PLA PLA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCA3_6 PLA XA3 PLA PLA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCA3_7 PLA XA3 PLA PLA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCA3_M XA3 PLA sky130_fd_pr__cap_mim_m3_1 w=28 l=28  ; MIM over the MOS caps, in the same area
XCB3_0 PLB XB3 PLB PLB sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB3_1 PLB XB3 PLB PLB sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB3_2 PLB XB3 PLB PLB sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB3_3 PLB XB3 PLB PLB sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB3_4 PLB XB3 PLB PLB sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB3_5 PLB XB3 PLB PLB sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB3_6 PLB XB3 PLB PLB sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB3_7 PLB XB3 PLB PLB sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB3_M XB3 PLB sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XNA3 D2 XB3 XA3 XB3 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; W 16: on about VPV of gate drive at ss_cold
XNB3 D2 XA3 XB3 XA3 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSA3 D2 D2 XA3 D2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; diode from the stage input: fills the flying node from empty, so the latch starts
XSB3 D2 D2 XB3 D2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPA3 D3 XB3 XA3 D3 sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; W 3: its gate swings a whole stage step
XPB3 D3 XA3 XB3 D3 sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* STAGE 4
XCA4_0 PLA XA4 PLA PLA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; MOS cap in inversion from 3 x VPV: 4 x the MIM's capacitance an area; isolated p-well on the plate, deep n-well on VPV
XCA4_1 PLA XA4 PLA PLA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCA4_2 PLA XA4 PLA PLA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCA4_3 PLA XA4 PLA PLA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCA4_4 PLA XA4 PLA PLA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCA4_5 PLA XA4 PLA PLA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCA4_6 PLA XA4 PLA PLA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCA4_7 PLA XA4 PLA PLA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCA4_M XA4 PLA sky130_fd_pr__cap_mim_m3_1 w=28 l=28  ; MIM over the MOS caps, in the same area
XCB4_0 PLB XB4 PLB PLB sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB4_1 PLB XB4 PLB PLB sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB4_2 PLB XB4 PLB PLB sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB4_3 PLB XB4 PLB PLB sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB4_4 PLB XB4 PLB PLB sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB4_5 PLB XB4 PLB PLB sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB4_6 PLB XB4 PLB PLB sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB4_7 PLB XB4 PLB PLB sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB4_M XB4 PLB sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XNA4 D3 XB4 XA4 XB4 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; W 16: on about VPV of gate drive at ss_cold
XNB4 D3 XA4 XB4 XA4 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSA4 D3 D3 XA4 D3 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; diode from the stage input: fills the flying node from empty, so the latch starts
XSB4 D3 D3 XB4 D3 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPA4 D4 XB4 XA4 D4 sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; W 3: its gate swings a whole stage step
XPB4 D4 XA4 XB4 D4 sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* OUTPUT SWITCHES
* NMOS to VOUT with gates lifted above D4 by their own small caps from the plates, in an isolated
* p-well on D4 whose deep n-well is on D4 as well.
XCGA GA PLA sky130_fd_pr__cap_mim_m3_1 w=15 l=15  ; 0.45 pF: lifts the gate by most of VPV past the switch's gate load
XCGB GB PLB sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XNGA D4 GB GA D4 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNGB D4 GA GB D4 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGA D4 D4 GA D4 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; fills the gate from empty
XSGB D4 D4 GB D4 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOA D4 GA VOM D4 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; W 20: the output current at ss_cold with about VPV of drive
XOB D4 GB VOM D4 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* STOP HOLD
* A stopped ring leaves the boosted gates where it last drove them: GB rested 0.2 V over D4 and
* the output pair ran 43 nA from VOUT back down the stages (steady, ff_hot, VOUT 1.15 V). STOP takes
* both gates to VSS. The start-up diodes then drain D4 into them until it rests 0.08 to 0.22 V over
* the gates (cs_osc and cs_pump alone, 3 ms after the stop, three corners), so the pair stays below
* zero drive whatever state the ring stopped in.
XHOLDA GA STOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; standard Vt, L 1: 1 to 3 pA off over the corners, a part in 10^4 of the boost charge at ss_cold
XHOLDB GB STOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ESTIMATED WIRE LOADS
CWPA PLA VSS 100f
CWPB PLB VSS 100f
CWXA1 XA1 VSS 10f
CWXB1 XB1 VSS 10f
CWXA2 XA2 VSS 10f
CWXB2 XB2 VSS 10f
CWXA3 XA3 VSS 10f
CWXB3 XB3 VSS 10f
CWXA4 XA4 VSS 10f
CWXB4 XB4 VSS 10f

.ends
