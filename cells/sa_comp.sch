v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sa_comp: StrongARM latched comparator, NMOS input pair, X buffers and NOR SR latch; CLKD/CLKU delay chain. All from VDD = VIN (1.1 to 1.3 V).} 0 -400 0 0 0.3 0.3 {}
T {Q = 1 when INP > INN, decided on the rising CLK edge and held through the precharge half. Core clock clkc = CLK buffered AND EN, taken after the chain's tap,} 0 -378 0 0 0.3 0.3 {}
T {so CLKD and CLKU run whatever EN is. EN low: core held in precharge (no decision, no dynamic current) and the latch cleared to Q = 0 (defined start).} 0 -356 0 0 0.3 0.3 {}
T {INP and INN each reach their gate through the same rppd (10 kohm) onto the same cmim (0.5 pF): the kick at decision time is common-mode for any source resistance (DR-7).} 0 -334 0 0 0.3 0.3 {}
T {Delay chain: stages with a fast edge on one side and a long (starved) PMOS on the other; each stage's weak device limits the crowbar current of slow edges.} 0 -312 0 0 0.3 0.3 {}
T {Capacitors CW* are estimated wire loads (not designed parts). Sizes and reasons beside each device. Figures: doc/blocks/sa_comp.md.} 0 -290 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -300 40 0 0 {name=p2 lab=EN}
C {ipin.sym} -300 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 120 0 0 {name=p4 lab=INN}
C {opin.sym} -300 160 0 0 {name=p5 lab=Q}
C {opin.sym} -300 200 0 0 {name=p6 lab=QB}
C {opin.sym} -300 240 0 0 {name=p7 lab=CLKD}
C {opin.sym} -300 280 0 0 {name=p8 lab=CLKU}
C {iopin.sym} -300 320 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 360 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {CLK input inverter, minimum: the CLK pin sees ~0.7 fF} 150 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MB1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 920 30 0 0 {name=l6 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 920 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {P twice N for even edges; ckb starts the delay chain} 1050 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MB2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l9 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1820 -30 0 0 {name=l10 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1820 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {ck = buffered CLK, the core's clock before the EN gate} 1950 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MB2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 0 0 0 {name=l13 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2720 30 0 0 {name=l14 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2720 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {P twice N; drives only the NAND (0.5 fF)} 2850 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MG1P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l17 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 290 0 0 {name=l18 sig_type=std_logic lab=clkcb}
C {lab_pin.sym} 20 230 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 260 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {NAND(ck, EN): EN low holds clkcb high, clkc low: core in} 150 220 0 0 0.2 0.2 {}
T {precharge} 150 236 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=MG2P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 260 0 0 {name=l21 sig_type=std_logic lab=EN}
C {lab_pin.sym} 920 290 0 0 {name=l22 sig_type=std_logic lab=clkcb}
C {lab_pin.sym} 920 230 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 260 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {NAND, parallel P, minimum} 1050 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=MG1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 260 0 0 {name=l25 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1820 230 0 0 {name=l26 sig_type=std_logic lab=clkcb}
C {lab_pin.sym} 1820 290 0 0 {name=l27 sig_type=std_logic lab=ng1}
C {lab_pin.sym} 1820 260 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {NAND series N, 2x for the stack of two} 1950 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 260 0 0 {name=MG2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 260 0 0 {name=l29 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2720 230 0 0 {name=l30 sig_type=std_logic lab=ng1}
C {lab_pin.sym} 2720 290 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 260 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {NAND series N, 2x for the stack of two} 2850 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MG3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 520 0 0 {name=l33 sig_type=std_logic lab=clkcb}
C {lab_pin.sym} 20 490 0 0 {name=l34 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 20 550 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 520 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {clkc driver: tail and 4 precharge gates + wire ~3 fF, edges} 150 480 0 0 0.2 0.2 {}
T {~0.1 ns} 150 496 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=MG3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 520 0 0 {name=l37 sig_type=std_logic lab=clkcb}
C {lab_pin.sym} 920 550 0 0 {name=l38 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 920 490 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 520 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {clkc driver P, 2x N: fast rising clkc fires the tail} 1050 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=M1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 520 0 0 {name=l41 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 1820 490 0 0 {name=l42 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1820 550 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 520 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {tail 0.3/1, a current limit: the pair integrates at low} 1950 480 0 0 0.2 0.2 {}
T {overdrive (high gm/I), so the N cross pair's offset reaches} 1950 496 0 0 0.2 0.2 {}
T {the input x0.4 (x0.6 at 0.5/0.5); tdec 2.3 ns at slow_cold (1} 1950 512 0 0 0.2 0.2 {}
T {mV)} 1950 528 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 520 0 0 {name=M2 l=0.6u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 520 0 0 {name=l45 sig_type=std_logic lab=inpi}
C {lab_pin.sym} 2720 490 0 0 {name=l46 sig_type=std_logic lab=dp}
C {lab_pin.sym} 2720 550 0 0 {name=l47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2720 520 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {input +, WL 1.5 um2: pair sigma(dVt) = 3.9 mV um x} 2850 480 0 0 0.2 0.2 {}
T {sqrt(2/1.5) = 4.5 mV, near 5 mV with the latch's share} 2850 496 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M3 l=0.6u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 780 0 0 {name=l49 sig_type=std_logic lab=inni}
C {lab_pin.sym} 20 750 0 0 {name=l50 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 810 0 0 {name=l51 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 780 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {input -, same as M2 (one instance each: own mismatch draw)} 150 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 780 0 0 {name=M4 l=0.4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 780 0 0 {name=l53 sig_type=std_logic lab=xn}
C {lab_pin.sym} 920 750 0 0 {name=l54 sig_type=std_logic lab=xp}
C {lab_pin.sym} 920 810 0 0 {name=l55 sig_type=std_logic lab=dp}
C {lab_pin.sym} 920 780 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {N cross pair 1/0.4 (WL 0.4): pair sigma 8.7 mV x 0.4 = 3.5 mV} 1050 740 0 0 0.2 0.2 {}
T {at the input; with the input pair's 4.5 mV, ~5.7 mV (4.7 mV} 1050 756 0 0 0.2 0.2 {}
T {over 20 samples at tt)} 1050 772 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 780 0 0 {name=M5 l=0.4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 780 0 0 {name=l57 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1820 750 0 0 {name=l58 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1820 810 0 0 {name=l59 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1820 780 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {N cross pair, same as M4} 1950 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 780 0 0 {name=M6 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 780 0 0 {name=l61 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2720 810 0 0 {name=l62 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2720 750 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 780 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {P cross pair: restores the losing X to VDD; a 10 mV shift of} 2850 740 0 0 0.2 0.2 {}
T {its gate moved the offset < 1 mV} 2850 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M7 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1040 0 0 {name=l65 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 1070 0 0 {name=l66 sig_type=std_logic lab=xn}
C {lab_pin.sym} 20 1010 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1040 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {P cross pair, same as M6} 150 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1040 0 0 {name=M8 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1040 0 0 {name=l69 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 920 1070 0 0 {name=l70 sig_type=std_logic lab=xp}
C {lab_pin.sym} 920 1010 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1040 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {precharge xp: resets in < 1 ns; small for clock load} 1050 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1040 0 0 {name=M9 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1040 0 0 {name=l73 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 1820 1070 0 0 {name=l74 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1820 1010 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1040 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {precharge xn, same as M8} 1950 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1040 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 1040 0 0 {name=l77 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 2720 1070 0 0 {name=l78 sig_type=std_logic lab=dp}
C {lab_pin.sym} 2720 1010 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 1040 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {precharge dp: no memory of the last decision} 2850 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=l81 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 20 1330 0 0 {name=l82 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 1270 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1300 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {precharge dn, same as M10} 150 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=MXI1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1300 0 0 {name=l85 sig_type=std_logic lab=xp}
C {lab_pin.sym} 920 1270 0 0 {name=l86 sig_type=std_logic lab=ap}
C {lab_pin.sym} 920 1330 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1300 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {X buffer: the same load on xp and xn in either latch state (a} 1050 1260 0 0 0.2 0.2 {}
T {NAND latch on X gave a ~1 mV memory of the last decision)} 1050 1276 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1300 0 0 {name=MXI1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1300 0 0 {name=l89 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1820 1330 0 0 {name=l90 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1820 1270 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1300 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {X buffer P, 2x N; ap rises when xp falls (INP won)} 1950 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1300 0 0 {name=MXI2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1300 0 0 {name=l93 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2720 1270 0 0 {name=l94 sig_type=std_logic lab=an}
C {lab_pin.sym} 2720 1330 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 1300 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {X buffer, same as MXI1N} 2850 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MXI2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1560 0 0 {name=l97 sig_type=std_logic lab=xn}
C {lab_pin.sym} 20 1590 0 0 {name=l98 sig_type=std_logic lab=an}
C {lab_pin.sym} 20 1530 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1560 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {X buffer, same as MXI1P} 150 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1560 0 0 {name=ML1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1560 0 0 {name=l101 sig_type=std_logic lab=an}
C {lab_pin.sym} 920 1590 0 0 {name=l102 sig_type=std_logic lab=nq1}
C {lab_pin.sym} 920 1530 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1560 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {SR latch Q = NOR(an, QB): series P 2x for the stack of two} 1050 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1560 0 0 {name=ML2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1560 0 0 {name=l105 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1820 1590 0 0 {name=l106 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1820 1530 0 0 {name=l107 sig_type=std_logic lab=nq1}
C {lab_pin.sym} 1820 1560 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {SR latch, series P} 1950 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1560 0 0 {name=ML1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1560 0 0 {name=l109 sig_type=std_logic lab=an}
C {lab_pin.sym} 2720 1530 0 0 {name=l110 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2720 1590 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 1560 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {SR latch, an high resets Q} 2850 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=ML2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1820 0 0 {name=l113 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 1790 0 0 {name=l114 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 1850 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1820 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {SR latch feedback N} 150 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1820 0 0 {name=ML3P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1820 0 0 {name=l117 sig_type=std_logic lab=ap}
C {lab_pin.sym} 920 1850 0 0 {name=l118 sig_type=std_logic lab=nq2}
C {lab_pin.sym} 920 1790 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1820 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {SR latch QB = NOR(ap, Q): series P} 1050 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1820 0 0 {name=ML4P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1820 0 0 {name=l121 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1820 1850 0 0 {name=l122 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1820 1790 0 0 {name=l123 sig_type=std_logic lab=nq2}
C {lab_pin.sym} 1820 1820 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {SR latch, series P} 1950 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1820 0 0 {name=ML3N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1820 0 0 {name=l125 sig_type=std_logic lab=ap}
C {lab_pin.sym} 2720 1790 0 0 {name=l126 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2720 1850 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 1820 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {SR latch, ap high sets Q} 2850 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=ML4N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2080 0 0 {name=l129 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 2050 0 0 {name=l130 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 2110 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2080 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {SR latch feedback N} 150 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2080 0 0 {name=MEI1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2080 0 0 {name=l133 sig_type=std_logic lab=EN}
C {lab_pin.sym} 920 2050 0 0 {name=l134 sig_type=std_logic lab=enb}
C {lab_pin.sym} 920 2110 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 2080 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {EN inverter (static; EN changes only after a CLKD edge)} 1050 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2080 0 0 {name=MEI1P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2080 0 0 {name=l137 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1820 2110 0 0 {name=l138 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 2050 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 2080 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {EN inverter P} 1950 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2080 0 0 {name=MCLR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 2080 0 0 {name=l141 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2720 2050 0 0 {name=l142 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2720 2110 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 2080 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {EN low pulls Q to 0 against the 2-stack P (defined start,} 2850 2040 0 0 0.2 0.2 {}
T {also after a failed operating point); off when EN is high} 2850 2056 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=MD1A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2340 0 0 {name=l145 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 2370 0 0 {name=l146 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 20 2310 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2340 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {D1 switch: ckb falls on CLK rising, d1 then rises slowly} 150 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2340 0 0 {name=MD1L l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 2340 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 2370 0 0 {name=l150 sig_type=std_logic lab=d1}
C {lab_pin.sym} 920 2310 0 0 {name=l151 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 920 2340 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {D1 long P (gate at VSS), 0.15/6: sets CLKD, 3.9 ns tt, 5.2} 1050 2300 0 0 0.2 0.2 {}
T {slow_cold, 3.0 fast_hot: >= 1.7 ns after the 1 mV decision;} 1050 2316 0 0 0.2 0.2 {}
T {on the output side so the switch adds no charge sharing} 1050 2332 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2340 0 0 {name=MD1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2340 0 0 {name=l153 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1820 2310 0 0 {name=l154 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1820 2370 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 2340 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {D1 fast reset N} 1950 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 2340 0 0 {name=MD2P l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 2340 0 0 {name=l157 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2720 2370 0 0 {name=l158 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2720 2310 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 2340 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {D2 weak P (0.15/1): limits crowbar while d1 rises slowly} 2850 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MD2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2600 0 0 {name=l161 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 2570 0 0 {name=l162 sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 2630 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2600 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {D2 N: d2 falls once d1 passes the N threshold} 150 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2600 0 0 {name=MD3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 2600 0 0 {name=l165 sig_type=std_logic lab=d2}
C {lab_pin.sym} 920 2630 0 0 {name=l166 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 920 2570 0 0 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2600 0 0 {name=l168 sig_type=std_logic lab=VDD}
T {CLKD driver P: rise < 0.3 ns into ~10 fF of flop clock pins} 1050 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2600 0 0 {name=MD3N l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2600 0 0 {name=l169 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1820 2570 0 0 {name=l170 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 1820 2630 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 2600 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {CLKD driver weak N (0.15/1): slow fall (CLKD falling is not} 1950 2560 0 0 0.2 0.2 {}
T {used) and little crowbar} 1950 2576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 2600 0 0 {name=MU2A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 2600 0 0 {name=l173 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2720 2630 0 0 {name=l174 sig_type=std_logic lab=su2}
C {lab_pin.sym} 2720 2570 0 0 {name=l175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 2600 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {U2 switch: d2 falls with CLKD's rise} 2850 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2860 0 0 {name=MU2L l=11u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2860 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2890 0 0 {name=l178 sig_type=std_logic lab=u2}
C {lab_pin.sym} 20 2830 0 0 {name=l179 sig_type=std_logic lab=su2}
C {lab_pin.sym} 20 2860 0 0 {name=l180 sig_type=std_logic lab=VDD}
T {U2 long P 0.15/11: CLKU - CLKD 4.8 ns at fast_hot (>= 4), 8.3} 150 2820 0 0 0.2 0.2 {}
T {ns at slow_cold (CLKU 13.5 ns <= 16)} 150 2836 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2860 0 0 {name=MU2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2860 0 0 {name=l181 sig_type=std_logic lab=d2}
C {lab_pin.sym} 920 2830 0 0 {name=l182 sig_type=std_logic lab=u2}
C {lab_pin.sym} 920 2890 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 2860 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {U2 fast reset N} 1050 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2860 0 0 {name=MU3P l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2860 0 0 {name=l185 sig_type=std_logic lab=u2}
C {lab_pin.sym} 1820 2890 0 0 {name=l186 sig_type=std_logic lab=u3}
C {lab_pin.sym} 1820 2830 0 0 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 2860 0 0 {name=l188 sig_type=std_logic lab=VDD}
T {U3 weak P: limits crowbar while u2 rises slowly} 1950 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2860 0 0 {name=MU3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 2860 0 0 {name=l189 sig_type=std_logic lab=u2}
C {lab_pin.sym} 2720 2830 0 0 {name=l190 sig_type=std_logic lab=u3}
C {lab_pin.sym} 2720 2890 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 2860 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {U3 N} 2850 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3120 0 0 {name=MU4P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3120 0 0 {name=l193 sig_type=std_logic lab=u3}
C {lab_pin.sym} 20 3150 0 0 {name=l194 sig_type=std_logic lab=CLKU}
C {lab_pin.sym} 20 3090 0 0 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3120 0 0 {name=l196 sig_type=std_logic lab=VDD}
T {CLKU driver P: fast rise into ~10 fF} 150 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3120 0 0 {name=MU4N l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 3120 0 0 {name=l197 sig_type=std_logic lab=u3}
C {lab_pin.sym} 920 3090 0 0 {name=l198 sig_type=std_logic lab=CLKU}
C {lab_pin.sym} 920 3150 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 3120 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {CLKU driver weak N: slow fall, little crowbar} 1050 3080 0 0 0.2 0.2 {}
C {capa.sym} 1800 3120 0 0 {name=CW1 value=0.5f m=1}
C {lab_pin.sym} 1800 3090 0 0 {name=l201 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1800 3150 0 0 {name=l202 sig_type=std_logic lab=VSS}
T {wire load estimate} 1950 3080 0 0 0.2 0.2 {}
C {capa.sym} 2700 3120 0 0 {name=CW2 value=0.5f m=1}
C {lab_pin.sym} 2700 3090 0 0 {name=l203 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2700 3150 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {wire load estimate} 2850 3080 0 0 0.2 0.2 {}
C {capa.sym} 0 3380 0 0 {name=CW3 value=1f m=1}
C {lab_pin.sym} 0 3350 0 0 {name=l205 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 0 3410 0 0 {name=l206 sig_type=std_logic lab=VSS}
T {wire load estimate: clkc runs to 5 gates} 150 3340 0 0 0.2 0.2 {}
C {capa.sym} 900 3380 0 0 {name=CW4 value=0.3f m=1}
C {lab_pin.sym} 900 3350 0 0 {name=l207 sig_type=std_logic lab=clkcb}
C {lab_pin.sym} 900 3410 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {wire load estimate} 1050 3340 0 0 0.2 0.2 {}
C {capa.sym} 1800 3380 0 0 {name=CW5 value=0.3f m=1}
C {lab_pin.sym} 1800 3350 0 0 {name=l209 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1800 3410 0 0 {name=l210 sig_type=std_logic lab=VSS}
T {wire load estimate} 1950 3340 0 0 0.2 0.2 {}
C {capa.sym} 2700 3380 0 0 {name=CW6 value=0.4f m=1}
C {lab_pin.sym} 2700 3350 0 0 {name=l211 sig_type=std_logic lab=dp}
C {lab_pin.sym} 2700 3410 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {wire load estimate, same as dn} 2850 3340 0 0 0.2 0.2 {}
C {capa.sym} 0 3640 0 0 {name=CW7 value=0.4f m=1}
C {lab_pin.sym} 0 3610 0 0 {name=l213 sig_type=std_logic lab=dn}
C {lab_pin.sym} 0 3670 0 0 {name=l214 sig_type=std_logic lab=VSS}
T {wire load estimate, same as dp} 150 3600 0 0 0.2 0.2 {}
C {capa.sym} 900 3640 0 0 {name=CW8 value=0.5f m=1}
C {lab_pin.sym} 900 3610 0 0 {name=l215 sig_type=std_logic lab=xp}
C {lab_pin.sym} 900 3670 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {wire load estimate, same as xn} 1050 3600 0 0 0.2 0.2 {}
C {capa.sym} 1800 3640 0 0 {name=CW9 value=0.5f m=1}
C {lab_pin.sym} 1800 3610 0 0 {name=l217 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1800 3670 0 0 {name=l218 sig_type=std_logic lab=VSS}
T {wire load estimate, same as xp} 1950 3600 0 0 0.2 0.2 {}
C {capa.sym} 2700 3640 0 0 {name=CW10 value=0.3f m=1}
C {lab_pin.sym} 2700 3610 0 0 {name=l219 sig_type=std_logic lab=ap}
C {lab_pin.sym} 2700 3670 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {wire load estimate} 2850 3600 0 0 0.2 0.2 {}
C {capa.sym} 0 3900 0 0 {name=CW11 value=0.3f m=1}
C {lab_pin.sym} 0 3870 0 0 {name=l221 sig_type=std_logic lab=an}
C {lab_pin.sym} 0 3930 0 0 {name=l222 sig_type=std_logic lab=VSS}
T {wire load estimate} 150 3860 0 0 0.2 0.2 {}
C {capa.sym} 900 3900 0 0 {name=CW12 value=0.5f m=1}
C {lab_pin.sym} 900 3870 0 0 {name=l223 sig_type=std_logic lab=Q}
C {lab_pin.sym} 900 3930 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {wire load estimate (inside the cell)} 1050 3860 0 0 0.2 0.2 {}
C {capa.sym} 1800 3900 0 0 {name=CW13 value=0.5f m=1}
C {lab_pin.sym} 1800 3870 0 0 {name=l225 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1800 3930 0 0 {name=l226 sig_type=std_logic lab=VSS}
T {wire load estimate (inside the cell)} 1950 3860 0 0 0.2 0.2 {}
C {capa.sym} 2700 3900 0 0 {name=CW14 value=0.3f m=1}
C {lab_pin.sym} 2700 3870 0 0 {name=l227 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2700 3930 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {wire load estimate} 2850 3860 0 0 0.2 0.2 {}
C {capa.sym} 0 4160 0 0 {name=CW15 value=0.3f m=1}
C {lab_pin.sym} 0 4130 0 0 {name=l229 sig_type=std_logic lab=d2}
C {lab_pin.sym} 0 4190 0 0 {name=l230 sig_type=std_logic lab=VSS}
T {wire load estimate} 150 4120 0 0 0.2 0.2 {}
C {capa.sym} 900 4160 0 0 {name=CW16 value=0.3f m=1}
C {lab_pin.sym} 900 4130 0 0 {name=l231 sig_type=std_logic lab=u2}
C {lab_pin.sym} 900 4190 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {wire load estimate} 1050 4120 0 0 0.2 0.2 {}
C {capa.sym} 1800 4160 0 0 {name=CW17 value=0.3f m=1}
C {lab_pin.sym} 1800 4130 0 0 {name=l233 sig_type=std_logic lab=u3}
C {lab_pin.sym} 1800 4190 0 0 {name=l234 sig_type=std_logic lab=VSS}
T {wire load estimate} 1950 4120 0 0 0.2 0.2 {}
C {capa.sym} 2700 4160 0 0 {name=CW18 value=0.5f m=1}
C {lab_pin.sym} 2700 4130 0 0 {name=l235 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 2700 4190 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {wire load estimate (inside the cell)} 2850 4120 0 0 0.2 0.2 {}
C {capa.sym} 0 4420 0 0 {name=CW19 value=0.5f m=1}
C {lab_pin.sym} 0 4390 0 0 {name=l237 sig_type=std_logic lab=CLKU}
C {lab_pin.sym} 0 4450 0 0 {name=l238 sig_type=std_logic lab=VSS}
T {wire load estimate (inside the cell)} 150 4380 0 0 0.2 0.2 {}
C {capa.sym} 900 4420 0 0 {name=CW20 value=1f m=1}
C {lab_pin.sym} 900 4390 0 0 {name=l239 sig_type=std_logic lab=inpi}
C {lab_pin.sym} 900 4450 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {wire load estimate: gate to MIM} 1050 4380 0 0 0.2 0.2 {}
C {capa.sym} 1800 4420 0 0 {name=CW21 value=1f m=1}
C {lab_pin.sym} 1800 4390 0 0 {name=l241 sig_type=std_logic lab=inni}
C {lab_pin.sym} 1800 4450 0 0 {name=l242 sig_type=std_logic lab=VSS}
T {wire load estimate: gate to MIM} 1950 4380 0 0 0.2 0.2 {}
C {capa.sym} 2700 4420 0 0 {name=CW22 value=0.3f m=1}
C {lab_pin.sym} 2700 4390 0 0 {name=l243 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2700 4450 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {wire load estimate} 2850 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4680 0 0 {name=RIP w=0.5u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4650 0 0 {name=l245 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 4710 0 0 {name=l246 sig_type=std_logic lab=inpi}
T {rppd 0.5 x 19 um = 9.9 kohm: with CIP 5 ns; isolates the} 150 4640 0 0 0.2 0.2 {}
T {gate's kick from the source resistance (0 to 10 kohm)} 150 4656 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 4680 0 0 {name=RIN w=0.5u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 4650 0 0 {name=l247 sig_type=std_logic lab=INN}
C {lab_pin.sym} 900 4710 0 0 {name=l248 sig_type=std_logic lab=inni}
T {rppd, same as RIP: the two gates see the same network, so the} 1050 4640 0 0 0.2 0.2 {}
T {kick is common-mode} 1050 4656 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 4680 0 0 {name=CIP model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 4650 0 0 {name=l249 sig_type=std_logic lab=inpi}
C {lab_pin.sym} 1800 4710 0 0 {name=l250 sig_type=std_logic lab=VSS}
T {cmim 18.3 x 18.3 um = 0.5 pF: the tail's kick (~2 fC) is ~4} 1950 4640 0 0 0.2 0.2 {}
T {mV common-mode; 5 ns settles 20x within the 100 ns period} 1950 4656 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 4680 0 0 {name=CIN model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 2700 4650 0 0 {name=l251 sig_type=std_logic lab=inni}
C {lab_pin.sym} 2700 4710 0 0 {name=l252 sig_type=std_logic lab=VSS}
T {cmim, same as CIP; lag on VOUT 5 ns} 2850 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 4940 0 0 {name=CDEC model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4910 0 0 {name=l253 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 4970 0 0 {name=l254 sig_type=std_logic lab=VSS}
T {cmim 10 x 10 um = 0.15 pF local VIN decoupling: the tail's} 150 4900 0 0 0.2 0.2 {}
T {~10 fC spike moves VDD < 0.1 V behind a resistive VIN feed} 150 4916 0 0 0.2 0.2 {}
