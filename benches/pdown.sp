emmer-lift pdown: sleep current from VOUT with EN low and CLK running
.include blocks/emmer_lift.spice
.param reuse=1 en_at=1 charged=1
.include benches/fixture.inc

* Starts at the pumping levels that EN falling leaves behind; the average is taken over the
* last whole clock cycles, after the clock rail has collapsed.
.tran 2n 200u 0 40n uic

.control
run
let steps = length(time)
echo "steps = $&steps"
set record = pdown.dat
source benches/record.ctl
.endc
.end
