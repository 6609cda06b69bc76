* pixel: one rosedge pixel as an instance list
.subckt pixel pd dnode dleft dright vsm vh vtau vstd vcg sel iout idump vdd vddd vss
xphoto pd ph1 dnode ph2 vdd vss photo_mirror
xdiff dnode dleft dright vsm vh hgate vdd vss diffusor
xph2 ph2 lgate vtau vdd vss ph2_lowpass
xph1 ph1 hgate lgate vstd vcg pgate vdd vss ph1_subtractor
xread pgate sel iout idump vdd vddd vss readout
.ends pixel
