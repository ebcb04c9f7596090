ledrail erramp reference start-up and lock from a VDD ramp
.include ../spice/erramp.sp

.param vref=0.58

* SEQUENCE (us)
*  0     VDD ramps from zero in 0.2 us, REG follows it, RUN0 low
*  1     RUN0 rises, FB at its rest level VDD/5
*  2     FB ramps through VREF at 0.6 V/us, as in the soft start's ramp, and LOCK must rise
*  3.5   RUN0 falls and LOCK must fall
Vsup vdd 0 pwl(0 0 200n {vdd})
Vea vdde vdd 0
Vreg reg 0 pwl(0 0 200n {vdd})
Vrun run0 0 pwl(0 0 1u 0 1.001u {vdd} 3.5u {vdd} 3.501u 0)
Vref vref 0 {vref}
Vfb fb 0 pwl(0 0 200n {vdd/5} 2u {vdd/5} 2.8u 0.72)

Xea fb vref reg run0 gate lock vdde 0 erramp
XCG gate 0 cap_cmim w=26u l=26u
Rgate gate vdd 10meg

* The reference current is read from a copy of its resistor across the same voltage
Brep rep 0 V=v(xea.rs)
XRrep rep 0 0 rhigh w=0.5u l=174u

.control
set num_threads=1
option reltol=1e-4 method=gear
save v(run0) v(lock) v(fb) v(vref) v(gate) i(vea) i(brep) v(xea.rs)
tran 1n 4u
let iref = -i(brep)
let isupply = -i(vea)
meas tran iref_final avg iref from=1.8u to=2u
meas tran run0_rise when v(run0)=0.5 rise=1
let iref_level = 0.9*iref_final
meas tran iref_up when iref=iref_level rise=1 td=1u
let start_ns = (iref_up - run0_rise)*1e9
let iref_ua = iref_final*1e6
meas tran isupply_avg avg isupply from=1.8u to=2u
meas tran idle_avg avg isupply from=0.8u to=1u
let supply_ua = isupply_avg*1e6
let idle_na = idle_avg*1e9
meas tran lock_rise when v(lock)=0.5 rise=1
meas tran fb_at_lock find v(fb) at=lock_rise
let lock_mv = (fb_at_lock - v(vref)[0])*1e3
meas tran lock_fall when v(lock)=0.5 fall=1
meas tran lock_after_off find v(lock) at=3.9u
print iref_ua start_ns supply_ua idle_na lock_mv lock_after_off
.endc
.end
