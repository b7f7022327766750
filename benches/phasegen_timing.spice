Phase generator timing

* ramp the supplies and feed the reference
Vsup vdd 0 PWL(0 0 1u {vdd})
Vdrv vdrv 0 PWL(0 0 1u {vdd})
Vref refs 0 {0.9 + 0}
Rref refs vrefp 100
Cref vrefp 0 100n
Vcm vcm 0 {0.6 + 0}

* drive CLK through 50 ohm, high for phase 1
Vclk clks 0 PULSE(0 {vdd} 2u 5n 5n 4.995u 10u)
Rclk clks clk 50

* place the generator
Xpg vdd 0 clk p1 p1b p1e p1eb p2 p2b drv drvb phasegen

* load P2 and P2B with S_FB
Cp2 p2 0 80f
Cp2b p2b 0 80f

* load P1, P1B, P1E and P1EB with every switch gate of the core
* The gates are written out as kit devices with the tgate cell's sizes, for the
* same reason as the S_X pair below. Their channels are tied to VCM, which every
* switch terminal is near at the phase edges, and their wells as in the core.
* S_X
Xload_sx_mn vcm p1 vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_sx_mp vcm p1b vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_sx_mnda vcm p1b vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_sx_mndb vcm p1b vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_sx_mpda vcm p1 vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_sx_mpdb vcm p1 vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
* S_P
Xload_sp_mn vcm p1 vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_sp_mp vcm p1b vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_sp_mnda vcm p1b vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_sp_mndb vcm p1b vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_sp_mpda vcm p1 vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_sp_mpdb vcm p1 vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
* S_CR
Xload_scr_mn vcm p1 vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_scr_mp vcm p1b vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_scr_mnda vcm p1b vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_scr_mndb vcm p1b vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_scr_mpda vcm p1 vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_scr_mpdb vcm p1 vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
* S_CL
Xload_scl1_mn vcm p1 vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_scl1_mp vcm p1b vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_scl1_mnda vcm p1b vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_scl1_mndb vcm p1b vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_scl1_mpda vcm p1 vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_scl1_mpdb vcm p1 vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_scl2_mn vcm p1 vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_scl2_mp vcm p1b vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_scl2_mnda vcm p1b vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_scl2_mndb vcm p1b vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_scl2_mpda vcm p1 vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_scl2_mpdb vcm p1 vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_scl3_mn vcm p1 vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_scl3_mp vcm p1b vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_scl3_mnda vcm p1b vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_scl3_mndb vcm p1b vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_scl3_mpda vcm p1 vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_scl3_mpdb vcm p1 vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_scl4_mn vcm p1 vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_scl4_mp vcm p1b vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_scl4_mnda vcm p1b vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_scl4_mndb vcm p1b vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_scl4_mpda vcm p1 vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_scl4_mpdb vcm p1 vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
* S_AZ inner legs, wells on VCM
Xload_az1a_mn vcm p1e vcm vcm sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az1a_mp vcm p1eb vcm vcm sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az1a_mnda vcm p1eb vcm vcm sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az1a_mndb vcm p1eb vcm vcm sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az1a_mpda vcm p1e vcm vcm sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az1a_mpdb vcm p1e vcm vcm sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az1b_mn vcm p1e vcm vcm sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az1b_mp vcm p1eb vcm vcm sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az1b_mnda vcm p1eb vcm vcm sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az1b_mndb vcm p1eb vcm vcm sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az1b_mpda vcm p1e vcm vcm sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az1b_mpdb vcm p1e vcm vcm sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az1c_mn vcm p1e vcm vcm sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az1c_mp vcm p1eb vcm vcm sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az1c_mnda vcm p1eb vcm vcm sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az1c_mndb vcm p1eb vcm vcm sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az1c_mpda vcm p1e vcm vcm sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az1c_mpdb vcm p1e vcm vcm sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az1d_mn vcm p1e vcm vcm sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az1d_mp vcm p1eb vcm vcm sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az1d_mnda vcm p1eb vcm vcm sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az1d_mndb vcm p1eb vcm vcm sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az1d_mpda vcm p1e vcm vcm sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az1d_mpdb vcm p1e vcm vcm sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
* S_AZ outer legs
Xload_az2a_mn vcm p1e vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az2a_mp vcm p1eb vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az2a_mnda vcm p1eb vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az2a_mndb vcm p1eb vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az2a_mpda vcm p1e vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az2a_mpdb vcm p1e vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az2b_mn vcm p1e vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az2b_mp vcm p1eb vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az2b_mnda vcm p1eb vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az2b_mndb vcm p1eb vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az2b_mpda vcm p1e vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az2b_mpdb vcm p1e vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az2c_mn vcm p1e vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az2c_mp vcm p1eb vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az2c_mnda vcm p1eb vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az2c_mndb vcm p1eb vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az2c_mpda vcm p1e vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az2c_mpdb vcm p1e vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az2d_mn vcm p1e vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az2d_mp vcm p1eb vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az2d_mnda vcm p1eb vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az2d_mndb vcm p1eb vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az2d_mpda vcm p1e vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_az2d_mpdb vcm p1e vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
* S_AZ middle node to VCM, on the bar phases
Xload_azs_mn vcm p1eb vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_azs_mp vcm p1e vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Xload_azs_mnda vcm p1e vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_azs_mndb vcm p1e vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_azs_mpda vcm p1eb vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
Xload_azs_mpdb vcm p1eb vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1

