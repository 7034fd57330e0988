.subckt bp_driver UP DN BP VPV VCK VSS

* HIGH SIDE TAPER
XMHN1 UPB UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMHP1 UPB UP VCK VCK sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; lifts the long XMHP2 gate fast at turn-off
XMHN2 GH UPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  ; fast turn-off
* Keep XMHP2 weak: it sets the GH ramp, and BP follows GH as a source follower. A fast BP edge
* charges the bottom-plate parasitic from VPV at over 0.1 mA and pulls VPV down through its 1 kohm.
XMHP2 GH UPB VCK VCK sky130_fd_pr__pfet_01v8_lvt w=0.42 l=9.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* LOW SIDE TAPER
XMLN1 DNB DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMLP1 DNB DN VCK VCK sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMLN2 GL DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMLP2 GL DNB VCK VCK sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* OUTPUT STAGE
XMH VPV GH BP VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58  ; 1.8 kohm at ss_cold, Vgs 0.75 V, Vsb 0.4 V
XML BP GL VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58      ; 1.2 kohm at ss_cold

* ESTIMATED WIRE LOADS (removed once the driver is drawn)
CWGH GH VSS 5f
CWGL GL VSS 5f
CWBP BP VSS 50f
CWPV VPV VSS 50f

.ends
