emmer-lift brownout: a 2 uA load on 1 nF outruns the main pump, VOUT_OK drops the chip, the cold start restarts it
.include blocks/emmer_lift.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param period=5u edge=5n
.param load_at=140u load_for=200u iload=2u fall_wait=0.5m bound=100m
.param load_end={load_at+load_for}
.param stage_step={(vout-vdd)/3}

* PHOTODIODE AND STORAGE
VSOURCE source 0 {vdd}
RSOURCE source vpv 1k
CSTORE vout 0 1n

* LEAD-IN ON A HELD VOUT
* READY rises about 131 us after the start (POR at 1 us, EN two CLK cycles later, READY 23.5
* cycles after EN), so the load starts at 140 us. Until then VOUT is held at {vout} (1.15 V at every corner) through a 1 S
* conductance, so that the wake's draw and the pump's current leave it there: the load then
* starts from {vout} with the main pump running, EN and READY high. The conductance drops to zero
* in 10 ns as the load starts; a behavioural source, since signoff drops a deck's own models.
VRAIL rail 0 {vout}
VHOLD hold 0 pwl(0 1 {load_at} 1 {load_at+10n} 0)
BHOLD rail vout I={v(rail,vout)*v(hold)}

* LOAD
* 2 uA for {load_for}, 200 us by default, twice the pump's current at tt (0.97 uA at 1.15 V),
* with 10 ns edges; the marker is 1 V while it draws (no load; for the measure). The detector
* lags a fall of about 1 V/ms by 0.1 to 0.3 ms: on a held VOUT falling at 0.9 V/ms from 1.15 V
* VOUT_OK fell 293 us in, at 0.886 V, at tt, and at 0.958 V 150 us in at ff_hot; at ss_cold,
* falling at 1.4 V/ms for 200 us it did not fall, and for 400 us it fell 517 us in, at 0.753 V on
* the way back up (vok_dip deck as a scratch probe, VPV dark, schematic). A 200 us load then
* drops VOUT_OK only at ff_hot: make brownout sets 400 us at tt and ss_cold.
ILOAD vout 0 pwl(0 0 {load_at} 0 {load_at+10n} {iload} {load_end} {iload} {load_end+10n} 0)
VLOAD load 0 pwl(0 0 {load_at} 0 {load_at+10n} 1 {load_end} 1 {load_end+10n} 0)

* CHIP STAND-IN ON VOUT, as in cold_rise.sp
* VOUT_OK is the chip's power-good: it releases RESET_N, gates the chip's 200 kHz clock into CLK
* and raises EN two CLK cycles later. POR stands for the chip's own power-on reset: it holds
* RESET_N low for the first 1 us so that the operating point clears the sequencer and the EN
* flops, where VOUT_OK starts high; from then on RESET_N follows VOUT_OK.
VOSC osc 0 pulse(0 1.0 {period/2} {edge} {edge} {period/2-edge} {period})
ROSC osc osc_in 1k
VPOR por 0 pwl(0 0 1u 0 {1u+edge} {vout})
XRESET vout_ok por 0 0 vout vout reset_n sky130_fd_sc_hd__and2_1
XCLOCK vout_ok osc_in 0 0 vout vout clk sky130_fd_sc_hd__and2_1
XENABLE1 clk vout reset_n 0 0 vout vout enable_meta sky130_fd_sc_hd__dfrtp_1
XENABLE2 clk enable_meta reset_n 0 0 vout vout en sky130_fd_sc_hd__dfrtp_1

XDUT vpv vout vout vout 0 clk en reset_n vout ready vout_ok emmer_lift

