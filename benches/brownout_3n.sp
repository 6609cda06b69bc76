* brownout_3n: the bias in the whole row at 3 nA after a brown-out
.param light=3n
.include restart_row.sp
.include brownout_events.sp
.end
