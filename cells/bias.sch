v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias, 40 uA per branch at tt} 0 -260 0 0 0.5 0.5 {}
T {VBP is the gate of diode MP1, the unit that the OTA copies, VBN the gate of diode MN1} 0 -225 0 0 0.3 0.3 {}
T {MN2 is 4 units of MN1 with R1 in its source, the start-up branch pulls VBP down until VBN is up} 0 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -200 60 0 0 {name=p3 lab=VBP}
C {devices/opin.sym} -200 90 0 0 {name=p4 lab=VBN}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MP1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 30 0 1 {name=l1 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP2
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MN2
L=8
W=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 170 0 1 {name=l9 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 80 200 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 120 230 0 1 {name=l11 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 120 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MN1
L=8
W=20
nf=1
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
C {devices/lab_pin.sym} 320 170 0 1 {name=l13 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 280 200 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 320 230 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 400 0 0 {name=R1
W=1.41
L=15
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 370 0 1 {name=l17 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 120 430 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 400 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {start-up branch (off once biased)} 500 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 0 0 0 {name=MS1
L=15
W=0.42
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
C {devices/lab_pin.sym} 570 30 0 1 {name=l20 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 530 0 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 -30 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 570 0 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 550 200 0 0 {name=MS2
L=1
W=1
nf=1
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
C {devices/lab_pin.sym} 570 170 0 1 {name=l24 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 530 200 0 0 {name=l25 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 570 230 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 200 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 200 0 0 {name=MS3
L=1
W=1
nf=1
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
C {devices/lab_pin.sym} 770 170 0 1 {name=l28 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 730 200 0 0 {name=l29 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 770 230 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 770 200 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {MP1 the OTA bias unit, four times the old area for flicker} 140 40 0 0 0.2 0.2 {}
T {MP2 matched to MP1} 340 40 0 0 0.2 0.2 {}
T {MN2 K = 4 units of MN1} 140 240 0 0 0.2 0.2 {}
T {MN1 L=8 and 160 um2 for flicker, the main bias noise at OUT} 340 240 0 0 0.2 0.2 {}
T {R1 about 3.5 kOhm, 40 uA at tt, so the tail current noise is small against its current} 140 440 0 0 0.2 0.2 {}
T {MS1 weak pull-up under 1 uA} 590 40 0 0 0.2 0.2 {}
T {MS2 ends the start-up once VBN rises} 590 240 0 0 0.2 0.2 {}
T {MS3 pulls VBP down while SU is high} 790 240 0 0 0.2 0.2 {}
