phasegen block testbench
.lib cornerMOSlv.lib mos_tt
.include ../../spice/phasegen.sp

.param vdd=1.2
.temp 27
.option reltol=1e-4 method=gear
* Other corners: mos_ss with vdd=1.08 and .temp -40, mos_ff with vdd=1.32
* and .temp 125.

* SCHEDULE
* Cycle k starts at tc(k), the 50% point of the CLK source's rising edge. The
* part offsets are replaced after a first run has located the phases.
.param period=20n tclk=1n tedge=50p
.param off_p1=5n off_gap1=10.4n off_p2=15.4n off_gap2=0.4n
.func tc(k) {tclk + 50p + k*period}
.func step(t) {t - tedge/2}

* SUPPLIES
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* CLOCK
* Stopped high in cycle 44, so the last RUN0 fall meets a clock at rest.
Vckp ckp 0 PULSE(0 {vdd} {tclk} 100p 100p {period/2 - 100p} {period})
Bck cks 0 V = time < {tc(44) + 5n} ? v(ckp) : {vdd}
Rck cks clk 100

* CONTROLS
Vrun0 run0 0 PWL(0 0
+ {step(tc(2) + off_p1)} 0 {step(tc(2) + off_p1) + tedge} {vdd}
+ {step(tc(34) + off_p2)} {vdd} {step(tc(34) + off_p2) + tedge} 0
+ {step(tc(37) + off_gap1)} 0 {step(tc(37) + off_gap1) + tedge} {vdd}
+ {step(tc(45) + off_p1)} {vdd} {step(tc(45) + off_p1) + tedge} 0)

Vrun1 run1 0 PWL(0 0
+ {step(tc(10) + off_p1)} 0 {step(tc(10) + off_p1) + tedge} {vdd}
+ {step(tc(13) + off_p1)} {vdd} {step(tc(13) + off_p1) + tedge} 0
+ {step(tc(16) + off_gap1)} 0 {step(tc(16) + off_gap1) + tedge} {vdd}
+ {step(tc(19) + off_gap1)} {vdd} {step(tc(19) + off_gap1) + tedge} 0
+ {step(tc(22) + off_p2)} 0 {step(tc(22) + off_p2) + tedge} {vdd}
+ {step(tc(25) + off_p2)} {vdd} {step(tc(25) + off_p2) + tedge} 0
+ {step(tc(28) + off_gap2)} 0 {step(tc(28) + off_gap2) + tedge} {vdd}
+ {step(tc(31) + off_gap2)} {vdd} {step(tc(31) + off_gap2) + tedge} 0)

Vdone done 0 PWL(0 0
+ {step(tc(7) + off_p2)} 0 {step(tc(7) + off_p2) + tedge} {vdd}
+ {step(tc(40) + off_p2)} {vdd} {step(tc(40) + off_p2) + tedge} 0)

* BLOCK
Xpg clk run0 run1 done p1_0 p2_0 p1_1 p2_1 vdd 0 phasegen

* DRIVER INPUT LOADS
.subckt driver_input in vload
XMn out in 0 0 sg13_lv_nmos w=1u l=0.13u
XMp out in vload vload sg13_lv_pmos w=2.5u l=0.13u
Cwire in 0 5f
.ends
Xload10 p1_0 vload driver_input
Xload20 p2_0 vload driver_input
Xload11 p1_1 vload driver_input
Xload21 p2_1 vload driver_input

.control
set num_threads=1
option noinit
let errors = 0

* MOS COUNT
set width=2000
listing e > phasegen_listing.txt
shell grep -c -E [0-9].:.n[.]xpg[.] phasegen_listing.txt | xargs echo mos_count "="
shell rm -f phasegen_listing.txt

