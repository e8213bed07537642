v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -420 -400 2780 -400 {}
T {jesca_capnet.sch  gain-of-four capacitor network and switches} -420 -380 0 0 0.5 0.5 {}
L 4 -420 -330 2780 -330 {}
C {iopin.sym} -400 -40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p3 lab=vin}
C {ipin.sym} -400 20 0 0 {name=p4 lab=vref}
C {ipin.sym} -400 40 0 0 {name=p5 lab=vcm}
C {iopin.sym} -400 60 0 0 {name=p6 lab=x}
C {iopin.sym} -400 80 0 0 {name=p7 lab=out}
C {ipin.sym} -400 100 0 0 {name=p8 lab=p1}
C {ipin.sym} -400 120 0 0 {name=p9 lab=p1b}
C {ipin.sym} -400 140 0 0 {name=p10 lab=p1e}
C {ipin.sym} -400 160 0 0 {name=p11 lab=p1eb}
C {ipin.sym} -400 180 0 0 {name=p12 lab=p2}
C {ipin.sym} -400 200 0 0 {name=p13 lab=p2b}
C {ipin.sym} -400 220 0 0 {name=p14 lab=tr}
C {ipin.sym} -400 240 0 0 {name=p15 lab=trb}
T {Capacitors} 0 0 0 0 0.4 0.4 {}
L 4 0 40 2780 40 {}
C {sg13g2_pr/cap_cmim.sym} 80 170 0 0 {name=CS1 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 80 140 0 1 {name=l1 lab=x}
C {lab_pin.sym} 80 200 0 1 {name=l2 lab=b}
T {Cs unit, 0.5 pF at tt} 20 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 170 0 0 {name=CS2 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 440 140 0 1 {name=l3 lab=x}
C {lab_pin.sym} 440 200 0 1 {name=l4 lab=b}
T {Cs unit, 0.5 pF at tt} 380 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 170 0 0 {name=CS3 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 140 0 1 {name=l5 lab=x}
C {lab_pin.sym} 800 200 0 1 {name=l6 lab=b}
T {Cs unit, 0.5 pF at tt} 740 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 170 0 0 {name=CS4 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 140 0 1 {name=l7 lab=x}
C {lab_pin.sym} 1160 200 0 1 {name=l8 lab=b}
T {Cs unit, 0.5 pF at tt} 1100 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1520 170 0 0 {name=CF model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 140 0 1 {name=l9 lab=x}
C {lab_pin.sym} 1520 200 0 1 {name=l10 lab=out}
T {Cf, 0.5 pF at tt} 1460 220 0 0 0.2 0.2 {}
T {Input and reference switches} 0 370 0 0 0.4 0.4 {}
L 4 0 410 2780 410 {}
T {The vref switch is inside the loop in p2. Its resistance peaks near 0.56 V at ss_cold, where both halves are close to threshold.} 0 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 570 0 0 {name=MNVIN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 540 0 1 {name=l11 lab=vin}
C {lab_pin.sym} 60 570 0 0 {name=l12 lab=p1}
C {lab_pin.sym} 100 600 0 1 {name=l13 lab=b}
C {lab_pin.sym} 100 570 0 1 {name=l14 lab=vss}
T {vin to b NMOS, settles in p1} 20 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 570 0 0 {name=MPVIN l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 600 0 1 {name=l15 lab=vin}
C {lab_pin.sym} 420 570 0 0 {name=l16 lab=p1b}
C {lab_pin.sym} 460 540 0 1 {name=l17 lab=b}
C {lab_pin.sym} 460 570 0 1 {name=l18 lab=vdd}
T {vin to b PMOS, settles in p1} 380 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 570 0 0 {name=MNVREF l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 540 0 1 {name=l19 lab=vref}
C {lab_pin.sym} 780 570 0 0 {name=l20 lab=p2}
C {lab_pin.sym} 820 600 0 1 {name=l21 lab=b}
C {lab_pin.sym} 820 570 0 1 {name=l22 lab=vss}
T {vref to b NMOS, 0.8 ns with Cs} 740 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 570 0 0 {name=MPVREF l=0.13u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 1 {name=l23 lab=vref}
C {lab_pin.sym} 1140 570 0 0 {name=l24 lab=p2b}
C {lab_pin.sym} 1180 540 0 1 {name=l25 lab=b}
C {lab_pin.sym} 1180 570 0 1 {name=l26 lab=vdd}
T {vref to b PMOS, 0.8 ns with Cs} 1100 620 0 0 0.2 0.2 {}
T {Feedback and trim switches} 0 770 0 0 0.4 0.4 {}
L 4 0 810 2780 810 {}
T {x has no DC path in the amplify phase, so nothing on x may leak: no PMOS drain (its well is at vdd) and no thin-oxide gate held on (about 0.4 nA/um2 of tunnelling at ff, 1.32 V, 70 C). MDFB is therefore a thick-oxide device, sized in simulation to null the injection of MNFB at tt. MNTR needs no dummy, because the first sample phase after a trim resets x.} 0 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 970 0 0 {name=MNFB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 940 0 1 {name=l27 lab=out}
C {lab_pin.sym} 60 970 0 0 {name=l28 lab=p1e}
C {lab_pin.sym} 100 1000 0 1 {name=l29 lab=x}
C {lab_pin.sym} 100 970 0 1 {name=l30 lab=vss}
T {x to out, small for injection} 20 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 970 0 0 {name=MDFB l=0.45u w=2.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 940 0 1 {name=l35 lab=x}
C {lab_pin.sym} 780 970 0 0 {name=l36 lab=p1eb}
C {lab_pin.sym} 820 1000 0 1 {name=l37 lab=x}
C {lab_pin.sym} 820 970 0 1 {name=l38 lab=vss}
T {dummy, thick oxide, half the charge of MNFB} 740 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 970 0 0 {name=MNTR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 940 0 1 {name=l39 lab=vcm}
C {lab_pin.sym} 1140 970 0 0 {name=l40 lab=tr}
C {lab_pin.sym} 1180 1000 0 1 {name=l41 lab=x}
C {lab_pin.sym} 1180 970 0 1 {name=l42 lab=vss}
T {x to vcm in trim} 1100 1020 0 0 0.2 0.2 {}
T {Wire loads} 0 1170 0 0 0.4 0.4 {}
L 4 0 1210 2780 1210 {}
C {sg13g2_pr/cap_cpara.sym} 80 1340 0 0 {name=CX model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 80 1310 0 1 {name=l47 lab=x}
C {lab_pin.sym} 80 1370 0 1 {name=l48 lab=vss}
T {x route} 20 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 1340 0 0 {name=CB model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 440 1310 0 1 {name=l49 lab=b}
C {lab_pin.sym} 440 1370 0 1 {name=l50 lab=vss}
T {b route and bottom plates} 380 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1340 0 0 {name=COUT model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 1310 0 1 {name=l51 lab=out}
C {lab_pin.sym} 800 1370 0 1 {name=l52 lab=vss}
T {out route} 740 1390 0 0 0.2 0.2 {}
