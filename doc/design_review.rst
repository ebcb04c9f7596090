Design review
=============

The plan was reviewed before design work by reading and hand calculation (R1 to R8), a second
reading added two cases (S1, S2), and the first whole-pump circuit was reviewed from its own
netlists and waveforms (R9 to R16). C1 and C2 are the cases that we worked through when the
soft start gained its ramp floor and the rest count was halved, C3 the case of the routed
control netlist, after the review, and C4 the rails at rest once the divider was in. R17 to R21 come from the review of the plan for the
regulated mode and the open rows; the regulated mode's blocks and block benches are built, its whole-pump benches not yet. Each finding below has its failing case, its severity, the
fix that the design carries, and the run that covers it. "CI run 4" is the CI run of commit
bf5ad6f in a fresh clone with the core drawn and extracted, the first with the soft start's
ramp floor and the 8-clock rest count. "CI run 1" is the CI run of commit 99014db, before the
discharge block's power-up capacitors, the ramp floor and the shorter count. "CI run 7" is the
CI run of commit 3c64e25, the first with the routed control netlist, and "CI run 10" that of
commit b158302, the first with the phase generator's keepers and the shortened decks.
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
     - ``softstart`` lifts the drivers' supply VDRV at once to about one NMOS threshold after
       every release of run0 and ramps it from there to VDD in about 0.5 us (Miller-integrator
       header), so each crossing moves its nodes by a small step.
     - ``stress`` bench, windows ``first_us`` and ``startup`` with the pump's own devices apart
       (``ratio_pump_first_us``), and the lowest flying-node voltage. CI run 4: 1.042 / 1.072 /
       1.027 VDD at tt / slow / fast.
       The fast and hot start-up at 1.08 V is in ``doc/crossings.rst``.
   * - R2
     - A parked slice latches one node on its output rail. Restarting it kicks that node one VDD
       above its rail (1.5 to 2.5 V across the switches).
     - high
     - Slice 1 is held in the phase state P1_1 high, P2_1 low and released at the edge where
       slice 0 leaves that state. The hold is a flip-flop loaded as P1 rises. Every EN release
       goes through the discharge and the soft start.
     - ``stress`` bench: RNG low and high at 100 uA and 20 uA in both CLK halves
       (``ratio_pump_range``, 1.042 VDD at tt in CI run 4); ``restart_lo``; the phase generator
       bench (R12). The one-slice cell bench from both parked states is not built.
   * - R3
     - EN falls at no load in the high range. V2 steps down by 0.48 VDD and OUT by 0.30 VDD, so
       OUT - V2 reaches 1.15 VDD for about 1.4 us.
     - high
     - A 22 pF V2 reservoir (cap_cmim) makes both rails step by the same fraction, and the
       discharge block now returns both rails to rest.
     - ``restart_p1`` and ``restart_p2`` (EN low inside P1 and inside P2 at no load) print
       ``out_v2_max_v``, the largest OUT - V2 from the park to the release. CI run 4 at tt:
       1.240 V (1.03 VDD), the running value before the park, with no step above it.
   * - R4
     - Flying-node parasitics of 3% of C and switches near 100 ohm give about 51% efficiency.
     - high
     - At most 1% of C on a flying node and switches sized for efficiency at typical. The drawn
       core gives 53 to 63 fF of wiring on each flying node and about 100 fF on each bottom plate.
     - ``hi`` bench on the extracted core, with the supply current by block and the reverse
       charge per edge. CI run 4 at tt: 65.3%, 0.527 mW, drivers 314 uA. The zero-load run and
       the switch-width sweep are not run.
   * - R5
     - The bleed-down to rest takes 0.3 to 0.65 ms, far too long for a CI bench at 0.1 ns steps.
     - high
     - The discharge block returns the rails to within about 0.5 V of rest in about 0.3 us while
       run0 is low. The bleeders alone, for the case where the block is off, are left to the off
       bench.
     - ``out_v2_rest_v`` and ``v2_vdd_rest_v`` at each release (0.47 V and 0.44 V at tt after
       the power-down of the ``stress`` bench, CI run 4). ``make off`` runs the bleed-down with
       the clock stopped to 2 ms: OUT within 10 mV of VDD after 731 / 976 / 355 us at tt / slow /
       fast, pump devices at most 1.083 VDD (commit 79af15e; 731 / 977 / 363 us on commit 97adc90).
   * - R6
     - The CPU budget was half the real cost.
     - medium
     - Tight initial states, a 0.5 ns ceiling in the stress decks, stress events in separate
       decks side by side, faults aimed at short benches.
     - Every bench prints ``devices`` and ``cpu_s``, and CI prints each configuration's wall and
       CPU time and its own total. CI run 10 (commit b158302): 1538 s of wall time and 169.3 CPU
       minutes on 8 cores; CI run 19 (commit 5506def), with the restart decks cut short: 1406 s and
       152.0 CPU minutes (README).
   * - R7
     - Steady-state stress is already about 1.05 VDD, leaving 5% for edge overshoot.
     - medium
     - The budget states 1.05 VDD in steady state.
     - ``stress`` bench, ``ratio_pump_steady``: 1.042 VDD at tt in CI run 4. The logic's
       figure in the same window is 1.187, from the control's flip-flops and the phase
       generator's stack nodes.
   * - R8
     - A run1 edge from a flip-flop cannot be placed in the tens of picoseconds of the phase
       gap at every corner, so a slice enable would cut a pulse short.
     - medium
     - ``phasegen`` holds a per-phase enable latch that changes only while its phase is low.
     - The phase generator bench (R12).
   * - S1
     - EN pulsed low for 200 ns at no load with the rails up. The parked cells hold one VDD too
       much on one capacitor, and the latch flip part-way up the ramp moves that charge at once.
     - high
     - The discharge block and the 8-clock rest count (R10).
     - ``restart_p1``, ``restart_p2``: pump devices at 1.074 VDD at tt, at most 1.084 at any
       corner, in CI run 4.
   * - S2
     - Enabling in the low range sends slice 1 straight to its hold, with C1 still on the wrong
       rail. Leaving the hold then puts nearly 2 VDD across the tripler.
     - high
     - Slice 1 keeps switching until the soft start reports DONE, whatever RUN1 says.
     - ``restart_bleed`` (EN raised in the low range while the rails return, then RNG high):
       pump devices at 1.074 VDD at tt (CI run 4).
   * - R9
     - The drivers' input stages sat on VDRV, so once the soft start pulled VDRV to zero every
       bottom plate floated between -0.25 V and 0.7 V, and a driver PMOS forward-biased its
       n-well by 0.59 V at each park.
     - high
     - The input stage of every driver is on VDD, so the output NMOS holds its plate at VSS
       while VDRV is zero.
     - Every stress deck prints ``plate_parked_v``, the highest plate from 20 ns after each EN
       fall until EN rises: at most 0.028 V in CI run 4 at every corner run.
   * - R10
     - A restart with the rails up: under 100 uA the ramp lets the load pull OUT 0.5 V under V2
       (0.89 V forward bias into the OUT n-well), and at no load a parked latch flips part-way up
       the ramp (1.10 VDD on the doubler).
     - high
     - ``discharge`` closes PMOS paths from OUT to V2 and from V2 to VDD (V2's twice as wide)
       while run0 is low, their gates driven by doubler-style latches on the rails, and the
       control holds run0 low for 8 clocks after EN rises. The soft start lifts VDRV at once
       to about one NMOS threshold before its ramp.
     - The restart decks at every corner, with rows of the project's own on the pump's devices
       (at most 1.1 VDD) and on the forward bias (at most 0.5 V). The no-load restarts and the
       low-range restart meet both (CI run 4: pump at most 1.084 VDD, forward bias 0.32 to
       0.47 V). After a 200 ns pulse under 100 uA the forward bias is not met (0.56 / 0.95 /
       0.57 V at tt / slow / fast in CI run 4, 0.88 V at tt in CI run 1): while the pump
       rests the load draws on OUT alone, the parked flying nodes forward-bias the OUT n-well,
       and the first edges push their charge into OUT through the junctions. See
       ``doc/failures.rst`` and ``signoff/pending``. CI run 13 (commit 7b54df8, the discharge
       wells on the higher rail and the OUT latch held in the park): 0.58 / 0.95 / 0.39 V from
       P1 and 0.57 / 0.95 / 0.35 V from P2, met at fast only, and 0.88 / 0.95 / 0.73 V after 2 us
       parked under 100 uA; the start-up from zero under 100 uA 0.44 / 0.47 / 0.36 V, met.
   * - R11
     - The falling plate led the rising one by about 150 ps, and about 0.8 pC per edge flowed
       back out of OUT and out of V2.
     - medium
     - The non-overlap latch is replaced by two matched paths pulled into step by weak
       cross-coupled pairs, so the plates cross at mid-swing (the rising plate leads by 8 to
       31 ps).
     - ``hi`` bench, ``qrev_fc_per_edge`` and ``eff_pct``. CI run 4 on the extracted core: 221
       fC per edge and 65.3% at tt, against 814 fC and 63.4% before. The 70% stretch is met on
       the schematic core without wire estimates (73.9%) and missed on the extracted core.
   * - R12
     - run0 and run1 change about 0.2 ns after CLK, inside the phase transition, and the phase
       generator's bench placed RUN at four offsets only.
     - medium
     - The bench finds each enable latch's decision point by bisection to 1 ps at every corner
       and checks the pulses 1 ps before, at and after it, in CI.
     - ``phasegen`` bench, rows ``phase_shortest``, ``phase_overlap`` and ``phase_misses`` on
       every decision except RUN0 rising. CI run 4: 9.986 to 9.999 ns, 15 to 30 ps and no miss.
       CI run 7, with the routed control (C3): 9.986 to 10.007 ns, 15 to 34 ps and no miss.
       The RUN0-rising decision (138 ps at tt, 209 ps at slow, 115 ps at fast, where the
       control's release lands) can shorten the first pulse to 9.24 ns or let slice 1 skip its
       first P2 (CI run 4). That is shown harmless: both outcomes leave a slice with both plates
       low for part of a period, which is the parked state that the release starts from, and
       no pulse overlaps its complement. Since the ramp floor (R10) VDRV reaches about 0.57 V
       within 20 ns of RUN0 at tt, so the first pulses move the plates by up to that much.
   * - R13
     - CI time, with the stress deck as the critical path while five cores idle.
     - medium
     - Stress events as separate decks side by side, and both configurations in parallel.
     - CI wall time and each configuration's wall and CPU time, printed by ``.ci/run`` and
       recorded in the README. CI run 4 took 45 minutes and a run of commit 6b32bf2 took 2890 s
       and 292 CPU minutes. The decks now run only as long as their figures need
       (``doc/failures.rst``, CI past its CPU budget), and CI run 10 (commit b158302) took 1538 s and
       169.3 CPU minutes, CI run 19 (commit 5506def) 1406 s and 152.0 CPU minutes.
   * - R14
     - A pump parked under load forward-biases its p+ into the OUT n-well once OUT falls under V2.
     - medium
     - None in the circuit beyond the return to rest. The layout rings each OUT n-well with
       substrate tie columns and keeps every N+ area within 4.9 um of a tie.
     - ``park_load`` holds EN low for 2 us under 100 uA, with CLK stopped for 1.5 us of it, and prints ``forward_park_v`` apart
       (0.84 / 0.93 / 0.65 V at tt / slow / fast, CI run 4) and the summed junction current of
       the PMOS in the OUT and V2 n-wells over the parked stretch (OUT's 35.5 uA at peak and
       18.0 uA on average at tt, ``make stress STRESS=park_load`` on commit cc9a921).
   * - R15
     - A restart at the phase that the parked latches agree with fails in the low range.
     - medium
     - The option was dropped.
     - ``restart_p1``, ``restart_p2``, ``restart_lo``.
   * - R16
     - Returning OUT before V2 lifts V2 to about 2.16 VDD.
     - medium
     - V2's discharge switch is twice OUT's, and both close together on run0.
     - Every deck prints ``v2_vdd_max_v`` from each EN fall to the release: 1.184 V at tt in
       CI run 4, the running value before the park, with no lift above it.
   * - C1
     - The ramp floor lifts VDRV to about 0.57 V within 20 ns of a release, so the first
       crossings after a start from zero step each lagging stage by that much at once, where
       the ramp used to start from zero.
     - medium
     - None needed at the measured figures. The step is about half a VDD, against the
       one-VDD steps of R1.
     - ``stress`` bench, ``ratio_pump_first_us``: 1.042 / 1.072 / 1.027 VDD at tt / slow /
       fast in CI run 4, with the rise at 0.86 / 1.26 / 0.65 us. The crossing corners are in
       ``doc/crossings.rst``.
   * - C2
     - With 8 clocks of rest after EN rises instead of 16, a very short EN pulse leaves less
       time for the return before the ramp. After a 200 ns pulse the rails sit about 0.56 V
       from rest at the release, against 0.52 V before.
     - medium
     - None. The return does most of its work in the first 100 ns after the park, and the
       remaining difference closes only slowly (subthreshold), so more count buys little.
       The restart decks pulse EN for 200 ns only; a shorter pulse is not run.
     - ``restart_p1``, ``restart_p2``, ``restart_bleed`` at every corner: pump devices at
       most 1.084 VDD in CI run 4, ``out_v2_rest_v`` 0.44 to 0.62 V.

   * - C3
     - The whole-pump benches take the control's routed netlist, whose port buffers and clock
       tree make run0 and run1 arrive about 411 ps after CLK rises at tt instead of 209 ps, and
       add 48 devices to every stress deck.
     - medium
     - The phase generator bench's single runs use the new arrival. Its bisected decision
       points do not depend on it.
     - ``phasegen`` rows in CI run 7 (R12). The stress row before and after, ``make stress
       CORNER=tt``: 1.331 (CI run 6, plain synthesis) and 1.319 VDD (the tree of commit ad61832), the
       pump's devices 1.0740 and 1.0739, forward bias 0.4595 and 0.4593 V.
   * - C4
     - With EN low the divider's string to VSS held OUT 0.45 V under VDD at tt.
     - medium
     - The foot opens and FB is held on VDD while RUN0 is low.
     - ``rest_out`` and ``rest_v2`` at every corner, CI run 26 (commit 78991d0).

   * - R17
     - VREF at 0.55 V at slow leaves an input pair fed from VDD about 0.1 V of headroom for its
       tail, so it must run in deep weak inversion with a large W/L whose gate capacitance puts
       a pole inside the loop's band.
     - high
     - The input stage is chosen for that corner: a wide NMOS pair in weak inversion, or a pair
       fed from V2 with its devices kept within 1.1 VDD. Regulation rows at slow and at fast-hot
       1.08 V with VREF at 0.55 and 0.60 V.
     - A wide NMOS pair (W/L 20, 20 um2 each) in weak inversion: ``erramp_ac`` at slow (VREF
       0.58 V) holds the loop with 69.2 dB and 63.8 degrees, and ``erramp_start`` starts the
       reference in 30 ns at slow (CI runs 21 and 22). Still to be covered: ``reg`` at
       slow with VREF 0.55 V and the regulated matrix's crossings, which are not built.
   * - R18
     - One tail current cannot set both the soft-start ramp and the loop: at the ramp's 1.5 uA
       the loop crosses near 1.8 MHz, above the low range's pump pole, with about 13 degrees of
       margin.
     - high
     - The soft start keeps its own sink on GATE until FB first reaches VREF, and the error
       amplifier's transconductance and compensation are set for the loop alone.
     - ``erramp_ac`` (block loop crossover 406 to 779 kHz, margin 61.5 to 69.5 degrees at the
       three corners, CI runs 21 and 22). The hand-over at FB = VREF does not work in the whole pump: at
       tt under 100 uA VDRV has reached 1.18 V by the time FB reaches VREF and OUT peaks at
       3.417 V (``doc/failures.rst``, The regulated start-up hands over after the ramp has
       ended), so the fix needs another start-up. Still to be covered: ``reg`` in both ranges
       and the rise row with REG high, not built.
   * - R19
     - The pump's pole falls with the plate swing: regulated at 2.9 V the tripler's NMOS have
       little overdrive, so a model fitted at full swing misplaces the lowest pole.
     - high
     - R2 and R3 are fitted at each corner's regulated swing, and the crossover is placed under
       a third of the lowest pole.
     - Partly run: a planning probe at slow with VDRV held at 0.92 V (whole pump, extracted
       core) gave R_out 1.9 kohm in the high range and 3.45 kohm in the low range, a rise of
       about 25% over full swing. Still to be covered: the model's block runs at the regulated
       swing and ``reg``'s overshoot and ring count at slow in the low range.
   * - R20
     - Unity-gain feedback from VDRV to FB would force VDRV to VREF, under the ramp floor at
       slow, so the planned amplifier bench had no valid operating point, and the load step ran
       in the high range only.
     - high
     - ``erramp_ac`` feeds back through a transistor-level rhigh divider that puts VDRV at each
       corner's regulated value, and the loop's margin comes from the model's averaged loop gain
       and from ``reg``'s load steps in both ranges.
     - ``erramp_ac`` at every corner in CI runs 21 and 22: the rhigh divider puts VDRV at 0.864 /
       0.923 / 0.808 V at tt / slow / fast, DC gain 74.5 / 69.2 / 61.0 dB and margin 69.5 /
       63.8 / 61.5 degrees, the worse of full and light load. Still to be covered: ``reg``'s
       load steps in both ranges, not built.
   * - R21
     - The regulated benches would double CI time unless the open-loop group shrinks first.
     - medium
     - One chained regulated deck per corner and range, the REG-high stress limited to a
       start-up and one restart, the offset's mismatch on a block bench, the full matrix as a
       make target, and the open-loop group shrunk first.
     - The open-loop group, first: CI run 19 (commit 5506def) took 1406 s and 152.0 CPU minutes
       on 8 cores, against 2890 s and 292 CPU minutes before (CI run 10, commit b158302: 1538 s
       and 169.3). erramp's 58 devices, evaluated in every whole-pump bench while it is off, and
       its block benches took that to 176.5 CPU minutes and 1614 s in CI run 22 (commit 9bb46fc,
       quiet host), 23.5 CPU minutes under the budget. The offset's mismatch runs on a block bench (``erramp_offset``).
       The chained ``reg`` decks (13 and 16 us) would take about 3 CPU hours with the control
       as transistors; its gate-level netlist under Icarus halves that (README, Regulated mode).
       Still to be covered: the regulated whole-pump benches, not in CI.

Mismatch
--------

The 8-sample mismatch run covers the ripple in the high range (``ripple_mismatch``). The
restart decks run without mismatch samples, and none of their outcomes is decided by a race
between the two nodes of a latch. A parked cell keeps the state of the phase in which EN fell:
in CI run 4 at tt, ``restart_p1`` parked A and C of both slices on their output rails and
``restart_p2`` parked B and D, so the two decks run both states of every cell at every corner.
The discharge block's gate latches are thrown by complementary kicks through their coupling
capacitors, each about two thirds of VDD, and come up open at power-up through their 5 fF capacitors to their
own rails. How small a mismatch it would take to overturn that power-up state was not run.
