ledrail low range at full load
.param vdd=1.2 iload=20 range=0
.include steady.sp
.end
