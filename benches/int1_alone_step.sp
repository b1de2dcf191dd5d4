nestle-sigma integrator 1 settling, integrator alone with the sampler's waveform
.param vdd=1.4
.param tclk=195.3125n
.param step=0.2

* phase timing at ss_cold, mid-swing points
.param tr=1n
.param t1=7.3n
.param w1=91.5n
.param g12=6.2n
.param w2=91.3n
.param t2={t1+w1+g12}

* sampler waveform
* TP and TN sit at 0.45 V -/+ dv/2 while the sampler tracks (phi1) and at its reset level
* in phi2. The DAC gives 0.125 V of the step and the sampler the rest, through Cs1/Ci1 = 1/4.
* The 7 ns and 15 ns ramps give 10% to 90% times near the sampler's own at ss_cold, about
* 6 ns into reset and 14 ns back to track.
.param dv={4*(step-0.125)}
.param vtp={0.45-dv/2}
.param vtn={0.45+dv/2}
.param vrs=0.35
.param tdown=7n
.param tup=15n
.param ttrack={t2+w2-tclk}

* supplies
vdd vdd 0 {vdd}
vref vref_src 0 1.0
rref vref_src vref 10

* common mode from the bias divider, 13 and 7 units of 10 kOhm
vcm vicm_src 0 0.35
rcm vicm_src vicm 45.5k
xcm1 vicm 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcm2 vicm 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* bias line, reference diode and filter as in the bias cell
ibias ibias 0 10u
xmref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
rbp ibias vbp 100k
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
cwbp vbp 0 60f

* phases
vph1 ph1_src 0 pulse(0 {vdd} {t1-tr/2} {tr} {tr} {w1-tr} {tclk})
rph1 ph1_src ph1 100
vph2 ph2_src 0 pulse(0 {vdd} {t2-tr/2} {tr} {tr} {w2-tr} {tclk})
rph2 ph2_src ph2 100

* reset released in the gap after phi1 of cycle 2
vrsti rsti_src 0 pwl(0 {vdd} {2*tclk+t1+w1+1.5n} {vdd} {2*tclk+t1+w1+2.5n} 0)
rrsti rsti_src rsti 100

* DAC at y = -1
* DAC1PB is the NAND of PH2 in the loop logic, so it trails PH2 by a gate delay.
vdacp dacp_src 0 pulse({vdd} 0 {t2-tr/2+0.2n} {tr} {tr} {w2-tr} {tclk})
rdacp dacp_src dac1pb 100
vdacn dacn_src 0 {vdd}
rdacn dacn_src dac1nb 100

* sampler outputs
* The sampler's closed-loop output impedance in reset (.ac on its schematic, tt) is 210, 400
* and 670 Ohm at 10, 20 and 40 MHz, mostly inductive, and 390 to 425 Ohm at 20 MHz over the
* corners. We take 400 Ohm, its value near the 18 MHz crossover of integrator 1 in phi2.
* Tracking reads 650 Ohm to 1.4 kOhm, but that only slows Cs1's sampling in phi1, which
* is complete within a few ns either way.
vtp tp_src 0 pwl(0 {vrs} {ttrack} {vrs} {ttrack+tup} {vtp} {t2} {vtp} {t2+tdown} {vrs} {tclk} {vrs}) r=0
rtp tp_src tp 400
vtn tn_src 0 pwl(0 {vrs} {ttrack} {vrs} {ttrack+tup} {vtn} {t2} {vtn} {t2+tdown} {vrs} {tclk} {vrs}) r=0
rtn tn_src tn 400

xint1 vdd 0 vbp vicm vref tp tn o1p o1n o1p o1n ph1 ph2 rsti dac1pb dac1nb int1_core

* integrator 2 sampling capacitors
* Their top plates face integrator 2's virtual ground, which stays at VICM in both phases.
vx2 x2 0 0.35
xcs2p x2 o1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs2n x2 o1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* wire load estimates
* Integrator 2's own 55 fF on its input (bottom plate and stub) and about 300 um of route.
cwo1p o1p 0 100f
cwo1n o1n 0 100f

.tran 0.05n {3.2*tclk} 0 0.1n
.save v(o1p) v(o1n) v(ph2) v(vdd)

.control
run
let vh = 0.5*v(vdd)[length(v(vdd))-1]
meas tran tstart when v(ph2)=$&vh rise=3
meas tran tend when v(ph2)=$&vh fall=1 td=$&tstart
let tfinal = tend - 1n
let vdiff = v(o1n) - v(o1p)
meas tran final find vdiff at=$&tfinal
let err = abs(vdiff - final)
meas tran tsettle when err=2e-4 cross=last from=$&tstart to=$&tfinal
let settle_ns = (tsettle - tstart)*1e9
let step_mv = final*1000
print settle_ns step_mv
.endc
.end
