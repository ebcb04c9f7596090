ledrail erramp loop gain with the header and the VDRV reservoir
.include ../spice/softstart.sp
.include ../spice/erramp.sp
.include erramp_loop.sp

* LOOP BREAK
* DC closes through the inductor and the test signal enters through the capacitor, both far
* outside the band from 0.1 Hz up
Lbrk vdrv dtop 1e9
Cinj dtop inj 1
Vinj inj 0 dc 0 ac 1

* The latch is bistable at DC, so the operating point is steered into the locked state and
* checked before any figure is printed
.nodeset v(xea.q)={vdd} v(xea.qb)=0

.control
set num_threads=1
option reltol=1e-4 method=gear

* Full load as set by idrv, then the no-load sink. Each pass keeps its figures in variables,
* since every analysis starts a new plot.
let pass = 0
while pass < 2
  if pass = 1
    alter @isink[dc] = 20u
  end
  op
  if v(lock) < v(vdd)/2
    echo "error: erramp is not locked at the operating point"
    quit 1
  end
  let vdrv_v = v(vdrv)
  let fb_v = v(fb)
  print vdrv_v fb_v
  ac dec 20 0.1 100meg
  let loop = -v(vdrv)/v(dtop)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  let ampdb = db(v(vdrv)/v(fb))
  meas ac pass_gain find ampdb at=0.1
  meas ac pass_crossover when loopdb=0
  meas ac pass_phase find loopph at=pass_crossover
  let pass_pm = 180 + pass_phase
  if pass = 0
    set gain_full = "$&pass_gain"
    set fc_full = "$&pass_crossover"
    set pm_full = "$&pass_pm"
  else
    set gain_none = "$&pass_gain"
    set fc_none = "$&pass_crossover"
    set pm_none = "$&pass_pm"
  end
  let pass = pass + 1
end

* The rows read the worse of the two loads
let gain_db_full = $gain_full
let gain_db_none = $gain_none
let pm_deg_full = $pm_full
let pm_deg_none = $pm_none
let crossover_hz_full = $fc_full
let crossover_hz_none = $fc_none
let gain_db = (gain_db_full + gain_db_none - abs(gain_db_full - gain_db_none))/2
let pm_deg = (pm_deg_full + pm_deg_none - abs(pm_deg_full - pm_deg_none))/2
let crossover_hz = (crossover_hz_full + crossover_hz_none + abs(crossover_hz_full - crossover_hz_none))/2
print gain_db_full gain_db_none pm_deg_full pm_deg_none crossover_hz_full crossover_hz_none
print gain_db pm_deg crossover_hz
.endc
.end
