* Small integrator netlist for the noise bench's capacitance walk
.subckt toy_opamp VDD INP INM OUT
XM1 D1 INM TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1 as=1 pd=6 ps=6
XM2 D2 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1 as=1 pd=6 ps=6
.ends toy_opamp

.subckt toy_half VDD T O OX X PHI
XOP VDD VICM X O toy_opamp
XCI B O sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XSB B PHI X 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
XCS1 X T sky130_fd_pr__cap_mim_m3_1 w=10
+ l=10
XCD X DP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCMX X OX sky130_fd_pr__cap_mim_m3_1 w=6 l=6
CWX X 0 20f
.ends toy_half

.subckt toy_core VDD TP TN O1P O1N PHI
XHP VDD TP O1P O1N XP PHI toy_half
XHN VDD TN O1N O1P XN PHI toy_half
.ends toy_core

xint1 vdd tp tn o1p o1n phi toy_core
