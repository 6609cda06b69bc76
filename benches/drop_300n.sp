* drop_300n: the bias in the whole row at 300 nA after en drops for 10 us while running
.param light=300n
.include restart_row.sp
.include drop_events.sp
.end
