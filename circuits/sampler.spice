* nestle-sigma input sampler: inverting track-and-reset stage
.subckt sampler_half VDD VSS VBP VICM IN AMP T PH2
XOP VDD VSS VBP VICM S AMP sampler_opamp

* input and feedback resistors
* R2 is drawn 0.95% longer than R1 + the 100 Ohm source. The amplifier's
* loaded gain is near 450 over the +/-0.2 V swing and the noise gain 3.3, which
* costs 0.7% to 1.1% of charge gain, and the longer R2 returns it.
* About 240 um2 each keeps the ratio within 0.15% (1 sigma).
XR1 IN S VSS sky130_fd_pr__res_high_po w=2 l=121.4
XR2 S T VSS sky130_fd_pr__res_high_po w=2 l=123.18

* sink resistor
* 7/9 of R1 + source lifts the tracked common mode to 0.45 V (0.35 V x 9/7).
XRK S VSS VSS sky130_fd_pr__res_high_po w=2 l=94.2

* reset switch
* 33 Ohm at tt and 50 Ohm at ss, 0 C, 1.3 V, below 0.5% of R2. Both ends sit
* near VICM in reset, so a single nfet_01v8_lvt conducts at every corner.
XSR T PH2 S VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=7.83 pd=55.5 ps=62.6

* wire load estimates
* T runs to integrator 1's sampling capacitors.
CWS S VSS 20f
CWT T VSS 30f
CWIN IN VSS 15f
.ends sampler_half

.subckt sampler VDD VSS VBP VICM INP INN AP AN TP TN PH2
XHP VDD VSS VBP VICM INP AP TP PH2 sampler_half
XHN VDD VSS VBP VICM INN AN TN PH2 sampler_half
.ends sampler
