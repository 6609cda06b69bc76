* strip: pixels 7 to 9 with their links, drawn by layout/strip.py
.subckt strip pd7 pd8 pd9 d6 d7 d9 d10 vsm vh vtau vstd vcg sel7 sel8 sel9 iout idump7 idump8 idump9 vdd vddd vss
xp7 pd7 d7 d6 d8  vsm vh vtau vstd vcg sel7 iout idump7 vdd vddd vss pixel
xp8 pd8 d8 d7 d9  vsm vh vtau vstd vcg sel8 iout idump8 vdd vddd vss pixel
xp9 pd9 d9 d8 d10 vsm vh vtau vstd vcg sel9 iout idump9 vdd vddd vss pixel
.ends strip
