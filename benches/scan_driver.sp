* scan_driver: pixel-select sequencer in d_cosim, selects buffered by sg13g2_buf_1

.subckt scan_driver clk rst_n run vddd vss
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ dwell=15

* The bridges and the dwell bits work against ground, so vss must be node 0.
* libvvp runs one simulation per process: one scan_driver per deck, one transient per ngspice run.

* control inputs
acontrol [clk rst_n run] [clk_d rst_n_d run_d] control_bridge

* dwell bits from the instance parameter (0 to 255), MSB first
vdwell7 dwell7 vss {vddd * (floor(dwell / 128) - 2 * floor(dwell / 256))}
vdwell6 dwell6 vss {vddd * (floor(dwell / 64) - 2 * floor(dwell / 128))}
vdwell5 dwell5 vss {vddd * (floor(dwell / 32) - 2 * floor(dwell / 64))}
vdwell4 dwell4 vss {vddd * (floor(dwell / 16) - 2 * floor(dwell / 32))}
vdwell3 dwell3 vss {vddd * (floor(dwell / 8) - 2 * floor(dwell / 16))}
vdwell2 dwell2 vss {vddd * (floor(dwell / 4) - 2 * floor(dwell / 8))}
vdwell1 dwell1 vss {vddd * (floor(dwell / 2) - 2 * floor(dwell / 4))}
vdwell0 dwell0 vss {vddd * (floor(dwell / 1) - 2 * floor(dwell / 2))}
adwell [dwell7 dwell6 dwell5 dwell4 dwell3 dwell2 dwell1 dwell0]
+ [dwell7_d dwell6_d dwell5_d dwell4_d dwell3_d dwell2_d dwell1_d dwell0_d] control_bridge

* sequencer
ascan [clk_d rst_n_d run_d dwell7_d dwell6_d dwell5_d dwell4_d dwell3_d dwell2_d dwell1_d dwell0_d]
+ [raw15_d raw14_d raw13_d raw12_d raw11_d raw10_d raw9_d raw8_d raw7_d raw6_d raw5_d raw4_d raw3_d raw2_d raw1_d raw0_d] scan_logic

* select bridges
araw [raw0_d raw1_d raw2_d raw3_d raw4_d raw5_d raw6_d raw7_d raw8_d raw9_d raw10_d raw11_d raw12_d raw13_d raw14_d raw15_d]
+ [raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw11 raw12 raw13 raw14 raw15] select_bridge

* select buffers
xbuf0 sel0 raw0 vddd vss sg13g2_buf_1
xbuf1 sel1 raw1 vddd vss sg13g2_buf_1
xbuf2 sel2 raw2 vddd vss sg13g2_buf_1
xbuf3 sel3 raw3 vddd vss sg13g2_buf_1
xbuf4 sel4 raw4 vddd vss sg13g2_buf_1
xbuf5 sel5 raw5 vddd vss sg13g2_buf_1
xbuf6 sel6 raw6 vddd vss sg13g2_buf_1
xbuf7 sel7 raw7 vddd vss sg13g2_buf_1
xbuf8 sel8 raw8 vddd vss sg13g2_buf_1
xbuf9 sel9 raw9 vddd vss sg13g2_buf_1
xbuf10 sel10 raw10 vddd vss sg13g2_buf_1
xbuf11 sel11 raw11 vddd vss sg13g2_buf_1
xbuf12 sel12 raw12 vddd vss sg13g2_buf_1
xbuf13 sel13 raw13 vddd vss sg13g2_buf_1
xbuf14 sel14 raw14 vddd vss sg13g2_buf_1
xbuf15 sel15 raw15 vddd vss sg13g2_buf_1

* models
* One threshold at half supply keeps a slow edge from passing through X.
.model control_bridge adc_bridge in_low={vddd / 2} in_high={vddd / 2} rise_delay=10p fall_delay=10p
* ngspice lowers the case of sim_args, so the path must be lower case in a manual run.
.model scan_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/scan_cosim.vvp"] delay=100p
.model select_bridge dac_bridge out_low=0 out_high={vddd} out_undef={vddd / 2} t_rise=100p t_fall=100p
.ends scan_driver
