ledrail phase generator, enable races and phase sequence

* SCHEDULE
* The control section moves these by alterparam. Edge times are the 50% points.
.param period=20n tclk=1n tedge=50p
.param rise0=16.05n fall0=2 run1from=1 move1=2 done=0

* CLOCK
Vck cks 0 PULSE(0 {vdd} {tclk} 100p 100p {period/2 - 100p} {period})
Rck cks clk 100

* CONTROLS
Vrun0 run0 0 PWL(0 0 {rise0 - tedge/2} 0 {rise0 + tedge/2} {vdd}
+ {fall0 - tedge/2} {vdd} {fall0 + tedge/2} 0)
Vrun1 run1 0 PWL(0 {vdd*run1from} {move1 - tedge/2} {vdd*run1from}
+ {move1 + tedge/2} {vdd*(1 - run1from)})
Vdone done 0 {vdd*done}

* BLOCK
Vdd vdd 0 {vdd}
Xpg clk run0 run1 done p1_0 p2_0 p1_1 p2_1 vdd 0 phasegen

* DRIVER INPUT LOADS
.subckt driver_first_stage in vdd
XMn out in 0 0 sg13_lv_nmos w=1u l=0.13u
XMp out in vdd vdd sg13_lv_pmos w=2.5u l=0.13u
Cwire in 0 5f
.ends
Xload10 p1_0 vdd driver_first_stage
Xload20 p2_0 vdd driver_first_stage
Xload11 p1_1 vdd driver_first_stage
Xload21 p2_1 vdd driver_first_stage

.control
set num_threads=1
option reltol=1e-4 method=gear

* RACES
* Kinds 1 to 6 bisect the arrival of RUN0 or RUN1 to 1 ps, then check the
* sequence 1 ps before, at and after the first arrival that waits for the next
* phase. Kinds 7 to 15 are single runs at fixed points. An offset is in ps
* from the CLK source edge. RUN0 and RUN1 leave the routed control, through
* its clock tree and output buffers, 411 ps after CLK rises at tt, the arrival
* used for the single runs.
set arrival = 411
set errors = 0
set shortestlow = 1
set glitches = 0
set stoplate = 0
set checked = 0

* Source edges until the nominal run measures them
set t0 = 1.05e-9
set period = 20e-9
set t1 = 21.05e-9
set pindelay = 0
set lo = 0
set hi = 0

* Totals by group
* Groups are the control's own timing, RUN0 rising, RUN1 falling, RUN1 rising
* and RUN0 falling. They live in a plot of their own, as each run opens a new one.
setplot new
set keep = $curplot
let groupshort = vector(5)*0 + 1
let groupoverlap = vector(5)*0
let groupmiss = vector(5)*0

