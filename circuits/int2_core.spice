* nestle-sigma integrator 2: unity-gain reset integrator, both halves
* Integrator 1's network at a quarter of its capacitance, on opposite phases.
.subckt int2_half VDD VSS VBP VICM VREF T AMP O OX X PHR PHI RSTI DACB
XOP VDD VSS VBP VICM X AMP int2_opamp

* integrating capacitor, 1 pF
XCI B O sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* node B switch
XSB B PHI X VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSBR B RSTI X VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset switch
XSA O PHR X VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSAR O RSTI X VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sampling capacitor, 0.5 pF
XCS X T sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* DAC, 0.125 pF
XCD X DP sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XDP DP DACB VREF VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN DP DACB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* level shift, 0.086 pF
XCL X LP sky130_fd_pr__cap_mim_m3_1 w=6.39 l=6.39
XLP LP PHI VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN LP PHI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* common-mode feedback, 0.3 pF to each output
* At 0.15 pF the common mode recovered by only 0.8 a cycle after start-up.
XCMO X O sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCMX X OX sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* wire load estimates
* Bottom plates of Ci, Ccm and Cs sit on O, OX and T, at about 10%.
CWO O VSS 145f
CWOX OX VSS 35f
CWT T VSS 55f
CWDP DP VSS 18f
CWLP LP VSS 8f
CWX X VSS 15f
CWB B VSS 8f
.ends int2_half

.subckt int2_core VDD VSS VBP VICM VREF O1P O1N AP AN O2P O2N PH1 PH2 RSTI DAC2PB DAC2NB
XHP VDD VSS VBP VICM VREF O1P AP O2P O2N XP PH2 PH1 RSTI DAC2PB int2_half
XHN VDD VSS VBP VICM VREF O1N AN O2N O2P XN PH2 PH1 RSTI DAC2NB int2_half
.ends int2_core
