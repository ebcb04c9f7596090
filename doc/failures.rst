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

Fix, after the first whole-pump review. The non-overlap latch in the phase generator is gone.
Two matched paths, one through an inverter and one through an always-on transmission gate,
are pulled into step by weak cross-coupled inverter pairs, so the phases and the plates cross
near mid-swing (the rising plate leads by 8 to 18 ps at tt and by up to 31 ps at slow at VDD/2).
In a hi run at tt with the schematic core and no wire estimates in it the reverse charge fell
from 814 to 164 fC per edge and the efficiency rose from 63.4% to 73.9%. With the extracted
core (``make sim`` at tt on commit 99014db) the figures are 221 fC per edge and 65.1%, since
the drawn plates and tracks carry more capacitance than the old estimates.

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
1.12 VDD across the doubler's switches. That flip went away once the discharge block returned
the rails to rest before every ramp (entry on the discharge gate latches below).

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
sets, so it sets later after RUN0 rises, and RUN0 from the control rises inside the phase
transition (209 ps after CLK at tt). The phase generator's CI bench now finds each latch's
decision point by bisection. Around the RUN0-rising decision the first pulse can come short
(9.82 ns at tt) or a slice can skip its first P2. Either way the slice keeps both plates low
for part of a period, the parked state that the release starts from, and no pulse overlaps its
complement. When this was first found VDRV was still at zero then; since the ramp floor of the
third forward-bias attempt below, VDRV reaches about 0.57 V within 20 ns of RUN0 at tt. The
bench prints that group apart and holds the rows to every other decision.

Three attempts on the stress row, each with the run that measured it:

1. First cut (first stress run at tt): 1.36 VDD, with VDRV kicked to 1.51 V by a latch flip
   after a restart (the entry above on VDRV).
2. 20 pF VDRV reservoir (sign-off run of that commit): drivers within 1.07 VDD, row at 1.36 at
   tt, 1.43 at slow and 1.27 at fast, set by the logic's stack nodes.
3. Phase generator stack order and hold buffer (sign-off run of commit 3f96648): 1.33 VDD at
   tt, 1.42 at slow and 1.24 at fast, set by the kit flip-flop at every corner.

The kit's sequential cells alone. To see whether a control built from the kit's cells can meet
the row at all, we ran the control's only sequential cell, sg13g2_dfrbpq_1, alone at tt, slow
and fast (``make kitcells`` on commit 3362b3f). The testbench (``benches/kitcell.sp``) clocks it
at 50 MHz through 100 ohm with 100 ps edges and toggles D halfway through CLK low, so that the
cell stores both values. Q carries the five kit gate inputs that ``rest_count[1]`` drives in the
control. RESET_B, also through 100 ohm with 100 ps edges, clears the cell once with CLK high and
once with CLK low. The stress monitor reads the cell's 32 devices over the clocked stretch (CLK
and D edges, 4 to 186 ns) and over each clear, from 1 ns before RESET_B falls to 1 ns after it
rises. Each figure is the worst \|Vgs\|, \|Vgd\| or \|Vds\| over VDD, with the device and the input
edge just before it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clocked stretch
     - Clear, CLK high
     - Clear, CLK low
   * - tt, 1.2 V
     - 1.172, XN5 \|Vds\| after a D fall
     - 1.165, XP11 \|Vds\| after RESET_B falls
     - 1.331, XN5 \|Vds\| after RESET_B falls
   * - slow, 1.08 V
     - 1.207, XN5 \|Vds\| at a CLK rise
     - 1.196, XP11 \|Vds\| at the RESET_B rise
     - 1.419, XN5 \|Vds\| after RESET_B falls
   * - fast, 1.32 V
     - 1.116, XN5 \|Vds\| after a D fall
     - 1.088, XP11 \|Vds\| after RESET_B falls
     - 1.236, XN5 \|Vds\| after RESET_B falls

Each run took 6 to 8 s of CPU time. The cell alone exceeds 1.1 VDD at every corner while it is
only clocked, with no clear at all. The master's stack node between XN5 and XN6 is pumped to
-0.21 V at tt, and the PMOS stack node between XP10 and XP11 to 1.41 V. A clear with CLK low
pumps the same NMOS stack to -0.46 V at tt and gives 1.331, 1.419 and 1.236 VDD at tt, slow and
fast. The whole pump in CI run 7 gave 1.319, 1.412 and 1.204 VDD, 0.01 to 0.03 VDD less, so the
row's worst comes from the cell itself and not from the way the control drives it. Only the
clear with CLK high at fast stays under 1.1.

The same testbench on the kit's other registers and latches, each output loaded by one inverter
(``python3 scripts/kitcells.py --cell NAME`` for sg13g2_dfrbp_1, dfrbpq_2, sdfrbpq_1, sdfbbp_1,
dlhrq_1, dllrq_1 and dlhq_1, on the same commit), gave 1.150 to 1.182 VDD over the clocked
stretch at tt, 1.194 to 1.219 at slow and 1.096 to 1.117 at fast. Every one of them exceeds
1.1 VDD at tt and slow while only clocked, and dlhq_1 has no clear pin, so only its clocked
stretch was read. A control built from the kit's sequential cells therefore cannot meet the
row, whatever its logic, with input edges like these. Slower input edges were not tried.

