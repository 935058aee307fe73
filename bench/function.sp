vibtrim function bench: supply ramp, code 8, -40 dBm tone
.include netlist/vibtrim.spice
.include netlist/coil.spice
.include netlist/mixer_load.spice

.param freq=2.44e9 emf=6.3246e-3 ramp=20n tone=900n

* supply and reference current, both ramping with a real edge
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vref vdd irefp pwl(0 0 {ramp} 0)
iref irefp iref pwl(0 0 {ramp} 100u)

* trim code 8 through 1 kohm, as from a tester's pin driver
vb3 b3p 0 pwl(0 0 {ramp} {vdd})
rb3 b3p b3 1k
rb2 b2 0 1k
rb1 b1 0 1k
rb0 b0 0 1k

* detector asleep, as in the mission
rdeten deten 0 1k

* high gain, as in the mission
rbyp byp 0 1k

* source: 50 ohm, tone starts 13 gate time constants (R_B with the DC block) after the ramp
vs emf 0 sin(0 {emf} {freq} {tone})
rs emf p1 50
xlg p1 rfin coil l=16.5n
xls src 0 coil l=0.05n
vld vdd ldtop 0
xld ldtop drn coil l=6n

xdut rfin src drn out detp detn b3 b2 b1 b0 iref deten byp vdd 0 vibtrim
xload out 0 mixer_load

.tran 20p 960n 0 20p
.save v(out) v(vdd) i(vdd) i(vld)

.control
run

* idle current at two read times, 10 and 13 gate time constants after the ramp
meas tran idd_early avg i(vdd) from=680e-9 to=700e-9
meas tran idd_late avg i(vdd) from=880e-9 to=900e-9
meas tran ilna avg i(vld) from=880e-9 to=900e-9
let power_mw = -1000*idd_late*v(vdd)[length(v(vdd))-1]
let lna_ma = 1000*ilna
let idle_change_pct = 100*abs(idd_late/idd_early - 1)
print power_mw lna_ma idle_change_pct

* gain over 20 whole RF periods after 40 ns of tone
linearize v(out)
let period = 1/2.44e9
let t0 = 940e-9
let window = (time ge t0) * (time lt (t0 + 20*period))
let phase = 2*pi*2.44e9*time
let in_phase = mean(window * v(out) * cos(phase))
let quadrature = mean(window * v(out) * sin(phase))
let amplitude = 2*sqrt(in_phase^2 + quadrature^2)/mean(window)
let gain_db = 20*log10(amplitude/(6.3246e-3/2))
print gain_db
.endc
.end
