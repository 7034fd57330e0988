.subckt iso_switch VCORE VOUT VDDA VCK PON ISO_ON VSS

* GATE DRIVERS
* Both run from VDDA. A driver on VCK would lose its supply as the header opens, leaving the
* header diode-connected and the isolation switch half on.
XMiso_up iso_gate ISO_ON VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMiso_down iso_gate ISO_ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; 0.15 pF gate down within 0.1 us at ss
XMhead_up head_gate PON VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; 1.7 pF header gate closed within a cycle at ss
XMhead_down head_gate PON VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.42 ps=2.42    ; header open within a cycle at ss, 1.0 V

* ISOLATION SWITCH
* L 0.25 um is past the short-channel rise of leakage
XMiso VOUT iso_gate VCORE VOUT sky130_fd_pr__pfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58    ; 1.5 kohm at ss_cold, 1.0 V

* CLOCK HEADER
XMhead VCK head_gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=640 l=0.25 ad=185.6 as=185.6 pd=1280.58 ps=1280.58 ; 150 ohm at ss_cold, 1.0 V: 4.5 mV at a 30 uA edge

* VCK CLAMP
* The off header leaks more than the small clock-path devices draw, which would hold VCK near
* VDDA in sleep. A weak pull-down on the header's own gate takes VCK to VSS instead.
XMclamp VCK head_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ESTIMATED WIRE LOADS (removed once the switches are drawn)
* VCK runs to the generator and both driver tapers.
CWCK VCK VSS 100f
CWIG iso_gate VSS 10f
CWHG head_gate VSS 20f

.ends
