ledrail erramp regulation error at DC with the feedback divider
.include ../spice/softstart.sp
.include ../spice/erramp.sp
.include ../spice/divider.sp
.include erramp_loop.sp

* The loop of erramp_ac closed at DC
Vclose vdrv dtop 0

* The real divider alone, driven at the setpoint, for its ratio error
Vset out 0 {5*vref}
Xdiv out fbdiv vdd vdd 0 divider

.nodeset v(xea.q)={vdd} v(xea.qb)=0

.control
set num_threads=1
option reltol=1e-4 method=gear
op
if v(lock) < v(vdd)/2
  echo "error: erramp is not locked at the operating point"
  quit 1
end
let amp_pct = 100*(v(fb) - v(vref))/v(vref)
let divider_pct = 100*(v(fbdiv) - v(vref))/v(vref)
let error_pct = 100*((1 + amp_pct/100)/(1 + divider_pct/100) - 1)
let offset_pct = abs(error_pct)
let vdrv_v = v(vdrv)
print vdrv_v amp_pct divider_pct error_pct offset_pct
.endc
.end
