* ==========================================================================
* su_xnx2_1  dual-output feedback XOR/XNOR, drive 1
* ==========================================================================
* x_core and xn_core are the article's core nodes x and xn, renamed because
* SPICE names ignore case and the pins are X and XN. The feedback pair is made
* weak by width only: MT6 and MT8 at the least Activ width, MT5 and MT7 at a
* single contact's width, every gate at 130 nm. MPA1 must pull an up against
* MT6 through MT2 at the fs corner, so it is as wide as the kit's drive-1 PMOS.
* The other widths are the set of the sizing study with the least worst delay
* in 16 sites (design notes of su_xnx2_1, section 3).

.SUBCKT su_xnx2_1 X XN A B VDD VSS
*.PININFO A:I B:I X:O XN:O VDD:B VSS:B

* input inverter pair, A to an to ab
MPA1 an      A       VDD VDD sg13_lv_pmos m=1 w=1120.00n l=130.00n ng=1
MNA1 an      A       VSS VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
MPA2 ab      an      VDD VDD sg13_lv_pmos m=1 w=1000.00n l=130.00n ng=1
MNA2 ab      an      VSS VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1

* pass devices, T1 to T4
MT1  x_core  B       ab  VDD sg13_lv_pmos m=1 w=1000.00n l=130.00n ng=1
MT2  x_core  B       an  VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT3  xn_core B       an  VDD sg13_lv_pmos m=1 w=1000.00n l=130.00n ng=1
MT4  xn_core B       ab  VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1

* feedback pair, T5 with T8 from x_core to xn_core, T7 with T6 back
MT5  xn_core x_core  VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MT8  xn_core x_core  VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MT7  x_core  xn_core VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MT6  x_core  xn_core VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1

* output inverters
MPX  X       xn_core VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MNX  X       xn_core VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MPXN XN      x_core  VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MNXN XN      x_core  VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
.ENDS