* LOCATE THE PHASES
* RUN0 rises inside P1 of cycle 2, so cycle 3 is the first full one. The
* middle of a phase is taken at the outputs. A gap event is placed where the
* latches see the gap, a quarter of the way from the internal phase falling
* to the complement of the next phase falling. That leaves the hold latch
* closed and the enable latch time to set, and sits up to 100 ps ahead of
* the gap at the outputs.
save v(vdd) v(cks) v(p1_0) v(p2_0) v(xpg.p1) v(xpg.p2) v(xpg.p1_n) v(xpg.p2_n)
tran 20p 85n
let vh = 0.5*v(vdd)[0]
let c2 = -1
meas tran c2 when v(cks)=$&vh rise=3 > /dev/null
let c3 = -1
meas tran c3 when v(cks)=$&vh rise=4 > /dev/null
let p1r = -1
meas tran p1r when v(p1_0)=$&vh rise=1 td=$&c3 > /dev/null
let p1f = -1
meas tran p1f when v(p1_0)=$&vh fall=1 td=$&p1r > /dev/null
let p2r = -1
meas tran p2r when v(p2_0)=$&vh rise=1 td=$&p1f > /dev/null
let p2f = -1
meas tran p2f when v(p2_0)=$&vh fall=1 td=$&p2r > /dev/null
let gap1a = -1
meas tran gap1a when v(xpg.p1)=$&vh fall=1 td=$&c3 > /dev/null
let gap1b = -1
meas tran gap1b when v(xpg.p2_n)=$&vh fall=1 td=$&gap1a > /dev/null
let gap2a = -1
meas tran gap2a when v(xpg.p2)=$&vh fall=1 td=$&gap1b > /dev/null
let gap2b = -1
meas tran gap2b when v(xpg.p1_n)=$&vh fall=1 td=$&gap2a > /dev/null
if c2 lt 0 | c3 lt 0 | p1r lt 0 | p1f lt 0 | p2r lt 0 | p2f lt 0 | gap1a lt 0 | gap1b lt 0 | gap2a lt 0 | gap2b lt 0
  echo "error: phases not found in the first run"
  quit 1
end
let period = c3 - c2
let x = (p1r + p1f)/2 - c3
set off_p1 = "$&x"
let x = gap1a + 0.25*(gap1b - gap1a) - c3
set off_gap1 = "$&x"
let x = (p2r + p2f)/2 - c3
set off_p2 = "$&x"
let x = gap2a + 0.25*(gap2b - gap2a) - c3 - period
set off_gap2 = "$&x"
let x = (gap1b - gap1a)*1e12
echo latch_gap_p1_p2_ps = $&x
let x = (gap2b - gap2a)*1e12
echo latch_gap_p2_p1_ps = $&x
alterparam off_p1 = $off_p1
alterparam off_gap1 = $off_gap1
alterparam off_p2 = $off_p2
alterparam off_gap2 = $off_gap2
reset

* MAIN RUN
save v(vdd) v(cks) v(run0) v(run1) v(done) v(p1_0) v(p2_0) v(p1_1) v(p2_1) i(vdd)
tran 20p 921n
let vh = 0.5*v(vdd)[0]
let v10 = 0.1*v(vdd)[0]
let v90 = 0.9*v(vdd)[0]
let c0 = -1
meas tran c0 when v(cks)=$&vh rise=1 > /dev/null
let c1 = -1
meas tran c1 when v(cks)=$&vh rise=2 > /dev/null
if c0 lt 0 | c1 lt 0
  echo "error: no clock edges"
  quit 1
end
let period = c1 - c0

* STEADY STATE
* Cycle 5 has both slices switching, with DONE low.
let c5 = c0 + 5*period
foreach out p1_0 p2_0 p1_1 p2_1
  let t10r = -1
  meas tran t10r when v($out)=$&v10 rise=1 td=$&c5 > /dev/null
  let t90r = -1
  meas tran t90r when v($out)=$&v90 rise=1 td=$&t10r > /dev/null
  let t90f = -1
  meas tran t90f when v($out)=$&v90 fall=1 td=$&t90r > /dev/null
  let t10f = -1
  meas tran t10f when v($out)=$&v10 fall=1 td=$&t90f > /dev/null
  let tr = -1
  meas tran tr when v($out)=$&vh rise=1 td=$&c5 > /dev/null
  let tf = -1
  meas tran tf when v($out)=$&vh fall=1 td=$&tr > /dev/null
  if t10r lt 0 | t90r lt 0 | t90f lt 0 | t10f lt 0 | tr lt 0 | tf lt 0
    echo "error: no pulse on $out in cycle 5"
    let errors = errors + 1
  end
  let x = (t90r - t10r)*1e12
  echo {$out}_rise_ps = $&x
  let x = (t10f - t90f)*1e12
  echo {$out}_fall_ps = $&x
  let x = (tf - tr)*1e9
  echo {$out}_high_ns = $&x
