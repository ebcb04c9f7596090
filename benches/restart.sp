* Restart testbench body, included by the restart decks with their own parameters:
* range, iload (uA), ten (EN falls, s), tlow (EN low, s)
* EN falls 0.31 us (P1) or 0.32 us (P2) into the run. The high-range decks stop at 1.1 us, about
* 0.4 us after the release (run0 rising), where DONE changes nothing: run on to 1.9 us after the
* release, every worst figure of restart_p1 at fast and of restart_load_p1 at slow came before
* 0.1 us after it, and CI run 15's runs of the four decks, cut at 1.1 us instead of 1.5 us, gave
* every figure that a row reads the same at every corner but one: restart_load_p2's ratio_phase at
* tt, 1.05473 against 1.05484 (a phase generator peak 0.13 mV higher after 1.1 us). park_load
* stops 0.4 us after its release too (2.9 us; every such figure the same against 3.3 us).
* restart_lo runs on to 1.8 us, past DONE (1.47 to 1.58 us at the three corners) and slice 1's
* entry into its hold (1.49 to 1.59 us).
.include ../spice/core.sp
.include ../spice/ledrail.sp
.include fixture.sp
.include ../build/stress/nets.save
.save v(out) v(vdd)

* CLK high from 5 ns in every 20 ns period, so EN falls inside P1 at 10 ns and inside P2 at 0 ns.
* A park of 1 us or more stops CLK from 0.29 us after EN falls until 0.21 us before EN rises,
* both inside a low phase, so no edge is cut. While EN is low the clock moves only the control and
* the phase generator's clock paths, and a stopped clock lets the solver take its longest steps.
Vsup vdd 0 {vdd}
Vph phase 0 pulse(0 1 5n 100p 100p 9.9n 20n)
Bclk clks 0 V=v(vdd)*v(phase)*(1 - (tlow >= 1u)*(time > ten + 0.29u)*(time < ten + tlow - 0.21u))
Ven ens 0 pwl(0 {vdd} {ten} {vdd} {ten + 0.1n} 0 {ten + tlow} 0 {ten + tlow + 0.1n} {vdd})
Vrng rngs 0 {vdd*range}
Vset iset 0 {iload}
Vreg regs 0 0          ; open loop
Vvref vrefs 0 0.58

* Starts from the high-range state at 100 uA and moves towards its own load's level until EN falls
.include steady.ic
