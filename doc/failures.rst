Design failures
===============

Each entry is a failure met while building the design, with its cause and the fix.

Reverse charge at the plate crossings
-------------------------------------

The first whole-pump run at tt (hi bench, 100 uA) delivered 3.41 V at 63.6% efficiency, but the
drivers drew 329 uA where the charge balance asks for 200 uA. The rail currents showed about
0.39 pC flowing back out of V2 and out of OUT at every edge, against about 1 pC delivered.

Cause. At the crossing both nodes of a cell sit near mid-swing, so all four switches see about
VDD/2 of gate drive and conduct together for the length of the edge. Any gap between the phases
makes it worse, because while both plates are low the falling node's PMOS is fully on from the
output rail.

Fix. Not made in the first cut. The row is met at tt (60%), and the loss is printed by the hi
bench as ``qrev_fc_per_edge`` and in the driver current, so the next step (phase timing and
edge rates, or separate gate clocks for the selector) can be measured against it.
