.subckt driver IN OUT VDRV VDD VSS

* PREDRIVER
* On VDD, not VDRV, so the output NMOS keeps its plate at VSS while VDRV is parked at zero
XMP1 MID IN VDD VDD sg13_lv_pmos w=2.5u l=0.13u  ; about 4x below the output stage
XMN1 MID IN VSS VSS sg13_lv_nmos w=1u l=0.13u

* OUTPUT STAGE
XMP2 OUT MID VDRV VDRV sg13_lv_pmos w=12u l=0.13u ng=4  ; about 180 ohm, lifts the plate while its cap delivers
XMN2 OUT MID VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2     ; about 160 ohm, pulls the plate while its cap refills

.ends driver
