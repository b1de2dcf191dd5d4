* nestle-sigma bias: PMOS current reference line and input common mode
.subckt bias VDD VSS IBIAS VREF VICM VBP

* reference diode
* The chip's generator sinks 10 uA from IBIAS. Every PMOS current source in the
* IP is pfet_01v8_lvt at L = 1 with 0.5 uA per um of width (saturated from 0.2 V), mirrored from here.
XMREF IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* bias line filter
* 100 kOhm (plus the diode's 8 kOhm) into the 0.8 pF here and about 15 pF of PMOS
* mirror gates across the IP puts a pole near 100 kHz (85 kHz to 110 kHz over the
* corners, .ac of the whole IP with the clock stopped) between the reference
* diode's noise and the mirrors. The line recovers over microseconds once the
* supply has pulled it up, so IBIAS must be present before VDD ramps.
XRF1 IBIAS f1 VSS sky130_fd_pr__res_high_po w=1 l=150
XRF2 f1 VBP VSS sky130_fd_pr__res_high_po w=1 l=150
XCBP VBP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* VICM = 0.35 VREF
* A ratio of matched poly units from the bench reference keeps VICM, and with
* it the sampler's tracked level (3.28 VICM - 0.7 V), off the supply.
* Unit: res_high_po w=1 l=30, about 10 kOhm; 13 units over 7 units, 5 uA from VREF.
XRT1 VREF t1 VSS sky130_fd_pr__res_high_po w=1 l=30
XRT2 t1 t2 VSS sky130_fd_pr__res_high_po w=1 l=30
XRT3 t2 t3 VSS sky130_fd_pr__res_high_po w=1 l=30
XRT4 t3 t4 VSS sky130_fd_pr__res_high_po w=1 l=30
XRT5 t4 t5 VSS sky130_fd_pr__res_high_po w=1 l=30
XRT6 t5 t6 VSS sky130_fd_pr__res_high_po w=1 l=30
XRT7 t6 t7 VSS sky130_fd_pr__res_high_po w=1 l=30
XRT8 t7 t8 VSS sky130_fd_pr__res_high_po w=1 l=30
XRT9 t8 t9 VSS sky130_fd_pr__res_high_po w=1 l=30
XRT10 t9 t10 VSS sky130_fd_pr__res_high_po w=1 l=30
XRT11 t10 t11 VSS sky130_fd_pr__res_high_po w=1 l=30
XRT12 t11 t12 VSS sky130_fd_pr__res_high_po w=1 l=30
XRT13 t12 VICM VSS sky130_fd_pr__res_high_po w=1 l=30
XRB1 VICM b1 VSS sky130_fd_pr__res_high_po w=1 l=30
XRB2 b1 b2 VSS sky130_fd_pr__res_high_po w=1 l=30
XRB3 b2 b3 VSS sky130_fd_pr__res_high_po w=1 l=30
XRB4 b3 b4 VSS sky130_fd_pr__res_high_po w=1 l=30
XRB5 b4 b5 VSS sky130_fd_pr__res_high_po w=1 l=30
XRB6 b5 b6 VSS sky130_fd_pr__res_high_po w=1 l=30
XRB7 b6 VSS VSS sky130_fd_pr__res_high_po w=1 l=30

* VICM decoupling
* Six opamp halves kick VICM through their input pairs each phase; 4 pF against
* 45 kOhm of divider keeps the kick under 1 mV and settles in about 0.2 us.
XCICM1 VICM VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCICM2 VICM VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* wire load estimates, MIM bottom plates included
CWBP VBP VSS 60f
CWICM VICM VSS 120f
.ends bias
