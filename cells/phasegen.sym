v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 -80 180 80 180 {}
L 4 -80 -180 -80 180 {}
L 4 80 -180 80 180 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
L 4 -100 0 -80 0 {}
L 4 80 -140 100 -140 {}
L 4 80 -100 100 -100 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 80 100 100 100 {}
L 4 80 140 100 140 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=CLK dir=in}
B 5 97.5 -142.5 102.5 -137.5 {name=P1 dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=P1B dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=P1E dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=P1EB dir=out}
B 5 97.5 17.5 102.5 22.5 {name=P2 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=P2B dir=out}
B 5 97.5 97.5 102.5 102.5 {name=DRV dir=out}
B 5 97.5 137.5 102.5 142.5 {name=DRVB dir=out}
T {VDD} 5 -175 0 0 0.2 0.2 {}
T {VSS} 5 160 0 0 0.2 0.2 {}
T {CLK} -75 -10 0 0 0.2 0.2 {}
T {P1} 75 -150 0 1 0.2 0.2 {}
T {P1B} 75 -110 0 1 0.2 0.2 {}
T {P1E} 75 -70 0 1 0.2 0.2 {}
T {P1EB} 75 -30 0 1 0.2 0.2 {}
T {P2} 75 10 0 1 0.2 0.2 {}
T {P2B} 75 50 0 1 0.2 0.2 {}
T {DRV} 75 90 0 1 0.2 0.2 {}
T {DRVB} 75 130 0 1 0.2 0.2 {}
T {@symname} -40 -220 0 0 0.2 0.2 {}
T {@name} 40 200 0 0 0.2 0.2 {}
