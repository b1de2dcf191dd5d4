nestle-sigma noise, phi2: sampler resets, integrator 1 integrates, integrator 2 resets
{{netlists}}

* KLU breaks .noise, so the Sparse solver is used here
.option sparse

* supplies and bias
vdd vdd 0 {vdd}
vref vref_src 0 1.0
rref vref_src vref 10
ibias ibias 0 10u
rbias ibias 0 10meg
xbias vdd 0 ibias vref vicm vbp bias

* input at 0.7 V through 100 Ohm a side
vinp inp_src 0 dc 0.7 ac 0
rinp inp_src inp 100
vinn inn_src 0 0.7
rinn inn_src inn 100

* phases, held open as at the end of phi2
vph1 ph1 0 0
vph2 ph2 0 {vdd}
vrsti rsti 0 0
vdac dacb 0 {vdd}
vphc phc 0 0
vrstc rstc 0 0

* chain: sampler, integrator 1, integrator 2, comparator
xsmp vdd 0 vbp vicm inp inn amps tn tp tn ph2 sampler
xint1 vdd 0 vbp vicm vref tp tn amp1 o1n o1p o1n ph1 ph2 rsti dacb dacb int1_core
xint2 vdd 0 vbp vicm vref o1p o1n amp2 o2n o2p o2n ph1 ph2 rsti dacb dacb int2_core
xcmp vdd 0 vbp o2n o2p phc rstc d db comparator

* loop probes
* A Tian probe between each amplifier's output and its network, positive half:
* a series 0 V source and a 0 A shunt source, each excited in turn.
vprobe_sampler amps tp dc 0 ac 0
iprobe_sampler 0 tp dc 0 ac 0
vprobe_int1 amp1 o1p dc 0 ac 0
iprobe_int1 0 o1p dc 0 ac 0
vprobe_int2 amp2 o2p dc 0 ac 0
iprobe_int2 0 o2p dc 0 ac 0

* operating-point fixtures
* An integrator's virtual ground has no DC path while it integrates. 1 GOhm
* from O to X and from X to 0.25 V puts O at 2 VICM - 0.25 V = 0.45 V.
* They are noiseless, since their noise piles up below 100 Hz where the circuit has none.
vfix fix 0 0.25
rf1p o1p xint1.xp 1g noisy=0
rf1xp xint1.xp fix 1g noisy=0
rf1n o1n xint1.xn 1g noisy=0
rf1xn xint1.xn fix 1g noisy=0
rf2p o2p xint2.xp 1g noisy=0
rf2xp xint2.xp fix 1g noisy=0
rf2n o2n xint2.xn 1g noisy=0
rf2xn xint2.xn fix 1g noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point and capacitance of X's island
op
let sampler_out_v = v(tp)
let int1_out_v = v(o1p)
let int2_out_v = v(o2p)
print sampler_out_v int1_out_v int2_out_v
{{capacitances}}

* sampler loop, reset
alter vprobe_sampler acmag = 1
ac dec 40 10 10g
alter vprobe_sampler acmag = 0
wrdata {{folder}}/loop_sampler_reset_v.dat v(amps) v(tp)
alter iprobe_sampler acmag = 1
ac dec 40 10 10g
alter iprobe_sampler acmag = 0
wrdata {{folder}}/loop_sampler_reset_i.dat i(vprobe_sampler)

* integrator 1 loop, integrating
alter vprobe_int1 acmag = 1
ac dec 40 10 10g
alter vprobe_int1 acmag = 0
wrdata {{folder}}/loop_int1_integrate_v.dat v(amp1) v(o1p)
alter iprobe_int1 acmag = 1
ac dec 40 10 10g
alter iprobe_int1 acmag = 0
wrdata {{folder}}/loop_int1_integrate_i.dat i(vprobe_int1)

* integrator 2 loop, reset
alter vprobe_int2 acmag = 1
ac dec 40 10 10g
alter vprobe_int2 acmag = 0
wrdata {{folder}}/loop_int2_reset_v.dat v(amp2) v(o2p)
alter iprobe_int2 acmag = 1
ac dec 40 10 10g
alter iprobe_int2 acmag = 0
wrdata {{folder}}/loop_int2_reset_i.dat i(vprobe_int2)

* noise frozen at the end of phi2, with every device's share
alter vinp acmag = 1
noise v(tp,tn) vinp dec 40 100 10g 1
setplot previous
wrdata {{folder}}/noise_sampler_reset.dat all
noise v(xint1.xp,xint1.xn) vinp dec 40 100 10g 1
setplot previous
wrdata {{folder}}/noise_int1_integrate.dat all
noise v(xint2.xp,xint2.xn) vinp dec 40 100 10g 1
setplot previous
wrdata {{folder}}/noise_int2_reset.dat all
.endc
.end
