ledrail restart, EN raised while the rails return to rest, into the low range
.include ../spice/core.sp
.include ../spice/ledrail.sp
.include fixture.sp
.include ../build/stress/nets.save
.save v(out) v(vdd)

* SEQUENCE (us)
*  0.32   EN low inside P2 at no load, high range
*  0.4    RNG low, CLK stopped until 0.6
*  0.62   EN raised while the rails are still returning
*  1.9    RNG high, at least 0.23 us after the soft start's DONE (1.58 to 1.67 us at the three corners)
*  2.2    end: CI run 15's runs cut here instead of at 2.4 gave every figure that a row reads the same
Vsup vdd 0 {vdd}
Vph phase 0 pulse(0 1 5n 100p 100p 9.9n 20n)
Vgate cgate 0 pwl(0 1 0.4u 1 0.4001u 0 0.6u 0 0.6001u 1)
Bclk clks 0 V=v(vdd)*v(phase)*v(cgate)
Ven ens 0 pwl(0 {vdd} 0.32u {vdd} 0.3201u 0 0.62u 0 0.6201u {vdd})
Vrng rngs 0 pwl(0 {vdd} 0.4u {vdd} 0.4001u 0 1.9u 0 1.9001u {vdd})
Vset iset 0 0
Vreg regs 0 0          ; open loop
Vvref vrefs 0 0.58

.param range=1
.include steady.ic

.control
set num_threads=1
* Behind the routed control this run stopped at fast on a timestep too small at the clock input
* at 1.82 us (EN then rose at 0.82 us); a 1 Tohm shunt on every node lets it through and loads no node measurably
option reltol=1e-4 method=gear rshunt=1e12 klu
tran 0.1n 2.2u 0 0.5n
write stress.raw
rusage time
.endc
.end
