* nestle-sigma sampler amplifier, one half
.subckt sampler_opamp VDD VSS VBP INP INM OUT

* tail, 80 uA
XM5 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=20 ad=23.2 as=24.36 pd=171.6 ps=184.4

* input pair
* Area sets the untrimmed offset, which reaches the input once (R2 / R1), and the
* summing-node pole sets the upper limit: 192 um2 a device, about 1.4 mV (1 sigma),
* puts near 1.1 pF against R1 || R2 = 10 kOhm.
XM1 D1 INM TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=192 l=1 nf=24 ad=27.84 as=29.58 pd=204.64 ps=217.64
XM2 D2 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=192 l=1 nf=24 ad=27.84 as=29.58 pd=204.64 ps=217.64

* mirror load, degenerated
* 0.05 V across each source resistor (gm R near 1.4) leaves the mirror's mismatch and
* noise about 0.4 of an undegenerated one's, and D1 low enough for the pair at ff, 70 C.
XM3 D1 D1 S3 VSS sky130_fd_pr__nfet_01v8_lvt w=56 l=1 nf=7 ad=8.12 as=9.28 pd=61.48 ps=70.22
XM4 D2 D1 S4 VSS sky130_fd_pr__nfet_01v8_lvt w=56 l=1 nf=7 ad=8.12 as=9.28 pd=61.48 ps=70.22
XRS3 S3 VSS VSS sky130_fd_pr__res_high_po w=4 l=15.5
XRS4 S4 VSS VSS sky130_fd_pr__res_high_po w=4 l=15.5

* second stage, 80 uA
* It sources R2's current and Cs1's and Cc's charging current on a rising step.
* M6 at 1.75 times the loads' current density in squares, so that its gate sits
* near D1 over the loads' 0.05 V of degeneration and the pair has little
* systematic offset. L = 1.5 for gain at ff, 70 C.
XM6 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=1.5 nf=12 ad=13.92 as=15.66 pd=102.32 ps=115.32
XM7 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=376 l=2 nf=47 ad=54.52 as=55.68 pd=403.26 ps=416.00

* Miller compensation, 2.2 pF in two units
* The larger capacitor narrows the noise bandwidth of the tracked sample.
XRZ D2 Z VSS sky130_fd_pr__res_high_po w=1 l=7
XCC1 Z OUT sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
XCC2 Z OUT sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3

* wire load estimates
* The Miller capacitor's bottom plate (about 10%) sits on OUT.
CWOUT OUT VSS 150f
CWD2 D2 VSS 5f
CWZ Z VSS 3f
CWTAIL TAIL VSS 12f
CWS3 S3 VSS 3f
CWS4 S4 VSS 3f
.ends sampler_opamp
