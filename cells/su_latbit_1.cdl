* ==========================================================================
* su_latbit_1  latch-array bit with a three-state read port, drive 1
* ==========================================================================
* The write gate passes dn, the inverse of D, to the storage node qn while WE
* is high and WE_N low. The storage loop is MPS with MNS from qn to q and a
* clocked inverter back to qn whose feedback MPG and MNG cut while WE is
* high, so the write meets no fight at any width or corner. The read stage
* is a three-state inverter from qn, so RBL follows the stored bit and qn
* sees gates only. RE has its own inverter (re_n). The read stage stands just
* under the kit's drive-1 widths, where the block's router reaches every pin
* (design notes of su_latbit_1, section 3.4).

.SUBCKT su_latbit_1 RBL D WE WE_N RE VDD VSS
*.PININFO D:I WE:I WE_N:I RE:I RBL:B VDD:B VSS:B

* input inverter, D to dn
MPD  dn      D       VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MND  dn      D       VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

* write gate
MNW  qn      WE      dn  VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW  qn      WE_N    dn  VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1

* storage loop, forward from qn to q and the clocked feedback back to qn
MPS  q       qn      VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MNS  q       qn      VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPF  fp      q       VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPG  qn      WE      fp  VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNG  qn      WE_N    fn  VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNF  fn      q       VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1

* read enable inverter
MPE  re_n    RE      VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNE  re_n    RE      VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1

* three-state read stage, enable devices at RBL
MPR1 rp      qn      VDD VDD sg13_lv_pmos m=1 w=1000.00n l=130.00n ng=1
MPR2 RBL     re_n    rp  VDD sg13_lv_pmos m=1 w=1000.00n l=130.00n ng=1
MNR2 RBL     RE      rn  VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MNR1 rn      qn      VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
.ENDS
