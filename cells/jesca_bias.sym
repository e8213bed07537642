v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -120 0 -100 0 {}
L 4 100 -60 120 -60 {}
L 4 100 -30 120 -30 {}
L 4 100 0 120 0 {}
L 4 100 30 120 30 {}
L 4 100 60 120 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=fast dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=vbp dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=vbn dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=vcp dir=out}
B 5 117.5 27.5 122.5 32.5 {name=vcn dir=out}
B 5 117.5 57.5 122.5 62.5 {name=idac dir=inout}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 110 -120 0 0 0.25 0.25 {}
T {fast} -95 -8 0 0 0.15 0.15 {}
T {vbp} 65 -68 0 0 0.15 0.15 {}
T {vbn} 65 -38 0 0 0.15 0.15 {}
T {vcp} 65 -8 0 0 0.15 0.15 {}
T {vcn} 65 22 0 0 0.15 0.15 {}
T {idac} 60 52 0 0 0.15 0.15 {}
