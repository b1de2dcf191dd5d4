* nestle-sigma sampler amplifier, one half
.subckt sampler_opamp VDD VSS VBP INP INM OUT

* tail, 80 uA
XM5 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=20 ad=23.2 as=24.36 pd=171.6 ps=184.4

* input pair
* Area sets the untrimmed offset, the summing-node pole sets the upper limit.
* 96 um2 a device keeps the gate near 0.5 pF against 6 kOhm at the summing node.
XM1 D1 INM TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=12 ad=13.92 as=15.66 pd=102.32 ps=115.32
XM2 D2 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=12 ad=13.92 as=15.66 pd=102.32 ps=115.32

* mirror load
XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=56 l=1 nf=7 ad=8.12 as=9.28 pd=61.48 ps=70.22
XM4 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=56 l=1 nf=7 ad=8.12 as=9.28 pd=61.48 ps=70.22

* second stage, 60 uA
XM6 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=84 l=1 nf=12 ad=12.18 as=13.92 pd=93.24 ps=106.56
XM7 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=280 l=2 nf=35 ad=40.6 as=41.76 pd=300.3 ps=313.04

* Miller compensation, 1.1 pF
XRZ D2 Z VSS sky130_fd_pr__res_high_po w=1 l=7
XCC Z OUT sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3

* wire load estimates
* The Miller capacitor's bottom plate (about 10%) sits on OUT.
CWOUT OUT VSS 125f
CWD2 D2 VSS 5f
CWZ Z VSS 3f
CWTAIL TAIL VSS 8f
.ends sampler_opamp
