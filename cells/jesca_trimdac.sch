v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -320 -900 2860 -900 {}
T {jesca_trimdac.sch  6-bit binary current trim DAC} -320 -880 0 0 0.5 0.5 {}
L 4 -320 -830 2860 -830 {}
C {iopin.sym} -300 -640 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -610 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -580 0 0 {name=p3 lab=code5}
C {ipin.sym} -300 -550 0 0 {name=p4 lab=code4}
C {ipin.sym} -300 -520 0 0 {name=p5 lab=code3}
C {ipin.sym} -300 -490 0 0 {name=p6 lab=code2}
C {ipin.sym} -300 -460 0 0 {name=p7 lab=code1}
C {ipin.sym} -300 -430 0 0 {name=p8 lab=code0}
C {ipin.sym} -300 -400 0 0 {name=p9 lab=half1}
C {ipin.sym} -300 -370 0 0 {name=p10 lab=half0}
C {iopin.sym} -300 -340 0 0 {name=p11 lab=idac}
C {opin.sym} -300 -310 0 0 {name=p12 lab=trimp}
C {opin.sym} -300 -280 0 0 {name=p13 lab=trimn}
T {Reference diode and bit sources} -40 -760 0 0 0.3 0.3 {}
L 4 -40 -730 2860 -730 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -640 0 0 {name=MD l=10u w=16u ng=2 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -610 0 1 {name=l1 lab=idac}
C {lab_pin.sym} 20 -670 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 -640 0 0 {name=l3 lab=idac}
C {lab_pin.sym} 20 -640 0 1 {name=l4 lab=vdd}
T {diode, 8 units} -40 -595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -640 0 0 {name=MU0 l=10u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -610 0 1 {name=l5 lab=tail0}
C {lab_pin.sym} 280 -670 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 240 -640 0 0 {name=l7 lab=idac}
C {lab_pin.sym} 280 -640 0 1 {name=l8 lab=vdd}
T {bit 0, 1 unit} 220 -595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -640 0 0 {name=MU1 l=10u w=16u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -610 0 1 {name=l9 lab=tail1}
C {lab_pin.sym} 540 -670 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 500 -640 0 0 {name=l11 lab=idac}
C {lab_pin.sym} 540 -640 0 1 {name=l12 lab=vdd}
T {bit 1, 2 units} 480 -595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -640 0 0 {name=MU2 l=10u w=16u ng=2 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -610 0 1 {name=l13 lab=tail2}
C {lab_pin.sym} 800 -670 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 760 -640 0 0 {name=l15 lab=idac}
C {lab_pin.sym} 800 -640 0 1 {name=l16 lab=vdd}
T {bit 2, 4 units} 740 -595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -640 0 0 {name=MU3 l=10u w=16u ng=2 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -610 0 1 {name=l17 lab=tail3}
C {lab_pin.sym} 1060 -670 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1020 -640 0 0 {name=l19 lab=idac}
C {lab_pin.sym} 1060 -640 0 1 {name=l20 lab=vdd}
T {bit 3, 8 units} 1000 -595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -640 0 0 {name=MU4 l=10u w=16u ng=2 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -610 0 1 {name=l21 lab=tail4}
C {lab_pin.sym} 1320 -670 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1280 -640 0 0 {name=l23 lab=idac}
C {lab_pin.sym} 1320 -640 0 1 {name=l24 lab=vdd}
T {bit 4, 16 units} 1260 -595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -640 0 0 {name=MU5 l=10u w=16u ng=2 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -610 0 1 {name=l25 lab=tail5}
C {lab_pin.sym} 1580 -670 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1540 -640 0 0 {name=l27 lab=idac}
C {lab_pin.sym} 1580 -640 0 1 {name=l28 lab=vdd}
T {bit 5, 32 units} 1520 -595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -640 0 0 {name=MH1 l=10u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -610 0 1 {name=l29 lab=half1_mid}
C {lab_pin.sym} 1840 -670 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1800 -640 0 0 {name=l31 lab=idac}
C {lab_pin.sym} 1840 -640 0 1 {name=l32 lab=vdd}
T {half unit 1, upper} 1780 -595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -640 0 0 {name=MH2 l=10u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -610 0 1 {name=l33 lab=tail_half1}
C {lab_pin.sym} 2100 -670 0 1 {name=l34 lab=half1_mid}
C {lab_pin.sym} 2060 -640 0 0 {name=l35 lab=idac}
C {lab_pin.sym} 2100 -640 0 1 {name=l36 lab=vdd}
T {half unit 1, lower} 2040 -595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -640 0 0 {name=MH3 l=10u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 -610 0 1 {name=l149 lab=half0_mid}
C {lab_pin.sym} 2360 -670 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 2320 -640 0 0 {name=l151 lab=idac}
C {lab_pin.sym} 2360 -640 0 1 {name=l152 lab=vdd}
T {half unit 0, upper} 2300 -595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -640 0 0 {name=MH4 l=10u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -610 0 1 {name=l153 lab=tail_half0}
C {lab_pin.sym} 2620 -670 0 1 {name=l154 lab=half0_mid}
C {lab_pin.sym} 2580 -640 0 0 {name=l155 lab=idac}
C {lab_pin.sym} 2620 -640 0 1 {name=l156 lab=vdd}
T {half unit 0, lower} 2560 -595 0 0 0.2 0.2 {}
T {The mirror gates load idac with about 30 pF in the slow range and 55 pF in the fast range.} -40 -560 0 0 0.2 0.2 {}
T {Each half unit is two unit devices in series, so it keeps the unit width and tracks the unit in both ranges.} -40 -535 0 0 0.2 0.2 {}
T {Steering switches} -40 -480 0 0 0.3 0.3 {}
L 4 -40 -450 2860 -450 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -370 0 0 {name=MSP0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -340 0 1 {name=l37 lab=trimp}
C {lab_pin.sym} 280 -400 0 1 {name=l38 lab=tail0}
C {lab_pin.sym} 240 -370 0 0 {name=l39 lab=code0_b}
C {lab_pin.sym} 280 -370 0 1 {name=l40 lab=vdd}
T {bit 0 to trimp} 220 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -230 0 0 {name=MSN0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 1 {name=l41 lab=trimn}
C {lab_pin.sym} 280 -260 0 1 {name=l42 lab=tail0}
C {lab_pin.sym} 240 -230 0 0 {name=l43 lab=code0}
C {lab_pin.sym} 280 -230 0 1 {name=l44 lab=vdd}
T {bit 0 to trimn} 220 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -370 0 0 {name=MSP1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -340 0 1 {name=l45 lab=trimp}
C {lab_pin.sym} 540 -400 0 1 {name=l46 lab=tail1}
C {lab_pin.sym} 500 -370 0 0 {name=l47 lab=code1_b}
C {lab_pin.sym} 540 -370 0 1 {name=l48 lab=vdd}
T {bit 1 to trimp} 480 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -230 0 0 {name=MSN1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -200 0 1 {name=l49 lab=trimn}
C {lab_pin.sym} 540 -260 0 1 {name=l50 lab=tail1}
C {lab_pin.sym} 500 -230 0 0 {name=l51 lab=code1}
C {lab_pin.sym} 540 -230 0 1 {name=l52 lab=vdd}
T {bit 1 to trimn} 480 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -370 0 0 {name=MSP2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -340 0 1 {name=l53 lab=trimp}
C {lab_pin.sym} 800 -400 0 1 {name=l54 lab=tail2}
C {lab_pin.sym} 760 -370 0 0 {name=l55 lab=code2_b}
C {lab_pin.sym} 800 -370 0 1 {name=l56 lab=vdd}
T {bit 2 to trimp} 740 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -230 0 0 {name=MSN2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -200 0 1 {name=l57 lab=trimn}
C {lab_pin.sym} 800 -260 0 1 {name=l58 lab=tail2}
C {lab_pin.sym} 760 -230 0 0 {name=l59 lab=code2}
C {lab_pin.sym} 800 -230 0 1 {name=l60 lab=vdd}
T {bit 2 to trimn} 740 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -370 0 0 {name=MSP3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -340 0 1 {name=l61 lab=trimp}
C {lab_pin.sym} 1060 -400 0 1 {name=l62 lab=tail3}
C {lab_pin.sym} 1020 -370 0 0 {name=l63 lab=code3_b}
C {lab_pin.sym} 1060 -370 0 1 {name=l64 lab=vdd}
T {bit 3 to trimp} 1000 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -230 0 0 {name=MSN3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -200 0 1 {name=l65 lab=trimn}
C {lab_pin.sym} 1060 -260 0 1 {name=l66 lab=tail3}
C {lab_pin.sym} 1020 -230 0 0 {name=l67 lab=code3}
C {lab_pin.sym} 1060 -230 0 1 {name=l68 lab=vdd}
T {bit 3 to trimn} 1000 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -370 0 0 {name=MSP4 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -340 0 1 {name=l69 lab=trimp}
C {lab_pin.sym} 1320 -400 0 1 {name=l70 lab=tail4}
C {lab_pin.sym} 1280 -370 0 0 {name=l71 lab=code4_b}
C {lab_pin.sym} 1320 -370 0 1 {name=l72 lab=vdd}
T {bit 4 to trimp, 2x W} 1260 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -230 0 0 {name=MSN4 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -200 0 1 {name=l73 lab=trimn}
C {lab_pin.sym} 1320 -260 0 1 {name=l74 lab=tail4}
C {lab_pin.sym} 1280 -230 0 0 {name=l75 lab=code4}
C {lab_pin.sym} 1320 -230 0 1 {name=l76 lab=vdd}
T {bit 4 to trimn, 2x W} 1260 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -370 0 0 {name=MSP5 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -340 0 1 {name=l77 lab=trimp}
C {lab_pin.sym} 1580 -400 0 1 {name=l78 lab=tail5}
C {lab_pin.sym} 1540 -370 0 0 {name=l79 lab=code5_b}
C {lab_pin.sym} 1580 -370 0 1 {name=l80 lab=vdd}
T {bit 5 to trimp, 4x W} 1520 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -230 0 0 {name=MSN5 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -200 0 1 {name=l81 lab=trimn}
C {lab_pin.sym} 1580 -260 0 1 {name=l82 lab=tail5}
C {lab_pin.sym} 1540 -230 0 0 {name=l83 lab=code5}
C {lab_pin.sym} 1580 -230 0 1 {name=l84 lab=vdd}
T {bit 5 to trimn, 4x W} 1520 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -370 0 0 {name=MSPH l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -340 0 1 {name=l85 lab=trimp}
C {lab_pin.sym} 1840 -400 0 1 {name=l86 lab=tail_half1}
C {lab_pin.sym} 1800 -370 0 0 {name=l87 lab=half1_b}
C {lab_pin.sym} 1840 -370 0 1 {name=l88 lab=vdd}
T {half 1 to trimp} 1780 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -230 0 0 {name=MSNH l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -200 0 1 {name=l89 lab=trimn}
C {lab_pin.sym} 1840 -260 0 1 {name=l90 lab=tail_half1}
C {lab_pin.sym} 1800 -230 0 0 {name=l91 lab=half1}
C {lab_pin.sym} 1840 -230 0 1 {name=l92 lab=vdd}
T {half 1 to trimn} 1780 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -370 0 0 {name=MSPH0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -340 0 1 {name=l157 lab=trimp}
C {lab_pin.sym} 2100 -400 0 1 {name=l158 lab=tail_half0}
C {lab_pin.sym} 2060 -370 0 0 {name=l159 lab=half0_b}
C {lab_pin.sym} 2100 -370 0 1 {name=l160 lab=vdd}
T {half 0 to trimp} 2040 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -230 0 0 {name=MSNH0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -200 0 1 {name=l161 lab=trimn}
C {lab_pin.sym} 2100 -260 0 1 {name=l162 lab=tail_half0}
C {lab_pin.sym} 2060 -230 0 0 {name=l163 lab=half0}
C {lab_pin.sym} 2100 -230 0 1 {name=l164 lab=vdd}
T {half 0 to trimn} 2040 -185 0 0 0.2 0.2 {}
T {Switches use L = 0.5u so that the tail capacitance does not load trimp and trimn.} -40 -150 0 0 0.2 0.2 {}
T {Code inverters} -40 -80 0 0 0.3 0.3 {}
L 4 -40 -50 2860 -50 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 40 0 0 {name=MIP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 70 0 1 {name=l93 lab=code0_b}
C {lab_pin.sym} 280 10 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 240 40 0 0 {name=l95 lab=code0}
C {lab_pin.sym} 280 40 0 1 {name=l96 lab=vdd}
T {pull-up} 220 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 170 0 0 {name=MIN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 140 0 1 {name=l97 lab=code0_b}
C {lab_pin.sym} 280 200 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 240 170 0 0 {name=l99 lab=code0}
C {lab_pin.sym} 280 170 0 1 {name=l100 lab=vss}
T {pull-down, minimum} 220 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 40 0 0 {name=MIP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=l101 lab=code1_b}
C {lab_pin.sym} 540 10 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 500 40 0 0 {name=l103 lab=code1}
C {lab_pin.sym} 540 40 0 1 {name=l104 lab=vdd}
T {pull-up} 480 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 170 0 0 {name=MIN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 140 0 1 {name=l105 lab=code1_b}
C {lab_pin.sym} 540 200 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 500 170 0 0 {name=l107 lab=code1}
C {lab_pin.sym} 540 170 0 1 {name=l108 lab=vss}
T {pull-down, minimum} 480 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 40 0 0 {name=MIP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 70 0 1 {name=l109 lab=code2_b}
C {lab_pin.sym} 800 10 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 760 40 0 0 {name=l111 lab=code2}
C {lab_pin.sym} 800 40 0 1 {name=l112 lab=vdd}
T {pull-up} 740 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 170 0 0 {name=MIN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 140 0 1 {name=l113 lab=code2_b}
C {lab_pin.sym} 800 200 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 760 170 0 0 {name=l115 lab=code2}
C {lab_pin.sym} 800 170 0 1 {name=l116 lab=vss}
T {pull-down, minimum} 740 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 40 0 0 {name=MIP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=l117 lab=code3_b}
C {lab_pin.sym} 1060 10 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 1020 40 0 0 {name=l119 lab=code3}
C {lab_pin.sym} 1060 40 0 1 {name=l120 lab=vdd}
T {pull-up} 1000 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 170 0 0 {name=MIN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 140 0 1 {name=l121 lab=code3_b}
C {lab_pin.sym} 1060 200 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1020 170 0 0 {name=l123 lab=code3}
C {lab_pin.sym} 1060 170 0 1 {name=l124 lab=vss}
T {pull-down, minimum} 1000 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 40 0 0 {name=MIP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l125 lab=code4_b}
C {lab_pin.sym} 1320 10 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 1280 40 0 0 {name=l127 lab=code4}
C {lab_pin.sym} 1320 40 0 1 {name=l128 lab=vdd}
T {pull-up} 1260 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 170 0 0 {name=MIN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 140 0 1 {name=l129 lab=code4_b}
C {lab_pin.sym} 1320 200 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 1280 170 0 0 {name=l131 lab=code4}
C {lab_pin.sym} 1320 170 0 1 {name=l132 lab=vss}
T {pull-down, minimum} 1260 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 40 0 0 {name=MIP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 70 0 1 {name=l133 lab=code5_b}
C {lab_pin.sym} 1580 10 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 1540 40 0 0 {name=l135 lab=code5}
C {lab_pin.sym} 1580 40 0 1 {name=l136 lab=vdd}
T {pull-up} 1520 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 170 0 0 {name=MIN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 140 0 1 {name=l137 lab=code5_b}
C {lab_pin.sym} 1580 200 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 1540 170 0 0 {name=l139 lab=code5}
C {lab_pin.sym} 1580 170 0 1 {name=l140 lab=vss}
T {pull-down, minimum} 1520 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 40 0 0 {name=MIPH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 70 0 1 {name=l141 lab=half1_b}
C {lab_pin.sym} 1840 10 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 1800 40 0 0 {name=l143 lab=half1}
C {lab_pin.sym} 1840 40 0 1 {name=l144 lab=vdd}
T {pull-up} 1780 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 170 0 0 {name=MINH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 140 0 1 {name=l145 lab=half1_b}
C {lab_pin.sym} 1840 200 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1800 170 0 0 {name=l147 lab=half1}
C {lab_pin.sym} 1840 170 0 1 {name=l148 lab=vss}
T {pull-down, minimum} 1780 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 40 0 0 {name=MIPH0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 70 0 1 {name=l165 lab=half0_b}
C {lab_pin.sym} 2100 10 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 2060 40 0 0 {name=l167 lab=half0}
C {lab_pin.sym} 2100 40 0 1 {name=l168 lab=vdd}
T {pull-up} 2040 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 170 0 0 {name=MINH0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 140 0 1 {name=l169 lab=half0_b}
C {lab_pin.sym} 2100 200 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 2060 170 0 0 {name=l171 lab=half0}
C {lab_pin.sym} 2100 170 0 1 {name=l172 lab=vss}
T {pull-down, minimum} 2040 215 0 0 0.2 0.2 {}
