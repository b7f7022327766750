v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CDS charge-difference integrator core (typed by cells/gen_core.py)} -400 -700 0 0 0.4 0.4 {}
C {ota.sym} 0 -400 0 0 {name=xota}
C {lab_pin.sym} -80 -460 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -80 -440 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -80 -420 0 0 {name=l3 lab=VCM}
C {lab_pin.sym} -80 -400 0 0 {name=l4 lab=N}
C {lab_pin.sym} -80 -380 0 0 {name=l5 lab=OUT}
C {lab_pin.sym} -80 -360 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} -80 -340 0 0 {name=l7 lab=VBN}
T {offset stored on Cos in series with INN} 60 -420 0 0 0.2 0.2 {}
C {tgate.sym} 600 -400 0 0 {name=xsx}
C {lab_pin.sym} 560 -400 0 0 {name=l8 lab=SENSE}
C {lab_pin.sym} 640 -400 0 1 {name=l9 lab=VCM}
C {lab_pin.sym} 600 -440 0 1 {name=l10 lab=P1}
C {lab_pin.sym} 600 -360 0 1 {name=l11 lab=P1B}
C {lab_pin.sym} 570 -440 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 630 -440 0 1 {name=l13 lab=VSS}
T {S_X, sense node to VCM in reset} 660 -420 0 0 0.2 0.2 {}
C {tgate.sym} 600 -250 0 0 {name=xsp}
C {lab_pin.sym} 560 -250 0 0 {name=l14 lab=P}
C {lab_pin.sym} 640 -250 0 1 {name=l15 lab=VCM}
C {lab_pin.sym} 600 -290 0 1 {name=l16 lab=P1}
C {lab_pin.sym} 600 -210 0 1 {name=l17 lab=P1B}
C {lab_pin.sym} 570 -290 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 630 -290 0 1 {name=l19 lab=VSS}
T {S_P, empties Cf in reset} 660 -270 0 0 0.2 0.2 {}
C {tgate_lvt.sym} 600 -100 0 0 {name=xsfb}
C {lab_pin.sym} 560 -100 0 0 {name=l20 lab=P}
C {lab_pin.sym} 640 -100 0 1 {name=l21 lab=OUT}
C {lab_pin.sym} 600 -140 0 1 {name=l22 lab=P2}
C {lab_pin.sym} 600 -60 0 1 {name=l23 lab=P2B}
C {lab_pin.sym} 570 -140 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 630 -140 0 1 {name=l25 lab=VSS}
T {S_FB, LVT for 0.15 V to 1.15 V} 660 -120 0 0 0.2 0.2 {}
C {tgate.sym} 1100 -400 0 0 {name=xaz1a}
C {lab_pin.sym} 1060 -400 0 0 {name=l26 lab=N}
C {lab_pin.sym} 1140 -400 0 1 {name=l27 lab=AZM}
C {lab_pin.sym} 1100 -440 0 1 {name=l28 lab=P1E}
C {lab_pin.sym} 1100 -360 0 1 {name=l29 lab=P1EB}
C {lab_pin.sym} 1070 -440 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1130 -440 0 1 {name=l31 lab=VSS}
T {S_AZ inner leg, 4 in parallel for the reset-loop pole} 1160 -420 0 0 0.2 0.2 {}
C {tgate.sym} 1100 -250 0 0 {name=xaz2a}
C {lab_pin.sym} 1060 -250 0 0 {name=l32 lab=AZM}
C {lab_pin.sym} 1140 -250 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 1100 -290 0 1 {name=l34 lab=P1E}
C {lab_pin.sym} 1100 -210 0 1 {name=l35 lab=P1EB}
C {lab_pin.sym} 1070 -290 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 1130 -290 0 1 {name=l37 lab=VSS}
T {S_AZ outer leg} 1160 -270 0 0 0.2 0.2 {}
C {tgate.sym} 1300 -400 0 0 {name=xaz1b}
C {lab_pin.sym} 1260 -400 0 0 {name=l38 lab=N}
C {lab_pin.sym} 1340 -400 0 1 {name=l39 lab=AZM}
C {lab_pin.sym} 1300 -440 0 1 {name=l40 lab=P1E}
C {lab_pin.sym} 1300 -360 0 1 {name=l41 lab=P1EB}
C {lab_pin.sym} 1270 -440 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1330 -440 0 1 {name=l43 lab=VSS}
C {tgate.sym} 1300 -250 0 0 {name=xaz2b}
C {lab_pin.sym} 1260 -250 0 0 {name=l44 lab=AZM}
C {lab_pin.sym} 1340 -250 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 1300 -290 0 1 {name=l46 lab=P1E}
C {lab_pin.sym} 1300 -210 0 1 {name=l47 lab=P1EB}
C {lab_pin.sym} 1270 -290 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 1330 -290 0 1 {name=l49 lab=VSS}
C {tgate.sym} 1500 -400 0 0 {name=xaz1c}
C {lab_pin.sym} 1460 -400 0 0 {name=l50 lab=N}
C {lab_pin.sym} 1540 -400 0 1 {name=l51 lab=AZM}
C {lab_pin.sym} 1500 -440 0 1 {name=l52 lab=P1E}
C {lab_pin.sym} 1500 -360 0 1 {name=l53 lab=P1EB}
C {lab_pin.sym} 1470 -440 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1530 -440 0 1 {name=l55 lab=VSS}
C {tgate.sym} 1500 -250 0 0 {name=xaz2c}
C {lab_pin.sym} 1460 -250 0 0 {name=l56 lab=AZM}
C {lab_pin.sym} 1540 -250 0 1 {name=l57 lab=OUT}
C {lab_pin.sym} 1500 -290 0 1 {name=l58 lab=P1E}
C {lab_pin.sym} 1500 -210 0 1 {name=l59 lab=P1EB}
C {lab_pin.sym} 1470 -290 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 1530 -290 0 1 {name=l61 lab=VSS}
C {tgate.sym} 1700 -400 0 0 {name=xaz1d}
C {lab_pin.sym} 1660 -400 0 0 {name=l62 lab=N}
C {lab_pin.sym} 1740 -400 0 1 {name=l63 lab=AZM}
C {lab_pin.sym} 1700 -440 0 1 {name=l64 lab=P1E}
C {lab_pin.sym} 1700 -360 0 1 {name=l65 lab=P1EB}
C {lab_pin.sym} 1670 -440 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1730 -440 0 1 {name=l67 lab=VSS}
C {tgate.sym} 1700 -250 0 0 {name=xaz2d}
C {lab_pin.sym} 1660 -250 0 0 {name=l68 lab=AZM}
C {lab_pin.sym} 1740 -250 0 1 {name=l69 lab=OUT}
C {lab_pin.sym} 1700 -290 0 1 {name=l70 lab=P1E}
C {lab_pin.sym} 1700 -210 0 1 {name=l71 lab=P1EB}
C {lab_pin.sym} 1670 -290 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 1730 -290 0 1 {name=l73 lab=VSS}
C {tgate.sym} 1100 -100 0 0 {name=xazs}
C {lab_pin.sym} 1060 -100 0 0 {name=l74 lab=AZM}
C {lab_pin.sym} 1140 -100 0 1 {name=l75 lab=VCM}
C {lab_pin.sym} 1100 -140 0 1 {name=l76 lab=P1EB}
C {lab_pin.sym} 1100 -60 0 1 {name=l77 lab=P1E}
C {lab_pin.sym} 1070 -140 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 1130 -140 0 1 {name=l79 lab=VSS}
T {T-switch shunt, holds AZM at VCM so N sees no leakage} 1160 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=Cos1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 1 {name=l80 lab=N}
C {lab_pin.sym} 0 130 0 1 {name=l81 lab=SENSE}
T {Cos 25 pF for kT/C at S_AZ} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 100 0 0 {name=Cos2 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 70 0 1 {name=l82 lab=N}
C {lab_pin.sym} 150 130 0 1 {name=l83 lab=SENSE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 100 0 0 {name=Cos3 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 70 0 1 {name=l84 lab=N}
C {lab_pin.sym} 300 130 0 1 {name=l85 lab=SENSE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 100 0 0 {name=Cos4 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 70 0 1 {name=l86 lab=N}
C {lab_pin.sym} 450 130 0 1 {name=l87 lab=SENSE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=Cos5 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=l88 lab=N}
C {lab_pin.sym} 600 130 0 1 {name=l89 lab=SENSE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 100 0 0 {name=Cos6 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 70 0 1 {name=l90 lab=N}
C {lab_pin.sym} 750 130 0 1 {name=l91 lab=SENSE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 100 0 0 {name=Cos7 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l92 lab=N}
C {lab_pin.sym} 900 130 0 1 {name=l93 lab=SENSE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 100 0 0 {name=Cos8 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 70 0 1 {name=l94 lab=N}
C {lab_pin.sym} 1050 130 0 1 {name=l95 lab=SENSE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 100 0 0 {name=Cos9 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 70 0 1 {name=l96 lab=N}
C {lab_pin.sym} 1200 130 0 1 {name=l97 lab=SENSE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 100 0 0 {name=Cos10 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1350 70 0 1 {name=l98 lab=N}
C {lab_pin.sym} 1350 130 0 1 {name=l99 lab=SENSE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 100 0 0 {name=Cos11 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 70 0 1 {name=l100 lab=N}
C {lab_pin.sym} 1500 130 0 1 {name=l101 lab=SENSE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 100 0 0 {name=Cos12 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1650 70 0 1 {name=l102 lab=N}
C {lab_pin.sym} 1650 130 0 1 {name=l103 lab=SENSE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 100 0 0 {name=Cos13 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 70 0 1 {name=l104 lab=N}
C {lab_pin.sym} 1800 130 0 1 {name=l105 lab=SENSE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 250 0 0 {name=Cos14 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 220 0 1 {name=l106 lab=N}
C {lab_pin.sym} 0 280 0 1 {name=l107 lab=SENSE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 250 0 0 {name=Cos15 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 220 0 1 {name=l108 lab=N}
C {lab_pin.sym} 150 280 0 1 {name=l109 lab=SENSE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 250 0 0 {name=Cos16 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 220 0 1 {name=l110 lab=N}
C {lab_pin.sym} 300 280 0 1 {name=l111 lab=SENSE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 250 0 0 {name=Cos17 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 220 0 1 {name=l112 lab=N}
C {lab_pin.sym} 450 280 0 1 {name=l113 lab=SENSE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 250 0 0 {name=Cos18 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 220 0 1 {name=l114 lab=N}
C {lab_pin.sym} 600 280 0 1 {name=l115 lab=SENSE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 250 0 0 {name=Cos19 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 220 0 1 {name=l116 lab=N}
C {lab_pin.sym} 750 280 0 1 {name=l117 lab=SENSE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 250 0 0 {name=Cos20 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 220 0 1 {name=l118 lab=N}
C {lab_pin.sym} 900 280 0 1 {name=l119 lab=SENSE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 250 0 0 {name=Cos21 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 220 0 1 {name=l120 lab=N}
C {lab_pin.sym} 1050 280 0 1 {name=l121 lab=SENSE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 250 0 0 {name=Cos22 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 220 0 1 {name=l122 lab=N}
C {lab_pin.sym} 1200 280 0 1 {name=l123 lab=SENSE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 250 0 0 {name=Cos23 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1350 220 0 1 {name=l124 lab=N}
C {lab_pin.sym} 1350 280 0 1 {name=l125 lab=SENSE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 250 0 0 {name=Cos24 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 220 0 1 {name=l126 lab=N}
C {lab_pin.sym} 1500 280 0 1 {name=l127 lab=SENSE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 250 0 0 {name=Cos25 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1650 220 0 1 {name=l128 lab=N}
C {lab_pin.sym} 1650 280 0 1 {name=l129 lab=SENSE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=Cf1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 1 {name=l130 lab=SENSE}
C {lab_pin.sym} 0 530 0 1 {name=l131 lab=P}
T {Cf 5 pF, sets VP/Cf gain} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 500 0 0 {name=Cf2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 470 0 1 {name=l132 lab=SENSE}
C {lab_pin.sym} 150 530 0 1 {name=l133 lab=P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 500 0 0 {name=Cf3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 470 0 1 {name=l134 lab=SENSE}
C {lab_pin.sym} 300 530 0 1 {name=l135 lab=P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 500 0 0 {name=Cf4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 470 0 1 {name=l136 lab=SENSE}
C {lab_pin.sym} 450 530 0 1 {name=l137 lab=P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=Cf5 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 1 {name=l138 lab=SENSE}
C {lab_pin.sym} 600 530 0 1 {name=l139 lab=P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 500 0 0 {name=Cf6 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 470 0 1 {name=l140 lab=SENSE}
C {lab_pin.sym} 750 530 0 1 {name=l141 lab=P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 500 0 0 {name=Cf7 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 470 0 1 {name=l142 lab=SENSE}
C {lab_pin.sym} 900 530 0 1 {name=l143 lab=P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 500 0 0 {name=Cf8 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 470 0 1 {name=l144 lab=SENSE}
C {lab_pin.sym} 1050 530 0 1 {name=l145 lab=P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 500 0 0 {name=Cf9 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 1 {name=l146 lab=SENSE}
C {lab_pin.sym} 1200 530 0 1 {name=l147 lab=P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 500 0 0 {name=Cf10 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1350 470 0 1 {name=l148 lab=SENSE}
C {lab_pin.sym} 1350 530 0 1 {name=l149 lab=P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 650 0 0 {name=Cf11 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 620 0 1 {name=l150 lab=SENSE}
C {lab_pin.sym} 0 680 0 1 {name=l151 lab=P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 650 0 0 {name=Cf12 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 620 0 1 {name=l152 lab=SENSE}
C {lab_pin.sym} 150 680 0 1 {name=l153 lab=P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 650 0 0 {name=Cf13 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 620 0 1 {name=l154 lab=SENSE}
C {lab_pin.sym} 300 680 0 1 {name=l155 lab=P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 650 0 0 {name=Cf14 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 620 0 1 {name=l156 lab=SENSE}
C {lab_pin.sym} 450 680 0 1 {name=l157 lab=P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 650 0 0 {name=Cf15 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 620 0 1 {name=l158 lab=SENSE}
C {lab_pin.sym} 600 680 0 1 {name=l159 lab=P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 650 0 0 {name=Cf16 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 620 0 1 {name=l160 lab=SENSE}
C {lab_pin.sym} 750 680 0 1 {name=l161 lab=P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 650 0 0 {name=Cf17 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 620 0 1 {name=l162 lab=SENSE}
C {lab_pin.sym} 900 680 0 1 {name=l163 lab=P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 650 0 0 {name=Cf18 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 620 0 1 {name=l164 lab=SENSE}
C {lab_pin.sym} 1050 680 0 1 {name=l165 lab=P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 650 0 0 {name=Cf19 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 620 0 1 {name=l166 lab=SENSE}
C {lab_pin.sym} 1200 680 0 1 {name=l167 lab=P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 650 0 0 {name=Cf20 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1350 620 0 1 {name=l168 lab=SENSE}
C {lab_pin.sym} 1350 680 0 1 {name=l169 lab=P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=Cref1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l170 lab=SENSE}
C {lab_pin.sym} 0 930 0 1 {name=l171 lab=REFD}
T {Cref 5 pF, nulls the die's base} 60 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 900 0 0 {name=Cref2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 870 0 1 {name=l172 lab=SENSE}
C {lab_pin.sym} 150 930 0 1 {name=l173 lab=REFD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 900 0 0 {name=Cref3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 870 0 1 {name=l174 lab=SENSE}
C {lab_pin.sym} 300 930 0 1 {name=l175 lab=REFD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 900 0 0 {name=Cref4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 870 0 1 {name=l176 lab=SENSE}
C {lab_pin.sym} 450 930 0 1 {name=l177 lab=REFD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 900 0 0 {name=Cref5 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 1 {name=l178 lab=SENSE}
C {lab_pin.sym} 600 930 0 1 {name=l179 lab=REFD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 900 0 0 {name=Cref6 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 870 0 1 {name=l180 lab=SENSE}
C {lab_pin.sym} 750 930 0 1 {name=l181 lab=REFD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 900 0 0 {name=Cref7 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 870 0 1 {name=l182 lab=SENSE}
C {lab_pin.sym} 900 930 0 1 {name=l183 lab=REFD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 900 0 0 {name=Cref8 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 870 0 1 {name=l184 lab=SENSE}
C {lab_pin.sym} 1050 930 0 1 {name=l185 lab=REFD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=Cref9 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 1 {name=l186 lab=SENSE}
C {lab_pin.sym} 1200 930 0 1 {name=l187 lab=REFD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 900 0 0 {name=Cref10 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1350 870 0 1 {name=l188 lab=SENSE}
C {lab_pin.sym} 1350 930 0 1 {name=l189 lab=REFD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1050 0 0 {name=Cref11 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1020 0 1 {name=l190 lab=SENSE}
C {lab_pin.sym} 0 1080 0 1 {name=l191 lab=REFD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 1050 0 0 {name=Cref12 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 1020 0 1 {name=l192 lab=SENSE}
C {lab_pin.sym} 150 1080 0 1 {name=l193 lab=REFD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1050 0 0 {name=Cref13 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1020 0 1 {name=l194 lab=SENSE}
C {lab_pin.sym} 300 1080 0 1 {name=l195 lab=REFD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 1050 0 0 {name=Cref14 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 1020 0 1 {name=l196 lab=SENSE}
C {lab_pin.sym} 450 1080 0 1 {name=l197 lab=REFD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1050 0 0 {name=Cref15 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1020 0 1 {name=l198 lab=SENSE}
C {lab_pin.sym} 600 1080 0 1 {name=l199 lab=REFD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 1050 0 0 {name=Cref16 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 1020 0 1 {name=l200 lab=SENSE}
C {lab_pin.sym} 750 1080 0 1 {name=l201 lab=REFD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1050 0 0 {name=Cref17 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1020 0 1 {name=l202 lab=SENSE}
C {lab_pin.sym} 900 1080 0 1 {name=l203 lab=REFD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 1050 0 0 {name=Cref18 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 1020 0 1 {name=l204 lab=SENSE}
C {lab_pin.sym} 1050 1080 0 1 {name=l205 lab=REFD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1050 0 0 {name=Cref19 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1020 0 1 {name=l206 lab=SENSE}
C {lab_pin.sym} 1200 1080 0 1 {name=l207 lab=REFD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 1050 0 0 {name=Cref20 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1350 1020 0 1 {name=l208 lab=SENSE}
C {lab_pin.sym} 1350 1080 0 1 {name=l209 lab=REFD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=Cd1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 0 1330 0 1 {name=l211 lab=VSS}
T {dummy ring units} 60 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 1300 0 0 {name=Cd2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 1270 0 1 {name=l212 lab=VSS}
C {lab_pin.sym} 150 1330 0 1 {name=l213 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1300 0 0 {name=Cd3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1270 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 300 1330 0 1 {name=l215 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 1300 0 0 {name=Cd4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 1270 0 1 {name=l216 lab=VSS}
C {lab_pin.sym} 450 1330 0 1 {name=l217 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1300 0 0 {name=Cd5 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1270 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 600 1330 0 1 {name=l219 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 1300 0 0 {name=Cd6 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 1270 0 1 {name=l220 lab=VSS}
C {lab_pin.sym} 750 1330 0 1 {name=l221 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1300 0 0 {name=Cd7 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1270 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 900 1330 0 1 {name=l223 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 1300 0 0 {name=Cd8 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 1270 0 1 {name=l224 lab=VSS}
C {lab_pin.sym} 1050 1330 0 1 {name=l225 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1300 0 0 {name=Cd9 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 1 {name=l226 lab=VSS}
C {lab_pin.sym} 1200 1330 0 1 {name=l227 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 1300 0 0 {name=Cd10 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1350 1270 0 1 {name=l228 lab=VSS}
C {lab_pin.sym} 1350 1330 0 1 {name=l229 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1450 0 0 {name=Cd11 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1420 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 0 1480 0 1 {name=l231 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 1450 0 0 {name=Cd12 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 1420 0 1 {name=l232 lab=VSS}
C {lab_pin.sym} 150 1480 0 1 {name=l233 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1450 0 0 {name=Cd13 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1420 0 1 {name=l234 lab=VSS}
C {lab_pin.sym} 300 1480 0 1 {name=l235 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 1450 0 0 {name=Cd14 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 1420 0 1 {name=l236 lab=VSS}
C {lab_pin.sym} 450 1480 0 1 {name=l237 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1450 0 0 {name=Cd15 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1420 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 600 1480 0 1 {name=l239 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 1450 0 0 {name=Cd16 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 1420 0 1 {name=l240 lab=VSS}
C {lab_pin.sym} 750 1480 0 1 {name=l241 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1450 0 0 {name=Cd17 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1420 0 1 {name=l242 lab=VSS}
C {lab_pin.sym} 900 1480 0 1 {name=l243 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 1450 0 0 {name=Cd18 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 1420 0 1 {name=l244 lab=VSS}
C {lab_pin.sym} 1050 1480 0 1 {name=l245 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1450 0 0 {name=Cd19 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1420 0 1 {name=l246 lab=VSS}
C {lab_pin.sym} 1200 1480 0 1 {name=l247 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 1450 0 0 {name=Cd20 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1350 1420 0 1 {name=l248 lab=VSS}
C {lab_pin.sym} 1350 1480 0 1 {name=l249 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=Cd21 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 1 {name=l250 lab=VSS}
C {lab_pin.sym} 0 1630 0 1 {name=l251 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 1600 0 0 {name=Cd22 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 1570 0 1 {name=l252 lab=VSS}
C {lab_pin.sym} 150 1630 0 1 {name=l253 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1600 0 0 {name=Cd23 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1570 0 1 {name=l254 lab=VSS}
C {lab_pin.sym} 300 1630 0 1 {name=l255 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 1600 0 0 {name=Cd24 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 1570 0 1 {name=l256 lab=VSS}
C {lab_pin.sym} 450 1630 0 1 {name=l257 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1600 0 0 {name=Cd25 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1570 0 1 {name=l258 lab=VSS}
C {lab_pin.sym} 600 1630 0 1 {name=l259 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 1600 0 0 {name=Cd26 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 1570 0 1 {name=l260 lab=VSS}
C {lab_pin.sym} 750 1630 0 1 {name=l261 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1600 0 0 {name=Cd27 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1570 0 1 {name=l262 lab=VSS}
C {lab_pin.sym} 900 1630 0 1 {name=l263 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 1600 0 0 {name=Cd28 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 1570 0 1 {name=l264 lab=VSS}
C {lab_pin.sym} 1050 1630 0 1 {name=l265 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1600 0 0 {name=Cd29 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 1 {name=l266 lab=VSS}
C {lab_pin.sym} 1200 1630 0 1 {name=l267 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 1600 0 0 {name=Cd30 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1350 1570 0 1 {name=l268 lab=VSS}
C {lab_pin.sym} 1350 1630 0 1 {name=l269 lab=VSS}
T {estimated wire loads (dropped once drawn)} 1700 100 0 0 0.3 0.3 {}
C {capa.sym} 1700 250 0 0 {name=Cw1 value=150f}
C {lab_pin.sym} 1700 220 0 1 {name=l270 lab=SENSE}
C {lab_pin.sym} 1700 280 0 1 {name=l271 lab=VSS}
C {capa.sym} 1820 250 0 0 {name=Cw2 value=60f}
C {lab_pin.sym} 1820 220 0 1 {name=l272 lab=N}
C {lab_pin.sym} 1820 280 0 1 {name=l273 lab=VSS}
C {capa.sym} 1940 250 0 0 {name=Cw3 value=40f}
C {lab_pin.sym} 1940 220 0 1 {name=l274 lab=P}
C {lab_pin.sym} 1940 280 0 1 {name=l275 lab=VSS}
C {capa.sym} 2060 250 0 0 {name=Cw4 value=80f}
C {lab_pin.sym} 2060 220 0 1 {name=l276 lab=OUT}
C {lab_pin.sym} 2060 280 0 1 {name=l277 lab=VSS}
C {capa.sym} 2180 250 0 0 {name=Cw5 value=20f}
C {lab_pin.sym} 2180 220 0 1 {name=l278 lab=AZM}
C {lab_pin.sym} 2180 280 0 1 {name=l279 lab=VSS}
C {capa.sym} 2300 250 0 0 {name=Cw6 value=60f}
C {lab_pin.sym} 2300 220 0 1 {name=l280 lab=REFD}
C {lab_pin.sym} 2300 280 0 1 {name=l281 lab=VSS}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=VCM}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=SENSE}
C {opin.sym} -400 -440 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=REFD}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=VBP}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=VBN}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=P1}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=P1B}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=P1E}
C {ipin.sym} -400 -160 0 0 {name=p12 lab=P1EB}
C {ipin.sym} -400 -120 0 0 {name=p13 lab=P2}
C {ipin.sym} -400 -80 0 0 {name=p14 lab=P2B}
