ledrail datasheet
=================

ledrail is a charge pump for IHP SG13G2 that triples the 1.2 V core supply into a 3.3 V-class
bias rail. It delivers at least 2.8 V at 100 uA from a 1.08 V supply and uses sg13_lv devices
only, so it needs no thick-oxide devices in the die region that it serves. Two cross-coupled
stages are stacked: a doubler lifts VDD to an internal rail V2, and a tripler on V2 lifts it by
one more VDD to OUT. Every flying capacitor's bottom plate swings from 0 to VDD, so no gate oxide
or channel sees more than one supply in steady state. The pump is clocked at 50 MHz and built as
two equal slices. RNG runs both (high range, 100 uA) or one (low range, 20 uA). The flying
capacitors, the V2 reservoir and the 40 pF output capacitor are part of the IP.

Every figure below names the run that made it. "CI run 26" is `.ci/run` in a fresh clone of
commit 78991d0, with the core drawn, extracted by signoff and simulated in place of its schematic,
the other analog blocks as schematics and the control logic as the transistors of its routed
netlist, REG tied low. "CI run 22" is the same on commit 9bb46fc, before the divider's foot
switch, "CI run 13" on commit 7b54df8, before the regulated mode's blocks, and "CI run 7" on
commit 3c64e25, before the phase generator's keepers.
Model figures come from `make model CORNER=...` on commit c420f9c, and they are marked
as the model's. Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, res wcs, cap bcs) and
fast (ff, 1.32 V, 125 C, res bcs, cap wcs).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 60

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - core supply, 1.08 to 1.32 V
   * - VSS
     - ground
     - ground and p-substrate
   * - CLK
     - input
     - 50 MHz clock, 0 to VDD
   * - EN
     - input
     - high runs the pump through its soft start, low stops it at once and parks every driver low
   * - RNG
     - input
     - high runs both slices (100 uA), low runs slice 0 and holds slice 1 (20 uA)
   * - REG
     - input
     - low runs the pump open loop; high regulates OUT to 5 x VREF (not yet qualified, below)
   * - VREF
     - input
     - reference from the die, 0.58 V nominal (0.55 to 0.60 V), high impedance; ignored while
       REG is low
   * - OUT
     - output
     - 3VDD rail

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 30

   * - Condition
     - Range
     - Note
   * - VDD
     - 1.08 to 1.32 V
     - EN must stay low until VDD is inside its range
   * - Junction temperature
     - -40 to 125 C
     -
   * - CLK
     - 50 MHz, 0 to VDD
     - must run while EN is high; may stop while EN is low
   * - EN, RNG
     - 0 or VDD, asynchronous to CLK
     - retimed inside the control
   * - REG
     - tied low
     - the regulated mode is not yet qualified; REG may change only while EN is low
   * - Load, high range
     - 0 to 100 uA
     - curves to 150 uA below
   * - Load, low range
     - 0 to 20 uA
     - curves to 40 uA below

After EN rises the control holds the pump at rest for 8 clocks, while the discharge block goes
on returning the rails, and then the soft start ramps the plate swing to VDD in about 0.5 us.
After a 200 ns EN pulse at no load or 20 uA, OUT is still 0.44 to 0.62 V above V2 at the release
and V2 0.41 to 0.60 V above VDD (restart decks, CI run 26). When EN falls the phases stop at once
with or without a clock, the plates are held at VSS, the discharge block brings OUT to V2 and V2
to VDD, and both rails then come to rest at VDD.

Electrical characteristics
--------------------------

