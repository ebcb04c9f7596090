.include ../spice/ledrail.sp
.include fixture.sp

Vsup vdd 0 {vdd}
Vph phase 0 pulse(0 1 5n 100p 100p 9.9n 20n)
Bclk clks 0 V=v(vdd)*v(phase)
Ven ens 0 {vdd}
Vrng rngs 0 {vdd*range}
Vset iset 0 {iload}
Vreg regs 0 0          ; open loop
Vvref vrefs 0 0.58

.include steady.ic

.control
set num_threads=1
option reltol=1e-4 method=gear klu
save v(out) v(vdd) i(vsup) i(vld) v(xdut.vddl) v(xdut.vddd) v(xdut.vddc) v(xdut.vddb)
+ v(xdut.v2d) v(xdut.v2) v(xdut.outc)
* Runs on to 1 us, once, when OUT's halves of 0.2 to 0.6 us differ by more than 1 mV (SETTLED_V
* of ledrail/power.py), as when a change moves the settled state away from steady.ic; the post
* step then judges 0.6 to 1.0 us. A settled run stops at 0.6 us.
stop when time > 0.6u
tran 0.1n 1u
meas tran half1 avg v(out) from=0.2u to=0.4u
meas tran half2 avg v(out) from=0.4u to=0.6u
if abs(half2 - half1) > 1m
  delete all
  resume
end
write steady.raw
rusage time
.endc
