v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference driver} -700 -400 0 0 0.5 0.5 {}
T {ports} -700 -240 0 0 0.4 0.4 {}
C {devices/iopin.sym} -700 -160 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -700 -120 0 0 {name=p2 lab=VREFP}
C {devices/iopin.sym} -700 -80 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -700 -40 0 0 {name=p4 lab=IN}
C {devices/opin.sym} -700 0 0 0 {name=p5 lab=OUT}
T {input buffer from VDD} -40 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=in_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {small, keeps the DRV load light} 140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=in_b}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=VSS}
T {minimum, keeps the DRV load light} 140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MP2 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l9 lab=gate}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=in_b}
C {devices/lab_pin.sym} 20 290 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 lab=VDD}
T {5 um: 1 ns edge into the output gates} 140 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 lab=gate}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=in_b}
C {devices/lab_pin.sym} 20 510 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 lab=VSS}
T {2 um: 1 ns edge into the output gates} 140 470 0 0 0.2 0.2 {}
T {output stage from VREFP} 860 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MPO L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l17 lab=OUT}
C {devices/lab_pin.sym} 880 0 0 0 {name=l18 lab=gate}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l19 lab=VREFP}
C {devices/lab_pin.sym} 920 0 0 1 {name=l20 lab=VREFP}
T {LVT 60 um: only 0.9 V of drive, 1 mV in 17 ns at ss_cold} 1040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=MNO L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 130 0 1 {name=l21 lab=OUT}
C {devices/lab_pin.sym} 880 160 0 0 {name=l22 lab=gate}
C {devices/lab_pin.sym} 920 190 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 920 160 0 1 {name=l24 lab=VSS}
T {8 um: 3 ns fall into 7 pF at ss_cold} 1040 150 0 0 0.2 0.2 {}
T {estimated wire loads (dropped once drawn)} 1760 -200 0 0 0.4 0.4 {}
C {devices/capa.sym} 1800 0 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l25 lab=gate}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l26 lab=VSS}
C {devices/capa.sym} 1800 160 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 130 0 1 {name=l27 lab=OUT}
C {devices/lab_pin.sym} 1800 190 0 1 {name=l28 lab=VSS}
C {devices/capa.sym} 1800 320 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 290 0 1 {name=l29 lab=in_b}
C {devices/lab_pin.sym} 1800 350 0 1 {name=l30 lab=VSS}
