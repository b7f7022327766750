v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: two-stage Miller, LVT PMOS input pair, NMOS mirror load, NMOS common-source second stage} 0 -300 0 0 0.5 0.5 {}
T {Tail XMT = 10 VBP units (100 uA at tt), second-stage load XM6 = 20 VBP units (200 uA at tt); CF1 and CF2 bypass VBP to VDD.  INN is the inverting input.} 0 -265 0 0 0.3 0.3 {}
T {Cc = 25 cap_mim_m3_1 units of 22.2 um x 22.2 um (1 pF each), top plates on Z; XRZ (res_high_po) is the nulling resistor.  VBN is not used here.} 0 -240 0 0 0.3 0.3 {}
C {devices/iopin.sym} -250 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -250 30 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -250 60 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -250 90 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -250 120 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -250 150 0 0 {name=p6 lab=VBP}
C {devices/ipin.sym} -250 180 0 0 {name=p7 lab=VBN}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MT
L=2
W=20
nf=2
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l32 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l33 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 50 0 0 {name=M1
L=2.5
W=800
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 80 0 1 {name=l36 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 80 50 0 0 {name=l37 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 120 20 0 1 {name=l38 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 120 50 0 1 {name=l39 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 50 0 0 {name=M2
L=2.5
W=800
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 80 0 1 {name=l40 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 280 50 0 0 {name=l41 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 320 20 0 1 {name=l42 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 320 50 0 1 {name=l43 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 100 250 0 0 {name=M3
L=5
W=100
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 220 0 1 {name=l44 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 80 250 0 0 {name=l45 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 120 280 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 250 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=M4
L=5
W=100
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 220 0 1 {name=l48 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 280 250 0 0 {name=l49 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 320 280 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 250 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M6
L=2
W=20
nf=2
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l52 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l53 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=M5
L=1
W=1400
nf=140
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 220 0 1 {name=l56 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 580 250 0 0 {name=l57 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 620 280 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 250 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 450 120 0 0 {name=RZ
W=1.41
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 90 0 1 {name=l60 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 450 150 0 1 {name=l61 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 430 120 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {Miller capacitor Cc: 25 units, each its own instance} 800 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 20 0 0 {name=CC1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 -10 0 1 {name=l63 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 820 50 0 1 {name=l64 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 20 0 0 {name=CC2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 -10 0 1 {name=l65 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 880 50 0 1 {name=l66 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 20 0 0 {name=CC3 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 -10 0 1 {name=l67 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 940 50 0 1 {name=l68 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 20 0 0 {name=CC4 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -10 0 1 {name=l69 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1000 50 0 1 {name=l70 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 20 0 0 {name=CC5 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -10 0 1 {name=l71 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1060 50 0 1 {name=l72 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 20 0 0 {name=CC6 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -10 0 1 {name=l73 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l74 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 20 0 0 {name=CC7 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -10 0 1 {name=l75 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1180 50 0 1 {name=l76 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 20 0 0 {name=CC8 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -10 0 1 {name=l77 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1240 50 0 1 {name=l78 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 20 0 0 {name=CC9 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -10 0 1 {name=l79 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1300 50 0 1 {name=l80 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 20 0 0 {name=CC10 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -10 0 1 {name=l81 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1360 50 0 1 {name=l82 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 20 0 0 {name=CC11 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -10 0 1 {name=l83 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l84 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 20 0 0 {name=CC12 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -10 0 1 {name=l85 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1480 50 0 1 {name=l86 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 20 0 0 {name=CC13 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -10 0 1 {name=l87 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1540 50 0 1 {name=l88 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 140 0 0 {name=CC14 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 110 0 1 {name=l89 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 820 170 0 1 {name=l90 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 140 0 0 {name=CC15 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 110 0 1 {name=l91 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 880 170 0 1 {name=l92 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 140 0 0 {name=CC16 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 110 0 1 {name=l93 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 940 170 0 1 {name=l94 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 140 0 0 {name=CC17 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 110 0 1 {name=l95 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l96 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 140 0 0 {name=CC18 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 110 0 1 {name=l97 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l98 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 140 0 0 {name=CC19 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 110 0 1 {name=l99 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l100 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 140 0 0 {name=CC20 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 110 0 1 {name=l101 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1180 170 0 1 {name=l102 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 140 0 0 {name=CC21 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 110 0 1 {name=l103 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1240 170 0 1 {name=l104 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 140 0 0 {name=CC22 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 110 0 1 {name=l105 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l106 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 140 0 0 {name=CC23 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 110 0 1 {name=l107 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1360 170 0 1 {name=l108 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 140 0 0 {name=CC24 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 110 0 1 {name=l109 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l110 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 140 0 0 {name=CC25 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 110 0 1 {name=l111 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1480 170 0 1 {name=l112 sig_type=std_logic lab=OUT}
T {estimated wire loads (dropped once drawn)} 800 330 0 0 0.4 0.4 {}
C {devices/capa.sym} 820 400 0 0 {name=Cw1
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 820 370 0 1 {name=l113 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 820 430 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 900 400 0 0 {name=Cw2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 370 0 1 {name=l115 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 900 430 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 980 400 0 0 {name=Cw3
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 980 370 0 1 {name=l117 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 980 430 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {devices/capa.sym} 1060 400 0 0 {name=Cw4
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l119 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1140 400 0 0 {name=Cw5
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1140 370 0 1 {name=l121 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1140 430 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1220 400 0 0 {name=Cw6
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l123 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1300 400 0 0 {name=Cw7
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l125 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1380 400 0 0 {name=Cw8
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1380 370 0 1 {name=l127 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1380 430 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {bias bypass: shunts the bias cell's noise on VBP to VDD above about 1 MHz} 1000 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -250 0 0 {name=CF1
L=20
W=60
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -280 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=l204 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1320 -220 0 1 {name=l205 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l206 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -250 0 0 {name=CF2
L=20
W=60
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -280 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=l208 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1520 -220 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=l210 sig_type=std_logic lab=VDD}
T {CF1, CF2: pfet gate capacitors W=60 L=20 (the longest bin), 1200 um2 and up to 10 pF each; with 1/gm of the bias diode a pole near 1 MHz on VBP, where M6 turns VBP noise into output current} 1300 -180 0 0 0.2 0.2 {}
T {MT: 10 units of the bias pfet W=20 L=2, 100 uA: 50 uA per input sets gm1; same L as the bias unit so the ratio holds} 240 -60 0 0 0.2 0.2 {}
T {M1: LVT W=800 L=2.5 nf=40: weak inversion, gm1 near 0.74 mS at 50 uA; L=2.5 keeps flicker low} 140 100 0 0 0.2 0.2 {}
T {M2: same as XM1, matched pair} 340 100 0 0 0.2 0.2 {}
T {M3: W=100 L=5: overdrive near 0.14 V keeps D1 well below the tail at ff_hot, where the LVT pair leaves least room} 140 300 0 0 0.2 0.2 {}
T {M4: same as XM3, mirror} 340 300 0 0 0.2 0.2 {}
T {M6: 20 bias units, 200 uA: sets gm5 and slewing into the 35 pF load and the feedback network} 640 -60 0 0 0.2 0.2 {}
T {M5: W=1400 L=1 nf=140: weak inversion, gm5 near 4.4 mS puts the second pole beyond twice the GBW; 0.15 V low output} 640 300 0 0 0.2 0.2 {}
T {RZ: W=1.41 L=5, about 1.2 kOhm, above 1/gm5: moves the Miller zero into the left half plane} 470 160 0 0 0.2 0.2 {}
T {Cc = 25 pF: GBW = gm1/(2 pi Cc) near 4.6 MHz at tt, for 2.5 us settling at beta 0.17 at ss_cold} 800 -30 0 0 0.2 0.2 {}
C {devices/capa.sym} 1460 400 0 0 {name=Cw9
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l211 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1460 430 0 1 {name=l212 sig_type=std_logic lab=VDD}
