ledrail regulated mode, low range: start-up under full load, load steps from and to no load
.include ../spice/core.sp
.include ../spice/ledrail.sp
.include fixture.sp

.param vref=0.58
.param tenable=0.3u tstep1=4u tstep2=7u tstep3=10u tstop=13u tedge=10n
* tran reads tstop through .csparam, so the stop time follows the events
.csparam tstop={tstop}

* SEQUENCE (us)
*  0.3   EN rises after VDD has ramped from zero with REG high and RNG low, 20 uA
*  4     no load
*  7     20 uA, the step up from no load
*  10    no load until the end
* Each level lasts 3 us, about five time constants of a 0.3 MHz crossover to come within
* 1 mV, and ledrail/regulation.py judges the last 0.4 us of it (and of the start-up) as settled.
* Load edges are centred on the step times.
Vsup vdd 0 pwl(0 0 200n {vdd})
Vph phase 0 pulse(0 1 5n 100p 100p 9.9n 20n)
Bclk clks 0 V=v(vdd)*v(phase)
Ven ens 0 pwl(0 0 {tenable} 0 {tenable+0.1n} {vdd})
Vrng rngs 0 0
Vreg regs 0 pwl(0 0 200n {vdd})
Vvref vrefs 0 {vref}
Vset iset 0 pwl(0 20 {tstep1-tedge/2} 20 {tstep1+tedge/2} 0 {tstep2-tedge/2} 0 {tstep2+tedge/2} 20
+ {tstep3-tedge/2} 20 {tstep3+tedge/2} 0)

.control
set num_threads=1
option reltol=1e-4 method=gear klu
save v(out) v(en) v(iset) v(xdut.vdrv) v(xdut.fb)
tran 0.1n $&tstop 0 0.5n
write reg.raw
rusage time
.endc
.end
