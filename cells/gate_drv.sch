v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=D7}
C {ipin.sym} -400 30 0 0 {name=p2 lab=D6}
C {ipin.sym} -400 60 0 0 {name=p3 lab=D5}
C {ipin.sym} -400 90 0 0 {name=p4 lab=D4}
C {ipin.sym} -400 120 0 0 {name=p5 lab=D3}
C {ipin.sym} -400 150 0 0 {name=p6 lab=D2}
C {ipin.sym} -400 180 0 0 {name=p7 lab=D1}
C {ipin.sym} -400 210 0 0 {name=p8 lab=D0}
C {opin.sym} -400 240 0 0 {name=p9 lab=G7}
C {opin.sym} -400 270 0 0 {name=p10 lab=G6}
C {opin.sym} -400 300 0 0 {name=p11 lab=G5}
C {opin.sym} -400 330 0 0 {name=p12 lab=G4}
C {opin.sym} -400 360 0 0 {name=p13 lab=G3}
C {opin.sym} -400 390 0 0 {name=p14 lab=G2}
C {opin.sym} -400 420 0 0 {name=p15 lab=G1}
C {opin.sym} -400 450 0 0 {name=p16 lab=G0}
C {iopin.sym} -400 480 0 0 {name=p17 lab=VDD}
C {iopin.sym} -400 510 0 0 {name=p18 lab=VSS}
T {gate_drv: one inverter chain per bit, supplied from VIN (VDD); G = not D.} -400 -200 0 0 0.40 0.40 {}
T {Off (D low) puts G at VDD through the last stage's PMOS: the array unit sees VGS = 0 exactly.} -400 -165 0 0 0.30 0.30 {}
T {Odd stage count (1 or 3). First stage = the input stage of sg13g2_buf_1 (W 0.84/0.55 um): the flop} -400 -140 0 0 0.30 0.30 {}
T {output sees about 3.5 fF. Sized for energy first (its charge counts in the quiescent current): bits 0-2,} -400 -115 0 0 0.30 0.30 {}
T {which switch in every limit cycle, have one stage and no internal node; bits 3-7 have a last stage at} -400 -90 0 0 0.30 0.30 {}
T {fan-out 12 and a middle stage at the geometric mean. Unit gate (W 1.0 L 1.8): 22 fF on. All L = 0.13 um.} -400 -65 0 0 0.30 0.30 {}
T {bit 7: three stages; load 128 unit gates + 90 fF wire (2.9 pF); last stage fan-out 12} 0 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MP7_1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l1 sig_type=std_logic lab=D7}
C {lab_pin.sym} 120 30 0 0 {name=l2 sig_type=std_logic lab=n1_7}
C {lab_pin.sym} 120 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MN7_1 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l5 sig_type=std_logic lab=D7}
C {lab_pin.sym} 120 70 0 0 {name=l6 sig_type=std_logic lab=n1_7}
C {lab_pin.sym} 120 130 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP7_2 l=0.13u w=7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=n1_7}
C {lab_pin.sym} 420 30 0 0 {name=l10 sig_type=std_logic lab=n2_7}
C {lab_pin.sym} 420 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN7_2 l=0.13u w=4.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l13 sig_type=std_logic lab=n1_7}
C {lab_pin.sym} 420 70 0 0 {name=l14 sig_type=std_logic lab=n2_7}
C {lab_pin.sym} 420 130 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP7_3 l=0.13u w=60u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l17 sig_type=std_logic lab=n2_7}
C {lab_pin.sym} 720 30 0 0 {name=l18 sig_type=std_logic lab=G7}
C {lab_pin.sym} 720 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MN7_3 l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=l21 sig_type=std_logic lab=n2_7}
C {lab_pin.sym} 720 70 0 0 {name=l22 sig_type=std_logic lab=G7}
C {lab_pin.sym} 720 130 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {bit 6: three stages; load 64 unit gates + 90 fF wire (1.5 pF); last stage fan-out 12} 0 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 260 0 0 {name=MP6_1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 260 0 0 {name=l25 sig_type=std_logic lab=D6}
C {lab_pin.sym} 120 290 0 0 {name=l26 sig_type=std_logic lab=n1_6}
C {lab_pin.sym} 120 230 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 260 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 360 0 0 {name=MN6_1 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 360 0 0 {name=l29 sig_type=std_logic lab=D6}
C {lab_pin.sym} 120 330 0 0 {name=l30 sig_type=std_logic lab=n1_6}
C {lab_pin.sym} 120 390 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 360 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 260 0 0 {name=MP6_2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 260 0 0 {name=l33 sig_type=std_logic lab=n1_6}
C {lab_pin.sym} 420 290 0 0 {name=l34 sig_type=std_logic lab=n2_6}
C {lab_pin.sym} 420 230 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 260 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 360 0 0 {name=MN6_2 l=0.13u w=3.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 360 0 0 {name=l37 sig_type=std_logic lab=n1_6}
C {lab_pin.sym} 420 330 0 0 {name=l38 sig_type=std_logic lab=n2_6}
C {lab_pin.sym} 420 390 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 360 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 260 0 0 {name=MP6_3 l=0.13u w=30u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 260 0 0 {name=l41 sig_type=std_logic lab=n2_6}
C {lab_pin.sym} 720 290 0 0 {name=l42 sig_type=std_logic lab=G6}
C {lab_pin.sym} 720 230 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 260 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 360 0 0 {name=MN6_3 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 360 0 0 {name=l45 sig_type=std_logic lab=n2_6}
C {lab_pin.sym} 720 330 0 0 {name=l46 sig_type=std_logic lab=G6}
C {lab_pin.sym} 720 390 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 360 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {bit 5: three stages; load 32 unit gates + 90 fF wire (0.79 pF); last stage fan-out 12} 0 450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 520 0 0 {name=MP5_1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 520 0 0 {name=l49 sig_type=std_logic lab=D5}
C {lab_pin.sym} 120 550 0 0 {name=l50 sig_type=std_logic lab=n1_5}
C {lab_pin.sym} 120 490 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 520 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 620 0 0 {name=MN5_1 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 620 0 0 {name=l53 sig_type=std_logic lab=D5}
C {lab_pin.sym} 120 590 0 0 {name=l54 sig_type=std_logic lab=n1_5}
C {lab_pin.sym} 120 650 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 620 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 520 0 0 {name=MP5_2 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 520 0 0 {name=l57 sig_type=std_logic lab=n1_5}
C {lab_pin.sym} 420 550 0 0 {name=l58 sig_type=std_logic lab=n2_5}
C {lab_pin.sym} 420 490 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 520 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 620 0 0 {name=MN5_2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 620 0 0 {name=l61 sig_type=std_logic lab=n1_5}
C {lab_pin.sym} 420 590 0 0 {name=l62 sig_type=std_logic lab=n2_5}
C {lab_pin.sym} 420 650 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 620 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 520 0 0 {name=MP5_3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 520 0 0 {name=l65 sig_type=std_logic lab=n2_5}
C {lab_pin.sym} 720 550 0 0 {name=l66 sig_type=std_logic lab=G5}
C {lab_pin.sym} 720 490 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 520 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 620 0 0 {name=MN5_3 l=0.13u w=10.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 620 0 0 {name=l69 sig_type=std_logic lab=n2_5}
C {lab_pin.sym} 720 590 0 0 {name=l70 sig_type=std_logic lab=G5}
C {lab_pin.sym} 720 650 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 620 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {bit 4: three stages; load 16 unit gates + 90 fF wire (0.44 pF); last stage fan-out 12} 0 710 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 780 0 0 {name=MP4_1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 780 0 0 {name=l73 sig_type=std_logic lab=D4}
C {lab_pin.sym} 120 810 0 0 {name=l74 sig_type=std_logic lab=n1_4}
C {lab_pin.sym} 120 750 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 780 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 880 0 0 {name=MN4_1 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 880 0 0 {name=l77 sig_type=std_logic lab=D4}
C {lab_pin.sym} 120 850 0 0 {name=l78 sig_type=std_logic lab=n1_4}
C {lab_pin.sym} 120 910 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 880 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 780 0 0 {name=MP4_2 l=0.13u w=2.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 780 0 0 {name=l81 sig_type=std_logic lab=n1_4}
C {lab_pin.sym} 420 810 0 0 {name=l82 sig_type=std_logic lab=n2_4}
C {lab_pin.sym} 420 750 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 780 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 880 0 0 {name=MN4_2 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 880 0 0 {name=l85 sig_type=std_logic lab=n1_4}
C {lab_pin.sym} 420 850 0 0 {name=l86 sig_type=std_logic lab=n2_4}
C {lab_pin.sym} 420 910 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 880 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 780 0 0 {name=MP4_3 l=0.13u w=9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 780 0 0 {name=l89 sig_type=std_logic lab=n2_4}
C {lab_pin.sym} 720 810 0 0 {name=l90 sig_type=std_logic lab=G4}
C {lab_pin.sym} 720 750 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 780 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 880 0 0 {name=MN4_3 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 880 0 0 {name=l93 sig_type=std_logic lab=n2_4}
C {lab_pin.sym} 720 850 0 0 {name=l94 sig_type=std_logic lab=G4}
C {lab_pin.sym} 720 910 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 880 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {bit 3: three stages; load 8 unit gates + 50 fF wire (0.23 pF); last stage fan-out 12} 0 970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1040 0 0 {name=MP3_1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1040 0 0 {name=l97 sig_type=std_logic lab=D3}
C {lab_pin.sym} 120 1070 0 0 {name=l98 sig_type=std_logic lab=n1_3}
C {lab_pin.sym} 120 1010 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 1040 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1140 0 0 {name=MN3_1 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1140 0 0 {name=l101 sig_type=std_logic lab=D3}
C {lab_pin.sym} 120 1110 0 0 {name=l102 sig_type=std_logic lab=n1_3}
C {lab_pin.sym} 120 1170 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1140 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1040 0 0 {name=MP3_2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1040 0 0 {name=l105 sig_type=std_logic lab=n1_3}
C {lab_pin.sym} 420 1070 0 0 {name=l106 sig_type=std_logic lab=n2_3}
C {lab_pin.sym} 420 1010 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1040 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1140 0 0 {name=MN3_2 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1140 0 0 {name=l109 sig_type=std_logic lab=n1_3}
C {lab_pin.sym} 420 1110 0 0 {name=l110 sig_type=std_logic lab=n2_3}
C {lab_pin.sym} 420 1170 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1140 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1040 0 0 {name=MP3_3 l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1040 0 0 {name=l113 sig_type=std_logic lab=n2_3}
C {lab_pin.sym} 720 1070 0 0 {name=l114 sig_type=std_logic lab=G3}
C {lab_pin.sym} 720 1010 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 1040 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1140 0 0 {name=MN3_3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1140 0 0 {name=l117 sig_type=std_logic lab=n2_3}
C {lab_pin.sym} 720 1110 0 0 {name=l118 sig_type=std_logic lab=G3}
C {lab_pin.sym} 720 1170 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1140 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {bit 2: one stage; load 4 unit gates + 28 fF wire (116 fF): fan-out 33} 0 1230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1300 0 0 {name=MP2_1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1300 0 0 {name=l121 sig_type=std_logic lab=D2}
C {lab_pin.sym} 120 1330 0 0 {name=l122 sig_type=std_logic lab=G2}
C {lab_pin.sym} 120 1270 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 1300 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1400 0 0 {name=MN2_1 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1400 0 0 {name=l125 sig_type=std_logic lab=D2}
C {lab_pin.sym} 120 1370 0 0 {name=l126 sig_type=std_logic lab=G2}
C {lab_pin.sym} 120 1430 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1400 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {bit 1: one stage; load 2 unit gates + 16 fF wire (60 fF): fan-out 17} 0 1490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1560 0 0 {name=MP1_1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1560 0 0 {name=l129 sig_type=std_logic lab=D1}
C {lab_pin.sym} 120 1590 0 0 {name=l130 sig_type=std_logic lab=G1}
C {lab_pin.sym} 120 1530 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 1560 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1660 0 0 {name=MN1_1 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1660 0 0 {name=l133 sig_type=std_logic lab=D1}
C {lab_pin.sym} 120 1630 0 0 {name=l134 sig_type=std_logic lab=G1}
C {lab_pin.sym} 120 1690 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1660 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {bit 0: one stage; load 1 unit gate (22 fF on) + 10 fF wire: fan-out 9} 0 1750 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1820 0 0 {name=MP0_1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1820 0 0 {name=l137 sig_type=std_logic lab=D0}
C {lab_pin.sym} 120 1850 0 0 {name=l138 sig_type=std_logic lab=G0}
C {lab_pin.sym} 120 1790 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 1820 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1920 0 0 {name=MN0_1 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1920 0 0 {name=l141 sig_type=std_logic lab=D0}
C {lab_pin.sym} 120 1890 0 0 {name=l142 sig_type=std_logic lab=G0}
C {lab_pin.sym} 120 1950 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1920 0 0 {name=l144 sig_type=std_logic lab=VSS}
