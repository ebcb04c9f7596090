.subckt ledrail CLK EN RNG REG VREF OUT VDD VSS

* CONTROL AND PHASES
XCTRL CLK EN RNG RUN0 RUN1 VDDL VSS ledrail_ctrl
XPG CLK RUN0 RUN1 DONE P1_0 P2_0 P1_1 P2_1 VDDL VSS phasegen
XSS RUN0 LOCK VDRV DONE GATE VDDD VSS softstart

* REGULATION
XEA FB VREF REG RUN0 GATE LOCK VDDE VSS erramp
XDIV OUT FB RUN0 VDDB VSS divider

* DOUBLER STAGE
XDA0 P1_0 BA0 VDRV VDDD VSS driver
XDB0 P2_0 BB0 VDRV VDDD VSS driver
XDA1 P1_1 BA1 VDRV VDDD VSS driver
XDB1 P2_1 BB1 VDRV VDDD VSS driver
XCA0 A0 BA0 cap_cmim w=77.5u l=77.5u   ; 9 pF, half of A
XCB0 B0 BB0 cap_cmim w=77.5u l=77.5u   ; 9 pF, half of B
XCA1 A1 BA1 cap_cmim w=77.5u l=77.5u
XCB1 B1 BB1 cap_cmim w=77.5u l=77.5u
XDBL0 A0 B0 V2D VDDC VSS doubler
XDBL1 A1 B1 V2D VDDC VSS doubler

* TRIPLER STAGE
XCORE P1_0 P2_0 P1_1 P2_1 OUTC V2 VDRV VDDD VSS core

* RAILS
XBLD OUT V2 VDDB VSS bleeder
XDIS RUN0 OUT V2 VDDB VSS discharge
XCV2 V2 VSS cap_cmim w=121u l=121u     ; 22 pF, steps V2 down by the same fraction as OUT at a park
XCOUT OUT VSS cap_cmim w=163u l=163u   ; 40 pF
* A parked cell flips its latch part-way up the soft-start ramp and drives its bottom plate
* back into VDRV, which the Miller-coupled header cannot sink. The reservoir takes that charge.
XCDRV VDRV VSS cap_cmim w=115u l=115u  ; 20 pF

* PARASITIC ESTIMATES
* MIM bottom plates of the doubler's capacitors, 0.5% of C
CBA0 BA0 VSS 45f
CBB0 BB0 VSS 45f
CBA1 BA1 VSS 45f
CBB1 BB1 VSS 45f
* top-plate wiring to the switches
CWA0 A0 VSS 15f
CWB0 B0 VSS 15f
CWA1 A1 VSS 15f
CWB1 B1 VSS 15f
* Supply and rail wires, one branch a block. The testbenches read each branch's current from
* the drop across it, so their values are part of the measurement.
RWL VDD VDDL 1      ; control and phases
RWD VDD VDDD 0.2    ; soft-start header and all drivers
RWC VDD VDDC 0.5    ; doubler refill switches
RWB VDD VDDB 1      ; bleeder
RWE VDD VDDE 1      ; error amplifier
RWV V2D V2 0.5      ; doubler output
RWO OUTC OUT 0.5    ; tripler output

.ends ledrail
