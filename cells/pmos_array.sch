v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=G7}
C {ipin.sym} -400 30 0 0 {name=p2 lab=G6}
C {ipin.sym} -400 60 0 0 {name=p3 lab=G5}
C {ipin.sym} -400 90 0 0 {name=p4 lab=G4}
C {ipin.sym} -400 120 0 0 {name=p5 lab=G3}
C {ipin.sym} -400 150 0 0 {name=p6 lab=G2}
C {ipin.sym} -400 180 0 0 {name=p7 lab=G1}
C {ipin.sym} -400 210 0 0 {name=p8 lab=G0}
C {iopin.sym} -400 240 0 0 {name=p9 lab=VOUT}
C {iopin.sym} -400 270 0 0 {name=p10 lab=VDD}
T {pmos_array: 255 binary-weighted sg13_lv_pmos units, source and bulk at VIN (VDD), drains to VOUT.} -400 -260 0 0 0.40 0.40 {}
T {Bit i = 2^i units, each its own instance (bus-indexed names netlist one instance per unit; m=1).} -400 -225 0 0 0.30 0.30 {}
T {Unit W 1.0 um, L 1.8 um (W/L 0.56, WL 1.8 um2). On the kit: 8.0 uA at ss, -40 C, VIN 1.1 V, VDS 0.2 V} -400 -200 0 0 0.30 0.30 {}
T {(>= 6.3 uA; 2.0 mA full scale), about 5.4 uA at ss, 105 C, 1.1 V (1.4 mA); sigma(I)/I 0.50 % at worst} -400 -175 0 0 0.30 0.30 {}
T {(kit mismatch, 1000 samples; DR-8 asks <= 0.75 %). W/L 1.2 would double the LSB (ripple) for a full scale} -400 -150 0 0 0.30 0.30 {}
T {that is not needed; a larger WL buys matching already met at the price of gate charge (quiescent current).} -400 -125 0 0 0.30 0.30 {}
T {Dummies: 68 round the 16 x 16 common-centroid grid + 1 in its spare slot (256 - 255); gate, source,} -400 -100 0 0 0.30 0.30 {}
T {bulk and drain all at VDD: no leakage into VOUT and no junction load on VOUT.} -400 -75 0 0 0.30 0.30 {}
T {bit 7: 128 units} 60 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MB7[127:0] l=1.8u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l145 sig_type=std_logic lab=G7}
C {lab_pin.sym} 120 30 0 0 {name=l146 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 120 -30 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 0 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {bit 6: 64 units} 360 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MB6[63:0] l=1.8u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l149 sig_type=std_logic lab=G6}
C {lab_pin.sym} 420 30 0 0 {name=l150 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 420 -30 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {bit 5: 32 units} 660 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MB5[31:0] l=1.8u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l153 sig_type=std_logic lab=G5}
C {lab_pin.sym} 720 30 0 0 {name=l154 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 720 -30 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 0 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {bit 4: 16 units} 960 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MB4[15:0] l=1.8u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l157 sig_type=std_logic lab=G4}
C {lab_pin.sym} 1020 30 0 0 {name=l158 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1020 -30 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {bit 3: 8 units} 1260 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MB3[7:0] l=1.8u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l161 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1320 30 0 0 {name=l162 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1320 -30 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 0 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {bit 2: 4 units} 1560 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MB2[3:0] l=1.8u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l165 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1620 30 0 0 {name=l166 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1620 -30 0 0 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l168 sig_type=std_logic lab=VDD}
T {bit 1: 2 units} 1860 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=MB1[1:0] l=1.8u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 0 0 0 {name=l169 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1920 30 0 0 {name=l170 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1920 -30 0 0 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 0 0 0 {name=l172 sig_type=std_logic lab=VDD}
T {bit 0: 1 unit} 2160 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MB0 l=1.8u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 0 0 0 {name=l173 sig_type=std_logic lab=G0}
C {lab_pin.sym} 2220 30 0 0 {name=l174 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2220 -30 0 0 {name=l175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 0 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {dummies, all terminals at VDD} 2460 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=MDUM[68:0] l=1.8u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 0 0 0 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 30 0 0 {name=l178 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 -30 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 0 0 0 {name=l180 sig_type=std_logic lab=VDD}
