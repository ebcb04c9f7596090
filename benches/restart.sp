* Restart testbench body, included by the restart decks with their own parameters:
* range, iload (uA), ten (EN falls, s), tlow (EN low, s)
.include ../spice/core.sp
.include ../spice/ledrail.sp
.include fixture.sp
.include ../build/stress/nets.save
.save v(out) v(vdd)

* CLK high from 5 ns in every 20 ns period, so EN falls inside P1 at 10 ns and inside P2 at 0 ns
Vsup vdd 0 {vdd}
Vph phase 0 pulse(0 1 5n 100p 100p 9.9n 20n)
Bclk clks 0 V=v(vdd)*v(phase)
Ven ens 0 pwl(0 {vdd} {ten} {vdd} {ten + 0.1n} 0 {ten + tlow} 0 {ten + tlow + 0.1n} {vdd})
Vrng rngs 0 {vdd*range}
Vset iset 0 {iload}

* Starts from the high-range state at 100 uA and settles to its own load by the time EN falls
.include steady.ic
