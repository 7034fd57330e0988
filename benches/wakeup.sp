emmer-lift wakeup: cycles from EN to 90 % of the steady current, from discharged nodes
.include blocks/emmer_lift.spice
.param reuse=1 en_at=0.5u charged=1
.include benches/fixture.inc
.tran 2n 125u 0 40n uic

* The reference is a steady run from pumping levels at the same corner and VOUT, so that a
* wake-up into a weak state can't pass against its own final current.
.control
run
set record = wake_ref.dat
source benches/record.ctl
alterparam charged=0
alterparam en_at=10u
reset
tran 2n 410u 0 40n uic
set record = wake.dat
source benches/record.ctl
.endc
.end