end

* GAPS
let f10 = -1
meas tran f10 when v(p1_0)=$&vh fall=1 td=$&c5 > /dev/null
let r20 = -1
meas tran r20 when v(p2_0)=$&vh rise=1 td=$&f10 > /dev/null
let f20 = -1
meas tran f20 when v(p2_0)=$&vh fall=1 td=$&r20 > /dev/null
let r10 = -1
meas tran r10 when v(p1_0)=$&vh rise=1 td=$&f20 > /dev/null
let f11 = -1
meas tran f11 when v(p1_1)=$&vh fall=1 td=$&c5 > /dev/null
let r21 = -1
meas tran r21 when v(p2_1)=$&vh rise=1 td=$&f11 > /dev/null
let f21 = -1
meas tran f21 when v(p2_1)=$&vh fall=1 td=$&r21 > /dev/null
let r11 = -1
meas tran r11 when v(p1_1)=$&vh rise=1 td=$&f21 > /dev/null
if f10 lt 0 | r20 lt 0 | f20 lt 0 | r10 lt 0 | f11 lt 0 | r21 lt 0 | f21 lt 0 | r11 lt 0
  echo "error: gap edges not found"
  let errors = errors + 1
end
let x = (r20 - f10)*1e12
echo gap_p1_p2_ps = $&x
let x = (r10 - f20)*1e12
echo gap_p2_p1_ps = $&x
let x = (r21 - f11)*1e12
echo gap_p1_p2_slice1_ps = $&x
let x = (r11 - f21)*1e12
echo gap_p2_p1_slice1_ps = $&x
let x = (r11 - r10)*1e12
echo slice_skew_ps = $&x


* SUPPLY CURRENT
* Both slices running, RUN0 low with the clock running, slice 1 held, and at
* rest after the clock has stopped.
let from = c0 + 4*period
let to = c0 + 7*period
let x = 1
meas tran x avg i(vdd) from=$&from to=$&to > /dev/null
let idd_run = -x*1e6
let from = c0 + 0.5*period
let to = c0 + 2*period
let x = 1
meas tran x avg i(vdd) from=$&from to=$&to > /dev/null
let idd_idle = -x*1e6
let from = c0 + 32*period
let to = c0 + 34*period
let x = 1
meas tran x avg i(vdd) from=$&from to=$&to > /dev/null
let idd_hold = -x*1e6
let from = c0 + 45.6*period
let to = c0 + 46*period
let x = 1
meas tran x avg i(vdd) from=$&from to=$&to > /dev/null
let idd_rest = -x*1e9
if idd_run lt 0 | idd_idle lt 0 | idd_hold lt 0 | idd_rest lt -1
  echo "error: supply current not measured"
  let errors = errors + 1
end
echo idd_run_ua = $&idd_run
echo idd_idle_ua = $&idd_idle
echo idd_hold_ua = $&idd_hold
echo idd_rest_na = $&idd_rest

* EVENTS
let ta = -1
meas tran ta when v(run0)=$&vh rise=1 > /dev/null
let tb = -1
meas tran tb when v(run0)=$&vh fall=1 > /dev/null
let tc = -1
meas tran tc when v(run0)=$&vh rise=2 > /dev/null
let td = -1
meas tran td when v(run0)=$&vh fall=2 > /dev/null
if ta lt 0 | tb lt 0 | tc lt 0 | td lt 0
  echo "error: RUN0 edges not found"
  quit 1
end
let event = vector(11)
let x = -1
meas tran x when v(done)=$&vh rise=1 > /dev/null
let event[0] = x
let index = 1
let k = 1
while k le 4
  let x = -1
  meas tran x when v(run1)=$&vh rise=$&k > /dev/null
  let event[index] = x
  let x = -1
  meas tran x when v(run1)=$&vh fall=$&k > /dev/null
  let event[index + 1] = x
  let index = index + 2
  let k = k + 1
end
let event[9] = tc
let x = -1
meas tran x when v(done)=$&vh fall=1 > /dev/null
let event[10] = x
if vecmin(event) lt 0
  echo "error: RUN1 or DONE edges not found"
  quit 1
