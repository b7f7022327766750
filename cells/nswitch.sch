v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS switch with half-size dummies} -100 -250 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {near 1.8 kOhm at VCM at ss_cold, small n+ area on A} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNDA L=0.15 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=A}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=CKB}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=A}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=VSS}
T {half size, takes back channel charge} 90 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MNDB L=0.15 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l13 lab=B}
C {lab_pin.sym} -20 550 0 0 {name=l14 lab=CKB}
C {lab_pin.sym} 20 580 0 1 {name=l15 lab=B}
C {lab_pin.sym} 20 550 0 1 {name=l16 lab=VSS}
T {half size, takes back channel charge} 90 540 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=CK}
C {ipin.sym} -300 40 0 0 {name=p2 lab=CKB}
C {iopin.sym} -300 80 0 0 {name=p3 lab=A}
C {iopin.sym} -300 120 0 0 {name=p4 lab=B}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
