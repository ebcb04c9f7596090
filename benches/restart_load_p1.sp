ledrail restart, EN low for 200 ns from inside P1, high range, 100 uA
.param iload=100 range=1 ten=0.31u tlow=200n
.include restart.sp

.control
set num_threads=1
option reltol=1e-4 method=gear klu
tran 0.1n 1.1u 0 0.5n
write stress.raw
rusage time
.endc
.end
