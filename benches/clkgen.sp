nestle-sigma clock generator phases and gaps
.param vdd=1.4

* supplies and bias
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vref vref_src 0 1.0
rref vref_src vref 10
ibias ibias 0 10u
rbias ibias 0 10meg
xbias vdd 0 ibias vref vicm vbp bias

* bench clock through 100 ohm
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 96.65625n 195.3125n)
rclk clk_src clk 100

xclk vddc 0 clk ph1 ph1b ph2 ph2b phc clkgen

* phase loads: switch gates with their channels at 0.35 V, plus wiring
vx vx 0 0.35
xlph11 vx ph1 vx 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xlph12 vx ph1 vx 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xlph13 vx ph1 vx 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xlph14 vx ph1 vx 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xlph15 vx ph1 vx 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xlph16 vx ph1 vx 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xlph17 vx ph1 vx 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xlph18 vx ph1 vx 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xlph21 vx ph2 vx 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xlph22 vx ph2 vx 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xlph23 vx ph2 vx 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xlph24 vx ph2 vx 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xlph25 vx ph2 vx 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xlph26 vx ph2 vx 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xlph27 vx ph2 vx 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xlph28 vx ph2 vx 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xlph1b vref ph1b vref vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlph2b vref ph2b vref vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
cwph1 ph1 0 100f
cwph2 ph2 0 100f
cwph1b ph1b 0 15f
cwph2b ph2b 0 15f
cwphc phc 0 20f

* comparator on PHC
vcp cp 0 0.451
vcn cn 0 0.449
xcmp vdd 0 vbp cp cn phc 0 d db comparator
cwd d 0 15f
cwdb db 0 15f

.control
tran 0.01n 1000n
let vh = v(vdd)[0]/2
let vlo = v(vdd)[0]*0.1
let vhi = v(vdd)[0]*0.9
meas tran t1f when v(ph1)=vh fall=1 from=600n to=800n
meas tran t2r when v(ph2)=vh rise=1 from=t1f to=800n
meas tran t2f when v(ph2)=vh fall=1 from=t2r to=900n
meas tran t1r when v(ph1)=vh rise=1 from=t2f to=1000n
meas tran t1f2 when v(ph1)=vh fall=1 from=t1r to=1000n
meas tran tcr when v(phc)=vh rise=1 from=t1f to=800n
let tback = t1f - 120e-9
meas tran t1r0 when v(ph1)=vh rise=1 from=$&tback to=$&t1f
let gap12_ns = (t2r - t1f)*1e9
let gap21_ns = (t1r - t2f)*1e9
let phc_delay_ns = (tcr - t1f)*1e9
let ph1_high_ns = (t1f - t1r0)*1e9
let ph2_high_ns = (t2f - t2r)*1e9
meas tran tb1r when v(ph1b)=vh rise=1 from=600n to=800n
meas tran tb2f when v(ph2b)=vh fall=1 from=tb1r to=800n
meas tran tb2r when v(ph2b)=vh rise=1 from=tb2f to=900n
meas tran tb1f when v(ph1b)=vh fall=1 from=tb2r to=1000n
let gapb12_ns = (tb2f - tb1r)*1e9
let gapb21_ns = (tb1f - tb2r)*1e9
* strobe low before phase 1 leaves ground
meas tran tcl when v(phc)=vlo fall=1 from=t2f to=1000n
meas tran t1lo when v(ph1)=vlo rise=1 from=t2f to=1000n
let phc_lead_ns = (t1lo - tcl)*1e9
meas tran r1a when v(ph1)=vlo rise=1 from=t2f to=1000n
meas tran r1b when v(ph1)=vhi rise=1 from=t2f to=1000n
meas tran f1a when v(ph1)=vhi fall=1 from=600n to=800n
meas tran f1b when v(ph1)=vlo fall=1 from=600n to=800n
meas tran r2a when v(ph2)=vlo rise=1 from=t1f to=800n
meas tran r2b when v(ph2)=vhi rise=1 from=t1f to=800n
meas tran f2a when v(ph2)=vhi fall=1 from=t2r to=900n
meas tran f2b when v(ph2)=vlo fall=1 from=t2r to=900n
meas tran rca when v(phc)=vlo rise=1 from=t1f to=800n
meas tran rcb when v(phc)=vhi rise=1 from=t1f to=800n
let edge_ns = max(vecmax(r1b-r1a), vecmax(f1b-f1a))
let edge_ns = max(edge_ns, max(r2b-r2a, f2b-f2a))
let edge_ns = max(edge_ns, rcb-rca)*1e9
meas tran iavg avg i(vddc) from=t1f to=t1f2
let idd_ua = abs(iavg)*1e6
print gap12_ns gap21_ns phc_delay_ns ph1_high_ns ph2_high_ns gapb12_ns gapb21_ns phc_lead_ns edge_ns idd_ua
.endc
.end
