nestle-sigma comparator threshold and hysteresis for the model, slow ramps up and down
{{netlists}}

* supplies and bias
vdd vdd 0 {{vdd}}
vref vref_src 0 1.0
rref vref_src vref 10
ibias ibias 0 10u
rbias ibias 0 10meg
xbias vdd 0 ibias vref vicm vbp bias

* clock and reset release
vclk clk_src 0 pulse(0 {{vdd}} 0 1n 1n {{half_period}} {{period}})
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 {{release}} 0 {{release_end}} {{vdd}})
rrst rst_src rst_n 100
xclk vdd 0 clk ph1 ph1b ph2 ph2b phc clkgen

* integrator 2 outputs: 100 Ohm onto 1 pF each
vinp inp_src 0 pwl({{input_p}})
vinn inn_src 0 pwl({{input_n}})
rinp inp_src o2n 100
rinn inn_src o2p 100
xcip 0 o2n sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcin 0 o2p sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* comparator on D and the logic, as in the modulator
xcmp vdd 0 vbp o2n o2p phc rstc d db comparator
xlog vdd 0 d ph1 ph1b ph2 clk rst_n dac1pb dac1nb dac2pb dac2nb rsti rstc bit logic
cbit bit 0 20f

* time points every 50 ps for 10 ns after each fall of CLK
* With coarser steps through the strobe, ngspice resolves the latch the wrong way
* for inputs of up to tens of mV.
vsteps steps 0 pwl({{strobe_steps}})
rsteps steps 0 1k

* Gear integration, because the trapezoidal rule at 1 ns steps rings across the logic's
* sub-ns edges and can flip a flip-flop (Design failures).
.option method=gear
.tran 0.5n {{stop}} 0 1n
.save v(phc) v(d) v(db) v(o2n) v(o2p)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let u2 = v(o2n) - v(o2p)
wrdata {{folder}}/comparator.dat v(phc) v(d) v(db) u2
.endc
.end
