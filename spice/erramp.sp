* GATES
.subckt erramp_inv A Y VDD VSS
XMn Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMp Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends

.subckt erramp_nand2 A B Y VDD VSS
XMna Y A m VSS sg13_lv_nmos w=0.6u l=0.13u
XMnb m B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMpa Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMpb Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends

.subckt erramp_nor2 A B Y VDD VSS
XMna Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMnb Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMpa m A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMpb Y B m VDD sg13_lv_pmos w=1.2u l=0.13u
.ends

.subckt erramp FB VREF REG RUN0 GATE LOCK VDD VSS

* ENABLE
* RUN0 takes the NAND's upper NMOS: with REG low below it, RUN0's falling edge would
* otherwise pump the floating stack node under VSS
XEN1 RUN0 REG ENB VDD VSS erramp_nand2
XEN2 ENB EN VDD VSS erramp_inv

* CURRENT REFERENCE
* Beta multiplier in weak inversion, so IREF = n Vt ln(8)/R and the pair's gm tracks 1/R.
* rhigh falls steeply with temperature, so IREF is about 0.13, 0.22 and 0.45 uA at slow, tt
* and fast, and the loop is slowest at slow, where the pump's pole is lowest.
XMR1 NB NB VSS VSS sg13_lv_nmos w=4u l=2u       ; unit, long for matching with the tail
XMR2 PB NB RS VSS sg13_lv_nmos w=32u l=2u       ; 8 units, weak inversion
XRR RS RB VSS rhigh w=0.5u l=174u               ; about 560 kohm at tt, sets IREF and gm
XMRS RB EN VSS VSS sg13_lv_nmos w=1u l=0.13u     ; a few kohm on, blocks XMR2's leakage while disabled
XMP1 NB PB VDD VDD sg13_lv_pmos w=2u l=2u       ; long, so the two branches match over VDD
XMP2 PB PB VDD VDD sg13_lv_pmos w=2u l=2u

* START-UP
* SU stays high while the reference is off, and XMSI pulls current out of PB until NB
* rises. Once NB is up, XMSN holds SU low against the weak pull-up, which is all the
* start-up then draws.
XMSU SU ENB VDD VDD sg13_lv_pmos w=0.15u l=20u  ; tens of nA, the only static cost of the start-up
XMSN SU NB VSS VSS sg13_lv_nmos w=4u l=2u       ; IREF, several times the pull-up
XMSD SU ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; start-up off while disabled
XMSI PB SU VSS VSS sg13_lv_nmos w=0.3u l=0.5u   ; injects tens of uA until the loop holds

* DISABLE
XMDP PB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMDN NB ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMDO OUTA ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; comparator output starts low at every enable

* CASCODE BIAS
* The diode runs at 32 times the cascodes' current density, so the mirror under them
* keeps about 4 Vt across it
XMBQ VCN PB VDD VDD sg13_lv_pmos w=2u l=2u      ; IREF
XMBM VCN VCN VSS VSS sg13_lv_nmos w=1u l=4u

* FIRST STAGE
* Mirror OTA. The kit's NMOS have an Early voltage of only 1 to 2 V at these currents, so
* the output sees a cascoded NMOS mirror below and a plain long PMOS above, which also
* lets it reach the header's gate at fast and no load (VDD - 0.18 V). FB up pushes
* current into GATE, so the header weakens and VDRV falls.
XMT TAIL NB VSS VSS sg13_lv_nmos w=4u l=2u      ; IREF
XM1 D1 FB TAIL VSS sg13_lv_nmos w=20u l=1u      ; W/L 20 keeps the pair in weak inversion at VREF 0.55 V, slow
XM2 D2 VREF TAIL VSS sg13_lv_nmos w=20u l=1u    ; 20 um2 for about 1 mV offset, small at FB's 520 kohm
XMD1 D1 D1 VDD VDD sg13_lv_pmos w=2u l=2u
XMD2 D2 D2 VDD VDD sg13_lv_pmos w=2u l=2u
XMO1 OUTA D1 VDD VDD sg13_lv_pmos w=2u l=2u     ; Early voltage of tens of volts, no cascode needed
XMO2 Q2 D2 VDD VDD sg13_lv_pmos w=2u l=2u
XMQ2 N1 VCN Q2 VDD sg13_lv_pmos w=2u l=1u       ; holds XMO2 near XMO1's drain voltage, whose current falls off steeply near 1 V
XMK1 N1 VCN M1 VSS sg13_lv_nmos w=4u l=1u
XMK2 OUTA VCN M2 VSS sg13_lv_nmos w=4u l=1u
XMN1 M1 N1 VSS VSS sg13_lv_nmos w=2u l=2u       ; 4 um2, its mismatch is about that of the pair
XMN2 M2 N1 VSS VSS sg13_lv_nmos w=2u l=2u

* OUTPUT SWITCH
* Open until LOCK, so the soft start's own sink sets the ramp
XMWN OUTA LOCK GATE VSS sg13_lv_nmos w=0.3u l=0.13u
XMWP OUTA LOCKB GATE VDD sg13_lv_pmos w=0.3u l=0.13u

* LOCK DETECT
* Before LOCK the open first stage is the comparator, low while FB is under VREF. After
* LOCK, OUTA sits at the header's gate voltage near the detector's threshold, so the
* pull-down is cut and a keeper holds DETB high to avoid a standing current.
XMCP DETB OUTA VDD VDD sg13_lv_pmos w=0.15u l=2u
XMCN DETB OUTA DM VSS sg13_lv_nmos w=0.15u l=2u ; long, leaks little with OUTA at the tail voltage
XMCC DM LOCKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMCK DETB LOCKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XDET DETB SET VDD VSS erramp_inv

* LOCK LATCH
* Reset wins, so LOCK is low whenever the amplifier is disabled
XLA ENB QB Q VDD VSS erramp_nor2
XLB SET Q QB VDD VSS erramp_nor2
XLO1 Q LOCKB VDD VSS erramp_inv
XLO2 LOCKB LOCK VDD VSS erramp_inv

.ends erramp
