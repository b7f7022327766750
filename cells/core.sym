v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 -80 160 80 160 {}
L 4 -80 -160 -80 160 {}
L 4 80 -160 80 160 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=VDD dir=inout}
L 4 -100 -140 -80 -140 {}
T {VDD} -75 -146 0 0 0.12 0.12 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=VSS dir=inout}
L 4 -100 -120 -80 -120 {}
T {VSS} -75 -126 0 0 0.12 0.12 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VCM dir=inout}
L 4 -100 -100 -80 -100 {}
T {VCM} -75 -106 0 0 0.12 0.12 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=SENSE dir=inout}
L 4 -100 -80 -80 -80 {}
T {SENSE} -75 -86 0 0 0.12 0.12 {}
B 5 97.5 -62.5 102.5 -57.5 {name=OUT dir=out}
L 4 100 -60 80 -60 {}
T {OUT} 75 -66 0 1 0.12 0.12 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=REFD dir=inout}
L 4 -100 -40 -80 -40 {}
T {REFD} -75 -46 0 0 0.12 0.12 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VBP dir=inout}
L 4 -100 -20 -80 -20 {}
T {VBP} -75 -26 0 0 0.12 0.12 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBN dir=inout}
L 4 -100 0 -80 0 {}
T {VBN} -75 -6 0 0 0.12 0.12 {}
B 5 -102.5 17.5 -97.5 22.5 {name=P1 dir=in}
L 4 -100 20 -80 20 {}
T {P1} -75 14 0 0 0.12 0.12 {}
B 5 -102.5 37.5 -97.5 42.5 {name=P1B dir=in}
L 4 -100 40 -80 40 {}
T {P1B} -75 34 0 0 0.12 0.12 {}
B 5 -102.5 57.5 -97.5 62.5 {name=P1E dir=in}
L 4 -100 60 -80 60 {}
T {P1E} -75 54 0 0 0.12 0.12 {}
B 5 -102.5 77.5 -97.5 82.5 {name=P1EB dir=in}
L 4 -100 80 -80 80 {}
T {P1EB} -75 74 0 0 0.12 0.12 {}
B 5 -102.5 97.5 -97.5 102.5 {name=P2 dir=in}
L 4 -100 100 -80 100 {}
T {P2} -75 94 0 0 0.12 0.12 {}
B 5 -102.5 117.5 -97.5 122.5 {name=P2B dir=in}
L 4 -100 120 -80 120 {}
T {P2B} -75 114 0 0 0.12 0.12 {}
T {@symname} 0 -180 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 170 0 0 0.2 0.2 {hcenter=true}
