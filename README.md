# ledrail

ledrail is a charge pump IP for IHP SG13G2 that triples the 1.2 V core supply into a 3.3 V-class
bias rail, at least 2.8 V at 100 uA, using sg13_lv devices only. Two cross-coupled stages are
stacked: a doubler lifts VDD to an internal 2VDD rail (V2), and a tripler of the same form sits on
V2 and lifts it by one more VDD to OUT. Every flying capacitor's bottom plate swings 0 to VDD, so
no gate oxide or channel sees more than one supply in steady state. A soft start ramps the drivers'
supply after every enable, and while the pump is stopped a discharge block and a bleeder return OUT
and V2 to rest at VDD, so that every enable starts from rest. The pump runs at 50 MHz, and the core is built as
two equal slices, so RNG selects one slice (low range, 20 uA) or both (high range, 100 uA). With
REG low the pump runs open loop. With REG high an error amplifier compares OUT/5 with VREF and sets
the drivers' supply through the soft start's header, so that OUT is held at 5 x VREF by the plate
swing; its whole-pump benches are not in CI yet (Regulated mode, below).

```
 CLK --100R--> ctrl --run0,run1--> phasegen --P1_0 P2_0 P1_1 P2_1--> 8 drivers --> bottom plates (0..VDRV)
 EN  -------> ctrl        run0 --> softstart --VDRV, DONE --> phasegen
 RNG -------> ctrl                    ^ GATE, LOCK
 REG ------------------------------> erramp <-- FB <-- divider (OUT/5) <-- OUT
 VREF -----------------------------> erramp

 VDD --> doubler x2 (A, B: 9 pF per slice) --> V2 (22 pF) --> core: tripler x2 (C, D: 9 pF per slice) --> OUT (40 pF)
  |                                            |                                                         |
  +------------------ 1 Mohm ----------------- V2 ----------------------- 1 Mohm -----------------------+ bleeder
  +-------------- discharge (run0 low) -------- V2 ------------------ discharge (run0 low) ----------------+
```

## Pins and blocks

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | core supply, 1.08 to 1.32 V |
| VSS | ground | ground and p-substrate |
| CLK | input | 50 MHz clock, 0 to VDD, must run while EN is high |
| EN | input | high runs the pump through the soft start; low stops it at once and parks every driver low |
| RNG | input | high runs both slices (100 uA); low runs slice 0 and holds slice 1 in the P1 state (20 uA) |
| REG | input | low: open loop; high: OUT regulated to 5 x VREF |
| VREF | input | reference from the die, 0.58 V nominal (0.55 to 0.60 V), high impedance; ignored while REG is low |
| OUT | output | 3VDD rail, at least 2.8 V |

EN must stay low until VDD is inside its range. EN, RNG and REG are asynchronous to CLK, and REG
may change only while EN is low.

| Block | File | Ports |
|---|---|---|
| ledrail_ctrl | `rtl/ledrail_ctrl.sv` | clk en rng run0 run1 |
| phasegen | `spice/phasegen.sp` | CLK RUN0 RUN1 DONE P1_0 P2_0 P1_1 P2_1 VDD VSS |
| softstart | `spice/softstart.sp` | RUN0 LOCK VDRV DONE GATE VDD VSS |
| erramp | `spice/erramp.sp` | FB VREF REG RUN0 GATE LOCK VDD VSS |
| divider | `spice/divider.sp` | OUT FB RUN0 VDD VSS |
| driver | `spice/driver.sp` | IN OUT VDRV VDD VSS |
| doubler | `spice/doubler.sp` | A B V2 VDD VSS |
| tripler | `spice/tripler.sp` | C D OUT V2 VSS |
| core | `spice/core.sp` | P1_0 P2_0 P1_1 P2_1 OUT V2 VDRV VDD VSS |
| bleeder | `spice/bleeder.sp` | OUT V2 VDD VSS |
| discharge | `spice/discharge.sp` | RUN0 OUT V2 VDD VSS |
| ledrail | `spice/ledrail.sp` | CLK EN RNG REG VREF OUT VDD VSS |

