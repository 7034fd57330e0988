.subckt bp_driver UP DN BP VPV VCK VSS

* HIGH SIDE TAPER
XMHN1 UPB UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMHP1 UPB UP VCK VCK sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; lifts the long XMHP2 gate fast at turn-off
* Keep XMHP2 weak: it sets the GH ramp, and BP follows GH as a source follower. A fast BP edge
* charges the bottom-plate parasitic from VPV at over 0.1 mA and pulls VPV down through its 1 kohm.
XMHP2 GH UPB VCK VCK sky130_fd_pr__pfet_01v8_lvt w=0.42 l=9.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* GH PULL-DOWN
* XMHP2 forms its long channel partly from GH as it turns on. XMHN2 therefore lets go a few ns
* after UPB falls (slow XMHN3), so that this charge comes from VSS and GH does not dip below VSS
* and forward-bias the XMHN2 drain to the substrate. It still closes at once at turn-off.
XMHN3 UPD UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMHP3 UPD UP VCK VCK sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMHC VSS UPD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; about 15 fF, a few ns at tt
XMHN2 GH UPD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* LOW SIDE TAPER
XMLN1 DNB DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMLP1 DNB DN VCK VCK sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMLN2 GL DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMLP2 GL DNB VCK VCK sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* OUTPUT STAGE
XMH VPV GH BP VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58  ; lvt is stronger at L 0.35 than 0.15 (halo), so BP reaches VPV at VCK 1.0 V, ss_cold
XML BP GL VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58      ; 1.2 kohm at ss_cold

* ESTIMATED WIRE LOADS (removed once the driver is drawn)
CWGH GH VSS 5f
CWGL GL VSS 5f
CWBP BP VSS 50f
CWPV VPV VSS 50f

.ends
