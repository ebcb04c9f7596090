* PINS
Rclk clks clk 100
Ren ens en 100
Rrng rngs rng 100
Rreg regs reg 100
Rvref vrefs vref 100

* LOAD
* Holds its value above 0.2 V and falls to zero at 0 V, so it never drives OUT negative.
* Node iset carries the load current in uA.
Vld out ld 0
Bload ld 0 I=v(iset)*1u*min(1, max(v(ld), 0)/0.2)

Xdut clk en rng reg vref out vdd 0 ledrail
