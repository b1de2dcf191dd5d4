* nestle-sigma integrator 1 opamp, one half
.subckt int1_opamp VDD VSS VBP INP INM OUT

* tail, 56 uA
XM5 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=112 l=1 nf=14 ad=16.24 as=17.4 pd=120.06 ps=129.92

* input pair
* L = 1.5 for gain at ff, 70 C, where the input pair has the least Vds.
* About 0.37 mS at 27 uA (gm/Id 13.4), so 37 MHz with 1.6 pF.
* 16 fingers of 7.5 um, drawn as two 8-finger units each in an ABBA row.
XM1 D1 INM TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=120 l=1.5 nf=16 ad=17.4 as=19.58 pd=129.28 ps=145.44
XM2 D2 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=120 l=1.5 nf=16 ad=17.4 as=19.58 pd=129.28 ps=145.44

* mirror load
* Wide lvt devices sit near 0.5 V, which leaves the input pair 0.26 V of Vds at
* ff, 70 C, where the tail node is lowest.
XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=6.96 pd=44.64 ps=53.16
XM4 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=6.96 pd=44.64 ps=53.16

* second stage, 90 uA
* Sized for the unity-gain reset phase, where the output carries about 3.6 pF
* through the reset switch. M6 is 3.75 x M4 at equal length, near the mirror's
* current density. M7 at L = 2 for gain.
XM6 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=150 l=1 nf=30 ad=21.75 as=23.2 pd=167.4 ps=178.98
XM7 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=420 l=2 nf=42 ad=60.9 as=62.35 pd=443.2 ps=457.7

* Miller compensation, 1.6 pF
* Rz near 3 kOhm puts the zero in the left half plane, near the output pole of
* the reset phase. At 2.2 kOhm the reset phase keeps 53 degrees at ff, 70 C.
* The generator's 1.41 um poly at l = 11.5 gives 2.91 kOhm at tt, within 0.2% of the
* 1 um by 8 um resistor it replaces (2.92 kOhm), both read with ngspice .op.
XRZ D2 Z VSS sky130_fd_pr__res_high_po_1p41 l=11.5
XCC Z OUT sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13

.ends int1_opamp