The row stays unmet and pending. The three attempts above and this analysis of the kit's cells
are its out-of-reach record.

Discharge gate latches thrown past their rails
----------------------------------------------

The first restart runs with the discharge block (``make stress STRESS=restart_p2`` and
``restart_load_p1`` at tt) put 1.37 V across the discharge block's latch devices at the release
and forward-biased a latch node into the OUT n-well by 0.96 V.

Cause. Each gate latch is a doubler-style cell whose plates are driven from RUN0 through
coupling capacitors. The first capacitors (about 100 fF) moved a node by nearly a whole VDD,
which flips the latch while the rails are a VDD apart. At the release the rails have just been
returned to rest, about 0.5 V apart, so the same step threw the node about 0.7 V past its rail
before the latch could clamp it. The small plate drivers were kicked as well.

Fix. Coupling capacitors sized so that each node moves by about two thirds of VDD, and plate
drivers four times wider. In the reruns at tt the discharge devices stayed within the pump's
1.07 VDD and its latch node forward bias fell to 0.24 V at no load.

CI run 1 (commit 99014db) then showed two more faults of the same block. At fast the start-up
deck put 1.75 V across the OUT gate latch at the power-down (1.33 VDD), because the latch had
come up from zero in the wrong state: run0 rises while OUT is still under V2, so its kick means
nothing, and as the rails open the latch falls either way. At slow the plate drivers were kicked
0.12 V past VDD at the release (1.11 VDD in ``restart_p1`` and ``restart_p2``).

Fix. A 5 fF capacitor from each latch node to its own rail (the gate node to the switch's
source rail, the other node to the other rail) makes the open state the one the latch takes as
the rails come up, and the plate drivers are doubled again. The stress reruns gave 1.084 VDD
for the pump at fast in the start-up deck and 1.077 VDD at slow in ``restart_p1``.

A hold latch that closes with its phase
----------------------------------------

The phase generator's CI bench, which finds each enable latch's decision point by bisection,
found at tt, slow and fast that RUN1 falling within a picosecond of the hold latch's decision
cut P2_1 to 0.38 ns (0.22 ns at fast) and overlapped P1_1 and P2_1 for 194 ps.

Cause. The hold latch was transparent while P1 was high and closed as P1 fell. A request that
changed just then resolved after P2_1 had started, and the forced P1_1 cut it. The control's
RUN1 cannot land there, but DONE from the soft start is asynchronous and can.

Fix. The hold is a flip-flop loaded as P1 rises, so it only changes early in P1, while P1_1 is
high anyway and P2 is low. The bench's running figures at tt became 9.997 ns for the shortest
pulse and 18 ps of overlap, with no sequence miss.

A low-range initial state with a node on the wrong rail
-------------------------------------------------------

The first low-range restart run at tt (``make stress STRESS=restart_lo``) put 1.15 VDD across
slice 1's doubler when EN fell.

Cause. The bench's initial state placed both slices in the P2 state, while the low range holds
slice 1 with P1_1 high. Slice 1 then ran with B1 parked on V2 and its plate low, the state R2
describes, until EN fell. The pump itself never reaches that state, because slice 1 enters its
hold from a running P1.

Fix. The initial state puts slice 1 in its hold state in the low range (A1 and C1 on the
output rails). The rerun at tt gave 1.07 VDD for the pump.

A low-range restart that stopped on its time step
-------------------------------------------------

CI run 2 (commit e6cdc98) stopped the low-range restart deck at tt with "timestep too small" at
2.54 us, near the end of the soft-start ramp, with the trouble reported at the clock input. The
run gave no figure for pump_restart_lo or forward_restart_lo at tt, so the sign-off failed. The
same deck with ``maxord=2`` failed at the same point.

Cause. Not found. The waveforms up to the stop were not read node by node. The other seven
restart and start-up decks of the same circuit ran through at every corner, and the same deck
ran through at slow and fast, so we take it for a convergence trouble of the simulator rather
than a fault of the circuit.

