vibtrim core bench: NF of the core at its code of maximum gain at DRN
.include netlist/vibtrim_core.spice
.include netlist/vibtrim_buffer.spice
.include netlist/coil.spice
.include netlist/mixer_load.spice

.param code=0
vdd vdd 0 {vdd}
iref vdd iref 100u
vb3 b3 0 {vdd*floor(code/8)}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 b0 0 {vdd*(code-2*floor(code/2))}

* Make the source resistor silent, so the input noise is the core's own and
* NF is 1 + Sin / 4kT0Rs whatever the corner's temperature.
vs emf 0 dc 0 ac 2
rs emf p1 50 noisy=0
xlg p1 rfin coil l=16.5n
xls src 0 coil l=0.05n
xld vdd drn coil l=6n

xcore rfin src drn b3 b2 b1 b0 iref vbn vdd 0 vibtrim_core
xbuf drn out vbn vdd 0 vibtrim_buffer
xload out 0 mixer_load

.control
save drn
let gains = vector(16)
let index = 0
while index < 16
  alterparam code = $&index
  reset
  ac lin 1 2.44e9 2.44e9
  let const.gains[index] = db(v(drn))
  destroy all
  let index = index + 1
end

* first maximum from code 15 down, as the trim search keeps it
setplot const
let peak = 15
let index = 14
while index >= 0
  if gains[index] > gains[peak]
    let peak = index
  end
  let index = index - 1
end
let code_max_gain = peak
let gain_drn_db = gains[peak]
print code_max_gain gain_drn_db

alterparam code = $&peak
reset
noise v(drn) vs lin 1 2.44e9 2.44e9 1
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_db
.endc
.end
