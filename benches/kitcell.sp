ledrail kit sequential cell alone, clocked and cleared
* scripts/kitcells.py copies this deck next to the cell's own dut.inc, which places the cell as
* xdut on clk, d and rb, loads its outputs with the kit gates that they drive in the control and
* saves every net of its devices.
.include dut.inc
.save v(clk) v(d) v(rb)

* SEQUENCE (ns)
*  0      RESET_B low, released at 2
*  5      first rising CLK edge, 50 MHz; D stores 1 0 1 0 1 0, then 1 from 125
*  20     D moves halfway through CLK low, every 20 ns up to 120, so that its edges stand apart
*         from the clock's
*  187    RESET_B low with CLK high, released at 193
*  237    RESET_B low with CLK low, released at 243
Vsup vdd 0 {vdd}

* DRIVERS
Vclk clks 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Rclk clks clk 100
Vd ds 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0 80n 0 80.1n {vdd}
+ 100n {vdd} 100.1n 0 120n 0 120.1n {vdd})
Rd ds d 100
Vrb rbs 0 pwl(0 0 2n 0 2.1n {vdd} 187n {vdd} 187.1n 0 193n 0 193.1n {vdd}
+ 237n {vdd} 237.1n 0 243n 0 243.1n {vdd})
Rrb rbs rb 100

.control
set num_threads=1
option reltol=1e-4 method=gear
tran 5p 255n 0 20p
write kitcell.raw
rusage time
.endc
.end
