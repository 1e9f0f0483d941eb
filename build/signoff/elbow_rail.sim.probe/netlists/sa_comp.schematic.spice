* sa_comp
.subckt sa_comp CLK INP INN Q QB CLKD VDD VSS
XM1 Q CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
R2 CLKD VSS 1k
.ends sa_comp
