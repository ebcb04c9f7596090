.subckt softstart RUN0 LOCK VDRV DONE GATE VDD VSS

* RUN0 INVERTER
XMPI RUNB RUN0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMNI RUNB RUN0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* HEADER
* The header slews VDRV as a Miller integrator: the sink pulls a near-constant current out of
* GATE, which sits on its plateau while CM carries that current, so VDRV ramps at I/CM
* whatever the drivers draw.
XMPH VDRV GATE VDD VDD sg13_lv_pmos w=96u l=0.13u ng=24   ; about 25 ohm once fully on
XCM GATE VDRV cap_cmim w=26u l=26u                          ; 1 pF
XRS GATE SINK VSS rhigh w=0.5u l=150u                        ; about 450 kohm, 1.5 uA at the plateau
XMNS SINK SINKON VSS VSS sg13_lv_nmos w=1u l=0.13u

* SINK ENABLE
* In the regulated mode erramp takes GATE over once OUT first reaches its setpoint (LOCK), so
* the sink and the ramp floor let go of it then
XMPE1 SINKP RUNB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMPE2 SINKON LOCK SINKP VDD sg13_lv_pmos w=1u l=0.13u
XMNE1 SINKON RUNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMNE2 SINKON LOCK VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* RAMP FLOOR
* The cells deliver nothing until the swing passes their switches' threshold, so GATE is pulled
* straight down until VDRV reaches about one NMOS threshold, and the ramp goes on from there
XMPL LOW VDRV VDD VDD sg13_lv_pmos w=0.15u l=1u          ; weak, so LOW falls once VDRV is near the NMOS threshold
XMNL LOW VDRV VSS VSS sg13_lv_nmos w=2u l=0.13u
XMNK GATE LOW SINK VSS sg13_lv_nmos w=0.3u l=0.13u        ; tens of uA, slews VDRV in about 10 ns through CM

* PARKING
XMPR GATE RUN0 VDD VDD sg13_lv_pmos w=2u l=0.13u            ; header off while RUN0 is low
XMNC VDRV RUNB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2        ; drivers' supply pulled down at once

* RAMP DONE
* Skewed inverter trips only once GATE is near VSS, after VDRV has reached VDD. Regulated, GATE
* stays on its plateau, and LOCK marks the end of the ramp instead.
XMPD DETB GATE VDD VDD sg13_lv_pmos w=0.15u l=2u
XMND DETB GATE VSS VSS sg13_lv_nmos w=2u l=0.13u
XMPB DONEP DETB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMPB2 DONEB LOCK DONEP VDD sg13_lv_pmos w=1u l=0.13u
XMNB DONEB DETB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMNB2 DONEB LOCK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMPO DONE DONEB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMNO DONE DONEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

.ends softstart
