* pex_drop_shorted test netlist: fingers to merge

* Three fingers of one driver NMOS, the middle one with drain and source swapped and its own
* areas; one PMOS finger of another width; two units on VOUT, parallel but kept apart
.subckt drv D G VOUT VDD VSS
X0 G D VSS VSS sg13_lv_nmos ad=0.8p pd=4u as=1.2p ps=8u w=4u l=0.13u
X1 VSS D G VSS sg13_lv_nmos ad=0.8p pd=4u as=0.6p ps=3u w=4u l=0.13u
X2 G D VSS VSS sg13_lv_nmos ad=1.0p pd=5u as=1.2p ps=8u w=4u l=0.13u
X3 G D VDD VDD sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=6u l=0.13u
X4 VDD G VOUT VDD sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=1u l=1.8u
X5 VDD G VOUT VDD sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=1u l=1.8u
C0 G VSS 1.5f
.ends drv
