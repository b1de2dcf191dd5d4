* nestle-sigma input sampler: inverting track-and-reset stage with current sinks
.subckt sampler_half VDD VSS VBP VICM IN AMP T PH2 KG
XOP VDD VSS VBP VICM S AMP sampler_opamp

* input and feedback resistors
* R2 is drawn 1.0% longer than R1: 0.5% for the 100 Ohm source, the rest for the
* amplifier's finite gain at a noise gain of 2 and the tail that CF leaves,
* centred over the corners (charge gain 0.997 to 1.003). The sink's level shift
* puts 0.35 V on R1 and 0.45 V of sink current through R2, so their mismatch
* reaches the input at that scale: about 970 um2 each holds it near 0.8 mV
* (1 sigma, 200 mismatch draws at tt).
XR1 IN S VSS sky130_fd_pr__res_high_po w=4 l=242.8
XR2 S T VSS sky130_fd_pr__res_high_po w=4 l=245.22

* feedback capacitor, 0.5 pF
* The input pair's gate (near 1.1 pF) against R1 || R2 puts a pole near 15 MHz
* at the summing node, at the loop's crossover. CF across R2 sets a zero on it
* (CF R2 near C_S R1 || R2), which damps the track's ringing into Cs1 at ff, 70 C.
XCF T S sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* current sink
* It draws 0.45 V / R1 (22.5 uA at tt), which lifts the tracked common mode to
* 0.45 V, as a resistor to ground did, but its high impedance keeps the noise
* gain of the amplifier at 2 instead of 3.3. 0.2 V across Rd makes the sink's
* current follow the resistors and not the device: 432 um2 and Rd near 8.9 kOhm
* hold its mismatch near 0.2%, 1 mV at the input. 0.15 V of Vds at S keeps it
* saturated in weak inversion at every corner.
XMK S KG SK VSS sky130_fd_pr__nfet_01v8_lvt w=108 l=4 nf=9 ad=15.66 as=17.4 pd=114.96 ps=131.92
XRD SK VSS VSS sky130_fd_pr__res_high_po w=4 l=109

* reset switch
* 33 Ohm at tt and 50 Ohm at ss, 0 C, 1.3 V, below 0.5% of R2. Both ends sit
* near VICM in reset, so a single nfet_01v8_lvt conducts at every corner.
XSR T PH2 S VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=7.83 pd=55.5 ps=62.6

* wire load estimates
* T runs to integrator 1's sampling capacitors.
CWS S VSS 25f
CWT T VSS 40f
CWIN IN VSS 15f
CWSK SK VSS 10f
.ends sampler_half

* sink bias
* A loop holds N at VICM across R_REF (3.5 times R1 in squares, so it follows the sheet),
* and a PMOS mirror copies VICM / R_REF (5 uA at tt) into a replica of the sinks
* at 2/9 of their width with about 4.5 times Rd. Each sink then draws 4.5 VICM / R_REF
* = 0.45 V / R1. The error amplifier's pair is degenerated, so that it slews its
* node D fast at start-up for the loop bandwidth it gives.
.subckt sampler_sink_bias VDD VSS VBP VICM KG
* split tail, 4 uA a side
XMT1 SA VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT2 SB VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRS SA SB VSS sky130_fd_pr__res_high_po w=1 l=250
* pair: N on the side of output D, VICM on the side of the mirror's diode
XMA D N SA SA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB E VICM SB SB sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML1 E E VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2 D E VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* loop compensation at D
XCD D VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* current stage: at the loads' current density, so that D sits at E and the
* pair has no systematic offset
XMN P D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMPD P P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPR N P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPK KG P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* reference resistor, 3.5 times R1 in squares, of the same poly
XRR1 N NR VSS sky130_fd_pr__res_high_po w=2 l=212.45
XRR2 NR VSS VSS sky130_fd_pr__res_high_po w=2 l=212.45
* replica sink: 2 of the sink's 9 fingers, 4.6 times its Rd in squares; the 2.9%
* over 4.5 centres the tracked level at 0.45 V at tt (0.444 V to 0.450 V over corners)
XMKR KG KG KR VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=4 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XRDR KR VSS VSS sky130_fd_pr__res_high_po w=2 l=252
* wire load estimates
CWD D VSS 5f
CWN N VSS 10f
CWKG KG VSS 40f
.ends sampler_sink_bias

.subckt sampler VDD VSS VBP VICM INP INN AP AN TP TN PH2
XKB VDD VSS VBP VICM KG sampler_sink_bias
XHP VDD VSS VBP VICM INP AP TP PH2 KG sampler_half
XHN VDD VSS VBP VICM INN AN TN PH2 KG sampler_half
.ends sampler
