emmer-lift steady: net current, efficiency and clock-path current at VOUT held
.include blocks/emmer_lift.spice
.param reuse=1 en_at=0.5u charged=1
.include benches/fixture.inc
.tran 2n 125u 0 40n uic

.control
run
let steps = length(time)
echo "steps = $&steps"
set record = steady.dat
source benches/record.ctl
.endc
.end
