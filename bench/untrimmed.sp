vibtrim untrimmed bench: AC at code 8
.include netlist/vibtrim.spice
.include netlist/coil.spice
.include netlist/mixer_load.spice

vdd vdd 0 {vdd}
iref vdd iref 100u
vb3 b3 0 {vdd}
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vdeten deten 0 0
* high gain
vbyp byp 0 0

* port 1: 2 V EMF through 50 ohm, so the incident wave is 1 V
vs emf 0 dc 0 ac 2
rs emf p1 50
xlg p1 rfin coil l=16.5n
xls src 0 coil l=0.05n
xld vdd drn coil l=6n

xdut rfin src drn out detp detn b3 b2 b1 b0 iref deten byp vdd 0 vibtrim
xload out 0 mixer_load

.control
save p1 out
ac lin 1 2.44e9 2.44e9
let gain_db = db(v(out))
print gain_db

* band sweep for S11, both edges included
ac lin 81 2.40e9 2.48e9
let s11 = v(p1) - 1
wrdata untrimmed_s11.txt s11
.endc
.end