Fix. The deck sets ``rshunt=1e12``, a 1 Tohm shunt from every node to ground, which loads no node
measurably (1 pA at 1 V, against the bleeder's 1 uA). A ``signoff sim`` of the deck at tt then
ran through (pump 1.075 x VDD, forward bias 0.46 V), and CI run 3 (commit 03cf423) ran it at all
three corners. The other decks keep the default.

The model's core run that stopped on its time step
--------------------------------------------------

The first ``make model CORNER=fast`` (commit 0945dab, before the shunt) stopped the
core's block run at 50 uA after 3 ns with "timestep too small", trouble with node clk, the clock
input behind its 100 ohm pin resistor. The same run at tt and slow went through.

Cause. Not found, as with the low-range restart above, which stopped at the same node.

Fix. The model's block decks set ``rshunt=1e12`` as the low-range restart deck does. The rerun at
fast went through, and the model met its row at every corner (0.19 to 0.20%, ``make model`` on
commit c420f9c).

A restart deck that stopped behind the routed control
-----------------------------------------------------

CI run 7 (commit 3c64e25), the first with the control's routed netlist, stopped the
``restart_bleed`` deck at fast with "timestep too small" at 1.82 us, trouble with node clk, so
pump_restart_bleed and forward_restart_bleed had no value there and the sign-off failed. The
same deck had run through at every corner behind the plain synthesis.

Cause. Not found. The routed control adds a clock buffer on the clock input, beside the phase
generator, but the waveforms up to the stop were not read node by node.

Fix. The deck sets ``rshunt=1e12``, as the low-range restart does. Run by ngspice on the deck of
the failed run, the shunt, a 10 fF capacitor on the clock input and trapezoidal integration each
let it through. The shunt was kept, and ``make stress STRESS=restart_bleed`` on commit 6a6c90a
ran the deck at tt, slow and fast.

The bleed-down deck that stopped at a clock edge
------------------------------------------------

The bleed-down deck runs 2 ms with a 100 ns tmax. With the plain-synthesis control it stopped
at tt on "timestep too small", trouble with node clk, at 225 ns, and a 1 Tohm node shunt let it
through. Behind the routed control it stopped again at tt, at the clock edge at 125 ns, with the
shunt, with a plain pulse clock in place of the behavioural one, with tmax at 30 ns and at 10 ns,
and with ``delmin`` at 1e-22.

Cause. Not found. The same edge passes in every CI deck, which keep tmax at or below 0.5 ns.

Fix. The deck integrates by the trapezoidal rule (``method=trap``), which ran through at every
corner (``make off`` on commit 97adc90). At slow, where gear also ran through, trap moved the
rest times by under 0.01%, the pump's stress ratio from 1.0767 to 1.0769 and the control's from
1.412 to 1.418.

A control floorplan too small for the stock power grid
-------------------------------------------------------

The first runs of the stock OpenROAD flow on the control logic, with a core of 32.6 um and then
52.9 um on a side, stopped in the power grid with PDN-0185.

Cause. The platform's grid puts TopMetal straps at a pitch of 75.6 um, which need a core at
least 54 um wide and high, and its rings need 17.5 um around the core.

Fix. The die is 95 um by 95 um with a 60 um core (``flow/ctrl/config.mk``). The cells fill about
15% of it. A smaller block would need a grid of its own.

Forward bias while the pump takes up a load
-------------------------------------------

The restart and start-up decks under 100 uA forward-bias the tripler's p+ nodes into the OUT
n-well by more than the 0.5 V that the project allows while EN is high and at restarts.

Cause. While the soft-start swing is below the switches' threshold the cells deliver almost
nothing, so the load is carried by the bypass NMOS and by the p+ junctions themselves. The
bypass needs its threshold with body effect, 0.6 to 0.9 V at 100 uA, so OUT sits that far under
V2 and the tripler's nodes, which follow V2, forward-bias the OUT n-well. After a 200 ns EN
pulse the park, the 16-clock rest count and the soft start's dead time add up to about 0.8 us
with the load drawing from OUT alone.

The cells' own p+ nodes are not the only ones. A parked flying node keeps its charge while
OUT falls, so C and D forward-bias the OUT n-well during the rest itself under load. At start-up
from zero the discharge block's switches put V2's p+ in the OUT n-well and VDD's p+ in the V2
n-well. Until the cells deliver, the bypasses leave OUT about a threshold under V2 and V2 about
a threshold under VDD, so those junctions see about one threshold (0.60 V at slow in CI run 4).
The gate latch of OUT's switch is kicked above OUT when run0 rises while OUT lies under V2
(0.59 V at fast in the same run).

Attempts, each with the run that measured it:

1. Return to rest before the ramp (the discharge block and a 16-clock rest count): 0.88 V after
   a 200 ns pulse under 100 uA (0.95 V at slow), and 0.58 V at start-up from zero at tt (CI run
   1 of commit 99014db).
2. Bypasses 8 times wider (16 um) in both stages: no change, 0.888 V after the same pulse at tt
   (a scratch run of the whole pump from the hi bench's initial state, EN low from 0.51 to
   0.71 us under 100 uA, with the tripler and doubler node voltages saved). The bypass is not
   the limit; its threshold is.
3. A soft start that lifts VDRV at once to about one NMOS threshold (0.57 V at tt, 0.58 V at slow) and ramps
   from there, so the cells deliver from the first edge, and then a rest count of 8 clocks
   instead of 16, so the load draws on OUT alone for 160 ns less. Scratch runs with ``make
   stress`` on a copy of the tree, one deck at one corner each. The floor alone: 0.84 V after
   the 200 ns pulse under 100 uA at tt, and at start-up from zero 0.46 V at tt (met), 0.60 V at
   slow and 0.63 V at fast, where the discharge block's junctions set the figure. With the
   shorter count as well: 0.56 V after the pulse at tt but still 0.95 V at slow, where the
   parked flying nodes forward-bias during the rest, 0.47 V for the low-range restart at slow
   (0.70 V before), and 0.97 V for the restart after 2 us parked at tt. The rise at slow fell
   from 2.58 us to 1.42 us, and the pump's devices stayed within 1.084 VDD in every one of
   these runs. The design keeps both changes. CI run 4 (commit bf5ad6f) gave at tt / slow /
   fast: start-up 0.46 / 0.60 / 0.59 V, the pulse under load 0.56 / 0.95 / 0.57 V (from P1)
   and 0.56 / 0.95 / 0.55 V (from P2), the low-range restart 0.46 / 0.47 / 0.41 V, met, and the
   restart after the park 0.97 / 0.98 / 0.79 V, with the rise at 0.86 / 1.26 / 0.65 us.

4. Discharge wells on the higher rail and a slow RUNQ (``spice/discharge.sp``). Every PMOS of
   the discharge block sits in an n-well that two small cross-coupled PMOS tie to the higher of
   its two rails (VDD or V2 for the V2 switch and latch, V2 or OUT for the OUT switch and
   latch), so no rail's p+ meets the other rail's n-well while the rails are inverted. RUNQ, the
   plate that lifts both gate nodes, rises in 2 to 4 ns through an always-on long PMOS, and
   each latch is flipped at the rise of RUN0 by the falling kick of RUNB alone, so a gate node
   is no longer thrown above its well. ``make stress`` on commit 5a0afed gave 0.44 / 0.47 /
   0.36 V at tt / slow / fast from the first enable on, met. The block's own worst junction is
   now 0.29 / 0.19 / 0.33 V (GOUTB kicked under ground at the first release). The figure at
   slow comes from the tripler's output PMOS (D1 in the OUT n-well, 0.47 V at 506 ns), which
   now carry the part of the load that the discharge junctions used to pass. At tt it comes
   from the control's flip-flops at the EN fall, and at fast from the doubler's output PMOS.
   The pump's devices stayed within 1.085 VDD. The worst of them at slow is now the RUNB
   driver at the EN fall (1.077 VDD before), because the falling RUNJ pulls RUNB under ground
   before it rises. The no-load restarts (commit 04774ff, the same netlist) gave 0.43 V
   (``restart_p1``) and 0.46 V (``restart_p2``, ``restart_lo``, ``restart_bleed``) at slow,
   where they were closest to the bound, and 0.24 to 0.36 V at fast. Their pump devices stayed
   within 1.086 VDD, and the rails stood 0.54 to 0.62 V from rest at the release at slow and
   0.41 to 0.48 V at fast, as before. ``restart_p2`` at tt gave 0.44 V and 1.075 VDD.
   Under 100 uA the discharge block is no longer in the missed rows. In ``restart_load_p1`` at
   slow its worst junction is 0.20 V at the release, against 0.95 V for the tripler's output
   PMOS 80 ns later. In ``park_load`` at tt it is 0.34 V at the release, against 0.88 V for the
   tripler's output PMOS 20 to 30 ns later. While the pump is parked under the load both rails
   fall under the latch node GOUTB, which keeps its charge and sits 0.45 V into the OUT
   latch's well, under the tripler's 0.84 V in the same stretch.

   CI run 9 (commit 804bac7) then failed ``pump_park_load`` at slow: the OUT latch's XMP3 saw
   1.193 V (1.105 VDD) between GOUTB and OUT 1.25 us into the park under 100 uA. With its well on
   the higher rail, GOUTB is no longer held near OUT by its own junction while both rails fall,
   so it stays about a threshold above V2 while the load pulls OUT about 0.9 V under V2. The
   block was returned to its earlier form for this landing, and ``forward_stress`` stays on the
   pending list with this attempt's 0.44 / 0.47 / 0.37 V as its best figures. Not tried: latch
   PMOS whose sources follow the higher rail as well, which would hold GOUTB at V2 in the park
   but also switch off the OUT path that clamps OUT to about a threshold under V2 at start-up.

5. The wells of attempt 4 kept, and one minimum NMOS added to the OUT latch, from GOUTB to OUT
   with its gate on V2 (``spice/discharge.sp``). It is off while OUT is above V2. Parked under
   the load, once OUT lies a threshold under V2, it pulls GOUTB down onto OUT, so the node that
   attempt 4 left a threshold above V2 now follows OUT within 2 mV, and GOUT follows under V2.
   ``make stress`` on the working tree of this change, one deck at one corner each:
   ``park_load`` at slow 1.084 VDD for the pump's devices (1.105 in attempt 4, 1.077 before
   it), with the park's forward bias 0.953 V (0.981 V before); ``stress`` at slow 0.470 V and at
   fast 0.363 V, met, with the pump's devices at 1.084 VDD at both; ``restart_p2`` at slow
   0.461 V and 1.083 VDD. The design keeps this form, and ``forward_stress`` leaves the pending
   list.

