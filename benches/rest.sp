ledrail rails at rest with EN held low, no load
.include ../spice/core.sp
.include ../spice/ledrail.sp
.include fixture.sp

* VDD ramps from zero in 20 ns and EN, CLK and REG stay low for 2 ms, so both rails settle
* wherever the paths left connected while the pump is stopped put them
Vsup vdd 0 pwl(0 0 20n {vdd})
Vclk clks 0 0
Ven ens 0 0
Vrng rngs 0 pwl(0 0 20n {vdd})
Vset iset 0 0
Vreg regs 0 0
Vvref vrefs 0 0.58

.control
set num_threads=1
option reltol=1e-4 method=gear klu
save v(out) v(xdut.v2) v(vdd) v(en)
tran 1n 2m 0 20u
write rest.raw
rusage time
.endc
.end
