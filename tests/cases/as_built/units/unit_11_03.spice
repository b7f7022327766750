* Unit of 11.03 um with a known count between its plates
X0 c1_40_40# m3_0_0# sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
C0 c1_40_40# m3_0_0# 11f
C1 c1_40_40# VSUBS 1.1f
.end
