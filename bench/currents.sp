vibtrim currents bench: supply current by block, detector and bypass off then on, code 8
.include netlist/coil.spice
.include netlist/mixer_load.spice

.param on_at=40n edge=100p first=0 byp_at=200n

* supply, with a meter in each block's feed
vdd vdd 0 {vdd}
vcore vdd vdd_core 0
vld vdd ld_top 0
vbuf vdd vdd_buffer 0
vdet vdd vdd_detector 0
vbypass vdd vdd_bypass 0
viref vdd iref_top 0
iref iref_top iref 100u

* trim code 8 through 1 kohm, as from a tester's pin driver
vb3 b3p 0 {vdd}
rb3 b3p b3 1k
rb2 b2 0 1k
rb1 b1 0 1k
rb0 b0 0 1k

* detector enable through 1 kohm with a 100 ps edge
vdeten detenp 0 pwl(0 {vdd*first} {on_at} {vdd*first} {on_at+edge} {vdd*(1-first)})
rdeten detenp deten 1k

* high gain, then bypass from 200 ns, through 1 kohm with a 100 ps edge
vbyp bypp 0 pwl(0 0 {byp_at} 0 {byp_at+edge} {vdd})
rbyp bypp byp 1k

* source: 50 ohm, no tone
vs emf 0 dc 0 ac 2
rs emf p1 50
xlg p1 rfin coil l=16.5n
xls src 0 coil l=0.05n
xld ld_top drn coil l=6n

* the leaves, connected as in the macro
xcore rfin src drn b3 b2 b1 b0 iref vbn vdd_core 0 vibtrim_core
xbuf drn out vbn vdd_buffer 0 vibtrim_buffer
xdet out detp detn deten vdd_detector 0 vibtrim_detector
xbyp drn byp vdd_bypass 0 vibtrim_bypass
xload out 0 mixer_load

* load each detector output with the tester's input
cdetp detp 0 2p
cdetn detn 0 2p

.tran 10p 360n 0 1n
.save v(vdd) i(vdd) i(vcore) i(vld) i(vbuf) i(vdet) i(vbypass) i(viref) i(vbyp)

.control
run

* Read every block with DETEN low over the 20 ns before the edge, and the detector again
* 300 ns after it, when its gate feed has settled at ss_cold. The bypass leaf is read again there,
* with BYP high from 200 ns.
meas tran core_off avg i(vcore) from=20e-9 to=40e-9
meas tran ld_off avg i(vld) from=20e-9 to=40e-9
meas tran buffer_off avg i(vbuf) from=20e-9 to=40e-9
meas tran detector_off avg i(vdet) from=20e-9 to=40e-9
meas tran bypass_off avg i(vbypass) from=20e-9 to=40e-9
meas tran bias_off avg i(viref) from=20e-9 to=40e-9
meas tran supply_off avg i(vdd) from=20e-9 to=40e-9
meas tran detector_on avg i(vdet) from=340e-9 to=360e-9
meas tran bypass_on avg i(vbypass) from=340e-9 to=360e-9
meas tran byp_pin avg i(vbyp) from=340e-9 to=360e-9

* sum the blocks against the supply
let supply = v(vdd)[length(v(vdd))-1]
let core_ma = 1000*(core_off + ld_off)
let buffer_ma = 1000*buffer_off
let detector_on_ma = 1000*detector_on
let detector_off_ua = 1e6*detector_off
let bias_ma = 1000*bias_off
let bypass_ua = 1e6*bypass_off
let bypass_on_ua = 1e6*bypass_on
let byp_pin_ua = -1e6*byp_pin
let power_mw = -1000*supply*supply_off
let unmetered_ua = 1e6*(-supply_off - core_off - ld_off - buffer_off - detector_off - bypass_off - bias_off)
print core_ma buffer_ma detector_on_ma detector_off_ua bypass_ua bypass_on_ua byp_pin_ua bias_ma power_mw unmetered_ua

* OUT's gain at 2.44 GHz with the detector off, then on
save out
ac lin 1 2.44e9 2.44e9
let gain_off = db(v(out))
print gain_off

* Keep the off gain in a variable and save OUT again, because the next run starts a new plot
* and reset drops the save list.
set gain_off = "$&gain_off"
alterparam first=1
reset
save out
ac lin 1 2.44e9 2.44e9
let gain_on = db(v(out))
let detector_off_gain_change_db = abs($gain_off - gain_on)
print gain_on detector_off_gain_change_db
.endc
.end
