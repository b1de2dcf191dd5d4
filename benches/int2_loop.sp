nestle-sigma integrator 2 loop gain, integrating and reset phases
.param vdd=1.4

* supplies and bias
vdd vdd 0 {vdd}
vref vref_src 0 1.0
rref vref_src vref 10
ibias ibias 0 10u
rbias ibias 0 10meg
xbias vdd 0 ibias vref vicm vbp bias

* input at 0.7 V through 100 Ohm a side
vinp inp_src 0 0.7
rinp inp_src inp 100
vinn inn_src 0 0.7
rinn inn_src inn 100

* phases, integrating phase first
vph1 ph1 0 {vdd}
vph2 ph2 0 0
vrsti rsti 0 0
vdac dacb 0 {vdd}
vphc phc 0 0
vrstc rstc 0 0

* chain: sampler, integrator 1, integrator 2, comparator
xsmp vdd 0 vbp vicm inp inn tp tn tp tn ph2 sampler
xint1 vdd 0 vbp vicm vref tp tn o1p o1n o1p o1n ph1 ph2 rsti dacb dacb int1_core
xint2 vdd 0 vbp vicm vref o1p o1n ampp o2n o2p o2n ph1 ph2 rsti dacb dacb int2_core
xcmp vdd 0 vbp o2n o2p phc rstc d db comparator

* loop break
* Tian probe between the integrator 2 amplifier's output and its network: a series
* 0 V source and a 0 A shunt source, each excited in turn.
vprobe ampp o2p dc 0 ac 0
iprobe 0 o2p dc 0 ac 0

* operating-point fixtures
* An integrator's virtual ground has no DC path while it integrates. 1 GOhm
* from O to X and from X to 0.25 V puts O at 2 VICM - 0.25 V = 0.45 V, with a
* pole below 100 Hz, far under every crossover.
vfix fix 0 0.25
rf1p o1p xint1.xp 1g
rf1xp xint1.xp fix 1g
rf1n o1n xint1.xn 1g
rf1xn xint1.xn fix 1g
rf2p o2p xint2.xp 1g
rf2xp xint2.xp fix 1g
rf2n o2n xint2.xn 1g
rf2xn xint2.xn fix 1g

.control
set units=degrees

* integrating phase
op
let vdd_op = v(vdd)
set vdd_set = "$&vdd_op"
let out_int_v = v(o2p)
let in_int_v = v(xint2.xp)
print out_int_v in_int_v
alter vprobe acmag = 1
ac dec 20 10 10g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 10g
alter iprobe acmag = 0
let tv = -ac1.v(ampp)/ac1.v(o2p)
let ti = ac2.i(vprobe)/(-1 - ac2.i(vprobe))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_ph = cph(loop)
let amp_gain = mag(ac1.v(ampp)/(ac1.v(xint2.xp) - ac1.v(vicm)))
let gain_db = db(amp_gain[0])
meas ac fu_int when loop_mag=1 fall=1
meas ac ph_int find loop_ph at=fu_int
let pm_deg = 180 + ph_int
let fu_int_mhz = fu_int/1e6
print gain_db pm_deg fu_int_mhz

* unity-gain reset phase
alter vph1 dc = 0
alter vph2 dc = $vdd_set
op
let out_reset_v = v(o2p)
let in_reset_v = v(xint2.xp)
print out_reset_v in_reset_v
alter vprobe acmag = 1
ac dec 20 10 10g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 10g
let tv = -ac3.v(ampp)/ac3.v(o2p)
let ti = ac4.i(vprobe)/(-1 - ac4.i(vprobe))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_ph = cph(loop)
meas ac fu_reset when loop_mag=1 fall=1
meas ac ph_reset find loop_ph at=fu_reset
let pm_reset_deg = 180 + ph_reset
let fu_reset_mhz = fu_reset/1e6
print pm_reset_deg fu_reset_mhz
.endc
.end