The control holds run0 low for 8 clocks after EN rises. After the 200 ns or more that EN is
low and those 8 clocks, the discharge block has brought OUT to within 0.44 to 0.62 V of V2 and V2
to within 0.41 to 0.60 V of VDD (restart decks at no load and 20 uA, CI run 26), and the count
keeps short the time that a load draws on OUT alone. Held low for longer, both rails come to rest
within 1 mV of VDD (rest bench, below). The soft start lifts VDRV at once to about one NMOS
threshold, where the cells begin to deliver, and ramps it from there to VDD in about 0.5 us. It
reports DONE once its ramp has finished. Until then slice 1 keeps
switching whatever RNG says, so it never enters its hold with a node on the wrong rail. The top level
carries a 22 pF V2 reservoir, a 40 pF output capacitor and a 20 pF VDRV reservoir, and one
small wire resistance in each supply and rail branch, which the testbenches use to split the
supply current by block.

## Results

The figures come from CI run 26: `.ci/run` in a fresh clone of commit 78991d0 on 2026-12-26, with
an empty HOME, the core drawn, extracted by signoff and simulated in place of its schematic in
every whole-pump bench, and the control logic as the transistors of its routed netlist. Both of its
sign-off runs ended `SIGNOFF OPEN`, with only the rows of `signoff/pending` failed. It is the first
run with the divider's foot switch, which opens the divider while RUN0 is low. Of the figures that
this table gave before from CI run 22 (commit 9bb46fc), only the pump's devices at slow (1.081 to
1.084 against 1.082 to 1.086) and erramp_offset_pct (0.20 to 1.27% against 0.24 to 1.31%, the
foot's on-resistance moving the divider's ratio by +0.04%) changed in the digits shown, and the
ripple with mismatch is now given to two decimals. The divider's 1.1 uA from OUT
while the pump runs costs 1.3 mV of output and 0.46 points of efficiency at tt against CI run 19
(3.4344 V and 64.00% against 3.4357 V and 64.46%), and the model, which does not carry that load,
moved from 0.19% to 0.23%. Corners are
tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, res wcs, cap bcs) and fast (ff, 1.32 V, 125 C, res
bcs, cap wcs). A row marked at 1.08 V runs each corner at VDD 1.08 V. Every figure is on the
transistors with the extracted core and the other analog blocks as schematics, except the
model's, which say so.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| vout_typ, output at 100 uA, high range | at least 2.8 V | 3.434 V | | | met |
| vout_hi, output at 100 uA, high range, 1.08 V | at least 2.8 V | 3.069 V | 3.056 V | 3.078 V | met |
| vout_hi of `signoff/core.toml`, the same row in the drawn core's configuration | at least 2.8 V | 3.069 V | 3.056 V | 3.078 V | open until the doubler stage is drawn (`signoff/pending`) |
| vout_lo, output at 20 uA, low range, 1.08 V | at least 2.8 V | 3.151 V | 3.148 V | 3.150 V | met |
| stress, worst \|Vgs\|, \|Vgd\|, \|Vds\| over VDD, all devices | at most 1.1 | 1.319 | 1.412 | 1.204 | pending, set by the kit's flip-flop |
| ripple_hi, 100 uA | at most 40 mV | 7.1 mV | 6.4 mV | 8.0 mV | met |
| ripple_lo, 20 uA | at most 40 mV | 1.9 mV | 1.6 mV | 2.5 mV | met |
| ripple_mismatch, 8 fixed-seed samples | at most 40 mV | 6.97 to 7.24 mV | | | met |
| rise, zero to 90% under 100 uA | at most 3 us | 0.88 us | 1.27 us | 0.66 us | met |
| efficiency at 100 uA | at least 60% | 64.0% | | | met |
| power, supply at 100 uA | at most 1.0 mW | 0.537 mW | | | met |
| model, model output against the transistors at 100 uA | at most 3% | 0.23% | 0.23% | 0.26% | met |
| ctrl_bench, failed checks of the control's testbench | 0 | 0 | | | met |
| ctrl_reset, outputs unknown after EN | 0 | 0 | | | met |
| ctrl_setup, ctrl_hold, routed control, slow and fast Liberty corners, 5% derate | at least 0 ns | 9.154 ns, 0.123 ns | | | met |
| ctrl_route, detailed-route violations | 0 | 0 | | | met |
| efficiency_stretch | at least 70% | 64.0% | | | stretch, missed |
| ripple_stretch | at most 20 mV | 7.1 mV | | | stretch, met |