* add the wiring of each phase net
* Each value sums every capacitor on the net in build/core_extracted.spice,
* which leaves the device capacitance to the models. Coupling to other nets is
* grounded here. That includes P1 to P1B (69.6 fF) and P1E to P1EB (35.8 fF),
* which count once although each pair swings in opposite directions.
Cwire_p1 p1 0 166.4f
Cwire_p1b p1b 0 158.1f
Cwire_p1e p1e 0 92.3f
Cwire_p1eb p1eb 0 87.6f

* load DRV and DRVB with the two drivers, on their own supply
Xexc vdrv vrefp 0 drvb exc driver
Xrefd vdrv vrefp 0 drv refd driver
Cexc exc vcm 5p
Crefd refd vcm 5p

* hold the S_X pair on at VCM and draw 10 uA through it
* The pair is written out with the tgate cell's sizes, because the readout
* configuration supplies tgate only inside the core. Keep the two equal.
Vsx_dd sx_dd 0 {vdd}
XMsxn vcm sx_dd sx_b 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
XMsxp sx_b 0 vcm sx_dd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Isx sx_b 0 10u

* sense capacitance: die at Cref + 2 pF, Cref, Cf, 10 pF stray and 1 pF
.param cap_unit = {sw_cap_mim_ca*(11.03 + sw_cap_mim_dw*1e6)*(11.03 + sw_cap_mim_dw*1e6)}
.csparam c_sense_f = {3*20*cap_unit + 2p + 10p + 1p}

.control
set num_threads=1
save v(vdd) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(drv) v(drvb) i(vsup) v(vcm) v(sx_b)

* run two periods
* Tighten the step control, because the default places the ns edges up to 0.5 ns off.
option trtol=1
tran 1n 23u

* take every crossing at half the supply
meas tran vdd_end find v(vdd) at=15u
let vhalf = vdd_end / 2
let vlow = vdd_end * 0.1
let vhigh = vdd_end * 0.9

* time the edges after CLK falls at 17 us
meas tran p1e_f when v(p1e)=$&vhalf fall=1 td=16u
meas tran p1eb_r when v(p1eb)=$&vhalf rise=1 td=16u
meas tran p1_f when v(p1)=$&vhalf fall=1 td=16u
meas tran p1b_r when v(p1b)=$&vhalf rise=1 td=16u
meas tran p2_r when v(p2)=$&vhalf rise=1 td=16u
meas tran p2b_f when v(p2b)=$&vhalf fall=1 td=16u
meas tran drv_f when v(drv)=$&vhalf fall=1 td=16u
meas tran drvb_r when v(drvb)=$&vhalf rise=1 td=16u

* time the edges after CLK rises at 22 us
meas tran p2_f when v(p2)=$&vhalf fall=1 td=21u
meas tran p2b_r when v(p2b)=$&vhalf rise=1 td=21u
meas tran p1_r when v(p1)=$&vhalf rise=1 td=21u
meas tran p1b_f when v(p1b)=$&vhalf fall=1 td=21u
meas tran p1e_r when v(p1e)=$&vhalf rise=1 td=21u
meas tran p1eb_f when v(p1eb)=$&vhalf fall=1 td=21u
meas tran drv_r when v(drv)=$&vhalf rise=1 td=21u
meas tran drvb_f when v(drvb)=$&vhalf fall=1 td=21u

