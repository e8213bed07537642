v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jesca_bias.sch  constant-gm bias with range switch} -200 -1100 0 0 0.4 0.4 {}
T {Core current 1.25 uA a branch in both ranges; the output legs carry I_B = 10 uA (fast) or 1.25 uA (slow).} -200 -1060 0 0 0.25 0.25 {}
T {range inverter} -600 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -700 0 0 {name=Mfi1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 -700 0 0 {name=l1 lab=fast}
C {lab_pin.sym} -480 -730 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -480 -700 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -480 -670 0 1 {name=l4 lab=fastb}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -560 0 0 {name=Mfi2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 -560 0 0 {name=l5 lab=fast}
C {lab_pin.sym} -480 -590 0 1 {name=l6 lab=fastb}
C {lab_pin.sym} -480 -560 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -480 -530 0 1 {name=l8 lab=vss}
T {beta multiplier, K = 4, weak inversion} -100 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -900 0 0 {name=Mp1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -900 0 0 {name=l9 lab=vpc}
C {lab_pin.sym} 20 -930 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 -900 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -870 0 1 {name=l12 lab=nb1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -900 0 0 {name=Mp2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -900 0 0 {name=l13 lab=vpc}
C {lab_pin.sym} 220 -930 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 220 -900 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 220 -870 0 1 {name=l16 lab=vpc}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=Mn1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -700 0 0 {name=l17 lab=nb1}
C {lab_pin.sym} 20 -730 0 1 {name=l18 lab=nb1}
C {lab_pin.sym} 20 -700 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 -670 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -700 0 0 {name=Mn2 l=2u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -700 0 0 {name=l21 lab=nb1}
C {lab_pin.sym} 220 -730 0 1 {name=l22 lab=vpc}
C {lab_pin.sym} 220 -700 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 220 -670 0 1 {name=l24 lab=ns2}
T {R = n VT ln K / I, about 50 kohm} 240 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -540 0 0 {name=R1 w=0.5e-6 l=105e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -570 0 1 {name=l25 lab=ns2}
C {lab_pin.sym} 200 -510 0 1 {name=l26 lab=vss}
T {start-up: su is high only while nb1 is near zero; the pull-up, two 100 um devices in series gated by vcn, draws 0.5 % of the core at ff, 70 C once running} 400 -1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -700 0 0 {name=Ms l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -700 0 0 {name=l27 lab=su}
C {lab_pin.sym} 520 -730 0 1 {name=l28 lab=vpc}
C {lab_pin.sym} 520 -700 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 520 -670 0 1 {name=l30 lab=nb1}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -900 0 0 {name=Mpu l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -900 0 0 {name=l31 lab=vcn}
C {lab_pin.sym} 720 -930 0 1 {name=l32 lab=pum}
C {lab_pin.sym} 720 -900 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 720 -870 0 1 {name=l34 lab=su}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -1040 0 0 {name=Mpu2 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -1040 0 0 {name=l133 lab=vcn}
C {lab_pin.sym} 720 -1070 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 720 -1040 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 720 -1010 0 1 {name=l136 lab=pum}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -700 0 0 {name=Mpd l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -700 0 0 {name=l35 lab=nb1}
C {lab_pin.sym} 720 -730 0 1 {name=l36 lab=su}
C {lab_pin.sym} 720 -700 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 720 -670 0 1 {name=l38 lab=vss}
T {vbn leg: one core unit always, seven more in the fast range} 900 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -900 0 0 {name=Mla l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -900 0 0 {name=l39 lab=vpc}
C {lab_pin.sym} 1020 -930 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1020 -900 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1020 -870 0 1 {name=l42 lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -900 0 0 {name=Mlb l=2u w=4u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -900 0 0 {name=l43 lab=vpc}
C {lab_pin.sym} 1220 -930 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1220 -900 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1220 -870 0 1 {name=l46 lab=lb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -760 0 0 {name=Msb l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -760 0 0 {name=l47 lab=fastb}
C {lab_pin.sym} 1220 -790 0 1 {name=l48 lab=lb}
C {lab_pin.sym} 1220 -760 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1220 -730 0 1 {name=l50 lab=vbn}
T {NMOS unit: W 16u L 2u at I_B} 900 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -560 0 0 {name=Mrn l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -560 0 0 {name=l51 lab=vbn}
C {lab_pin.sym} 1020 -590 0 1 {name=l52 lab=vbn}
C {lab_pin.sym} 1020 -560 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1020 -530 0 1 {name=l54 lab=vss}
T {vbp leg, cascoded so the unit sees the Vds of the folding sinks} 1400 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -900 0 0 {name=Mrp l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -900 0 0 {name=l55 lab=vbp}
C {lab_pin.sym} 1520 -930 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1520 -900 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1520 -870 0 1 {name=l58 lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -700 0 0 {name=Mbpc l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -700 0 0 {name=l59 lab=vcn}
C {lab_pin.sym} 1520 -730 0 1 {name=l60 lab=vbp}
C {lab_pin.sym} 1520 -700 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1520 -670 0 1 {name=l62 lab=cbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -560 0 0 {name=Mbp l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -560 0 0 {name=l63 lab=vbn}
C {lab_pin.sym} 1520 -590 0 1 {name=l64 lab=cbp}
C {lab_pin.sym} 1520 -560 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1520 -530 0 1 {name=l66 lab=vss}
T {vcn: self-cascode replica of the current buffer over a triode device, fed from the core like vbn; fed from vbp it started in 10 us at ss, -10 C, since the vbp leg's cascode hangs on vcn} 1700 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -900 0 0 {name=Mcna l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -900 0 0 {name=l67 lab=vpc}
C {lab_pin.sym} 1720 -930 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 1720 -900 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1720 -870 0 1 {name=l70 lab=vcn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -960 0 0 {name=Mcnb l=2u w=4u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -960 0 0 {name=l125 lab=vpc}
C {lab_pin.sym} 1920 -990 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 1920 -960 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1920 -930 0 1 {name=l128 lab=lcn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -840 0 0 {name=Mscn l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -840 0 0 {name=l129 lab=fastb}
C {lab_pin.sym} 1920 -870 0 1 {name=l130 lab=lcn}
C {lab_pin.sym} 1920 -840 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1920 -810 0 1 {name=l132 lab=vcn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -700 0 0 {name=Mdn l=0.5u w=3.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -700 0 0 {name=l71 lab=vcn}
C {lab_pin.sym} 1820 -730 0 1 {name=l72 lab=vcn}
C {lab_pin.sym} 1820 -700 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1820 -670 0 1 {name=l74 lab=cns}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -560 0 0 {name=Mdt l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -560 0 0 {name=l75 lab=vcn}
C {lab_pin.sym} 1820 -590 0 1 {name=l76 lab=cns}
C {lab_pin.sym} 1820 -560 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1820 -530 0 1 {name=l78 lab=vss}
T {vcp: PMOS self-cascode, about 0.25 V across the mirror devices} 2000 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -940 0 0 {name=Mdpt l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -940 0 0 {name=l79 lab=vcp}
C {lab_pin.sym} 2120 -970 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 2120 -940 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 2120 -910 0 1 {name=l82 lab=cps}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -820 0 0 {name=Mdp l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -820 0 0 {name=l83 lab=vcp}
C {lab_pin.sym} 2120 -850 0 1 {name=l84 lab=cps}
C {lab_pin.sym} 2120 -820 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2120 -790 0 1 {name=l86 lab=vcp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -700 0 0 {name=Mcpc l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -700 0 0 {name=l87 lab=vcn}
C {lab_pin.sym} 2120 -730 0 1 {name=l88 lab=vcp}
C {lab_pin.sym} 2120 -700 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 2120 -670 0 1 {name=l90 lab=ccp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -560 0 0 {name=Mcp l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -560 0 0 {name=l91 lab=vbn}
C {lab_pin.sym} 2120 -590 0 1 {name=l92 lab=ccp}
C {lab_pin.sym} 2120 -560 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 2120 -530 0 1 {name=l94 lab=vss}
T {DAC reference, LSB = 2 Iu / gm1: the pair's gm1 moves less over corners than the core current, so the reference mirrors are long,
narrow devices whose current ratio to the core falls from ss, -10 C to ff, 70 C; Mia alone sets the slow-range LSB, Mib adds
the fast range and is longer because the fast pair's gm1 moves least. Sizes fitted on the three corners for 0.476 to 0.500 mV.} 2300 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -700 0 0 {name=Mia l=6.5u w=1.275u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -700 0 0 {name=l95 lab=nb1}
C {lab_pin.sym} 2420 -730 0 1 {name=l96 lab=idac}
C {lab_pin.sym} 2420 -700 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 2420 -670 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -700 0 0 {name=Msi l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -700 0 0 {name=l99 lab=fast}
C {lab_pin.sym} 2620 -730 0 1 {name=l100 lab=idac}
C {lab_pin.sym} 2620 -700 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 2620 -670 0 1 {name=l102 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -560 0 0 {name=Mib l=9.5u w=1.85u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -560 0 0 {name=l103 lab=nb1}
C {lab_pin.sym} 2620 -590 0 1 {name=l104 lab=ib}
C {lab_pin.sym} 2620 -560 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 2620 -530 0 1 {name=l106 lab=vss}
T {cascode-bias decoupling, 4 pF each: a step of out kicks vcn and vcp through the cascodes, and a small decap only stretches the recovery into the settling window} 1700 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -340 0 0 {name=Mcdn l=10u w=34u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -340 0 0 {name=l117 lab=vcn}
C {lab_pin.sym} 1820 -370 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1820 -340 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1820 -310 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -340 0 0 {name=Mcdp l=10u w=34u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -340 0 0 {name=l121 lab=vcp}
C {lab_pin.sym} 2120 -370 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 2120 -340 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 2120 -310 0 1 {name=l124 lab=vdd}
T {estimated wire loads to the op-amp and DAC} 2800 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 -900 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2800 -930 0 1 {name=l107 lab=vbn}
C {lab_pin.sym} 2800 -870 0 1 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2900 -900 0 0 {name=Cw2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2900 -930 0 1 {name=l109 lab=vbp}
C {lab_pin.sym} 2900 -870 0 1 {name=l110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 -900 0 0 {name=Cw3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3000 -930 0 1 {name=l111 lab=vcn}
C {lab_pin.sym} 3000 -870 0 1 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3100 -900 0 0 {name=Cw4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3100 -930 0 1 {name=l113 lab=vcp}
C {lab_pin.sym} 3100 -870 0 1 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3200 -900 0 0 {name=Cw5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3200 -930 0 1 {name=l115 lab=idac}
C {lab_pin.sym} 3200 -870 0 1 {name=l116 lab=vss}
C {iopin.sym} -600 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -980 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -960 0 0 {name=p3 lab=fast}
C {opin.sym} -600 -940 0 0 {name=p4 lab=vbp}
C {opin.sym} -600 -920 0 0 {name=p5 lab=vbn}
C {opin.sym} -600 -900 0 0 {name=p6 lab=vcp}
C {opin.sym} -600 -880 0 0 {name=p7 lab=vcn}
C {iopin.sym} -600 -860 0 0 {name=p8 lab=idac}
