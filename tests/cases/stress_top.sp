stress monitor test deck, hand-written, with made-up node voltages in stress.raw
.lib cornerMOSlv.lib mos_tt
.include stress_cell.inc
.param supply=1.2

vdd vdd 0 {supply}
vin in 0 pwl(0 0 1n 0 2n 1.4 3n 0)
xa vdd in mid 0
+ cell
xb vdd mid out gnd cell
rload out 0 10k

.control
set num_threads=1
tran 0.1n 10n
.endc
.end
