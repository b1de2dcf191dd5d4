nestle-sigma comparator decisions, reset and timing
.param vdd=1.4

* supplies and bias
vdd vdd 0 {vdd}
vref vref_src 0 1.0
rref vref_src vref 10
ibias ibias 0 10u
rbias ibias 0 10meg
xbias vdd 0 ibias vref vicm vbp bias

* inputs through 100 ohm onto integrator 2 outputs (1 pF each)
vinp inp_src 0 pwl(0.0000n 0.2500 235.3125n 0.2500 236.3125n 0.2995 430.6250n 0.2995 431.6250n 0.3005 625.9375n 0.3005 626.9375n 0.5995 821.2500n 0.5995 822.2500n 0.6005 1016.5625n 0.6005 1017.5625n 0.1000 1211.8750n 0.1000 1212.8750n 0.5000 1407.1875n 0.5000 1408.1875n 0.4000 1602.5000n 0.4000 1603.5000n 0.8000 1797.8125n 0.8000 1798.8125n 0.4495 1993.1250n 0.4495 1994.1250n 0.4505 2188.4375n 0.4505 2189.4375n 0.1995 2383.7500n 0.1995 2384.7500n 0.7005)
vinn inn_src 0 pwl(0.0000n 0.6500 235.3125n 0.6500 236.3125n 0.3005 430.6250n 0.3005 431.6250n 0.2995 625.9375n 0.2995 626.9375n 0.6005 821.2500n 0.6005 822.2500n 0.5995 1016.5625n 0.5995 1017.5625n 0.5000 1211.8750n 0.5000 1212.8750n 0.1000 1407.1875n 0.1000 1408.1875n 0.8000 1602.5000n 0.8000 1603.5000n 0.4000 1797.8125n 0.4000 1798.8125n 0.4505 1993.1250n 0.4505 1994.1250n 0.4495 2188.4375n 0.4495 2189.4375n 0.2005 2383.7500n 0.2005 2384.7500n 0.6995)
rinp inp_src inp 100
rinn inn_src inn 100
xcip 0 inp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcin 0 inn sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* strobe and reset
vphc phc_src 0 pulse(0 {vdd} 100n 1n 1n 94n 195.3125n)
rphc phc_src phc 50
vrst rstc_src 0 pwl(0 {vdd} 250n {vdd} 251n 0)
rrst rstc_src rstc 50

xcmp vdd 0 vbp inp inn phc rstc d db comparator

* logic pins on D (latch L2 and output register), and wiring
xl2 d 0 vdd 0 0 vdd vdd l2 sky130_fd_sc_hd__dlrtp_1
xbit 0 d vdd 0 0 vdd vdd bit sky130_fd_sc_hd__dfrtp_1
cwd d 0 15f
cwdb db 0 10f

.control
set wr_singlescale
set wr_vecnames
tran 0.02n 2639.0625n
let vh = v(vdd)[0]/2
meas tran reset_d find v(d) at=190n
compose expect values 0 1 0 1 0 1 0 1 0 1 0 1
let errors = 0
let worst = 0
let k = 1
while k <= 12
  let t0 = 95e-9 + k*195.3125e-9
  let t1 = t0 + 90e-9
  let tc = t1 - 2e-9
  meas tran tphc when v(phc)=$&vh rise=1 from=$&t0 to=$&t1
  meas tran dpre find v(d) at=$&t0
  meas tran dnow find v(d) at=$&tc
  meas tran dbnow find v(db) at=$&tc
  let want = expect[k-1]
  let bad = 0
  if want > 0.5
    if dnow < 0.9*2*vh
      let bad = 1
    end
    if dbnow > 0.1*2*vh
      let bad = 1
    end
  else
    if dnow > 0.1*2*vh
      let bad = 1
    end
    if dbnow < 0.9*2*vh
      let bad = 1
    end
  end
  let moved = abs(dnow - dpre) gt vh
  if bad > 0.5
    let errors = errors + 1
  end
  if moved
    meas tran tcross when v(d)=$&vh cross=1 from=$&tphc to=$&t1
    let delay = tcross - tphc
    if delay > worst
      let worst = delay
    end
  end
  let k = k + 1
end
let decide_ns = worst*1e9
print decide_ns errors reset_d
* PHC and D for comparator_post.py, which counts strobes where D moves after the decision
let phc = v(phc)
let d = v(d)
wrdata comparator.dat phc d
.endc
.end
