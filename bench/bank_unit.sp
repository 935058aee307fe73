vibtrim bank unit bench: capacitance and loss steps of a full and a half unit at 2.44 GHz
.include kit_tt.spice
.include netlist/vibtrim_core.spice

vbit bit 0 {vdd}

* full unit, on and off
vunit_on gate_unit_on 0 dc 0 ac 1
xunit_on gate_unit_on 0 bit 0 vibtrim_bank_unit
vunit_off gate_unit_off 0 dc 0 ac 1
xunit_off gate_unit_off 0 0 0 vibtrim_bank_unit

* half unit, on and off
vhalf_on gate_half_on 0 dc 0 ac 1
xhalf_on gate_half_on 0 bit 0 vibtrim_bank_half
vhalf_off gate_half_off 0 dc 0 ac 1
xhalf_off gate_half_off 0 0 0 vibtrim_bank_half

.control
save i(vunit_on) i(vunit_off) i(vhalf_on) i(vhalf_off)
echo "bank_unit: AC at 2.44 GHz, typical"
ac lin 1 2.44e9 2.44e9

* admittance into each GATE node
let omega = 2*pi*2.44e9
let y_unit_on = -i(vunit_on)
let y_unit_off = -i(vunit_off)
let y_half_on = -i(vhalf_on)
let y_half_off = -i(vhalf_off)

* capacitance in fF and conductance in uS
let c_unit_on = imag(y_unit_on)/omega*1e15
let c_unit_off = imag(y_unit_off)/omega*1e15
let c_half_on = imag(y_half_on)/omega*1e15
let c_half_off = imag(y_half_off)/omega*1e15
let g_unit_on = real(y_unit_on)*1e6
let g_unit_off = real(y_unit_off)*1e6
let g_half_on = real(y_half_on)*1e6
let g_half_off = real(y_half_off)*1e6
print c_unit_on c_unit_off c_half_on c_half_off
print g_unit_on g_unit_off g_half_on g_half_off

* steps, on less off, and the half unit's share of a full unit's
let c_unit_step = c_unit_on - c_unit_off
let c_half_step = c_half_on - c_half_off
let g_unit_step = g_unit_on - g_unit_off
let g_half_step = g_half_on - g_half_off
let c_ratio = c_half_step/c_unit_step
let g_ratio = g_half_step/g_unit_step
print c_unit_step c_half_step c_ratio
print g_unit_step g_half_step g_ratio

* series resistance of the on unit against its reactance
let z_unit_on = 1/y_unit_on
let r_series = real(z_unit_on)
let r_share_pct = 100*real(z_unit_on)/abs(imag(z_unit_on))
print r_series r_share_pct
.endc
.end
