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

* detector on, through 1 kohm as from a tester's pin driver
vdeten detenp 0 {vdd}
rdeten detenp deten 1k

* high gain, BYP held low through 1 kohm
rbyp byp 0 1k

* -30 dBm available from 50 ohm, starting at 10 ns
vs emf 0 sin(0 {emf} {freq} 10n)
rs emf p1 50
xlg p1 rfin coil l=16.5n
xls src 0 coil l=0.05n
xld vdd drn coil l=6n

xdut rfin src drn out detp detn b3 b2 b1 b0 iref deten byp vdd 0 vibtrim
xload out 0 mixer_load

* load each output with the tester's input
cdetp detp 0 2p
cdetn detn 0 2p

.options method=gear reltol=1e-5
.tran 6.4p 110n 0 6.4p
.save v(vdd) v(detp) v(detn)
+ @m.xdut.xdet.xm4.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xdet.xm5.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xdet.xm6.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xdet.xm7.msky130_fd_pr__pfet_01v8[vdsat]

.control
run
let det = v(detp) - v(detn)
wrdata detector.txt det

* take each driver device's source-drain voltage above vdsat
let follower_signal = v(detp) - @m.xdut.xdet.xm4.msky130_fd_pr__pfet_01v8[vdsat]
let source_signal = v(vdd) - v(detp) - @m.xdut.xdet.xm5.msky130_fd_pr__pfet_01v8[vdsat]
let follower_reference = v(detn) - @m.xdut.xdet.xm6.msky130_fd_pr__pfet_01v8[vdsat]
let source_reference = v(vdd) - v(detn) - @m.xdut.xdet.xm7.msky130_fd_pr__pfet_01v8[vdsat]
wrdata headroom.txt follower_signal source_signal follower_reference source_reference
.endc
.end
