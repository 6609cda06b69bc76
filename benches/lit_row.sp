* lit_row: the row under sixteen photodiodes, left and right halves lit apart
.include photodiode.sp
.include ../cells/row.sp

.subckt lit_row vdd vddd vss vsm vh iout
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ idump0 idump1 idump2 idump3 idump4 idump5 idump6 idump7
+ idump8 idump9 idump10 idump11 idump12 idump13 idump14 idump15
+ tau_sel0 tau_sel1 en
+ left=30n right=30n step=1 tedge=5u

* pixels 0 to 7 see left, 8 to 15 see right, each scaled by step at tedge
xpd0  pd0  vss photodiode light={left}  after={left*step}  tedge={tedge}
xpd1  pd1  vss photodiode light={left}  after={left*step}  tedge={tedge}
xpd2  pd2  vss photodiode light={left}  after={left*step}  tedge={tedge}
xpd3  pd3  vss photodiode light={left}  after={left*step}  tedge={tedge}
xpd4  pd4  vss photodiode light={left}  after={left*step}  tedge={tedge}
xpd5  pd5  vss photodiode light={left}  after={left*step}  tedge={tedge}
xpd6  pd6  vss photodiode light={left}  after={left*step}  tedge={tedge}
xpd7  pd7  vss photodiode light={left}  after={left*step}  tedge={tedge}
xpd8  pd8  vss photodiode light={right} after={right*step} tedge={tedge}
xpd9  pd9  vss photodiode light={right} after={right*step} tedge={tedge}
xpd10 pd10 vss photodiode light={right} after={right*step} tedge={tedge}
xpd11 pd11 vss photodiode light={right} after={right*step} tedge={tedge}
xpd12 pd12 vss photodiode light={right} after={right*step} tedge={tedge}
xpd13 pd13 vss photodiode light={right} after={right*step} tedge={tedge}
xpd14 pd14 vss photodiode light={right} after={right*step} tedge={tedge}
xpd15 pd15 vss photodiode light={right} after={right*step} tedge={tedge}

xrow vdd vddd vss vsm vh iout
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ idump0 idump1 idump2 idump3 idump4 idump5 idump6 idump7
+ idump8 idump9 idump10 idump11 idump12 idump13 idump14 idump15
+ tau_sel0 tau_sel1 en row
.ends lit_row