Not tried: a switched n-well in the tripler, whose n-wells the specification ties to OUT, a
bypass gate above both rails, which the review found outside this plan, and NMOS discharge
switches, which would leave the rails a body-effect threshold (about 0.7 V) from rest instead of
0.5 V.

Attempt 4 met the start-up row (``forward_stress``) and showed that what is left under load after
a restart or a park comes from the tripler's output PMOS alone, but it failed the pump's stress
in the park and was returned. Attempt 5 keeps its wells and holds the latch node that failed,
so the start-up row is met. The rows after a restart or a park under 100 uA stay on the pending
list as out of reach, with three of these attempts each as their records in
``signoff/ledrail.toml`` (files in ``doc/attempts``): 1, 2 and 3 with the shorter count for the
pulses, and 3 with the floor alone, 3 with the shorter count and 4 for the park.

Phase generator stack nodes past 1.1 VDD
----------------------------------------

After the reordering in the entry on stack nodes above, the phase generator was still the
worst block after the control. The stress deck at tt (``make stress`` on commit 6b32bf2) put
1.458 V (1.215 VDD) across ``xpg.xreq.xmpb``, and the hold flip-flop and the enable latches
reached 1.40 to 1.43 V. CI run 7 gave 1.215 / 1.251 / 1.155 VDD for the phase generator at
tt / slow / fast.

