ledrail restart, EN low for 200 ns from inside P2, low range, 20 uA
.param iload=20 range=0 ten=0.32u tlow=200n
.include restart.sp

.control
set num_threads=1
* At tt this run stopped on a timestep too small at the clock input near the end of the ramp;
* a 1 Tohm shunt on every node lets it through and loads no node measurably
option reltol=1e-4 method=gear rshunt=1e12 klu
tran 0.1n 1.8u 0 0.5n
write stress.raw
rusage time
.endc
.end
