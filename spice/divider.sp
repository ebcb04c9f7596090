.subckt divider OUT FB RUN0 VDD VSS

* Five equal units, four over one, so FB = OUT/5 while RUN0 is high
XRU1 OUT N1 VSS rhigh w=0.5u l=200u    ; about 650 kohm each, 0.9 uA at 2.9 V in all
XRU2 N1 N2 VSS rhigh w=0.5u l=200u
XRU3 N2 N3 VSS rhigh w=0.5u l=200u
XRU4 N3 FB VSS rhigh w=0.5u l=200u
XRL FB FOOT VSS rhigh w=0.5u l=200u

* FOOT AND HOLD
* A string left on to VSS while the pump is stopped drains both rails below VDD against the
* bleeder, and a string left open lets FB follow OUT to 3 VDD at erramp's input. So with RUN0
* low the foot opens and FB is held on VDD, where the string settles at the rails' rest level.
XMF FOOT RUN0 VSS VSS sg13_lv_nmos w=2u l=0.13u   ; its on-resistance moves the ratio by +0.04% at tt
XMH FB RUN0 VDD VDD sg13_lv_pmos w=0.5u l=0.5u    ; carries 1 uA at most, long to keep its leakage out of FB

.ends divider
