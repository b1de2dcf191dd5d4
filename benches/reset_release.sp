nestle-sigma reset release through the clock generator, the comparator and the logic
* RST_N rises in phi2 of cycle 4, so the release cycle is cycle 5 and RSTI must fall as its phi1
* ends. The post script counts the cycles in which RSTI or latch L2 moves when it must not.
.param vdd=1.4
.param tclk=195.3125n
.param cycles=70

vdd vdd 0 {vdd}
vref vref_src 0 1.0
rref vref_src vref 10
ibias ibias 0 10u
rbias ibias 0 10meg
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 {4.75*tclk} 0 {4.75*tclk+1n} {vdd})
rrst rst_src rst_n 100

xbias vdd 0 ibias vref vicm vbp bias
xclk vdd 0 clk ph1 ph1b ph2 ph2b phc clkgen
xcmp vdd 0 vbp o2n o2p phc rstc d db comparator
xlog vdd 0 d ph1 ph1b ph2 clk rst_n dac1pb dac1nb dac2pb dac2nb rsti rstc bit logic
cbit bit 0 20f

* integrator 2 outputs
* Two square waves of 3 and 7 cycles, stepping at the start of phi1 as integrator 2 does, give
* a decision pattern that repeats only every 21 cycles.
vo2p o2p_src 0 pulse(0.42 0.48 {0.5n} 1n 1n {1.5*tclk-1n} {3*tclk})
ro2p o2p_src o2p 1k
vo2n o2n_src 0 pulse(0.43 0.47 {0.5n} 1n 1n {3.5*tclk-1n} {7*tclk})
ro2n o2n_src o2n 1k

* phase loads
* The switch gates of the sampler and both integrators, with their channels near VICM or at
* VREF as in the cells, and the wiring between the blocks.
vx vx 0 0.35
xph1a vx ph1 vx 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xph1b vx ph1 vx 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xph1c vx ph1 vx 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xph1d vx ph1 vx 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xph1e vref ph1 vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1f vref ph1 vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1g 0 ph1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xph1h 0 ph1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwph1 ph1 0 60f
xph2a vx ph2 vx 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=7.83 pd=55.5 ps=62.6
xph2b vx ph2 vx 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=7.83 pd=55.5 ps=62.6
xph2c vx ph2 vx 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xph2d vx ph2 vx 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xph2e vx ph2 vx 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xph2f vx ph2 vx 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xph2g vref ph2 vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xph2h vref ph2 vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xph2i 0 ph2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph2j 0 ph2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwph2 ph2 0 80f

* reset and DAC loads
xrsti vx rsti vx 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64
xd1pp vref dac1pb vref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1pn 0 dac1pb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1np vref dac1nb vref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1nn 0 dac1nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2pp vref dac2pb vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2pn 0 dac2pb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2np vref dac2nb vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2nn 0 dac2nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gear integration and 0.2 ns steps, so that the cells' own edges are resolved.
.option method=gear
.tran 0.05n {cycles*tclk} 0 0.2n
.save v(vdd) v(rst_n) v(ph1) v(ph2) v(rsti) v(xlog.l2) v(d)

.control
set wr_singlescale
set wr_vecnames
run
let rsti = v(rsti)
let l2 = v(xlog.l2)
let ph1 = v(ph1)
let ph2 = v(ph2)
let rst_n = v(rst_n)
let d = v(d)
wrdata reset_release.dat ph1 ph2 rst_n rsti l2 d
.endc
.end
