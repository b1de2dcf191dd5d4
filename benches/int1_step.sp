nestle-sigma integrator 1 settling, step through the sampler
* Released from reset in the gap after phi1 of cycle 2. In the next phi2 the sampler's step
* (+0.3 V differential input, 0.075 V at the output) and the DAC (y = -1 from reset, 0.125 V)
* move O1N - O1P from 0 to 0.2 V. D is held low, so every later phi2 adds another 0.2 V.
.param vdd=1.4
.param tclk=195.3125n
.param step=0.2
.param xin={(step-0.125)/0.25}

vdd vdd 0 {vdd}
vref vref_src 0 1.0
rref vref_src vref 10
ibias ibias 0 10u
rbias ibias 0 10meg
vinp inp_src 0 {0.7+xin/2}
rinp inp_src inp 100
vinn inn_src 0 {0.7-xin/2}
rinn inn_src inn 100
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 {1.75*tclk} 0 {1.75*tclk+1n} {vdd})
rrst rst_src rst_n 100
rd d vss_d 100
vd vss_d 0 0
cdb db 0 5f

xbias vdd 0 ibias vref vicm vbp bias
xclk vdd 0 clk ph1 ph1b ph2 ph2b phc clkgen
xlog vdd 0 d ph1 ph1b ph2 clk rst_n dac1pb dac1nb dac2pb dac2nb rsti rstc bit logic
xsmp vdd 0 vbp vicm inp inn tp tn tp tn ph2 sampler
xint1 vdd 0 vbp vicm vref tp tn o1p o1n o1p o1n ph1 ph2 rsti dac1pb dac1nb int1_core
xint2 vdd 0 vbp vicm vref o1p o1n o2p o2n o2p o2n ph1 ph2 rsti dac2pb dac2nb int2_core
* the comparator's input gates
xcmp vdd 0 vbp o2n o2p phc rstc dcmp db comparator
cdcmp dcmp 0 5f
cbit bit 0 20f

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
