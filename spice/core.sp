.subckt core P1_0 P2_0 P1_1 P2_1 OUT V2 VDRV VSS

* SLICE 0
XDC0 P1_0 BC0 VDRV VSS driver
XDD0 P2_0 BD0 VDRV VSS driver
XCC0 C0 BC0 cap_cmim w=77.5u l=77.5u   ; 9 pF, half of C
XCD0 D0 BD0 cap_cmim w=77.5u l=77.5u   ; 9 pF, half of D
XT0 C0 D0 OUT V2 VSS tripler

* SLICE 1
XDC1 P1_1 BC1 VDRV VSS driver
XDD1 P2_1 BD1 VDRV VSS driver
XCC1 C1 BC1 cap_cmim w=77.5u l=77.5u
XCD1 D1 BD1 cap_cmim w=77.5u l=77.5u
XT1 C1 D1 OUT V2 VSS tripler

* BOTTOM PLATES AND WIRING
* MIM bottom plate to substrate, 0.5% of C, until extraction gives it
CBC0 BC0 VSS 45f
CBD0 BD0 VSS 45f
CBC1 BC1 VSS 45f
CBD1 BD1 VSS 45f
* top-plate wiring to the switches
CWC0 C0 VSS 15f
CWD0 D0 VSS 15f
CWC1 C1 VSS 15f
CWD1 D1 VSS 15f

.ends core
