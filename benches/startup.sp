ledrail start-up from zero under full load
.include ../spice/core.sp
.include ../spice/ledrail.sp
.include fixture.sp

.param iload=100

* VDD ramps from zero with EN low, and EN rises once VDD is inside its range
Vsup vdd 0 pwl(0 0 200n {vdd})
Vph phase 0 pulse(0 1 5n 100p 100p 9.9n 20n)
Bclk clks 0 V=v(vdd)*v(phase)
Ven ens 0 pwl(0 0 300n 0 300.1n {vdd})
Vrng rngs 0 pwl(0 0 200n {vdd})
Vset iset 0 {iload}
Vreg regs 0 0          ; open loop
Vvref vrefs 0 0.58

.control
set num_threads=1
option reltol=1e-4 method=gear klu
save v(out) v(en)
tran 0.1n 3u 0 0.5n
write startup.raw
rusage time
.endc
.end
