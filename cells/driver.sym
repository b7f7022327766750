v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -30 -80 -30 -60 {}
L 4 30 -80 30 -60 {}
L 4 0 60 0 80 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
L 4 -20 -20 -20 20 {}
B 5 -32.5 -82.5 -27.5 -77.5 {name=VDD dir=inout}
B 5 27.5 -82.5 32.5 -77.5 {name=VREFP dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
T {VDD} -55 -55 0 0 0.15 0.15 {}
T {VREFP} 55 -55 0 1 0.15 0.15 {}
T {VSS} 5 40 0 0 0.15 0.15 {}
T {IN} -55 -15 0 0 0.15 0.15 {}
T {OUT} 55 -15 0 1 0.15 0.15 {}
T {@symname} -40 -100 0 0 0.2 0.2 {}
T {@name} 20 65 0 0 0.2 0.2 {}