foreach kind 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set search = 0
  if ($kind ge 1) & ($kind le 6)
    set search = 1
    set lo = -900
    set hi = 1148
  end
  set round = 0

  while 1 eq 1
    if ($search eq 1) & ($hi - $lo gt 1)
      set full = 0
      let x = floor(($lo + $hi)/2)
    else
      if $search eq 1
        if $round eq 0
          if ($lo eq -900) | ($hi eq 1148)
            echo "error: kind $kind never changed its outcome between -900 and 1148 ps"
            let count = $errors + 1
            set errors = "$&count"
            break
          end
          set decision$kind = $hi
        end
        if $round ge 3
          break
        end
        let x = $hi - 1 + $round
      else
        if $round ge 1
          break
        end
        let x = 0
      end
      set full = 1
      let count = $round + 1
      set round = "$&count"
    end

    * Case setup
    set name = nominal
    set group = 0
    let rise = $t0 + 3*$period/4
    let fall = 2
    let level1 = 1
    let move = 2
    let doneset = 0
    let judgeat = 0
    set judge = none
    set takeshigh = 1
    if $kind ge 1
      let rise = $t0 + 0.15*$period
    end
    if $kind eq 1
      set name = start_p1
      set group = 1
      let rise = $t1 + x*1e-12
      let judgeat = $t1 + $period/4
      set judge = p1_0
    end
    if ($kind eq 2) | ($kind eq 3)
      set name = start_p2_0
      set group = 1
      set judge = p2_0
      if $kind eq 3
        set name = start_p2_1
        set judge = p2_1
      end
      let rise = $t1 + $period/2 + x*1e-12
      let judgeat = $t1 + 3*$period/4
    end
    if ($kind ge 4) & ($kind le 6)
      set name = hold
      set group = 2
      set judge = p1_1
      let doneset = 1
      let move = $t1 + $period + x*1e-12
      let judgeat = $t1 + 7*$period/4
      if $kind ge 5
        let level1 = 0
        set name = release_p1
        set group = 3
        set takeshigh = 0
      end
      if $kind eq 6
        set name = release_p2
        set judge = p2_1
        set takeshigh = 1
      end
    end
    if $kind eq 7
      set name = start_arrival
      let rise = $t1 + ($arrival + $pindelay)*1e-12
    end
    if ($kind ge 8) & ($kind le 11)
      set name = hold_arrival
      let doneset = 1
      let move = $t1 + ($arrival + $pindelay)*1e-12
      if ($kind eq 9) | ($kind eq 11)
        let level1 = 0
        set name = release_arrival
      end
      if $kind ge 10
        let move = $t1 - 1e-9
        set name = hold_early
        if $kind eq 11
          set name = release_early
        end
      end
    end
    if $kind eq 12
      set name = stop_p1
      set group = 4
      let fall = $t1 + $period + $decision1*1e-12
    end
    if $kind eq 13
      set name = stop_arrival
      set group = 4
      let fall = $t1 + $period + ($arrival + $pindelay)*1e-12
    end
    if $kind eq 14
      set name = stop_p2
      set group = 4
      let fall = $t1 + 3*$period/2 + $decision2*1e-12
    end
    if $kind eq 15
      set name = stop_held
      set group = 4
      let doneset = 1
      let level1 = 0
      let fall = $t1 + $period + ($arrival + $pindelay)*1e-12
    end
    if $full eq 0
      let tend = judgeat + 0.2e-9
    else
      let tend = $t1 + 2.8*$period
      if $kind eq 0
        let tend = $t0 + 3.8*$period
      end
      if fall lt 1
        let tend = fall + $period
      end
    end
    alterparam rise0 = $&rise
    alterparam fall0 = $&fall
    alterparam run1from = $&level1
    alterparam move1 = $&move
    alterparam done = $&doneset
    reset
    set casex = "$&x"
    set caserise = "$&rise"
    set casefall = "$&fall"
    set casefrom = "$&level1"
    set casemove = "$&move"
    set casedone = "$&doneset"
    set casetend = "$&tend"
    set casejudgeat = "$&judgeat"

    * Run
    save v(vdd) v(cks) v(clk) v(p1_0) v(p2_0) v(p1_1) v(p2_1)
    tran 50p $casetend
    rusage time
    let vh = 0.5*v(vdd)[0]
    let n = length(time)

    * Clock and crossing skew
    if $kind eq 0
      let c0 = -1
      meas tran c0 when v(cks)=$&vh rise=1 > /dev/null
      let c1 = -1
      meas tran c1 when v(cks)=$&vh rise=2 > /dev/null
      let start = c1 - 2e-9
      let c1pin = -1
      meas tran c1pin when v(clk)=$&vh rise=1 td=$&start > /dev/null
      if (c0 lt 0) | (c1 le c0) | (c1pin lt c1)
        echo "error: clock edges not found"
        quit 1
      end
      set t0 = "$&c0"
      let x = c1 - c0
      set period = "$&x"
      set t1 = "$&c1"
      let x = (c1pin - c1)*1e12
      set pindelay = "$&x"
      let edges = vector(8)
      let k = 0
      foreach slice 0 1
        let start = c1 + 1.5*$period
        let f1 = -1
        meas tran f1 when v(p1_$slice)=$&vh fall=1 td=$&start > /dev/null
        let r2 = -1
        meas tran r2 when v(p2_$slice)=$&vh rise=1 td=$&start > /dev/null
        let start = c1 + 2*$period - 2e-9
        let f2 = -1
        meas tran f2 when v(p2_$slice)=$&vh fall=1 td=$&start > /dev/null
        let r1 = -1
        meas tran r1 when v(p1_$slice)=$&vh rise=1 td=$&start > /dev/null
        let edges[k] = f1
        let edges[k + 1] = r2
        let edges[k + 2] = f2
        let edges[k + 3] = r1
        let k = k + 4
      end
      if vecmin(edges) lt c1
        echo "error: steady phase edges not found"
        quit 1
      end
      let x = (edges[1] - edges[0])*1e12
      set skew_p1_p2_0 = "$&x"
      let x = (edges[3] - edges[2])*1e12
      set skew_p2_p1_0 = "$&x"
      let x = (edges[5] - edges[4])*1e12
      set skew_p1_p2_1 = "$&x"
      let x = (edges[7] - edges[6])*1e12
      set skew_p2_p1_1 = "$&x"
      let x = vecmax(abs(edges[4,7] - edges[0,3]))*1e12
      set slice_skew = "$&x"
    end

    * Search step
    if $full eq 0
      let level = -1
      meas tran level find v($judge) at=$casejudgeat > /dev/null
      if level lt -0.5
        echo "error: $judge not measured in the search of $name"
        quit 1
      end
      let takes = (level gt vh) eq $takeshigh
      if takes
        set lo = $casex
      else
        set hi = $casex
      end
    else

      * Pulses
      * A pulse still high when RUN0 falls is cut on purpose and is left out of
      * the widths. Runts and dips are counted by threshold crossings before it.
      * Overlap is taken from the interpolated crossings of each output, since
      * it can be shorter than the time step. The partner's fall is sought from
      * 0.5 ns before the rise, as a crossing inside the step that holds the
      * start time is not found.
      let cut = $casefall
      let tend = time[n-1]
      let v10 = 0.1*v(vdd)[0]
      let v90 = 0.9*v(vdd)[0]
      let before = time[1,n-1] lt cut
      let runshort = 1
      let runlow = 1
      let runoverlap = 0
      let runmiss = 0
      let runglitch = 0
      let runlate = 0
      let shortat = 0
      let overlapat = 0
      set shortout = none
      set overlapout = none
      foreach slice 0 1
        foreach phase 1 2
          let other = 3 - $phase
          set out = p{$phase}_{$slice}
          set partner = p{$&other}_{$slice}
          let high = v($out) gt vh
          let rising = high[1,n-1] gt high[0,n-2]
          let falling = high[0,n-2] gt high[1,n-1]
          let rises = floor(mean(rising)*(n - 1) + 0.5)
          let whole = rises - high[n-1]
          let partnerhigh = v($partner) gt vh
          let partnerfalling = partnerhigh[0,n-2] gt partnerhigh[1,n-1]
          let lastfall = -1
          let k = 1
          while k le rises
            let tr = -1
            meas tran tr when v($out)=$&vh rise=$&k > /dev/null
            let tf = tend
            if k le whole
              let tf = -1
              meas tran tf when v($out)=$&vh fall=1 td=$&tr > /dev/null
            end
            let level = -1
            meas tran level find v($partner) at=$&tr > /dev/null
            if (tr lt 0) | (tf le tr) | (level lt -0.5)
              echo "error: pulse $&k of $out not measured in $name at $casex ps"
              let count = $errors + 1
              set errors = "$&count"
              break
            end

            if level gt vh
              let from = tr - 0.5e-9
              let ends = tend
              if mean(partnerfalling*(time[1,n-1] gt from)) gt 0
                let ends = -1
                meas tran ends when v($partner)=$&vh fall=1 td=$&from > /dev/null
              end
              if ends lt from
                echo "error: overlap on $out not measured in $name at $casex ps"
                let count = $errors + 1
                set errors = "$&count"
              end
              if ends gt tf
                let ends = tf
              end
              if ends - tr gt runoverlap
                let runoverlap = ends - tr
                let overlapat = tr
                set overlapout = $out
              end
            end

            if (tr lt $caserise) | (tr gt cut + 1e-9)
              echo "miss: $name at $casex ps, $out pulse at $&tr while RUN0 is low"
              let runmiss = runmiss + 1
            end
            if k le whole
              if tf gt cut
                if tf - cut gt runlate
                  let runlate = tf - cut
                end
              else
                let w = tf - tr
                if w lt runshort
                  let runshort = w
                  let shortat = tr
                  set shortout = $out
                end
                if (lastfall gt 0) & (tr - lastfall lt runlow)
                  let runlow = tr - lastfall
                end
                let lastfall = tf
              end
            end
            let k = k + 1
          end

          let h10 = v($out) gt v10
          let h90 = v($out) gt v90
          let falls10 = floor(mean((h10[0,n-2] gt h10[1,n-1])*before)*(n - 1) + 0.5)
          let falls50 = floor(mean(falling*before)*(n - 1) + 0.5)
          let rises90 = floor(mean((h90[1,n-1] gt h90[0,n-2])*before)*(n - 1) + 0.5)
          let rises50 = floor(mean(rising*before)*(n - 1) + 0.5)
          if falls10 gt falls50
            echo "glitch: $name at $casex ps, runt on $out"
            let runglitch = runglitch + falls10 - falls50
            let runshort = 0
          end
          if rises90 gt rises50
            echo "glitch: $name at $casex ps, dip on $out"
            let runglitch = runglitch + rises90 - rises50
          end
        end
      end

      * Sequence
      * Each half cycle is read at its middle. Slice 0 runs P1 and P2 in turn
      * from its first phase on. Slice 1 either follows it or holds P1_1 high
      * and P2_1 low, each allowed only where RUN1 and DONE ask for it as the
      * P1 half before begins, since the hold is loaded as P1 rises. Right at a
      * decision either outcome passes. In the first cycle after RUN0 rises the
      * hold is not loaded yet, so slice 1 may still follow slice 0.
      let started = 0
      let j = 0
      let at = $t0 + $period/4
      while at lt $casetend - 0.5e-9
        let pa = -1
        meas tran pa find v(p1_0) at=$&at > /dev/null
        let pb = -1
        meas tran pb find v(p2_0) at=$&at > /dev/null
        let pc = -1
        meas tran pc find v(p1_1) at=$&at > /dev/null
        let pd = -1
        meas tran pd find v(p2_1) at=$&at > /dev/null
        if (pa lt -0.5) | (pb lt -0.5) | (pc lt -0.5) | (pd lt -0.5)
          echo "error: outputs not read at $&at in $name at $casex ps"
          let count = $errors + 1
          set errors = "$&count"
          break
        end
        let a = pa gt vh
        let b = pb gt vh
        let c = pc gt vh
        let d = pd gt vh
        let first = (floor(j/2)*2) eq j
        if (at lt $caserise) | (at gt cut + 1e-9)
          if a | b | c | d
            echo "miss: $name at $casex ps, an output high at $&at while RUN0 is low"
            let runmiss = runmiss + 1
          end
        end
        if (at gt $caserise) & (at lt cut)
          let phase0 = (a eq first) & (b eq (1 - first))
          let waiting = (a eq 0) & (b eq 0) & (started eq 0) & ($caserise gt at - $period/4 - 1e-9)
          if phase0
            let started = 1
          end
          if (phase0 eq 0) & (waiting eq 0)
            echo "miss: $name at $casex ps, slice 0 at $&at, P1_0 P2_0 P1_1 P2_1 read $&a $&b $&c $&d"
            let runmiss = runmiss + 1
          end
          let early = at - 5*$period/4
          let late = at - 3*$period/5
          let lowany = (($casefrom eq 1) & (late gt $casemove)) | (($casefrom eq 0) & (early lt $casemove))
          let highany = (($casefrom eq 0) & (late gt $casemove)) | (($casefrom eq 1) & (early lt $casemove))
          let holdok = ($casedone eq 1) & lowany
          let stepok = ($casedone eq 0) | highany
          let same = (c eq a) & (d eq b)
          let held = c & (d eq 0)
          let loading = at lt $caserise + 3*$period/2
          if ((stepok & same) | (holdok & held) | (loading & same)) eq 0
            echo "miss: $name at $casex ps, slice 1 at $&at, P1_0 P2_0 P1_1 P2_1 read $&a $&b $&c $&d"
            let runmiss = runmiss + 1
          end
        end
        let j = j + 1
        let at = at + $period/2
      end

      * Totals
      let x = runshort*1e9
      let y = runoverlap*1e12
      echo "case $name at $casex ps, shortest $&x ns on $shortout at $&shortat, overlap $&y ps from $overlapout at $&overlapat, misses $&runmiss, glitches $&runglitch"
      let x = {$keep}.groupshort[$group]
      if runshort lt x
        let {$keep}.groupshort[$group] = runshort
      end
      let x = {$keep}.groupoverlap[$group]
      if runoverlap gt x
        let {$keep}.groupoverlap[$group] = runoverlap
      end
      let {$keep}.groupmiss[$group] = {$keep}.groupmiss[$group] + runmiss
      if runlow lt $shortestlow
        set shortestlow = "$&runlow"
      end
      if runlate gt $stoplate
        set stoplate = "$&runlate"
      end
      let x = $glitches + runglitch
      set glitches = "$&x"
      let x = $checked + 1
      set checked = "$&x"
    end
  end
