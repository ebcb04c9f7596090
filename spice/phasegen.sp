* GATES
.subckt phasegen_inv A Y VDD VSS wn=0.5u wp=1u
XMn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends

.subckt phasegen_nor2 A B Y VDD VSS wn=0.5u wp=2u
XMna Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMnb Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMpa m A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMpb Y B m VDD sg13_lv_pmos w={wp} l=0.13u
.ends

* A sits at the output end of the stack. B is the input that may fall while A is
* low, so the stack node is left floating only once, at 0 V, and is pumped below
* VSS by one gate edge (about 0.19 V at tt) rather than by two.
.subckt phasegen_nand2 A B Y VDD VSS wn=1u wp=1u
XMna Y A m1 VSS sg13_lv_nmos w={wn} l=0.13u
XMnb m1 B VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMpa Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMpb Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends

* Phase enable. Set only while the phase is low (PN high), cleared at any time
* by RUN or ALLOW low. The hold term uses EN alone, so a skew between the
* phase and its complement cannot glitch the latch.
* RUN, the first input to fall at a stop, is at the VSS end of the NMOS stack, so
* the node above it follows EN_N up instead of floating at 0 V while later edges
* pump it below VSS. In the PMOS stack PN, which toggles while EN is low, is at
* the VDD end, so its rise meets a node that EN_N still drives.
.subckt phasegen_enable RUN PN EN EN_N VDD VSS
XMna EN_N PN m1 VSS sg13_lv_nmos w=0.5u l=0.13u
XMnc EN_N EN m1 VSS sg13_lv_nmos w=0.5u l=0.13u
XMnb m1 RUN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMpa EN_N RUN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMpc EN_N EN m2 VDD sg13_lv_pmos w=0.5u l=0.13u
XMpb m2 PN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMni EN EN_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMpi EN EN_N VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends

.subckt phasegen_enable2 RUN ALLOW PN EN EN_N VDD VSS
XMnc EN_N PN m2 VSS sg13_lv_nmos w=0.5u l=0.13u
XMnd EN_N EN m2 VSS sg13_lv_nmos w=0.5u l=0.13u
XMnb m2 ALLOW m1 VSS sg13_lv_nmos w=0.5u l=0.13u
XMna m1 RUN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMpa EN_N RUN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMpb EN_N ALLOW VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMpd EN_N EN m3 VDD sg13_lv_pmos w=0.5u l=0.13u
XMpc m3 PN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMni EN EN_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMpi EN EN_N VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends

* Hold flip-flop, loaded as CK rises, its output cleared at any time by RUN low.
* The master follows D while CK is low, so the hold changes only just after P1
* rises, while P1_1 is high anyway and P2 is low. A request that changes near
* the end of P1 (DONE is asynchronous) then waits for the next P1 and never
* cuts P1_1 or P2_1.
* RUN gates a buffered copy z of the stored node, not the stored node itself, so
* the Q_N edge at a stop does not lift the storage node above VDD through the
* NAND's gate-drain capacitance.
.subckt phasegen_hold D RUN CK CK_N Q Q_N VDD VSS
XMmn D CK_N w VSS sg13_lv_nmos w=0.3u l=0.13u    ; minimum: the hold is not timing critical
XMmp D CK w VDD sg13_lv_pmos w=0.3u l=0.13u
XMvn v w VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMvp v w VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMgn w v m4 VSS sg13_lv_nmos w=0.3u l=0.13u
XMgck m4 CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMgp w v m5 VDD sg13_lv_pmos w=0.3u l=0.13u
XMgckp m5 CK_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMtn w CK x VSS sg13_lv_nmos w=0.3u l=0.13u
XMtp w CK_N x VDD sg13_lv_pmos w=0.3u l=0.13u
XMyn y x VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMyp y x VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMfn x y m2 VSS sg13_lv_nmos w=0.3u l=0.13u
XMfck m2 CK_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMfp x y m3 VDD sg13_lv_pmos w=0.3u l=0.13u
XMfckp m3 CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMzn z y VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; a low-impedance copy for the NAND below
XMzp z y VDD VDD sg13_lv_pmos w=1u l=0.13u
XMna Q_N RUN m1 VSS sg13_lv_nmos w=1u l=0.13u
XMnb m1 z VSS VSS sg13_lv_nmos w=1u l=0.13u
XMpa Q_N z VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMpb Q_N RUN VDD VDD sg13_lv_pmos w=2u l=0.13u    ; 4x: RUN0 low must release P1_1 as fast as P1_0
XMni Q Q_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMpi Q Q_N VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends

.subckt phasegen CLK RUN0 RUN1 DONE P1_0 P2_0 P1_1 P2_1 VDD VSS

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
Xreq RUN1 done_n request VDD VSS phasegen_nor2 wn=0.3u wp=0.6u
Xhold request RUN0 p1 p1_n hold hold_n VDD VSS phasegen_hold

* OUTPUTS
* RUN0 stops the outputs through the enables, which it clears at once, about
* 0.24 ns after its fall at tt (the phase generator's bench).
Xg10 p1 en1 p1_0_n VDD VSS phasegen_nand2 wn=1u wp=1u   ; 2-stack NMOS at 2x the inverter's
Xo10 p1_0_n P1_0 VDD VSS phasegen_inv wn=1u wp=2.5u           ; matches the driver's first stage
Xg20 p2 en2 p2_0_n VDD VSS phasegen_nand2 wn=1u wp=1u
Xo20 p2_0_n P2_0 VDD VSS phasegen_inv wn=1u wp=2.5u
Xg11 p1 en1 p1_1_n VDD VSS phasegen_nand2 wn=1.3u wp=1.3u   ; 1.3x: the NAND2 input loads it more than an inverter
Xo11 p1_1_n hold_n P1_1 VDD VSS phasegen_nand2 wn=2u wp=2.5u   ; 2x series NMOS: same fall as the inverters
Xg21 p2 en2s1 p2_1_n VDD VSS phasegen_nand2 wn=1u wp=1u
Xo21 p2_1_n P2_1 VDD VSS phasegen_inv wn=1u wp=2.5u
.ends
