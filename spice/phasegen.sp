* GATES
.subckt phasegen_inv A Y VDD VSS wn=0.5u wp=1u
XMn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends

* The keeper holds the stack node at VSS while A is high and the output low, so no
* edge on B can pump it above VDD.
.subckt phasegen_nor2 A B Y VDD VSS wn=0.5u wp=2u
XMna Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMnb Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMpa m A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMpb Y B m VDD sg13_lv_pmos w={wp} l=0.13u
XMka m A VSS VSS sg13_lv_nmos w=0.3u l=0.13u    ; keeper
XCm m VSS cap_cmim w=2u l=2u    ; 6 fF, takes the step of each gate edge
.ends

* The keeper holds the stack node at VDD while B is low and the output high, so the
* node is driven in every state and no gate edge can pump it below VSS.
.subckt phasegen_nand2 A B Y VDD VSS wn=1u wp=1u
XMna Y A m1 VSS sg13_lv_nmos w={wn} l=0.13u
XMnb m1 B VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMpa Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMpb Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMkb m1 B VDD VDD sg13_lv_pmos w={wn/2} l=0.13u    ; keeper
XCm m1 VSS cap_cmim w=2u l=2u    ; 6 fF, takes the step of each gate edge
.ends

* Phase enable. Set only while the phase is low (PN high), cleared at any time
* by RUN or ALLOW low. The hold term uses EN alone, so a skew between the phase
* and its complement cannot glitch the latch.
* Every stack node has a keeper that drives it to the level of the output while
* the device beside it is off, so no node floats. In the PMOS stack EN sits at the
* VDD end for that reason. At a clear its keeper fights XMpa through the weak PMOS
* path for one inverter delay.
.subckt phasegen_enable RUN PN EN EN_N VDD VSS
XMna EN_N PN m1 VSS sg13_lv_nmos w=0.5u l=0.13u
XMnc EN_N EN m1 VSS sg13_lv_nmos w=0.5u l=0.13u
XMnb m1 RUN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMpa EN_N RUN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMpc EN_N PN m2 VDD sg13_lv_pmos w=0.5u l=0.13u
XMpb m2 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMkn m1 RUN VDD VDD sg13_lv_pmos w=0.3u l=0.13u    ; keepers
XMkp m2 EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XC1 m1 VSS cap_cmim w=2u l=2u    ; 6 fF each, take the step of each gate edge
XC2 m2 VSS cap_cmim w=2u l=2u
XMni EN EN_N VSS VSS sg13_lv_nmos w=1u l=0.13u    ; 2x, so EN follows EN_N before the Miller step lifts it past a rail
XMpi EN EN_N VDD VDD sg13_lv_pmos w=2u l=0.13u
XCe EN_N VSS cap_cmim w=2u l=2u    ; slows EN_N to the inverter's pace
.ends

.subckt phasegen_enable2 RUN ALLOW PN EN EN_N VDD VSS
XMnc EN_N PN m2 VSS sg13_lv_nmos w=0.5u l=0.13u
XMnd EN_N EN m2 VSS sg13_lv_nmos w=0.5u l=0.13u
XMnb m2 ALLOW m1 VSS sg13_lv_nmos w=0.5u l=0.13u
XMna m1 RUN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMpa EN_N RUN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMpb EN_N ALLOW VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMpd EN_N PN m3 VDD sg13_lv_pmos w=0.5u l=0.13u
XMpc m3 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMka m1 RUN VDD VDD sg13_lv_pmos w=0.3u l=0.13u    ; keepers
XMkb m2 ALLOW VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMkc m2 RUN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMkp m3 EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XC1 m1 VSS cap_cmim w=2u l=2u    ; 6 fF each, take the step of each gate edge
XC2 m2 VSS cap_cmim w=2u l=2u
XC3 m3 VSS cap_cmim w=2u l=2u
XMni EN EN_N VSS VSS sg13_lv_nmos w=1u l=0.13u
XMpi EN EN_N VDD VDD sg13_lv_pmos w=2u l=0.13u
XCe EN_N VSS cap_cmim w=2u l=2u
.ends

* Hold flip-flop, loaded as CK rises, its output cleared at any time by RUN low.
* The master follows D while CK is low, so the hold changes only just after P1
* rises, while P1_1 is high anyway and P2 is low. A request that changes near
* the end of P1 (DONE is asynchronous) then waits for the next P1 and never
* cuts P1_1 or P2_1.
* Both loops close through transmission gates from inverters, not through
* clocked inverters, so the flip-flop has no stack node left to float.
* RUN gates a buffered copy z of the stored node, not the stored node itself, so
* the Q_N edge at a stop does not lift the storage node above VDD through the
* NAND's gate-drain capacitance.
.subckt phasegen_hold D RUN CK CK_N Q_N VDD VSS

* MASTER
XMmn D CK_N w VSS sg13_lv_nmos w=0.3u l=0.13u    ; minimum: the hold is not timing critical
XMmp D CK w VDD sg13_lv_pmos w=0.3u l=0.13u
XMvn v w VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMvp v w VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XCw w VSS cap_cmim w=2u l=2u    ; 6 fF, holds w while P1 and P1_N pass each other
XMgn g v VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMgp g v VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMgtn g CK w VSS sg13_lv_nmos w=0.3u l=0.13u
XMgtp g CK_N w VDD sg13_lv_pmos w=0.3u l=0.13u

