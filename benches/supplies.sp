* supplies: rails, diffusor gates, static selects and the bus termination
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* diffusor gates at one value at every corner, lambda = 1.5 pixels
vsm vsm 0 0.25
vh vh 0 0.25

* selects held low, so every pixel steers to its dump pin; the time-constant code at 0
vlow low 0 0

* bus into the transimpedance input, with pad and wire
vtia tia 0 0.6
rtia iout tia 1k
xpad iout 0 cparasitic c=200f
