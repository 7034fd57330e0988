.subckt vout_detect VOUT VPV PON VOUT_OK STOP VSS

* DIVIDER
* Thirteen equal diodes carry one current, so each takes VOUT/13 at every corner. Each sits in
* its own isolated p-well with its body on its source, so that no body effect skews the split.
* lvt at W 4, L 4: VOUT/13 still passes about 0.7 pA at ss_cold and 1.0 V and about 0.3 nA at
* ff_hot and 1.6 V. Each element's 136 fF matches the pair's gates on a tap, so that the split
* stays close to resistive on a ramp, and its area keeps the taps' mismatch small.
XD1 T1 T1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2 T2 T2 T1 T1 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD3 T3 T3 T2 T2 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD4 T4 T4 T3 T3 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD5 T5 T5 T4 T4 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD6 T6 T6 T5 T5 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD7 T7 T7 T6 T6 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD8 T8 T8 T7 T7 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD9 T9 T9 T8 T8 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD10 T10 T10 T9 T9 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD11 T11 T11 T10 T10 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD12 T12 T12 T11 T11 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD13 VOUT VOUT T12 T12 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* HYSTERESIS
* Once VOUT_OK is high this switch shorts the top element: the taps become k/12 of VOUT, so the
* falling threshold is 12/13 of the rising one.
XH T12 OK_B VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* COMPARATOR
* The pair weighs T4 on nfet_01v8 against T3 on nfet_01v8_lvt, so it balances where VOUT/13
* equals the threshold difference of the two flavours. At L 1 um that difference is 82, 87 and
* 93 mV at ss, tt and ff and moves under 1 mV over 0..70 C and over five decades of current, so
* the tail's spread over the corners leaves the threshold alone. W 1 um: the difference was
* taken at that width, and a single W 2 um pair moved the thresholds apart over the corners.
* The divider multiplies the pair's offset by 13: with one device a side, 8 mismatch samples at
* tt put the rising threshold anywhere from 0.76 V to above 1.4 V. Each side is therefore sixteen
* W 1 um devices in parallel, each with its own mismatch draw.
XS0 PAIR_S T4 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 PAIR_S T4 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 PAIR_S T4 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 PAIR_S T4 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4 PAIR_S T4 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5 PAIR_S T4 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6 PAIR_S T4 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7 PAIR_S T4 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS8 PAIR_S T4 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS9 PAIR_S T4 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS10 PAIR_S T4 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS11 PAIR_S T4 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS12 PAIR_S T4 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS13 PAIR_S T4 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS14 PAIR_S T4 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS15 PAIR_S T4 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL0 PAIR_L T3 CS CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL1 PAIR_L T3 CS CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2 PAIR_L T3 CS CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL3 PAIR_L T3 CS CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL4 PAIR_L T3 CS CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL5 PAIR_L T3 CS CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL6 PAIR_L T3 CS CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL7 PAIR_L T3 CS CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL8 PAIR_L T3 CS CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL9 PAIR_L T3 CS CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL10 PAIR_L T3 CS CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL11 PAIR_L T3 CS CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL12 PAIR_L T3 CS CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL13 PAIR_L T3 CS CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL14 PAIR_L T3 CS CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL15 PAIR_L T3 CS CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Cascodes from T6 hold both drains at one level; without them the balance moved with CMP by
* 16 mV/V of drain voltage (DIBL), and the hysteresis collapsed. Sixteen a side, as the pair.
XCS0 MIR T6 PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS1 MIR T6 PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS2 MIR T6 PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS3 MIR T6 PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS4 MIR T6 PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS5 MIR T6 PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS6 MIR T6 PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS7 MIR T6 PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS8 MIR T6 PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS9 MIR T6 PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS10 MIR T6 PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS11 MIR T6 PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS12 MIR T6 PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS13 MIR T6 PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS14 MIR T6 PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS15 MIR T6 PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL0 CMP T6 PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL1 CMP T6 PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL2 CMP T6 PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL3 CMP T6 PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL4 CMP T6 PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL5 CMP T6 PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL6 CMP T6 PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL7 CMP T6 PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL8 CMP T6 PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL9 CMP T6 PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL10 CMP T6 PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL11 CMP T6 PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL12 CMP T6 PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL13 CMP T6 PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL14 CMP T6 PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL15 CMP T6 PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The tail's gate sits on VSS, so its current is the lvt leakage whatever VOUT is: 0.8 nA at
* ff_hot and 1.6 V, about 2 pA at ss_cold.
XT CS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
* pfet_01v8 for the mirror: an lvt one leaks more at zero gate drive than the pair carries at
* low VOUT and would pull CMP high. W 2, L 8 for matching; its 270 fF on MIR is most of the
* detector's delay at ss_cold.
XPM MIR MIR VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO CMP MIR VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT CHAIN
* Only the first stage after CMP passes its pull-down through a limiter gated from T2: CMP moves
* slowly near a threshold, and the limiter bounds that stage's crowbar to a few nA at ff_hot (over
* 30 nA without it, enough to stall a weak cold start just below the threshold). The later stages
* switch on a rail-to-rail node and take none.
* Nodes that rest low have an lvt pull-down and a pfet_01v8 pull-up: at zero gate drive and 0.1 V
* across, the lvt NMOS passes 10^4.4 to 10^5.6 times the current of the pfet_01v8 over the corners
* (device runs), so at a VOUT too low for the comparator OK_I, VOUT_OK and STOP sit at VSS
* whatever their inputs, and no mismatch draw can tip them. Nodes that rest high have a pfet_01v8
* and a standard pull-down.
XI2P CMP_B CMP VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2N CMP_B CMP I2S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; CMP rests at the tail's source level, 0.1..0.3 V
XI2L I2S T2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

XI3P OK_I CMP_B VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3N OK_I CMP_B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

XI4P OK_B OK_I VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI4N OK_B OK_I VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VOUT_OK
XI5P VOUT_OK OK_B VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI5N VOUT_OK OK_B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; the chip's input, 10 fF

* STOP = VOUT_OK OR PON
XNRP1 NOR_M OK_I VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRP2 STOP_B PON NOR_M VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRN1 STOP_B OK_I VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRN2 STOP_B PON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI6P STOP STOP_B VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI6N STOP STOP_B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STOP HOLD
* Below the comparator's working range the detector cannot pull STOP down, and the 0.6 pF of
* header gates in cs_pump lifts STOP with VPV. XHOLD holds STOP at VSS from VPV's side instead,
* through a NOR of OK_I and PON supplied from VPV: from VOUT = 0 up to V_on both inputs are low
* and HOLD sits at VPV. Once the detector decides high, OK_I sits at VOUT, at least 0.48 V above
* VPV (V_off 0.93 V and more, VPV 0.45 V at most): the NOR pulls HOLD to VSS and XHOLD is off, so
* it never fights XI6P.
XHP1 HOLD_M OK_I VPV VPV sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; lvt: on with VPV of gate drive at ss_cold
XHP2 HOLD PON HOLD_M VPV sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHN1 HOLD OK_I VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHN2 HOLD PON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOLD STOP HOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 11 nA on VPV 0.35 V at ss_cold, 0.13 nA off at 1.6 V and ff_hot (device runs)

.ends