* SLAVE
XMtn w CK x VSS sg13_lv_nmos w=0.3u l=0.13u
XMtp w CK_N x VDD sg13_lv_pmos w=0.3u l=0.13u
XMyn y x VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMyp y x VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XCx x VSS cap_cmim w=2u l=2u    ; as w
XMfn f y VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMfp f y VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMftn f CK_N x VSS sg13_lv_nmos w=0.3u l=0.13u
XMftp f CK x VDD sg13_lv_pmos w=0.3u l=0.13u

* OUTPUT
XMzn z y VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; a low-impedance copy for the NAND below
XMzp z y VDD VDD sg13_lv_pmos w=1u l=0.13u
XMna Q_N RUN m1 VSS sg13_lv_nmos w=1u l=0.13u
XMnb m1 z VSS VSS sg13_lv_nmos w=1u l=0.13u
XMkb m1 z VDD VDD sg13_lv_pmos w=0.5u l=0.13u    ; keeper and capacitor as in the NAND2
XCm m1 VSS cap_cmim w=2u l=2u
XMpa Q_N z VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMpb Q_N RUN VDD VDD sg13_lv_pmos w=2u l=0.13u    ; 4x: RUN0 low must release P1_1 as fast as P1_0
.ends

.subckt phasegen CLK RUN0 RUN1 DONE P1_0 P2_0 P1_1 P2_1 VDD VSS

* INPUT LOAD
* The control's RUN1 output buffer drives little else, and its own Miller step then
* throws RUN1 about 0.15 V past either rail at a reset (slow corner).
Xcrun1 RUN1 VSS cap_cmim w=3u l=3u    ; 13 fF

* CLOCK BUFFER
Xclkin CLK clk_n VDD VSS phasegen_inv wn=0.5u wp=1u   ; small load on the 100 ohm clock line

* COMPLEMENTARY PHASES
* No gap between the phases: the cells' plates must cross at mid-swing. The P2 path
* starts through an always-on transmission gate, which matches the P1 path's inverter,
* and weak cross-coupled pairs pull the two paths into step at every stage.
Xi1 clk_n x1 VDD VSS phasegen_inv wn=1u wp=2u
XMtn clk_n VDD y1 VSS sg13_lv_nmos w=1u l=0.13u
XMtp clk_n VSS y1 VDD sg13_lv_pmos w=2u l=0.13u
Xk1a x1 y1 VDD VSS phasegen_inv wn=0.3u wp=0.6u
Xk1b y1 x1 VDD VSS phasegen_inv wn=0.3u wp=0.6u
Xd1a x1 p1_n VDD VSS phasegen_inv wn=1u wp=2u
Xd2a y1 p2_n VDD VSS phasegen_inv wn=1u wp=2u
Xk2a p1_n p2_n VDD VSS phasegen_inv wn=0.3u wp=0.6u
Xk2b p2_n p1_n VDD VSS phasegen_inv wn=0.3u wp=0.6u
Xd1b p1_n p1 VDD VSS phasegen_inv wn=1.5u wp=3u            ; 3x: fans out to both slices
Xd2b p2_n p2 VDD VSS phasegen_inv wn=1.5u wp=3u

* ENABLES
* The hold only changes while P1 is high, so the slice 1 P2 enable, although
* cleared at any time, never cuts a P2_1 pulse.
Xen1 RUN0 p1_n en1 en1_n VDD VSS phasegen_enable
Xen2 RUN0 p2_n en2 en2_n VDD VSS phasegen_enable
Xen2s1 RUN0 hold_n p2_n en2s1 en2s1_n VDD VSS phasegen_enable2

* SLICE 1 HOLD
* The request carries RUN0 as well, so a stored hold is cleared in both phases.
Xdone DONE RUN0 done_n VDD VSS phasegen_nand2 wn=0.3u wp=0.3u   ; minimum: off the phase path
* done_n sits at the VDD end of the NOR's PMOS stack, where its keeper ties the stack
* node low while DONE or RUN0 is low. At the output end its edge lifted request.
Xreq done_n RUN1 request VDD VSS phasegen_nor2 wn=0.3u wp=0.3u   ; minimum: smallest Miller step from RUN1
Xcreq request VSS cap_cmim w=2u l=2u    ; 6 fF, takes the Miller step from RUN1
Xhold request RUN0 p1 p1_n hold_n VDD VSS phasegen_hold

* OUTPUTS
* RUN0 stops the outputs through the enables, which it clears at once, about
* 0.33 ns after its fall at tt (the phase generator's bench).
Xg10 p1 en1 p1_0_n VDD VSS phasegen_nand2 wn=1u wp=1u   ; 2-stack NMOS at 2x the inverter's
Xo10 p1_0_n P1_0 VDD VSS phasegen_inv wn=1u wp=2.5u           ; matches the driver's first stage
Xg20 p2 en2 p2_0_n VDD VSS phasegen_nand2 wn=1u wp=1u
Xo20 p2_0_n P2_0 VDD VSS phasegen_inv wn=1u wp=2.5u
Xg11 p1 en1 p1_1_n VDD VSS phasegen_nand2 wn=1.3u wp=1.3u   ; 1.3x: the NAND2 input loads it more than an inverter
Xo11 p1_1_n hold_n P1_1 VDD VSS phasegen_nand2 wn=2u wp=2.5u   ; 2x series NMOS: same fall as the inverters
Xg21 p2 en2s1 p2_1_n VDD VSS phasegen_nand2 wn=1u wp=1u
Xo21 p2_1_n P2_1 VDD VSS phasegen_inv wn=1u wp=2.5u
.ends
