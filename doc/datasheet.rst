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

Every figure below names the run that made it. "CI run @CI" is `.ci/run` in a fresh clone of
commit @COMMIT, with the core drawn, extracted by signoff and simulated in place of its schematic,
the other analog blocks as schematics and the control logic as the transistors of its routed
netlist. Model figures come from `make model CORNER=...` on commit c420f9c, and they are marked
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
   * - Load, high range
     - 0 to 100 uA
     - curves to 150 uA below
   * - Load, low range
     - 0 to 20 uA
     - curves to 40 uA below

After EN rises the control holds the pump at rest for 8 clocks, while the discharge block
finishes returning the rails, and then the soft start ramps the plate swing to VDD in about
0.5 us. When EN falls the phases stop at once with or without a clock, the plates are held at
VSS, and the discharge block brings OUT to V2 and V2 to VDD.

Electrical characteristics
--------------------------

@TABLE

Output against load
-------------------

.. image:: output_load.png

The points are the whole pump on transistors with the extracted core (`make load` on commit
@LOADCOMMIT, `doc/load.rst`), each corner at its own supply. The lines are the model fitted at
the same corner. In the high range the output falls by about 1.2 kohm x I at tt (the model's
R2 + R3, table below), and it stays above 2.8 V up to 150 uA at every corner. The low range has
twice the output resistance, so its output falls twice as fast with load. @LOADNOTE

Start-up
--------

.. image:: startup.png

VDD ramps from zero with EN low, and EN rises at 0.3 us under a 100 uA load. @STARTUP

Ripple
------

@RIPPLE

The model carries the ripple spectrum at 100 uA, which CI does not simulate. Each edge hands OUT
half a period's charge through the delivering switch with time constant tau, which is fitted to
the ripple of the core's block run at 50 uA. The model's peak to peak is 30 to 40% above the
whole pump's at 100 uA, so its spectrum is an upper estimate. Its cause was not run down.

.. list-table:: Ripple harmonics at 100 uA, high range, from the model (mV peak)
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
   * - peak to peak, transistors (the model's whole-pump run)
     - 7.0
     - 6.4
     - 7.9

Load steps
----------

From the model: the load steps from 20 uA to 100 uA at 0.5 us and back at 2.5 us. The stages
are first-order, so the output neither overshoots nor rings, and it settles within 2 mV in the
times below.

.. list-table:: Load step 20 to 100 uA and back, from the model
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

@EFFICIENCY

Power-down and bleed-down
-------------------------

@OFF

Held low under load
-------------------

@PARK

Restart after an EN pulse
-------------------------

@RESTART

Stress map
----------

@STRESS

Control logic
-------------

@CTRL

Area
----

@AREA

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
