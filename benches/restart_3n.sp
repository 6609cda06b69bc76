* restart_3n: the bias in the whole row at 3 nA after en rises and after a code change
.param light=3n
.include restart_row.sp
.include restart_events.sp
.end
