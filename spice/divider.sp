.subckt divider OUT FB VSS

* Five equal units, four over one, so FB = OUT/5
XRU1 OUT N1 VSS rhigh w=0.5u l=200u    ; about 650 kohm each, 0.9 uA at 2.9 V in all
XRU2 N1 N2 VSS rhigh w=0.5u l=200u
XRU3 N2 N3 VSS rhigh w=0.5u l=200u
XRU4 N3 FB VSS rhigh w=0.5u l=200u
XRL FB VSS VSS rhigh w=0.5u l=200u

.ends divider
