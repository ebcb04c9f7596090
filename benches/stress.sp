ledrail device stress over start-up, range changes and power-down
.include ../spice/core.sp
.include ../spice/ledrail.sp
.include fixture.sp

* Every net of every sg13_lv device, for the stress monitor (make stress-nets writes it)
.include ../build/stress/nets.save
.save v(out) v(vdd)

* SEQUENCE (us)
*  0.3    EN rises after VDD has ramped from zero, 100 uA
*  2.41   RNG low, 2.61 high (RNG in CLK high), 2.81 low, 3.02 high (RNG in CLK low)
*  3.1    20 uA, then the same four RNG edges from 3.21
*  4.0    no load
*  4.42   EN low inside P2, the rails return to rest, judged for 0.38 us
* RNG is retimed to CLK by the control, so run1 changes just after a rising CLK edge
* wherever RNG lands. The phase latches are taken through every part of the cycle in the
* phase generator's own testbench. Restarts are in the restart testbenches.
Vsup vdd 0 pwl(0 0 200n {vdd})
Vph phase 0 pulse(0 1 5n 100p 100p 9.9n 20n)
Bclk clks 0 V=v(vdd)*v(phase)
Ven ens 0 pwl(0 0 0.3u 0 0.3001u {vdd} 4.42u {vdd} 4.4201u 0)
Vrng rngs 0 pwl(0 0 0.2u {vdd}
+ 2.41u {vdd} 2.4101u 0 2.61u 0 2.6101u {vdd} 2.81u {vdd} 2.8101u 0 3.02u 0 3.0201u {vdd}
+ 3.21u {vdd} 3.2101u 0 3.41u 0 3.4101u {vdd} 3.61u {vdd} 3.6101u 0 3.82u 0 3.8201u {vdd})
Vset iset 0 pwl(0 100 3.1u 100 3.11u 20 4.0u 20 4.01u 0)
Vreg regs 0 0          ; open loop
Vvref vrefs 0 0.58

.control
set num_threads=1
option reltol=1e-4 method=gear klu
tran 0.1n 4.8u 0 0.5n
write stress.raw
rusage time
.endc
.end
