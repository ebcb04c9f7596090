* Doubler stage of both slices, run alone for the model with its own phase generator, soft start
* and drivers, and V2 loaded by a sink. The model writes the title line and sets iload and v2 before
* this body. Instances and estimates follow spice/ledrail.sp.

* PHASES
Rclk clks clk 100
Vsup vdd 0 {vdd}
Vph phase 0 pulse(0 1 5n 100p 100p 9.9n 20n)
Bclk clks 0 V=v(vdd)*v(phase)
Vrun run 0 {vdd}
XPG clk run run done p1_0 p2_0 p1_1 p2_1 vddl 0 phasegen
XSS run 0 vdrv done gate vddd 0 softstart
XCDRV vdrv 0 cap_cmim w=115u l=115u

* DOUBLER STAGE
XDA0 p1_0 ba0 vdrv vddd 0 driver
XDB0 p2_0 bb0 vdrv vddd 0 driver
XDA1 p1_1 ba1 vdrv vddd 0 driver
XDB1 p2_1 bb1 vdrv vddd 0 driver
XCA0 a0 ba0 cap_cmim w=77.5u l=77.5u
XCB0 b0 bb0 cap_cmim w=77.5u l=77.5u
XCA1 a1 ba1 cap_cmim w=77.5u l=77.5u
XCB1 b1 bb1 cap_cmim w=77.5u l=77.5u
XDBL0 a0 b0 v2d vddc 0 doubler
XDBL1 a1 b1 v2d vddc 0 doubler
CBA0 ba0 0 45f
CBB0 bb0 0 45f
CBA1 ba1 0 45f
CBB1 bb1 0 45f
CWA0 a0 0 15f
CWB0 b0 0 15f
CWA1 a1 0 15f
CWB1 b1 0 15f

* RAIL AND LOAD
XCV2 v2 0 cap_cmim w=121u l=121u
Bload v2 0 I=iload*1u*min(1, max(v(v2), 0)/0.2)

* SUPPLY BRANCHES
RWL vdd vddl 1
RWD vdd vddd 0.2
RWC vdd vddc 0.5
RWV v2d v2 0.5

.ic v(v2)={v2} v(v2d)={v2} v(a0)={vdd} v(b0)={v2} v(a1)={vdd} v(b1)={v2}
+ v(vdrv)={vdd} v(gate)=0 v(done)={vdd}

.control
set num_threads=1
* The same 1 Tohm shunt on every node as in the core's run, which stopped at fast on a timestep
* too small at the clock input without it
option reltol=1e-4 method=gear rshunt=1e12 klu
save v(v2) v(vdd) v(vddl) v(vddd) v(vddc)
tran 0.1n 0.8u
write block.raw
rusage time
.endc