end

* RUN0 RELEASE
* The first release falls inside P1 and the second in the gap after P1 (with
* DONE high, so slice 1 goes on hold at the next P1).
foreach out p1_0 p2_0 p1_1 p2_1
  let tr = -1
  meas tran tr when v($out)=$&vh rise=1 td=$&ta > /dev/null
  let tf = -1
  meas tran tf when v($out)=$&vh fall=1 td=$&tr > /dev/null
  let tr2 = -1
  meas tran tr2 when v($out)=$&vh rise=1 td=$&tc > /dev/null
  let tf2 = -1
  meas tran tf2 when v($out)=$&vh fall=1 td=$&tr2 > /dev/null
  if tr lt 0 | tf lt 0 | tr2 lt 0 | tf2 lt 0
    echo "error: no pulse on $out after a RUN0 release"
    let errors = errors + 1
  end
  let x = (tf - tr)*1e9
  echo run0_release_{$out}_ns = $&x
  let x = (tf2 - tr2)*1e9
  echo run0_rerun_{$out}_ns = $&x
end

* RUN0 STOP
* The first stop falls inside P2 with slice 1 held, the second after the
* clock has stopped inside P1.
let stop = vector(4)
let x = -1
meas tran x when v(p2_0)=$&vh fall=1 td=$&tb > /dev/null
let stop[0] = x - tb
let x = -1
meas tran x when v(p1_1)=$&vh fall=1 td=$&tb > /dev/null
let stop[1] = x - tb
let x = -1
meas tran x when v(p1_0)=$&vh fall=1 td=$&td > /dev/null
let stop[2] = x - td
let x = -1
meas tran x when v(p1_1)=$&vh fall=1 td=$&td > /dev/null
let stop[3] = x - td
if vecmin(stop) lt 0 | vecmax(stop) gt 1e-9
  echo "error: an output did not stop within 1 ns of RUN0 falling"
  let errors = errors + 1
end
let x = stop[0]*1e12
echo run0_stop_p2_0_ps = $&x
let x = stop[1]*1e12
echo run0_stop_p1_1_ps = $&x
let x = stop[2]*1e12
echo run0_stop_noclk_p1_0_ps = $&x
let x = stop[3]*1e12
echo run0_stop_noclk_p1_1_ps = $&x

let low = 0
let from = tb + 1e-9
foreach out p1_0 p2_0 p1_1 p2_1
  let x = 9
  meas tran x max v($out) from=0 to=$&ta > /dev/null
  let y = 9
  meas tran y max v($out) from=$&from to=$&tc > /dev/null
  if x gt low
    let low = x
  end
  if y gt low
    let low = y
  end
end
if low gt 5
  echo "error: outputs not measured while RUN0 is low"
  let errors = errors + 1
end
echo run0_low_max_v = $&low

* PULSES
* Every pulse of every output is listed. The window around each slice 1
* event starts an eighth of a cycle before it and ends 2.375 cycles after it,
* so both ends stay clear of the output edges. Pulses ended by RUN0 falling are
* meant to be cut and are left out of the short-pulse count.
let short = 0
let minwidth1 = vector(11)*0 + 1
let minwidth2 = vector(11)*0 + 1
let p2starts = vector(11)*0
let p1ends = vector(11)*0
let donelow = vector(4)*0
let window = 2.375*period
let from = c0 + 3*period
let to = c0 + 7*period
let outindex = 0
foreach out p1_0 p2_0 p1_1 p2_1
  let high = v($out) gt vh
  let n = length(high)
  let up = high[1,n-1] gt high[0,n-2]
  let rises = floor(mean(up)*length(up) + 0.5)
  if rises lt 1
    echo "error: no pulses on $out"
    let errors = errors + 1
  end
  let k = 1
  while k le rises
    let tr = -1
    meas tran tr when v($out)=$&vh rise=$&k > /dev/null
    let tf = -1
    meas tran tf when v($out)=$&vh fall=1 td=$&tr > /dev/null
    if tr lt 0 | tf lt 0
      echo "error: pulse $&k on $out not measured"
      let errors = errors + 1
      break
    end
    let w = tf - tr
    let cut = ((tf gt tb) & (tf lt tb + 1e-9)) | ((tf gt td) & (tf lt td + 1e-9))
    if (w lt 8e-9) & (cut eq 0)
      let x = tr*1e9
      let y = w*1e9
      echo "short pulse on $out at $&x ns, $&y ns wide"
      let short = short + 1
    end
    if (tr gt from) & (tr lt to)
      let donelow[outindex] = donelow[outindex] + 1
    end
    let i = 0
    while i lt 11
      let near = (tf gt event[i] - period) & (tr lt event[i] + window)
      let after = (tr gt event[i] - period/8) & (tr lt event[i] + window)
      let ends = (tf gt event[i] - period/8) & (tf lt event[i] + window)
      if outindex eq 2
        if near & (w lt minwidth1[i])
          let minwidth1[i] = w
        end
        if ends
          let p1ends[i] = p1ends[i] + 1
        end
      end
      if outindex eq 3
        if near & (w lt minwidth2[i])
          let minwidth2[i] = w
        end
        if after
          let p2starts[i] = p2starts[i] + 1
        end
      end
      let i = i + 1
    end
    let k = k + 1
  end
  let outindex = outindex + 1
