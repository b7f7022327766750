v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller OTA} 0 -300 0 0 0.5 0.5 {}
T {Tail and second-stage load copy the bias unit, CF1 and CF2 bypass VBP, INN is the inverting input} 0 -265 0 0 0.3 0.3 {}
T {Cc is 30 MIM units of 1 pF with top plates on Z, CR 30 more on ZR in reset only, VBN is unused} 0 -240 0 0 0.3 0.3 {}
C {devices/iopin.sym} -250 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -250 30 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -250 60 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -250 90 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -250 120 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -250 150 0 0 {name=p6 lab=VBP}
C {devices/ipin.sym} -250 180 0 0 {name=p7 lab=VBN}
C {devices/ipin.sym} -250 210 0 0 {name=p8 lab=P1}
C {devices/ipin.sym} -250 240 0 0 {name=p9 lab=P1B}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MT
L=4
W=40
nf=2
mult=3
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
L=1
W=200
nf=10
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
L=1
W=200
nf=10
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 250 0 0 {name=M3
L=4
W=40
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 220 0 1 {name=l44 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 80 250 0 0 {name=l45 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 120 280 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 250 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 250 0 0 {name=M4
L=4
W=40
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 220 0 1 {name=l48 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 280 250 0 0 {name=l49 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 320 280 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 250 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M6
L=4
W=40
nf=2
mult=4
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
W=360
nf=36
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
L=2.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 90 0 1 {name=l60 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 450 150 0 1 {name=l61 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 430 120 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {Miller capacitor, one instance per unit} 800 -60 0 0 0.4 0.4 {}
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
T {bias bypass} 1000 -400 0 0 0.4 0.4 {}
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
T {CF1, CF2 gate capacitors of about 10 pF each, longest bin} 1300 -180 0 0 0.2 0.2 {}
T {MT 3 bias units, 120 uA at tt, the bias unit shape keeps the ratio} 240 -60 0 0 0.2 0.2 {}
T {M1 weak inversion for gm, small gate so that little charge rides on N} 140 100 0 0 0.2 0.2 {}
T {M2 matched to M1} 340 100 0 0 0.2 0.2 {}
T {M3 LVT at L=4, W/L 10, low gm for noise, D1 0.3 V under the tail at ff_hot} 140 300 0 0 0.2 0.2 {}
T {M4 matched to M3} 340 300 0 0 0.2 0.2 {}
T {M6 4 bias units, 160 uA at tt, slews the 35 pF load} 640 -60 0 0 0.2 0.2 {}
T {M5 near weak inversion for the 0.15 V low output, VGS5 within 0.1 V of VGS3 at every skew} 640 300 0 0 0.2 0.2 {}
T {RZ about 0.6 kOhm, just above 1/gm5, a left-half-plane zero with little noise} 470 160 0 0 0.2 0.2 {}
T {Cc 30 pF, GBW gm1/(2 pi Cc) sized for settling at ss_cold} 800 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 260 0 0 {name=CC26 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 1 {name=l352 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 820 290 0 1 {name=l353 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 260 0 0 {name=CC27 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 230 0 1 {name=l354 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 880 290 0 1 {name=l355 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 260 0 0 {name=CC28 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 230 0 1 {name=l356 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 940 290 0 1 {name=l357 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 260 0 0 {name=CC29 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l358 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l359 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 260 0 0 {name=CC30 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l360 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l361 sig_type=std_logic lab=OUT}
T {Reset Miller bank, switched in with P1} 800 400 0 0 0.4 0.4 {}
T {S_CR closes with S_X and opens after S_AZ, its charge lands on Z} 800 430 0 0 0.2 0.2 {}
T {CR 30 pF, band-limits the unity-gain reset loop while S_AZ opens} 800 455 0 0 0.2 0.2 {}
C {tgate.sym} 640 520 0 0 {name=xscr}
C {devices/lab_pin.sym} 640 480 0 1 {name=lr1 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 640 560 0 1 {name=lr2 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 600 520 0 0 {name=lr3 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 680 520 0 1 {name=lr4 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 610 480 0 0 {name=lr5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 670 480 0 1 {name=lr6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 520 0 0 {name=CR1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 490 0 1 {name=lr7 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 820 550 0 1 {name=lr8 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 520 0 0 {name=CR2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 490 0 1 {name=lr9 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 880 550 0 1 {name=lr10 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 520 0 0 {name=CR3 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 490 0 1 {name=lr11 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 940 550 0 1 {name=lr12 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 520 0 0 {name=CR4 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 490 0 1 {name=lr13 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 1000 550 0 1 {name=lr14 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 520 0 0 {name=CR5 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 490 0 1 {name=lr15 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 1060 550 0 1 {name=lr16 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 520 0 0 {name=CR6 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 490 0 1 {name=lr17 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 1120 550 0 1 {name=lr18 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 520 0 0 {name=CR7 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 490 0 1 {name=lr19 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 1180 550 0 1 {name=lr20 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 520 0 0 {name=CR8 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 490 0 1 {name=lr21 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 1240 550 0 1 {name=lr22 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 520 0 0 {name=CR9 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 490 0 1 {name=lr23 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 1300 550 0 1 {name=lr24 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 520 0 0 {name=CR10 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 490 0 1 {name=lr25 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 1360 550 0 1 {name=lr26 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 640 0 0 {name=CR11 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 610 0 1 {name=lr27 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 820 670 0 1 {name=lr28 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 640 0 0 {name=CR12 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 610 0 1 {name=lr29 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 880 670 0 1 {name=lr30 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 640 0 0 {name=CR13 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 610 0 1 {name=lr31 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 940 670 0 1 {name=lr32 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 640 0 0 {name=CR14 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 610 0 1 {name=lr33 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 1000 670 0 1 {name=lr34 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 640 0 0 {name=CR15 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 610 0 1 {name=lr35 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 1060 670 0 1 {name=lr36 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 640 0 0 {name=CR16 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 610 0 1 {name=lr37 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 1120 670 0 1 {name=lr38 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 640 0 0 {name=CR17 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 610 0 1 {name=lr39 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 1180 670 0 1 {name=lr40 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 640 0 0 {name=CR18 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 610 0 1 {name=lr41 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 1240 670 0 1 {name=lr42 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 640 0 0 {name=CR19 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 610 0 1 {name=lr43 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 1300 670 0 1 {name=lr44 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 640 0 0 {name=CR20 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 610 0 1 {name=lr45 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 1360 670 0 1 {name=lr46 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 760 0 0 {name=CR21 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 730 0 1 {name=lr47 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 820 790 0 1 {name=lr48 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 760 0 0 {name=CR22 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 730 0 1 {name=lr49 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 880 790 0 1 {name=lr50 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 760 0 0 {name=CR23 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 730 0 1 {name=lr51 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 940 790 0 1 {name=lr52 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 760 0 0 {name=CR24 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 730 0 1 {name=lr53 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 1000 790 0 1 {name=lr54 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 760 0 0 {name=CR25 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 730 0 1 {name=lr55 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 1060 790 0 1 {name=lr56 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 760 0 0 {name=CR26 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 730 0 1 {name=lr57 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 1120 790 0 1 {name=lr58 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 760 0 0 {name=CR27 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 730 0 1 {name=lr59 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 1180 790 0 1 {name=lr60 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 760 0 0 {name=CR28 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 730 0 1 {name=lr61 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 1240 790 0 1 {name=lr62 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 760 0 0 {name=CR29 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 730 0 1 {name=lr63 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 1300 790 0 1 {name=lr64 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 760 0 0 {name=CR30 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 730 0 1 {name=lr65 sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 1360 790 0 1 {name=lr66 sig_type=std_logic lab=OUT}
T {Reset load, switched in with P1} 1500 400 0 0 0.4 0.4 {}
T {MCL about 65 pF of LVT gate, inverted from VCM to VDD at every corner} 1500 430 0 0 0.2 0.2 {}
T {S_CL four gates in parallel, 180 Ohm at ss_cold, so the load is a capacitor to 13.5 MHz there} 1500 455 0 0 0.2 0.2 {}
C {tgate.sym} 1560 520 0 0 {name=xscl1}
C {devices/lab_pin.sym} 1560 480 0 1 {name=ll200 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1560 560 0 1 {name=ll201 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 1520 520 0 0 {name=ll202 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1600 520 0 1 {name=ll203 sig_type=std_logic lab=LR}
C {devices/lab_pin.sym} 1530 480 0 0 {name=ll204 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1590 480 0 1 {name=ll205 sig_type=std_logic lab=VSS}
C {tgate.sym} 1700 520 0 0 {name=xscl2}
C {devices/lab_pin.sym} 1700 480 0 1 {name=ll206 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1700 560 0 1 {name=ll207 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 1660 520 0 0 {name=ll208 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1740 520 0 1 {name=ll209 sig_type=std_logic lab=LR}
C {devices/lab_pin.sym} 1670 480 0 0 {name=ll210 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1730 480 0 1 {name=ll211 sig_type=std_logic lab=VSS}
C {tgate.sym} 1840 520 0 0 {name=xscl3}
C {devices/lab_pin.sym} 1840 480 0 1 {name=ll212 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1840 560 0 1 {name=ll213 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 1800 520 0 0 {name=ll214 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1880 520 0 1 {name=ll215 sig_type=std_logic lab=LR}
C {devices/lab_pin.sym} 1810 480 0 0 {name=ll216 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1870 480 0 1 {name=ll217 sig_type=std_logic lab=VSS}
C {tgate.sym} 1980 520 0 0 {name=xscl4}
C {devices/lab_pin.sym} 1980 480 0 1 {name=ll218 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1980 560 0 1 {name=ll219 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 1940 520 0 0 {name=ll220 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2020 520 0 1 {name=ll221 sig_type=std_logic lab=LR}
C {devices/lab_pin.sym} 1950 480 0 0 {name=ll222 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2010 480 0 1 {name=ll223 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 700 0 0 {name=MCL
L=4
W=2000
nf=100
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 670 0 1 {name=ll224 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 700 0 0 {name=ll225 sig_type=std_logic lab=LR}
C {devices/lab_pin.sym} 1620 730 0 1 {name=ll226 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 700 0 1 {name=ll227 sig_type=std_logic lab=VDD}
