.subckt discharge RUN0 OUT V2 VDD VSS

* RUN0 BUFFERS
* The latches kick their plates as they regenerate, so both plate drivers are strong
XMPI RUNI RUN0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMNI RUNI RUN0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMPQ RUNQ RUNI VDD VDD sg13_lv_pmos w=8u l=0.13u
XMNQ RUNQ RUNI VSS VSS sg13_lv_nmos w=4u l=0.13u
XMPB RUNB RUNQ VDD VDD sg13_lv_pmos w=8u l=0.13u
XMNB RUNB RUNQ VSS VSS sg13_lv_nmos w=4u l=0.13u

* V2 GATE LATCH
* A doubler cell with static plates: GV2 sits on VDD while RUN0 is low and on V2 while it is high
* Each coupling capacitor moves its node by about two thirds of VDD, enough to tip the latch
* while the rails are a VDD apart, and little enough not to throw the node a VDD past its rail
* once the rails have returned to rest. A small capacitor from each node to its own rail sets
* the latch open while the rails come up from zero with RUN0 already high.
XCG2 GV2 RUNQ cap_cmim w=4.5u l=4.5u      ; about 30 fF against the switch gate on GV2
XCG2B GV2B RUNB cap_cmim w=3u l=3u        ; about 14 fF
XCP2 GV2 V2 cap_cmim w=1.8u l=1.8u        ; about 5 fF, open state at power-up
XCP2B GV2B VDD cap_cmim w=1.8u l=1.8u
XMN2 GV2 GV2B VDD VSS sg13_lv_nmos w=0.5u l=0.13u
XMN2B GV2B GV2 VDD VSS sg13_lv_nmos w=0.5u l=0.13u
XMP2 GV2 GV2B V2 V2 sg13_lv_pmos w=0.5u l=0.13u
XMP2B GV2B GV2 V2 V2 sg13_lv_pmos w=0.5u l=0.13u

* OUT GATE LATCH
* The same cell on V2: GOUT sits on V2 while RUN0 is low and on OUT while it is high
XCG3 GOUT RUNQ cap_cmim w=4.5u l=4.5u
XCG3B GOUTB RUNB cap_cmim w=3u l=3u
XCP3 GOUT OUT cap_cmim w=1.8u l=1.8u
XCP3B GOUTB V2 cap_cmim w=1.8u l=1.8u
XMN3 GOUT GOUTB V2 VSS sg13_lv_nmos w=0.5u l=0.13u
XMN3B GOUTB GOUT V2 VSS sg13_lv_nmos w=0.5u l=0.13u
XMP3 GOUT GOUTB OUT OUT sg13_lv_pmos w=0.5u l=0.13u
XMP3B GOUTB GOUT OUT OUT sg13_lv_pmos w=0.5u l=0.13u

* SWITCHES
XMSV2 VDD GV2 V2 V2 sg13_lv_pmos w=8u l=0.13u ng=2     ; twice OUT's, since V2 also passes OUT's charge
XMSOUT V2 GOUT OUT OUT sg13_lv_pmos w=4u l=0.13u

.ends discharge
