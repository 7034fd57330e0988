emmer-lift wakeup: cycles from EN to 90 % of the steady current, from discharged nodes
.include blocks/emmer_lift.spice
.param reuse=1 en_at=0.5u charged=1
.include benches/fixture.inc
.tran 2n 125u 0 40n uic

* The reference is a steady run from pumping levels at the same corner and VOUT, so that a
* wake-up into a weak state can't pass against its own final current.
.control
run
let steps = length(time)
echo "steps_ref = $&steps"
set record = wake_ref.dat
source benches/record.ctl
alterparam charged=0
alterparam en_at=10u
reset
* The record holds 45 whole cycles after EN, the row's 40 and the 5 that the settled current
* must hold.
tran 2n 240u 0 40n uic
let steps = length(time)
echo "steps_wake = $&steps"
set record = wake.dat
source benches/record.ctl
.endc
.end
