*ng_script
set wr_singlescale
set wr_vecnames
let clk = v(clk)
let en = v(en)
let ready = v(ready)
let vsrc = v(source)
let ipv = -i(vsource)
let iout = -(i(vmeter_vout) + i(vmeter_vdda) + i(vmeter_vddd))
let iclk = i(vmeter_vdda) + i(vmeter_vddd)
let ivout = i(vmeter_vout) + i(vmeter_vdda)
let iseq = i(vmeter_vddd)
let vout = v(rail)
let vck = v(xdut.vck)
let p3 = v(xdut.p3)
let gh_a = v(xdut.xdrva.gh)
let gl_a = v(xdut.xdrva.gl)
let gh_b = v(xdut.xdrvb.gh)
let gl_b = v(xdut.xdrvb.gl)
let vcore = v(xdut.vcore)
let iso_on = v(xdut.iso_on)
let cs_ck = v(xdut.cs_ck)
let pon = v(xdut.pon)
wrdata $record clk en ready vsrc vpv ipv iout iclk ivout iseq vout vck p3 gh_a gl_a gh_b gl_b vcore iso_on cs_ck pon
