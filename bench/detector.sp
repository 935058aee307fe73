vibtrim detector bench: -30 dBm tone at code 8
.include netlist/vibtrim.spice
.include netlist/coil.spice
.include netlist/mixer_load.spice

.param freq=2.44e9 emf=20e-3

vdd vdd 0 {vdd}
iref vdd iref 100u
vb3 b3 0 {vdd}
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* -30 dBm available from 50 ohm, starting at 10 ns
vs emf 0 sin(0 {emf} {freq} 10n)
rs emf p1 50
xlg p1 rfin coil l=23.6n
xls src 0 coil l=0.05n
xld vdd drn coil l=6n

xdut rfin src drn out detp detn b3 b2 b1 b0 iref vdd 0 vibtrim
xload out 0 mixer_load

.options method=gear reltol=1e-5
.tran 6.4p 110n 0 6.4p
.save v(detp) v(detn)

.control
run
let det = v(detp) - v(detn)
wrdata detector.txt det
.endc
.end
