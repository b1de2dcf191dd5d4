nestle-sigma whole modulator on transistors, +0.3 FS DC from reset
* RST_N rises in phi2 of cycle 4; cycle 5 is the release cycle, and its phi1 starts at 5 T.
* The post script reads y[k] in phi1 of cycle 6 + k for k = 0..255 and the DAC of every phi2.
* CPU time, one thread, with Gear integration: 605 s at ss_cold and 630 s at ff_hot, about a
* quarter more than the trapezoidal rule. The bench's time limit of 30 min leaves room for a
* loaded machine, where sign-off runs the agreement and model benches' decks beside it.
.include ../circuits/dsm_top.spice
.param vdd=1.4
.param tclk=195.3125n
.param xin=0.15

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
vrst rst_src 0 pwl(0 0 {4.75*tclk} 0 {4.75*tclk+1n} {vdd})
rrst rst_src rst_n 100
xdut vdd 0 inp inn vref ibias clk rst_n bit dsm_top
* output pin load
cbit bit 0 20f

* Gear integration, because the trapezoidal rule at 1 ns steps rings across the logic's
* sub-ns edges and can flip a flip-flop (Design failures).
.option method=gear
.tran 0.5n {261.5*tclk} 0 1n
.save v(vdd) v(xdut.d) v(xdut.db) v(xdut.dac1pb) v(xdut.dac1nb) i(vdd) i(vref)

.control
set wr_singlescale
set wr_vecnames
run
* supply current over the last 128 cycles, 133.5 T to 261.5 T
meas tran ivdd avg i(vdd) from=26.07421875u to=51.07421875u
meas tran ivref avg i(vref) from=26.07421875u to=51.07421875u
let power_mw = -(ivdd*v(vdd)[0] + ivref*1.0)*1000
print power_mw
let d = v(xdut.d)
let db = v(xdut.db)
let dac1pb = v(xdut.dac1pb)
let dac1nb = v(xdut.dac1nb)
wrdata modulator.dat d db dac1pb dac1nb
.endc
.end
