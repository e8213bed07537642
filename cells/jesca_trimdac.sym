v {xschem version=3.4.7 file_version=1.2
*------------------------------------------------------------
* jesca_trimdac.sym
* Symbol of the 6-bit current trim DAC
*------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -160 100 -160 {}
L 4 -100 160 100 160 {}
L 4 -100 -160 -100 160 {}
L 4 100 -160 100 160 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -90 -100 -90 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 0 -100 0 {}
L 4 -120 30 -100 30 {}
L 4 -120 60 -100 60 {}
L 4 -120 90 -100 90 {}
L 4 -120 130 -100 130 {}
L 4 100 -30 120 -30 {}
L 4 100 30 120 30 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
B 5 -122.5 -122.5 -117.5 -117.5 {name=code5 dir=in}
B 5 -122.5 -92.5 -117.5 -87.5 {name=code4 dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=code3 dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=code2 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=code1 dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=code0 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=half1 dir=in}
B 5 -122.5 87.5 -117.5 92.5 {name=half0 dir=in}
B 5 -122.5 127.5 -117.5 132.5 {name=idac dir=inout}
B 5 117.5 -32.5 122.5 -27.5 {name=trimp dir=out}
B 5 117.5 27.5 122.5 32.5 {name=trimn dir=out}
T {vdd} 5 -155 0 0 0.2 0.2 {}
T {vss} 5 135 0 0 0.2 0.2 {}
T {code5} -95 -130 0 0 0.2 0.2 {}
T {code4} -95 -100 0 0 0.2 0.2 {}
T {code3} -95 -70 0 0 0.2 0.2 {}
T {code2} -95 -40 0 0 0.2 0.2 {}
T {code1} -95 -10 0 0 0.2 0.2 {}
T {code0} -95 20 0 0 0.2 0.2 {}
T {half1} -95 50 0 0 0.2 0.2 {}
T {half0} -95 80 0 0 0.2 0.2 {}
T {idac} -95 120 0 0 0.2 0.2 {}
T {trimp} 95 -40 0 1 0.2 0.2 {}
T {trimn} 95 20 0 1 0.2 0.2 {}
T {@symname} -60 -190 0 0 0.25 0.25 {}
T {@name} 105 -175 0 0 0.25 0.25 {}
