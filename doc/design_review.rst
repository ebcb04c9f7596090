Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a second reading
later added two cases (S1, S2). Each finding below has its failing case, its severity, the fix
that the design carries, and the run that covers it. Figures quoted as results come from the
named run; "the sign-off run" is the CI sign-off run of commit 3f96648 in a fresh clone.
Everything else is the hand estimate of the review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Start-up from zero at slow under 100 uA. The first crossings step a lagging stage by about
       one VDD, so the cross-coupled devices see 1.6 to 1.9 VDD.
     - high
     - ``softstart`` ramps the drivers' supply VDRV from zero over about 1 us after every release
       of EN (Miller-integrator header), so each crossing moves its nodes by a small step.
     - ``stress`` bench, windows ``first_us`` and ``startup`` at every corner, with the lowest
       flying-node voltage (``flying_min_v``). In the sign-off run the cells peak at 0.98 VDD (tt),
       0.99 VDD (slow) and 0.98 VDD (fast) there. The fast and hot start-up at 1.08 V outside CI is
       not run yet.
   * - R2
     - A parked slice latches one node on its output rail. Restarting it kicks that node one VDD
       above its rail (1.5 to 2.5 V across the switches).
     - high
     - Slice 1 is held in the phase state P1_1 high, P2_1 low and released at the edge where
       slice 0 leaves that state (per-phase latches in ``phasegen``). Every EN release goes
       through the soft start.
     - ``stress`` bench: RNG low and high at 100 uA and 20 uA with RNG in both CLK halves,
       EN pulsed low for 200 ns at no load and at 100 uA, EN raised 20 us into the bleed-down.
       ``benches/blocks/phasegen.sp`` moves RUN1 through every part of the cycle. The
       one-slice cell bench from both parked states is not built yet.
   * - R3
     - EN falls at no load in the high range. V2 steps down by 0.48 VDD and OUT by 0.30 VDD, so
       OUT - V2 reaches 1.15 VDD for about 1.4 us.
     - high
     - A 22 pF V2 reservoir (cap_cmim) makes both rails step by the same fraction.
     - ``stress`` bench: EN low at no load inside P1 (4.61 us) and inside P2 (10.42 us).
   * - R4
     - Flying-node parasitics of 3% of C and switches near 100 ohm give about 51% efficiency.
     - high
     - At most 1% of C on a flying node, the MIM bottom plate (0.5% of C) in the schematic, and
       switches sized for efficiency at typical.
     - ``hi`` bench prints the supply current of drivers, cells, logic and bleeder and the
       reverse charge per edge. The zero-load run and the switch-width sweep are not run yet.
   * - R5
     - The bleed-down to rest takes 0.3 to 0.65 ms, far too long for a CI bench at 0.1 ns steps.
     - high
     - The ``stress`` deck covers the first 20 us after EN falls with a stopped clock and a
       0.5 ns step ceiling. The bleed-down to rest is a make target.
     - ``stress`` bench, window ``bleed``. The off bench (bleed-down to rest) is not built yet.
   * - R6
     - The CPU budget was half the real cost.
     - medium
     - Tight initial states for ``hi`` and ``lo``, a step ceiling in quiet stretches, faults aimed
       at short benches.
     - Every bench prints ``devices`` and ``cpu_s``. The CI wall time is in the README.
   * - R7
     - Steady-state stress is already about 1.05 VDD, leaving 5% for edge overshoot.
     - medium
     - The budget states 1.05 VDD in steady state.
     - ``stress`` bench prints ``ratio_steady`` (2.0 to 2.4 us) apart from the mode changes. In
       the sign-off run it is 1.17 at tt, set by pumped stack nodes of the
       phase generator, while the doubler and tripler stay at 0.98 VDD and the drivers at
       1.05 VDD. Not met; listed under the stress row.
   * - R8
     - A run1 edge from a flip-flop cannot be placed in the tens of picoseconds of the phase
       gap at every corner, so a slice enable would cut a pulse short.
     - medium
     - ``phasegen`` holds a per-phase enable latch that changes only while its phase is low.
       The control only synchronises EN and RNG.
     - ``benches/blocks/phasegen.sp`` at tt, ss and ff: no pulse shorter than 9.6 ns and no
       overlap of P1_1 and P2_1. With the present phase generator the bench reports one
       slice-1 sequence miss at each corner (RUN0 rising 71 ps before P2 at tt is too late for
       the enables, so both slices skip that P2); it is listed in ``signoff/pending``. The
       ``stress`` bench prints the shortest pulse of each phase while run0 is high (9.65 ns at
       slow in the sign-off run). The control's own bench is not built yet.
   * - S1
     - EN pulsed low for 200 ns at no load with the rails up. The parked cells hold one VDD too
       much on one capacitor. As the soft-start swing grows, the latch flips only when the swing
       nears VDD less a threshold, and the flip moves that charge at once.
     - high
     - Not fixed yet. Suggested: discharge OUT to V2 and V2 to VDD before the ramp, and hold
       run0 until both are within a threshold.
     - ``stress`` bench, windows ``pulse_noload`` and ``pulse_load``. In the sign-off run at tt
       the flip shows in the doubler and puts 1.10 VDD across its switches (1.06 at slow and
       fast in the same window), and after the pulse under load a tripler node forward-biases
       its OUT n-well by 0.89 V. The 20 pF VDRV reservoir keeps the flip out of the drivers (see
       ``doc/failures.rst``). Listed under the stress row in ``signoff/pending``.
   * - S2
     - Enabling in the low range sends slice 1 straight to its hold, with C1 still on the wrong
       rail. Leaving the hold then puts nearly 2 VDD across the tripler.
     - high
     - Slice 1 keeps switching until the soft start reports DONE, whatever RUN1 says, and
       only then may it enter the hold.
     - ``stress`` bench: EN raised in the low range 20 us into the bleed-down, then RNG high
       (window ``restart_lo``). In the sign-off run at tt the cells stay at 1.05 VDD there.
