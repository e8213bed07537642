v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jesca_opamp.sch  two-stage op-amp, current-buffer compensated} -200 -900 0 0 0.4 0.4 {}
T {Currents are for the fast range; the slow range runs every branch at one eighth.} -200 -860 0 0 0.25 0.25 {}
T {tail about 75 uA, eight vbp units} 40 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M0 l=0.5u w=8u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -630 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -600 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -570 0 1 {name=l4 lab=tail}
T {input pair, gm1 0.63 mS at 36 uA; bulk on its own well at tail} -360 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -400 0 0 {name=M1a l=0.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -400 0 0 {name=l5 lab=inn}
C {lab_pin.sym} -180 -430 0 1 {name=l6 lab=tail}
C {lab_pin.sym} -180 -400 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -180 -370 0 1 {name=l8 lab=trimp}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M1b l=0.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -400 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 220 -430 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 220 -400 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 220 -370 0 1 {name=l12 lab=trimn}
T {gate-leakage cancel on inn: a PMOS in accumulation (gate 0.3 V over vss) draws from x about 0.9 of M1a's gate current at ff, 70 C and 0.5 to 0.7 of it elsewhere, always less, so the amplify-phase droop keeps its sign; L 0.13u for the least gate area on x} -360 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -700 0 0 {name=M1c l=0.13u w=80u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -700 0 0 {name=l88 lab=inn}
C {lab_pin.sym} -180 -730 0 1 {name=l89 lab=vss}
C {lab_pin.sym} -180 -700 0 1 {name=l90 lab=vss}
C {lab_pin.sym} -180 -670 0 1 {name=l91 lab=vss}
T {current buffer: common-gate cascode, gmb 1.6 gm1, above the damping bound 2 gm1 CL / (CL + Cc); L 0.5u for first-stage gain, with vcn from a replica of one finger (Mdn) so the folding node stays put}  -360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=M4a l=0.5u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -200 0 0 {name=l13 lab=vcn}
C {lab_pin.sym} -180 -230 0 1 {name=l14 lab=o1a}
C {lab_pin.sym} -180 -200 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -180 -170 0 1 {name=l16 lab=trimp}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M4b l=0.5u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l17 lab=vcn}
C {lab_pin.sym} 220 -230 0 1 {name=l18 lab=o1}
C {lab_pin.sym} 220 -200 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 -170 0 1 {name=l20 lab=trimn}
T {folding sinks, ten vbn units (100 uA)} -360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M3a l=2u w=16u ng=2 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 0 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} -180 -30 0 1 {name=l22 lab=trimp}
C {lab_pin.sym} -180 0 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -180 30 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M3b l=2u w=16u ng=2 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} 220 -30 0 1 {name=l26 lab=trimn}
C {lab_pin.sym} 220 0 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 30 0 1 {name=l28 lab=vss}
T {mirror at about 4 uA/sq (fast): the diode side must hold M5 and M6a beyond Vdsat within one Vsg of M5, and a denser mirror has the larger Vsg - Vdsat; L 1u for matching} 480 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=M5a l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -600 0 0 {name=l29 lab=o1a}
C {lab_pin.sym} 620 -630 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 620 -600 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 620 -570 0 1 {name=l32 lab=ma}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=M5b l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -600 0 0 {name=l33 lab=o1a}
C {lab_pin.sym} 820 -630 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 820 -600 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 820 -570 0 1 {name=l36 lab=mb}
T {mirror cascodes, wide and on their own wells (bulk on source) for the least Vdsat} 480 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M6a l=0.5u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l37 lab=vcp}
C {lab_pin.sym} 620 -430 0 1 {name=l38 lab=ma}
C {lab_pin.sym} 620 -400 0 1 {name=l39 lab=ma}
C {lab_pin.sym} 620 -370 0 1 {name=l40 lab=o1a}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M6b l=0.5u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l41 lab=vcp}
C {lab_pin.sym} 820 -430 0 1 {name=l42 lab=mb}
C {lab_pin.sym} 820 -400 0 1 {name=l43 lab=mb}
C {lab_pin.sym} 820 -370 0 1 {name=l44 lab=o1}
T {second stage, 146 uA; W 21u lifts o1 for M4 at 1.08 V, 70 C, wider costs phase margin at ff_hot} 1000 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -600 0 0 {name=M7 l=0.4u w=21u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -600 0 0 {name=l45 lab=o1}
C {lab_pin.sym} 1120 -630 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1120 -600 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1120 -570 0 1 {name=l48 lab=out}
T {output sink, W 80u L 2u in 8 fingers: about 1 pF of gate, so its gate line is fast; Vdsat stays near 0.17 V whatever the width} 1000 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M8 l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l49 lab=vbo}
C {lab_pin.sym} 1120 -30 0 1 {name=l50 lab=out}
C {lab_pin.sym} 1120 0 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1120 30 0 1 {name=l52 lab=om}
T {lower row, short and wide: it sits in triode near 0.06 V and degenerates M8, which lowers the sink's gds about threefold at the output's rest of 0.30 V} 1000 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=M9 l=0.13u w=120u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 200 0 0 {name=l80 lab=vbo}
C {lab_pin.sym} 1120 170 0 1 {name=l81 lab=om}
C {lab_pin.sym} 1120 200 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1120 230 0 1 {name=l83 lab=vss}
T {gate line: a quarter-size diode copy of the M8 over M9 stack on four vbp units of its own, so an output step kicks vbo alone and it recovers in a few ns (fast) or tens of ns (slow)} 1300 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -60 0 0 {name=M8s l=0.5u w=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -60 0 0 {name=l65 lab=vbp}
C {lab_pin.sym} 1420 -90 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1420 -60 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1420 -30 0 1 {name=l68 lab=vbo}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=M8r l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 100 0 0 {name=l69 lab=vbo}
C {lab_pin.sym} 1420 70 0 1 {name=l70 lab=vbo}
C {lab_pin.sym} 1420 100 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1420 130 0 1 {name=l72 lab=bm}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=M9r l=0.13u w=30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 300 0 0 {name=l84 lab=vbo}
C {lab_pin.sym} 1420 270 0 1 {name=l85 lab=bm}
C {lab_pin.sym} 1420 300 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1420 330 0 1 {name=l87 lab=vss}
T {Cc, two halves of 22u by 22u (1.46 pF in all), from the cascode source, GBW = gm1 / (2 pi Cc), set by the phase margin at ff, 70 C, 1.08 V and 1.32 V; bottom plate on the driven output} 700 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -200 0 0 {name=Cca model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 1 {name=l53 lab=trimn}
C {lab_pin.sym} 1000 -170 0 1 {name=l54 lab=out}
C {sg13g2_pr/cap_cmim.sym} 1150 -200 0 0 {name=Ccb model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1150 -230 0 1 {name=l92 lab=trimn}
C {lab_pin.sym} 1150 -170 0 1 {name=l93 lab=out}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -680 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -660 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -640 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -620 0 0 {name=p5 lab=out}
C {iopin.sym} -600 -600 0 0 {name=p6 lab=trimp}
C {iopin.sym} -600 -580 0 0 {name=p7 lab=trimn}
C {ipin.sym} -600 -560 0 0 {name=p8 lab=vbp}
C {ipin.sym} -600 -540 0 0 {name=p9 lab=vbn}
C {ipin.sym} -600 -520 0 0 {name=p10 lab=vcp}
C {ipin.sym} -600 -500 0 0 {name=p11 lab=vcn}