end
echo short_pulses = $&short
let x = donelow[2]
echo done_low_p1_1_pulses = $&x
let x = donelow[3]
echo done_low_p2_1_pulses = $&x

* SLICE 1 EVENTS
* For each RUN1, DONE or second RUN0 edge: the shortest P1_1 and P2_1 pulse
* from one cycle before to the end of the window, and the P2_1 pulses that
* start and the P1_1 pulses that end inside the window, against the counts
* expected from the hold rules.
let expectstarts = vector(11)*0
let expectends = vector(11)*0
compose expectstarts values 0 3 0 2 1 2 0 2 0 1 2
compose expectends values 0 3 0 2 1 2 0 2 0 0 2
let sequence = 0
let i = 0
foreach name done_stop release_p1 stop_p1 release_gap1 stop_gap1 release_p2 stop_p2 release_gap2 stop_gap2 run0_rerun done_release
  let x = minwidth1[i]*1e9
  echo {$name}_p1_1_min_ns = $&x
  let x = minwidth2[i]*1e9
  echo {$name}_p2_1_min_ns = $&x
  let x = p2starts[i]
  echo {$name}_p2_1_starts = $&x
  let x = p1ends[i]
  echo {$name}_p1_1_ends = $&x
  if (p2starts[i] ne expectstarts[i]) | (p1ends[i] ne expectends[i])
    let sequence = sequence + 1
  end
  let i = i + 1
end
echo slice1_sequence_errors = $&sequence

* OVERLAP AND BOTH LOW
let both0 = (v(p1_0) + v(p2_0) - abs(v(p1_0) - v(p2_0)))/2
let both1 = (v(p1_1) + v(p2_1) - abs(v(p1_1) - v(p2_1)))/2
let x = vecmax(both0)
echo overlap_slice0_v = $&x
let x = vecmax(both1)
echo overlap_slice1_v = $&x
let either0 = (v(p1_0) + v(p2_0) + abs(v(p1_0) - v(p2_0)))/2
let either1 = (v(p1_1) + v(p2_1) + abs(v(p1_1) - v(p2_1)))/2
let from1 = ta + 2*period
let from2 = tc + 2*period
foreach slice 0 1
  let high = either{$slice} gt vh
  let n = length(high)
  let down = high[1,n-1] lt high[0,n-2]
  let falls = floor(mean(down)*length(down) + 0.5)
  let longest = 0
  let k = 1
  while k le falls
    let tf = -1
    meas tran tf when either{$slice}=$&vh fall=$&k > /dev/null
    let inside = ((tf gt from1) & (tf lt tb)) | ((tf gt from2) & (tf lt td))
    if inside
      let tr = -1
      meas tran tr when either{$slice}=$&vh rise=1 td=$&tf > /dev/null
      if tr lt 0
        echo "error: gap $&k of slice $slice not measured"
        let errors = errors + 1
      end
      if tr - tf gt longest
        let longest = tr - tf
      end
    end
    let k = k + 1
  end
  let x = longest*1e12
  echo both_low_max_slice{$slice}_ps = $&x
end

echo bench_errors = $&errors
if errors gt 0
  quit 1
end
.endc
.end
