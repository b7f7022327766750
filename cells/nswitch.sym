v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 -20 -20 20 -20 {}
L 4 -20 20 20 20 {}
L 4 -20 -20 -20 20 {}
L 4 20 -20 20 20 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
L 4 -30 -40 -30 -20 {}
L 4 30 -40 30 -20 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=B dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=CK dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=CKB dir=in}
B 5 27.5 -42.5 32.5 -37.5 {name=VSS dir=inout}
T {@symname} 0 -5 0 0 0.15 0.15 {hcenter=true}
T {@name} 25 -60 0 0 0.2 0.2 {}
