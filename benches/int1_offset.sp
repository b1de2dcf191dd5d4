nestle-sigma input-referred offset of sampler and integrator 1
* Zero input. D alternates from cycle 3 on, so the DAC adds +1, -1, ... and cancels over pairs.
* O1N - O1P is read at the end of phi2 in cycles 3 and 13; the change over those ten cycles is
* ten times a1 times the input-referred offset. No seed here: the row draws the samples.
.param vdd=1.4
.param tclk=195.3125n

vdd vdd 0 {vdd}
vref vref_src 0 1.0
rref vref_src vref 10
ibias ibias 0 10u
rbias ibias 0 10meg
vinp inp_src 0 0.7
rinp inp_src inp 100
vinn inn_src 0 0.7
rinn inn_src inn 100
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 {1.75*tclk} 0 {1.75*tclk+1n} {vdd})
rrst rst_src rst_n 100
vd d_src 0 pulse(0 {vdd} {2.75*tclk} 1n 1n {tclk-1n} {2*tclk})
rd d_src d 100

xbias vdd 0 ibias vref vicm vbp bias
xclk vdd 0 clk ph1 ph1b ph2 ph2b phc clkgen
xlog vdd 0 d ph1 ph1b ph2 clk rst_n dac1pb dac1nb dac2pb dac2nb rsti rstc bit logic
xsmp vdd 0 vbp vicm inp inn tp tn tp tn ph2 sampler
xint1 vdd 0 vbp vicm vref tp tn o1p o1n o1p o1n ph1 ph2 rsti dac1pb dac1nb int1_core
xint2 vdd 0 vbp vicm vref o1p o1n o2p o2n o2p o2n ph1 ph2 rsti dac2pb dac2nb int2_core
* the comparator's input gates
xcmp vdd 0 vbp o2n o2p phc rstc dcmp dbcmp comparator
cdcmp dcmp 0 5f
cdbcmp dbcmp 0 5f
cbit bit 0 20f

* Gear integration, because the trapezoidal rule at 1 ns steps rings across the logic's
* sub-ns edges and can flip a flip-flop (Design failures).
.option method=gear
.tran 0.5n {14.2*tclk} 0 1n
.save v(o1p) v(o1n)

.control
run
let vdiff = v(o1n) - v(o1p)
meas tran first find vdiff at=778.25n
meas tran last find vdiff at=2731.375n
let offset_mv = abs(last - first)/(10*0.25)*1000
print offset_mv
.endc
.end
