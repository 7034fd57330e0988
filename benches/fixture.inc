* PHOTODIODE AND HELD STORAGE RAIL
VSRC src 0 {vdd}
RPV src vpv 1k
VRAIL rail 0 {vout}
VAMO rail vout_pin 0
VAMA rail vdda_pin 0
VAMD rail vddd_pin 0

* CLOCK AND CONTROLS THROUGH 1 KOHM
VCLK clk_src 0 pulse(0 {vo} {per/2} {edge} {edge} {per/2-edge} {per})
RCLK clk_src clk 1k
VRST rst_src 0 pwl(0 0 1u 0 {1u+edge} {vo})
RRST rst_src rst_n 1k
VEN en_src 0 pwl(0 0 {en_at} 0 {en_at+edge} {vo})
REN en_src en 1k
VREU reuse_src 0 {reuse*vo}
RREU reuse_src reuse_en 1k

XDUT vpv vout_pin vdda_pin vddd_pin 0 clk en rst_n reuse_en ready emmer_lift

* INITIAL NODES
* With charged = 1 the DC nodes sit at their stage levels and the flying caps at their low-phase
* levels, so that a steady record settles in a few cycles instead of a hundred. With charged = 0
* every internal node starts discharged.
.ic v(vpv)={charged*vp} v(xdut.vcore)={charged*vo} v(xdut.vck)={charged*vo}
+ v(xdut.xcore.d1)={charged*(vp+step)} v(xdut.xcore.d2)={charged*(vp+2*step)}
+ v(xdut.xcore.a1)={charged*vp} v(xdut.xcore.b1)={charged*vp}
+ v(xdut.xcore.a2)={charged*(vp+step)} v(xdut.xcore.b2)={charged*(vp+step)}
+ v(xdut.xcore.a3)={charged*(vp+2*step)} v(xdut.xcore.b3)={charged*(vp+2*step)}
+ v(xdut.xcore.a4)={charged*vo} v(xdut.xcore.b4)={charged*vo}

.save v(clk) v(en) v(ready) v(src) v(vpv) v(rail) i(vsrc) i(vamo) i(vama) i(vamd) v(xdut.vck) v(xdut.p3)
+ v(xdut.xdrva.gh) v(xdut.xdrva.gl) v(xdut.xdrvb.gh) v(xdut.xdrvb.gl)