All rows are on transistors with the extracted core (CI run 26). A row marked 1.08 V runs every
corner at VDD 1.08 V.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 12 12

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - OUT at 100 uA, high range, corner supply
     - at least 2.8 V
     - 3.434 V
     - 3.056 V
     - 3.800 V
   * - OUT at 100 uA, high range, 1.08 V
     - at least 2.8 V
     - 3.069 V
     - 3.056 V
     - 3.078 V
   * - OUT at 20 uA, low range, 1.08 V
     - at least 2.8 V
     - 3.151 V
     - 3.148 V
     - 3.150 V
   * - Ripple at 100 uA, high range, peak to peak
     - at most 40 mV
     - 7.1 mV
     - 6.4 mV
     - 8.0 mV
   * - Ripple at 20 uA, low range
     - at most 40 mV
     - 1.9 mV
     - 1.6 mV
     - 2.5 mV
   * - Ripple at 100 uA with mismatch, 8 fixed-seed samples
     - at most 40 mV
     - 6.97 to 7.24 mV
     -
     -
   * - Rise from zero to 90% under 100 uA
     - at most 3 us
     - 0.88 us
     - 1.27 us
     - 0.66 us
   * - Efficiency at 100 uA
     - at least 60%
     - 64.0%
     -
     -
   * - Supply power at 100 uA
     - at most 1.0 mW
     - 0.537 mW
     -
     -
   * - Worst \|Vgs\|, \|Vgd\|, \|Vds\| of the pump's devices over VDD
     - at most 1.1
     - 1.072
     - 1.084
     - 1.084
   * - Worst of the phase generator's devices over VDD
     - at most 1.1
     - 1.055
     - 1.087
     - 1.053
   * - Worst of any device, the control's kit flip-flops included
     - at most 1.1
     - 1.319
     - 1.412
     - 1.204
   * - Model against the transistors at 100 uA
     - at most 3%
     - 0.23%
     - 0.23%
     - 0.26%

The row for every device is not met. It is set by the kit's flip-flop sg13g2_dfrbpq_1 in the
control at an EN fall with CLK low, where a floating node of its master latch is pumped about
0.4 V below VSS. The same cell alone, clocked at 50 MHz and cleared at both clock levels, exceeds
1.1 x VDD at every corner (1.17 / 1.21 / 1.12 x VDD while only clocked, ``make kitcells`` on
commit 3362b3f), and so does every other register and latch of the kit at tt and slow, so no
control built from the kit's cells can meet the row. The pump's own devices and the phase
generator's stay within 1.1 x VDD over start-up, range changes, restarts and power-down. The 70%
efficiency stretch is missed (64.0%) and the 20 mV ripple stretch is met. Both ranges are judged
over 0.2 to 0.6 us from an initial state near their settled level. A run whose two halves of
that window differ by more than 1 mV runs on, once, to 1 us and is judged over 0.6 to 1.0 us,
and fails if the halves of that window still differ by more than 1 mV.

Output against load
-------------------

.. image:: output_load.png

The points are the whole pump on transistors with the extracted core (`make load` on commit
fd05f69, `doc/load.rst`, with the plain-synthesis control), each corner at its own supply.
The lines are the model fitted at the same corner. In the high range the output falls by about 1.2 kohm x I at tt (the model's
R2 + R3, table below), and it stays above 2.8 V up to 150 uA at every corner. The low range has
twice the output resistance, so its output falls twice as fast with load.
Over both sweeps the model is within 0.4% of the transistors (11 mV at 150 uA at slow). The
low range settles more slowly than the high range from an initial state fitted at another load,
so the sweep judges it over 1.6 to 2.0 us.

Start-up
--------

.. image:: startup.png

VDD ramps from zero in 0.2 us with EN low, and EN rises at 0.3 us under a 100 uA load (CI run 26,
``startup`` bench). Before EN rises the bypasses hold OUT about two thresholds below VDD.
After the 8 clocks of rest the soft start lifts the plate swing to about one NMOS threshold and
ramps it to VDD, and OUT reaches 90% of its final value 0.88 / 1.27 / 0.66 us after EN rises at
tt / slow / fast. The final value is OUT's mean over 2.6 to 3.0 us.

Ripple
------

Ripple is the largest peak to peak over any 20 ns period of the steady window, and it grows
with load (`doc/load.rst`): at tt from 3.2 mV at no load to 9.6 mV at 150 uA in the high range,
and from 1.5 to 2.9 mV over 0 to 40 uA in the low range.

The model carries the ripple spectrum at 100 uA, which CI does not simulate. Each edge hands OUT
half a period's charge through the delivering switch with time constant tau, which is fitted to
the ripple of the core's block run at 50 uA. The model's peak to peak is 30 to 40% above the
whole pump's at 100 uA, so its spectrum is an upper estimate. Its cause was not run down.

.. list-table:: Ripple harmonics at 100 uA, high range, from the model (mV peak, make model on commit c420f9c)
   :header-rows: 1

   * - Frequency
     - tt
     - slow
     - fast
   * - 100 MHz
     - 3.95
     - 3.38
     - 4.58
   * - 200 MHz
     - 1.26
     - 1.00
     - 1.65
   * - 300 MHz
     - 0.60
     - 0.46
     - 0.82
   * - 400 MHz
     - 0.34
     - 0.26
     - 0.48
   * - peak to peak, model
     - 9.6
     - 8.2
     - 11.3
   * - peak to peak, transistors (the whole-pump run of the same make model)
     - 7.0
     - 6.4
     - 7.9

