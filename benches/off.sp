ledrail bleed-down after EN falls, high range, no load
.include ../spice/core.sp
.include ../spice/ledrail.sp
.include fixture.sp
.include ../build/stress/nets.save
.save v(out) v(vdd)

.param iload=0 range=1 ten=0.52u

* SEQUENCE (us)
*  0      high-range steady state, settling to no load
*  0.52   EN low inside P2, CLK held low from here on
Vsup vdd 0 {vdd}
* The clock source stops after its last whole period before EN falls, so that it sets no
* breakpoints in the bleed-down and the step can grow to tran's tmax there.
Vph phase 0 pulse(0 1 5n 100p 100p 9.9n 20n {floor(ten/20n + 0.5)})
Bclk clks 0 V=v(vdd)*v(phase)
Ven ens 0 pwl(0 {vdd} {ten} {vdd} {ten + 0.1n} 0)
Vrng rngs 0 {vdd*range}
Vset iset 0 {iload}

.include steady.ic

.control
set num_threads=1
* With this tmax and no node shunt the run stopped at tt on a timestep too small at the clock
* input at 225 ns. A 1 Tohm shunt on every node lets it through. At slow, where the run without
* it went through, the shunt moved the stress ratio from 1.421 to 1.419 and each rest time by
* under 1%.
option reltol=1e-4 method=gear rshunt=1e12
* A 100 ns tmax keeps the bleeder-limited tail to some 20,000 steps, and at tt over the first
* 1.1 us after EN falls it gives the stress figures of a 0.5 ns tmax. OUT comes within 10 mV
* of VDD about 1 ms after EN falls at slow, so the run goes on to 2 ms.
tran 0.1n 2m 0 100n
write off.raw
rusage time
.endc
.end