Cause. Reordering only chose which edge meets a floating node. Every two-high stack still had
a node that floats whenever both of its devices are off, and one edge then moves it about
0.2 V past its rail. Three cases were left after the first fix:

- the NOR2 of the hold request, its PMOS stack node lifted above VDD when RUN1 rises
- the PMOS stack of each enable latch, lifted at every rise of PN while EN is high, so once a
  cycle while running
- the clocked inverters of the hold flip-flop and the stack nodes of the output NAND2 gates,
  left below VSS when the enable or the hold falls

A scratch deck of the phase generator alone, with the stress deck's supply ramp and RUN0,
RUN1 and DONE edges in both clock phases, reproduced this (1.441 V at tt) in under two minutes
and was used for every step below.

Fix. Every stack node is now driven in every state:

- Each stack node gets a keeper gated by the input of the device between the node and its
  rail. While that device is off the keeper ties the node to the level that the output has
  anyway, so the two never fight in a static state. In the enable latches EN moves to the VDD
  end of the PMOS stack for this, and the middle node of the three-high stack in
  ``phasegen_enable2`` has a keeper for each input below it.
- A keeper alone still let a node jump by up to 0.17 V at slow while a fast input passes
  between the two thresholds (RUN0 rising, ALLOW rising), so each kept node carries a 6 fF MIM
  capacitor (2 um by 2 um) to VSS.
- The hold flip-flop closes both loops through transmission gates driven by inverters. Its
  storage nodes carry 6 fF each, because P1_N leads P1 by about 40 ps and the clock edges
  lifted them by 0.13 V in that time.
- Each enable latch has a 2x output inverter and 6 fF on EN_N. Without them the Miller step of
  the clear lifted EN 0.12 V above VDD at slow.
- The request NOR2 has done_n at its VDD end, minimum devices and 6 fF on its output, against
  the Miller step from RUN1.
- RUN1 is loaded with 13 fF at the phase generator's input. The control's ``sg13g2_buf_1``
  that drives it rang to 1.225 V at the EN fall at slow, and down to -0.133 V, with only the
  NOR2 as load. It now stays within 1.124 V and -0.042 V.
- The hold's unused Q inverter is removed.

Results on commit 01ff6d5. The stress runs are ``make stress`` (``STRESS=restart_p1`` and
``STRESS=park_load`` for those decks), read with ``python3 -m ledrail.stress`` over the whole
device list, since the printed table of 40 holds only the control's devices at slow. The
figures before are from the same commands on commit 6b32bf2 for the tt stress and restart_p1
runs, and from CI run 7 for the others.

.. list-table::
   :header-rows: 1

   * - Deck and corner
     - Phase generator worst
     - x VDD (before)
     - ratio_pump (before)
     - stress row
   * - stress, tt
     - 1.266 V, ``xg21.xmpa``
     - 1.055 (1.215)
     - 1.0740 (1.0738)
     - 1.319 x VDD
   * - stress, slow
     - 1.174 V, ``xhold.xmgtn``
     - 1.087 (1.251)
     - 1.0763 (1.077)
     - 1.412 x VDD
   * - stress, fast
     - 1.390 V, ``xo11.xmpa``
     - 1.053 (1.155)
     - 1.0840 (1.084)
     - 1.204 x VDD
   * - restart_p1, tt
     - 1.266 V, ``xg21.xmpa``
     - 1.055 (1.215)
     - 1.0745 (1.0744)
     - 1.283 x VDD
   * - restart_p1, slow
     - 1.167 V, ``xd2b.xmn``
     - 1.081
     - 1.0766 (1.077)
     - 1.388 x VDD
   * - restart_p1, fast
     - 1.387 V, ``xo21.xmp``
     - 1.051
     - 1.0842 (1.084)
     - 1.170 x VDD
   * - park_load, tt
     - 1.266 V, ``xg21.xmpa``
     - 1.055
     - 1.0752 (1.075)
     - 1.283 x VDD
   * - park_load, slow
     - 1.167 V, ``xd2b.xmn``
     - 1.081
     - 1.0770 (1.076)
     - 1.388 x VDD
   * - park_load, fast
     - 1.387 V, ``xo21.xmp``
     - 1.051
     - 1.0737 (1.074)
     - 1.170 x VDD