Load steps
----------

From the model (make model on commit c420f9c): the load steps from 20 uA to 100 uA at 0.5 us and
back at 2.5 us. The stages
are first-order, so the output neither overshoots nor rings, and it settles within 2 mV in the
times below.

.. list-table:: Load step 20 to 100 uA and back, from the model (make model on commit c420f9c)
   :header-rows: 1

   * - Range
     - Figure
     - tt
     - slow
     - fast
   * - high
     - OUT at 20 uA / 100 uA
     - 3.540 / 3.442 V
     - 3.183 / 3.063 V
     - 3.895 / 3.810 V
   * - high
     - settling, each way
     - 219 ns
     - 284 ns
     - 185 ns
   * - low
     - OUT at 20 uA / 100 uA
     - 3.516 / 3.320 V
     - 3.153 / 2.913 V
     - 3.874 / 3.703 V
   * - low
     - settling, each way
     - 516 ns
     - 664 ns
     - 437 ns

The low range at 100 uA is outside its rating and is shown for the step only. At slow it falls
to 2.91 V.

Efficiency and supply current
-----------------------------

At tt and 100 uA (CI run 26, ``hi`` bench) the pump draws 0.537 mW and delivers 0.343 mW, 64.0%.
The supply current splits by block as follows. The reverse charge through the cells' rails at
the plate crossings is 220 fC per edge.

.. list-table:: Supply current at tt, 100 uA, high range
   :header-rows: 1

   * - Branch
     - Current
   * - drivers and soft start
     - 317 uA
   * - doubler refill switches
     - 102 uA
   * - phase generator and control
     - 29 uA
   * - bleeder (returned to VDD)
     - -1 uA
   * - error amplifier, off while REG is low
     - under 0.1 uA

