v {xschem version=3.4.7 file_version=1.2
*--------------------------------------------------------------
* jesca_clkgen.sym  symbol of the two-phase clock generator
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
L 4 -120 -90 120 -90 {}
L 4 -120 90 120 90 {}
L 4 -120 -90 -120 90 {}
L 4 120 -90 120 90 {}
T {@symname} -60 -120 0 0 0.3 0.3 {}
T {@name} 90 95 0 0 0.2 0.2 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=vdd dir=inout}
L 7 -140 -70 -120 -70 {}
T {vdd} -115 -76 0 0 0.2 0.2 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=vss dir=inout}
L 7 -140 -50 -120 -50 {}
T {vss} -115 -56 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=clk dir=in}
L 7 -140 -30 -120 -30 {}
T {clk} -115 -36 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=trim dir=in}
L 7 -140 -10 -120 -10 {}
T {trim} -115 -16 0 0 0.2 0.2 {}
B 5 137.5 -72.5 142.5 -67.5 {name=p1 dir=out}
L 7 120 -70 140 -70 {}
T {p1} 115 -76 0 1 0.2 0.2 {}
B 5 137.5 -52.5 142.5 -47.5 {name=p1b dir=out}
L 7 120 -50 140 -50 {}
T {p1b} 115 -56 0 1 0.2 0.2 {}
B 5 137.5 -32.5 142.5 -27.5 {name=p1e dir=out}
L 7 120 -30 140 -30 {}
T {p1e} 115 -36 0 1 0.2 0.2 {}
B 5 137.5 -12.5 142.5 -7.5 {name=p1eb dir=out}
L 7 120 -10 140 -10 {}
T {p1eb} 115 -16 0 1 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=p2 dir=out}
L 7 120 10 140 10 {}
T {p2} 115 4 0 1 0.2 0.2 {}
B 5 137.5 27.5 142.5 32.5 {name=p2b dir=out}
L 7 120 30 140 30 {}
T {p2b} 115 24 0 1 0.2 0.2 {}
B 5 137.5 47.5 142.5 52.5 {name=tr dir=out}
L 7 120 50 140 50 {}
T {tr} 115 44 0 1 0.2 0.2 {}
B 5 137.5 67.5 142.5 72.5 {name=trb dir=out}
L 7 120 70 140 70 {}
T {trb} 115 64 0 1 0.2 0.2 {}
