* Flat core with known capacitance on N and SENSE
.subckt core VDD VSS VCM SENSE OUT REFD VBP VBN P1 P1B P1E P1EB P2 P2B
X0 xota_d1 n xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=5.8 ps=40.58 w=20 l=1
X1 n SENSE sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X2 n SENSE sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X3 SENSE REFD sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
Cw1 n xota_d1 2e-13
Cw2 SENSE VSS 1p
.ends
