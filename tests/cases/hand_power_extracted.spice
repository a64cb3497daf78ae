* ==========================================================================
* hand_power_extracted.spice  su_xnx2_1 wiring as the hand table states it
* ==========================================================================

.subckt su_xnx2_1 X XN A B VDD VSS
X0 ab B x_core VDD sg13_lv_pmos ad=0.27132p pd=1.495u as=0.36862p ps=1.775u w=0.75u l=0.13u pre_layout=0
Cw0 VDD VSS 2.3537e-16
Cw1 an VSS 1.957e-15
Cw2 ab VDD 8.94e-16
Cw3 x_core VSS 2.70244e-15
Cw4 xn_core VSS 2.21944e-15
Cw5 x_core xn_core 4.5378e-16
Cw6 X VSS 4.88e-16
Cw7 XN VDD 8.51e-16
.ends su_xnx2_1