* time the 10 to 90 percent edges of P1 and P1E
meas tran p1e_fall_a when v(p1e)=$&vhigh fall=1 td=16u
meas tran p1e_fall_b when v(p1e)=$&vlow fall=1 td=16u
meas tran p1e_rise_a when v(p1e)=$&vlow rise=1 td=21u
meas tran p1e_rise_b when v(p1e)=$&vhigh rise=1 td=21u
meas tran p1_fall_a when v(p1)=$&vhigh fall=1 td=16u
meas tran p1_fall_b when v(p1)=$&vlow fall=1 td=16u
meas tran p1_rise_a when v(p1)=$&vlow rise=1 td=21u
meas tran p1_rise_b when v(p1)=$&vhigh rise=1 td=21u

* average the supply current over one whole period
meas tran idd_avg avg i(vsup) from=12.5u to=22.5u

* read the S_X drop at the end of the run
meas tran sx_a_v find v(vcm) at=22.9u
meas tran sx_b_v find v(sx_b) at=22.9u

* order the P1 and P1E edges
* The gaps use the P1 or P1E edge nearest to P2. DRV's rise is timed from the
* later of the P1 and P1E rises, when both S_X and S_AZ have closed.
let p1_low = p1_f
if p1e_f gt p1_f
  let p1_low = p1e_f
end
let p1_first = p1_r
let p1_high = p1e_r
if p1e_r lt p1_r
  let p1_first = p1e_r
  let p1_high = p1_r
end

* compare each phase with its complement
let skew0 = abs(p1_f - p1b_r)
let skew1 = abs(p1_r - p1b_f)
let skew2 = abs(p1e_f - p1eb_r)
let skew3 = abs(p1e_r - p1eb_f)
let skew4 = abs(p2_r - p2b_f)
let skew5 = abs(p2_f - p2b_r)
let skew6 = abs(drv_f - drvb_r)
let skew7 = abs(drv_r - drvb_f)
compose skews values $&skew0 $&skew1 $&skew2 $&skew3 $&skew4 $&skew5 $&skew6 $&skew7
let edge_p1e_fall = p1e_fall_b - p1e_fall_a
let edge_p1e_rise = p1e_rise_b - p1e_rise_a
let edge_p1_fall = p1_fall_b - p1_fall_a
let edge_p1_rise = p1_rise_b - p1_rise_a
compose edges values $&edge_p1e_fall $&edge_p1e_rise $&edge_p1_fall $&edge_p1_rise

* report in ns and uA
let gap_p1_p2_ns = (p2_r - p1_low) * 1e9
let gap_p2_p1_ns = (p1_first - p2_f) * 1e9
let early_p1e_ns = (p1_f - p1e_f) * 1e9
let drv_delay_ns = (drv_f - p2_r) * 1e9
let drv_after_p1_ns = (drv_r - p1_high) * 1e9
let skew_max_ns = vecmax(skews) * 1e9
let edge_max_ns = vecmax(edges) * 1e9
let idd_ua = -idd_avg * 1e6
echo "gap_p1_p2_ns = $&gap_p1_p2_ns"
echo "gap_p2_p1_ns = $&gap_p2_p1_ns"
echo "early_p1e_ns = $&early_p1e_ns"
echo "drv_delay_ns = $&drv_delay_ns"
echo "drv_after_p1_ns = $&drv_after_p1_ns"
echo "skew_max_ns = $&skew_max_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "idd_ua = $&idd_ua"

* compare the P1E lead with the sense time constant
let r_sx_ohm = (sx_a_v - sx_b_v)/10e-6
let c_sense_pf = c_sense_f*1e12
let tau_sense_ns = r_sx_ohm*c_sense_f*1e9
let gap_ratio = early_p1e_ns/tau_sense_ns
echo "r_sx_ohm = $&r_sx_ohm"
echo "c_sense_pf = $&c_sense_pf"
echo "tau_sense_ns = $&tau_sense_ns"
echo "gap_ratio = $&gap_ratio"
.endc
.end