* INITIAL NODES
* The core at its pumping levels, as benches/fixture.inc with charged = 1.
.ic v(vpv)={vdd} v(xdut.vcore)={vout} v(xdut.vck)={vout}
+ v(xdut.xcore.d1)={vdd+stage_step} v(xdut.xcore.d2)={vdd+2*stage_step}
+ v(xdut.xcore.a1)={vdd} v(xdut.xcore.b1)={vdd}
+ v(xdut.xcore.a2)={vdd+stage_step} v(xdut.xcore.b2)={vdd+stage_step}
+ v(xdut.xcore.a3)={vdd+2*stage_step} v(xdut.xcore.b3)={vdd+2*stage_step}
+ v(xdut.xcore.a4)={vout} v(xdut.xcore.b4)={vout}
* The detector in its high state, as after a rise: VOUT at 1.15 V lies above V_on at every
* corner. OK_B low closes the hysteresis switch: the taps are k/10 of VOUT.
.ic v(vout)={vout} v(xdut.xdetect.cmp_b)=0 v(xdut.xdetect.ok_i)={vout} v(xdut.xdetect.ok_b)=0
+ v(vout_ok)={vout} v(xdut.xdetect.stop_b)=0 v(xdut.stop)={vout}
.ic v(xdut.xdetect.t1)={1*vout/10} v(xdut.xdetect.t2)={2*vout/10} v(xdut.xdetect.t3)={3*vout/10}
+ v(xdut.xdetect.t4)={4*vout/10} v(xdut.xdetect.t5)={5*vout/10} v(xdut.xdetect.t6)={6*vout/10}
+ v(xdut.xdetect.t7)={7*vout/10} v(xdut.xdetect.t8)={8*vout/10} v(xdut.xdetect.t9)={9*vout/10}
+ v(xdut.xdetect.t10)={vout}

* chgtol 1 fC for the kit flops and gmin 1e-15 S for the detector, as in cold_rise.sp.
.options chgtol=1e-15 gmin=1e-15
.save v(vout) v(vout_ok) v(ready) v(en) v(reset_n) v(xdut.pon) v(xdut.stop) v(load) v(vpv)

* The run goes to the load's end, then waits for READY to fall, at most {fall_wait} more, and to
* rise again, and stops 200 us after that. {bound} only bounds a restart that never comes. At
* each pause the record so far is written, so that a run stopped from outside leaves what it had. The run pauses every 0.25 ms of
* simulated time to print its progress, as cold_rise.sp does.
.csparam load_end={load_end}
.csparam fall_by={load_end+fall_wait}
.csparam bound={bound}
.csparam fall_wait={fall_wait}
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
stop when time > $&load_end
tran 10n $&bound 0 1u
let now = time[length(time) - 1]
let ready_now = v(ready)[length(time) - 1]
let fallen = 0
if ready_now < 0.4
  let fallen = 1
end
let done = 0
while done < 0.5
  let vout_now = v(vout)[length(time) - 1]
  let ok_now = v(vout_ok)[length(time) - 1]
  echo "progress: $&now s, VOUT $&vout_now V, VOUT_OK $&ok_now V, READY $&ready_now V"
  let pon = v(xdut.pon)
  let stop = v(xdut.stop)
  wrdata brownout.dat vout vout_ok ready en reset_n pon stop load vpv
  if now >= bound
    break
  end
  if fallen < 0.5
    if now >= fall_by
      echo "READY has not fallen $&fall_wait s after the load's end"
      break
    end
  end
  delete all
  let next = now + 250u
  stop when time > $&next
  if fallen < 0.5
    stop when v(ready) < 0.4
  else
    stop when v(ready) > 0.8
  end
  resume
  let now = time[length(time) - 1]
  let ready_now = v(ready)[length(time) - 1]
  if fallen < 0.5
    if ready_now < 0.4
      let fallen = 1
    end
  else
    if ready_now > 0.8
      let done = 1
    end
  end
end
if done > 0.5
  delete all
  let stop_at = now + 200u
  stop when time > $&stop_at
  resume
end
let steps = length(time)
echo "steps = $&steps"
let pon = v(xdut.pon)
let stop = v(xdut.stop)
wrdata brownout.dat vout vout_ok ready en reset_n pon stop load vpv
.endc
.end
