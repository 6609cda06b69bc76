* brownout_events: the record of a brown-out
* Sparse solver, as in the other restart records. With KLU this record alone ran 17 minutes at tt
* without finishing, where all four records took about 12 with the sparse solver.
.option sparse

.control
set wr_singlescale
set wr_vecnames

* Supplies down to 0.3 V from 60 us to 260 us, back at 2.26 ms. The photodiodes' transit time is
* held at zero, as in the start-up bench, because the brown-out takes their junctions through forward bias.
alterparam brownout=10u
reset
altermod darea tt=0
save vdd xlit.xrow.xbias.degen vreplica#branch vdump7#branch vdump8#branch vdump9#branch
tran 2u 2.45m 0 4u
let iref = i(vreplica)
let vr = v(vdd) - v(xlit.xrow.xbias.degen)
let ipix7 = -i(vdump7)
let ipix8 = -i(vdump8)
let ipix9 = -i(vdump9)
wrdata restart_brownout.dat vdd iref vr ipix7 ipix8 ipix9
.endc
