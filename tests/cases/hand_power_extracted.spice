* ==========================================================================
* hand_power_extracted.spice  su_xnx2_1 wiring as the hand table states it
* ==========================================================================

.subckt su_xnx2_1 X XN A B VDD VSS
X0 ab B x_core VDD sg13_lv_pmos ad=0.27132p pd=1.495u as=0.36862p ps=1.775u w=0.75u l=0.13u pre_layout=0
Cw0 VDD VSS 2.3537e-16
Cw1 an VSS 1.598e-15
Cw2 ab VDD 6.49e-16
Cw3 x_core VSS 1.53118e-15
Cw4 xn_core VSS 1.55118e-15
Cw5 x_core xn_core 1.43241e-15
Cw6 X VSS 3.34e-16
Cw7 XN VDD 3.49e-16
.ends su_xnx2_1
