rc deck, run by tests/cases/make_cases.py, whose ngspice writes ngspice_rc.raw
v1 a 0 sin(0 1 1meg)
r1 a 0 1k
.control
set num_threads=1
tran 50n 1u 0 50n
write ngspice_rc.raw v(a) i(v1)
.endc
.end