Efficiency rises with load, from 33% at 25 uA to 72% at 150 uA at tt (`doc/load.rst`, from the
plain-synthesis control, which draws about 5 uA less than the routed one, so those figures are
about 0.7 points above this circuit's at 100 uA). The model puts the efficiency at 100 uA at
67.3 / 70.4 / 63.2% at tt / slow / fast, about 3 points above the transistors at tt.

Power-down and bleed-down
-------------------------

When EN falls the phases stop at once, the plates are held at VSS, the soft start pulls VDRV to
VSS and the discharge block closes its paths from OUT to V2 and from V2 to VDD. Each path is a
PMOS with its gate on the lower rail, so it returns its rail quickly to within about a threshold
of the next one and then turns off. The bleeder sections take the rails the rest of the way,
helped on OUT by the divider's four upper units, whose lower end the divider holds on VDD while
the pump is stopped. No path then connects either rail to ground, so both come to rest at VDD.
With EN held low for 2 ms from power-up, no load and CLK stopped, OUT rests 0.52 / 0.26 / 0.10 mV
and V2 0.51 / 0.35 / 0.05 mV under VDD at tt / slow / fast, and neither moves by more than 0.07 mV
over the last 0.5 ms (CI run 26, ``rest`` bench; the rows allow 50 mV and 1 mV).
Every PMOS of the block sits in an n-well that follows the higher of its two rails, so none of
its junctions is forward-biased while OUT lies under V2 or V2 under VDD, as at a start-up under
load.

.. list-table:: Bleed-down after EN falls, high range, no load, CLK stopped (make off on commit 3a3917c, transistors)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - OUT before EN falls
     - 3.558 V
     - 3.205 V
     - 3.909 V
   * - OUT within 10 mV of VDD
     - 415 us
     - 556 us
     - 231 us
   * - V2 within 10 mV of VDD
     - 370 us
     - 498 us
     - 201 us
   * - worst stress, pump devices
     - 1.072 x VDD
     - 1.080 x VDD
     - 1.083 x VDD
   * - worst stress, all devices (the control's flip-flops at the EN fall)
     - 1.328 x VDD
     - 1.418 x VDD
     - 1.205 x VDD
   * - largest forward bias
     - 0.43 V
     - 0.46 V
     - 0.34 V

The model's bleed-down (make model on commit 033bd0b) brings OUT within 10 mV of VDD in 223 /
235 / 199 us and V2 in 199 / 211 / 178 us at tt / slow / fast, about half the transistors' time
at tt and slow and seven eighths of it at fast, so for the bleed-down the model is optimistic. Its
rails carry only the 22 pF reservoir and the 40 pF output capacitor, not the flying capacitors
that the parked cells keep on them, and its bleeder sections and the divider's upper units are
their nominal 0.93 and 2.6 Mohm at every corner. Which of these sets the difference was not run
down.

Held low under load
-------------------

With EN held low the pump parks at once, and a load that keeps drawing pulls OUT down under V2
and then under VDD. The current then reaches OUT through the bypasses and through the tripler's
p+ junctions into the OUT n-well, which are the emitters of vertical PNPs into the substrate. The
layout rings each OUT n-well with substrate ties. Every pump does this once it is disabled under
load. The ``park_load`` bench holds EN low for 2 us under 100 uA and then raises it.
CLK stops from 0.29 us after EN falls until 0.21 us before it rises, which changes nothing in the
parked pump, since RUN0 holds every phase output low.

.. list-table:: EN held low for 2 us under 100 uA (CI run 26, ``park_load``)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - largest forward bias while parked
     - 0.84 V
     - 0.93 V
     - 0.65 V
   * - junction current into the OUT n-well, peak / mean
     - 35.7 / 18.3 uA
     - 47.3 / 20.5 uA
     - 26.7 / 12.9 uA
   * - junction current into the V2 n-wells, peak / mean
     - 0.4 / 0.06 uA
     - 1.2 / 0.22 uA
     - 1.3 / 0.25 uA
   * - largest forward bias at the restart that follows
     - 0.88 V
     - 0.95 V
     - 0.72 V
   * - worst stress of the pump's devices
     - 1.072 x VDD
     - 1.084 x VDD
     - 1.073 x VDD

The rest of the load current reaches OUT through device channels, which the bench does not split
by device. The forward bias at the restart after such a park, and after any EN pulse under load,
is above the 0.5 V that the design allows at a restart (next section). It comes from the tripler's
output PMOS, whose p+ nodes sit in the OUT n-well that the design ties to OUT, and three
recorded attempts did not bring it under 0.5 V, so these rows stand as out of reach
(`doc/failures.rst`, section Forward bias while the pump takes up a load).

Restart after an EN pulse
-------------------------

After an EN pulse the control holds the pump at rest for 8 clocks (165 to 176 ns after EN rises)
while the discharge block returns the rails, and then the soft start ramps again. Every restart
deck pulses EN low for 200 ns.

.. list-table:: Restarts (CI run 26)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Deck
     - pump devices, worst x VDD (tt / slow / fast)
     - largest forward bias (tt / slow / fast)
     - OUT - V2 at the release (tt / slow / fast)
   * - restart_p1, no load, EN falls in P1
     - 1.072 / 1.084 / 1.084
     - 0.35 / 0.43 / 0.24 V
     - 0.56 / 0.62 / 0.47 V
   * - restart_p2, no load, EN falls in P2
     - 1.072 / 1.084 / 1.084
     - 0.44 / 0.46 / 0.35 V
     - 0.56 / 0.62 / 0.48 V
   * - restart_lo, low range, 20 uA
     - 1.072 / 1.081 / 1.084
     - 0.44 / 0.46 / 0.36 V
     - 0.52 / 0.54 / 0.44 V
   * - restart_bleed, EN raised in the low range while the rails return, then RNG high
     - 1.072 / 1.084 / 1.084
     - 0.44 / 0.46 / 0.35 V
     - 0.53 / 0.60 / 0.44 V
   * - restart_load_p1, 100 uA
     - 1.072 / 1.084 / 1.073
     - 0.60 / 0.95 / 0.39 V
     - 0.16 / -0.09 / 0.24 V
   * - restart_load_p2, 100 uA
     - 1.072 / 1.083 / 1.074
     - 0.59 / 0.95 / 0.35 V
     - 0.19 / -0.06 / 0.25 V

At no load the restarts meet both bounds at every corner. Under 100 uA they do not at tt and
slow, and meet them at fast: while the
pump rests the load draws on OUT alone, the parked flying nodes forward-bias the OUT n-well, and
the first edges after the release push their charge into OUT through the junctions. These rows
stand as out of reach after three recorded attempts (`doc/failures.rst`, section Forward bias
while the pump takes up a load). A restart under load should therefore be avoided, or the load
held off until OUT has recovered.

Stress map
----------

The worst \|Vgs\|, \|Vgd\| and \|Vds\| of each device class over the ``stress`` bench (start-up from
zero under 100 uA, range changes at 100 and 20 uA, power-down), and the highest junction-to-
substrate voltage (drain or source of an NMOS, n-well of a PMOS). The forward column covers the
whole deck, the VDD ramp before EN rises included, which the forward-bias rows leave out.
Generated by ``scripts/stress_map.py --rst`` from the runs of CI run 26.

.. list-table:: Stress map at tt (VDD 1.20 V)
   :header-rows: 1
   :widths: 36 7 9 9 9 9 10 9

   * - Class
     - count
     - \|Vgs\|
     - \|Vgd\|
     - \|Vds\|
     - x VDD
     - junction
     - forward
   * - control (kit cells), NMOS
     - 162
     - 1.368
     - 1.373
     - 1.582
     - 1.319
     - 1.368
     - 0.437
   * - control (kit cells), PMOS
     - 162
     - 1.382
     - 1.373
     - 1.456
     - 1.213
     - 1.200
     - 0.245
   * - core (extracted: tripler cells and drivers), NMOS
     - 22
     - 1.255
     - 1.253
     - 1.239
     - 1.045
     - 3.584
     - 0.153
   * - core (extracted: tripler cells and drivers), PMOS
     - 28
     - 1.254
     - 1.253
     - 1.219
     - 1.045
     - 3.560
     - 0.311
   * - discharge, NMOS
     - 9
     - 1.244
     - 1.244
     - 1.244
     - 1.036
     - 3.576
     - 0.209
   * - discharge, PMOS
     - 15
     - 1.281
     - 1.240
     - 1.245
     - 1.067
     - 3.566
     - 0.320
   * - divider, NMOS
     - 1
     - 1.230
     - 1.229
     - 1.230
     - 1.025
     - 1.230
     - 0.058
   * - divider, PMOS
     - 1
     - 1.219
     - 1.215
     - 1.102
     - 1.016
     - 1.201
     - 0.011
   * - doubler cells, NMOS
     - 6
     - 1.204
     - 1.205
     - 1.204
     - 1.004
     - 2.404
     - 0.001
   * - doubler cells, PMOS
     - 4
     - 1.194
     - 1.205
     - 1.194
     - 1.004
     - 2.390
     - 0.348
   * - doubler drivers, NMOS
     - 8
     - 1.255
     - 1.253
     - 1.234
     - 1.045
     - 1.234
     - 0.111
   * - doubler drivers, PMOS
     - 8
     - 1.254
     - 1.253
     - 1.222
     - 1.045
     - 1.200
     - 0.034
   * - error amplifier, NMOS
     - 29
     - 1.211
     - 1.263
     - 1.203
     - 1.053
     - 1.211
     - 0.065
   * - error amplifier, PMOS
     - 23
     - 1.228
     - 1.263
     - 1.265
     - 1.054
     - 1.200
     - 0.011
   * - phase generator, NMOS
     - 56
     - 1.266
     - 1.263
     - 1.255
     - 1.055
     - 1.266
     - 0.067
   * - phase generator, PMOS
     - 64
     - 1.266
     - 1.264
     - 1.266
     - 1.055
     - 1.200
     - 0.122
   * - soft start, NMOS
     - 11
     - 1.286
     - 1.286
     - 1.286
     - 1.071
     - 1.286
     - 0.069
   * - soft start, PMOS
     - 10
     - 1.229
     - 1.237
     - 1.228
     - 1.031
     - 1.200
     - 0.086

.. list-table:: Stress map at slow (VDD 1.08 V)
   :header-rows: 1
   :widths: 36 7 9 9 9 9 10 9

   * - Class
     - count
     - \|Vgs\|
     - \|Vgd\|
     - \|Vds\|
     - x VDD
     - junction
     - forward
   * - control (kit cells), NMOS
     - 162
     - 1.245
     - 1.293
     - 1.525
     - 1.412
     - 1.268
     - 0.460
   * - control (kit cells), PMOS
     - 162
     - 1.300
     - 1.293
     - 1.356
     - 1.256
     - 1.080
     - 0.258
   * - core (extracted: tripler cells and drivers), NMOS
     - 22
     - 1.140
     - 1.139
     - 1.114
     - 1.056
     - 3.235
     - 0.172
   * - core (extracted: tripler cells and drivers), PMOS
     - 28
     - 1.137
     - 1.139
     - 1.107
     - 1.054
     - 3.206
     - 0.470
   * - discharge, NMOS
     - 9
     - 1.120
     - 1.120
     - 1.148
     - 1.063
     - 3.223
     - 0.329
   * - discharge, PMOS
     - 15
     - 1.151
     - 1.120
     - 1.169
     - 1.083
     - 3.214
     - 0.388
   * - divider, NMOS
     - 1
     - 1.108
     - 1.108
     - 1.121
     - 1.038
     - 1.121
     - 0.063
   * - divider, PMOS
     - 1
     - 1.099
     - 1.096
     - 1.034
     - 1.018
     - 1.080
     - 0.010
   * - doubler cells, NMOS
     - 6
     - 1.092
     - 1.090
     - 1.092
     - 1.011
     - 2.172
     - 0.002
   * - doubler cells, PMOS
     - 4
     - 1.075
     - 1.090
     - 1.075
     - 1.009
     - 2.151
     - 0.371
   * - doubler drivers, NMOS
     - 8
     - 1.140
     - 1.139
     - 1.125
     - 1.056
     - 1.125
     - 0.104
   * - doubler drivers, PMOS
     - 8
     - 1.144
     - 1.139
     - 1.112
     - 1.059
     - 1.080
     - 0.045
   * - error amplifier, NMOS
     - 29
     - 1.091
     - 1.128
     - 1.085
     - 1.044
     - 1.091
     - 0.048
   * - error amplifier, PMOS
     - 23
     - 1.099
     - 1.128
     - 1.128
     - 1.045
     - 1.080
     - 0.203
   * - phase generator, NMOS
     - 56
     - 1.167
     - 1.174
     - 1.174
     - 1.087
     - 1.174
     - 0.082
   * - phase generator, PMOS
     - 64
     - 1.161
     - 1.164
     - 1.161
     - 1.077
     - 1.080
     - 0.099
   * - soft start, NMOS
     - 11
     - 1.161
     - 1.161
     - 1.161
     - 1.075
     - 1.161
     - 0.066
   * - soft start, PMOS
     - 10
     - 1.128
     - 1.122
     - 1.106
     - 1.044
     - 1.080
     - 0.081

.. list-table:: Stress map at fast (VDD 1.32 V)
   :header-rows: 1
   :widths: 36 7 9 9 9 9 10 9

   * - Class
     - count
     - \|Vgs\|
     - \|Vgd\|
     - \|Vds\|
     - x VDD
     - junction
     - forward
   * - control (kit cells), NMOS
     - 162
     - 1.513
     - 1.492
     - 1.589
     - 1.204
     - 1.513
     - 0.355
   * - control (kit cells), PMOS
     - 162
     - 1.517
     - 1.492
     - 1.517
     - 1.149
     - 1.320
     - 0.199
   * - core (extracted: tripler cells and drivers), NMOS
     - 22
     - 1.431
     - 1.431
     - 1.361
     - 1.084
     - 3.931
     - 0.132
   * - core (extracted: tripler cells and drivers), PMOS
     - 28
     - 1.431
     - 1.431
     - 1.333
     - 1.084
     - 3.910
     - 0.222
   * - discharge, NMOS
     - 9
     - 1.367
     - 1.367
     - 1.367
     - 1.036
     - 3.920
     - 0.076
   * - discharge, PMOS
     - 15
     - 1.396
     - 1.362
     - 1.362
     - 1.058
     - 3.915
     - 0.159
   * - divider, NMOS
     - 1
     - 1.354
     - 1.354
     - 1.331
     - 1.026
     - 1.331
     - 0.040
   * - divider, PMOS
     - 1
     - 1.333
     - 1.336
     - 1.165
     - 1.012
     - 1.322
     - 0.015
   * - doubler cells, NMOS
     - 6
     - 1.315
     - 1.317
     - 1.315
     - 0.998
     - 2.636
     - 0.005
   * - doubler cells, PMOS
     - 4
     - 1.315
     - 1.317
     - 1.315
     - 0.998
     - 2.629
     - 0.363
   * - doubler drivers, NMOS
     - 8
     - 1.358
     - 1.388
     - 1.346
     - 1.052
     - 1.346
     - 0.109
   * - doubler drivers, PMOS
     - 8
     - 1.390
     - 1.388
     - 1.336
     - 1.053
     - 1.320
     - 0.026
   * - error amplifier, NMOS
     - 29
     - 1.331
     - 1.412
     - 1.323
     - 1.070
     - 1.331
     - 0.094
   * - error amplifier, PMOS
     - 23
     - 1.344
     - 1.412
     - 1.414
     - 1.071
     - 1.320
     - 0.011
   * - phase generator, NMOS
     - 56
     - 1.380
     - 1.388
     - 1.364
     - 1.052
     - 1.380
     - 0.070
   * - phase generator, PMOS
     - 64
     - 1.373
     - 1.389
     - 1.390
     - 1.053
     - 1.320
     - 0.061
   * - soft start, NMOS
     - 11
     - 1.377
     - 1.377
     - 1.377
     - 1.044
     - 1.377
     - 0.070
   * - soft start, PMOS
     - 10
     - 1.343
     - 1.358
     - 1.343
     - 1.029
     - 1.320
     - 0.058

The junctions to substrate reach 3VDD (3.9 V at fast) on the core's tripler drains and the OUT
n-wells, against the kit's junction breakdown of about 12 V. Above 1.1 x VDD are only the
control's kit cells, whose stack nodes are pumped past the rails at clock edges and clears. The
phase generator keeps every stack node driven by a keeper and loaded by 6 fF, so it stays within
1.1 x VDD.

Regulated mode
--------------

With REG high the pump is meant to hold OUT at 5 x VREF (2.9 V at VREF 0.58 V) by setting the
plate swing. The error amplifier compares OUT/5 from a rhigh divider with VREF and drives the
gate of the soft start's header, whose Miller capacitor makes the pair a two-stage amplifier.
The swing is regulated rather than the clock, since a skipped stretch would let the idle flying
capacitors refill to the open-loop level and step OUT by about 200 mV at tt when it ends. This
mode is not qualified, and REG must be tied low: its whole-pump start-up does not yet settle
(at tt under 100 uA OUT first rises to 3.417 V and is still 2.96 V at 3.4 us, a scratch run of
the regulated start-up on commit 799e5f7), and its whole-pump benches are not run.

The divider is connected whenever the pump runs, in both modes, and its foot opens while EN is low,
with FB then held on VDD (Power-down and bleed-down). It draws 1.1 uA from OUT in the open loop, which costs 1.3 mV
of output and 0.46 points of efficiency at tt and 100 uA (CI run 22 against CI run 19, commit
5506def, before the regulated mode's blocks). The amplifier alone, in its block benches:

.. list-table:: Error amplifier (CI run 26)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - DC gain, FB to VDRV through the header, worse of full and light load
     - at least 60 dB
     - 74.5 dB
     - 69.2 dB
     - 61.0 dB
   * - Phase margin of the block loop, VDRV fed back through a rhigh divider
     - at least 60 degrees
     - 69.5
     - 63.8
     - 61.5
   * - Crossover of that loop
     -
     - 519 kHz
     - 406 kHz
     - 779 kHz
   * - Reference current
     - 0.1 to 0.6 uA
     - 0.217 uA
     - 0.133 uA
     - 0.449 uA
   * - Supply current, enabled
     - at most 5 uA
     - 1.81 uA
     - 1.41 uA
     - 3.33 uA
   * - Supply current, REG low
     -
     - 12 nA
     - 6 nA
     - 288 nA
   * - OUT-referred error with mismatch, 8 fixed-seed samples
     - within 2%
     - 0.20 to 1.27%
     -
     -

Control logic
-------------

The control (`rtl/ledrail_ctrl.sv`) clears run0 and run1 at once when EN falls, with or without a
clock. After EN rises it passes EN through a two-flop synchroniser and a 3-bit count, so run0
rises at the 9th rising CLK edge, and it retimes RNG into run1 through two flip-flops. It goes
through the kit's stock OpenROAD flow, and the whole-pump benches simulate the transistors of the
routed netlist, with the flow's port buffers, clock tree and one hold buffer. Through them run0
and run1 leave about 411 ps after CLK rises at tt, 200 ps later than from the plain synthesis.

.. list-table:: Control logic (CI run 26)
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Self-checking testbench, failed checks (4 seeds, 328,335 checks)
     - 0
     - 0
   * - Reset test, outputs unknown after EN
     - 0
     - 0
   * - Worst setup slack, routed, slow and fast Liberty corners, 5% derate
     - 9.154 ns
     - at least 0 ns
   * - Worst hold slack, same
     - 0.123 ns
     - at least 0 ns
   * - Detailed-route violations
     - 0
     - 0
   * - Cells of the routed netlist
     - 26 (7 flip-flops sg13g2_dfrbpq_1, 4 port buffers, 3 clock buffers, 1 hold buffer)
     -

The setup figure is the EN release bounded to half a period, and the hold figure is run0 against
its 0 ns minimum output delay at the fast corner. The Liberty corners of the flow are the kit's
(slow at 1.08 V and 125 C, fast at 1.32 V and -40 C), not the SPICE corners above.

Area
----

The core is drawn (`make layout`): 226.985 um by 134.585 um, 0.0306 mm2, with its four flying
capacitors as 4.5 pF units in a common-centroid array and the OUT n-wells ringed by substrate
ties. It is DRC clean in the kit's deck and matches its schematic in LVS (CI run 26). The other
blocks are not drawn. Their capacitors alone take 0.078 mm2 of cap_cmim (four 9 pF doubler
halves, the 22 pF V2 reservoir, the 40 pF output capacitor and the 20 pF VDRV reservoir), so the
whole IP is estimated at about 0.11 to 0.12 mm2. The routed control is 521 um2 of cells in a
95 um by 95 um block, most of which is the stock power grid's margin.

.. image:: core_layout.png

Behavioural model
-----------------

The model (`ledrail/model.py`) treats each stage as its ideal gain times VDD less its load current
times its output resistance:

* V2 = 2 g2 VDD - (I + Ia) R2
* OUT = V2 + g3 VDD - I R3
* IDD = 2 (I + Ia) + I + (loss2 + loss3) f C VDD + Ilogic, with f = 50 MHz and C = 36 pF a stage

Ia is what the tripler draws from V2 beyond OUT's load, and the losses are the bottom-plate and
driver currents as a share of f C VDD. With one slice running each resistance doubles and each
loss halves. For load steps the stages drive the 22 pF V2 reservoir and the 40 pF output
capacitor as Thevenin sources. For the bleed-down each discharge switch is a diode-connected
PMOS, beta/2 (dV - Vt)^2, in parallel with its 0.93 Mohm bleeder section.

The parameters are fitted at each corner from block runs, not from the whole pump. The doubler
stage and the core each run with their own phase generator, soft start and drivers, at 50 and
150 uA. The core runs on the V2 that the doubler gives at 100 uA. The discharge switches are
fitted from a slow ramp of the discharge block alone. The `model` bench of `signoff/ledrail.toml`
does the block runs and the fit at each corner, predicts OUT at 100 uA in the high range, runs
the whole pump at the same point and prints the error.

.. list-table:: Fitted parameters (make model on commit c420f9c, blocks on transistors with the extracted core)
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - g2
     - 0.9945
     - 0.9957
     - 0.9938
   * - R2 (ohm)
     - 612
     - 749
     - 536
   * - loss2 (of f C VDD)
     - 0.0194
     - 0.0171
     - 0.0222
   * - g3
     - 0.9813
     - 0.9839
     - 0.9793
   * - R3 (ohm)
     - 608
     - 755
     - 529
   * - loss3 (of f C VDD)
     - 0.0320
     - 0.0290
     - 0.0359
   * - Ia (uA)
     - 0.11
     - 0.11
     - 0.06
   * - phase generator current (uA)
     - 15.0
     - 13.0
     - 18.3
   * - tau (ns)
     - 1.53
     - 2.04
     - 1.05
   * - discharge beta, OUT / V2 switch (uA/V2)
     - 2630 / 4514
     - 3101 / 5392
     - 2380 / 3848
   * - discharge Vt, OUT / V2 switch (V)
     - 0.40 / 0.37
     - 0.51 / 0.48
     - 0.27 / 0.22
   * - OUT at 100 uA, model
     - 3.442 V
     - 3.063 V
     - 3.810 V
   * - OUT at 100 uA, transistors
     - 3.436 V
     - 3.057 V
     - 3.802 V
   * - error
     - 0.19%
     - 0.20%
     - 0.20%

Plots
-----

``output_load.png`` and ``startup.png`` are drawn by ``scripts/datasheet_plots.py`` (matplotlib,
from ``requirements-doc.txt``) from ``build/load/points.json`` of ``make load``, the fits that
``make model`` writes at each corner and the ``startup`` runs of CI run 7:

.. code-block:: sh

   python3 scripts/datasheet_plots.py --model '<run>/model_records/{corner}/model.json' \
       --startup '<CI clone>/build/signoff/ledrail/spec/startup/{corner}/startup.raw'

``core_layout.png`` is drawn by ``scripts/layout_png.py`` (``make doc/core_layout.png``).
