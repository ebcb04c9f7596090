.subckt bleeder OUT V2 VDD VSS

* Equal sections, so both rails bleed down together and OUT - V2 stays near V2 - VDD
XRTOP OUT V2 VSS rhigh w=0.5u l=340u   ; about 1 Mohm at 1360 ohm/sq
XRBOT V2 VDD VSS rhigh w=0.5u l=340u

.ends bleeder
