* Discharge block alone with EN low, for the model's bleed-down: both rails are held by sources
* that ramp the differences OUT - V2 and V2 - VDD down from one VDD to zero together, slowly
* enough that the gate latches follow. The model writes the title line before this body.

Vsup vdd 0 {vdd}
Vrun run0 0 0
Vv2 v2 0 pwl(0 {2*vdd} 0.1u {2*vdd} 2.1u {vdd})
Vout out 0 pwl(0 {3*vdd} 0.1u {3*vdd} 2.1u {vdd})
XDIS run0 out v2 vdd 0 discharge

* Gate latches in their parked state, each gate on the lower rail of its switch
.ic v(xdis.gv2)={vdd} v(xdis.gv2b)={2*vdd} v(xdis.gout)={2*vdd} v(xdis.goutb)={3*vdd}

.control
set num_threads=1
option reltol=1e-4 method=gear
save v(out) v(v2) v(vdd) i(vout) i(vv2)
tran 1n 2.1u
write block.raw
rusage time
.endc
