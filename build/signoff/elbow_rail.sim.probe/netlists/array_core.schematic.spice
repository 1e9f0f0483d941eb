* array_core
.subckt leafy G VOUT VDD
XM1 VOUT G VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
.ends leafy

.subckt array_core D7 D6 D5 D4 D3 D2 D1 D0 VOUT VDD VSS
x1 D0 VOUT VDD leafy
.ends array_core