Rows of the project's own:

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| phase_shortest, shortest phase pulse around every decision point but RUN0 rising | at least 9.5 ns | 10.009 ns | 9.998 ns | 9.986 ns | met |
| phase_overlap | at most 50 ps | 17.1 ps | 32.7 ps | 14.5 ps | met |
| phase_misses | 0 | 0 | 0 | 0 | met |
| pump_stress (pump devices over VDD), start-up, range and power-down deck | at most 1.1 | 1.071 | 1.083 | 1.084 | met |
| pump_*, restart and park decks | at most 1.1 | 1.072 | 1.081 to 1.084 | 1.073 to 1.084 | met |
| phase_stress and phase_* (phase generator devices over VDD), every stress, restart and park deck | at most 1.1 | 1.055 | 1.081 to 1.087 | 1.051 to 1.053 | met |
| forward_*, no-load restarts, EN raised during the return, low-range restart | at most 0.5 V | 0.35 to 0.44 V | 0.43 to 0.46 V | 0.24 to 0.36 V | met |
| forward_stress, start-up from zero under 100 uA | at most 0.5 V | 0.44 V | 0.47 V | 0.36 V | met |
| forward_restart_load_p1, p2, 200 ns EN pulse under 100 uA | at most 0.5 V | 0.59 to 0.60 V | 0.95 V | 0.35 to 0.39 V | out of reach at tt and slow, pending |
| forward_park_load, the restart after 2 us parked under 100 uA | at most 0.5 V | 0.88 V | 0.95 V | 0.72 V | out of reach, pending |
| rest_out, OUT less VDD with EN held low 2 ms from power-up, no load, CLK stopped | within 50 mV | -0.52 mV | -0.26 mV | -0.10 mV | met |
| rest_v2, V2 less VDD in the same run | within 50 mV | -0.51 mV | -0.35 mV | -0.05 mV | met |
| rest_drift, larger move of OUT or V2 between the halves of that run's last 0.5 ms | at most 1 mV | 0.05 mV | 0.07 mV | 0.00 mV | met |
| layout rules (LU.b, wide-metal spacing) on the drawn core | 0 violations | 0 | | | met |
| erramp_gain_db, DC gain FB to VDRV with the soft start's header, the worse of full and light load | at least 60 dB | 74.5 dB | 69.2 dB | 61.0 dB | met |
| erramp_pm_deg, phase margin of the block loop, VDRV fed back through a rhigh divider | at least 60 degrees | 69.5 | 63.8 | 61.5 | met |
| erramp_iref_ua, reference current | 0.1 to 0.6 uA | 0.217 uA | 0.133 uA | 0.449 uA | met |
| erramp_start_ns, reference start from RUN0's rise | at most 200 ns | 0.8 ns | 30.0 ns | 0.6 ns | met |
| erramp_supply_ua, supply while enabled | at most 5 uA | 1.81 uA | 1.41 uA | 3.33 uA | met |
| erramp_offset_pct, OUT-referred error, 8 fixed-seed samples | within 2% | 0.20 to 1.27% | | | met |
| reg_error_pct, reg_ripple_mv, reg_droop_mv, reg_overshoot_pct, reg_recover_us | 2%, 40 mV, 150 mV, 10%, 10 us | | | | not built, pending |

