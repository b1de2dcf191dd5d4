* nestle-sigma integrator 2 opamp, one half
* Integrator 1's opamp at about a third of its current. Its noise and settling
* are shaped by the loop, so only gain and phase margin set the sizes.
.subckt int2_opamp VDD VSS VBP INP INM OUT

* tail, 20 uA
XM5 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=5 ad=5.8 as=6.96 pd=42.9 ps=51.48

* input pair
XM1 D1 INM TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
XM2 D2 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9

* mirror load
XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XM4 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32

* second stage, about 26 uA
XM6 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=6 ad=6.96 as=8.12 pd=52.74 ps=61.48
XM7 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=15 ad=17.4 as=18.56 pd=128.7 ps=137.28

* Miller compensation, 0.75 pF
* 0.75 pF keeps the reset-phase margin with the doubled common-mode capacitors on the output.
XRZ D2 Z VSS sky130_fd_pr__res_high_po w=1 l=17
XCC Z OUT sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2

* wire load estimates
* The Miller capacitor's bottom plate (about 10%) sits on OUT.
CWOUT OUT VSS 85f
CWD2 D2 VSS 3f
CWZ Z VSS 2f
CWTAIL TAIL VSS 4f
.ends int2_opamp
