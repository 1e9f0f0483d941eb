* pex_drop_shorted test netlist

* Two working units, a shorted dummy, a dummy with three terminals on one net, capacitors and a
* continuation line
.subckt arr G VOUT VDD
X0 VDD G VOUT VDD sg13_lv_pmos w=1u l=1.8u
X1 VDD G VOUT VDD sg13_lv_pmos
+ w=1u l=1.8u
X2 VDD VDD VDD VDD sg13_lv_pmos w=1u l=1.8u
X3 VDD VDD VOUT VDD sg13_lv_pmos w=1u l=1.8u
C0 VOUT VDD 1.5f
C1 VDD 0 2.0f
.ends arr
