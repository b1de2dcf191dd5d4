nestle-sigma sampler tracked level and charge gain
* Integrator 1 is held in reset (RSTI high), so its sampling capacitors load
* the sampler from a virtual ground in both phases, as in operation.
* The input is 0, +0.8 FS and -0.8 FS for four cycles each. Track levels are
* read as CLK falls (PH1 still high), reset levels as CLK rises (PH2 still high).
.param vdd=1.4
.param tclk=195.3125n
.param xfs=0.4

vdd vdd 0 {vdd}
vref vref_src 0 1.0
rref vref_src vref 10
ibias ibias 0 10u
rbias ibias 0 10meg

* input steps as each cycle starts, before phi1
vinp inp_src 0 pwl(0 0.7 {4*tclk+1n} 0.7 {4*tclk+3n} {0.7+xfs/2} {8*tclk+1n} {0.7+xfs/2} {8*tclk+3n} {0.7-xfs/2})
rinp inp_src inp 100
vinn inn_src 0 pwl(0 0.7 {4*tclk+1n} 0.7 {4*tclk+3n} {0.7-xfs/2} {8*tclk+1n} {0.7-xfs/2} {8*tclk+3n} {0.7+xfs/2})
rinn inn_src inn 100
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 100
vrsti rsti_src 0 {vdd}
rrsti rsti_src rsti 100
vdac dac_src 0 {vdd}
rdac dac_src dacb 100

xbias vdd 0 ibias vref vicm vbp bias
xclk vdd 0 clk ph1 ph1b ph2 ph2b phc clkgen
xsmp vdd 0 vbp vicm inp inn tp tn tp tn ph2 sampler
xint1 vdd 0 vbp vicm vref tp tn o1p o1n o1p o1n ph1 ph2 rsti dacb dacb int1_core
* integrator 2 sees integrator 1's outputs
xint2 vdd 0 vbp vicm vref o1p o1n o2p o2n o2p o2n ph1 ph2 rsti dacb dacb int2_core
xcmp vdd 0 vbp o2n o2p ph1 rsti dcmp dbcmp comparator
cdcmp dcmp 0 5f
cdbcmp dbcmp 0 5f

* Gear integration, because the trapezoidal rule at 1 ns steps rings across the logic's
* sub-ns edges and can flip a flip-flop (Design failures).
.option method=gear
.tran 0.5n {12.2*tclk} 0 1n
.save v(tp) v(tn)

.control
run
* track (phi1) and reset (phi2) levels in the last cycle of each input
meas tran tp_zero find v(tp) at=683.59375n
meas tran tn_zero find v(tn) at=683.59375n
meas tran rp_zero find v(tp) at=778.75n
meas tran rn_zero find v(tn) at=778.75n
meas tran tp_pos find v(tp) at=1464.84375n
meas tran tn_pos find v(tn) at=1464.84375n
meas tran rp_pos find v(tp) at=1560n
meas tran rn_pos find v(tn) at=1560n
meas tran tp_neg find v(tp) at=2246.09375n
meas tran tn_neg find v(tn) at=2246.09375n
meas tran rp_neg find v(tp) at=2341.25n
meas tran rn_neg find v(tn) at=2341.25n

* differential charge step, reset minus track, as integrator 1 receives it
let step_zero = (rp_zero - tp_zero) - (rn_zero - tn_zero)
let step_pos = (rp_pos - tp_pos) - (rn_pos - tn_pos)
let step_neg = (rp_neg - tp_neg) - (rn_neg - tn_neg)
* 0.4 V is xfs, the differential input of each step; change both together
let gain_up = (step_pos - step_zero)/0.4
let gain_down = (step_zero - step_neg)/0.4
let gain_min = (gain_up + gain_down - abs(gain_up - gain_down))/2
let gain_max = (gain_up + gain_down + abs(gain_up - gain_down))/2
let track = vector(6)
let track[0] = tp_zero
let track[1] = tn_zero
let track[2] = tp_pos
let track[3] = tn_pos
let track[4] = tp_neg
let track[5] = tn_neg
let track_min_v = vecmin(track)
let track_max_v = vecmax(track)
let track_zero_v = (tp_zero + tn_zero)/2
let reset_zero_v = (rp_zero + rn_zero)/2
print track_zero_v reset_zero_v track_min_v track_max_v gain_up gain_down gain_min gain_max
.endc
.end
