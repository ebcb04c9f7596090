.subckt core P1_0 P2_0 P1_1 P2_1 OUT V2 VDRV VDD VSS

* SLICE 0
XDC0 P1_0 BC0 VDRV VDD VSS driver
XDD0 P2_0 BD0 VDRV VDD VSS driver
* Each 9 pF half is two units, since one MIM may not pass 5625 um2
XCC0A C0 BC0 cap_cmim w=54.785u l=54.785u   ; 4.5 pF, with XCC0B half of C
XCC0B C0 BC0 cap_cmim w=54.785u l=54.785u
XCD0A D0 BD0 cap_cmim w=54.785u l=54.785u   ; 4.5 pF, with XCD0B half of D
XCD0B D0 BD0 cap_cmim w=54.785u l=54.785u
XT0 C0 D0 OUT V2 VSS tripler

* SLICE 1
XDC1 P1_1 BC1 VDRV VDD VSS driver
XDD1 P2_1 BD1 VDRV VDD VSS driver
XCC1A C1 BC1 cap_cmim w=54.785u l=54.785u
XCC1B C1 BC1 cap_cmim w=54.785u l=54.785u
XCD1A D1 BD1 cap_cmim w=54.785u l=54.785u
XCD1B D1 BD1 cap_cmim w=54.785u l=54.785u
XT1 C1 D1 OUT V2 VSS tripler

.ends core
