ledrail restart, EN held low for 2 us under 100 uA, then raised
.param iload=100 range=1 ten=0.31u tlow=2u
.include restart.sp
.include ../build/stress/junctions.save

.control
set num_threads=1
option reltol=1e-4 method=gear klu
tran 0.1n 2.9u 0 0.5n
write stress.raw
rusage time
.endc
.end
