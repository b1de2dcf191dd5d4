nestle-sigma common-mode start-up after a supply ramp
* VDD ramps from 0 in 1 us with the clock running and RST_N high (tied to VDD through 100 ohm),
* so only the common-mode feedback brings the integrators up. The post script times the entry of
* both integrators' common mode, in their integrating phases, into 0.45 V +/-50 mV and within
* 10 mV of its final value.
.include ../circuits/dsm_top.spice
.param vdd=1.4
.param tclk=195.3125n

vdd vdd_src 0 pwl(0 0 1u {vdd})
rvdd vdd_src vdd 1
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
rrst vdd rst_n 100
xdut vdd 0 inp inn vref ibias clk rst_n bit dsm_top
cbit bit 0 20f

* Gear integration, because the trapezoidal rule at 1 ns steps rings across the logic's
* sub-ns edges and can flip a flip-flop (Design failures).
.option method=gear
.tran 0.5n 6u 0 1n
.save v(xdut.ph1) v(xdut.ph2) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)

.control
set wr_singlescale
set wr_vecnames
run
let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
let o1p = v(xdut.o1p)
let o1n = v(xdut.o1n)
let o2p = v(xdut.o2p)
let o2n = v(xdut.o2n)
wrdata cm_startup.dat ph1 ph2 o1p o1n o2p o2n
.endc
.end