The pump's figures did not move, and the stress row is still set by the control's kit
flip-flops at the EN fall (entry on stack nodes above). The phase generator's worst devices are
now the phase path's own gates, whose Miller steps at the clock edges were there before.

The phase generator's bench (``signoff sim signoff/ledrail.toml phasegen``, before on commit
6b32bf2, after on 01ff6d5) still meets its rows at every corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - ``shortest_running_ns``
     - 10.007 / 10.009
     - 9.999 / 9.998
     - 9.986 / 9.986
   * - ``overlap_running_ps``
     - 18.3 / 17.05
     - 34.09 / 32.72
     - 15.39 / 14.49
   * - ``misses_running``
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - ``slice_skew_ps``
     - 5.13 / 5.39
     - 4.83 / 5.28
     - 7.24 / 7.76
   * - ``stop_ps``
     - 249.6 / 326.0
     - 370.7 / 506.0
     - 186.7 / 240.3
   * - ``shortest_ns`` (RUN0 rising included)
     - 9.816 / 9.737
     - 9.240 / 8.668
     - 9.935 / 9.911

The capacitors on the enable latches slow both the set and the clear. RUN0 now stops the
outputs about 80 ps later at tt and 135 ps later at slow, and an enable sets later after RUN0
rises, so the first pulse after a start can come out shorter (8.67 ns at slow). That pulse only
lengthens the parked state, as before. The request and hold capacitors move the hold decision
from 85 ps to -346 ps from CLK at tt. RUN1 leaves the control 411 ps after CLK, so it is
taken at the next P1 either way. Each phase edge skew moved by less than 1.4 ps. In the hi bench at tt (``make sim``) the efficiency is 64.52%
(64.54% before), the reverse charge 220.5 fC per edge (220.3) and the control and phase
generator supply 29.37 uA (29.42).

An initial state that kicked both rails
---------------------------------------

While the steady benches were being shortened, a hi run at tt with every node saved (a scratch
copy of the bench on commit fdb2b28) showed OUT at 3.473 V over 0.1 to 0.2 us and V2 2.385 V
over the first period, against 3.436 V and 2.321 V settled, so the benches needed 0.6 us before
their window.

Cause. The initial state set every flying node for the phase with P2 high, but left slice 1's
P2 enable latch to the operating point, which put it low. Slice 1 then waited a period with
both plates low and kicked both rails by about 70 mV when it started. The low range had the
same fault in the phase generator's hold, which the operating point could leave either way, and
its rails started from the high range's levels.

Fix. The initial state sets slice 1's P2 enable, the hold and the P2 enable of slice 0, and
takes V2 and OUT from lines in VDD fitted to the settled levels at 100 uA in the high range and
20 uA in the low range at tt, slow and fast. In the same scratch run at tt OUT then stood
within 0.14 mV of its settled mean from 0.2 us on (0.08 mV at fast). In the lo bench at every
corner and supply the mean over 0.6 to 1.0 us came within 0.06 mV of a 2 us run's settled
value, against up to 4 mV before (fast at 1.08 V). The steady benches now run 0.6 us and are
judged over 0.2 to 0.6 us, where the hi and lo benches drift by at most 0.57 mV (hi at fast,
1.08 V, commit a1d2828), and the restart decks lower EN 0.2 us earlier. A window whose two
halves differ by more than 1 mV is now a miss of the bench.

A fault run judged unsettled
----------------------------

CI run 13 (commit 7b54df8) failed its faults item: the predriver fault, whose patch draws the
predriver's channels at 1.3 um, gave no efficiency, since its ``hi`` run at tt was judged not
settled (OUT moved by -1.006 mV between the halves of 0.2 to 0.6 us, against the 1 mV bound).

Cause. The steady benches start from V2 and OUT fitted to the design's own settled levels. The
fault moves OUT's settled level from 3.436 to 3.404 V, so its run starts about 30 mV high and
falls with a time constant of about 80 ns, still 1.0 mV between the halves at 0.6 us. The fault
had been caught by a hair: the same faulted deck with the discharge block of commit 95671bb
gave -0.993 mV (a scratch run of the deck that signoff wrote for the fault, one with each
discharge block), so the new block only moved it over the bound.

Fix. ``benches/steady.sp`` measures the two halves itself at 0.6 us, and a run whose halves
differ by more than 1 mV runs on, once, to 1 us; the post step then judges 0.6 to 1.0 us against
the same 1 mV. A settled run stops at 0.6 us as before, so the design's own runs cost the same
and give the same figures (``make sim RANGE=hi CORNER=tt``: OUT 3.43568 V, drift 0.289 mV,
ripple 7.056 mV and efficiency 64.46%, equal to CI run 13 in every printed digit). The faulted
deck ran on and settled within 0.025 mV over 0.6 to 1.0 us at 3.4036 V. The bound is unchanged.

