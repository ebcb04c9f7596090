ledrail restart, EN raised while the rails return to rest, into the low range
.include ../spice/core.sp
.include ../spice/ledrail.sp
.include fixture.sp
.include ../build/stress/nets.save
.save v(out) v(vdd)

* SEQUENCE (us)
*  0.52   EN low inside P2 at no load, high range
*  0.6    RNG low, CLK stopped until 0.8
*  0.82   EN raised while the rails are still returning
*  2.0    RNG high, about 0.4 us after the ramp has finished at slow
Vsup vdd 0 {vdd}
Vph phase 0 pulse(0 1 5n 100p 100p 9.9n 20n)
Vgate cgate 0 pwl(0 1 0.6u 1 0.6001u 0 0.8u 0 0.8001u 1)
Bclk clks 0 V=v(vdd)*v(phase)*v(cgate)
Ven ens 0 pwl(0 {vdd} 0.52u {vdd} 0.5201u 0 0.82u 0 0.8201u {vdd})
Vrng rngs 0 pwl(0 {vdd} 0.6u {vdd} 0.6001u 0 2.0u 0 2.0001u {vdd})
Vset iset 0 0

.param range=1
.include steady.ic

.control
set num_threads=1
* Behind the routed control this run stopped at fast on a timestep too small at the clock input
* at 1.82 us; a 1 Tohm shunt on every node lets it through and loads no node measurably
option reltol=1e-4 method=gear rshunt=1e12
tran 0.1n 2.6u 0 0.5n
write stress.raw
rusage time
.endc
.end
