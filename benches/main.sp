* main: half row at 10 nA and 100 nA, the sequencer scans one frame onto the bus
.include lit_row.sp
.include scan_driver.sp
.include supplies.sp

* control at vddd through 100 ohm, 200 ps edges
* The clock runs at 12.5 MHz with dwell 3, which selects each pixel for 320 ns as 50 MHz with dwell 15
* would. It reaches only the sequencer model, and each of its edges costs the whole row a dozen
* timesteps, so the frame at 50 MHz took 13 CPU minutes against 6 here.
vclk clksrc 0 pulse(0 {vddd} 10n 200p 200p 39.8n 80n)
rclk clksrc clk 100
vrst rstsrc 0 pwl(0 0 50n 0 50.2n {vddd})
rrst rstsrc rst_n 100
vrun runsrc 0 pwl(0 0 100n 0 100.2n {vddd})
rrun runsrc run 100

* one pixel every 4 clock cycles, 320 ns; the record ends before pixel 0 returns
xscan clk rst_n run vddd 0
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ scan_driver dwell=3

* dump pins on vdd, as on a chip
xlit vdd vddd 0 vsm vh iout
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ low low vddd
+ lit_row left=10n right=100n step=1

.control
set wr_singlescale
set wr_vecnames
tran 5n 5.28u
let iout = -i(vtia)
let vddd = v(vddd)
let sel0 = v(sel0)
let sel1 = v(sel1)
let sel2 = v(sel2)
let sel3 = v(sel3)
let sel4 = v(sel4)
let sel5 = v(sel5)
let sel6 = v(sel6)
let sel7 = v(sel7)
let sel8 = v(sel8)
let sel9 = v(sel9)
let sel10 = v(sel10)
let sel11 = v(sel11)
let sel12 = v(sel12)
let sel13 = v(sel13)
let sel14 = v(sel14)
let sel15 = v(sel15)
wrdata main.dat iout vddd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
.endc
.end
