v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 -120 140 120 140 {}
L 4 -120 -140 -120 140 {}
L 4 120 -140 120 140 {}
L 4 -140 -120 -120 -120 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 120 0 140 0 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 -140 80 -120 80 {}
L 4 -140 100 -120 100 {}
L 4 -40 -160 -40 -140 {}
L 4 40 -160 40 -140 {}
L 4 0 140 0 160 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -142.5 -122.5 -137.5 -117.5 {name=inp dir=in}
B 5 -142.5 -102.5 -137.5 -97.5 {name=inn dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=out dir=out}
B 5 -42.5 -162.5 -37.5 -157.5 {name=trimp dir=inout}
B 5 37.5 -162.5 42.5 -157.5 {name=trimn dir=inout}
B 5 -142.5 37.5 -137.5 42.5 {name=vbp dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=vbn dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=vcp dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=vcn dir=in}
L 4 0 -160 0 -140 {}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 130 -160 0 0 0.25 0.25 {}
T {inp} -115 -128 0 0 0.15 0.15 {}
T {inn} -115 -108 0 0 0.15 0.15 {}
T {out} 85 -8 0 0 0.15 0.15 {}
T {trimp} -60 -135 0 0 0.15 0.15 {}
T {trimn} 25 -135 0 0 0.15 0.15 {}
T {vbp} -115 32 0 0 0.15 0.15 {}
T {vbn} -115 52 0 0 0.15 0.15 {}
T {vcp} -115 72 0 0 0.15 0.15 {}
T {vcn} -115 92 0 0 0.15 0.15 {}
