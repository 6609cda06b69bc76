* row_schematic: sixteen plain pixels and the bias, for the power bench
.include photo_mirror.sp
.include diffusor.sp
.include ph2_lowpass.sp
.include ph1_subtractor.sp
.include readout.sp
.include cgm_bias.sp
.include pixel.sp

.subckt row_schematic vdd vddd vss vsm vh iout
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ idump0 idump1 idump2 idump3 idump4 idump5 idump6 idump7
+ idump8 idump9 idump10 idump11 idump12 idump13 idump14 idump15
+ tau_sel0 tau_sel1 en

xbias vtau vstd vcg tau_sel0 tau_sel1 en vdd vddd vss cgm_bias

* the row ends tie the outer half-link to the pixel's own node
xp0  pd0  d0  d0  d1  vsm vh vtau vstd vcg sel0  iout idump0  vdd vddd vss pixel
xp1  pd1  d1  d0  d2  vsm vh vtau vstd vcg sel1  iout idump1  vdd vddd vss pixel
xp2  pd2  d2  d1  d3  vsm vh vtau vstd vcg sel2  iout idump2  vdd vddd vss pixel
xp3  pd3  d3  d2  d4  vsm vh vtau vstd vcg sel3  iout idump3  vdd vddd vss pixel
xp4  pd4  d4  d3  d5  vsm vh vtau vstd vcg sel4  iout idump4  vdd vddd vss pixel
xp5  pd5  d5  d4  d6  vsm vh vtau vstd vcg sel5  iout idump5  vdd vddd vss pixel
xp6  pd6  d6  d5  d7  vsm vh vtau vstd vcg sel6  iout idump6  vdd vddd vss pixel
xp7  pd7  d7  d6  d8  vsm vh vtau vstd vcg sel7  iout idump7  vdd vddd vss pixel
xp8  pd8  d8  d7  d9  vsm vh vtau vstd vcg sel8  iout idump8  vdd vddd vss pixel
xp9  pd9  d9  d8  d10 vsm vh vtau vstd vcg sel9  iout idump9  vdd vddd vss pixel
xp10 pd10 d10 d9  d11 vsm vh vtau vstd vcg sel10 iout idump10 vdd vddd vss pixel
xp11 pd11 d11 d10 d12 vsm vh vtau vstd vcg sel11 iout idump11 vdd vddd vss pixel
xp12 pd12 d12 d11 d13 vsm vh vtau vstd vcg sel12 iout idump12 vdd vddd vss pixel
xp13 pd13 d13 d12 d14 vsm vh vtau vstd vcg sel13 iout idump13 vdd vddd vss pixel
xp14 pd14 d14 d13 d15 vsm vh vtau vstd vcg sel14 iout idump14 vdd vddd vss pixel
xp15 pd15 d15 d14 d15 vsm vh vtau vstd vcg sel15 iout idump15 vdd vddd vss pixel

* bias lines, 640 um each
xwtau vtau vss cparasitic c=80f
xwstd vstd vss cparasitic c=80f
xwcg  vcg  vss cparasitic c=80f

* bus along the row
xwbus iout vss cparasitic c=80f

* diffusor links, 40 um each
xwd0  d0  vss cparasitic c=5f
xwd1  d1  vss cparasitic c=5f
xwd2  d2  vss cparasitic c=5f
xwd3  d3  vss cparasitic c=5f
xwd4  d4  vss cparasitic c=5f
xwd5  d5  vss cparasitic c=5f
xwd6  d6  vss cparasitic c=5f
xwd7  d7  vss cparasitic c=5f
xwd8  d8  vss cparasitic c=5f
xwd9  d9  vss cparasitic c=5f
xwd10 d10 vss cparasitic c=5f
xwd11 d11 vss cparasitic c=5f
xwd12 d12 vss cparasitic c=5f
xwd13 d13 vss cparasitic c=5f
xwd14 d14 vss cparasitic c=5f
xwd15 d15 vss cparasitic c=5f

* select lines from the row's edge, 320 um on average
xws0  sel0  vss cparasitic c=40f
xws1  sel1  vss cparasitic c=40f
xws2  sel2  vss cparasitic c=40f
xws3  sel3  vss cparasitic c=40f
xws4  sel4  vss cparasitic c=40f
xws5  sel5  vss cparasitic c=40f
xws6  sel6  vss cparasitic c=40f
xws7  sel7  vss cparasitic c=40f
xws8  sel8  vss cparasitic c=40f
xws9  sel9  vss cparasitic c=40f
xws10 sel10 vss cparasitic c=40f
xws11 sel11 vss cparasitic c=40f
xws12 sel12 vss cparasitic c=40f
xws13 sel13 vss cparasitic c=40f
xws14 sel14 vss cparasitic c=40f
xws15 sel15 vss cparasitic c=40f
.ends row_schematic
