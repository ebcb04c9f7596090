.include ../spice/ledrail.sp
.include fixture.sp

Vsup vdd 0 {vdd}
Vph phase 0 pulse(0 1 5n 100p 100p 9.9n 20n)
Bclk clks 0 V=v(vdd)*v(phase)
Ven ens 0 {vdd}
Vrng rngs 0 {vdd*range}
Vset iset 0 {iload}

.include steady.ic

.control
set num_threads=1
option reltol=1e-4 method=gear klu
save v(out) v(vdd) i(vsup) i(vld) v(xdut.vddl) v(xdut.vddd) v(xdut.vddc) v(xdut.vddb)
+ v(xdut.v2d) v(xdut.v2) v(xdut.outc)
tran 0.1n 0.6u
write steady.raw
rusage time
.endc
