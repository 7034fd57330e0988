.subckt vout_detect VOUT VPV PON VOUT_OK STOP VSS

* DIVIDER
* Eleven equal diodes carry one current, so each takes VOUT/11 at every corner. Each sits in
* its own isolated p-well with its body on its source, so that no body effect skews the split.
* lvt at W 4, L 12: against L 4 the long elements cut the detector's current at ff_hot and 1.6 V
* from 2.44 to 1.92 nA (detector alone), and their area keeps the taps' mismatch small. At ss_cold
* an element passes under a picoampere, so the split takes well over 10 ms to settle (DR28).
XD1 T1 T1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2 T2 T2 T1 T1 sky130_fd_pr__nfet_01v8_lvt w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD3 T3 T3 T2 T2 sky130_fd_pr__nfet_01v8_lvt w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD4 T4 T4 T3 T3 sky130_fd_pr__nfet_01v8_lvt w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD5 T5 T5 T4 T4 sky130_fd_pr__nfet_01v8_lvt w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD6 T6 T6 T5 T5 sky130_fd_pr__nfet_01v8_lvt w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD7 T7 T7 T6 T6 sky130_fd_pr__nfet_01v8_lvt w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD8 T8 T8 T7 T7 sky130_fd_pr__nfet_01v8_lvt w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD9 T9 T9 T8 T8 sky130_fd_pr__nfet_01v8_lvt w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD10 T10 T10 T9 T9 sky130_fd_pr__nfet_01v8_lvt w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD11 VOUT VOUT T10 T10 sky130_fd_pr__nfet_01v8_lvt w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMPENSATION
* A MIM capacitor across each element makes the split capacitive on any ramp faster than the
* elements settle, and equal to the resistive one: 1 pF an element, beside the element's own gate
* capacitance, which is the same in every element. The pair's gates load T2 and T3; each
* capacitor above a loaded tap is larger by the tap's index times its load,
* C(k+1) = C(k) + k x C(tap k), so that every element keeps VOUT/11 on a ramp. The loads, 16 fF on T2 and 15 fF on T3 (half a femtofarad a square micron
* of gate: the pair's gate-source charge mostly follows CS, which follows the taps), make a 1 V/ms
* ramp from a settled 0.9 V move T3 - T2 by 1/11 of the step within 0.3 % at ss_cold, where the
* split is purely capacitive; at tt and ff_hot, where the elements conduct within the ramp, the
* step comes 2.9 % long (detector alone).
XCD1 T1 VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36      ; 1.000 pF
XCD2 T2 T1 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36      ; 1.000 pF
XCD3 T3 T2 sky130_fd_pr__cap_mim_m3_1 w=22.72 l=22.72      ; 1.032 pF
XCD4 T4 T3 sky130_fd_pr__cap_mim_m3_1 w=23.21 l=23.21      ; 1.077 pF
XCD5 T5 T4 sky130_fd_pr__cap_mim_m3_1 w=23.21 l=23.21      ; 1.077 pF
XCD6 T6 T5 sky130_fd_pr__cap_mim_m3_1 w=23.21 l=23.21      ; 1.077 pF
XCD7 T7 T6 sky130_fd_pr__cap_mim_m3_1 w=23.21 l=23.21      ; 1.077 pF
XCD8 T8 T7 sky130_fd_pr__cap_mim_m3_1 w=23.21 l=23.21      ; 1.077 pF
XCD9 T9 T8 sky130_fd_pr__cap_mim_m3_1 w=23.21 l=23.21      ; 1.077 pF
XCD10 T10 T9 sky130_fd_pr__cap_mim_m3_1 w=23.21 l=23.21      ; 1.077 pF
XCD11 VOUT T10 sky130_fd_pr__cap_mim_m3_1 w=23.21 l=23.21      ; 1.077 pF

* HYSTERESIS
* Once VOUT_OK is high this switch shorts the top element: the taps become k/10 of VOUT, so the
* falling threshold is 10/11 of the rising one.
XH T10 OK_B VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIAS
* A self-biased current reference without resistors (a self-cascode reference, after Camacho-Galeano,
* Galup-Montoro and Schneider, "A 2-nW 1.1-V self-biased current reference in CMOS technology"):
* the self-cascode BM1/BM2 works near moderate inversion, and BM3/BM4 in weak inversion set its
* middle node BX to about UT ln 4. Its current then follows mobility x UT^2 and the self-cascode's
* W/L rather than a threshold, where the old tail (an lvt device at zero gate drive) spanned 2 pA
* at ss_cold to 0.8 nA at ff_hot. Held-VOUT scratch runs, one NB copy (W 1, L 4) at 0.3 V:
* 24 / 44 / 96 pA at 1.0 V and 31 / 53 / 105 pA at 1.6 V, ss_cold / tt / ff_hot.
XBPA BG BPD VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; mirror, L 8 for matching in weak inversion
XBPB NB BPD VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPC BPD BPD VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The self-cascode: 24 W 0.42, L 16 devices a side (L 384 um each), so that the reference runs at
* tens of pA; the kit's nfet_01v8 stops at L 20, and at L 20 the initial point failed at ss_cold.
XBMA0 BG BG BMA1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; upper, diode: gates on BG
XBMA1 BMA1 BG BMA2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMA2 BMA2 BG BMA3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMA3 BMA3 BG BMA4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMA4 BMA4 BG BMA5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMA5 BMA5 BG BMA6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMA6 BMA6 BG BMA7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMA7 BMA7 BG BMA8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMA8 BMA8 BG BMA9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMA9 BMA9 BG BMA10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMA10 BMA10 BG BMA11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMA11 BMA11 BG BMA12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMA12 BMA12 BG BMA13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMA13 BMA13 BG BMA14 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMA14 BMA14 BG BMA15 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMA15 BMA15 BG BMA16 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMA16 BMA16 BG BMA17 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMA17 BMA17 BG BMA18 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMA18 BMA18 BG BMA19 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMA19 BMA19 BG BMA20 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMA20 BMA20 BG BMA21 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMA21 BMA21 BG BMA22 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMA22 BMA22 BG BMA23 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMA23 BMA23 BG BX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMB0 BX BG BMB1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; lower, its drain at BX
XBMB1 BMB1 BG BMB2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMB2 BMB2 BG BMB3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMB3 BMB3 BG BMB4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMB4 BMB4 BG BMB5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMB5 BMB5 BG BMB6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMB6 BMB6 BG BMB7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMB7 BMB7 BG BMB8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMB8 BMB8 BG BMB9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMB9 BMB9 BG BMB10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMB10 BMB10 BG BMB11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMB11 BMB11 BG BMB12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMB12 BMB12 BG BMB13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMB13 BMB13 BG BMB14 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMB14 BMB14 BG BMB15 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMB15 BMB15 BG BMB16 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMB16 BMB16 BG BMB17 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMB17 BMB17 BG BMB18 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMB18 BMB18 BG BMB19 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMB19 BMB19 BG BMB20 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMB20 BMB20 BG BMB21 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMB21 BMB21 BG BMB22 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMB22 BMB22 BG BMB23 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMB23 BMB23 BG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBM3 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; weak inversion; every bias copy is this device
XBM4_0 BM4D NB BX VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBM4_1 BM4D NB BX VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBM4_2 BM4D NB BX VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBM4_3 BM4D NB BX VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* A cascode from BG holds BM4's drains near NB's level; without it BM4's drain-induced barrier
* lowering with VOUT took the current up 2.6 times from 0.9 to 1.6 V at tt, 1.46 times with it.
XBM4C BPD BG BM4D VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* START-UP
* The reference also rests at zero current. SUNB is pulled low by an lvt leak (XBS2) and high by
* three copies of the reference's current, so it is low exactly while the reference is off: the
* lvt NMOS at zero drive leaks far more than the pfet_01v8 copies at zero drive, and far less than
* three running copies (about 0.3 pA against 60 pA at ss_cold, 60 pA against 300 pA at ff_hot).
* While SUNB is low, SUN is high and XBSI pulls the mirror's diode BPD down, so the mirror itself
* feeds BG and NB, and the copies that sense the start see the start-up's own current: they lift
* SUNB and end it as soon as the mirror conducts. An injection straight into BG and NB, which the
* copies do not see, held BG near VOUT after a step of VOUT from 0: the self-cascode then lifted BX,
* BM4 lost its drive and BPD stayed at VOUT, so the injection never ended (pdown at tt: 1 uA for
* 180 us). Below about 0.7 V the reference cannot run; SUNB then settles where the copies carry
* the lvt leak, so the mirror draws picoamperes.
XBS10 SUNB BPD VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBS11 SUNB BPD VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBS12 SUNB BPD VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBS2 SUNB VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSUP SUN SUNB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; L 4: small crowbar while SUNB sits mid-rail below 0.7 V
XSUN SUN SUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBSI BPD SUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; L 4: little leakage into BPD once off

* COMPARATOR
* The pair weighs T3 on nfet_01v8 against T2 on nfet_01v8_lvt, so it balances where VOUT/11 equals
* the difference of the two sides' gate voltages at equal current: VOUT_OK rises at 11 times that
* difference and falls at 10 times it. The falling threshold must lie between 0.93 V and the
* storage range's 1.0 V at every corner, so the difference has to hold within about 1.5 % over
* process and 0..70 C. Equal W 1 um, L 1 um devices differ by 82 to 92 mV from ss to ff (12 %).
* With the lvt side at W 4 um the two flavours' narrow-width terms cancel most of that, and the
* ratio of the device counts sets the level: thirty W 1 um nfet_01v8 devices against eight W 4 um
* lvt devices put the falling threshold between 0.960 V (ss, 70 C) and 0.984 V (ff, 0 C) over ss,
* tt and ff at 0, 27 and 70 C (detector alone). On T3 and T4 the nfet side kept only 35 mV of
* drain voltage at sf, where the pfet mirror's gate voltage takes most of VOUT, and VOUT_OK
* chattered; one tap lower every corner keeps about 0.1 V. The divider multiplies the pair's
* offset by 11, so each side is many devices, each with its own mismatch draw.
XS0 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS8 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS9 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS10 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS11 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS12 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS13 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS14 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS15 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS16 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS17 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS18 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS19 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS20 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS21 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS22 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS23 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS24 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS25 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS26 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS27 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS28 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS29 PAIR_S T3 CS CS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL0 PAIR_L T2 CS CS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL1 PAIR_L T2 CS CS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 PAIR_L T2 CS CS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 PAIR_L T2 CS CS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL4 PAIR_L T2 CS CS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL5 PAIR_L T2 CS CS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL6 PAIR_L T2 CS CS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL7 PAIR_L T2 CS CS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Cascodes hold both drains at one level; without them the balance moved with CMP by 16 mV/V of
* drain voltage (DIBL), and the hysteresis collapsed. Sixteen a side, as the pair. Their gates sit
* on the reference's BG (about 0.5 V) rather than on a divider tap, which they loaded with 32 gates.
XCS0 MIR BG PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS1 MIR BG PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS2 MIR BG PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS3 MIR BG PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS4 MIR BG PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS5 MIR BG PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS6 MIR BG PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS7 MIR BG PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS8 MIR BG PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS9 MIR BG PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS10 MIR BG PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS11 MIR BG PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS12 MIR BG PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS13 MIR BG PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS14 MIR BG PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS15 MIR BG PAIR_S CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL0 CMP BG PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL1 CMP BG PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL2 CMP BG PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL3 CMP BG PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL4 CMP BG PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL5 CMP BG PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL6 CMP BG PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL7 CMP BG PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL8 CMP BG PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL9 CMP BG PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL10 CMP BG PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL11 CMP BG PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL12 CMP BG PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL13 CMP BG PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL14 CMP BG PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL15 CMP BG PAIR_L CS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The tail: eight copies of XBM3, so eight times the reference's current (about 0.2 nA at ss_cold
* and 1.0 V, 0.85 nA at ff_hot and 1.6 V) whatever VOUT_OK's state. A tail that stepped up when
* VOUT_OK rose pulled CMP back through the mirror's slow pole and made VOUT_OK chatter. With the
* pair on T2 and T3 CS sits at about 40 mV at ss_cold, a little short of the tail's saturation.
XT0 CS NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1 CS NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2 CS NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3 CS NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4 CS NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT5 CS NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT6 CS NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT7 CS NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet_01v8 for the mirror: an lvt one leaks more at zero gate drive than the pair carries at
* low VOUT and would pull CMP high. W 2, L 8 for matching; its 270 fF on MIR is most of the
* detector's delay at ss_cold.
XPM MIR MIR VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO CMP MIR VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT CHAIN
* Only the first stage after CMP passes its pull-down through a limiter, two copies of XBM3: CMP
* moves slowly near a threshold, and the limiter bounds that stage's crowbar to twice the
* reference's current (over 30 nA without one at ff_hot, enough to stall a weak cold start just
* below the threshold; gated from a divider tap it passed only 4 to 9 pA at ss_cold, DR29). The
* later stages switch on a rail-to-rail node and take none.
* Nodes that rest low have an lvt pull-down and a pfet_01v8 pull-up: at zero gate drive and 0.1 V
* across, the lvt NMOS passes 10^4.4 to 10^5.6 times the current of the pfet_01v8 over the corners
* (device runs), so at a VOUT too low for the comparator OK_I, VOUT_OK and STOP sit at VSS
* whatever their inputs, and no mismatch draw can tip them. Nodes that rest high have a pfet_01v8
* and a standard pull-down.
* The first stage's pull-up sets how far CMP must fall before CMP_B rises. At L 2 VOUT_OK fell at
* 0.902 V on the 0.1 V/ms drain at ss_cold; at L 0.75 at 0.913 V. At L 0.25 CMP_B rose while the
* reference was still starting under a bench's `uic` from the high state, and VOUT_OK fell for a
* while (detector alone).
XI2P CMP_B CMP VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2N CMP_B CMP I2S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; CMP rests at the tail's source level, 0.1..0.3 V
XI2L0 I2S NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2L1 I2S NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
