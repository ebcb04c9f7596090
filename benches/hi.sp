ledrail high range at full load
.param vdd=1.2 iload=100 range=1
.include ../spice/core.sp
.include steady.sp
.end
