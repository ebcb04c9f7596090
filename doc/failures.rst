Design failures
===============

Each entry is a failure met while building the design, with its cause and the fix.

Reverse charge at the plate crossings
-------------------------------------

The first whole-pump run at tt (``make sim``, hi bench, 100 uA) delivered 3.41 V at 63.6% efficiency, but the
drivers drew 329 uA where the charge balance asks for 200 uA. The rail currents showed about
0.39 pC flowing back out of V2 and out of OUT at every edge, against about 1 pC delivered.

Cause. At the crossing both nodes of a cell sit near mid-swing, so all four switches see about
VDD/2 of gate drive and conduct together for the length of the edge. Any gap between the phases
makes it worse, because while both plates are low the falling node's PMOS is fully on from the
output rail.

Fix. Not made in the first cut. The row is met at tt (60%), and the loss is printed by the hi
bench as ``qrev_fc_per_edge`` and in the driver current, so the next step (phase timing and
edge rates, or separate gate clocks for the selector) can be measured against it.

VDRV pushed above VDD by a latch flip during a restart
------------------------------------------------------

The first stress run at tt (``make stress``) pulsed EN low for 200 ns at no load. After the restart, at a soft-start
swing of about 0.8 V, VDRV rose to 1.51 V and the drivers of the doubler saw 1.33 VDD.

Cause. Parked with both plates low, each cell keeps one node on its output rail, so that
capacitor holds one VDD more than in the running state. The latch flips only when the growing
swing nears VDD less a threshold. At the flip the node is pulled to V2 through its PMOS while
the driver holds the bottom plate at VDRV, so the current runs back through the driver's PMOS
into VDRV. The header cannot sink it, because its Miller capacitor lifts its gate along with
VDRV, and VDRV had only about 1 pF of its own.

Fix. A 20 pF VDRV reservoir in the top level. In a scratch run of the same sequence at tt (a
whole-pump deck started from the hi bench's initial state, EN low from 0.31 to 0.51 us at no
load, 2.6 us) VDRV stayed at or below 1.20 V and the four bottom plates probed (A0, B0, C0, D0)
stayed between -0.26 V and 1.22 V. The flip itself is still there: in the sign-off run that
followed, the drivers stayed within 1.07 VDD at every corner, but at tt the flip now puts
1.12 VDD across the doubler's switches. The discharge of the rails before a restart stays open.

Coupling spikes on stack nodes in the logic
-------------------------------------------

The stress monitor found the worst figures of the first stress run at tt in the logic, not in the
pump: 1.36 VDD on a NAND3 of the phase generator and 1.33 VDD inside the control's flip-flops,
with 1.18 VDD in steady state.

Cause. When an input of a stacked gate falls while the device below it is off, the channel
charge and overlap capacitance pull the floating stack node about 0.4 V below VSS for a few
tens of picoseconds, so the device above sees VDD plus that spike across drain and source. The
kit's sg13g2_dfrbpq_1 does the same on its clock and reset edges.

Fix. None yet. In the sign-off run the logic sets the stress figure at every corner (1.36 VDD at
tt, 1.43 at slow, 1.27 at fast). The stress row stays on the pending list with this cause.
