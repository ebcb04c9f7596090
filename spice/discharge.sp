.subckt discharge RUN0 OUT V2 VDD VSS

* WELL SELECTORS
* Until the cells deliver under load, OUT sits about a threshold under V2 and V2 under VDD.
* Each pumped well therefore follows the higher of its two rails, so neither rail's p+ is
* forward-biased into the other's well.
XMWV2A WV2 V2 VDD WV2 sg13_lv_pmos w=0.5u l=0.13u     ; WV2 to VDD while V2 is under it
XMWV2B WV2 VDD V2 WV2 sg13_lv_pmos w=0.5u l=0.13u     ; WV2 to V2 once it is above VDD
XMWOA WOUT OUT V2 WOUT sg13_lv_pmos w=0.5u l=0.13u
XMWOB WOUT V2 OUT WOUT sg13_lv_pmos w=0.5u l=0.13u

* RUN0 BUFFERS
* RUNQ rises slowly, so the gate nodes take its charge through their latches. A fast rise
* throws them above their wells whenever the rails are closer than the kick, as at every
* release and at start-up under load. Each latch is flipped at RUN0's rise by RUNB's falling
* kick alone, and RUNB has a chain of its own so that it rises with RUNQ's fall.
XMPI RUNI RUN0 VDD VDD sg13_lv_pmos w=2u l=0.13u       ; RUNQ's fast fall
XMNI RUNI RUN0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u     ; slow fall, keeps RUNQ's Miller dip under 0.1 VDD
XMPQ RUNQP RUNI VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMRQ RUNQ VSS RUNQP VDD sg13_lv_pmos w=0.5u l=1u      ; always on, a rise of 2 to 4 ns, and no Miller kick into RUNQ
XMNQ RUNQ RUNI VSS VSS sg13_lv_nmos w=4u l=0.13u      ; holds the plate as the latches regenerate
XMPJ RUNJ RUNI VDD VDD sg13_lv_pmos w=1u l=0.13u       ; slow rise, keeps RUNB's Miller dip under 0.1 VDD
XMNJ RUNJ RUNI VSS VSS sg13_lv_nmos w=2u l=0.13u       ; RUNB's rise with it
XMPB RUNB RUNJ VDD VDD sg13_lv_pmos w=8u l=0.13u
XMNB RUNB RUNJ VSS VSS sg13_lv_nmos w=4u l=0.13u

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
XMP2 GV2 GV2B V2 WV2 sg13_lv_pmos w=0.5u l=0.13u
XMP2B GV2B GV2 V2 WV2 sg13_lv_pmos w=0.5u l=0.13u

* OUT GATE LATCH
* The same cell on V2: GOUT sits on V2 while RUN0 is low and on OUT while it is high
XCG3 GOUT RUNQ cap_cmim w=4.5u l=4.5u
XCG3B GOUTB RUNB cap_cmim w=3u l=3u
XCP3 GOUT OUT cap_cmim w=1.8u l=1.8u
XCP3B GOUTB V2 cap_cmim w=1.8u l=1.8u
XMN3 GOUT GOUTB V2 VSS sg13_lv_nmos w=0.5u l=0.13u
XMN3B GOUTB GOUT V2 VSS sg13_lv_nmos w=0.5u l=0.13u
XMP3 GOUT GOUTB OUT WOUT sg13_lv_pmos w=0.5u l=0.13u
XMP3B GOUTB GOUT OUT WOUT sg13_lv_pmos w=0.5u l=0.13u
* Parked under load, OUT falls about 0.9 V under V2, and GOUTB, floating with its well on V2,
* would stay a threshold above V2, 1.1 VDD over OUT across XMP3. Once OUT lies a threshold
* under V2 this NMOS pulls GOUTB down onto OUT; GOUT then follows under V2 and lets XMN3B go.
* Minimum size: it only has to win over an off latch. Off while OUT is above V2.
XMCB GOUTB V2 OUT VSS sg13_lv_nmos w=0.5u l=0.13u

* SWITCHES
XMSV2 VDD GV2 V2 WV2 sg13_lv_pmos w=8u l=0.13u ng=2    ; twice OUT's, since V2 also passes OUT's charge
XMSOUT V2 GOUT OUT WOUT sg13_lv_pmos w=4u l=0.13u

.ends discharge