CI past its CPU budget
----------------------

A fresh clone of commit 6b32bf2 ran CI in 2890 s of wall time and 292 CPU minutes, which would
take about 150 minutes on a 2-core machine, past the 120 minutes that a landing allows.

Cause. The control's routed netlist holds 324 of the pump's 537 devices, so every whole-pump
bench costs several times its blocks alone (a doubler or core block run takes about 25 s for
0.8 us at tt, the whole pump about 150 s for 1 us). The restart decks ran 1.9 us past the
release although every worst figure came within 0.1 us of it, the parked-under-load deck kept
the clock running through 2 us of park, the start-up bench ran 4 us at a 0.1 ns ceiling, and the
steady benches spent 0.6 us leaving an initial state that kicked both rails (entry above).

Fix. The restart decks stop about 0.8 us after the release (restart_lo 0.4 us past DONE), the
park stops CLK between 0.29 us after EN falls and 0.21 us before EN rises, the start-up bench
runs 3 us with a 0.5 ns ceiling and judges its final value over 2.6 to 3.0 us (its halves
within 0.6 mV at slow), the stress deck judges the power-down for 0.38 us, and every
whole-pump deck uses the KLU solver, which gave the same figures to five digits in 3 to 5% less
time. CI run 9 (commit 804bac7) took 1834 s and 196.7 CPU minutes, still a minute over the wall
time on 8 cores, so the stress deck's power-down window was cut from 0.58 to 0.38 us and the
bleed restart's tail by 0.1 us, where every figure had already reached its worst in that run.
CI run 10 (commit b158302) then took 1538 s and 169.3 CPU minutes.

CI runs 13 to 15 took 1508 to 1581 s and 164.5 to 177.9 CPU minutes, but runs 16 and 17
(commit e8b9f86, the same decks and row values as run 15) took 2174 and 1934 s and 206.9 and
196.0 CPU minutes: the ``hi`` bench at tt used 180 s of CPU in run 16 against 123 s in run 15,
and over run 17 the host took back about 10% of the 8 cores as steal time. With about 20 CPU
minutes to spare on a quiet host, the budget held there only. The restart decks then stopped at
1.1 us, about 0.4 us after the release, ``park_load`` at 2.9 us, ``restart_lo`` at 1.8 us and the
bleed restart at 2.2 us: the waveforms of CI run 15, cut at those times, gave every figure that
a row reads the same at every corner but ``restart_load_p2``'s ratio_phase at tt (1.05473
against 1.05484, a phase generator peak after 1.1 us, far under its 1.1 limit). CI run 19
(commit 5506def) took 1406 s and 152.0 CPU minutes with 0.3% steal, with every row value that
signoff prints the same as run 15's but that one, so a host 25% slower than this one still lands
inside both budgets. erramp's 58 devices, which every whole-pump bench carries from CI run 20
on, took CI run 22 (commit 9bb46fc) to 1614 s and 176.5 CPU minutes on a quiet host. The
regulated benches need their own room on top of this.

The error amplifier's enable stack node pumped below VSS
--------------------------------------------------------

CI run 20 (commit f179fac, the first with erramp in the top level and REG tied low) failed every
pump_* row at tt and slow and at fast (1.148 / 1.183 / 1.092 x VDD in the stress deck). The
worst device in every deck was the upper NMOS of erramp's enable NAND, 1.442 V from drain to
source at fast, at each EN fall.

Cause. The NAND took REG on its upper NMOS and RUN0 on the lower one. With REG low the node
between them floats, and RUN0's falling edge couples it under VSS, the same hazard as the
phase generator's stack nodes (entry above).

Fix. RUN0 drives the upper NMOS and REG the lower one. With REG low the stack node is then
charged to about a threshold under VDD each time RUN0 is high, and RUN0's fall can no longer take
it under VSS. ``make stress STRESS=restart_p1 CORNER=fast`` on commit 8cc390d gave
the pump's devices 1.084 x VDD again (1.084 in CI run 19).

The regulated start-up hands over after the ramp has ended
-----------------------------------------------------------

The plan hands GATE from the soft start's sink to erramp once FB first reaches VREF, so that the
ramp rate is the open-loop pump's. The first whole-pump regulated start-up (the ``reg_hi``
sequence cut at 3.5 us, tt, 100 uA, VREF 0.58 V, through a scratch configuration on commit
799e5f7) raised LOCK at 1.306 us with FB 60 mV past VREF and VDRV already at 1.18 V, against
about 0.86 V for 2.9 V at tt. OUT peaked at 3.417 V and then fell at about 0.27 V/us, still
2.96 V at 3.4 us.

