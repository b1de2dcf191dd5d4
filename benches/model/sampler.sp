nestle-sigma sampler transfer curve for the model, integrator 1 held in reset
{{netlists}}

* supplies and bias
vdd vdd 0 {{vdd}}
vref vref_src 0 1.0
rref vref_src vref 10
ibias ibias 0 10u
rbias ibias 0 10meg
xbias vdd 0 ibias vref vicm vbp bias

* input levels, each held for two cycles
vinp inp_src 0 pwl({{input_p}})
rinp inp_src inp 100
vinn inn_src 0 pwl({{input_n}})
rinn inn_src inn 100

* clock, integrator reset and idle DACs
vclk clk_src 0 pulse(0 {{vdd}} 0 1n 1n {{half_period}} {{period}})
rclk clk_src clk 100
vrsti rsti_src 0 {{vdd}}
rrsti rsti_src rsti 100
vdac dac_src 0 {{vdd}}
rdac dac_src dacb 100
xclk vdd 0 clk ph1 ph1b ph2 ph2b phc clkgen

* chain as in the modulator, integrator 1's sampling capacitors on a held virtual ground
xsmp vdd 0 vbp vicm inp inn tp tn tp tn ph2 sampler
xint1 vdd 0 vbp vicm vref tp tn o1p o1n o1p o1n ph1 ph2 rsti dacb dacb int1_core
xint2 vdd 0 vbp vicm vref o1p o1n o2p o2n o2p o2n ph1 ph2 rsti dacb dacb int2_core
xcmp vdd 0 vbp o2n o2p phc rsti dcmp dbcmp comparator
cdcmp dcmp 0 5f
cdbcmp dbcmp 0 5f

* Gear integration, because the trapezoidal rule at 1 ns steps rings across the logic's
* sub-ns edges and can flip a flip-flop (Design failures).
.option method=gear
.tran 0.5n {{stop}} 0 1n
.save v(tp) v(tn) v(ph1) v(ph2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {{folder}}/sampler.dat v(tp) v(tn) v(ph1) v(ph2)
.endc
.end
