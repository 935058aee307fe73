* mixer_load: mixer input model
.subckt mixer_load OUT VSS
XR1 OUT VSS VSS sky130_fd_pr__res_high_po w=1.41 l=3.135 $ 1.0 kohm input resistance, wide for low head share
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ 150 fF input capacitance, bottom plate on VSS
.ends mixer_load
