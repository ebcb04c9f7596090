ledrail regulated mode, high range: start-up under full load, load steps and a no-load tail
.include ../spice/core.sp
.include ../spice/ledrail.sp
.include fixture.sp

.param vref=0.58
.param tenable=0.3u tstep1=4u tstep2=7u tstep3=10u tstep4=13u tstop=16u tedge=10n
* tran reads tstop through .csparam, so the stop time follows the events
.csparam tstop={tstop}

* SEQUENCE (us)
*  0.3   EN rises after VDD has ramped from zero with REG high, 100 uA
*  4     20 uA
*  7     100 uA, the step up
*  10    20 uA
*  13    no load until the end
* Each level lasts 3 us, about five time constants of a 0.3 MHz crossover to come within
* 1 mV, and ledrail/regulation.py judges the last 0.4 us of it (and of the start-up) as settled.
* Load edges are centred on the step times.
Vsup vdd 0 pwl(0 0 200n {vdd})
Vph phase 0 pulse(0 1 5n 100p 100p 9.9n 20n)
Bclk clks 0 V=v(vdd)*v(phase)
Ven ens 0 pwl(0 0 {tenable} 0 {tenable+0.1n} {vdd})
Vrng rngs 0 pwl(0 0 200n {vdd})
Vreg regs 0 pwl(0 0 200n {vdd})
Vvref vrefs 0 {vref}
Vset iset 0 pwl(0 100 {tstep1-tedge/2} 100 {tstep1+tedge/2} 20 {tstep2-tedge/2} 20 {tstep2+tedge/2} 100
+ {tstep3-tedge/2} 100 {tstep3+tedge/2} 20 {tstep4-tedge/2} 20 {tstep4+tedge/2} 0)

.control
set num_threads=1
option reltol=1e-4 method=gear klu
save v(out) v(en) v(iset) v(xdut.vdrv) v(xdut.fb)
tran 0.1n $&tstop 0 0.5n
write reg.raw
rusage time
.endc
.end
