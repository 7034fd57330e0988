emmer-lift reuse: input charge per output charge with clk3 running and held low
.include blocks/emmer_lift.spice
.param reuse=1 en_at=0.5u charged=1
.include benches/fixture.inc
.tran 2n 125u 0 40n uic

.control
run
let steps = length(time)
echo "steps_on = $&steps"
set record = reuse_on.dat
source benches/record.ctl
alterparam reuse=0
reset
run
let steps = length(time)
echo "steps_off = $&steps"
set record = reuse_off.dat
source benches/record.ctl
.endc
.end
