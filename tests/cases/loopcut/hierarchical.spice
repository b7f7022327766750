* Amplifier inside the core, as the schematic netlist has it
.subckt amp VDD VSS INN OUT VB
XM5 OUT O1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4 m=1
XM6 OUT VB VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=40 nf=1 mult=2 m=2
XC1 Z OUT sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XC2 Z OUT sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XC3 Z OUT sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XRZ Z O1 VSS sky130_fd_pr__res_high_po W=1.41 L=2.5 m=1
.ends amp
.subckt sw A B CK VSS
XMN A CK B VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=1
.ends sw
.subckt core VDD VSS N OUT P P2 VB
xamp VDD VSS N OUT VB amp
xsfb P OUT P2 VSS sw
Cw OUT VSS 80f
.ends core
