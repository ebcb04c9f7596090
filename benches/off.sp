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
* breakpoints in the bleed-down and the step can grow to tran's tmax there. VDD is steady in
* this deck, so the clock is a plain pulse source.
Vclk clks 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n {floor(ten/20n + 0.5)})
Ven ens 0 pwl(0 {vdd} {ten} {vdd} {ten + 0.1n} 0)
Vrng rngs 0 {vdd*range}
Vset iset 0 {iload}
Vreg regs 0 0          ; open loop
Vvref vrefs 0 0.58

.include steady.ic

.control
set num_threads=1
* With this tmax and gear integration the run stops at tt on a timestep too small at the clock
* input at a clock edge in the first 0.3 us, with or without a 1 Tohm shunt on every node and
* with tmax down to 10 ns. Trapezoidal integration runs through, and the shunt is kept.
option reltol=1e-4 method=trap rshunt=1e12
* A 100 ns tmax keeps the bleeder-limited tail to some 20,000 steps, and at tt over the first
* 1.1 us after EN falls it gives the stress figures of a 0.5 ns tmax. OUT comes within 10 mV
* of VDD about 1 ms after EN falls at slow, so the run goes on to 2 ms.
tran 0.1n 2m 0 100n
write off.raw
rusage time
.endc
.end