The phase generator's devices came within 1.1 x VDD in this landing (1.215 x VDD at tt before,
`doc/failures.rst`). The locked stress row is set by the control's kit flip-flop, which `make
kitcells` shows above 1.1 x VDD on its own at every corner, so no control built from the kit's
cells can meet it (`doc/failures.rst`, Stack nodes in the logic pumped below VSS). The forward
bias after a restart or a park under load comes from the tripler's output PMOS, whose n-wells
the specification ties to OUT. Three recorded attempts did not bring it under 0.5 V, so those
rows carry their records (`doc/attempts/`) and stand as out of reach. The start-up row is met
since the discharge block's wells follow the higher of their rails and one NMOS holds its OUT
latch in the park under load (fifth attempt, `doc/failures.rst`); the fourth attempt, the wells
alone, overstressed that latch (CI run 9, below).

The planted faults are caught in CI runs 21 and 22, as they were in CI run 14 (commit
766bf4b): the doubler's n-wells on VDD by vout_hi, the rest count that no longer waits for the
synchroniser (`tests/faults/rest_count_ungated.patch`) by ctrl_bench, the predriver drawn with 1.3
um channels (`tests/faults/predriver_long_channel.patch`) by efficiency, and the drawn core's
supply rails too close (`tests/faults/in_rails_close.patch`) by DRC. erramp's input pair with FB
and VREF swapped (`tests/faults/erramp_pair_swapped.patch`) is caught by erramp_pm_deg in CI runs
21 and 22: the block loop then finds no locked operating point at tt and slow and no loop crossover at
fast, so the bench gives no margin at any corner. The divider's RUN0 and VDD pins swapped at the
top level (`tests/faults/divider_pins_swapped.patch`), which keeps its foot closed while the pump is
stopped, is caught by rest_out in CI run 26: OUT rests 450 / 393 / 257 mV under VDD at tt / slow /
fast, and at slow it is still falling at 2 ms. Every other fault is caught in CI run 26 as well. The predriver fault also moves the model: its
doubler loss grows from 0.019 to 0.046 of f C VDD (`make model CORNER=tt` on a patched copy of
commit ad61832: efficiency 56.2%, OUT 3.404 V). A slip tried first for the model fault, the
doubler's selector PMOS at 0.8 um instead of 8 um, tripled the model's R2 (612 to 1879 ohm at tt)
and took OUT to 3.338 V and the efficiency to 64.7% at tt, so no row caught it. CI run 13 missed
the predriver fault: its `hi` run at tt was judged not settled, by 6 uV over the 1 mV bound, and
gave no efficiency. The steady benches now run on to 1 us when OUT has not settled by 0.6 us
(`doc/failures.rst`, A fault run judged unsettled).

### CI time

| Run | Commit | Wall time | CPU time |
|---|---|---|---|
| a fresh clone before this landing | 6b32bf2 | 2890 s | 292 min |
| CI run 9, `SIGNOFF FAIL` (pump_park_load at slow, 1.105 x VDD) | 804bac7 | 1834 s | 196.7 min |
| CI run 10 | b158302 | 1538 s (core 157 s, ledrail 1486 s) | 169.3 min |
| CI run 11 | fcf5d56 | 1674 s (core 164 s, ledrail 1619 s) | 181.4 min |
| CI run 12, documents only changed since CI run 11 | ba1147d | 1653 s (core 182 s, ledrail 1589 s) | 181.2 min |
| CI run 13, `SIGNOFF FAIL` (faults: the predriver fault's run judged not settled) | 7b54df8 | 1553 s (core 165 s, ledrail 1501 s) | 171.2 min |
| CI run 14 | 766bf4b | 1508 s (core 162 s, ledrail 1454 s) | 164.5 min |
| CI run 15, documents only changed since CI run 14 | b6ab52e | 1581 s (core 142 s, ledrail 1533 s) | 177.9 min |
| CI run 16, past both budgets on a host that ran the same decks 25 to 50% slower | e8b9f86 | 2174 s (core 210 s, ledrail 2106 s) | 206.9 min |
| CI run 17, the same commit, past the wall budget | e8b9f86 | 1934 s (core 214 s, ledrail 1850 s) | 196.0 min |
| CI run 18, documents only changed since CI run 17 | 4a1b102 | 1583 s (core 181 s, ledrail 1504 s) | 173.0 min |
| CI run 19, the restart decks cut short | 5506def | 1406 s (core 159 s, ledrail 1346 s) | 152.0 min |
| CI run 20, `SIGNOFF FAIL` (pump_* rows: erramp's enable stack node), two other simulations beside it | f179fac | 1807 s (core 185 s, ledrail 1751 s) | 178.8 min |
| CI run 21, erramp's enable mended, two other simulations beside it | 8cc390d | 1756 s (core 186 s, ledrail 1703 s) | 173.5 min |
| CI run 22, documents only changed since CI run 21 | 9bb46fc | 1614 s (core 180 s, ledrail 1559 s) | 176.5 min |
| CI run 23, documents and the stress map's classes only changed since CI run 22 | 5118d62 | 1569 s (core 178 s, ledrail 1510 s) | 173.3 min |
| CI run 24, the settled-window check shared by the regulated figures | a9e9b5d | 1619 s (core 176 s, ledrail 1560 s) | 175.8 min |
| CI run 25, `SIGNOFF FAIL` (lock: the locked stress row's records not yet copied; faults: the divider fault's rest run at slow gave no value) | 2bd2141 | 2527 s (core 255 s, ledrail 2441 s) | 254.3 min |
| CI run 26, past both budgets on a slower host (below) | 78991d0 | 2916 s (core 281 s, ledrail 2831 s) | 300.3 min |

CI runs 9 to 19 used 8 cores with no other simulation beside them, and runs 20 and 21 had two
ngspice runs of the regulated start-up beside them for most of their time. Runs 10 to 12 gave the
same row values to every digit that signoff prints, and so did runs 13 to 18 with each other. At
165 to 181 CPU minutes a 2-core machine needs about 83 to 91 minutes, and at run 19's 152 about 76.
Runs 16 and 17 (real 36 min 14 s and 32 min 14 s, user 205 min 28 s and 194 min 44 s from `time`)
missed the 30-minute budget and run 16 the 200-minute one as well, with the same decks as run 15:
the `hi` bench at tt took 180 s of CPU in run 16 against 123 s in run 15, and in run 17 the host
took back about 10% of the 8 cores (steal time in /proc/stat over the run). Run 18 (real 26 min 23
s, user 171 min 51 s), with about 2% steal, was back within both. Run 19 cut the restart decks to
0.4 us after the release and the bleed restart and the low-range restart by 0.2 us each (below),
and took real 23 min 26 s, user 150 min 58 s, sys 1 min 1 s, with 0.3% steal: 48 CPU minutes and
6.6 minutes of wall time under the budgets on a quiet host, so a host 25% slower than this one
still lands inside both. From run 20 on every whole-pump bench also carries erramp's 58 devices
(617 in all against 559), which are evaluated while it is off, so the same decks cost about 10%
more: run 22, on a quiet host (0.3% steal), took real 26 min 54 s, user 175 min 30 s, sys 1 min 0
s, which leaves 23.5 CPU minutes and 3.1 minutes of wall time under the budgets. Run 23 took real
26 min 9 s and user 172 min 17 s, and run 24, the last before this landing, real 26 min 59 s and
user 174 min 46 s, both with the same row values (0.3% steal). The regulated whole-pump benches do
not fit in that room with the control as transistors (Regulated mode, below).

Runs 25 and 26 went past both budgets (real 42 min 6 s and 48 min 36 s, user 252 min 48 s and 298
min 38 s, under 0.1% steal) on a host that runs the same decks far more slowly with every core
busy: the `hi` deck at tt took 197 s of CPU in run 25 and 236 s in run 26, against 123 s in run 15.
The landing's own change costs little. Run side by side on this host (`signoff sim`, two or four
decks at once), commit 159af3e and the tree of this landing took 151.5 and 146.7 s for `hi` at
tt, 145.4 and 135.0 s for `hi` at tt and 1.08 V, 160.6 and 166.6 s for `restart_p1` at tt and
495 and 515 s for `startup` at tt, with the same figures, and the rest bench adds about 6 s a
corner and its fault as much again. Bringing CI back inside both budgets on a host like this one
needs the levers that the plan names for the regulated benches (the control at gate level in the
decks that read no control figure, a looser tolerance where no stress is read); they are not in
this landing. The CPU time is the
user and system time of every process that `.ci/run` started, which it prints at the end, and each
configuration's log ends with its own wall and CPU time. The benches now run only as long as their
figures need: the restart decks stop about 0.4 us after the release, the parked-under-load deck
stops CLK while it is parked, the steady benches start from a settled state and are judged over 0.2
to 0.6 us (a run that has not settled by then runs on, once, to 1 us and is judged over 0.6 to 1.0
us), the start-up bench runs 3 us at a 0.5 ns ceiling, and the whole-pump decks use the KLU solver
(`doc/failures.rst`, CI past its CPU budget). The control's 324 transistors are still most of every
whole-pump bench's cost.

The datasheet, `doc/datasheet.rst`, gives both ranges, output against load with the model beside
the transistors, start-up, ripple, efficiency, the bleed-down, the parked-under-load behaviour,
the restarts, the stress map of each device class and the area, each figure with its run. The
behavioural model is `ledrail/model.py`, fitted by `ledrail/model_runs.py` from block runs of
the doubler stage and the core. The drawn core is 226.985 um by 134.585 um (0.0306 mm2), DRC clean
in the kit's deck and matched by LVS (34 devices, 9 ports).

![Core layout](doc/core_layout.png)

The whole pump has 619 MOS devices (the `devices` figure of every whole-pump bench in CI run 26),
of which 324 are the control's routed netlist. `signoff/pending`,
`doc/design_review.rst` and `doc/failures.rst` give the causes of every open row. The crossing
corners are in `doc/crossings.rst`, from `make crossings` on commit 5051605, before the routed
control.

Only `SIGNOFF PASS` is a sign-off. While a row or part stands in `signoff/pending` the last line
of the sign-off run is `SIGNOFF OPEN`, and no release is cut.

## Regulated mode

With REG high, erramp compares FB, OUT divided by five in `spice/divider.sp` (five rhigh units of
about 650 kohm, 0.9 uA at 2.9 V), with VREF and steers the soft start's GATE. While RUN0 is low the
divider's foot is open and FB is held on VDD, so the string never drains the rails to VSS at rest
and FB never follows OUT above VDD. The soft start's
header with its 1 pF Miller capacitor is the amplifier's second stage, so OUT is held at 5 x VREF
by the plate swing VDRV (about 0.80 / 0.86 / 0.92 V at fast / tt / slow for 2.9 V), and the pump
keeps its open-loop ripple. The swing is regulated rather than the clock: a skipped stretch lets
the idle flying capacitors refill to the open-loop level, and with 18 pF of them against 40 pF at
OUT the first half period after it would step OUT by about 200 mV at tt.

erramp is a mirror OTA with an NMOS input pair of W/L 20 in weak inversion, which keeps its tail
at VREF 0.55 V at slow, biased from a beta multiplier with its start-up device (0.13 / 0.22 /
0.45 uA at slow / tt / fast). Its output is a cascoded NMOS mirror under a long PMOS, because the
kit's NMOS have an Early voltage of only 1 to 2 V at these currents. It draws nothing while REG
or RUN0 is low, and GATE is then left to the soft start, so the open-loop pump works as before.
After every release the soft start's own sink ramps VDRV until FB first reaches VREF, when erramp
raises LOCK, takes GATE over and ends the ramp (DONE). Its block benches are in CI (rows erramp_*
above, CI runs 21 and 22): `erramp_ac` closes the loop from VDRV to FB through a rhigh divider set to each
corner's regulated VDRV, with the header, the 20 pF VDRV reservoir and the drivers' current as a
DC sink at full and at light load.

The regulated mode is not qualified yet, and REG must be tied low. In the first whole-pump
regulated start-up (tt, 100 uA, the `reg_hi` sequence cut at 3.5 us, a scratch run on commit
799e5f7) LOCK rose only once VDRV had reached 1.18 V, since OUT lags VDRV by several hundred
millivolts at the soft start's ramp rate, and OUT peaked at 3.417 V and was still 2.96 V at 3.4
us (`doc/failures.rst`, The regulated start-up hands over after the ramp has ended). The
chained benches `benches/reg_hi.sp` and `benches/reg_lo.sp` and their figures
(`ledrail/regulation.py`) are written, but stay out of CI with the REG-high stress runs and `make
reg` (`signoff/pending`). Run with the control's routed netlist as transistors, the six runs would
take about 3 CPU hours. `scripts/cosim_deck.py` runs the same netlist at gate level under Icarus
through ngspice's d_cosim, at about half the CPU time per simulated microsecond (`make sim
RANGE=hi CORNER=tt` on commit a871dd3 and the gate-level copy of its run folder: 71 to 75
against 132 CPU s per us, with OUT within 0.02 mV and the ripple within 0.011 mV of the
transistor run, and run0 within 19 ps); it leaves out the control's own 10.4 uA of supply.

## Set-up

```
make sim CORNER=tt RANGE=hi    # the whole pump at one corner
make test                      # the Python tests
```

Both work on a fresh clone. The Makefile installs the Python packages that it needs on first use
(numpy and pytest, from requirements.txt) and runs the control logic through the stock OpenROAD flow.

## Make targets

| Target | What it does |
|---|---|
| `make sim CORNER=slow RANGE=hi` | runs the whole pump at one corner (tt, slow or fast, from `signoff/ledrail.limits.toml`) in one range (hi at 100 uA, lo at 20 uA), with the extracted core, and prints Vout, ripple, efficiency, supply power, the supply current by block, the reverse charge per edge, the device count and the CPU time |
| `make stress CORNER=tt` | runs the start-up, range and power-down deck and prints the worst \|Vgs\|, \|Vgd\| and \|Vds\| of every device, the junction voltages, the forward bias and the ratio to the supply for the pump, the phase generator and the control apart; `STRESS=restart_p1` (or any restart bench, or `park_load`) runs one restart deck instead |
| `make layout` | draws the core with the kit's PCells and writes `build/layout/core.gds` |
| `make crossings` | runs the phase generator, hi and startup benches at the crossing corners and writes `doc/crossings.rst` |
| `make stress-nets` | writes the list of every device net that the stress decks save, from the extracted core (`build/stress/nets.save`), and the junction currents of the PMOS in the OUT and V2 n-wells that the parked-under-load deck saves (`build/stress/junctions.save`) |
| `make ctrl` | runs `rtl/ledrail_ctrl.sv` through the kit's stock OpenROAD flow (`flow/ctrl/`) and writes the routed netlist's transistors to `build/ctrl/ledrail_ctrl.sp`, which every whole-pump bench simulates |
| `make flow` | runs the stock flow alone and prints the routed block's worst setup and hold slack at the slow and fast Liberty corners with a 5% derate, and its route violations |
| `make ctrl-bench` | runs the control's self-checking Icarus testbench and reset test (`tb/`) |
| `make model CORNER=fast` | fits the behavioural model from block runs at one corner, holds it to the whole pump at 100 uA and prints its parameters and long records: load steps in both ranges, the ripple spectrum at 100 uA and the bleed-down after EN falls |
| `make off` | runs the bleed-down to rest after EN falls, with the clock stopped, at tt, slow and fast, and prints the time for OUT and V2 to come within 10 mV of VDD and the stress during it |
| `make kitcells` | runs each sequential kit cell of the routed control alone at tt, slow and fast, clocked at 50 MHz and cleared once with CLK high and once with CLK low, and prints its worst device ratio to VDD over the clock edges and over each clear, with the device, the time and the CPU time |
| `make load` | runs the whole pump against load at every corner (0 to 150 uA high range, 0 to 40 uA low range) and writes `doc/load.rst` |
| `make test` | runs the Python tests |
| `make signoff` | runs `signoff run` whole on `signoff/core.toml` and `signoff/ledrail.toml` |
| `make check` | everything CI does: the tests and both sign-off runs |

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every bench, with `num_threads=1` |
| IHP SG13G2 kit under `$PDK_ROOT` | sg13_lv MOS, cap_cmim, rhigh, the PCells and the sg13g2 standard cells |
| KLayout 0.30 and its Python module | the core's layout script, its picture and the project's rule check |
| Yosys (with read_slang) | synthesis of the control logic, inside the flow |
| OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` | place and route of the control logic at the slow and fast corners |
| Icarus Verilog 13 | the control's testbench and reset test |
| matplotlib | the datasheet's plots (`scripts/datasheet_plots.py`), from `requirements-doc.txt`; CI does not draw them |
| Python 3.11 with numpy, pytest and klayout | the measurement package `ledrail/` and its tests |
| signoff | the project's sign-off command: DRC, LVS and extraction of the core, and every bench at every corner held to the specification. Only a last line of `SIGNOFF PASS` is signed off |

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: phasegen, softstart, driver, doubler, tripler, core, bleeder, discharge and the top ledrail |
| `rtl/` | the control logic |
| `tb/` | the control's self-checking testbench and reset test |
| `flow/` | the control's configuration and constraints for the stock OpenROAD flow |
| `benches/` | the ngspice testbenches: hi, lo, startup, stress, the restart and park decks, the phase generator bench, and the crossing corners |
| `ledrail/` | the behavioural model and its block runs, ripple, power, stress, event and layout-rule measurements, the raw-file reader and the benches' post step |
| `scripts/` | layout script and picture, control flow and netlist writer, control bench, stress net list and stress map, crossing and load sweeps, datasheet plots, corner look-up |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet with its plots, design review, design failures, crossing corners, output against load and the layout picture |
| `tests/` | Python tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
