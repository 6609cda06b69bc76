* restart_3n: the bias in the whole row at 3 nA after en rises, after en drops for 10 us, after a brown-out
* and after a code change
.param light=3n
.include restart_row.sp
.end
