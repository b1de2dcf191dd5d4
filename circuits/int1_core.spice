* nestle-sigma integrator 1: unity-gain reset integrator, both halves
.subckt int1_half VDD VSS VBP VICM VREF T AMP O OX X PHR PHI RSTI DACB
XOP VDD VSS VBP VICM X AMP int1_opamp

* integrating capacitor, 4 pF in 8 units
* Its top plate B is cut from X in reset and sits at 2 VICM - O, so it must
* face X and not the output. Ci1, Cs1 and Cdac1 share one 0.5 pF unit
* (15.62 um a side) so that their ratios, which set a1 and b1, follow the array.
XCI1 B O sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCI2 B O sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCI3 B O sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCI4 B O sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCI5 B O sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCI6 B O sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCI7 B O sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCI8 B O sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62

* node B switch
* Inside the integrating loop, about 300 Ohm at ss, 0 C, 1.3 V (a zero near 130 MHz).
XSB B PHI X VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XSBR B RSTI X VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset switch
XSA O PHR X VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XSAR O RSTI X VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sampling capacitor, 1 pF in 2 units
XCS1 X T sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCS2 X T sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62

* DAC, 0.5 pF, one unit
* Bottom plate to VREF while DACB is low (decision applied), else to VSS.
XCD X DP sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XDP DP DACB VREF VREF sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDN DP DACB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level shift, 0.27 pF
* Falls from VREF to VSS as integration starts. With the sampler's 0.1 V
* step and the DAC's common-mode charge, this leaves the outputs at 0.45 V.
XCL X LP sky130_fd_pr__cap_mim_m3_1 w=11.47 l=11.47
XLP LP PHI VREF VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN LP PHI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode feedback, 0.6 pF to each output
* The two differential charges cancel, the common-mode ones pull both outputs
* toward 2 VICM each cycle (0.77 of the error left).
XCMO X O sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
XCMX X OX sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17

.ends int1_half

.subckt int1_core VDD VSS VBP VICM VREF TP TN AP AN O1P O1N PH1 PH2 RSTI DAC1PB DAC1NB
XHP VDD VSS VBP VICM VREF TP AP O1P O1N XP PH1 PH2 RSTI DAC1PB int1_half
XHN VDD VSS VBP VICM VREF TN AN O1N O1P XN PH1 PH2 RSTI DAC1NB int1_half
.ends int1_core