Cause. Under 100 uA OUT lags VDRV by several hundred millivolts at the soft start's ramp rate,
so at tt and slow VDRV reaches VDD before OUT reaches its setpoint, and after the hand-over
erramp can pull VDRV down only at its Miller slew rate, IREF/CM, about 0.2 V/us at tt and
0.13 V/us at slow. The open first stage, used as the lock comparator, also slews its output with
IREF alone, which puts LOCK 45 to 54 mV past VREF at FB (``erramp_start``).

Second attempt (branch not merged, commit 47ae17c): a lead current into the comparator before
LOCK and a slew boost after it, a small pair with a 15 mV offset whose 32-times mirror drives
GATE only for large errors. At tt OUT came within 2% of 2.9 V by 2.45 us after EN, but at slow it
did not settle by 3.5 us (the pump at full swing put FB only 28 mV past VREF, inside the boost's
dead band), at fast OUT fell to 2.59 V after the boost, and the block loop's phase margin fell to
58.3 degrees at fast and the offset bench to 6 to 8%, so it was not kept. Figures from the
gate-level control form of the whole pump (``scripts/cosim_deck.py``) and from
``signoff sim ... erramp_ac`` on that commit.

Third attempt (branch not merged, commit 1fe4d40): erramp takes GATE from the ramp floor on (the
soft start's floor signal sets LOCK), so its sink is never used in the regulated mode, and a
bounded slew current of about half the pair's excess is added once one side carries 1.5 times the
other (twice in the push direction), so VDRV rises at about 2 IREF/CM (0.43 V/us at tt). In the
high range at 100 uA OUT came within 2% of 2.9 V by 2.07 us after EN at tt and 2.11 us at fast,
but only by 3.15 us at slow, and peaked at 3.235 / 3.021 / 3.447 V at tt / slow / fast; in the
low range at tt it peaked at 3.376 V and did not settle by 3.5 us. The block rows held, with less
room at fast (margin 60.7 degrees, supply 4.51 uA). In the regulated mode DONE would rise with
LOCK at the floor, so in the low range slice 1 would enter its hold before the ramp had taken its
nodes off the wrong rail, the hazard that DONE guards against; the stress decks were not run with
REG high. Figures from the gate-level control form of the whole pump and one transistor run at tt
(they agree within 8 ns), on that commit's tree.

Not closed. The boost scales with IREF, which is 3.5 times larger at fast than at slow, while the
pump's lag does not, so one bound cannot serve every corner. A slew current that does not scale
with IREF, or a term on FB's rate of change in the boost path only, and a DONE that waits for the
ramp in the low range, are the next things to try. The regulated whole-pump benches stay out of
CI and in ``signoff/pending`` until the start-up settles at every corner in both ranges.

The divider drained both rails at rest
--------------------------------------

With EN held low from power-up, no load and CLK stopped (``rest`` bench, ``signoff sim`` on
commit 22bb60a), OUT rested 450 mV and V2 220 mV under VDD at tt, and 257 mV and 115 mV under it
at fast. At slow both were still falling at 2 ms, 393 mV and 175 mV under VDD. The bleed-down
table had been measured by ``make off`` on commit 79af15e, before the divider joined the top
level, and no CI deck held EN low long enough for the rails to settle.

Cause. The divider's five rhigh units, about 3.2 Mohm from OUT to VSS, stayed connected while the
pump was stopped. At rest they were the only DC path from the rails to ground, so OUT settled
where the string and the two bleeder sections from VDD divide, about VDD x 3.25 / (3.25 + 1.86)
at tt.

Fix. An NMOS at the foot of the string opens while RUN0 is low, and a PMOS then holds FB on VDD.
The four upper units return OUT to VDD beside the bleeder, and FB stays on VDD instead of
following OUT to 3VDD at erramp's input. On the tree of commit 3a3917c the ``rest`` bench puts
OUT 0.5 / 0.3 / 0.1 mV and V2 0.5 / 0.3 / 0.05 mV under VDD at tt / slow / fast. ``make off``
brings OUT within 10 mV of VDD 415 / 556 / 231 us after EN falls, against 731 / 976 / 355 us
before the divider, with the pump's devices within 1.072 / 1.080 / 1.083 x VDD. The foot's
on-resistance moves the divider's ratio by +0.04% (``erramp_offset`` at tt, 8 samples: 0.20 to
1.27% against 0.24 to 1.31%).

A planted fault whose rest run gave no value
--------------------------------------------

CI run 25 (commit 2bd2141) did not count the divider fault (its RUN0 and VDD pins swapped at the
top level) as caught. At tt and fast the ``rest`` bench put OUT 450 and 257 mV under VDD, but at
slow the post step stopped on its settled check, since both rails were still falling at 2 ms, and
signoff takes a run with no value as an error, not a catch.

Cause. The post step failed a run whose rails moved more than 1 mV between the halves of the last
0.5 ms, so an unsettled run printed no offset at all.

Fix. The drift is a figure with its own row (``rest_drift``, at most 1 mV), and the post step
prints the offsets either way. In CI run 26 (commit 78991d0) the fault gave OUT 450 / 393 / 257 mV
under VDD at tt / slow / fast and was caught by ``rest_out``, and the mended circuit's drift was
at most 0.07 mV.
