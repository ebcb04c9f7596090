ledrail low range at full load
.param vdd=1.2 iload=20 range=0
.include ../spice/core.sp
.include steady.sp
.end
