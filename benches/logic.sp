nestle-sigma logic: DAC decoding, decision order, reset release, output register
* Bench phases with the shortest gap (3 ns). D moves 1 ns after each fall of PH1, the earliest
* that the comparator can, so a late-closing L2 shows up as a wrong DAC in the next phi2.
* D carries d[k] from cycle k on; RST_N rises in phi2 of cycle 2.
.param vdd=1.4
.param tclk=195.3125n

vdd vdd 0 {vdd}
vref vref 0 1.0
vicm vicm 0 0.35
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_src clk 50
vph1 ph1_src 0 pulse(0 {vdd} 1.5n 0.5n 0.5n {tclk/2-3.5n} {tclk})
rph1 ph1_src ph1 50
vph1b ph1b_src 0 pulse({vdd} 0 1.5n 0.5n 0.5n {tclk/2-3.5n} {tclk})
rph1b ph1b_src ph1b 50
vph2 ph2_src 0 pulse(0 {vdd} {tclk/2+1.5n} 0.5n 0.5n {tclk/2-3.5n} {tclk})
rph2 ph2_src ph2 50
vrst rst_src 0 pwl(0 0 {2.75*tclk} 0 {2.75*tclk+1n} {vdd})
rrst rst_src rst_n 100
vd d_src 0 pwl(0n 0 97.1562n 0 97.6562n {vdd} 292.4688n {vdd} 292.9688n 0 487.7812n 0 488.2812n {vdd} 683.0938n {vdd} 683.5938n {vdd} 878.4062n {vdd} 878.9062n 0 1073.7188n 0 1074.2188n 0 1269.0312n 0 1269.5312n {vdd} 1464.3438n {vdd} 1464.8438n 0 1659.6562n 0 1660.1562n {vdd} 1854.9688n {vdd} 1855.4688n {vdd} 2050.2812n {vdd} 2050.7812n {vdd} 2245.5938n {vdd} 2246.0938n 0 2440.9062n 0 2441.4062n 0 2636.2188n 0 2636.7188n {vdd} 2831.5312n {vdd} 2832.0312n 0 3026.8438n 0 3027.3438n {vdd})
rd d_src d 100

xlog vdd 0 d ph1 ph1b ph2 clk rst_n dac1pb dac1nb dac2pb dac2nb rsti rstc bit logic

* loads: each DAC control drives one VREF/VSS switch pair onto its capacitor
xl1p dp1 dac1pb vref vref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1pn dp1 dac1pb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1p vicm dp1 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xl1n dn1 dac1nb vref vref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1nn dn1 dac1nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1n vicm dn1 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xl2p dp2 dac2pb vref vref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2pn dp2 dac2pb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2p vicm dp2 sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xl2n dn2 dac2nb vref vref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2nn dn2 dac2nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2n vicm dn2 sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
* RSTI loaded well beyond the eight reset switches that it drives, RSTC with the comparator's reset gates
xgrsti vicm rsti vicm 0 sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=32 ad=23.2 as=23.2 pd=330 ps=330
xgrstc 0 rstc 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cbit bit 0 20f

.tran 0.02n {16.3*tclk} 0 0.1n

.control
run
let vh = v(vdd)[0]/2
let lo = 0.2*v(vdd)[0]
let hi = 0.8*v(vdd)[0]
compose pattern values 1 0 1 1 0 0 1 0 1 1 1 0 0 1 0 1
let failures = 0
* integrator resets: RSTI high through phi1 of cycle 3, low by phi2 of cycle 3
meas tran rsti_a find v(rsti) at=146n
if rsti_a < hi
  let failures = failures + 1
end
let t = 3*195.3125e-9 + 48e-9
meas tran rsti_b find v(rsti) at=$&t
if rsti_b < hi
  let failures = failures + 1
end
let t = 3*195.3125e-9 + 146e-9
meas tran rsti_c find v(rsti) at=$&t
if rsti_c > lo
  let failures = failures + 1
end
let t0 = 3*195.3125e-9 + 90e-9
let t1 = 3*195.3125e-9 + 110e-9
meas tran ph1_fall when v(ph1)=$&vh fall=1 from=$&t0 to=$&t1
meas tran ph2_rise when v(ph2)=$&vh rise=1 from=$&t0 to=$&t1
meas tran rsti_fall when v(rsti)=$&vh fall=1 from=$&t0 to=$&t1
let rsti_after_ph1_ns = (rsti_fall - ph1_fall)*1e9
let rsti_before_ph2_ns = (ph2_rise - rsti_fall)*1e9
if rsti_after_ph1_ns < 0
  let failures = failures + 1
end
if rsti_before_ph2_ns < 0
  let failures = failures + 1
end
* comparator reset: RSTC falls while PH1 is high in cycle 4
let t0 = 4*195.3125e-9
let t1 = 4*195.3125e-9 + 97e-9
meas tran ph1_rise when v(ph1)=$&vh rise=1 from=$&t0 to=$&t1
meas tran ph1_fall4 when v(ph1)=$&vh fall=1 from=$&t0 to=$&t1
meas tran rstc_fall when v(rstc)=$&vh fall=1 from=$&t0 to=$&t1
if rstc_fall < ph1_rise
  let failures = failures + 1
end
if rstc_fall > ph1_fall4
  let failures = failures + 1
end
* phi2 of cycle 3 applies y = -1 from reset; later cycles the decision of the cycle before
let k = 3
while k < 16
  let t = k*195.3125e-9 + 146e-9
  meas tran n1 find v(dac1nb) at=$&t
  meas tran p1 find v(dac1pb) at=$&t
  meas tran n2 find v(dac2nb) at=$&t
  meas tran p2 find v(dac2pb) at=$&t
  let want = 0
  if k > 3
    let want = pattern[k-1]
  end
  if want > 0.5
    if n1 > lo
      let failures = failures + 1
    end
    if p1 < hi
      let failures = failures + 1
    end
  else
    if p1 > lo
      let failures = failures + 1
    end
    if n1 < hi
      let failures = failures + 1
    end
  end
  if n2 < hi
    let failures = failures + 1
  end
  if p2 < hi
    let failures = failures + 1
  end
  let k = k + 1
end
* phi1 of cycle k applies d[k-1] to DAC2, and BIT holds d[k-1] from the rise of CLK
let k = 4
while k < 16
  let t = k*195.3125e-9 + 48e-9
  meas tran n2 find v(dac2nb) at=$&t
  meas tran p2 find v(dac2pb) at=$&t
  meas tran n1 find v(dac1nb) at=$&t
  meas tran p1 find v(dac1pb) at=$&t
  meas tran b find v(bit) at=$&t
  let want = pattern[k-1]
  if want > 0.5
    if n2 > lo
      let failures = failures + 1
    end
    if p2 < hi
      let failures = failures + 1
    end
    if b < hi
      let failures = failures + 1
    end
  else
    if p2 > lo
      let failures = failures + 1
    end
    if n2 < hi
      let failures = failures + 1
    end
    if b > lo
      let failures = failures + 1
    end
  end
  if n1 < hi
    let failures = failures + 1
  end
  if p1 < hi
    let failures = failures + 1
  end
  let k = k + 1
end
print failures rsti_after_ph1_ns rsti_before_ph2_ns
.endc
.end
