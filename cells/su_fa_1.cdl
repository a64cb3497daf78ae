* ==========================================================================
* su_fa_1  transmission-gate full adder, drive 1
* ==========================================================================
* The core MT1 to MT8 and its input pair are those of su_xnx2_1, with
* x_core = A ^ B. Inverters on the core nodes restore p = A ^ B and its
* complement pn, which drive the transmission gates M1 to M4 of the
* article. These select sn = !S and con = !CO from the buffered inputs,
* and output inverters restore S and CO. A second inverter on A gives the
* carry gates their own A', so that pin A drives gates only. The core and the
* select inverters carry the widths of the sizing study with the least worst
* delay among the layouts that route (design notes of su_fa_1, section 3).

.SUBCKT su_fa_1 S CO A B CI VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B

* input inverter pair of the core, A to an to ab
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

* select inverters, p = A ^ B and pn
MPP  p       xn_core VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MNP  p       xn_core VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPPN pn      x_core  VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MNPN pn      x_core  VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1

* carry input inverter, A to ai, and carry-in pair, CI to cn to cb
MPA3 ai      A       VDD VDD sg13_lv_pmos m=1 w=340.00n l=130.00n ng=1
MNA3 ai      A       VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPC1 cn      CI      VDD VDD sg13_lv_pmos m=1 w=340.00n l=130.00n ng=1
MNC1 cn      CI      VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPC2 cb      cn      VDD VDD sg13_lv_pmos m=1 w=340.00n l=130.00n ng=1
MNC2 cb      cn      VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1

* transmission gates, M1 and M2 to sn, M3 and M4 to con
M1P  sn      p       cn  VDD sg13_lv_pmos m=1 w=340.00n l=130.00n ng=1
M1N  sn      pn      cn  VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
M2P  sn      pn      cb  VDD sg13_lv_pmos m=1 w=340.00n l=130.00n ng=1
M2N  sn      p       cb  VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
M3P  con     pn      cn  VDD sg13_lv_pmos m=1 w=340.00n l=130.00n ng=1
M3N  con     p       cn  VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
M4P  con     p       ai  VDD sg13_lv_pmos m=1 w=340.00n l=130.00n ng=1
M4N  con     pn      ai  VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1

* output inverters
MPS  S       sn      VDD VDD sg13_lv_pmos m=1 w=520.00n l=130.00n ng=1
MNS  S       sn      VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPCO CO      con     VDD VDD sg13_lv_pmos m=1 w=520.00n l=130.00n ng=1
MNCO CO      con     VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
.ENDS
