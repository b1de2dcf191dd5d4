* Integrator half with its common-mode capacitors behind switches, for the island walk
.subckt toy_half VDD VSS VICM VREF T O OX X PHR PHI PHIB RSTI DACB

* integrating capacitor and node B switches
CI B O 4p
CWB B VSS 8f
XSB B PHI X VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XSBR B RSTI X VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset switch
XSA O PHR X VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* sampling, DAC and level-shift capacitors
CS1 X T 1p
CD X DP 0.5p
XDP DP DACB VREF VREF sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDN DP DACB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CL X LP 0.27p
XLN LP PHI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWX X VSS 20f
CXB X B 3f

* common-mode capacitors on M
* M joins X through a transmission gate while integrating and sits at VICM in reset.
CMO M O 1.2p
CMX M OX 1.2p
CWM M VSS 10f
XMN M PHI X VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP M PHIB X VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR M PHR VICM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends toy_half

.subckt toy_core VDD VSS VICM VREF TP TN O1P O1N PH1 PH2 PH2B RSTI DACPB DACNB
XHP VDD VSS VICM VREF TP O1P O1N XP PH1 PH2 PH2B RSTI DACPB toy_half
XHN VDD VSS VICM VREF TN O1N O1P XN PH1 PH2 PH2B RSTI DACNB toy_half
.ends toy_core

xint1 vdd 0 vicm vref tp tn o1p o1n ph1 ph2 ph2b rsti dacb dacb toy_core
