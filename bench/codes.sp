vibtrim codes bench: AC of all 16 codes, S11 at the gain peak and its lower neighbour
.include netlist/vibtrim.spice
.include netlist/coil.spice
.include netlist/mixer_load.spice

.param code=0
vdd vdd 0 {vdd}
iref vdd iref 100u
vb3 b3 0 {vdd*floor(code/8)}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 b0 0 {vdd*(code-2*floor(code/2))}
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
let gains = vector(16)
let bands = vector(16)
let resistances = vector(16)
let reactances = vector(16)
let index = 0
while index < 16
  alterparam code = $&index
  reset
  ac lin 81 2.40e9 2.48e9
  let s11 = db(v(p1) - 1)
  let zin = 50*v(p1)/(2 - v(p1))
  meas ac worst max s11
  let gain = db(v(out))
  let centre = 40
  let const.gains[index] = gain[centre]
  let const.bands[index] = worst
  let const.resistances[index] = real(zin[centre])
  let const.reactances[index] = imag(zin[centre])
  let gain_here = gain[centre]
  echo "by code $&index: gain $&gain_here dB, worst S11 $&worst dB"
  destroy all
  let index = index + 1
end

* gain peak, first maximum from code 15 down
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
let s11_peak_db = bands[peak]
let re_zin_ohm = resistances[peak]
let im_zin_ohm = reactances[peak]
let gain_peak_db = gains[peak]
print code_max_gain gain_peak_db s11_peak_db re_zin_ohm im_zin_ohm

* lower neighbour, only where the peak is above code 0
if peak > 0
  let s11_lower_db = bands[peak - 1]
  print s11_lower_db
else
  echo "s11_lower_db: none, the gain peaks at code 0"
end
.endc
.end
