v {xschem version=3.4.7 file_version=1.2
*--------------------------------------------------------------
* jesca_capnet.sym  symbol of the gain-of-four capacitor network
*--------------------------------------------------------------
}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -120 -150 120 -150 {}
L 4 -120 130 120 130 {}
L 4 -120 -150 -120 130 {}
L 4 120 -150 120 130 {}
T {@symname} -60 -180 0 0 0.3 0.3 {}
T {@name} 90 135 0 0 0.2 0.2 {}
B 5 -142.5 -132.5 -137.5 -127.5 {name=vdd dir=inout}
L 7 -140 -130 -120 -130 {}
T {vdd} -115 -136 0 0 0.2 0.2 {}
B 5 -142.5 -112.5 -137.5 -107.5 {name=vss dir=inout}
L 7 -140 -110 -120 -110 {}
T {vss} -115 -116 0 0 0.2 0.2 {}
B 5 -142.5 -92.5 -137.5 -87.5 {name=vin dir=in}
L 7 -140 -90 -120 -90 {}
T {vin} -115 -96 0 0 0.2 0.2 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=vref dir=in}
L 7 -140 -70 -120 -70 {}
T {vref} -115 -76 0 0 0.2 0.2 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=vcm dir=in}
L 7 -140 -50 -120 -50 {}
T {vcm} -115 -56 0 0 0.2 0.2 {}
B 5 137.5 -132.5 142.5 -127.5 {name=x dir=inout}
L 7 120 -130 140 -130 {}
T {x} 115 -136 0 1 0.2 0.2 {}
B 5 137.5 -112.5 142.5 -107.5 {name=out dir=inout}
L 7 120 -110 140 -110 {}
T {out} 115 -116 0 1 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=p1 dir=in}
L 7 -140 -30 -120 -30 {}
T {p1} -115 -36 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=p1b dir=in}
L 7 -140 -10 -120 -10 {}
T {p1b} -115 -16 0 0 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=p1e dir=in}
L 7 -140 10 -120 10 {}
T {p1e} -115 4 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=p1eb dir=in}
L 7 -140 30 -120 30 {}
T {p1eb} -115 24 0 0 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=p2 dir=in}
L 7 -140 50 -120 50 {}
T {p2} -115 44 0 0 0.2 0.2 {}
B 5 -142.5 67.5 -137.5 72.5 {name=p2b dir=in}
L 7 -140 70 -120 70 {}
T {p2b} -115 64 0 0 0.2 0.2 {}
B 5 -142.5 87.5 -137.5 92.5 {name=tr dir=in}
L 7 -140 90 -120 90 {}
T {tr} -115 84 0 0 0.2 0.2 {}
B 5 -142.5 107.5 -137.5 112.5 {name=trb dir=in}
L 7 -140 110 -120 110 {}
T {trb} -115 104 0 0 0.2 0.2 {}
