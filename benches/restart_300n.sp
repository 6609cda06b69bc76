* restart_300n: the bias in the whole row at 300 nA after en rises and after a code change
.param light=300n
.include restart_row.sp
.include restart_events.sp
.end
