nestle-sigma whole loop on a slow input ramp, per-cycle states for the model
{{netlists}}
.include {{root}}/circuits/dsm_top.spice

* supplies and bias
vdd vdd 0 {{vdd}}
vref vref_src 0 1.0
rref vref_src vref 10
ibias ibias 0 10u
rbias ibias 0 10meg

* input at 0.7 V common mode, 100 Ohm a side, one level a cycle
vinp inp_src 0 pwl({{input_p}})
rinp inp_src inp 100
vinn inn_src 0 pwl({{input_n}})
rinn inn_src inn 100

* clock and reset release
vclk clk_src 0 pulse(0 {{vdd}} 0 1n 1n {{half_period}} {{period}})
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 {{release}} 0 {{release_end}} {{vdd}})
rrst rst_src rst_n 100

xdut vdd 0 inp inn vref ibias clk rst_n bit dsm_top
* output pin load
cbit bit 0 20f

* Gear integration, because the trapezoidal rule at 1 ns steps rings across the logic's
* sub-ns edges and can flip a flip-flop (Design failures).
.option method=gear
.tran {{step}} {{stop}} 0 {{max_step}}
.save v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.tp) v(xdut.tn) v(xdut.ph1) v(xdut.ph2)
+ v(xdut.dac1pb) v(xdut.dac1nb) v(xdut.dac2pb) v(xdut.dac2nb) v(xdut.d)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {{folder}}/{{name}}.dat v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.tp) v(xdut.tn) v(xdut.ph1) v(xdut.ph2) v(xdut.dac1pb) v(xdut.dac1nb) v(xdut.dac2pb) v(xdut.dac2nb) v(xdut.d)
.endc
.end
