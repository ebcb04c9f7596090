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

Stack nodes in the logic pumped below VSS
------------------------------------------

The stress monitor found the worst figures of the first stress run at tt in the logic, not in the
pump: 1.36 VDD on a NAND3 of the phase generator and 1.33 VDD inside the control's flip-flops,
with 1.18 VDD in steady state.

Cause. A stack node between two off devices floats. Each falling gate edge on a device next to
it pulls it down by charge sharing through the gate-to-channel and overlap capacitance, and
nothing pulls it back until a device above or below turns on again, which can be tens of
nanoseconds later. In the phase generator's block bench at tt (``benches/blocks/phasegen.sp``
with every node saved), the NAND3 stack nodes were pumped by two successive edges to
-0.42 V, clamped there by the junctions, and the hold latch's storage node was lifted to 1.55 V
through the gate-drain capacitance of its NAND when RUN0 cleared its loop. The device above a
pumped node then sees VDD plus the pumped voltage. The kit's sg13g2_dfrbpq_1 does the same at an
asynchronous reset with CLK low: its master feedback node between the off clocked device, the
falling data device and the off reset device is pumped to about -0.4 V, and the clocked NMOS
sees 1.6 V (1.33 VDD at tt).

Fix, in the phase generator only. The NAND3 output gates are NAND2 gates of phase and enable,
with the phase at the output end, and RUN0 stops the outputs through the enables, which it
clears at once (about 0.24 ns after its fall at tt, from 0.10 ns). In each enable latch the
input that falls first at a stop sits at the supply end of its stack, so the node above it
follows the output instead of floating. The hold latch keeps its loop free of RUN0, and RUN0
gates a buffered copy of the stored node. In the block bench at tt the phase generator's own
worst figure fell from 1.36 to 1.18 VDD, with no bench error, gaps of 158 ps (from 148 ps) and
13.1 uA while running (from 14.4 uA). In the stress deck at tt (``make stress`` on this
phase generator) the stress row fell from 1.36 to 1.33 VDD. It is now set by the kit flip-flop
at the EN falls that meet CLK low. The phase generator's worst is 1.21 VDD, on a NOR2 PMOS
stack node pumped above VDD, and 1.17 VDD in steady state.

The flip-flop stays open. Resetting it with its clock held high would keep the node driven,
but gating the clock with EN risks a runt release of RUN0 when EN falls during a release, and
that was not tried. The stress row stays on the pending list with this cause.

With RUN0 at the VSS end, an enable latch must discharge its stack node as well before it
sets, so it sets later after RUN0 rises. In the block bench, RUN0 rising 71 ps before P2 at tt
is now too late for that P2, so both slices skip it and slice 1 enters its hold with no P2_1
pulse. No pulse is cut and the phases never overlap, but the bench's slice-1 sequence check
reports the change at tt, ss and ff. It stays in the bench as a listed miss.

The same look at the whole pump showed that RUN0 itself lands in a phase gap. In the sign-off
run at tt RUN0 rises 209 ps after CLK rises, 50 ps before the complement of P1 falls, so the
P1 enable misses that P1 and both slices start with P2. No pulse shorter than 9.65 ns was seen
at any corner, but an enable that half-sets as its phase rises could cut a pulse, which is the
hazard that R8 was meant to remove. It is on the pending list.

Three attempts on the stress row, each with the run that measured it:

1. First cut (first stress run at tt): 1.36 VDD, with VDRV kicked to 1.51 V by a latch flip
   after a restart (the entry above on VDRV).
2. 20 pF VDRV reservoir (sign-off run of that commit): drivers within 1.07 VDD, row at 1.36 at
   tt, 1.43 at slow and 1.27 at fast, set by the logic's stack nodes.
3. Phase generator stack order and hold buffer (sign-off run of commit 3f96648): 1.33 VDD at
   tt, 1.42 at slow and 1.24 at fast, set by the kit flip-flop at every corner.

The row stays unmet and pending until the rest of the specification is built.
