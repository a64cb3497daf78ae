* ==========================================================================
* latbit_read_passgate.sp  su_latbit_1 stand-in with a pass-gate read port
* ==========================================================================
* A stand-in that the read bench must fail. The storage loop is that of the
* schematic with its forward inverter at the least width, and RBL is joined
* to q through a transmission gate while RE is high, so a precharged RBL
* shares its charge with q and overturns a stored 1.

.subckt su_latbit_1 RBL D WE WE_N RE VDD VSS

* input inverter and write gate
XPD  dn    D     VDD  VDD  sg13_lv_pmos  w=0.56u  l=0.13u
XND  dn    D     VSS  VSS  sg13_lv_nmos  w=0.42u  l=0.13u
XNW  qn    WE    dn   VSS  sg13_lv_nmos  w=0.50u  l=0.13u
XPW  qn    WE_N  dn   VDD  sg13_lv_pmos  w=0.50u  l=0.13u

* storage loop
XPS  q     qn    VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.13u
XNS  q     qn    VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XPF  fp    q     VDD  VDD  sg13_lv_pmos  w=0.42u  l=0.13u
XPG  qn    WE    fp   VDD  sg13_lv_pmos  w=0.42u  l=0.13u
XNG  qn    WE_N  fn   VSS  sg13_lv_nmos  w=0.30u  l=0.13u
XNF  fn    q     VSS  VSS  sg13_lv_nmos  w=0.30u  l=0.13u

* read enable inverter and pass-gate read port
XPE  re_n  RE    VDD  VDD  sg13_lv_pmos  w=0.42u  l=0.13u
XNE  re_n  RE    VSS  VSS  sg13_lv_nmos  w=0.30u  l=0.13u
XNR  RBL   RE    q    VSS  sg13_lv_nmos  w=0.64u  l=0.13u
XPR  RBL   re_n  q    VDD  sg13_lv_pmos  w=0.84u  l=0.13u
.ends
