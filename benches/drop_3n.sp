* drop_3n: the bias in the whole row at 3 nA after en drops for 10 us while running
.param light=3n
.include restart_row.sp
.include drop_events.sp
.end
