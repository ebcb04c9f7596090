* Tripler stage (the drawn core) run alone for the model with its own phase generator and soft
* start, V2 held by a source at the doubler's level, and OUT loaded by a sink. The model writes the
* title line and sets iload and v2 before this body.

* PHASES
Rclk clks clk 100
Vsup vdd 0 {vdd}
Vph phase 0 pulse(0 1 5n 100p 100p 9.9n 20n)
Bclk clks 0 V=v(vdd)*v(phase)
Vrun run 0 {vdd}
XPG clk run run done p1_0 p2_0 p1_1 p2_1 vddl 0 phasegen
XSS run 0 vdrv done gate vddd 0 softstart
XCDRV vdrv 0 cap_cmim w=115u l=115u

* TRIPLER STAGE
XCORE p1_0 p2_0 p1_1 p2_1 outc v2 vdrv vddd 0 core
Vv2 v2 0 {v2}

* RAIL AND LOAD
XCOUT out 0 cap_cmim w=163u l=163u
Bload out 0 I=iload*1u*min(1, max(v(out), 0)/0.2)

* SUPPLY BRANCHES
RWL vdd vddl 1
RWD vdd vddd 0.2
RWO outc out 0.5

.ic v(out)={v2 + 0.92*vdd} v(outc)={v2 + 0.92*vdd}
+ v(xcore.c0)={v2} v(xcore.d0)={v2 + 0.92*vdd} v(xcore.c1)={v2} v(xcore.d1)={v2 + 0.92*vdd}
+ v(vdrv)={vdd} v(gate)=0 v(done)={vdd}

.control
set num_threads=1
* The core run stopped at fast on a timestep too small at the clock input in its first cycles;
* a 1 Tohm shunt on every node lets it through and loads no node measurably
option reltol=1e-4 method=gear rshunt=1e12 klu
save v(out) v(vdd) v(vddl) v(vddd) i(vv2)
tran 0.1n 0.8u
write block.raw
rusage time
.endc
