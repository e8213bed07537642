v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -420 -400 2780 -400 {}
T {jesca_clkgen.sch  two-phase non-overlapping clock with trim hold} -420 -380 0 0 0.5 0.5 {}
L 4 -420 -330 2780 -330 {}
C {iopin.sym} -400 -40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 20 0 0 {name=p4 lab=trim}
C {opin.sym} -400 40 0 0 {name=p5 lab=p1}
C {opin.sym} -400 60 0 0 {name=p6 lab=p1b}
C {opin.sym} -400 80 0 0 {name=p7 lab=p1e}
C {opin.sym} -400 100 0 0 {name=p8 lab=p1eb}
C {opin.sym} -400 120 0 0 {name=p9 lab=p2}
C {opin.sym} -400 140 0 0 {name=p10 lab=p2b}
C {opin.sym} -400 160 0 0 {name=p11 lab=tr}
C {opin.sym} -400 180 0 0 {name=p12 lab=trb}
T {Clock input} 0 0 0 0 0.4 0.4 {}
L 4 0 40 2780 40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 170 0 0 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 200 0 1 {name=l1 lab=ckb}
C {lab_pin.sym} 60 170 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 100 140 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 100 170 0 1 {name=l4 lab=vdd}
T {clk buffer pull-up} 20 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 170 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 140 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} 420 170 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 460 200 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 460 170 0 1 {name=l8 lab=vss}
T {clk buffer pull-down} 380 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 170 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 200 0 1 {name=l9 lab=ck}
C {lab_pin.sym} 780 170 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 820 140 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 820 170 0 1 {name=l12 lab=vdd}
T {ck buffer pull-up} 740 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 170 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 140 0 1 {name=l13 lab=ck}
C {lab_pin.sym} 1140 170 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 1180 200 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1180 170 0 1 {name=l16 lab=vss}
T {ck buffer pull-down} 1100 220 0 0 0.2 0.2 {}
T {Trim hold flip-flop} 0 370 0 0 0.4 0.4 {}
L 4 0 410 2780 410 {}
T {Trim sets both latches, so even a short trim pulse holds the phases until the next falling clk edge.} 0 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 570 0 0 {name=MPT1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 600 0 1 {name=l17 lab=trimb}
C {lab_pin.sym} 60 570 0 0 {name=l18 lab=trim}
C {lab_pin.sym} 100 540 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 100 570 0 1 {name=l20 lab=vdd}
T {trimb pull-up} 20 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 570 0 0 {name=MNT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 540 0 1 {name=l21 lab=trimb}
C {lab_pin.sym} 420 570 0 0 {name=l22 lab=trim}
C {lab_pin.sym} 460 600 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 460 570 0 1 {name=l24 lab=vss}
T {trimb pull-down} 380 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 570 0 0 {name=MNM1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 540 0 1 {name=l25 lab=trim}
C {lab_pin.sym} 780 570 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 820 600 0 1 {name=l27 lab=m1}
C {lab_pin.sym} 820 570 0 1 {name=l28 lab=vss}
T {master pass NMOS} 740 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 570 0 0 {name=MPM1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 1 {name=l29 lab=trim}
C {lab_pin.sym} 1140 570 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 1180 540 0 1 {name=l31 lab=m1}
C {lab_pin.sym} 1180 570 0 1 {name=l32 lab=vdd}
T {master pass PMOS} 1100 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 570 0 0 {name=MPM2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 600 0 1 {name=l33 lab=n_m2}
C {lab_pin.sym} 1500 570 0 0 {name=l34 lab=m1}
C {lab_pin.sym} 1540 540 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1540 570 0 1 {name=l36 lab=vdd}
T {master NOR stack} 1460 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 570 0 0 {name=MPM2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 600 0 1 {name=l37 lab=m2}
C {lab_pin.sym} 1860 570 0 0 {name=l38 lab=trim}
C {lab_pin.sym} 1900 540 0 1 {name=l39 lab=n_m2}
C {lab_pin.sym} 1900 570 0 1 {name=l40 lab=vdd}
T {master NOR stack} 1820 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 570 0 0 {name=MNM2A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 540 0 1 {name=l41 lab=m2}
C {lab_pin.sym} 2220 570 0 0 {name=l42 lab=m1}
C {lab_pin.sym} 2260 600 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2260 570 0 1 {name=l44 lab=vss}
T {master NOR pull-down} 2180 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 570 0 0 {name=MNM2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 540 0 1 {name=l45 lab=m2}
C {lab_pin.sym} 2580 570 0 0 {name=l46 lab=trim}
C {lab_pin.sym} 2620 600 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2620 570 0 1 {name=l48 lab=vss}
T {master NOR pull-down} 2540 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 770 0 0 {name=MPM3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 800 0 1 {name=l49 lab=mfb}
C {lab_pin.sym} 60 770 0 0 {name=l50 lab=m2}
C {lab_pin.sym} 100 740 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 100 770 0 1 {name=l52 lab=vdd}
T {master keeper pull-up} 20 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 770 0 0 {name=MNM3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 740 0 1 {name=l53 lab=mfb}
C {lab_pin.sym} 420 770 0 0 {name=l54 lab=m2}
C {lab_pin.sym} 460 800 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 460 770 0 1 {name=l56 lab=vss}
T {master keeper pull-down} 380 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 770 0 0 {name=MNM4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 740 0 1 {name=l57 lab=mfb}
C {lab_pin.sym} 780 770 0 0 {name=l58 lab=ckb}
C {lab_pin.sym} 820 800 0 1 {name=l59 lab=m1}
C {lab_pin.sym} 820 770 0 1 {name=l60 lab=vss}
T {master loop NMOS} 740 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 770 0 0 {name=MPM4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 800 0 1 {name=l61 lab=mfb}
C {lab_pin.sym} 1140 770 0 0 {name=l62 lab=ck}
C {lab_pin.sym} 1180 740 0 1 {name=l63 lab=m1}
C {lab_pin.sym} 1180 770 0 1 {name=l64 lab=vdd}
T {master loop PMOS} 1100 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 770 0 0 {name=MNS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 740 0 1 {name=l65 lab=m2}
C {lab_pin.sym} 1500 770 0 0 {name=l66 lab=ckb}
C {lab_pin.sym} 1540 800 0 1 {name=l67 lab=s1}
C {lab_pin.sym} 1540 770 0 1 {name=l68 lab=vss}
T {slave pass NMOS} 1460 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 770 0 0 {name=MPS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 800 0 1 {name=l69 lab=m2}
C {lab_pin.sym} 1860 770 0 0 {name=l70 lab=ck}
C {lab_pin.sym} 1900 740 0 1 {name=l71 lab=s1}
C {lab_pin.sym} 1900 770 0 1 {name=l72 lab=vdd}
T {slave pass PMOS} 1820 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 770 0 0 {name=MPS2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 800 0 1 {name=l73 lab=q}
C {lab_pin.sym} 2220 770 0 0 {name=l74 lab=s1}
C {lab_pin.sym} 2260 740 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2260 770 0 1 {name=l76 lab=vdd}
T {slave NAND pull-up} 2180 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 770 0 0 {name=MPS2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 800 0 1 {name=l77 lab=q}
C {lab_pin.sym} 2580 770 0 0 {name=l78 lab=trimb}
C {lab_pin.sym} 2620 740 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2620 770 0 1 {name=l80 lab=vdd}
T {slave NAND pull-up} 2540 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 970 0 0 {name=MNS2A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 940 0 1 {name=l81 lab=q}
C {lab_pin.sym} 60 970 0 0 {name=l82 lab=s1}
C {lab_pin.sym} 100 1000 0 1 {name=l83 lab=n_s2}
C {lab_pin.sym} 100 970 0 1 {name=l84 lab=vss}
T {slave NAND stack} 20 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 970 0 0 {name=MNS2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 940 0 1 {name=l85 lab=n_s2}
C {lab_pin.sym} 420 970 0 0 {name=l86 lab=trimb}
C {lab_pin.sym} 460 1000 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 460 970 0 1 {name=l88 lab=vss}
T {slave NAND stack} 380 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 970 0 0 {name=MPS3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1000 0 1 {name=l89 lab=sfb}
C {lab_pin.sym} 780 970 0 0 {name=l90 lab=q}
C {lab_pin.sym} 820 940 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 820 970 0 1 {name=l92 lab=vdd}
T {slave keeper pull-up} 740 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 970 0 0 {name=MNS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 940 0 1 {name=l93 lab=sfb}
C {lab_pin.sym} 1140 970 0 0 {name=l94 lab=q}
C {lab_pin.sym} 1180 1000 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1180 970 0 1 {name=l96 lab=vss}
T {slave keeper pull-down} 1100 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 970 0 0 {name=MNS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 940 0 1 {name=l97 lab=sfb}
C {lab_pin.sym} 1500 970 0 0 {name=l98 lab=ck}
C {lab_pin.sym} 1540 1000 0 1 {name=l99 lab=s1}
C {lab_pin.sym} 1540 970 0 1 {name=l100 lab=vss}
T {slave loop NMOS} 1460 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 970 0 0 {name=MPS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1000 0 1 {name=l101 lab=sfb}
C {lab_pin.sym} 1860 970 0 0 {name=l102 lab=ckb}
C {lab_pin.sym} 1900 940 0 1 {name=l103 lab=s1}
C {lab_pin.sym} 1900 970 0 1 {name=l104 lab=vdd}
T {slave loop PMOS} 1820 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 970 0 0 {name=MPH1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1000 0 1 {name=l105 lab=n_h1}
C {lab_pin.sym} 2220 970 0 0 {name=l106 lab=trim}
C {lab_pin.sym} 2260 940 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2260 970 0 1 {name=l108 lab=vdd}
T {hold NOR stack} 2180 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 970 0 0 {name=MPH1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1000 0 1 {name=l109 lab=holdb}
C {lab_pin.sym} 2580 970 0 0 {name=l110 lab=q}
C {lab_pin.sym} 2620 940 0 1 {name=l111 lab=n_h1}
C {lab_pin.sym} 2620 970 0 1 {name=l112 lab=vdd}
T {hold NOR stack} 2540 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1170 0 0 {name=MNH1A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 1140 0 1 {name=l113 lab=holdb}
C {lab_pin.sym} 60 1170 0 0 {name=l114 lab=trim}
C {lab_pin.sym} 100 1200 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 100 1170 0 1 {name=l116 lab=vss}
T {hold NOR pull-down} 20 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1170 0 0 {name=MNH1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1140 0 1 {name=l117 lab=holdb}
C {lab_pin.sym} 420 1170 0 0 {name=l118 lab=q}
C {lab_pin.sym} 460 1200 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 460 1170 0 1 {name=l120 lab=vss}
T {hold NOR pull-down} 380 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1170 0 0 {name=MPH2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1200 0 1 {name=l121 lab=hold}
C {lab_pin.sym} 780 1170 0 0 {name=l122 lab=holdb}
C {lab_pin.sym} 820 1140 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 820 1170 0 1 {name=l124 lab=vdd}
T {hold pull-up} 740 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1170 0 0 {name=MNH2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1140 0 1 {name=l125 lab=hold}
C {lab_pin.sym} 1140 1170 0 0 {name=l126 lab=holdb}
C {lab_pin.sym} 1180 1200 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1180 1170 0 1 {name=l128 lab=vss}
T {hold pull-down} 1100 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1170 0 0 {name=MPH3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1200 0 1 {name=l129 lab=tr}
C {lab_pin.sym} 1500 1170 0 0 {name=l130 lab=holdb}
C {lab_pin.sym} 1540 1140 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1540 1170 0 1 {name=l132 lab=vdd}
T {tr pull-up} 1460 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1170 0 0 {name=MNH3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1140 0 1 {name=l133 lab=tr}
C {lab_pin.sym} 1860 1170 0 0 {name=l134 lab=holdb}
C {lab_pin.sym} 1900 1200 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1900 1170 0 1 {name=l136 lab=vss}
T {tr pull-down} 1820 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1170 0 0 {name=MPH4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1200 0 1 {name=l137 lab=trb}
C {lab_pin.sym} 2220 1170 0 0 {name=l138 lab=hold}
C {lab_pin.sym} 2260 1140 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 2260 1170 0 1 {name=l140 lab=vdd}
T {trb pull-up} 2180 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1170 0 0 {name=MNH4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1140 0 1 {name=l141 lab=trb}
C {lab_pin.sym} 2580 1170 0 0 {name=l142 lab=hold}
C {lab_pin.sym} 2620 1200 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2620 1170 0 1 {name=l144 lab=vss}
T {trb pull-down} 2540 1220 0 0 0.2 0.2 {}
T {Non-overlap loop} 0 1370 0 0 0.4 0.4 {}
L 4 0 1410 2780 1410 {}
T {The delay stages use a 2 um channel because their delay moves far less over corners than a minimum-length chain.} 0 1430 0 0 0.25 0.25 {}
T {The request NORs have 0.5 um PMOS so that only the rising edge, which sets the gap, is slowed.} 0 1460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 1600 0 0 {name=MPA1A l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 1630 0 1 {name=l145 lab=n_a11}
C {lab_pin.sym} 60 1600 0 0 {name=l146 lab=ck}
C {lab_pin.sym} 100 1570 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 100 1600 0 1 {name=l148 lab=vdd}
T {p1 request stack, slow rise} 20 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1600 0 0 {name=MPA1B l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1630 0 1 {name=l149 lab=n_a12}
C {lab_pin.sym} 420 1600 0 0 {name=l150 lab=p2}
C {lab_pin.sym} 460 1570 0 1 {name=l151 lab=n_a11}
C {lab_pin.sym} 460 1600 0 1 {name=l152 lab=vdd}
T {p1 request stack, slow rise} 380 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MPA1C l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1630 0 1 {name=l153 lab=a1}
C {lab_pin.sym} 780 1600 0 0 {name=l154 lab=hold}
C {lab_pin.sym} 820 1570 0 1 {name=l155 lab=n_a12}
C {lab_pin.sym} 820 1600 0 1 {name=l156 lab=vdd}
T {p1 request stack, slow rise} 740 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1600 0 0 {name=MNA1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1570 0 1 {name=l157 lab=a1}
C {lab_pin.sym} 1140 1600 0 0 {name=l158 lab=ck}
C {lab_pin.sym} 1180 1630 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1180 1600 0 1 {name=l160 lab=vss}
T {p1 request pull-down} 1100 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1600 0 0 {name=MNA1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1570 0 1 {name=l161 lab=a1}
C {lab_pin.sym} 1500 1600 0 0 {name=l162 lab=p2}
C {lab_pin.sym} 1540 1630 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1540 1600 0 1 {name=l164 lab=vss}
T {p1 request pull-down} 1460 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1600 0 0 {name=MNA1C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1570 0 1 {name=l165 lab=a1}
C {lab_pin.sym} 1860 1600 0 0 {name=l166 lab=hold}
C {lab_pin.sym} 1900 1630 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1900 1600 0 1 {name=l168 lab=vss}
T {p1 request pull-down} 1820 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1600 0 0 {name=MPA2 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1630 0 1 {name=l169 lab=a2}
C {lab_pin.sym} 2220 1600 0 0 {name=l170 lab=a1}
C {lab_pin.sym} 2260 1570 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 2260 1600 0 1 {name=l172 lab=vdd}
T {p1 delay pull-up, long L} 2180 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1600 0 0 {name=MNA2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1570 0 1 {name=l173 lab=a2}
C {lab_pin.sym} 2580 1600 0 0 {name=l174 lab=a1}
C {lab_pin.sym} 2620 1630 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2620 1600 0 1 {name=l176 lab=vss}
T {p1 delay pull-down, long L} 2540 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 1800 0 0 {name=MPA3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 1830 0 1 {name=l177 lab=a3}
C {lab_pin.sym} 60 1800 0 0 {name=l178 lab=a2}
C {lab_pin.sym} 100 1770 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 100 1800 0 1 {name=l180 lab=vdd}
T {p1 delay pull-up} 20 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1800 0 0 {name=MNA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1770 0 1 {name=l181 lab=a3}
C {lab_pin.sym} 420 1800 0 0 {name=l182 lab=a2}
C {lab_pin.sym} 460 1830 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 460 1800 0 1 {name=l184 lab=vss}
T {p1 delay pull-down} 380 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=MPENA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1830 0 1 {name=l185 lab=e1}
C {lab_pin.sym} 780 1800 0 0 {name=l186 lab=a1}
C {lab_pin.sym} 820 1770 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 820 1800 0 1 {name=l188 lab=vdd}
T {p1e NAND pull-up} 740 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1800 0 0 {name=MPENB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1830 0 1 {name=l189 lab=e1}
C {lab_pin.sym} 1140 1800 0 0 {name=l190 lab=a3}
C {lab_pin.sym} 1180 1770 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 1180 1800 0 1 {name=l192 lab=vdd}
T {p1e NAND pull-up} 1100 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1800 0 0 {name=MNENA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1770 0 1 {name=l193 lab=e1}
C {lab_pin.sym} 1500 1800 0 0 {name=l194 lab=a1}
C {lab_pin.sym} 1540 1830 0 1 {name=l195 lab=n_en}
C {lab_pin.sym} 1540 1800 0 1 {name=l196 lab=vss}
T {p1e NAND stack} 1460 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1800 0 0 {name=MNENB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1770 0 1 {name=l197 lab=n_en}
C {lab_pin.sym} 1860 1800 0 0 {name=l198 lab=a3}
C {lab_pin.sym} 1900 1830 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1900 1800 0 1 {name=l200 lab=vss}
T {p1e NAND stack} 1820 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1800 0 0 {name=MPA4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1830 0 1 {name=l201 lab=r1}
C {lab_pin.sym} 2220 1800 0 0 {name=l202 lab=a3}
C {lab_pin.sym} 2260 1770 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 2260 1800 0 1 {name=l204 lab=vdd}
T {p1 tap pull-up} 2180 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1800 0 0 {name=MNA4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1770 0 1 {name=l205 lab=r1}
C {lab_pin.sym} 2580 1800 0 0 {name=l206 lab=a3}
C {lab_pin.sym} 2620 1830 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2620 1800 0 1 {name=l208 lab=vss}
T {p1 tap pull-down} 2540 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 2000 0 0 {name=MPB1A l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 2030 0 1 {name=l209 lab=n_b11}
C {lab_pin.sym} 60 2000 0 0 {name=l210 lab=ckb}
C {lab_pin.sym} 100 1970 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 100 2000 0 1 {name=l212 lab=vdd}
T {p2 request stack, slow rise} 20 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2000 0 0 {name=MPB1B l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 2030 0 1 {name=l213 lab=n_b12}
C {lab_pin.sym} 420 2000 0 0 {name=l214 lab=p1}
C {lab_pin.sym} 460 1970 0 1 {name=l215 lab=n_b11}
C {lab_pin.sym} 460 2000 0 1 {name=l216 lab=vdd}
T {p2 request stack, slow rise} 380 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=MPB1C l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2030 0 1 {name=l217 lab=b1}
C {lab_pin.sym} 780 2000 0 0 {name=l218 lab=hold}
C {lab_pin.sym} 820 1970 0 1 {name=l219 lab=n_b12}
C {lab_pin.sym} 820 2000 0 1 {name=l220 lab=vdd}
T {p2 request stack, slow rise} 740 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 2000 0 0 {name=MNB1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1970 0 1 {name=l221 lab=b1}
C {lab_pin.sym} 1140 2000 0 0 {name=l222 lab=ckb}
C {lab_pin.sym} 1180 2030 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1180 2000 0 1 {name=l224 lab=vss}
T {p2 request pull-down} 1100 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 2000 0 0 {name=MNB1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1970 0 1 {name=l225 lab=b1}
C {lab_pin.sym} 1500 2000 0 0 {name=l226 lab=p1}
C {lab_pin.sym} 1540 2030 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1540 2000 0 1 {name=l228 lab=vss}
T {p2 request pull-down} 1460 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2000 0 0 {name=MNB1C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1970 0 1 {name=l229 lab=b1}
C {lab_pin.sym} 1860 2000 0 0 {name=l230 lab=hold}
C {lab_pin.sym} 1900 2030 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1900 2000 0 1 {name=l232 lab=vss}
T {p2 request pull-down} 1820 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 2000 0 0 {name=MPB2 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 2030 0 1 {name=l233 lab=b2}
C {lab_pin.sym} 2220 2000 0 0 {name=l234 lab=b1}
C {lab_pin.sym} 2260 1970 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 2260 2000 0 1 {name=l236 lab=vdd}
T {p2 delay pull-up, long L} 2180 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2000 0 0 {name=MNB2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1970 0 1 {name=l237 lab=b2}
C {lab_pin.sym} 2580 2000 0 0 {name=l238 lab=b1}
C {lab_pin.sym} 2620 2030 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 2620 2000 0 1 {name=l240 lab=vss}
T {p2 delay pull-down, long L} 2540 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 2200 0 0 {name=MPB3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 2230 0 1 {name=l241 lab=b3}
C {lab_pin.sym} 60 2200 0 0 {name=l242 lab=b2}
C {lab_pin.sym} 100 2170 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 100 2200 0 1 {name=l244 lab=vdd}
T {p2 delay pull-up} 20 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2200 0 0 {name=MNB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2170 0 1 {name=l245 lab=b3}
C {lab_pin.sym} 420 2200 0 0 {name=l246 lab=b2}
C {lab_pin.sym} 460 2230 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 460 2200 0 1 {name=l248 lab=vss}
T {p2 delay pull-down} 380 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2200 0 0 {name=MPB4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2230 0 1 {name=l249 lab=r2}
C {lab_pin.sym} 780 2200 0 0 {name=l250 lab=b3}
C {lab_pin.sym} 820 2170 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 820 2200 0 1 {name=l252 lab=vdd}
T {p2 tap pull-up} 740 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 2200 0 0 {name=MNB4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2170 0 1 {name=l253 lab=r2}
C {lab_pin.sym} 1140 2200 0 0 {name=l254 lab=b3}
C {lab_pin.sym} 1180 2230 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 1180 2200 0 1 {name=l256 lab=vss}
T {p2 tap pull-down} 1100 2250 0 0 0.2 0.2 {}
T {p1e drivers} 0 2400 0 0 0.4 0.4 {}
L 4 0 2440 2780 2440 {}
T {Each complement branch replaces its first inverter with an always-on transmission gate, so the pair switches within 25 ps.} 0 2460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 2600 0 0 {name=MPE1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 2630 0 1 {name=l257 lab=t_p1e}
C {lab_pin.sym} 60 2600 0 0 {name=l258 lab=e1}
C {lab_pin.sym} 100 2570 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 100 2600 0 1 {name=l260 lab=vdd}
T {p1e stage 1 pull-up} 20 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2600 0 0 {name=MNE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2570 0 1 {name=l261 lab=t_p1e}
C {lab_pin.sym} 420 2600 0 0 {name=l262 lab=e1}
C {lab_pin.sym} 460 2630 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 460 2600 0 1 {name=l264 lab=vss}
T {p1e stage 1 pull-down} 380 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2600 0 0 {name=MPE2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2630 0 1 {name=l265 lab=u_p1e}
C {lab_pin.sym} 780 2600 0 0 {name=l266 lab=t_p1e}
C {lab_pin.sym} 820 2570 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 820 2600 0 1 {name=l268 lab=vdd}
T {p1e stage 2 pull-up} 740 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 2600 0 0 {name=MNE2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2570 0 1 {name=l269 lab=u_p1e}
C {lab_pin.sym} 1140 2600 0 0 {name=l270 lab=t_p1e}
C {lab_pin.sym} 1180 2630 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 1180 2600 0 1 {name=l272 lab=vss}
T {p1e stage 2 pull-down} 1100 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 2600 0 0 {name=MPE3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 2630 0 1 {name=l273 lab=p1e}
C {lab_pin.sym} 1500 2600 0 0 {name=l274 lab=u_p1e}
C {lab_pin.sym} 1540 2570 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 1540 2600 0 1 {name=l276 lab=vdd}
T {p1e pull-up, 3 um gate} 1460 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2600 0 0 {name=MNE3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2570 0 1 {name=l277 lab=p1e}
C {lab_pin.sym} 1860 2600 0 0 {name=l278 lab=u_p1e}
C {lab_pin.sym} 1900 2630 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 1900 2600 0 1 {name=l280 lab=vss}
T {p1e pull-down, 3 um gate} 1820 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2600 0 0 {name=MNE4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 2570 0 1 {name=l281 lab=e1}
C {lab_pin.sym} 2220 2600 0 0 {name=l282 lab=vdd}
C {lab_pin.sym} 2260 2630 0 1 {name=l283 lab=t_p1eb}
C {lab_pin.sym} 2260 2600 0 1 {name=l284 lab=vss}
T {p1eb pass NMOS, matches stage 1} 2180 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2600 0 0 {name=MPE4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 2630 0 1 {name=l285 lab=e1}
C {lab_pin.sym} 2580 2600 0 0 {name=l286 lab=vss}
C {lab_pin.sym} 2620 2570 0 1 {name=l287 lab=t_p1eb}
C {lab_pin.sym} 2620 2600 0 1 {name=l288 lab=vdd}
T {p1eb pass PMOS, matches stage 1} 2540 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 2800 0 0 {name=MPE5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 2830 0 1 {name=l289 lab=u_p1eb}
C {lab_pin.sym} 60 2800 0 0 {name=l290 lab=t_p1eb}
C {lab_pin.sym} 100 2770 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 100 2800 0 1 {name=l292 lab=vdd}
T {p1eb stage 2 pull-up} 20 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2800 0 0 {name=MNE5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2770 0 1 {name=l293 lab=u_p1eb}
C {lab_pin.sym} 420 2800 0 0 {name=l294 lab=t_p1eb}
C {lab_pin.sym} 460 2830 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 460 2800 0 1 {name=l296 lab=vss}
T {p1eb stage 2 pull-down} 380 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2800 0 0 {name=MPE6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2830 0 1 {name=l297 lab=p1eb}
C {lab_pin.sym} 780 2800 0 0 {name=l298 lab=u_p1eb}
C {lab_pin.sym} 820 2770 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 820 2800 0 1 {name=l300 lab=vdd}
T {p1eb pull-up, 2 um of gates} 740 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 2800 0 0 {name=MNE6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2770 0 1 {name=l301 lab=p1eb}
C {lab_pin.sym} 1140 2800 0 0 {name=l302 lab=u_p1eb}
C {lab_pin.sym} 1180 2830 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 1180 2800 0 1 {name=l304 lab=vss}
T {p1eb pull-down, 2 um of gates} 1100 2850 0 0 0.2 0.2 {}
T {p1 drivers} 0 3000 0 0 0.4 0.4 {}
L 4 0 3040 2780 3040 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 3170 0 0 {name=MPQ1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 3200 0 1 {name=l305 lab=t_p1}
C {lab_pin.sym} 60 3170 0 0 {name=l306 lab=r1}
C {lab_pin.sym} 100 3140 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 100 3170 0 1 {name=l308 lab=vdd}
T {p1 stage 1 pull-up} 20 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 3170 0 0 {name=MNQ1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 3140 0 1 {name=l309 lab=t_p1}
C {lab_pin.sym} 420 3170 0 0 {name=l310 lab=r1}
C {lab_pin.sym} 460 3200 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 460 3170 0 1 {name=l312 lab=vss}
T {p1 stage 1 pull-down} 380 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3170 0 0 {name=MPQ2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3200 0 1 {name=l313 lab=u_p1}
C {lab_pin.sym} 780 3170 0 0 {name=l314 lab=t_p1}
C {lab_pin.sym} 820 3140 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 820 3170 0 1 {name=l316 lab=vdd}
T {p1 stage 2 pull-up} 740 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 3170 0 0 {name=MNQ2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 3140 0 1 {name=l317 lab=u_p1}
C {lab_pin.sym} 1140 3170 0 0 {name=l318 lab=t_p1}
C {lab_pin.sym} 1180 3200 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 1180 3170 0 1 {name=l320 lab=vss}
T {p1 stage 2 pull-down} 1100 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 3170 0 0 {name=MPQ3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 3200 0 1 {name=l321 lab=p1}
C {lab_pin.sym} 1500 3170 0 0 {name=l322 lab=u_p1}
C {lab_pin.sym} 1540 3140 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 1540 3170 0 1 {name=l324 lab=vdd}
T {p1 pull-up, 25 um of gates} 1460 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 3170 0 0 {name=MNQ3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 3140 0 1 {name=l325 lab=p1}
C {lab_pin.sym} 1860 3170 0 0 {name=l326 lab=u_p1}
C {lab_pin.sym} 1900 3200 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 1900 3170 0 1 {name=l328 lab=vss}
T {p1 pull-down, 25 um of gates} 1820 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 3170 0 0 {name=MNQ4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 3140 0 1 {name=l329 lab=r1}
C {lab_pin.sym} 2220 3170 0 0 {name=l330 lab=vdd}
C {lab_pin.sym} 2260 3200 0 1 {name=l331 lab=t_p1b}
C {lab_pin.sym} 2260 3170 0 1 {name=l332 lab=vss}
T {p1b pass NMOS, matches stage 1} 2180 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 3170 0 0 {name=MPQ4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 3200 0 1 {name=l333 lab=r1}
C {lab_pin.sym} 2580 3170 0 0 {name=l334 lab=vss}
C {lab_pin.sym} 2620 3140 0 1 {name=l335 lab=t_p1b}
C {lab_pin.sym} 2620 3170 0 1 {name=l336 lab=vdd}
T {p1b pass PMOS, matches stage 1} 2540 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 3370 0 0 {name=MPQ5 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 3400 0 1 {name=l337 lab=u_p1b}
C {lab_pin.sym} 60 3370 0 0 {name=l338 lab=t_p1b}
C {lab_pin.sym} 100 3340 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 100 3370 0 1 {name=l340 lab=vdd}
T {p1b stage 2 pull-up} 20 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 3370 0 0 {name=MNQ5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 3340 0 1 {name=l341 lab=u_p1b}
C {lab_pin.sym} 420 3370 0 0 {name=l342 lab=t_p1b}
C {lab_pin.sym} 460 3400 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 460 3370 0 1 {name=l344 lab=vss}
T {p1b stage 2 pull-down} 380 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3370 0 0 {name=MPQ6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3400 0 1 {name=l345 lab=p1b}
C {lab_pin.sym} 780 3370 0 0 {name=l346 lab=u_p1b}
C {lab_pin.sym} 820 3340 0 1 {name=l347 lab=vdd}
C {lab_pin.sym} 820 3370 0 1 {name=l348 lab=vdd}
T {p1b pull-up, 20 um gate} 740 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 3370 0 0 {name=MNQ6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 3340 0 1 {name=l349 lab=p1b}
C {lab_pin.sym} 1140 3370 0 0 {name=l350 lab=u_p1b}
C {lab_pin.sym} 1180 3400 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 1180 3370 0 1 {name=l352 lab=vss}
T {p1b pull-down, 20 um gate} 1100 3420 0 0 0.2 0.2 {}
T {p2 drivers} 0 3570 0 0 0.4 0.4 {}
L 4 0 3610 2780 3610 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 3740 0 0 {name=MPD1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 3770 0 1 {name=l353 lab=t_p2}
C {lab_pin.sym} 60 3740 0 0 {name=l354 lab=r2}
C {lab_pin.sym} 100 3710 0 1 {name=l355 lab=vdd}
C {lab_pin.sym} 100 3740 0 1 {name=l356 lab=vdd}
T {p2 stage 1 pull-up} 20 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 3740 0 0 {name=MND1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 3710 0 1 {name=l357 lab=t_p2}
C {lab_pin.sym} 420 3740 0 0 {name=l358 lab=r2}
C {lab_pin.sym} 460 3770 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 460 3740 0 1 {name=l360 lab=vss}
T {p2 stage 1 pull-down} 380 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3740 0 0 {name=MPD2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3770 0 1 {name=l361 lab=u_p2}
C {lab_pin.sym} 780 3740 0 0 {name=l362 lab=t_p2}
C {lab_pin.sym} 820 3710 0 1 {name=l363 lab=vdd}
C {lab_pin.sym} 820 3740 0 1 {name=l364 lab=vdd}
T {p2 stage 2 pull-up} 740 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 3740 0 0 {name=MND2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 3710 0 1 {name=l365 lab=u_p2}
C {lab_pin.sym} 1140 3740 0 0 {name=l366 lab=t_p2}
C {lab_pin.sym} 1180 3770 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 1180 3740 0 1 {name=l368 lab=vss}
T {p2 stage 2 pull-down} 1100 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 3740 0 0 {name=MPD3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 3770 0 1 {name=l369 lab=p2}
C {lab_pin.sym} 1500 3740 0 0 {name=l370 lab=u_p2}
C {lab_pin.sym} 1540 3710 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 1540 3740 0 1 {name=l372 lab=vdd}
T {p2 pull-up, 300 um of gates} 1460 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 3740 0 0 {name=MND3 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 3710 0 1 {name=l373 lab=p2}
C {lab_pin.sym} 1860 3740 0 0 {name=l374 lab=u_p2}
C {lab_pin.sym} 1900 3770 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 1900 3740 0 1 {name=l376 lab=vss}
T {p2 pull-down, 300 um of gates} 1820 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 3740 0 0 {name=MND4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 3710 0 1 {name=l377 lab=r2}
C {lab_pin.sym} 2220 3740 0 0 {name=l378 lab=vdd}
C {lab_pin.sym} 2260 3770 0 1 {name=l379 lab=t_p2b}
C {lab_pin.sym} 2260 3740 0 1 {name=l380 lab=vss}
T {p2b pass NMOS, matches stage 1} 2180 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 3740 0 0 {name=MPD4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 3770 0 1 {name=l381 lab=r2}
C {lab_pin.sym} 2580 3740 0 0 {name=l382 lab=vss}
C {lab_pin.sym} 2620 3710 0 1 {name=l383 lab=t_p2b}
C {lab_pin.sym} 2620 3740 0 1 {name=l384 lab=vdd}
T {p2b pass PMOS, matches stage 1} 2540 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 3940 0 0 {name=MPD5 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 3970 0 1 {name=l385 lab=u_p2b}
C {lab_pin.sym} 60 3940 0 0 {name=l386 lab=t_p2b}
C {lab_pin.sym} 100 3910 0 1 {name=l387 lab=vdd}
C {lab_pin.sym} 100 3940 0 1 {name=l388 lab=vdd}
T {p2b stage 2 pull-up} 20 3990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 3940 0 0 {name=MND5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 3910 0 1 {name=l389 lab=u_p2b}
C {lab_pin.sym} 420 3940 0 0 {name=l390 lab=t_p2b}
C {lab_pin.sym} 460 3970 0 1 {name=l391 lab=vss}
C {lab_pin.sym} 460 3940 0 1 {name=l392 lab=vss}
T {p2b stage 2 pull-down} 380 3990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3940 0 0 {name=MPD6 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3970 0 1 {name=l393 lab=p2b}
C {lab_pin.sym} 780 3940 0 0 {name=l394 lab=u_p2b}
C {lab_pin.sym} 820 3910 0 1 {name=l395 lab=vdd}
C {lab_pin.sym} 820 3940 0 1 {name=l396 lab=vdd}
T {p2b pull-up, 300 um of gates} 740 3990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 3940 0 0 {name=MND6 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 3910 0 1 {name=l397 lab=p2b}
C {lab_pin.sym} 1140 3940 0 0 {name=l398 lab=u_p2b}
C {lab_pin.sym} 1180 3970 0 1 {name=l399 lab=vss}
C {lab_pin.sym} 1180 3940 0 1 {name=l400 lab=vss}
T {p2b pull-down, 300 um of gates} 1100 3990 0 0 0.2 0.2 {}
T {Wire loads} 0 4140 0 0 0.4 0.4 {}
L 4 0 4180 2780 4180 {}
C {sg13g2_pr/cap_cpara.sym} 80 4310 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 80 4280 0 1 {name=l401 lab=p1}
C {lab_pin.sym} 80 4340 0 1 {name=l402 lab=vss}
T {p1 route} 20 4360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 4310 0 0 {name=CP1B model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 440 4280 0 1 {name=l403 lab=p1b}
C {lab_pin.sym} 440 4340 0 1 {name=l404 lab=vss}
T {p1b route} 380 4360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 4310 0 0 {name=CP1E model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 4280 0 1 {name=l405 lab=p1e}
C {lab_pin.sym} 800 4340 0 1 {name=l406 lab=vss}
T {p1e route} 740 4360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1160 4310 0 0 {name=CP1EB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1160 4280 0 1 {name=l407 lab=p1eb}
C {lab_pin.sym} 1160 4340 0 1 {name=l408 lab=vss}
T {p1eb route} 1100 4360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1520 4310 0 0 {name=CP2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1520 4280 0 1 {name=l409 lab=p2}
C {lab_pin.sym} 1520 4340 0 1 {name=l410 lab=vss}
T {p2 route} 1460 4360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1880 4310 0 0 {name=CP2B model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1880 4280 0 1 {name=l411 lab=p2b}
C {lab_pin.sym} 1880 4340 0 1 {name=l412 lab=vss}
T {p2b route} 1820 4360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2240 4310 0 0 {name=CCK model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2240 4280 0 1 {name=l413 lab=ck}
C {lab_pin.sym} 2240 4340 0 1 {name=l414 lab=vss}
T {ck route} 2180 4360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 4310 0 0 {name=CCKB model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2600 4280 0 1 {name=l415 lab=ckb}
C {lab_pin.sym} 2600 4340 0 1 {name=l416 lab=vss}
T {ckb route} 2540 4360 0 0 0.2 0.2 {}
