* Unit of 22.21 um with a known count between its plates
X0 c1_40_40# m3_0_0# sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
C0 c1_40_40# m3_0_0# 40f
C1 m3_0_0# c1_40_40# 4f
C2 m3_0_0# VSUBS 11f
.end