end

* FIGURES
if $errors gt 0
  echo "error: $errors bench faults, no figures"
  quit 1
end
setplot $keep
let x = vecmin(groupshort)*1e9
echo shortest_ns = $&x
let x = $shortestlow*1e9
echo shortest_low_ns = $&x
let x = vecmax(groupoverlap)*1e12
echo overlap_ps = $&x
let x = mean(groupmiss)*5
echo misses = $&x

* Running: every group but RUN0 rising, where a short or skipped first pulse only prolongs the parked state
let running = vector(5)*0 + 1
let running[1] = 0
let x = 1
let k = 0
while k lt 5
  if running[k] & (groupshort[k] lt x)
    let x = groupshort[k]
  end
  let k = k + 1
end
let x = x*1e9
echo shortest_running_ns = $&x
let x = vecmax(groupoverlap*running)*1e12
echo overlap_running_ps = $&x
let x = mean(groupmiss*running)*5
echo misses_running = $&x
echo glitches = $glitches
let x = $stoplate*1e12
echo stop_ps = $&x
echo checked_runs = $checked
let x = $decision1 - $pindelay
echo decision_p1_ps = $&x
let x = $decision2 + $period/2*1e12 - $pindelay
echo decision_p2_0_ps = $&x
let x = $decision3 + $period/2*1e12 - $pindelay
echo decision_p2_1_ps = $&x
let x = $decision4 - $pindelay
echo decision_hold_ps = $&x
let x = $decision5 - $pindelay
echo decision_release_p1_ps = $&x
let x = $decision6 - $pindelay
echo decision_release_p2_ps = $&x
echo skew_p1_p2_0_ps = $skew_p1_p2_0
echo skew_p2_p1_0_ps = $skew_p2_p1_0
echo skew_p1_p2_1_ps = $skew_p1_p2_1
echo skew_p2_p1_1_ps = $skew_p2_p1_1
echo slice_skew_ps = $slice_skew
let k = 0
foreach group control start hold release stop
  let x = groupshort[k]*1e9
  echo shortest_{$group}_ns = $&x
  let x = groupoverlap[k]*1e12
  echo overlap_{$group}_ps = $&x
  let x = groupmiss[k]
  echo misses_{$group} = $&x
  let k = k + 1
end
.endc
