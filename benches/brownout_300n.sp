* brownout_300n: the bias in the whole row at 300 nA after a brown-out
.param light=300n
.include restart_row.sp
.include brownout_events.sp
.end
