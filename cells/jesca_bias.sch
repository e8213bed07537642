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
T {start-up: su is high only while the core is off; run rises once the core carries current, so the pull-up is cut off rather than outweighed} 400 -1120 0 0 0.2 0.2 {}
T {Mrs copies a core unit into Mrl, which sinks 50 to 250 nA, so run flips near a tenth of the core current and sits within a few mV of vdd once it runs} 800 -1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -1150 0 0 {name=Mrs l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -1150 0 0 {name=l600 lab=vpc}
C {lab_pin.sym} 920 -1180 0 1 {name=l601 lab=vdd}
C {lab_pin.sym} 920 -1150 0 1 {name=l602 lab=vdd}
C {lab_pin.sym} 920 -1120 0 1 {name=l603 lab=run}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -1050 0 0 {name=Mrl l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -1050 0 0 {name=l604 lab=vdd}
C {lab_pin.sym} 920 -1080 0 1 {name=l605 lab=run}
C {lab_pin.sym} 920 -1050 0 1 {name=l606 lab=vss}
C {lab_pin.sym} 920 -1020 0 1 {name=l607 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -700 0 0 {name=Ms l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -700 0 0 {name=l27 lab=su}
C {lab_pin.sym} 520 -730 0 1 {name=l28 lab=vpc}
C {lab_pin.sym} 520 -700 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 520 -670 0 1 {name=l30 lab=nb1}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -900 0 0 {name=Mpu l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -900 0 0 {name=l31 lab=run}
C {lab_pin.sym} 720 -930 0 1 {name=l32 lab=pum}
C {lab_pin.sym} 720 -900 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 720 -870 0 1 {name=l34 lab=su}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -1040 0 0 {name=Mpu2 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -1040 0 0 {name=l133 lab=run}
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
T {vcn: replica of the current buffer (M4 finger at its density) over a triode device; three core units in both ranges and five more in the fast range, because a leg scaled by 8 left the folding sinks short of Vds in the slow range} 1700 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -900 0 0 {name=Mcna l=2u w=4u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -900 0 0 {name=l67 lab=vpc}
C {lab_pin.sym} 1720 -930 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 1720 -900 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1720 -870 0 1 {name=l70 lab=vcn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -960 0 0 {name=Mcnb l=2u w=4u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -960 0 0 {name=l125 lab=vpc}
C {lab_pin.sym} 1920 -990 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 1920 -960 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1920 -930 0 1 {name=l128 lab=lcn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -840 0 0 {name=Mscn l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -840 0 0 {name=l129 lab=fastb}
C {lab_pin.sym} 1920 -870 0 1 {name=l130 lab=lcn}
C {lab_pin.sym} 1920 -840 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1920 -810 0 1 {name=l132 lab=vcn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -700 0 0 {name=Mdn l=0.5u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -700 0 0 {name=l71 lab=vcn}
C {lab_pin.sym} 1820 -730 0 1 {name=l72 lab=vcn}
C {lab_pin.sym} 1820 -700 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1820 -670 0 1 {name=l74 lab=cns}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -560 0 0 {name=Mdt l=4u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -560 0 0 {name=l75 lab=vcn}
C {lab_pin.sym} 1820 -590 0 1 {name=l76 lab=cns}
C {lab_pin.sym} 1820 -560 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1820 -530 0 1 {name=l78 lab=vss}
T {vcp: replica of the mirror cascode M6 (bulk on its source) over a short triode device; one vbn unit and one core unit (Mcpx), so the slow range keeps about 0.2 V across the mirror} 2000 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -940 0 0 {name=Mdpt l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -940 0 0 {name=l79 lab=vcp}
C {lab_pin.sym} 2120 -970 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 2120 -940 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 2120 -910 0 1 {name=l82 lab=cps}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -820 0 0 {name=Mdp l=0.5u w=4.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -820 0 0 {name=l83 lab=vcp}
C {lab_pin.sym} 2120 -850 0 1 {name=l84 lab=cps}
C {lab_pin.sym} 2120 -820 0 1 {name=l85 lab=cps}
C {lab_pin.sym} 2120 -790 0 1 {name=l86 lab=vcp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -700 0 0 {name=Mcpc l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -700 0 0 {name=l87 lab=vcn}
C {lab_pin.sym} 2120 -730 0 1 {name=l88 lab=vcp}
C {lab_pin.sym} 2120 -700 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 2120 -670 0 1 {name=l90 lab=ccp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -560 0 0 {name=Mcpx l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -560 0 0 {name=l95 lab=nb1}
C {lab_pin.sym} 2320 -590 0 1 {name=l96 lab=vcp}
C {lab_pin.sym} 2320 -560 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 2320 -530 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -560 0 0 {name=Mcp l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -560 0 0 {name=l91 lab=vbn}
C {lab_pin.sym} 2120 -590 0 1 {name=l92 lab=ccp}
C {lab_pin.sym} 2120 -560 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 2120 -530 0 1 {name=l94 lab=vss}
T {vcp decoupling, 4 pF: a step of out kicks vcp through the mirror cascodes, and a small decap only stretches the recovery into the settling window. vcn keeps about 40 fF: on M4's gates it recovers within a few ns, while 4 pF there left a recovery of tens of ns in the droop window at ff, 70 C. Mcdn stays because without it the slow-range operating point at ss, 1.08 V, -10 C was not found} 1700 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -340 0 0 {name=Mcdn l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
T {DAC reference} 2400 -1220 0 0 0.3 0.3 {}
T {flat current: npn13G2 pair of 32 and 256 instances (1:8), Vbe / R1 + dVbe / R0, forced by an NMOS-input amplifier through PMOS pass devices; the kit draws 10 % of area for every instance, so the count sets the pair's matching} 2400 -1180 0 0 0.2 0.2 {}
T {R0 sets the PTAT share near 0.5 at tt, 27 C: at a share of 0.41 the step fell 4 % (fast) and 6 % (slow) from -10 to 70 C, because the replica's gain falls with temperature} 2400 -1160 0 0 0.2 0.2 {}
T {all resistors are rhigh, so dV is a resistor ratio times Vbe and dVbe; self-heating is off because the operating point fails on it (under 1 uA, it is negligible)} 2400 -1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -1000 0 0 {name=Pf1 l=30u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -1000 0 0 {name=l201 lab=vgf}
C {lab_pin.sym} 2420 -1030 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 2420 -1000 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 2420 -970 0 1 {name=l204 lab=fx}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -1000 0 0 {name=Pf2 l=30u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -1000 0 0 {name=l205 lab=vgf}
C {lab_pin.sym} 2620 -1030 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} 2620 -1000 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 2620 -970 0 1 {name=l208 lab=fy}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -1000 0 0 {name=Pf3 l=30u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -1000 0 0 {name=l209 lab=vgf}
C {lab_pin.sym} 2820 -1030 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 2820 -1000 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 2820 -970 0 1 {name=l212 lab=dvp}
C {sg13g2_pr/npn13G2.sym} 2100 -650 0 0 {name=Q1[31:0] model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2120 -680 0 1 {name=l213 lab=fx}
C {lab_pin.sym} 2080 -650 0 0 {name=l214 lab=fx}
C {lab_pin.sym} 2120 -620 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 2120 -650 0 1 {name=l216 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2600 -500 0 0 {name=Q2[255:0] model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2620 -530 0 1 {name=l221 lab=fz}
C {lab_pin.sym} 2580 -500 0 0 {name=l222 lab=fz}
C {lab_pin.sym} 2620 -470 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 2620 -500 0 1 {name=l224 lab=vss}
C {sg13g2_pr/rhigh.sym} 2300 -800 0 0 {name=R1a w=1e-6 l=1461e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -830 0 1 {name=l253 lab=fx}
C {lab_pin.sym} 2300 -770 0 1 {name=l254 lab=vss}
C {sg13g2_pr/rhigh.sym} 2700 -800 0 0 {name=R1b w=1e-6 l=1461e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -830 0 1 {name=l255 lab=fy}
C {lab_pin.sym} 2700 -770 0 1 {name=l256 lab=vss}
C {sg13g2_pr/rhigh.sym} 2600 -800 0 0 {name=R0 w=2e-6 l=328e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -830 0 1 {name=l257 lab=fy}
C {lab_pin.sym} 2600 -770 0 1 {name=l258 lab=fz}
T {dV near 19 mV, common level near vcm; Rdv 16u wide for 0.06 % of mismatch} 2800 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2800 -800 0 0 {name=Rdv w=16e-6 l=458e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -830 0 1 {name=l259 lab=dvp}
C {lab_pin.sym} 2800 -770 0 1 {name=l260 lab=dvn}
C {sg13g2_pr/rhigh.sym} 2800 -650 0 0 {name=Rcm w=0.5e-6 l=186e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -680 0 1 {name=l261 lab=dvn}
C {lab_pin.sym} 2800 -620 0 1 {name=l262 lab=vss}
T {forcing amplifier, tail from the core so it does not follow the range} 3000 -1100 0 0 0.2 0.2 {}
T {tail W 4u L 8u (about 0.8 uA at ss, -10 C) and 12 pF of MIM on vgf: with a 1.25 uA tail and only the pass-device gates on vgf the loop relaxed at 60 kHz; the MIM adds no gate leakage to vgf, and the larger tail shrinks the offset that the pass devices' gate leakage (about 1.2 pA/um2) leaves between fx and fy} 3000 -1080 0 0 0.2 0.2 {}
T {Pfa and Pfb have the pass devices' length at their density, so fda follows vgf: at W 4u L 24u fda sat 50 mV under vgf, Nfa neared triode and fx sat 2.7 mV under fy at ss, 1.08 V, -10 C, bcs resistors} 3000 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -800 0 0 {name=Nfa l=10u w=10u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 -800 0 0 {name=l263 lab=fy}
C {lab_pin.sym} 3120 -830 0 1 {name=l264 lab=fda}
C {lab_pin.sym} 3120 -800 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 3120 -770 0 1 {name=l266 lab=fta}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -800 0 0 {name=Nfb l=10u w=10u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 -800 0 0 {name=l267 lab=fx}
C {lab_pin.sym} 3320 -830 0 1 {name=l268 lab=vgf}
C {lab_pin.sym} 3320 -800 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 3320 -770 0 1 {name=l270 lab=fta}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -650 0 0 {name=Nft l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 -650 0 0 {name=l271 lab=nb1}
C {lab_pin.sym} 3220 -680 0 1 {name=l272 lab=fta}
C {lab_pin.sym} 3220 -650 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 3220 -620 0 1 {name=l274 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -1000 0 0 {name=Pfa l=30u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 -1000 0 0 {name=l275 lab=fda}
C {lab_pin.sym} 3120 -1030 0 1 {name=l276 lab=vdd}
C {lab_pin.sym} 3120 -1000 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 3120 -970 0 1 {name=l278 lab=fda}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -1000 0 0 {name=Pfb l=30u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 -1000 0 0 {name=l279 lab=fda}
C {lab_pin.sym} 3320 -1030 0 1 {name=l280 lab=vdd}
C {lab_pin.sym} 3320 -1000 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 3320 -970 0 1 {name=l282 lab=vgf}
T {start-up: pulls vgf down while fx is low; the pull-up is gated by nb1, so it does not move with the cascode legs; gated by vpc, gmin stepping failed at ss, 1.08 V, -10 C and the fallback left the loop at zero} 3500 -1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -1000 0 0 {name=Pfs2 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 -1000 0 0 {name=l283 lab=nb1}
C {lab_pin.sym} 3520 -1030 0 1 {name=l284 lab=vdd}
C {lab_pin.sym} 3520 -1000 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 3520 -970 0 1 {name=l286 lab=fsm}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -880 0 0 {name=Pfs1 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 -880 0 0 {name=l287 lab=nb1}
C {lab_pin.sym} 3520 -910 0 1 {name=l288 lab=fsm}
C {lab_pin.sym} 3520 -880 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 3520 -850 0 1 {name=l290 lab=fsu}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -750 0 0 {name=Nfs1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 -750 0 0 {name=l291 lab=fx}
C {lab_pin.sym} 3520 -780 0 1 {name=l292 lab=fsu}
C {lab_pin.sym} 3520 -750 0 1 {name=l293 lab=vss}
C {lab_pin.sym} 3520 -720 0 1 {name=l294 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -750 0 0 {name=Nfs2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 -750 0 0 {name=l295 lab=fsu}
C {lab_pin.sym} 3720 -780 0 1 {name=l296 lab=vgf}
C {lab_pin.sym} 3720 -750 0 1 {name=l297 lab=vss}
C {lab_pin.sym} 3720 -720 0 1 {name=l298 lab=vss}
T {input replica: four vbp units as tail, one instance each, because the kit draws L once per instance; each side one device of 48 fingers of 10u at L 8u, the density of M1 at 16 times its length} 4000 -1180 0 0 0.2 0.2 {}
T {the former chains of 16 short segments a side needed gmin stepping from a NaN Newton start; bulk on the tail as M1} 4000 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -1050 0 0 {name=Mrt0 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 -1050 0 0 {name=l299 lab=vbp}
C {lab_pin.sym} 4020 -1080 0 1 {name=l300 lab=vdd}
C {lab_pin.sym} 4020 -1050 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 4020 -1020 0 1 {name=l302 lab=rt}
T {loads: the b side is mirrored into the a side, whose excess is the replica output;} 4500 -1180 0 0 0.2 0.2 {}
T {every leg is cascoded from ncasc so the mirrors see equal drain voltages} 4500 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -1050 0 0 {name=Pcb l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4480 -1050 0 0 {name=l439 lab=vbp}
C {lab_pin.sym} 4520 -1080 0 1 {name=l440 lab=vdd}
C {lab_pin.sym} 4520 -1050 0 1 {name=l441 lab=vdd}
C {lab_pin.sym} 4520 -1020 0 1 {name=l442 lab=ncasc}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -900 0 0 {name=Ncb l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 -900 0 0 {name=l443 lab=ncasc}
C {lab_pin.sym} 4520 -930 0 1 {name=l444 lab=ncasc}
C {lab_pin.sym} 4520 -900 0 1 {name=l445 lab=vss}
C {lab_pin.sym} 4520 -870 0 1 {name=l446 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 -900 0 0 {name=Mcb l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4680 -900 0 0 {name=l447 lab=ncasc}
C {lab_pin.sym} 4720 -930 0 1 {name=l448 lab=rb}
C {lab_pin.sym} 4720 -900 0 1 {name=l449 lab=vss}
C {lab_pin.sym} 4720 -870 0 1 {name=l450 lab=lbs}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 -750 0 0 {name=Mldb l=40u w=64u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4680 -750 0 0 {name=l451 lab=rb}
C {lab_pin.sym} 4720 -780 0 1 {name=l452 lab=lbs}
C {lab_pin.sym} 4720 -750 0 1 {name=l453 lab=vss}
C {lab_pin.sym} 4720 -720 0 1 {name=l454 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 -900 0 0 {name=Mca l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 -900 0 0 {name=l455 lab=ncasc}
C {lab_pin.sym} 4920 -930 0 1 {name=l456 lab=ra}
C {lab_pin.sym} 4920 -900 0 1 {name=l457 lab=vss}
C {lab_pin.sym} 4920 -870 0 1 {name=l458 lab=las}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 -750 0 0 {name=Mlda l=40u w=64u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 -750 0 0 {name=l459 lab=rb}
C {lab_pin.sym} 4920 -780 0 1 {name=l460 lab=las}
C {lab_pin.sym} 4920 -750 0 1 {name=l461 lab=vss}
C {lab_pin.sym} 4920 -720 0 1 {name=l462 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 -900 0 0 {name=Mdc l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5080 -900 0 0 {name=l463 lab=ncasc}
C {lab_pin.sym} 5120 -930 0 1 {name=l464 lab=ra}
C {lab_pin.sym} 5120 -900 0 1 {name=l465 lab=vss}
C {lab_pin.sym} 5120 -870 0 1 {name=l466 lab=rdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 -750 0 0 {name=Mdo l=64u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5080 -750 0 0 {name=l467 lab=ra}
C {lab_pin.sym} 5120 -780 0 1 {name=l468 lab=rdd}
C {lab_pin.sym} 5120 -750 0 1 {name=l469 lab=vss}
C {lab_pin.sym} 5120 -720 0 1 {name=l470 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 -900 0 0 {name=Mdc2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5280 -900 0 0 {name=l471 lab=ncasc}
C {lab_pin.sym} 5320 -930 0 1 {name=l472 lab=idac}
C {lab_pin.sym} 5320 -900 0 1 {name=l473 lab=vss}
C {lab_pin.sym} 5320 -870 0 1 {name=l474 lab=rdo}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 -750 0 0 {name=Mdo2 l=64u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5280 -750 0 0 {name=l475 lab=ra}
C {lab_pin.sym} 5320 -780 0 1 {name=l476 lab=rdo}
C {lab_pin.sym} 5320 -750 0 1 {name=l477 lab=vss}
C {lab_pin.sym} 5320 -720 0 1 {name=l478 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -850 0 0 {name=Mra l=8u w=480u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 -850 0 0 {name=l801 lab=dvn}
C {lab_pin.sym} 4020 -880 0 1 {name=l802 lab=rt}
C {lab_pin.sym} 4020 -850 0 1 {name=l803 lab=rt}
C {lab_pin.sym} 4020 -820 0 1 {name=l804 lab=ra}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -850 0 0 {name=Mrb l=8u w=480u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 -850 0 0 {name=l805 lab=dvp}
C {lab_pin.sym} 4220 -880 0 1 {name=l806 lab=rt}
C {lab_pin.sym} 4220 -850 0 1 {name=l807 lab=rt}
C {lab_pin.sym} 4220 -820 0 1 {name=l808 lab=rb}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -1050 0 0 {name=Mrt1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 -1050 0 0 {name=l809 lab=vbp}
C {lab_pin.sym} 4220 -1080 0 1 {name=l810 lab=vdd}
C {lab_pin.sym} 4220 -1050 0 1 {name=l811 lab=vdd}
C {lab_pin.sym} 4220 -1020 0 1 {name=l812 lab=rt}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -1050 0 0 {name=Mrt2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4380 -1050 0 0 {name=l813 lab=vbp}
C {lab_pin.sym} 4420 -1080 0 1 {name=l814 lab=vdd}
C {lab_pin.sym} 4420 -1050 0 1 {name=l815 lab=vdd}
C {lab_pin.sym} 4420 -1020 0 1 {name=l816 lab=rt}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -1050 0 0 {name=Mrt3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 -1050 0 0 {name=l817 lab=vbp}
C {lab_pin.sym} 4620 -1080 0 1 {name=l818 lab=vdd}
C {lab_pin.sym} 4620 -1050 0 1 {name=l819 lab=vdd}
C {lab_pin.sym} 4620 -1020 0 1 {name=l820 lab=rt}
C {sg13g2_pr/cap_cmim.sym} 3300 -1250 0 0 {name=Cfc model=cap_cmim w=89e-6 l=89e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -1280 0 1 {name=l821 lab=vgf}
C {lab_pin.sym} 3300 -1220 0 1 {name=l822 lab=vdd}
T {Pf1 to Pf3 W 12u L 30u in strong inversion for matching; wider gates leak more into vgf, and at W/L 0.27 vgf left Nfb 90 mV of Vds at fs, 1.08 V, 70 C} 2400 -1120 0 0 0.2 0.2 {}
T {output mirror 5 to 1 in units of W 4u L 64u: the gate ra must hold Mca out of triode; at L 32u ra fell 50 mV and the fast step rose 3 % from -10 to 70 C} 5100 -650 0 0 0.2 0.2 {}
T {difference mirror W 64u L 40u: at L 80u Mlda lost its Vds at 70 C} 4700 -650 0 0 0.2 0.2 {}
